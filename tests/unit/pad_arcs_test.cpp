#include "elspread/spice/pad_arcs.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <stdexcept>

using namespace elspread;

namespace {

const std::string cases = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/";

PadLevels levels()
{
    PadLevels result;
    result.input_high = 1.8;
    result.pad_high = 3.3;
    result.in_high = 1.8;
    return result;
}

std::string text_of(const std::string& path)
{
    std::ifstream input(path);
    std::stringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

// a point whose edges both settled, with the given reached levels, under the arc's prefix
std::string point_log(const std::string& tag, double rise_reached, double fall_reached, double rise_delay = 2.8e-9)
{
    return tag + "cell_rise = " + std::to_string(rise_delay * 1e9) + "e-09 targ= 3.4e-09 trig= 5.8e-10\n" + tag +
           "rise_transition = 9.2e-10 targ= 3.8e-09 trig= 2.9e-09\n" + tag + "rise_reached = " + std::to_string(rise_reached) +
           " at= 4.3e-09\n" + tag + "cell_fall = 2.9e-09 targ= 3.5e-09 trig= 5.8e-10\n" + tag +
           "fall_transition = 1.0e-09 targ= 4.0e-09 trig= 3.0e-09\n" + tag + "fall_reached = " + std::to_string(fall_reached) +
           " at= 4.5e-09\n";
}

// a disable point: PAD's level before the edge, the level the pull took it to, and the delays
std::string disable_log(double rise_start, double rise_reached, double fall_start, double fall_reached,
                        const std::string& rise_delay = "1.5e-09")
{
    return "d2_rise_start = " + std::to_string(rise_start) + "\nd2_cell_rise = " + rise_delay +
           " targ= 2.0e-09 trig= 5.1e-10\nd2_rise_reached = " + std::to_string(rise_reached) +
           " at= 2.2e-09\nd2_fall_start = " + std::to_string(fall_start) +
           "\nd2_cell_fall = 1.3e-09 targ= 1.8e-09 trig= 5.1e-10\nd2_fall_reached = " + std::to_string(fall_reached) +
           " at= 1.9e-09\n";
}

PadArcPoint read(const std::string& log, PadArcKind kind, int index)
{
    return read_pad_arc_point(parse_log(log, "point.log"), kind, index, {1e-10, 5e-12}, levels());
}

double crossing(double time_before, double value_before, double time_after, double value_after, double level)
{
    return time_before + (time_after - time_before) * (level - value_before) / (value_after - value_before);
}

}

TEST(PadArcPoint, SettledOutputEdgesAreRead)
{
    PadArcPoint point = read(point_log("p3_", 3.14, 0.16), PadArcKind::output, 3);
    EXPECT_DOUBLE_EQ(point.cell_rise, 2.8e-9);
    EXPECT_DOUBLE_EQ(point.fall_transition, 1.0e-9);
}

TEST(PadArcPoint, OutputShortOfItsRailFails)
{
    // 95% of 3.3 V is 3.135 V and 5% is 0.165 V
    EXPECT_THROW(read(point_log("p3_", 3.13, 0.16), PadArcKind::output, 3), std::runtime_error);
    EXPECT_THROW(read(point_log("p3_", 3.14, 0.17), PadArcKind::output, 3), std::runtime_error);
}

TEST(PadArcPoint, MissingMeasureFails) { EXPECT_THROW(read(point_log("p3_", 3.14, 0.16), PadArcKind::output, 4), std::runtime_error); }

TEST(PadArcPoint, EnableWhosePadNeverLeavesThePulledRailFails)
{
    EXPECT_DOUBLE_EQ(read(point_log("e1_", 3.14, 0.16), PadArcKind::enable, 1).cell_fall, 2.9e-9);
    // the weak pull held PAD at 0.02 V on the rising enable, and at 3.28 V on the falling one
    EXPECT_THROW(read(point_log("e1_", 0.02, 0.16), PadArcKind::enable, 1), std::runtime_error);
    EXPECT_THROW(read(point_log("e1_", 3.14, 3.28), PadArcKind::enable, 1), std::runtime_error);
}

TEST(PadArcPoint, DisableFromTheDrivenLevelToTheExcursion)
{
    // a tenth of 3.3 V is 0.33 V, and the driven level must lie within 0.99 V of its rail
    PadArcPoint point = read(disable_log(0.034, 1.19, 3.19, 2.30), PadArcKind::disable, 2);
    EXPECT_DOUBLE_EQ(point.cell_rise, 1.5e-9);
    EXPECT_DOUBLE_EQ(point.cell_fall, 1.3e-9);
    EXPECT_EQ(point.rise_transition, 0.0);
    EXPECT_NO_THROW(read(disable_log(0.034, 0.365, 3.19, 2.85), PadArcKind::disable, 2));
    EXPECT_THROW(read(disable_log(0.034, 0.363, 3.19, 2.30), PadArcKind::disable, 2), std::runtime_error);
    EXPECT_THROW(read(disable_log(0.034, 1.19, 3.19, 2.861), PadArcKind::disable, 2), std::runtime_error);
    EXPECT_NO_THROW(read(disable_log(0.989, 1.33, 2.311, 1.90), PadArcKind::disable, 2));
    EXPECT_THROW(read(disable_log(0.991, 1.33, 3.19, 2.30), PadArcKind::disable, 2), std::runtime_error);
    EXPECT_THROW(read(disable_log(0.034, 1.19, 2.309, 1.90), PadArcKind::disable, 2), std::runtime_error);
}

TEST(PadArcPoint, DisableWhoseExcursionComesAtTheWrongEdgeFails)
{
    // PAD reached the excursion before OE_N rose, so the target lies before the trigger
    EXPECT_THROW(read(disable_log(0.034, 1.19, 3.19, 2.30, "-4.0e-10"), PadArcKind::disable, 2), std::runtime_error);
}

TEST(PadArcPoint, InputEdgeSenseAgainstAHandReadWaveform)
{
    // The measures of the input arc of gpiov2 at the typical corner, 1.5 ns edge on PAD and 100 fF on IN.
    // Records of the same run's waveform (wrdata of v(pad) and v(in)), labelled by reading each record:
    // on the rise PAD passes 1.65 V between 1.725 ns (1.6162 V) and 1.775 ns (1.6822 V), and IN passes
    // 0.9 V upward between 3.014273 ns (0.8582 V) and 3.033303 ns (1.0749 V); on the fall PAD passes
    // 1.65 V between 1.725 ns (1.6838 V) and 1.775 ns (1.6178 V), and IN passes 0.9 V downward between
    // 3.125 ns (1.3136 V) and 3.175 ns (0.8024 V).
    PadArcPoint point = read_pad_arc_point(parse_log(text_of(cases + "pad_arcs/input.log"), "input.log"), PadArcKind::input, 0,
                                           {1.5e-9, 1e-13}, levels());
    double rise = crossing(3.014273e-9, 0.8582, 3.033303e-9, 1.0749, 0.9) - crossing(1.725e-9, 1.6162, 1.775e-9, 1.6822, 1.65);
    double fall = crossing(3.125e-9, 1.3136, 3.175e-9, 0.8024, 0.9) - crossing(1.725e-9, 1.6838, 1.775e-9, 1.6178, 1.65);
    EXPECT_NEAR(point.cell_rise, rise, 1e-12);
    EXPECT_NEAR(point.cell_fall, fall, 1e-12);
    // the falling edge is slower here, so a swapped sense would move each by 0.15 ns
    EXPECT_GT(point.cell_fall - point.cell_rise, 1e-10);
}

TEST(PadArcPoint, InputWhoseInFallsOnARisingPadFails)
{
    // IN reached only 0.04 V when PAD rose: the arc would be negative unate
    EXPECT_THROW(read(point_log("i0_", 0.04, 0.04), PadArcKind::input, 0), std::runtime_error);
    EXPECT_NO_THROW(read(point_log("i0_", 1.72, 0.04), PadArcKind::input, 0));
    EXPECT_THROW(read(point_log("i0_", 1.70, 0.04), PadArcKind::input, 0), std::runtime_error);
}

TEST(PadArcRuns, EachArcDrivesItsOwnPinAndWatchesItsOwnTarget)
{
    PadPorts ports = read_pad_ports(std::string(ELSPREAD_SOURCE_DIR) + "/decks/sky130_fd_io__top_gpiov2.ports",
                                    "sky130_fd_io__top_gpiov2");
    PadCorner corner;
    corner.name = "typical";
    for (const char* supply : {"VCCD", "VCCHIB"}) corner.supplies[supply] = 1.8;
    for (const char* supply : {"VDDA", "VDDIO", "VDDIO_Q", "VSWITCH"}) corner.supplies[supply] = 3.3;
    for (const char* supply : {"VSSA", "VSSD", "VSSIO", "VSSIO_Q"}) corner.supplies[supply] = 0.0;
    PadTiming timing;
    std::vector<std::pair<int, PadPoint>> points = {{5, {1e-10, 2e-12}}};
    std::string enable = pad_arc_runs(PadArcKind::enable, points, ports, corner, timing);
    EXPECT_NE(enable.find("alter @vout[pwl] = [ 0 1.8 1 1.8 ]\nalter @voe_n[pwl] = [ 0 1.8"), std::string::npos) << enable;
    EXPECT_NE(enable.find("alter rpull = 10000"), std::string::npos);
    EXPECT_NE(enable.find("meas tran e5_cell_rise trig v(oe_n) val=0.90000000000000002 fall=1 targ v(pad)"), std::string::npos);
    std::string disable = pad_arc_runs(PadArcKind::disable, points, ports, corner, timing);
    EXPECT_NE(disable.find("alter rpull = 1000\n"), std::string::npos) << disable;
    EXPECT_NE(disable.find("let d5_rise_target = d5_rise_start + 0.33"), std::string::npos) << disable;
    EXPECT_NE(disable.find("let d5_fall_target = d5_fall_start + -0.33"), std::string::npos) << disable;
    EXPECT_EQ(disable.find("transition"), std::string::npos);
    // a driven level three tenths off its rail plus the excursion still lies short of the stop
    EXPECT_NE(disable.find("stop when v(pad) > 1.3860000000000001"), std::string::npos) << disable;
    EXPECT_NE(disable.find("stop when v(pad) < 1.9139999999999997"), std::string::npos) << disable;
    std::string input = pad_arc_runs(PadArcKind::input, points, ports, corner, timing);
    EXPECT_NE(input.find("alter cin = 2e-12"), std::string::npos) << input;
    EXPECT_NE(input.find("stop when v(in) > 1.71"), std::string::npos) << input;
    EXPECT_NE(input.find("tran 9.9999999999999994e-12 "), std::string::npos) << input;
    EXPECT_NE(enable.find("tran 5.0000000000000002e-11 "), std::string::npos) << enable;
    EXPECT_NE(input.find("trig v(pad) val=1.6499999999999999 rise=1 targ v(in) val=0.90000000000000002 rise=1"), std::string::npos);
}

TEST(PadDeal, CostliestFirstToTheLeastLoadedWorkerInEitherOrder)
{
    EXPECT_EQ(deal_by_cost({1.0, 8.0, 3.0, 4.0}, 2), (std::vector<int>{1, 0, 1, 1}));
    EXPECT_EQ(deal_by_cost({4.0, 3.0, 8.0, 1.0}, 2), (std::vector<int>{1, 1, 0, 1}));
    // equal costs go to the lower worker first
    EXPECT_EQ(deal_by_cost({2.0, 2.0, 2.0}, 2), (std::vector<int>{0, 1, 0}));
    EXPECT_THROW(deal_by_cost({1.0}, 0), std::invalid_argument);
}
