#include "elspread/reduction/line.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"
#include "elspread/timing/liberty_writer.hpp"
#include "elspread/timing/pad.hpp"
#include "elspread/timing/table.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <unistd.h>

namespace elspread {
namespace {

const std::string fixture = std::string(ELSPREAD_SOURCE_DIR) + "/tests/fixtures/gpiov2_tt_header_and_arc.lib";
const std::string picoseconds = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/liberty/picoseconds.lib";
const std::string measures = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/pad_measures/";
const std::string kit_cell = "sky130_fd_io__top_gpiov2";
const std::string kit_when = "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
const std::string arc_header = "slew_s,load_f,cell_rise_s,rise_transition_s,cell_fall_s,fall_transition_s\n";
const PadArcType& output_type = pad_arc_type(PadArcKind::output);
const std::string pins_header = "pin,rise_capacitance_f,fall_capacitance_f\n";

class ScratchFolder {
public:
    ScratchFolder() : path_(std::filesystem::temp_directory_path() / ("elspread_pad_test_" + std::to_string(getpid())))
    {
        std::filesystem::create_directories(path_);
    }
    ~ScratchFolder() { std::filesystem::remove_all(path_); }

    std::string file(const std::string& name, const std::string& text) const
    {
        std::string path = (path_ / name).string();
        std::ofstream(path) << text;
        return path;
    }

private:
    std::filesystem::path path_;
};

std::string text_of(const std::string& path)
{
    std::ifstream input(path);
    std::stringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

template <typename Read>
void expect_refused(Read read, const std::string& message_part)
{
    try {
        read();
        ADD_FAILURE() << "accepted, expected '" << message_part << "'";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(message_part), std::string::npos) << error.what();
    }
}

void set_capacitances(PadCell& cell)
{
    cell.inputs[0].rise_capacitance = 3.7418e-14;
    cell.inputs[0].fall_capacitance = 3.6167e-14;
    cell.inputs[1].rise_capacitance = 2.5205e-14;
    cell.inputs[1].fall_capacitance = 2.4019e-14;
    cell.pad.rise_capacitance = 1.0e-12;
    cell.pad.fall_capacitance = 1.2e-12;
}

// every entry differs, so a transposed or shifted table shows
PadArc example_arc()
{
    PadArc arc;
    arc.slews = {1e-11, 5e-10, 1.5e-9};
    arc.loads = {0.0, 1e-12, 1e-11, 5e-11};
    Eigen::MatrixXd* tables[] = {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition};
    for (int kind = 0; kind < 4; ++kind) {
        tables[kind]->resize(3, 4);
        for (int row = 0; row < 3; ++row)
            for (int column = 0; column < 4; ++column)
                (*tables[kind])(row, column) = 1e-9 * (3.0 + kind + 0.31 * row + 0.173 * column * column + 0.0123 * row * column);
    }
    return arc;
}

PadCell example_cell(const Liberty& kit)
{
    PadCell cell = kit_pad_cell(kit, kit_cell);
    set_capacitances(cell);
    cell.arcs[PadArcKind::output] = example_arc();
    return cell;
}

void expect_relative(double value, double expected, const std::string& where)
{
    EXPECT_NEAR(value, expected, 1e-6 * std::abs(expected)) << where;
}

TEST(KitPadCell, TakesAreaSuppliesAndRelatedPinsFromTheKit)
{
    PadCell cell = kit_pad_cell(read_liberty_file(fixture), kit_cell);
    EXPECT_EQ(cell.name, kit_cell);
    EXPECT_EQ(cell.area, 15000.0);
    ASSERT_EQ(cell.pg_pins.size(), 10u);
    EXPECT_EQ(cell.pg_pins.front().name, "VDDA");
    EXPECT_EQ(cell.pg_pins.front().voltage_name, "VDDA");
    EXPECT_EQ(cell.pg_pins.front().type, "primary_power");
    EXPECT_EQ(cell.pg_pins.back().name, "VSSIO");
    EXPECT_EQ(cell.pg_pins.back().type, "primary_ground");
    ASSERT_EQ(cell.inputs.size(), 2u);
    EXPECT_EQ(cell.inputs[0].name, "OUT");
    EXPECT_EQ(cell.inputs[0].related_power_pin, "VCCHIB");
    EXPECT_EQ(cell.inputs[1].name, "OE_N");
    EXPECT_EQ(cell.inputs[1].related_ground_pin, "VSSD");
    EXPECT_EQ(cell.pad.related_power_pin, "VDDIO");
    EXPECT_EQ(cell.pad.related_ground_pin, "VSSIO");
    EXPECT_EQ(cell.in.name, "IN");
    EXPECT_EQ(cell.in.related_power_pin, "VCCHIB");
    EXPECT_TRUE(cell.arcs.empty());
}

TEST(KitPadCell, RefusesWrongCellsAndSupplies)
{
    Liberty kit = read_liberty_file(fixture);
    expect_refused([&] { kit_pad_cell(kit, "nokit__top_gpiov2"); }, "gpiov2_tt_header_and_arc.lib:18: library "
                                                                    "'sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30' has no cell 'nokit__top_gpiov2'");
    std::string text = text_of(fixture);
    text.replace(text.find("\"primary_power\""), 15, "\"backup_power\"");
    expect_refused([&] { kit_pad_cell(parse_liberty_text(text, "kit.lib"), kit_cell); },
                   "kit.lib:68: pg_pin 'VDDA' has pg_type 'backup_power', not primary_power or primary_ground");
    expect_refused([&] { kit_pad_cell(read_liberty_file(picoseconds), kit_cell); }, "picoseconds.lib:36: cell "
                                                                                     "'sky130_fd_io__top_gpiov2' has no pg_pin");
}

TEST(PadLiberty, RoundTripKeepsEveryEntry)
{
    Liberty kit = read_liberty_file(fixture);
    LibertyHeader kit_header = read_header(kit);
    PadCell cell = example_cell(kit);
    Liberty back = parse_liberty_text(write_pad_liberty(kit_header, "round_trip", cell), "round_trip.lib");
    LibertyHeader header = read_header(back);
    TimingArc arc = read_timing_arc(back, header, {kit_cell, "PAD", "OUT", "combinational", ""});
    const PadArc& written = cell.arcs.at(PadArcKind::output);
    const std::pair<const TimingTable*, std::pair<const Eigen::MatrixXd*, double>> tables[] = {
        {&arc.cell_rise, {&written.cell_rise, cell.pad.rise_capacitance}},
        {&arc.rise_transition, {&written.rise_transition, cell.pad.rise_capacitance}},
        {&arc.cell_fall, {&written.cell_fall, cell.pad.fall_capacitance}},
        {&arc.fall_transition, {&written.fall_transition, cell.pad.fall_capacitance}}};
    for (const auto& [table, expected] : tables) {
        ASSERT_EQ(table->slews.size(), 3u);
        ASSERT_EQ(table->loads.size(), 4u);
        for (size_t row = 0; row < 3; ++row) {
            expect_relative(table->slews[row], written.slews[row], table->kind + " slew");
            for (size_t column = 0; column < 4; ++column)
                expect_relative(table->values(row, column), (*expected.first)(row, column), table->kind + " value");
        }
        for (size_t column = 0; column < 4; ++column)
            expect_relative(table->loads[column], written.loads[column] + expected.second, table->kind + " load");
    }
}

TEST(PadLiberty, ShiftsIndexTwoByThePadCapacitanceOfEachEdge)
{
    Liberty kit = read_liberty_file(fixture);
    PadCell cell = example_cell(kit);
    for (const auto& [rise, fall] : {std::make_pair(1.0e-12, 1.2e-12), std::make_pair(1.2e-12, 1.0e-12)}) {
        cell.pad.rise_capacitance = rise;
        cell.pad.fall_capacitance = fall;
        Liberty back = parse_liberty_text(write_pad_liberty(read_header(kit), "shifted", cell), "shifted.lib");
        LibertyHeader header = read_header(back);
        TimingArc arc = read_timing_arc(back, header, {kit_cell, "PAD", "OUT", "combinational", ""});
        expect_relative(arc.cell_rise.loads[0], rise, "cell_rise at no external load");
        expect_relative(arc.rise_transition.loads[3], 5e-11 + rise, "rise_transition at 50 pF");
        expect_relative(arc.cell_fall.loads[0], fall, "cell_fall at no external load");
        expect_relative(arc.fall_transition.loads[2], 1e-11 + fall, "fall_transition at 10 pF");
        expect_relative(number_value(back.file, find_pin(back, find_cell(back, kit_cell), "PAD"), "capacitance") * 1e-12, 1.1e-12,
                        "PAD capacitance");
        expect_relative(pin_capacitance(back, header, kit_cell, "PAD", "rise"), rise, "PAD rise capacitance");
        expect_relative(pin_capacitance(back, header, kit_cell, "PAD", "fall"), fall, "PAD fall capacitance");
    }
}

TEST(PadLiberty, WritesTheKitHeaderBackWithoutDefaultFanoutLoad)
{
    Liberty kit = read_liberty_file(fixture);
    LibertyHeader kit_header = read_header(kit);
    std::string text = write_pad_liberty(kit_header, "written", example_cell(kit));
    EXPECT_NE(text_of(fixture).find("default_fanout_load"), std::string::npos);
    EXPECT_EQ(text.find("default_fanout_load"), std::string::npos);
    EXPECT_NE(text.find("delay_model : \"table_lookup\";"), std::string::npos);
    Liberty back = parse_liberty_text(text, "written.lib");
    LibertyHeader header = read_header(back);
    EXPECT_EQ(header.name, "written");
    EXPECT_EQ(header.time.text, kit_header.time.text);
    EXPECT_EQ(header.voltage.text, kit_header.voltage.text);
    EXPECT_EQ(header.current.text, kit_header.current.text);
    EXPECT_EQ(header.pulling_resistance.text, kit_header.pulling_resistance.text);
    EXPECT_EQ(header.leakage_power.text, kit_header.leakage_power.text);
    EXPECT_EQ(header.capacitance_word, kit_header.capacitance_word);
    EXPECT_EQ(header.capacitance_amount, kit_header.capacitance_amount);
    EXPECT_EQ(header.thresholds, kit_header.thresholds);
    EXPECT_EQ(header.nom_process, kit_header.nom_process);
    EXPECT_EQ(header.nom_temperature, kit_header.nom_temperature);
    EXPECT_EQ(header.nom_voltage, kit_header.nom_voltage);
    EXPECT_EQ(header.voltage_map, kit_header.voltage_map);
    ASSERT_EQ(header.operating_conditions.size(), 1u);
    EXPECT_EQ(header.default_operating_conditions, "tt_tt_1p80v_x_3p30v_025C");
    EXPECT_EQ(chosen_conditions(header).voltage, 1.8);
    EXPECT_EQ(chosen_conditions(header).tree_type, "balanced_tree");
    const LibertyGroup& cell = find_cell(back, kit_cell);
    EXPECT_EQ(number_value(back.file, cell, "area"), 15000.0);
    EXPECT_EQ(cell.children("pg_pin").size(), 10u);
    const LibertyGroup& pad = find_pin(back, cell, "PAD");
    EXPECT_EQ(simple_value(back.file, pad, "function"), "OUT");
    EXPECT_EQ(simple_value(back.file, pad, "three_state"), "OE_N");
    EXPECT_EQ(simple_value(back.file, pad, "direction"), "inout");
    const LibertyGroup& timing = *pad.children("timing").front();
    EXPECT_EQ(simple_value(back.file, timing, "timing_sense"), "positive_unate");
    const LibertyGroup& out = find_pin(back, cell, "OUT");
    EXPECT_EQ(simple_value(back.file, out, "related_power_pin"), "VCCHIB");
    expect_relative(number_value(back.file, out, "rise_capacitance"), 0.037418, "OUT rise capacitance");
    expect_relative(number_value(back.file, out, "capacitance"), 0.0367925, "OUT capacitance");
}

TEST(PadLiberty, WritesInTheKitsOwnUnits)
{
    LibertyHeader header = read_header(read_liberty_file(picoseconds));
    PadCell cell = example_cell(read_liberty_file(fixture));
    cell.pg_pins = {{"VCCHIB", "VCCHIB", "primary_power"}, {"VDDIO", "VDDIO", "primary_power"},
                    {"VSSD", "VSSD", "primary_ground"}, {"VSSIO", "VSSIO", "primary_ground"}};
    std::string text = write_pad_liberty(header, "picoseconds_pad", cell);
    EXPECT_NE(text.find("time_unit : \"1ps\";"), std::string::npos);
    EXPECT_NE(text.find("capacitive_load_unit (1, \"ff\");"), std::string::npos);
    EXPECT_NE(text.find("voltage_map (\"VDDIO\", 3300);"), std::string::npos);
    EXPECT_NE(text.find("rise_capacitance : 1000;"), std::string::npos);
    Liberty back = parse_liberty_text(text, "picoseconds_pad.lib");
    TimingArc arc = read_timing_arc(back, read_header(back), {kit_cell, "PAD", "OUT", "combinational", ""});
    expect_relative(arc.cell_fall.slews[2], 1.5e-9, "slew");
    expect_relative(arc.cell_fall.loads[3], 5e-11 + 1.2e-12, "load");
    expect_relative(arc.cell_fall.values(2, 3), cell.arcs.at(PadArcKind::output).cell_fall(2, 3), "cell_fall");
}

TEST(PadLiberty, RefusesTablesOffTheArcGrid)
{
    Liberty kit = read_liberty_file(fixture);
    PadCell cell = example_cell(kit);
    cell.arcs[PadArcKind::output].fall_transition.resize(3, 3);
    EXPECT_THROW(write_pad_liberty(read_header(kit), "refused", cell), std::invalid_argument);
    cell = example_cell(kit);
    cell.arcs[PadArcKind::output].cell_rise.resize(4, 4);
    EXPECT_THROW(write_pad_liberty(read_header(kit), "refused", cell), std::invalid_argument);
}

TEST(PadLiberty, WithoutArcHoldsPinsAndCapacitancesOnly)
{
    Liberty kit = read_liberty_file(fixture);
    PadCell cell = example_cell(kit);
    cell.arcs.clear();
    std::string text = write_pad_liberty(read_header(kit), "pins_only", cell);
    EXPECT_EQ(text.find("timing ()"), std::string::npos);
    EXPECT_EQ(text.find("lu_table_template"), std::string::npos);
    Liberty back = parse_liberty_text(text, "pins_only.lib");
    const LibertyGroup& cell_group = find_cell(back, kit_cell);
    expect_relative(number_value(back.file, find_pin(back, cell_group, "OE_N"), "fall_capacitance"), 0.024019, "OE_N");
    expect_refused([&] { read_timing_arc(back, read_header(back), {kit_cell, "PAD", "OUT", "combinational", ""}); },
                   "pin 'PAD' of cell 'sky130_fd_io__top_gpiov2' has no timing group");
}

TEST(PadMeasures, ReadsTheGrid)
{
    PadArc arc = read_arc_measures(measures + "kit_grid/output.csv", output_type);
    ASSERT_EQ(arc.slews.size(), 3u);
    ASSERT_EQ(arc.loads.size(), 3u);
    EXPECT_EQ(arc.slews[1], 7.6e-10);
    EXPECT_EQ(arc.loads[0], 3.80295e-13);
    EXPECT_EQ(arc.cell_rise(1, 1), 3.9173673e-09);
    EXPECT_EQ(arc.rise_transition(2, 0), 1.2457397e-09);
    EXPECT_EQ(arc.cell_fall(0, 2), 5.4105733e-09);
    EXPECT_EQ(arc.fall_transition(2, 2), 2.5293487e-09);
    PadCell cell = kit_pad_cell(read_liberty_file(fixture), kit_cell);
    read_pin_capacitances(measures + "kit_grid/pins.csv", cell);
    EXPECT_EQ(cell.pad.fall_capacitance, 1.2e-12);
    EXPECT_EQ(cell.inputs[1].rise_capacitance, 2.5205e-14);
}

TEST(PadMeasures, MissingPointFails)
{
    expect_refused([] { read_arc_measures(measures + "missing_point/output.csv", output_type); },
                   "missing_point/output.csv:9: the grid has no row for slew_s 7.6e-10 and load_f 2.345205e-12");
    expect_refused([] { read_arc_measures(measures + "no_such_folder/output.csv", output_type); }, "no_such_folder/output.csv:0: cannot open");
}

TEST(PadMeasures, RefusesGarbledArcRows)
{
    ScratchFolder scratch;
    const std::string good = "1e-10,0,1e-9,1e-9,1e-9,1e-9\n1e-10,1e-12,1e-9,1e-9,1e-9,1e-9\n2e-10,0,1e-9,1e-9,1e-9,1e-9\n";
    auto arc_refused = [&](const std::string& text, const std::string& message_part) {
        std::string path = scratch.file("arc.csv", text);
        expect_refused([&] { read_arc_measures(path, output_type); }, "arc.csv:" + message_part);
    };
    arc_refused("slew,load\n" + good, "1: the header is not 'slew_s,load_f,");
    arc_refused("", "1: the header is not");
    arc_refused(arc_header + good + "2e-10,1e-12,1e-9,1e-9,1e-9\n", "5: expected 6 fields, found 5");
    arc_refused(arc_header + good + "2e-10,1e-12,1e-9,1e-9,1e-9,1e-9,\n", "5: expected 6 fields, found 7");
    arc_refused(arc_header + good + "2e-10,1e-12,1e-9,1e-9,fast,1e-9\n", "5: cell_fall_s 'fast' is not a number");
    arc_refused(arc_header + good + "0,1e-12,1e-9,1e-9,1e-9,1e-9\n", "5: slew_s must be positive");
    arc_refused(arc_header + good + "2e-10,-1e-15,1e-9,1e-9,1e-9,1e-9\n", "5: load_f must not be negative");
    arc_refused(arc_header + good + "2e-10,1e-12,1e-9,1e-9,1e-9,0\n", "5: fall_transition_s must be positive");
    arc_refused(arc_header + good + "1e-10,1e-12,1e-9,1e-9,1e-9,1e-9\n", "5: slew_s 1e-10 and load_f 1e-12 given twice (first on line 3)");
    arc_refused(arc_header + "1e-10,0,1e-9,1e-9,1e-9,1e-9\n1e-10,1e-12,1e-9,1e-9,1e-9,1e-9\n", "3: the grid needs two slews and two loads");
    arc_refused(arc_header + good, "4: the grid has no row for slew_s 2e-10 and load_f 1e-12");
    PadArc complete = read_arc_measures(scratch.file("arc.csv", arc_header + good + "\n2e-10,1e-12,1e-9,1e-9,1e-9,1e-9\n"), output_type);
    EXPECT_EQ(complete.loads.size(), 2u);
}

TEST(PadMeasures, RowsOffAGridInTheFilesOrder)
{
    ScratchFolder scratch;
    std::vector<PadMeasure> rows = read_arc_rows(
        scratch.file("arc.csv", arc_header + "2e-10,3e-12,4e-9,3e-9,2e-9,1e-9\n1e-10,1e-12,1e-9,2e-9,3e-9,4e-9\n"), output_type);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].slew, 2e-10);
    EXPECT_EQ(rows[0].load, 3e-12);
    EXPECT_EQ(rows[0].fall_transition, 1e-9);
    EXPECT_EQ(rows[1].rise_transition, 2e-9);
    EXPECT_EQ(rows[1].line_number, 3);
    const PadArcType& disable = pad_arc_type(PadArcKind::disable);
    std::vector<PadMeasure> delays =
        read_arc_rows(scratch.file("disable.csv", arc_measures_header(disable) + "\n1e-10,1e-12,1.5e-9,2.5e-9\n"), disable);
    ASSERT_EQ(delays.size(), 1u);
    EXPECT_EQ(delays[0].cell_fall, 2.5e-9);
    EXPECT_EQ(delays[0].rise_transition, 0.0);
    expect_refused([&] { read_arc_rows(scratch.file("empty.csv", arc_header), output_type); }, "empty.csv:1: no measured point");
}

TEST(PadMeasures, RefusesGarbledPinRows)
{
    ScratchFolder scratch;
    PadCell cell = kit_pad_cell(read_liberty_file(fixture), kit_cell);
    auto pins_refused = [&](const std::string& text, const std::string& message_part) {
        std::string path = scratch.file("pins.csv", text);
        expect_refused([&] { read_pin_capacitances(path, cell); }, "pins.csv:" + message_part);
    };
    const std::string rows = "OUT,3e-14,3e-14\nOE_N,2e-14,2e-14\n";
    pins_refused("pin,rise,fall\n" + rows, "1: the header is not 'pin,rise_capacitance_f,fall_capacitance_f'");
    pins_refused(pins_header + rows + "VINREF,1e-12,1e-12\n", "4: unknown pin 'VINREF'");
    pins_refused(pins_header + rows + "OUT,1e-12,1e-12\n", "4: pin 'OUT' given twice (first on line 2)");
    pins_refused(pins_header + rows, "3: no row for pin 'PAD'");
    pins_refused(pins_header + rows + "PAD,1e-12,0\n", "4: the capacitances of pin 'PAD' must be positive");
    pins_refused(pins_header + rows + "PAD,1e-12\n", "4: expected 3 fields, found 2");
    expect_refused([&] { read_pin_capacitances(measures + "no_such_folder/pins.csv", cell); }, "no_such_folder/pins.csv:0: cannot open");
}

TEST(KitComparison, OurTablesOnTheKitGridMatchTheKit)
{
    Liberty kit = read_liberty_file(fixture);
    PadCell cell = kit_pad_cell(kit, kit_cell);
    read_pin_capacitances(measures + "kit_grid/pins.csv", cell);
    cell.arcs[PadArcKind::output] = read_arc_measures(measures + "kit_grid/output.csv", output_type);
    Liberty ours = parse_liberty_text(write_pad_liberty(read_header(kit), "ours", cell), "ours.lib");
    std::vector<TableComparison> comparisons = compare_with_kit(ours, kit, kit_cell, output_type, kit_when);
    ASSERT_EQ(comparisons.size(), 4u);
    const char* kinds[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
    for (size_t k = 0; k < 4; ++k) {
        EXPECT_EQ(comparisons[k].kind, kinds[k]);
        ASSERT_EQ(comparisons[k].ours.size(), 9u);
        for (size_t entry = 0; entry < 9; ++entry)
            EXPECT_NEAR(comparisons[k].ours[entry], comparisons[k].kit[entry], 1e-6 * comparisons[k].kit[entry]) << kinds[k];
    }
    EXPECT_NEAR(comparisons[2].kit[4], 4.1343542e-9, 1e-15);
}

TEST(KitComparison, OurPointOutsideTheKitRangeFails)
{
    Liberty kit = read_liberty_file(fixture);
    PadCell cell = example_cell(kit);
    cell.arcs[PadArcKind::output].loads = {1e-11, 2e-11, 5.5e-10, 5.6e-10};
    Liberty ours = parse_liberty_text(write_pad_liberty(read_header(kit), "ours", cell), "ours.lib");
    expect_refused([&] { compare_with_kit(ours, kit, kit_cell, output_type, kit_when); },
                   "gpiov2_tt_header_and_arc.lib:142: cell_rise: load 5.61117215e-10 F lies outside the table's range "
                   "1.12721e-12 to 5.51117e-10 F");
    cell = example_cell(kit);
    cell.arcs[PadArcKind::output].slews = {1e-11, 5e-10, 1.6e-9};
    cell.arcs[PadArcKind::output].loads = {1e-11, 2e-11, 5e-11, 1e-10};
    ours = parse_liberty_text(write_pad_liberty(read_header(kit), "ours", cell), "ours.lib");
    expect_refused([&] { compare_with_kit(ours, kit, kit_cell, output_type, kit_when); },
                   "cell_rise: slew 1.6e-09 s lies outside the table's range 1e-11 to 1.5e-09 s");
}


// every arc of the pad, each with its own values so that a table written under another arc shows
PadCell every_arc_cell(const Liberty& kit)
{
    PadCell cell = example_cell(kit);
    int shift = 0;
    for (PadArcKind kind : {PadArcKind::enable, PadArcKind::disable, PadArcKind::input}) {
        PadArc arc = example_arc();
        ++shift;
        for (Eigen::MatrixXd* table : {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition})
            table->array() += 1e-10 * shift;
        if (kind == PadArcKind::disable) {
            arc.rise_transition.resize(0, 0);
            arc.fall_transition.resize(0, 0);
        }
        if (kind == PadArcKind::input) arc.loads = {5e-15, 1e-14, 5e-14, 1e-13};
        cell.arcs[kind] = arc;
    }
    return cell;
}

TEST(PadLiberty, WritesEachArcUnderItsTimingType)
{
    Liberty kit = read_liberty_file(fixture);
    PadCell cell = every_arc_cell(kit);
    Liberty back = parse_liberty_text(write_pad_liberty(read_header(kit), "every_arc", cell), "every_arc.lib");
    LibertyHeader header = read_header(back);
    TimingArc enable = read_timing_arc(back, header, {kit_cell, "PAD", "OE_N", "three_state_enable", ""});
    expect_relative(enable.cell_rise.values(2, 3), cell.arcs.at(PadArcKind::enable).cell_rise(2, 3), "enable cell_rise");
    expect_relative(enable.fall_transition.values(1, 2), cell.arcs.at(PadArcKind::enable).fall_transition(1, 2),
                    "enable fall_transition");
    expect_relative(enable.cell_fall.loads[0], 1.2e-12, "enable load with PAD's fall capacitance");
    TimingArc disable = read_timing_arc(back, header, {kit_cell, "PAD", "OE_N", "three_state_disable", "", false});
    expect_relative(disable.cell_fall.values(0, 1), cell.arcs.at(PadArcKind::disable).cell_fall(0, 1), "disable cell_fall");
    TimingArc input = read_timing_arc(back, header, {kit_cell, "IN", "PAD", "combinational", ""});
    expect_relative(input.rise_transition.values(2, 0), cell.arcs.at(PadArcKind::input).rise_transition(2, 0),
                    "input rise_transition");
    expect_relative(input.cell_rise.loads[0], 5e-15, "IN's load, which holds no PAD capacitance");

    const LibertyGroup& pad = find_pin(back, find_cell(back, kit_cell), "PAD");
    std::map<std::string, std::string> senses;
    for (const LibertyGroup* timing : pad.children("timing"))
        senses[simple_value(back.file, *timing, "timing_type")] = simple_value(back.file, *timing, "timing_sense");
    EXPECT_EQ(senses["three_state_enable"], "negative_unate");
    EXPECT_EQ(senses["three_state_disable"], "positive_unate");
    EXPECT_EQ(senses["combinational"], "positive_unate");
    const LibertyGroup& in = find_pin(back, find_cell(back, kit_cell), "IN");
    EXPECT_EQ(simple_value(back.file, in, "direction"), "output");
    EXPECT_EQ(simple_value(back.file, in, "function"), "PAD");
    // a disable's transitions are Liberty's scalar zero
    std::string text = write_pad_liberty(read_header(kit), "every_arc", cell);
    EXPECT_NE(text.find("rise_transition (\"scalar\") {\n          values (\"0\");"), std::string::npos);
}

TEST(PadMeasures, DisableHasDelaysOnly)
{
    ScratchFolder scratch;
    const PadArcType& disable = pad_arc_type(PadArcKind::disable);
    EXPECT_EQ(arc_measures_header(disable), "slew_s,load_f,cell_rise_s,cell_fall_s");
    std::string rows = "1e-11,0,1.5e-9,1.2e-9\n1e-11,1e-12,1.6e-9,1.3e-9\n1e-9,0,1.7e-9,1.4e-9\n1e-9,1e-12,1.8e-9,1.5e-9\n";
    PadArc arc = read_arc_measures(scratch.file("disable.csv", arc_measures_header(disable) + "\n" + rows), disable);
    EXPECT_EQ(arc.cell_fall(1, 1), 1.5e-9);
    EXPECT_EQ(arc.rise_transition.size(), 0);
    expect_refused([&] { read_arc_measures(scratch.file("disable.csv", arc_header + rows), disable); },
                   "disable.csv:1: the header is not 'slew_s,load_f,cell_rise_s,cell_fall_s'");
    expect_refused([] { pad_arc_type("tristate"); }, "'tristate' is no pad arc");
}

TEST(KitPadCell, TakesThePinsOfAnotherCellForAPadTheKitHasNoTablesOf)
{
    Liberty kit = read_liberty_file(fixture);
    PadCell cell = kit_pad_cell(kit, "sky130_fd_io__top_gpio_ovtv2", kit_cell);
    EXPECT_EQ(cell.name, "sky130_fd_io__top_gpio_ovtv2");
    EXPECT_EQ(cell.pad.related_power_pin, "VDDIO");
    EXPECT_EQ(cell.pg_pins.size(), 10u);
    expect_refused([&] { kit_pad_cell(kit, "sky130_fd_io__top_gpio_ovtv2"); }, "has no cell 'sky130_fd_io__top_gpio_ovtv2'");
}

TEST(KitComparison, EveryArcAgainstTheKitsOwnGroup)
{
    Liberty kit = read_liberty_file(fixture);
    LibertyHeader kit_header = read_header(kit);
    std::string mode = "(  DM[2] & DM[1] & !DM[0] & !SLOW )";
    // our tables take the kit's values at its grid points, the PAD arcs at external load
    PadCell cell = kit_pad_cell(kit, kit_cell);
    set_capacitances(cell);
    struct Case {
        PadArcKind kind;
        const char* when;
        size_t tables;
    };
    for (const Case& example : {Case{PadArcKind::enable, mode.c_str(), 4}, Case{PadArcKind::disable, mode.c_str(), 2},
                                Case{PadArcKind::input, "(  !IB_MODE_SEL & !VTRIP_SEL )", 4}}) {
        const PadArcType& type = pad_arc_type(example.kind);
        TimingArc theirs = read_timing_arc(kit, kit_header, {kit_cell, type.pin, type.related_pin, type.timing_type, example.when,
                                                             type.transitions});
        bool on_pad = std::string(type.pin) == "PAD";
        PadArc arc;
        arc.slews = {theirs.cell_rise.slews[1], theirs.cell_rise.slews[2]};
        arc.loads = {theirs.cell_rise.loads[2] - (on_pad ? 1.117215e-12 : 0.0), theirs.cell_rise.loads[3] - (on_pad ? 1.117215e-12 : 0.0)};
        std::vector<std::pair<Eigen::MatrixXd*, const TimingTable*>> pairs = {{&arc.cell_rise, &theirs.cell_rise},
                                                                              {&arc.cell_fall, &theirs.cell_fall}};
        if (type.transitions) {
            pairs.push_back({&arc.rise_transition, &theirs.rise_transition});
            pairs.push_back({&arc.fall_transition, &theirs.fall_transition});
        }
        for (auto& [ours, kit_table] : pairs) {
            ours->resize(2, 2);
            for (int row = 0; row < 2; ++row)
                for (int column = 0; column < 2; ++column) (*ours)(row, column) = kit_table->values(row + 1, column + 2);
        }
        // the kit's PAD capacitance, so that our external load plus ours is the kit's index
        cell.pad.rise_capacitance = cell.pad.fall_capacitance = 1.117215e-12;
        cell.arcs.clear();
        cell.arcs[example.kind] = arc;
        Liberty ours = parse_liberty_text(write_pad_liberty(kit_header, "ours", cell), "ours.lib");
        std::vector<TableComparison> comparisons = compare_with_kit(ours, kit, kit_cell, type, example.when);
        ASSERT_EQ(comparisons.size(), example.tables) << type.name;
        for (const TableComparison& comparison : comparisons)
            for (size_t entry = 0; entry < comparison.ours.size(); ++entry)
                EXPECT_NEAR(comparison.ours[entry], comparison.kit[entry], 1e-6 * comparison.kit[entry]) << type.name << " " << comparison.kind;
    }
}
}
}
