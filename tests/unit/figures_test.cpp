#include "elspread/reduction/figures.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using elspread::Worst;

TEST(Worst, PicksTheGreatestInEitherOrder)
{
    Worst rising;
    rising.offer(1e-12, "first");
    rising.offer(3e-9, "second");
    EXPECT_EQ(rising.value(), 3e-9);
    EXPECT_EQ(rising.where(), "second");

    Worst falling;
    falling.offer(3e-9, "first");
    falling.offer(1e-12, "second");
    EXPECT_EQ(falling.value(), 3e-9);
    EXPECT_EQ(falling.where(), "first");
    EXPECT_EQ(falling.count(), 2);
}

TEST(Worst, NegativeValuesAreNotTakenForZero)
{
    Worst worst;
    worst.offer(-5.0, "low");
    worst.offer(-2.0, "high");
    EXPECT_EQ(worst.value(), -2.0);
}

TEST(Worst, EmptyRecordFails)
{
    Worst worst;
    EXPECT_TRUE(worst.empty());
    EXPECT_THROW(worst.value(), std::logic_error);
    EXPECT_THROW(worst.where(), std::logic_error);
}

TEST(Worst, NonFiniteValueFails)
{
    Worst worst;
    EXPECT_THROW(worst.offer(std::nan(""), "nan"), std::runtime_error);
    EXPECT_THROW(worst.offer(INFINITY, "inf"), std::runtime_error);
}
