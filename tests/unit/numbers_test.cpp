#include "elspread/reduction/numbers.hpp"

#include <gtest/gtest.h>

#include <string>
#include <utility>
#include <vector>

namespace elspread {
namespace {

double number(const std::string& text)
{
    double value = 0.0;
    EXPECT_TRUE(parse_spice_number(text, value)) << "refused '" << text << "'";
    return value;
}

TEST(SpiceNumber, ReadsPlainDecimals)
{
    EXPECT_NEAR(number("2.5"), 2.5, 1e-15);
    EXPECT_NEAR(number("1e-3"), 1e-3, 1e-18);
    EXPECT_NEAR(number("0.027"), 0.027, 1e-18);
}

TEST(SpiceNumber, ReadsNegativeNumbers)
{
    EXPECT_NEAR(number("-2.5"), -2.5, 1e-15);
    EXPECT_NEAR(number("-1e-3"), -1e-3, 1e-18);
    EXPECT_NEAR(number("-3k"), -3e3, 1e-9);
}

TEST(SpiceNumber, ReadsEveryScale)
{
    const std::vector<std::pair<std::string, double>> cases = {
        {"1t", 1e12}, {"1g", 1e9}, {"1meg", 1e6}, {"1k", 1e3}, {"1m", 1e-3},
        {"1u", 1e-6}, {"1n", 1e-9}, {"1p", 1e-12}, {"1f", 1e-15}, {"1a", 1e-18}};
    for (const auto& [text, expected] : cases)
        EXPECT_NEAR(number(text), expected, expected * 1e-12) << text;
}

// as in SPICE, upper-case M is still milli; only meg means mega
TEST(SpiceNumber, CapitalMIsMilli)
{
    EXPECT_NEAR(number("1m"), 1e-3, 1e-18);
    EXPECT_NEAR(number("1M"), 1e-3, 1e-18);
}

TEST(SpiceNumber, MegIsMegaInAnyCase)
{
    EXPECT_NEAR(number("1meg"), 1e6, 1e-6);
    EXPECT_NEAR(number("1MEG"), 1e6, 1e-6);
    EXPECT_NEAR(number("1Meg"), 1e6, 1e-6);
}

TEST(SpiceNumber, ScalesDecimalMantissa)
{
    EXPECT_NEAR(number("0.3p"), 0.3e-12, 1e-27);
    EXPECT_NEAR(number("2.5e3k"), 2.5e6, 1e-6);
}

TEST(SpiceNumber, RefusesMalformedText)
{
    for (const std::string text : {"", "1pF", "1x", "abc", "inf", "nan", "0x10", "1e"}) {
        double value = 0.0;
        EXPECT_FALSE(parse_spice_number(text, value)) << "accepted '" << text << "'";
    }
}

TEST(Percent, ReadsFraction)
{
    double fraction = 0.0;
    ASSERT_TRUE(parse_percent("15%", fraction));
    EXPECT_NEAR(fraction, 0.15, 1e-15);
    ASSERT_TRUE(parse_percent("2.5%", fraction));
    EXPECT_NEAR(fraction, 0.025, 1e-15);
}

TEST(Percent, RefusesTextWithoutNumberAndSign)
{
    for (const std::string text : {"15", "%", "x%", "", "15%%"}) {
        double fraction = 0.0;
        EXPECT_FALSE(parse_percent(text, fraction)) << "accepted '" << text << "'";
    }
}

TEST(FormatNumber, KeepsSixSignificantDigits)
{
    EXPECT_EQ(format_number(125.0), "125");
    EXPECT_EQ(format_number(-2.5), "-2.5");
    EXPECT_EQ(format_number(0.027), "0.027");
    EXPECT_EQ(format_number(1e-12), "1e-12");
    EXPECT_EQ(format_number(1234567.0), "1.23457e+06");
}

}
}
