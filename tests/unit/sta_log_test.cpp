#include "elspread/timing/sta_log.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace elspread;

namespace {

const std::string rising = "OUT ^ -> PAD ^\nTable value = 2.607512\nDelay = 2.607512\nSlew = 0.849288\n";
const std::string falling = "OUT v -> PAD v\nDelay = 2.732988\nSlew = 0.787871\nDriver waveform slew = 0.787871\n";

void expect_failure(const std::string& text, const std::string& message)
{
    try {
        parse_sta_dcalc(text, "sta.log");
        FAIL() << "accepted:\n" << text;
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(message), std::string::npos) << error.what();
    }
}

}

TEST(StaLog, ReadsBothEdgesInNanoseconds)
{
    StaArc arc = parse_sta_dcalc(rising + falling, "sta.log");
    EXPECT_DOUBLE_EQ(arc.rise_delay, 2.607512e-9);
    EXPECT_DOUBLE_EQ(arc.rise_slew, 0.849288e-9);
    EXPECT_DOUBLE_EQ(arc.fall_delay, 2.732988e-9);
    EXPECT_DOUBLE_EQ(arc.fall_slew, 0.787871e-9);
}

TEST(StaLog, EdgesInEitherOrder)
{
    StaArc arc = parse_sta_dcalc(falling + rising, "sta.log");
    EXPECT_DOUBLE_EQ(arc.rise_delay, 2.607512e-9);
    EXPECT_DOUBLE_EQ(arc.fall_delay, 2.732988e-9);
}

TEST(StaLog, MissingEdgeFails) { expect_failure(rising, "no delay of the falling arc"); }

TEST(StaLog, RepeatedEdgeFails) { expect_failure(rising + rising + falling, "sta.log:5: the section is repeated"); }

TEST(StaLog, WarningFails)
{
    expect_failure("Warning: lib.lib line 3, default_fanout_load is 0.0.\n" + rising + falling, "sta.log:1: OpenSTA complains");
}

TEST(StaLog, GarbledValueFails) { expect_failure("OUT ^ -> PAD ^\nDelay = 2.6x\n", "sta.log:2: not a positive number"); }

TEST(StaLog, NegativeUnateArcFails) { expect_failure("OUT ^ -> PAD v\nDelay = 1\n", "sta.log:1: the arc is not positive unate"); }

TEST(StaLog, MissingFileFails) { EXPECT_THROW(read_sta_dcalc("does_not_exist.log"), std::runtime_error); }
