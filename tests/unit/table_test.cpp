#include "elspread/reduction/line.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"
#include "elspread/timing/table.hpp"

#include <gtest/gtest.h>

#include <string>

namespace elspread {
namespace {

const std::string fixture = std::string(ELSPREAD_SOURCE_DIR) + "/tests/fixtures/gpiov2_tt_header_and_arc.lib";
const std::string picoseconds = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/liberty/picoseconds.lib";
const std::string kit_cell = "sky130_fd_io__top_gpiov2";
const std::string kit_when = "( !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";

// the timing group opens on line 27 and its first table on line 30
const std::string head =
    "library (tables) {\n"
    "  time_unit : \"1ns\";\n"
    "  voltage_unit : \"1V\";\n"
    "  current_unit : \"1mA\";\n"
    "  capacitive_load_unit (1, pf);\n"
    "  pulling_resistance_unit : \"1kohm\";\n"
    "  leakage_power_unit : \"1nW\";\n"
    "  input_threshold_pct_rise : 50;\n"
    "  input_threshold_pct_fall : 50;\n"
    "  output_threshold_pct_rise : 50;\n"
    "  output_threshold_pct_fall : 50;\n"
    "  slew_lower_threshold_pct_rise : 20;\n"
    "  slew_lower_threshold_pct_fall : 20;\n"
    "  slew_upper_threshold_pct_rise : 80;\n"
    "  slew_upper_threshold_pct_fall : 80;\n"
    "  slew_derate_from_library : 1;\n"
    "  nom_process : 1;\n"
    "  nom_temperature : 25;\n"
    "  nom_voltage : 1.8;\n"
    "  lu_table_template (delay) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;\n"
    "    index_1 (\"1, 2, 4\"); index_2 (\"1, 3, 7\"); }\n"
    "  lu_table_template (swapped) { variable_1 : total_output_net_capacitance; variable_2 : input_net_transition; }\n"
    "  lu_table_template (constraint) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; }\n"
    "  cell (pad) {\n"
    "    pin (Y) {\n"
    "      direction : output;\n"
    "      timing () {\n"
    "        related_pin : A;\n"
    "        timing_type : combinational;\n";

const std::string tail = "      }\n    }\n  }\n}\n";

const std::string grid_values = "values (\"1, 2, 5\", \"3, 7, 11\", \"4, 9, 20\");";

std::string table(const std::string& kind, const std::string& body)
{
    return "        " + kind + " (delay) { " + body + " }\n";
}

std::string four_tables(const std::string& body)
{
    return table("cell_rise", body) + table("rise_transition", body) + table("cell_fall", body) + table("fall_transition", body);
}

TimingArc arc_of(const std::string& text, const std::string& timing_type = "combinational", const std::string& when = "")
{
    Liberty liberty = parse_liberty_text(text, "tables.lib");
    return read_timing_arc(liberty, read_header(liberty), {"pad", "Y", "A", timing_type, when});
}

void expect_refused(const std::string& text, int line_number, const std::string& reason)
{
    const std::string prefix = "tables.lib:" + std::to_string(line_number) + ": ";
    try {
        arc_of(text);
        ADD_FAILURE() << "accepted, expected '" << prefix << reason << "'";
    } catch (const InputError& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.compare(0, prefix.size(), prefix), 0) << message;
        EXPECT_NE(message.find(reason), std::string::npos) << message;
    }
}

void expect_outside(const TimingTable& grid, double slew, double load, const std::string& reason)
{
    try {
        interpolate(grid, slew, load);
        ADD_FAILURE() << "interpolated outside the table at " << slew << " s, " << load << " F";
    } catch (const InputError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("tables.lib:30: cell_rise: " + reason), std::string::npos) << message;
        EXPECT_NE(message.find("not extrapolated"), std::string::npos) << message;
    }
}

TimingTable grid_table()
{
    return arc_of(head + four_tables(grid_values) + tail).cell_rise;
}

TEST(TimingTables, ReadsKitArcInSeconds)
{
    Liberty kit = read_liberty_file(fixture);
    TimingArc arc = read_timing_arc(kit, read_header(kit), {kit_cell, "PAD", "OUT", "combinational", kit_when});
    EXPECT_EQ(arc.line_number, 136);
    ASSERT_EQ(arc.cell_rise.slews.size(), 7u);
    ASSERT_EQ(arc.cell_rise.loads.size(), 7u);
    EXPECT_DOUBLE_EQ(arc.cell_rise.slews.back(), 1.5e-9);
    EXPECT_DOUBLE_EQ(arc.cell_rise.loads.front(), 1.12721e-12);
    EXPECT_DOUBLE_EQ(arc.cell_rise.loads.back(), 551.117e-12);
    EXPECT_DOUBLE_EQ(arc.cell_rise.values(0, 0), 3.0909335e-9);
    EXPECT_DOUBLE_EQ(arc.rise_transition.values(0, 6), 51.0139770e-9);
    EXPECT_DOUBLE_EQ(arc.cell_fall.values(6, 0), 3.9169517e-9);
    EXPECT_DOUBLE_EQ(arc.fall_transition.values(6, 6), 17.8743880e-9);
}

TEST(TimingTables, ComparesWhenAfterCollapsingSpaces)
{
    Liberty kit = read_liberty_file(fixture);
    LibertyHeader header = read_header(kit);
    EXPECT_EQ(collapse_spaces("  (  !OE_N &\tDM[2] )  "), "( !OE_N & DM[2] )");
    TimingArc arc = read_timing_arc(kit, header, {kit_cell, "PAD", "OUT", "combinational", "(  !OE_N & DM[2]  & DM[1] & !DM[0] & !SLOW )"});
    EXPECT_DOUBLE_EQ(arc.cell_rise.values(0, 0), 3.0909335e-9);
    for (const ArcChoice& wrong : {ArcChoice{kit_cell, "PAD", "OUT", "combinational", "( !OE_N & DM[2] & DM[1] & DM[0] & !SLOW )"},
                                   ArcChoice{kit_cell, "PAD", "OE_N", "combinational", kit_when},
                                   ArcChoice{kit_cell, "PAD", "OUT", "three_state_enable", kit_when},
                                   ArcChoice{kit_cell, "PAD", "OUT", "combinational", ""}}) {
        try {
            read_timing_arc(kit, header, wrong);
            ADD_FAILURE() << "found a timing group from " << wrong.related_pin << " when '" << wrong.when << "'";
        } catch (const InputError& error) {
            EXPECT_NE(std::string(error.what()).find("gpiov2_tt_header_and_arc.lib:125: pin 'PAD' of cell"), std::string::npos)
                << error.what();
        }
    }
}

TEST(TimingTables, CombinationalWhenTheGroupNamesNoType)
{
    std::string text = head + four_tables(grid_values) + tail;
    const std::string typed = "        timing_type : combinational;\n";
    text.replace(text.find(typed), typed.size(), "");
    EXPECT_DOUBLE_EQ(arc_of(text).cell_fall.values(2, 2), 20e-9);
}

TEST(TimingTables, RefusesGroupMatchedTwice)
{
    std::string group = "      timing () {\n        related_pin : A;\n" + four_tables(grid_values) + "      }\n";
    expect_refused(head + four_tables(grid_values) + "      }\n" + group + "    }\n  }\n}\n", 35,
                   "a second timing group from 'A' of type 'combinational' when '' (the first on line 27)");
}

TEST(TimingTables, RefusesOtherTemplateVariables)
{
    std::string constrained = table("cell_rise", grid_values);
    constrained.replace(constrained.find("(delay)"), 7, "(constraint)");
    expect_refused(head + constrained + tail, 30,
                   "cell_rise over template 'constraint' has variables 'related_pin_transition' and "
                   "'constrained_pin_transition', not input_net_transition and total_output_net_capacitance");
    std::string unnamed = table("cell_rise", grid_values);
    unnamed.replace(unnamed.find("(delay)"), 7, "(missing)");
    expect_refused(head + unnamed + tail, 30, "cell_rise names no lu_table_template 'missing'");
}

TEST(TimingTables, ReadsLoadFirstTemplates)
{
    std::string body = "index_1 (\"1, 3, 7\"); index_2 (\"1, 2, 4\"); values (\"1, 3, 4\", \"2, 7, 9\", \"5, 11, 20\");";
    std::string swapped = four_tables(body);
    for (size_t at = swapped.find("(delay)"); at != std::string::npos; at = swapped.find("(delay)")) swapped.replace(at, 7, "(swapped)");
    TimingTable read = arc_of(head + swapped + tail).cell_rise;
    TimingTable expected = grid_table();
    EXPECT_EQ(read.slews, expected.slews);
    EXPECT_EQ(read.loads, expected.loads);
    EXPECT_TRUE(read.values == expected.values) << read.values;
}

TEST(TimingTables, TakesIndexFromTemplate)
{
    TimingTable read = grid_table();
    ASSERT_EQ(read.slews.size(), 3u);
    EXPECT_DOUBLE_EQ(read.slews[2], 4e-9);
    EXPECT_DOUBLE_EQ(read.loads[1], 3e-12);
    EXPECT_DOUBLE_EQ(read.values(1, 2), 11e-9);
}

TEST(TimingTables, RefusesGarbledTables)
{
    expect_refused(head + table("cell_rise", "index_1 (\"1, 2, 4\");") + tail, 30, "cell_rise has no values");
    expect_refused(head + table("cell_rise", "values (\"1, 2, 5\", \"3, 7, 11\");") + tail, 30,
                   "cell_rise has 2 rows of values for 3 points of index_1");
    expect_refused(head + table("cell_rise", "values (\"1, 2, 5\", \"3, 7\", \"4, 9, 20\");") + tail, 30,
                   "cell_rise row 2 has 2 values for 3 points of index_2");
    expect_refused(head + table("cell_rise", "values (\"1, 2, 5\", \"3, x, 11\", \"4, 9, 20\");") + tail, 30,
                   "values holds 'x', not a number");
    expect_refused(head + table("cell_rise", "index_1 (\"1, 4, 2\"); " + grid_values) + tail, 30, "index_1 does not increase");
    expect_refused(head + table("cell_rise", "index_2 (\"1, 1, 7\"); " + grid_values) + tail, 30, "index_2 does not increase");
    expect_refused(head + table("cell_rise", "index_1 (\"1\"); values (\"1, 2, 5\");") + tail, 30, "index_1 needs two points at least");
    expect_refused(head + table("cell_rise", grid_values) + table("rise_transition", grid_values) + table("cell_fall", grid_values) + tail,
                   27, "the timing group has no fall_transition");
    expect_refused(head + four_tables(grid_values) + table("cell_rise", grid_values) + tail, 34, "a second cell_rise in one timing group");
    expect_refused(head + "        cell_rise () { " + grid_values + " }\n" + tail, 30, "cell_rise takes one template name");
    expect_refused(head + "        cell_rise (swapped) { index_2 (\"1, 2, 4\"); " + grid_values + " }\n" + tail, 30,
                   "cell_rise has no index_1 of its own or in its template");
}

TEST(Interpolation, OffTheGridInBothAxes)
{
    TimingTable grid = grid_table();
    EXPECT_NEAR(interpolate(grid, 1.5e-9, 2e-12), 3.25e-9, 1e-21);
    EXPECT_NEAR(interpolate(grid, 1.25e-9, 1.5e-12), 1.9375e-9, 1e-21);
}

TEST(Interpolation, InTheLastIntervalOfEachAxis)
{
    TimingTable grid = grid_table();
    EXPECT_NEAR(interpolate(grid, 3e-9, 6e-12), 13.625e-9, 1e-21);
    EXPECT_NEAR(interpolate(grid, 3e-9, 2e-12), 5.75e-9, 1e-21);
    EXPECT_NEAR(interpolate(grid, 1.5e-9, 6e-12), 7.125e-9, 1e-21);
}

TEST(Interpolation, GridPointsAndEdgesExactly)
{
    TimingTable grid = grid_table();
    EXPECT_NEAR(interpolate(grid, 1e-9, 1e-12), 1e-9, 1e-24);
    EXPECT_NEAR(interpolate(grid, 4e-9, 7e-12), 20e-9, 1e-24);
    EXPECT_NEAR(interpolate(grid, 2e-9, 3e-12), 7e-9, 1e-24);
    EXPECT_NEAR(interpolate(grid, 4e-9, 1e-12), 4e-9, 1e-24);
}

TEST(Interpolation, RefusesPointsJustOutsideEachEdge)
{
    TimingTable grid = grid_table();
    expect_outside(grid, 0.99e-9, 2e-12, "slew 9.9e-10 s lies outside the table's range 1e-09 to 4e-09 s");
    expect_outside(grid, 4.01e-9, 2e-12, "slew 4.01e-09 s lies outside the table's range 1e-09 to 4e-09 s");
    expect_outside(grid, 2e-9, 0.99e-12, "load 9.9e-13 F lies outside the table's range 1e-12 to 7e-12 F");
    expect_outside(grid, 2e-9, 7.01e-12, "load 7.01e-12 F lies outside the table's range 1e-12 to 7e-12 F");
}

TEST(Interpolation, RoundingPastAnEdgeWithinTheTolerance)
{
    TimingTable grid = grid_table();
    double slew_width = 3e-9;
    double load_width = 6e-12;
    EXPECT_NEAR(interpolate(grid, 4e-9 + 0.5 * range_tolerance * slew_width, 7e-12), 20e-9, 1e-21);
    EXPECT_NEAR(interpolate(grid, 4e-9, 1e-12 - 0.5 * range_tolerance * load_width), 4e-9, 1e-21);
}

TEST(Interpolation, RoundingOfAnIndexInItsSixthDigit)
{
    // each edge's slack is its own value's share, so the lower load edge takes 5 aF and the upper slew 20 as
    TimingTable grid = grid_table();
    EXPECT_NEAR(interpolate(grid, 2e-9, 1e-12 - 4e-18), 3e-9, 1e-21);
    EXPECT_NEAR(interpolate(grid, 4e-9 + 16e-15, 4e-12), 11.75e-9, 1e-21);
    EXPECT_THROW(interpolate(grid, 2e-9, 1e-12 - 6e-18), InputError);
    EXPECT_THROW(interpolate(grid, 4e-9 + 24e-15, 4e-12), InputError);
}

TEST(PointsBetween, MiddleOfEachIntervalAndTheTopPastTheLastPoint)
{
    std::vector<double> index = {1e-12, 2e-12, 4e-12};
    std::vector<double> inside = points_between(index, 4e-12);
    ASSERT_EQ(inside.size(), 2u);
    EXPECT_NEAR(inside[0], 1.5e-12, 1e-27);
    EXPECT_NEAR(inside[1], 3e-12, 1e-27);
    std::vector<double> beyond = points_between(index, 14e-12);
    ASSERT_EQ(beyond.size(), 3u);
    EXPECT_EQ(beyond[2], 14e-12);
    EXPECT_EQ(points_between(index, 2e-12).size(), 2u);
}

TEST(PointsBetween, TopJustPastTheLastPrintedDigit)
{
    std::vector<double> index = {1e-9, 1.5e-9};
    EXPECT_EQ(points_between(index, 1.5e-9 * (1 + 0.5 * index_digits_tolerance)).size(), 1u);
    EXPECT_EQ(points_between(index, 1.5e-9 * (1 + 2 * index_digits_tolerance)).size(), 2u);
}

TEST(PointsBetween, RefusesShortOrFallingIndexAndNoTop)
{
    EXPECT_THROW(points_between({1e-12}, 1e-12), InputError);
    EXPECT_THROW(points_between({1e-12, 1e-12}, 1e-12), InputError);
    EXPECT_THROW(points_between({2e-12, 1e-12}, 2e-12), InputError);
    EXPECT_THROW(points_between({1e-12, 2e-12}, 0.0), InputError);
}

TEST(PointsBetween, OnAnIndexPointWithinItsPrintedDigits)
{
    std::vector<double> index = {1e-12, 3e-12};
    EXPECT_TRUE(on_index(index, 3e-12));
    EXPECT_TRUE(on_index(index, 3e-12 * (1 - 0.5 * index_digits_tolerance)));
    EXPECT_FALSE(on_index(index, 3e-12 * (1 - 2 * index_digits_tolerance)));
    EXPECT_FALSE(on_index(index, 2e-12));
}

TEST(TimingTables, OtherUnitsComeOutInSeconds)
{
    Liberty kit = read_liberty_file(fixture);
    Liberty other = read_liberty_file(picoseconds);
    LibertyHeader other_header = read_header(other);
    EXPECT_DOUBLE_EQ(other_header.time.scale, 1e-12);
    EXPECT_DOUBLE_EQ(other_header.capacitance_scale, 1e-15);
    TimingArc kit_arc = read_timing_arc(kit, read_header(kit), {kit_cell, "PAD", "OUT", "combinational", kit_when});
    TimingArc other_arc = read_timing_arc(other, other_header, {kit_cell, "PAD", "OUT", "combinational", kit_when});
    const TimingTable& table = other_arc.cell_fall;
    EXPECT_NEAR(table.slews[0], kit_arc.cell_fall.slews[1], 1e-14 * table.slews[0]);
    EXPECT_NEAR(table.loads[2], kit_arc.cell_fall.loads[4], 1e-14 * table.loads[2]);
    EXPECT_NEAR(table.values(0, 0), kit_arc.cell_fall.values(1, 2), 1e-14 * table.values(0, 0));
    EXPECT_NEAR(table.values(1, 2), kit_arc.cell_fall.values(2, 4), 1e-14 * table.values(1, 2));
    for (const auto& [kit_table, other_table] :
         {std::make_pair(&kit_arc.cell_rise, &other_arc.cell_rise), std::make_pair(&kit_arc.rise_transition, &other_arc.rise_transition),
          std::make_pair(&kit_arc.cell_fall, &other_arc.cell_fall), std::make_pair(&kit_arc.fall_transition, &other_arc.fall_transition)}) {
        double expected = interpolate(*kit_table, 0.4e-9, 5e-12);
        EXPECT_NEAR(interpolate(*other_table, 0.4e-9, 5e-12), expected, 1e-12 * expected) << kit_table->kind;
    }
}

}
}
