#include "elspread/reduction/response.hpp"
#include "elspread/spice/playback.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace elspread;

TEST(Response, OneRcSectionMatchesClosedForm)
{
    Line line = parse_line_text(".line one near=a far=b\n.segment s1 sections=1 r=100 c=2p\n.end\n", "one.line");
    AffineSystem system = build_system(line);
    Complex s(0.0, 2.0 * M_PI * 1e9);
    Eigen::Matrix2cd z = full_impedance(system, Parameters::mean_of(line), s);
    Complex capacitor = 1.0 / (s * 2e-12);
    EXPECT_LT(std::abs(z(0, 0) - (100.0 + capacitor)), 1e-12 * std::abs(capacitor));
    EXPECT_LT(std::abs(z(1, 0) - capacitor), 1e-12 * std::abs(capacitor));

    // H = Z21 / (Z11 + Rs) is the divider of Rs + r into the capacitor
    Complex expected = capacitor / (50.0 + 100.0 + capacitor);
    EXPECT_LT(std::abs(transfer(z, 50.0) - expected), 1e-12);
}

TEST(Response, ImpedanceErrorJustPastALimitInEitherOrder)
{
    Eigen::Matrix2cd full;
    full << Complex(10.0, 1.0), Complex(2.0, 0.0), Complex(2.0, 0.0), Complex(0.0, 5.0);
    Eigen::Matrix2cd near_port = full;
    near_port(0, 0) *= 1.0 + 1.1e-6;
    near_port(1, 0) *= 1.0 + 0.9e-6;
    Eigen::Matrix2cd far_port = full;
    far_port(0, 0) *= 1.0 + 0.9e-6;
    far_port(1, 0) *= 1.0 + 1.1e-6;
    EXPECT_NEAR(impedance_error(full, near_port), 1.1e-6, 1e-15);
    EXPECT_NEAR(impedance_error(full, far_port), 1.1e-6, 1e-15);
}

TEST(Response, ZeroReferenceFails)
{
    Eigen::Matrix2cd zero = Eigen::Matrix2cd::Zero();
    EXPECT_THROW(impedance_error(zero, zero), std::runtime_error);
}

namespace {

// a diagonal pencil of infinity norm 2 and a solution whose columns peak at 3 and 3e9, with right sides
// that leave residual entries of the given size in the second row
struct Solve {
    Eigen::MatrixXcd pencil;
    Eigen::MatrixXcd solution;
    Eigen::MatrixXcd right_side;
};

Solve solve_with_residuals(double first, double second)
{
    Solve solve;
    solve.pencil = Eigen::MatrixXcd::Zero(2, 2);
    solve.pencil(0, 0) = 1.0;
    solve.pencil(1, 1) = Complex(0.0, 2.0);
    solve.solution.resize(2, 2);
    solve.solution << 3.0, Complex(0.0, 3e9), 1.0, 1e9;
    solve.right_side = solve.pencil * solve.solution;
    solve.right_side(1, 0) -= first;
    solve.right_side(1, 1) -= second;
    return solve;
}

bool accepted(const Solve& solve)
{
    return residual_accepted(solve.pencil, solve.solution, solve.right_side);
}

}

TEST(Residual, JustPastTheToleranceInEitherColumn)
{
    double small_limit = 2.0 * 3.0 * residual_tolerance;
    double large_limit = 2.0 * 3e9 * residual_tolerance;
    EXPECT_TRUE(accepted(solve_with_residuals(0.99 * small_limit, 0.99 * large_limit)));
    EXPECT_FALSE(accepted(solve_with_residuals(1.01 * small_limit, 0.99 * large_limit)));
    EXPECT_FALSE(accepted(solve_with_residuals(0.99 * small_limit, 1.01 * large_limit)));
}

TEST(Residual, EachColumnIsJudgedOnItsOwnSolution)
{
    // a residual that the large column allows is far past the small one's limit
    EXPECT_FALSE(accepted(solve_with_residuals(0.99 * 2.0 * 3e9 * residual_tolerance, 0.0)));
}

TEST(Residual, GarbledSolveFails)
{
    Solve solve = solve_with_residuals(0.0, 0.0);
    ASSERT_TRUE(accepted(solve));
    Solve not_a_number = solve;
    not_a_number.right_side(0, 1) = Complex(NAN, 0.0);
    EXPECT_FALSE(accepted(not_a_number));
    Solve infinite = solve;
    infinite.solution(1, 0) = Complex(0.0, INFINITY);
    EXPECT_FALSE(accepted(infinite));
    Solve zero = solve;
    zero.solution.col(0).setZero();
    zero.right_side.col(0).setZero();
    EXPECT_FALSE(accepted(zero));
    Solve short_side = solve;
    short_side.right_side.conservativeResize(1, 2);
    EXPECT_FALSE(accepted(short_side));
}

TEST(Residual, FiftyFemtofaradRouteAtLowFrequencies)
{
    // |Z| of 3e9 to 4e10 ohm, where an absolute residual of 1e-6 refused the reduced solve
    Line line = read_line_file(std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/rc_route_50f.line");
    AffineSystem system = build_system(line);
    Parameters mean = Parameters::mean_of(line);
    KrylovBasis basis = block_arnoldi(system, mean, {default_expansion_point(line, 0.0, 0.0).s0}, 4);
    ReducedModel model = reduce_split(system, basis);
    for (const Setting& setting : playback_settings(line)) {
        for (double frequency : {100.0, 1e3}) {
            Complex s(0.0, 2.0 * M_PI * frequency);
            Eigen::Matrix2cd full = full_impedance(system, setting.parameters, s);
            EXPECT_GT(std::abs(full(0, 0)), 2e9);
            EXPECT_LT(impedance_error(full, reduced_impedance(model, setting.parameters, s)), 1e-6) << setting.name << " " << frequency;
        }
    }
}

TEST(Band, EdgeIsTheLastPassBeforeTheFirstMiss)
{
    std::vector<double> frequencies = {1e3, 1e4, 1e5, 1e6};
    std::vector<double> errors = {0.001, 0.0099, 0.0101, 0.002};
    std::vector<bool> passes;
    for (double error : errors) passes.push_back(error <= 0.01);
    EXPECT_EQ(band_edge(frequencies, passes), 1e4);
    EXPECT_EQ(band_edge(frequencies, {false, true, true, true}), 0.0);
    EXPECT_EQ(band_edge(frequencies, {true, true, true, true}), 1e6);
}

TEST(Band, GarbledScanFails)
{
    EXPECT_THROW(band_edge({}, {}), std::invalid_argument);
    EXPECT_THROW(band_edge({1e3, 1e4}, {true}), std::invalid_argument);
    EXPECT_THROW(band_edge({1e4, 1e3}, {true, true}), std::invalid_argument);
}
