#include "elspread/timing/median.hpp"

#include <gtest/gtest.h>

#include <limits>
#include <stdexcept>
#include <vector>

namespace elspread {
namespace {

TEST(Median, OddCountInBothOrders)
{
    EXPECT_EQ(median({1.0, 7.0, 3.0}), 3.0);
    EXPECT_EQ(median({3.0, 7.0, 1.0}), 3.0);
    EXPECT_EQ(median({5.0}), 5.0);
}

TEST(Median, EvenCountTakesTheMeanOfTheMiddleTwo)
{
    EXPECT_EQ(median({1.0, 10.0}), 5.5);
    EXPECT_EQ(median({10.0, 1.0}), 5.5);
    EXPECT_EQ(median({8.0, 1.0, 4.0, 2.0}), 3.0);
    EXPECT_EQ(median({2.0, 4.0, 1.0, 8.0}), 3.0);
}

TEST(Median, RefusesAnEmptyListAndValuesNotFinite)
{
    EXPECT_THROW(median({}), std::invalid_argument);
    EXPECT_THROW(median({1.0, std::numeric_limits<double>::quiet_NaN()}), std::invalid_argument);
}

TEST(KitMedian, RelativeErrorsAgainstTheKit)
{
    std::vector<double> errors = relative_errors({1.1, 1.6, 4.0}, {1.0, 2.0, 4.0});
    ASSERT_EQ(errors.size(), 3u);
    EXPECT_NEAR(errors[0], 0.1, 1e-15);
    EXPECT_NEAR(errors[1], 0.2, 1e-15);
    EXPECT_EQ(errors[2], 0.0);
    EXPECT_NEAR(relative_errors({-1.1}, {-1.0})[0], 0.1, 1e-15);
}

TEST(KitMedian, UnequalErrorsInBothOrders)
{
    EXPECT_NEAR(median_relative_error({1.1, 2.4}, {1.0, 2.0}), 0.15, 1e-15);
    EXPECT_NEAR(median_relative_error({2.4, 1.1}, {2.0, 1.0}), 0.15, 1e-15);
    EXPECT_NEAR(median_relative_error({1.1, 2.4, 3.0}, {1.0, 2.0, 2.0}), 0.2, 1e-15);
    EXPECT_NEAR(median_relative_error({3.0, 2.4, 1.1}, {2.0, 2.0, 1.0}), 0.2, 1e-15);
}

TEST(KitMedian, MeanSignedError)
{
    EXPECT_NEAR(mean_signed_relative_error({1.2, 1.9}, {1.0, 2.0}), 0.075, 1e-15);
    EXPECT_NEAR(mean_signed_relative_error({1.9, 1.2}, {2.0, 1.0}), 0.075, 1e-15);
    EXPECT_NEAR(mean_signed_relative_error({0.8}, {1.0}), -0.2, 1e-15);
}

TEST(KitMedian, RefusesBadLists)
{
    EXPECT_THROW(median_relative_error({}, {}), std::invalid_argument);
    EXPECT_THROW(mean_signed_relative_error({}, {}), std::invalid_argument);
    EXPECT_THROW(relative_errors({1.0, 2.0}, {1.0}), std::invalid_argument);
    EXPECT_THROW(relative_errors({1.0}, {0.0}), std::invalid_argument);
    EXPECT_THROW(relative_errors({std::numeric_limits<double>::infinity()}, {1.0}), std::invalid_argument);
}

}
}
