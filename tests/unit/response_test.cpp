#include "elspread/response.hpp"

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
