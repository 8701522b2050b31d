#include "elspread/reduction/passivity.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace elspread;

namespace {

// states v0 v1 v2 i0 i1 of a two-section line, as the MNA builder lays them out
Eigen::MatrixXd two_section_g(double r1, double r2)
{
    Eigen::MatrixXd g(5, 5);
    g << 0, 0, 0, 1, 0,
         0, 0, 0, -1, 1,
         0, 0, 0, 0, -1,
         -1, 1, 0, r1, 0,
         0, -1, 1, 0, r2;
    return g;
}

}

TEST(Semidefinite, JustPastTheTolerance)
{
    Eigen::MatrixXd inside = Eigen::MatrixXd::Zero(2, 2);
    inside.diagonal() << 1.0, -0.9e-12;
    Eigen::MatrixXd outside = Eigen::MatrixXd::Zero(2, 2);
    outside.diagonal() << 1.0, -1.1e-12;
    EXPECT_TRUE(is_semidefinite(inside));
    EXPECT_FALSE(is_semidefinite(outside));
}

TEST(Semidefinite, GarbledOrEmptyMatrixFails)
{
    Eigen::MatrixXd garbled = Eigen::MatrixXd::Identity(2, 2);
    garbled(0, 1) = std::nan("");
    EXPECT_THROW(smallest_eigenvalue_ratio(garbled), std::runtime_error);
    EXPECT_THROW(smallest_eigenvalue_ratio(Eigen::MatrixXd()), std::invalid_argument);
}

TEST(JudgePoles, RealPartJustPastTheTolerance)
{
    double scale = 1e9;
    std::vector<std::complex<double>> stable = {{-scale, 0.0}, {0.9e-9 * scale, 1e8}};
    std::vector<std::complex<double>> unstable = {{-scale, 0.0}, {1.1e-9 * scale, 1e8}};
    EXPECT_EQ(judge_poles(stable, 0, 0, 1.0).unstable, 0);
    EXPECT_EQ(judge_poles(unstable, 0, 0, 1.0).unstable, 1);
}

TEST(JudgePoles, LargestRealPartInEitherOrder)
{
    std::vector<std::complex<double>> first = {{-1.0, 0.0}, {-5.0, 0.0}, {-100.0, 0.0}};
    std::vector<std::complex<double>> second = {{-100.0, 0.0}, {-5.0, 0.0}, {-1.0, 0.0}};
    EXPECT_NEAR(judge_poles(first, 0, 0, 1.0).largest_real_ratio, -0.01, 1e-15);
    EXPECT_NEAR(judge_poles(second, 0, 0, 1.0).largest_real_ratio, -0.01, 1e-15);
}

TEST(JudgePoles, ZeroAndInfiniteCountsRemoveTheSmallestAndLargest)
{
    std::vector<std::complex<double>> poles = {{1e40, 0.0}, {1e-20, 0.0}, {-3.0, 0.0}};
    PoleReport report = judge_poles(poles, 1, 1, 1.0);
    EXPECT_EQ(report.unstable, 0);
    EXPECT_DOUBLE_EQ(report.spectral_scale, 3.0);
    EXPECT_EQ(judge_poles(poles, 0, 1, 1.0).unstable, 1);
    EXPECT_THROW(judge_poles(poles, 2, 2, 1.0), std::invalid_argument);
}

TEST(ClassifyPoles, UnstablePoleIsCounted)
{
    Eigen::MatrixXd g(1, 1), c(1, 1), ports(1, 1);
    g << -1.0;
    c << 1.0;
    ports << 1.0;
    PoleReport report = classify_poles(g, c, ports);
    EXPECT_EQ(report.unstable, 1);
    EXPECT_EQ(report.zero, 0);
}

TEST(ClassifyPoles, TwoSeparateCapacitorsShowTwoZeroPoles)
{
    Eigen::MatrixXd g = Eigen::MatrixXd::Zero(2, 2);
    Eigen::MatrixXd c = Eigen::MatrixXd::Identity(2, 2);
    Eigen::MatrixXd ports = Eigen::MatrixXd::Identity(2, 2);
    PoleReport report = classify_poles(g, c, ports);
    EXPECT_EQ(report.zero, 2);
    EXPECT_EQ(report.observable_zero, 2);
}

TEST(ClassifyPoles, UnseenZeroPoleIsNotCountedFromThePorts)
{
    // node 0 is a port on a capacitor; node 1 floats on its own capacitor, away from both ports
    Eigen::MatrixXd g = Eigen::MatrixXd::Zero(2, 2);
    Eigen::MatrixXd c = Eigen::MatrixXd::Identity(2, 2);
    Eigen::MatrixXd ports = Eigen::MatrixXd::Zero(2, 2);
    ports(0, 0) = 1.0;
    ports(0, 1) = 1.0;
    PoleReport report = classify_poles(g, c, ports);
    EXPECT_EQ(report.zero, 2);
    EXPECT_EQ(report.observable_zero, 1);
}

TEST(ClassifyPoles, RlcSectionHasTwoInfinitePolesAndOneSeenZeroPole)
{
    // states v0 v1 i0: a port node with no capacitor, one capacitor, one inductor
    Eigen::MatrixXd g(3, 3), c = Eigen::MatrixXd::Zero(3, 3), ports = Eigen::MatrixXd::Zero(3, 2);
    g << 0, 0, 1,
         0, 0, -1,
         -1, 1, 2;
    c(1, 1) = 1e-12;
    c(2, 2) = 1e-9;
    ports(0, 0) = 1.0;
    ports(1, 1) = 1.0;
    PoleReport report = classify_poles(g, c, ports);
    EXPECT_EQ(report.infinite, 2);
    EXPECT_EQ(report.zero, 1);
    EXPECT_EQ(report.observable_zero, 1);
    EXPECT_EQ(report.unstable, 0);
}

TEST(ClassifyPoles, TwoSectionRcPoleMatchesHandCalculation)
{
    // states v0 v1 v2 i0 i1; with no port current i0 = 0 and v0 = v1, leaving 0 and -(c1 + c2)/(r2 c1 c2)
    double r1 = 50.0, r2 = 80.0, c1 = 2e-15, c2 = 5e-15;
    Eigen::MatrixXd g = two_section_g(r1, r2), c = Eigen::MatrixXd::Zero(5, 5), ports = Eigen::MatrixXd::Zero(5, 2);
    c(1, 1) = c1;
    c(2, 2) = c2;
    ports(0, 0) = 1.0;
    ports(2, 1) = 1.0;
    PoleReport report = classify_poles(g, c, ports);
    EXPECT_EQ(report.infinite, 3);
    EXPECT_EQ(report.zero, 1);
    EXPECT_EQ(report.observable_zero, 1);
    double expected = -(c1 + c2) / (r2 * c1 * c2);
    EXPECT_NEAR(report.slowest.real(), expected, 1e-9 * std::abs(expected));
}

TEST(ClassifyPoles, TwoSectionRlcPolesMatchHandCalculation)
{
    // with i0 = 0 and v0 dropped, l2 s^2 + r2 s + 1/c1 + 1/c2 = 0 gives a pair at -r2/(2 l2)
    double r1 = 1.0, r2 = 2.0, c1 = 1e-12, c2 = 3e-12, l1 = 1e-9, l2 = 2e-9;
    Eigen::MatrixXd g = two_section_g(r1, r2), c = Eigen::MatrixXd::Zero(5, 5), ports = Eigen::MatrixXd::Zero(5, 2);
    c.diagonal() << 0.0, c1, c2, l1, l2;
    ports(0, 0) = 1.0;
    ports(2, 1) = 1.0;
    PoleReport report = classify_poles(g, c, ports);
    EXPECT_EQ(report.infinite, 2);
    EXPECT_EQ(report.zero, 1);
    EXPECT_NEAR(report.slowest.real(), -r2 / (2.0 * l2), 1e-9 * r2 / l2);
    double imaginary = std::sqrt((1.0 / c1 + 1.0 / c2) / l2 - std::pow(r2 / (2.0 * l2), 2));
    EXPECT_NEAR(std::abs(report.slowest.imag()), imaginary, 1e-9 * imaginary);
}

TEST(ClassifyPoles, ZeroPoleRankJustPastTheTolerance)
{
    Eigen::MatrixXd c = Eigen::MatrixXd::Identity(2, 2);
    Eigen::MatrixXd ports = Eigen::MatrixXd::Identity(2, 2);
    Eigen::MatrixXd kept = Eigen::MatrixXd::Zero(2, 2);
    kept.diagonal() << 1.0, 1.1e-10;
    Eigen::MatrixXd dropped = Eigen::MatrixXd::Zero(2, 2);
    dropped.diagonal() << 1.0, 0.9e-10;
    EXPECT_EQ(classify_poles(kept, c, ports).zero, 0);
    EXPECT_EQ(classify_poles(dropped, c, ports).zero, 1);
}

TEST(ClassifyPoles, PortShareJustPastTheTolerance)
{
    Eigen::MatrixXd g = Eigen::MatrixXd::Zero(2, 2);
    Eigen::MatrixXd c = Eigen::MatrixXd::Identity(2, 2);
    Eigen::MatrixXd seen = Eigen::MatrixXd::Zero(2, 2);
    seen(0, 0) = 1.0;
    seen(1, 1) = 1.1e-8;
    Eigen::MatrixXd unseen = seen;
    unseen(1, 1) = 0.9e-8;
    EXPECT_EQ(classify_poles(g, c, seen).observable_zero, 2);
    EXPECT_EQ(classify_poles(g, c, unseen).observable_zero, 1);
}

TEST(ClassifyPoles, UnequalSizesFail)
{
    EXPECT_THROW(classify_poles(Eigen::MatrixXd::Identity(2, 2), Eigen::MatrixXd::Identity(3, 3), Eigen::MatrixXd::Zero(2, 2)),
                 std::invalid_argument);
}

TEST(Asymmetry, MatchesHandCalculation)
{
    // Z = G^-1 with C = 0; for G = [[1, a], [b, 1]], Z12 - Z21 = (b - a) / (1 - ab)
    Eigen::MatrixXd g(2, 2);
    double a = 0.2, b = 0.5;
    g << 1, a, b, 1;
    Eigen::MatrixXd c = Eigen::MatrixXd::Zero(2, 2);
    Eigen::MatrixXd ports = Eigen::MatrixXd::Identity(2, 2);
    double determinant = 1.0 - a * b;
    double largest = 1.0 / determinant;
    EXPECT_NEAR(asymmetry(g, c, ports, {{1.0, 0.0}}), std::abs(b - a) / determinant / largest, 1e-14);
    Eigen::MatrixXd symmetric(2, 2);
    symmetric << 1, 0.3, 0.3, 1;
    EXPECT_LT(asymmetry(symmetric, c, ports, {{1.0, 0.0}, {0.0, 1.0}}), 1e-15);
}

TEST(Asymmetry, NoFrequencyOrSingularPencilFails)
{
    Eigen::MatrixXd zero = Eigen::MatrixXd::Zero(2, 2);
    Eigen::MatrixXd ports = Eigen::MatrixXd::Identity(2, 2);
    EXPECT_THROW(asymmetry(Eigen::MatrixXd::Identity(2, 2), zero, ports, {}), std::invalid_argument);
    EXPECT_THROW(asymmetry(zero, zero, ports, {{1.0, 0.0}}), std::runtime_error);
}
