#include "elspread/spice/core_path.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/liberty.hpp"

#include <gtest/gtest.h>

#include <sstream>

using namespace elspread;

namespace {

const std::string core_cells = R"lib(library (core) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (buffer) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) { direction : output; function : "A"; timing () { related_pin : "A"; timing_sense : positive_unate; } }
  }
  cell (nand) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; timing () { related_pin : "B"; timing_sense : negative_unate; }
      timing () { related_pin : "A"; timing_sense : negative_unate; } }
  }
  cell (no_input_a) {
    pin (B) { direction : input; }
    pin (Y) { direction : output; timing () { related_pin : "B"; timing_sense : negative_unate; } }
  }
  cell (two_outputs) {
    pin (A) { direction : input; }
    pin (X) { direction : output; timing () { related_pin : "A"; timing_sense : positive_unate; } }
    pin (Y) { direction : output; timing () { related_pin : "A"; timing_sense : negative_unate; } }
  }
  cell (no_arc) {
    pin (A) { direction : input; }
    pin (X) { direction : output; }
  }
  cell (binate) {
    pin (A) { direction : input; }
    pin (X) { direction : output; timing () { related_pin : "A"; timing_sense : non_unate; } }
  }
}
)lib";

Liberty core_liberty()
{
    return parse_liberty_text(core_cells, "core.lib");
}

PadPorts small_ports()
{
    PadPorts ports;
    ports.cell = "pad_cell";
    ports.ports = {{"VCCD", "supply", ""}, {"VCCHIB", "supply", ""}, {"VDDIO", "supply", ""}, {"VSSD", "supply", ""},
                   {"VSSIO", "supply", ""}, {"OUT", "pin", "VCCHIB"}, {"OE_N", "pin", "VCCHIB"},
                   {"PAD", "pin", "VDDIO"}, {"IN", "open", ""}};
    return ports;
}

const std::vector<std::string> small_order = {"IN", "OE_N", "OUT", "PAD", "VCCD", "VCCHIB", "VDDIO", "VSSD", "VSSIO"};

PadCorner small_corner()
{
    PadCorner corner;
    corner.name = "tt_corner";
    corner.models = "models.lib";
    corner.section = "tt";
    corner.supplies = {{"VCCD", 1.8}, {"VCCHIB", 1.8}, {"VDDIO", 3.3}, {"VSSD", 0.0}, {"VSSIO", 0.0}};
    return corner;
}

Line route(const std::string& name)
{
    return parse_line_text(".line " + name + " near=drv far=rcv\n"
                           ".segment s1 sections=2 r=10 c=2f r_low=20% r_high=30% c_low=5% c_high=8%\n"
                           ".segment s2 sections=3 r=15 c=3f r_low=20% r_high=30% c_low=5% c_high=8%\n"
                           ".end\n",
                           name + ".line");
}

const std::vector<CorePathCopy> two_copies = {
    {"full", {"full", "../data_full.sp", "data_full"}, {"full", "../enable_full.sp", "enable_full"}},
    {"spmor", {"spmor", "../data_spmor.sp", "data_reduced"}, {"spmor", "../enable_spmor.sp", "enable_reduced"}}};

DriverCell nand_cell()
{
    return driver_cell(core_liberty(), "nand", "/kit/nand.spice", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string corner_text(const DriverCell& cell, bool first)
{
    Line data = route("data_route");
    Line enable = route("enable_route");
    return core_path_corner(data, enable, Parameters::mean_of(data), Parameters::mean_of(enable), 2, two_copies, cell,
                            small_corner(), CorePathValues(), first);
}

LogSummary corner_log(bool inverting, double reached_scale)
{
    LogSummary log;
    for (const std::string copy : {"full", "spmor"})
        for (const std::string pin : {"out", "oe_n"})
            for (const std::string edge : {"rise", "fall"}) {
                std::string name = "s1_" + copy + "_" + pin + "_" + edge + "_";
                bool pin_rises = (edge == "rise") != inverting;
                log.measures[name + "delay"] = copy == "full" ? 100e-12 : 101e-12;
                log.measures[name + "driver"] = 40e-12;
                log.measures[name + "transition"] = 80e-12;
                log.measures[name + "reached"] = pin_rises ? 1.8 * reached_scale : 1.8 * (1.0 - reached_scale);
            }
    return log;
}

}

TEST(DriverCell, PinsAndSenseFromTheLiberty)
{
    DriverCell buffer = driver_pins(core_liberty(), "buffer");
    EXPECT_EQ(buffer.output, "X");
    EXPECT_FALSE(buffer.inverting);
    EXPECT_TRUE(buffer.tied.empty());

    DriverCell nand = nand_cell();
    EXPECT_EQ(nand.output, "Y");
    EXPECT_TRUE(nand.inverting);
    ASSERT_EQ(nand.tied.size(), 1u);
    EXPECT_EQ(nand.tied.front(), "B");
}

TEST(DriverCell, RefusesCellsThePathsCannotDrive)
{
    EXPECT_THROW(driver_pins(core_liberty(), "no_input_a"), std::exception);
    EXPECT_THROW(driver_pins(core_liberty(), "two_outputs"), std::exception);
    EXPECT_THROW(driver_pins(core_liberty(), "no_arc"), std::exception);
    EXPECT_THROW(driver_pins(core_liberty(), "binate"), std::exception);
    EXPECT_THROW(driver_pins(core_liberty(), "nokit_cell"), std::exception);
    EXPECT_THROW(driver_cell(core_liberty(), "buffer", "b.spice", {"A", "C", "VGND", "VNB", "VPB", "VPWR", "X"}),
                 std::exception);
    EXPECT_THROW(driver_cell(core_liberty(), "buffer", "b.spice", {"A", "VGND", "VNB", "VPB", "VPWR"}), std::exception);
}

TEST(DriverCell, InstanceTiesTheSideInputHigh)
{
    EXPECT_EQ(driver_instance(nand_cell(), "full_data_driver", "core_a", "full_data_x"),
              "Xfull_data_driver core_a vccd vssd vssd vccd vccd full_data_x nand\n");
}

TEST(CorePath, NetsGiveEachCopyItsOwnPadPins)
{
    std::string text = core_path_nets(route("data_route"), route("enable_route"), two_copies, small_ports(), small_order,
                                      nand_cell());
    EXPECT_TRUE(contains(text, "Xfull_data full_data_x full_out data_full r1={data_r1}"));
    EXPECT_TRUE(contains(text, "Xspmor_enable spmor_enable_x spmor_oe_n enable_reduced r1={enable_r1}"));
    EXPECT_TRUE(contains(text, "Xpad_full full_in full_oe_n full_out full_pad vccd vcchib vddio vssd vssio"));
    EXPECT_TRUE(contains(text, "Rspmor_pull spmor_pad vssio 10000"));
}

TEST(CorePath, InvertingCellMeasuresTheOppositePinEdge)
{
    std::string text = corner_text(nand_cell(), false);
    EXPECT_TRUE(contains(text, "alterparam data_r1 = 10\n"));
    EXPECT_TRUE(contains(text, "reset\n"));
    // the input falls second, so the run stops once the pins of a NAND with its side input high are up
    EXPECT_TRUE(contains(text, "stop when v(latest) > 1.71"));
    EXPECT_FALSE(contains(text, "stop when v(latest) <"));
    EXPECT_EQ(text.find("\ntran "), text.rfind("\ntran "));
    EXPECT_TRUE(contains(text, "meas tran s2_full_out_rise_delay trig v(core_a) val=0.90000000000000002 rise=1 targ v(full_out) val=0.90000000000000002 fall=1"));
    EXPECT_TRUE(contains(text, "meas tran s2_spmor_oe_n_fall_driver trig v(core_a) val=0.90000000000000002 fall=1 targ v(spmor_enable_x) val=0.90000000000000002 rise=1"));
    EXPECT_TRUE(contains(text, "meas tran s2_full_out_rise_transition trig v(full_out) val=1.4400000000000002 fall=1 targ v(full_out) val=0.36000000000000004 fall=1"));
    EXPECT_TRUE(contains(text, "meas tran s2_full_out_rise_reached min v(full_out) from=0 to=" + exact_number(2e-9) + "\n"));
    EXPECT_TRUE(contains(text, "meas tran s2_full_out_fall_reached max v(full_out) from=" + exact_number(2e-9) + "\n"));
}

TEST(CorePath, FirstCornerTakesTheDeckParameters)
{
    std::string text = corner_text(driver_cell(core_liberty(), "buffer", "b.spice", {"A", "VGND", "VNB", "VPB", "VPWR", "X"}),
                                   true);
    EXPECT_FALSE(contains(text, "alterparam"));
    EXPECT_FALSE(contains(text, "reset"));
    EXPECT_TRUE(contains(text, "stop when v(latest) < 0.09"));
    // each ramp's full swing takes the 0.1 ns slew over the 60% between the slew thresholds
    double ramp = 0.1e-9 / (0.8 - 0.2);
    EXPECT_TRUE(contains(text, "alter @vcore[pwl] = [ 0 0 2.0000000000000001e-10 0 " + exact_number(0.2e-9 + ramp) +
                                   " 1.8 " + exact_number(2e-9) + " 1.8 " + exact_number(2e-9 + ramp) + " 0 ]"));
}

TEST(CorePath, ReadsEachPinByItsOwnEdge)
{
    CorePathRun run = read_core_path_corner(corner_log(true, 0.99), 1, {"full", "spmor"}, true, 1.8);
    ASSERT_EQ(run.size(), 8u);
    EXPECT_DOUBLE_EQ(run.at("spmor/out/fall").delay, 101e-12);
    EXPECT_DOUBLE_EQ(run.at("full/oe_n/rise").driver, 40e-12);
}

TEST(CorePath, RefusesAPinThatMissedItsRail)
{
    EXPECT_NO_THROW(read_core_path_corner(corner_log(false, 0.951), 1, {"full", "spmor"}, false, 1.8));
    EXPECT_THROW(read_core_path_corner(corner_log(false, 0.949), 1, {"full", "spmor"}, false, 1.8), std::exception);
    EXPECT_THROW(read_core_path_corner(corner_log(true, 0.99), 1, {"full", "spmor"}, false, 1.8), std::exception);
    LogSummary missing = corner_log(false, 0.99);
    missing.measures.erase("s1_spmor_oe_n_fall_driver");
    EXPECT_THROW(read_core_path_corner(missing, 1, {"full", "spmor"}, false, 1.8), std::exception);
}

TEST(StaPaths, ReadsArrivalsSlewsAndReadback)
{
    StaPaths paths = parse_sta_paths("arrival data_inv_2/Y rise 0.0683790 fall 0.0497170\n"
                                     "arrival pad_inv_2/OUT rise 0.1 fall 0.09\n"
                                     "slew data_inv_2/Y rise 0.041327 fall 0.035119\n"
                                     "readback out_inv_2 total_capacitance_ff 80.1 elmore_ps 60.2\n\n",
                                     "sta.log");
    EXPECT_DOUBLE_EQ(paths.arrivals.at("data_inv_2/Y").rise, 0.068379e-9);
    EXPECT_DOUBLE_EQ(paths.arrivals.at("pad_inv_2/OUT").fall, 0.09e-9);
    EXPECT_DOUBLE_EQ(paths.slews.at("data_inv_2/Y").fall, 0.035119e-9);
    ASSERT_EQ(paths.readback.size(), 1u);
    EXPECT_THROW(sta_pin(paths.arrivals, "pad_buf_8/OUT", "sta.log"), std::exception);
}

TEST(StaPaths, RefusesWhatItCannotRead)
{
    const std::string good = "arrival data_inv_2/Y rise 0.06 fall 0.05\n";
    EXPECT_THROW(parse_sta_paths("", "sta.log"), std::exception);
    EXPECT_THROW(parse_sta_paths(good + "Warning: sta.spef line 3, net out_x not found.\n", "sta.log"), std::exception);
    EXPECT_THROW(parse_sta_paths(good + good, "sta.log"), std::exception);
    EXPECT_THROW(parse_sta_paths("arrival data_inv_2/Y rise 0.06 fall 0\n", "sta.log"), std::exception);
    EXPECT_THROW(parse_sta_paths("arrival data_inv_2/Y rise 0.06 fall x\n", "sta.log"), std::exception);
    EXPECT_THROW(parse_sta_paths("arrival data_inv_2/Y rise 0.06\n", "sta.log"), std::exception);
    EXPECT_THROW(parse_sta_paths("arrival data_inv_2/Y fall 0.06 rise 0.05\n", "sta.log"), std::exception);
    EXPECT_THROW(read_sta_paths("/nonexistent/sta.log"), std::exception);
}

TEST(CoreWires, RampsAtEachWiresOwnSlew)
{
    Line data = route("data_route");
    Line enable = route("enable_route");
    std::vector<WireCopy> wires = {{"out_inv_2", true, {42e-15, 43e-15}}, {"oe_n_inv_2", false, {27e-15, 28e-15}}};
    std::map<std::string, StaRiseFall> slews = {{"out_inv_2", {60e-12, 120e-12}}, {"oe_n_inv_2", {90e-12, 30e-12}}};
    std::string text = core_wire_corner(data, enable, Parameters::mean_of(data), Parameters::mean_of(enable), 1, wires,
                                        slews, small_corner(), 1.8, true);
    EXPECT_TRUE(contains(text, "alter @vout_inv_2[pwl] = [ 0 0 1e-10 0 " + exact_number(0.1e-9 + 60e-12 / (0.8 - 0.2)) + " 1.8 ]"));
    EXPECT_TRUE(contains(text, "alter @voe_n_inv_2[pwl] = [ 0 1.8 1e-10 1.8 " + exact_number(0.1e-9 + 30e-12 / (0.8 - 0.2)) + " 0 ]"));
    EXPECT_TRUE(contains(text, "alter coe_n_inv_2 = 2.8000000000000001e-14"));
    EXPECT_TRUE(contains(text, "meas tran s1_out_inv_2_fall_delay trig v(out_inv_2_near) val=0.90000000000000002 fall=1 targ v(out_inv_2_far) val=0.90000000000000002 fall=1"));

    slews.erase("oe_n_inv_2");
    EXPECT_THROW(core_wire_corner(data, enable, Parameters::mean_of(data), Parameters::mean_of(enable), 1, wires, slews,
                                  small_corner(), 1.8, true),
                 std::exception);
}

TEST(CoreWires, PinCapacitanceFallsBackOnTheWholePin)
{
    StaRiseFall buffer = pin_capacitance(core_liberty(), "buffer", "A");
    EXPECT_DOUBLE_EQ(buffer.rise, 0.002e-12);
    EXPECT_DOUBLE_EQ(buffer.fall, 0.002e-12);
    EXPECT_THROW(pin_capacitance(core_liberty(), "nand", "A"), std::exception);
}
