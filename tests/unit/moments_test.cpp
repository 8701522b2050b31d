#include "elspread/reduction/moments.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace elspread;

namespace {

Line one_rc_section()
{
    return parse_line_text(".line one near=a far=b\n.segment s1 sections=1 r=100 c=2p\n.end\n", "one.line");
}

// Z = [[r + 1/(sc), 1/(sc)], [1/(sc), 1/(sc)]]; with x = (s - s0)/s0, 1/(sc) = (1/(s0 c)) sum (-x)^j,
// so the normalised moments are r at j = 0 on Z11 only, plus 1/(s0 c) on every entry at every j.
Eigen::Matrix2d closed_form(int j, double r, double c, double s0)
{
    Eigen::Matrix2d moment = Eigen::Matrix2d::Constant(1.0 / (s0 * c));
    if (j == 0) moment(0, 0) += r;
    return moment;
}

}

TEST(Moments, OneRcSectionMatchesClosedForm)
{
    Line line = one_rc_section();
    AffineSystem system = build_system(line);
    Parameters mean = Parameters::mean_of(line);
    double s0 = 1.0 / (100.0 * 2e-12);
    auto full = full_moments(system, mean, s0, 6);
    KrylovBasis basis = block_arnoldi(system, mean, {s0}, 3);
    auto reduced = reduced_moments(reduce_split(system, basis), mean, s0, 6);
    for (int j = 0; j < 6; ++j) {
        Eigen::Matrix2d expected = closed_form(j, 100.0, 2e-12, s0);
        for (int row = 0; row < 2; ++row)
            for (int column = 0; column < 2; ++column) {
                EXPECT_NEAR(full[j](row, column), expected(row, column), 1e-12 * std::abs(expected(row, column)));
                EXPECT_NEAR(reduced[j](row, column), expected(row, column), 1e-12 * std::abs(expected(row, column)));
            }
    }
}

TEST(Moments, OneRlcSectionAddsTheInductorToTheFirstTwoMoments)
{
    Line line = parse_line_text(".line one near=a far=b\n.segment s1 sections=1 r=1 c=1p l=1n\n.end\n", "one.line");
    AffineSystem system = build_system(line);
    double s0 = 1e9;
    auto full = full_moments(system, Parameters::mean_of(line), s0, 3);
    double capacitor = 1.0 / (s0 * 1e-12);
    EXPECT_NEAR(full[0](0, 0), 1.0 + s0 * 1e-9 + capacitor, 1e-12 * capacitor);
    EXPECT_NEAR(full[1](0, 0), -s0 * 1e-9 + capacitor, 1e-12 * capacitor);
    EXPECT_NEAR(full[2](0, 0), capacitor, 1e-12 * capacitor);
    EXPECT_NEAR(full[1](1, 0), capacitor, 1e-12 * capacitor);
}

TEST(Moments, CompareFindsTheWorstEntryInEitherOrder)
{
    std::vector<Eigen::Matrix2d> full(2, Eigen::Matrix2d::Constant(1.0));
    std::vector<Eigen::Matrix2d> early = full;
    early[0](1, 0) = 1.0 + 4e-9;
    early[1](1, 1) = 1.0 + 1e-9;
    MomentError first = compare_moments(full, early, 2);
    EXPECT_NEAR(first.worst, 4e-9, 1e-15);
    EXPECT_EQ(first.moment, 0);
    EXPECT_EQ(first.row, 1);
    EXPECT_EQ(first.column, 0);

    std::vector<Eigen::Matrix2d> late = full;
    late[0](1, 0) = 1.0 + 1e-9;
    late[1](1, 1) = 1.0 + 4e-9;
    MomentError second = compare_moments(full, late, 2);
    EXPECT_NEAR(second.worst, 4e-9, 1e-15);
    EXPECT_EQ(second.moment, 1);
    EXPECT_EQ(second.row, 1);
    EXPECT_EQ(second.column, 1);
}

TEST(Moments, EachEntryIsJudgedAgainstItsOwnSize)
{
    // a Z21 moment near 1e-90 beside a Z11 of 1 is still judged on its own scale
    std::vector<Eigen::Matrix2d> full(1);
    full[0] << 1.0, 1e-90, 1e-90, 1.0;
    std::vector<Eigen::Matrix2d> reduced = full;
    reduced[0](1, 0) = 2e-90;
    EXPECT_NEAR(compare_moments(full, reduced, 1).worst, 1.0, 1e-12);
}

TEST(Moments, ComparisonOnlyCoversTheMomentsAsked)
{
    std::vector<Eigen::Matrix2d> full(3, Eigen::Matrix2d::Constant(1.0));
    std::vector<Eigen::Matrix2d> reduced = full;
    reduced[2](0, 0) = 2.0;
    EXPECT_EQ(compare_moments(full, reduced, 2).worst, 0.0);
    EXPECT_NEAR(compare_moments(full, reduced, 3).worst, 1.0, 1e-15);
}

TEST(Moments, MissingOrGarbledMomentsFail)
{
    std::vector<Eigen::Matrix2d> full(2, Eigen::Matrix2d::Constant(1.0));
    std::vector<Eigen::Matrix2d> short_list(1, Eigen::Matrix2d::Constant(1.0));
    EXPECT_THROW(compare_moments(full, short_list, 2), std::invalid_argument);
    EXPECT_THROW(compare_moments(full, full, 0), std::invalid_argument);

    std::vector<Eigen::Matrix2d> garbled = full;
    garbled[1](0, 0) = std::nan("");
    EXPECT_THROW(compare_moments(full, garbled, 2), std::runtime_error);

    std::vector<Eigen::Matrix2d> zero = full;
    zero[0](1, 1) = 0.0;
    EXPECT_THROW(compare_moments(zero, full, 2), std::runtime_error);
}
