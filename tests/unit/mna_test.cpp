#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/mna.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace elspread;

namespace {

Line two_sections()
{
    return parse_line_text(".line two near=a far=b\n"
                           ".segment s1 sections=1 r=2 c=3p l=5n\n"
                           ".segment s2 sections=1 r=7 c=11p l=13n\n"
                           ".end\n",
                           "two.line");
}

}

TEST(Mna, TwoSectionMatricesMatchHandCalculation)
{
    Line line = two_sections();
    AffineSystem system = build_system(line);
    ASSERT_EQ(system.size(), 5);
    Parameters mean = Parameters::mean_of(line);

    // states: v0 v1 v2 i0 i1
    Eigen::MatrixXd c_expected = Eigen::MatrixXd::Zero(5, 5);
    c_expected.diagonal() << 0.0, 3e-12, 11e-12, 5e-9, 13e-9;
    Eigen::MatrixXd g_expected(5, 5);
    g_expected << 0, 0, 0, 1, 0,
                  0, 0, 0, -1, 1,
                  0, 0, 0, 0, -1,
                  -1, 1, 0, 2, 0,
                  0, -1, 1, 0, 7;
    Eigen::MatrixXd ports_expected = Eigen::MatrixXd::Zero(5, 2);
    ports_expected(0, 0) = 1.0;
    ports_expected(2, 1) = 1.0;

    EXPECT_LT((Eigen::MatrixXd(system.c_matrix(mean)) - c_expected).cwiseAbs().maxCoeff(), 1e-15 * 13e-9);
    EXPECT_EQ((Eigen::MatrixXd(system.g_matrix(mean)) - g_expected).cwiseAbs().maxCoeff(), 0.0);
    EXPECT_EQ((system.ports - ports_expected).cwiseAbs().maxCoeff(), 0.0);
}

TEST(Mna, UnitMatricesBelongToTheirSegment)
{
    Line line = two_sections();
    AffineSystem system = build_system(line);
    Parameters only_second{{0.0, 1.0}, {0.0, 1.0}, {0.0, 1.0}};
    Eigen::MatrixXd c = system.c_matrix(only_second);
    EXPECT_EQ(c(1, 1), 0.0);
    EXPECT_EQ(c(2, 2), 1.0);
    EXPECT_EQ(c(3, 3), 0.0);
    EXPECT_EQ(c(4, 4), 1.0);
    Eigen::MatrixXd g = system.g_matrix(only_second);
    EXPECT_EQ(g(3, 3), 0.0);
    EXPECT_EQ(g(4, 4), 1.0);
}

TEST(Mna, WrongParameterCountFails)
{
    AffineSystem system = build_system(two_sections());
    Parameters one{{1.0}, {1.0}, {1.0}};
    EXPECT_THROW(system.c_matrix(one), std::invalid_argument);
    EXPECT_THROW(system.g_matrix(one), std::invalid_argument);
}

TEST(Mna, ElmoreAndFlightTimeMatchHandCalculation)
{
    Line line = two_sections();
    double tau = (50.0 + 2.0) * 3e-12 + (50.0 + 2.0 + 7.0) * (11e-12 + 20e-15);
    EXPECT_NEAR(elmore_constant(line, 50.0, 20e-15), tau, 1e-15 * tau);
    double flight = std::sqrt(5e-9 * 3e-12) + std::sqrt(13e-9 * 11e-12);
    EXPECT_NEAR(flight_time(line), flight, 1e-15 * flight);
}

TEST(ExpansionPoint, DefaultIsOneOverTheLongerOfElmoreAndFlight)
{
    Line rc = parse_line_text(".line rc near=a far=b\n.segment s1 sections=10 r=10 c=1f\n.end\n", "rc.line");
    ExpansionChoice rc_choice = default_expansion_point(rc, 0.0, 0.0);
    EXPECT_DOUBLE_EQ(rc_choice.s0, 1.0 / elmore_constant(rc, 0.0, 0.0));
    EXPECT_EQ(rc_choice.flight, 0.0);

    Line board = parse_line_text(".line board near=a far=b\n.segment s1 sections=100 r=5m c=0.1p l=0.3n\n.end\n", "b.line");
    ExpansionChoice board_choice = default_expansion_point(board, 0.0, 0.0);
    EXPECT_GT(board_choice.flight, board_choice.elmore);
    EXPECT_DOUBLE_EQ(board_choice.s0, 1.0 / flight_time(board));
}

TEST(ExpansionPoint, RefusedJustPastTenOverFlightTime)
{
    Line board = parse_line_text(".line board near=a far=b\n.segment s1 sections=100 r=5m c=0.1p l=0.3n\n.end\n", "b.line");
    double flight = flight_time(board);
    EXPECT_NO_THROW(check_expansion_point(board, 9.999 / flight));
    EXPECT_THROW(check_expansion_point(board, 10.001 / flight), std::runtime_error);
    EXPECT_THROW(check_expansion_point(board, 0.0), std::runtime_error);
    EXPECT_THROW(check_expansion_point(board, -1.0), std::runtime_error);
}

TEST(ExpansionPoint, DecadesUpToTheBandTop)
{
    // a 1 ns ramp rises from 20% to 80% in 0.6 ns, whose band is 1.0472e10 rad/s and whose default band top
    // is 2.0944e10, so from 3e7 the decades stop at 3e10, the first at or above it
    EXPECT_NEAR(edge_band(1e-9), 1.0471975511965976e10, 1.0);
    double top = band_top(1e-9, default_band_top);
    EXPECT_EQ(top, 2.0 * edge_band(1e-9));
    std::vector<double> points = decade_points(3e7, top);
    ASSERT_EQ(points.size(), 4u);
    EXPECT_DOUBLE_EQ(points[3], 3e10);
    EXPECT_GE(points.back(), top);

    // just either side of a decade below the top: 2.0945e9 needs one more point, 2.0943e9 two
    EXPECT_EQ(decade_points(2.0945e9, top).size(), 2u);
    EXPECT_EQ(decade_points(2.0943e9, top).size(), 3u);
    EXPECT_EQ(decade_points(2.0945e10, top).size(), 1u);
    EXPECT_EQ(decade_points(2.0943e10, top).size(), 2u);
    EXPECT_THROW(decade_points(0.0, top), std::invalid_argument);
    EXPECT_THROW(decade_points(3e7, 0.0), std::invalid_argument);
}

TEST(ExpansionPoint, DecadesStopAtTheFirstPointAtOrAboveTheTop)
{
    EXPECT_EQ(decade_points(1e8, 1e10), (std::vector<double>{1e8, 1e9, 1e10}));
    EXPECT_EQ(decade_points(1e8, 1.0001e10), (std::vector<double>{1e8, 1e9, 1e10, 1e11}));
    EXPECT_EQ(decade_points(1e8, 0.9999e10), (std::vector<double>{1e8, 1e9, 1e10}));
}

TEST(ExpansionPoint, BandTopRefusesAFactorOfZeroOrBelow)
{
    EXPECT_DOUBLE_EQ(band_top(1e-9, 2.5), 2.5 * edge_band(1e-9));
    EXPECT_THROW(band_top(1e-9, 0.0), std::invalid_argument);
    EXPECT_THROW(band_top(1e-9, -2.0), std::invalid_argument);
    EXPECT_THROW(band_top(1e-9, std::nan("")), std::invalid_argument);
    EXPECT_THROW(band_top(0.0, 2.0), std::invalid_argument);
}
