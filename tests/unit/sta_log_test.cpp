#include "elspread/timing/sta_log.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace elspread;

namespace {

const std::string rising = "OUT ^ -> PAD ^\nTable value = 2.607512\nDelay = 2.607512\nSlew = 0.849288\n";
const std::string falling = "OUT v -> PAD v\nDelay = 2.732988\nSlew = 0.787871\nDriver waveform slew = 0.787871\n";

const PadArcType& output = pad_arc_type(PadArcKind::output);
const PadArcType& enable = pad_arc_type(PadArcKind::enable);
const PadArcType& disable = pad_arc_type(PadArcKind::disable);

// from OpenSTA's report_dcalc of OE_N to PAD, which gives the disable's sections and the enable's
const std::string disable_rising = "OE_N ^ -> PAD 0Z\nDelay = 1.7999209\nSlew = 0.0000000\n";
const std::string disable_falling = "OE_N ^ -> PAD 1Z\nDelay = 1.7997770\nSlew = 0.0000000\n";
const std::string enable_rising = "OE_N v -> PAD Z1\nDelay = 3.1992092\nSlew = 0.9996837\n";
const std::string enable_falling = "OE_N v -> PAD Z0\nDelay = 3.3992092\nSlew = 1.0996837\n";

void expect_failure(const std::string& text, const std::string& message, const PadArcType& type = output)
{
    try {
        parse_sta_dcalc(text, "sta.log", type);
        FAIL() << "accepted:\n" << text;
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(message), std::string::npos) << error.what();
    }
}

}

TEST(StaLog, ReadsBothEdgesInNanoseconds)
{
    StaArc arc = parse_sta_dcalc(rising + falling, "sta.log", output);
    EXPECT_DOUBLE_EQ(arc.rise_delay, 2.607512e-9);
    EXPECT_DOUBLE_EQ(arc.rise_slew, 0.849288e-9);
    EXPECT_DOUBLE_EQ(arc.fall_delay, 2.732988e-9);
    EXPECT_DOUBLE_EQ(arc.fall_slew, 0.787871e-9);
}

TEST(StaLog, EdgesInEitherOrder)
{
    StaArc arc = parse_sta_dcalc(falling + rising, "sta.log", output);
    EXPECT_DOUBLE_EQ(arc.rise_delay, 2.607512e-9);
    EXPECT_DOUBLE_EQ(arc.fall_delay, 2.732988e-9);
}

TEST(StaLog, MissingEdgeFails) { expect_failure(rising, "no section of the falling arc"); }

TEST(StaLog, RepeatedEdgeFails) { expect_failure(rising + rising + falling, "sta.log:5: the section is repeated"); }

TEST(StaLog, WarningFails)
{
    expect_failure("Warning: lib.lib line 3, default_fanout_load is 0.0.\n" + rising + falling, "sta.log:1: OpenSTA complains");
}

TEST(StaLog, GarbledValueFails) { expect_failure("OUT ^ -> PAD ^\nDelay = 2.6x\n", "sta.log:2: not a positive number"); }

TEST(StaLog, NegativeUnateArcFails)
{
    expect_failure("OUT ^ -> PAD v\nDelay = 1\n", "sta.log:1: the section is no combinational positive_unate edge");
}

TEST(StaLog, MissingFileFails) { EXPECT_THROW(read_sta_dcalc("does_not_exist.log", output), std::runtime_error); }

TEST(StaLog, ThreeStateSectionsOfEachTypePassOverTheOther)
{
    std::string report = disable_rising + disable_falling + enable_rising + enable_falling;
    StaArc on = parse_sta_dcalc(report, "sta.log", enable);
    EXPECT_DOUBLE_EQ(on.rise_delay, 3.1992092e-9);
    EXPECT_DOUBLE_EQ(on.fall_slew, 1.0996837e-9);
    StaArc off = parse_sta_dcalc(report, "sta.log", disable);
    EXPECT_DOUBLE_EQ(off.rise_delay, 1.7999209e-9);
    EXPECT_DOUBLE_EQ(off.fall_delay, 1.7997770e-9);
    EXPECT_EQ(off.rise_slew, 0.0);
}

TEST(StaLog, ThreeStateSectionsMissingOrOfTheWrongEdgeFail)
{
    expect_failure(disable_rising + disable_falling, "no section of the rising arc", enable);
    expect_failure(enable_rising, "no section of the falling arc", enable);
    expect_failure("OE_N ^ -> PAD Z1\nDelay = 1\n", "sta.log:1: the section is no three_state_enable negative_unate edge", enable);
    // a zero slew stands only on a disable
    expect_failure("OE_N v -> PAD Z1\nDelay = 3.1\nSlew = 0.0000000\n", "sta.log:3: not a positive number", enable);
}
