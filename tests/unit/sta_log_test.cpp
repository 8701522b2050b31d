#include "elspread/timing/sta_log.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace elspread;

namespace {

// every section as OpenSTA prints it at an input slew of 0.5 ns, with the lines the reader passes over
const std::string at_half = "------- input_net_transition = 0.5000000\n";
const std::string rising = "OUT ^ -> PAD ^\n" + at_half + "Table value = 2.607512\nDelay = 2.607512\n" + at_half + "Slew = 0.849288\n";
const std::string falling = "OUT v -> PAD v\n" + at_half + "Delay = 2.732988\n" + at_half + "Slew = 0.787871\nDriver waveform slew = 0.787871\n";

const PadArcType& output = pad_arc_type(PadArcKind::output);
const PadArcType& enable = pad_arc_type(PadArcKind::enable);
const PadArcType& disable = pad_arc_type(PadArcKind::disable);

// from OpenSTA's report_dcalc of OE_N to PAD, which gives the disable's sections and the enable's
const std::string disable_rising = "OE_N ^ -> PAD 0Z\n" + at_half + "Delay = 1.7999209\nSlew = 0.0000000\n";
const std::string disable_falling = "OE_N ^ -> PAD 1Z\n" + at_half + "Delay = 1.7997770\nSlew = 0.0000000\n";
const std::string enable_rising = "OE_N v -> PAD Z1\n" + at_half + "Delay = 3.1992092\nSlew = 0.9996837\n";
const std::string enable_falling = "OE_N v -> PAD Z0\n" + at_half + "Delay = 3.3992092\nSlew = 1.0996837\n";

void expect_failure(const std::string& text, const std::string& message, const PadArcType& type = output)
{
    try {
        parse_sta_dcalc(text, "sta.log", type, 0.5e-9);
        FAIL() << "accepted:\n" << text;
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(message), std::string::npos) << error.what();
    }
}

}

TEST(StaLog, ReadsBothEdgesInNanoseconds)
{
    StaArc arc = parse_sta_dcalc(rising + falling, "sta.log", output, 0.5e-9);
    EXPECT_DOUBLE_EQ(arc.rise_delay, 2.607512e-9);
    EXPECT_DOUBLE_EQ(arc.rise_slew, 0.849288e-9);
    EXPECT_DOUBLE_EQ(arc.fall_delay, 2.732988e-9);
    EXPECT_DOUBLE_EQ(arc.fall_slew, 0.787871e-9);
}

TEST(StaLog, EdgesInEitherOrder)
{
    StaArc arc = parse_sta_dcalc(falling + rising, "sta.log", output, 0.5e-9);
    EXPECT_DOUBLE_EQ(arc.rise_delay, 2.607512e-9);
    EXPECT_DOUBLE_EQ(arc.fall_delay, 2.732988e-9);
}

TEST(StaLog, MissingEdgeFails) { expect_failure(rising, "no section of the falling arc at an input slew of 0.5"); }

TEST(StaLog, EachVertexOfABidirectionalPinInEitherOrder)
{
    // the cell driver's vertex of PAD has the slew of the pad's own driver, not the port's
    const PadArcType& input = pad_arc_type(PadArcKind::input);
    std::string port = "PAD ^ -> IN ^\n" + at_half + "Delay = 1.2673579\n" + at_half + "Slew = 0.1041592\n" + "PAD v -> IN v\n" +
                       at_half + "Delay = 1.4148580\n" + at_half + "Slew = 0.1106170\n";
    std::string driver = "PAD ^ -> IN ^\n------- input_net_transition = 0.6546519\nDelay = 1.0350368\nSlew = 0.1068807\n"
                         "PAD v -> IN v\n------- input_net_transition = 0.5855420\nDelay = 1.1536566\nSlew = 0.1101386\n";
    for (const std::string& report : {port + driver, driver + port}) {
        StaArc arc = parse_sta_dcalc(report, "sta.log", input, 0.5e-9);
        EXPECT_DOUBLE_EQ(arc.rise_delay, 1.2673579e-9);
        EXPECT_DOUBLE_EQ(arc.fall_slew, 0.1106170e-9);
    }
    expect_failure(driver, "no section of the rising arc at an input slew of 0.5", input);
}

TEST(StaLog, RepeatedEdgeFails) { expect_failure(rising + rising + falling, "sta.log:8: the section at this input slew is repeated"); }

TEST(StaLog, WarningFails)
{
    expect_failure("Warning: lib.lib line 3, default_fanout_load is 0.0.\n" + rising + falling, "sta.log:1: OpenSTA complains");
}

TEST(StaLog, GarbledValueFails) { expect_failure("OUT ^ -> PAD ^\n" + at_half + "Delay = 2.6x\n", "sta.log:3: not a positive number"); }

TEST(StaLog, ValueBeforeTheInputTransitionFails)
{
    expect_failure("OUT ^ -> PAD ^\nDelay = 2.6\n", "sta.log:2: a value comes before the section's input transition");
}

TEST(StaLog, NegativeUnateArcFails)
{
    expect_failure("OUT ^ -> PAD v\nDelay = 1\n", "sta.log:1: the section is no combinational positive_unate edge");
}

TEST(StaLog, MissingFileFails) { EXPECT_THROW(read_sta_dcalc("does_not_exist.log", output, 0.5e-9), std::runtime_error); }

TEST(StaLog, ThreeStateSectionsOfEachTypePassOverTheOther)
{
    std::string report = disable_rising + disable_falling + enable_rising + enable_falling;
    StaArc on = parse_sta_dcalc(report, "sta.log", enable, 0.5e-9);
    EXPECT_DOUBLE_EQ(on.rise_delay, 3.1992092e-9);
    EXPECT_DOUBLE_EQ(on.fall_slew, 1.0996837e-9);
    StaArc off = parse_sta_dcalc(report, "sta.log", disable, 0.5e-9);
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
    expect_failure("OE_N v -> PAD Z1\n" + at_half + "Delay = 3.1\nSlew = 0.0000000\n", "sta.log:4: not a positive number", enable);
}
