#include "elspread/reduction/line.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"

#include <gtest/gtest.h>

#include <functional>
#include <string>
#include <vector>

namespace elspread {
namespace {

const std::string fixture = std::string(ELSPREAD_SOURCE_DIR) + "/tests/fixtures/gpiov2_tt_header_and_arc.lib";
const std::string cases = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/liberty/";

// line 1 opens the library, line 21 holds the first voltage_map and line 31 the cell
const std::vector<std::string> header_lines = {
    "library (example) {",
    "  delay_model : table_lookup;",
    "  time_unit : \"1ns\";",
    "  voltage_unit : \"1V\";",
    "  current_unit : \"1mA\";",
    "  capacitive_load_unit (1, pf);",
    "  pulling_resistance_unit : \"1kohm\";",
    "  leakage_power_unit : \"1nW\";",
    "  input_threshold_pct_rise : 50;",
    "  input_threshold_pct_fall : 51;",
    "  output_threshold_pct_rise : 52;",
    "  output_threshold_pct_fall : 53;",
    "  slew_lower_threshold_pct_rise : 20;",
    "  slew_lower_threshold_pct_fall : 21;",
    "  slew_upper_threshold_pct_rise : 80;",
    "  slew_upper_threshold_pct_fall : 81;",
    "  slew_derate_from_library : 0.5;",
    "  nom_process : 1;",
    "  nom_temperature : 25;",
    "  nom_voltage : 1.8;",
    "  voltage_map (VCC, 1.8);",
    "  voltage_map (VSS, 0);",
    "  operating_conditions (typical) {",
    "    process : 1;",
    "    temperature : 25;",
    "    voltage : 1.8;",
    "    tree_type : balanced_tree;",
    "  }",
    "  default_operating_conditions : typical;",
    "  /* one cell for the supply check */",
    "  cell (buffer) {",
    "    pg_pin (VCC) {",
    "      voltage_name : VCC;",
    "      pg_type : primary_power;",
    "    }",
    "    pin (A) {",
    "      related_power_pin : VCC;",
    "      related_ground_pin : VSS;",
    "    }",
    "  }",
    "}"};

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    return text;
}

std::string header_with(int line_number, const std::string& replacement)
{
    std::vector<std::string> lines = header_lines;
    lines[line_number - 1] = replacement;
    return joined(lines);
}

void expect_refused(const std::string& text, int line_number, const std::string& reason, bool header = false)
{
    const std::string prefix = "example.lib:" + std::to_string(line_number) + ": ";
    try {
        Liberty liberty = parse_liberty_text(text, "example.lib");
        if (header) read_header(liberty);
        ADD_FAILURE() << "accepted, expected '" << prefix << reason << "'";
    } catch (const InputError& error) {
        const std::string message = error.what();
        EXPECT_EQ(message.compare(0, prefix.size(), prefix), 0) << message;
        EXPECT_NE(message.find(reason), std::string::npos) << message;
    }
}

LibertyHeader header_of(const std::string& text)
{
    return read_header(parse_liberty_text(text, "example.lib"));
}

TEST(LibertyReader, ReadsGroupsAttributesAndLines)
{
    const std::string text =
        "/* a comment\n"
        "   over two lines */\n"
        "library (\"example\") {\n"
        "  technology (cmos);\n"
        "  capacitive_load_unit (1.0, \\\n"
        "      \"pf\");\n"
        "  cell (buffer) {\n"
        "    area : 2.5 ; /* after */\n"
        "    pin (A, B) {\n"
        "      function : \"A & B\";\n"
        "    }\n"
        "  }\n"
        "}\n";
    Liberty liberty = parse_liberty_text(text, "example.lib");
    const LibertyGroup& library = liberty.library;
    EXPECT_EQ(liberty.file, "example.lib");
    EXPECT_EQ(library.kind, "library");
    EXPECT_EQ(library.name(), "example");
    EXPECT_EQ(library.line_number, 3);
    ASSERT_EQ(library.attributes.size(), 2u);
    EXPECT_TRUE(library.attributes[0].complex);
    EXPECT_EQ(library.attributes[0].values, std::vector<std::string>{"cmos"});
    EXPECT_EQ(library.attributes[1].values, (std::vector<std::string>{"1.0", "pf"}));
    EXPECT_EQ(library.attributes[1].line_number, 5);
    const LibertyGroup& cell = find_cell(liberty, "buffer");
    EXPECT_EQ(cell.line_number, 7);
    EXPECT_EQ(simple_value(liberty.file, cell, "area"), "2.5");
    EXPECT_EQ(cell.attribute("area")->line_number, 8);
    const LibertyGroup& pin = find_pin(liberty, cell, "B");
    EXPECT_EQ(pin.line_number, 9);
    EXPECT_EQ(simple_value(liberty.file, pin, "function"), "A & B");
    EXPECT_EQ(pin.attribute("function")->line_number, 10);
}

TEST(LibertyReader, FindsPinsInsideBuses)
{
    Liberty liberty = parse_liberty_text("library (x) {\n cell (c) {\n  bus (D) {\n   pin (\"D[0]\") {\n   }\n  }\n }\n}\n", "x.lib");
    EXPECT_EQ(find_pin(liberty, find_cell(liberty, "c"), "D[0]").line_number, 4);
}

TEST(LibertyReader, RefusesUnparsedLines)
{
    const std::string open = "library (example) {\n";
    expect_refused(open + "  a = b;\n}\n", 2, "unparsed Liberty line: expected ':' or '(' after 'a'");
    expect_refused(open + "  a : ;\n}\n", 2, "attribute 'a' has no value");
    expect_refused(open + "  a : b\n  c : d;\n}\n", 3, "expected ';' after the value of 'a'");
    expect_refused(open + "  a (1 2);\n}\n", 2, "expected ',' between two values");
    expect_refused(open + "  a (1,);\n}\n", 2, "expected a value in the parentheses");
    expect_refused(open + "  a (1)\n  b : c;\n}\n", 3, "expected ';' or '{' after 'a (...)'");
    expect_refused(open + "  a : b \\ c;\n}\n", 2, "a backslash that ends no line");
    expect_refused(open + "  a : \"b;\n}\n", 2, "a quoted string is not closed");
    expect_refused(open + "  /* open\n\n}\n", 2, "a comment is not closed");
    expect_refused(open + "  cell (c) {\n  a : b;\n", 2, "group 'cell' is not closed");
    expect_refused(open + "  ; \n}\n", 2, "expected an attribute or a group, found ';'");
    expect_refused(open + "}\nlibrary (other) {\n}\n", 3, "text after the library group's closing brace");
    expect_refused("\ncell (c) {\n}\n", 2, "the file does not open with a library group");
}

TEST(LibertyReader, GarbledFileNamesItsLine)
{
    try {
        read_liberty_file(cases + "garbled.lib");
        ADD_FAILURE() << "accepted a garbled Liberty file";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("garbled.lib:4: unparsed Liberty line"), std::string::npos) << error.what();
    }
}

TEST(LibertyReader, MissingFileFails)
{
    try {
        read_liberty_file(cases + "does_not_exist.lib");
        ADD_FAILURE() << "read a file that does not exist";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("does_not_exist.lib:0: cannot open"), std::string::npos) << error.what();
    }
}

TEST(LibertyReader, ReadsPlainDecimalsOnly)
{
    for (const auto& [text, expected] : std::vector<std::pair<std::string, double>>{
             {"1.5", 1.5}, {"-0.5", -0.5}, {"1e-3", 1e-3}, {"+2", 2.0}, {"15000.000000", 15000.0}}) {
        double value = 0.0;
        EXPECT_TRUE(parse_liberty_number(text, value)) << text;
        EXPECT_EQ(value, expected) << text;
    }
    for (const std::string text : {"", "1ns", "inf", "nan", "0x10", "1,2", "1 2", "e"}) {
        double value = 0.0;
        EXPECT_FALSE(parse_liberty_number(text, value)) << "accepted '" << text << "'";
    }
}

TEST(LibertyReader, RefusesMissingAndGarbledValues)
{
    Liberty liberty = parse_liberty_text(joined(header_lines), "example.lib");
    const LibertyGroup& cell = find_cell(liberty, "buffer");
    EXPECT_THROW(simple_value(liberty.file, cell, "area"), InputError);
    EXPECT_THROW(find_cell(liberty, "nokit_buffer"), InputError);
    EXPECT_THROW(find_pin(liberty, cell, "Z"), InputError);
    expect_refused(header_with(19, "  nom_temperature : warm;"), 19, "nom_temperature is not a number: 'warm'", true);
    expect_refused(header_with(19, "  nom_temperature (25);"), 19, "nom_temperature is not a simple attribute", true);
}

TEST(LibertyHeader, ReadsKitHeader)
{
    LibertyHeader header = read_header(read_liberty_file(fixture));
    EXPECT_EQ(header.name, "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30");
    EXPECT_EQ(header.time.text, "1ns");
    EXPECT_DOUBLE_EQ(header.time.scale, 1e-9);
    EXPECT_DOUBLE_EQ(header.voltage.scale, 1.0);
    EXPECT_DOUBLE_EQ(header.current.scale, 1e-3);
    EXPECT_DOUBLE_EQ(header.pulling_resistance.scale, 1e3);
    EXPECT_DOUBLE_EQ(header.leakage_power.scale, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_scale, 1e-12);
    EXPECT_EQ(header.capacitance_word, "pf");
    EXPECT_EQ(header.threshold("input_threshold_pct_rise"), 50.0);
    EXPECT_EQ(header.threshold("slew_lower_threshold_pct_fall"), 20.0);
    EXPECT_EQ(header.threshold("slew_upper_threshold_pct_rise"), 80.0);
    EXPECT_EQ(header.threshold("slew_derate_from_library"), 1.0);
    EXPECT_EQ(header.nom_process, 1.0);
    EXPECT_EQ(header.nom_temperature, 25.0);
    EXPECT_EQ(header.nom_voltage, 1.8);
    ASSERT_EQ(header.voltage_map.size(), 11u);
    EXPECT_EQ(header.voltage_map.front().first, "VSS");
    EXPECT_EQ(header.voltage_map[3].first, "VDDA");
    EXPECT_EQ(header.voltage_map[3].second, 3.3);
    ASSERT_EQ(header.operating_conditions.size(), 1u);
    const OperatingConditions& conditions = chosen_conditions(header);
    EXPECT_EQ(conditions.name, "tt_tt_1p80v_x_3p30v_025C");
    EXPECT_EQ(conditions.temperature, 25.0);
    EXPECT_EQ(conditions.voltage, 1.8);
    EXPECT_EQ(conditions.tree_type, "balanced_tree");
    EXPECT_EQ(header.default_operating_conditions, conditions.name);
}

TEST(LibertyHeader, RefusesLibraryWithoutOneName)
{
    expect_refused(header_with(1, "library () {"), 1, "the library group takes one name", true);
    expect_refused(header_with(1, "library (example, other) {"), 1, "the library group takes one name", true);
}

TEST(LibertyHeader, ScalesOtherUnits)
{
    EXPECT_DOUBLE_EQ(header_of(header_with(3, "  time_unit : \"1ps\";")).time.scale, 1e-12);
    EXPECT_DOUBLE_EQ(header_of(header_with(3, "  time_unit : \"10ps\";")).time.scale, 1e-11);
    EXPECT_DOUBLE_EQ(header_of(header_with(3, "  time_unit : \"1us\";")).time.scale, 1e-6);
    EXPECT_DOUBLE_EQ(header_of(header_with(4, "  voltage_unit : \"1mV\";")).voltage.scale, 1e-3);
    EXPECT_DOUBLE_EQ(header_of(header_with(5, "  current_unit : \"1uA\";")).current.scale, 1e-6);
    EXPECT_DOUBLE_EQ(header_of(header_with(6, "  capacitive_load_unit (1, ff);")).capacitance_scale, 1e-15);
    EXPECT_DOUBLE_EQ(header_of(header_with(6, "  capacitive_load_unit (10, \"fF\");")).capacitance_scale, 1e-14);
    EXPECT_DOUBLE_EQ(header_of(header_with(7, "  pulling_resistance_unit : \"1ohm\";")).pulling_resistance.scale, 1.0);
    EXPECT_DOUBLE_EQ(header_of(header_with(8, "  leakage_power_unit : \"1pW\";")).leakage_power.scale, 1e-12);
}

TEST(LibertyHeader, RefusesUnknownUnits)
{
    expect_refused(header_with(3, "  time_unit : \"1xs\";"), 3, "time_unit '1xs' is not a unit of s", true);
    expect_refused(header_with(3, "  time_unit : \"ns\";"), 3, "time_unit 'ns' is not a unit of s", true);
    expect_refused(header_with(3, "  time_unit : \"1nV\";"), 3, "is not a unit of s", true);
    expect_refused(header_with(3, "  time_unit : \"0ns\";"), 3, "is not a unit of s", true);
    expect_refused(header_with(4, "  voltage_unit : \"1Mv\";"), 4, "is not a unit of V", true);
    expect_refused(header_with(6, "  capacitive_load_unit (1, nf);"), 6, "capacitive_load_unit is not (AMOUNT, pf)", true);
    expect_refused(header_with(6, "  capacitive_load_unit (pf);"), 6, "capacitive_load_unit is not (AMOUNT, pf)", true);
    expect_refused(header_with(6, "  capacitive_load_unit (-1, pf);"), 6, "capacitive_load_unit is not (AMOUNT, pf)", true);
}

TEST(LibertyHeader, RefusesEachMissingUnitThresholdAndNominalValue)
{
    for (int line_number = 3; line_number <= 20; ++line_number) {
        std::string name = header_lines[line_number - 1].substr(2, header_lines[line_number - 1].find_first_of(" (", 2) - 2);
        expect_refused(header_with(line_number, ""), 1, name, true);
    }
}

TEST(LibertyHeader, RefusesSupplyWithoutVoltageMap)
{
    expect_refused(header_with(37, "      related_power_pin : VDD;"), 37, "related_power_pin 'VDD' names no voltage_map entry", true);
    expect_refused(header_with(38, "      related_ground_pin : GND;"), 38, "related_ground_pin 'GND' names no voltage_map entry", true);
    expect_refused(header_with(33, "      voltage_name : VDD;"), 33, "voltage_name 'VDD' names no voltage_map entry", true);
    expect_refused(header_with(22, ""), 38, "related_ground_pin 'VSS' names no voltage_map entry", true);
    try {
        read_header(read_liberty_file(cases + "missing_supply.lib"));
        ADD_FAILURE() << "accepted a pin whose supply has no voltage_map entry";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("missing_supply.lib:36: related_power_pin 'VDDIO' names no voltage_map entry"),
                  std::string::npos)
            << error.what();
    }
}

TEST(LibertyHeader, RefusesGarbledVoltageMap)
{
    expect_refused(header_with(22, "  voltage_map (VSS);"), 22, "voltage_map takes a name and a number", true);
    expect_refused(header_with(22, "  voltage_map (VSS, low);"), 22, "voltage_map takes a name and a number", true);
    expect_refused(header_with(22, "  voltage_map : VSS;"), 22, "voltage_map takes a name and a number", true);
    expect_refused(header_with(22, "  voltage_map (VCC, 0);"), 22, "voltage_map 'VCC' given twice", true);
}

TEST(LibertyHeader, ChoosesOperatingConditions)
{
    expect_refused(header_with(29, "  default_operating_conditions : fast;"), 29, "'fast' names no operating_conditions group", true);
    expect_refused(header_with(26, ""), 23, "operating_conditions (typical) has no voltage", true);
    expect_refused(header_with(23, "  operating_conditions (typical, fast) {"), 23, "operating_conditions takes one name", true);

    const std::string fast = "  operating_conditions (fast) {\n    process : 1;\n    temperature : -40;\n    voltage : 1.95;\n  }";
    std::vector<std::string> lines = header_lines;
    lines[29] = fast;
    EXPECT_EQ(chosen_conditions(header_of(joined(lines))).name, "typical");
    lines[28] = "  default_operating_conditions : fast;";
    EXPECT_EQ(chosen_conditions(header_of(joined(lines))).name, "fast");
    lines[28] = "";
    EXPECT_THROW(chosen_conditions(header_of(joined(lines))), InputError);

    LibertyHeader alone = header_of(header_with(29, ""));
    EXPECT_EQ(chosen_conditions(alone).name, "typical");
    alone.operating_conditions.clear();
    EXPECT_THROW(chosen_conditions(alone), InputError);
}

TEST(Corners, ReadsKitCorner)
{
    Corner corner = corner_of(read_header(read_liberty_file(fixture)));
    EXPECT_EQ(corner.name, "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30");
    EXPECT_EQ(corner.conditions, "tt_tt_1p80v_x_3p30v_025C");
    EXPECT_EQ(corner_process(corner), "tt_tt");
    EXPECT_EQ(corner.temperature, 25.0);
    EXPECT_EQ(corner.voltage, 1.8);
    ASSERT_EQ(corner.supplies.size(), 11u);
    EXPECT_EQ(corner.supplies.back().first, "VSWITCH");
    EXPECT_EQ(corner.supplies.back().second, 3.3);
}

TEST(Corners, VoltagesInVolts)
{
    Corner corner = corner_of(read_header(read_liberty_file(cases + "picoseconds.lib")));
    EXPECT_DOUBLE_EQ(corner.voltage, 1.8);
    ASSERT_EQ(corner.supplies.size(), 4u);
    EXPECT_DOUBLE_EQ(corner.supplies[1].second, 3.3);
}


Corner speed_corner(const std::string& name, const std::string& conditions, double vddio, double vccd, double temperature)
{
    Corner corner;
    corner.file = name + ".lib";
    corner.name = name;
    corner.conditions = conditions;
    corner.temperature = temperature;
    corner.supplies = {{"VSS", 0.0}, {"VCCD", vccd}, {"VDDIO", vddio}};
    return corner;
}

// the slower corner first; both orders of the list must give the same bounds
void expect_bounds(const Corner& slower, const Corner& faster)
{
    for (const auto& corners : {std::vector<Corner>{slower, faster}, std::vector<Corner>{faster, slower}}) {
        CornerBounds bounds = bounding_corners(corners);
        EXPECT_EQ(bounds.slowest.name, slower.name) << corners.front().name << " first";
        EXPECT_EQ(bounds.fastest.name, faster.name) << corners.front().name << " first";
    }
    EXPECT_LT(compare_speed(slower, faster), 0);
    EXPECT_GT(compare_speed(faster, slower), 0);
}

void expect_corner_refused(const std::function<void()>& action, const std::string& message)
{
    try {
        action();
        ADD_FAILURE() << "accepted, expected '" << message << "'";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(message), std::string::npos) << error.what();
    }
}

TEST(Corners, ProcessFromTheConditionsName)
{
    EXPECT_EQ(corner_process(speed_corner("a", "ss_ff_1p35v_x_5p50v_n40C", 5.5, 1.35, -40)), "ss_ff");
    EXPECT_EQ(corner_process(speed_corner("a", "ff", 5.5, 1.95, -40)), "ff");
    EXPECT_EQ(corner_process(speed_corner("a", "tt_025C_1v80", 3.3, 1.8, 25)), "tt");
    expect_corner_refused([] { corner_process(speed_corner("a", "typical", 3.3, 1.8, 25)); },
                          "a.lib:0: operating_conditions 'typical' does not start with a process such as ss_ff");
    expect_corner_refused([] { corner_process(speed_corner("a", "sss_1p60v", 3.3, 1.8, 25)); }, "'sss_1p60v'");
}

TEST(Corners, ProcessSpeed)
{
    EXPECT_EQ(process_speed("ss_ss"), 0);
    EXPECT_EQ(process_speed("ss"), 0);
    EXPECT_EQ(process_speed("ff_ff"), 2);
    EXPECT_EQ(process_speed("ss_ff"), 1);
    EXPECT_EQ(process_speed("ff_ss"), 1);
    EXPECT_EQ(process_speed("sf"), 1);
    EXPECT_EQ(process_speed("tt_tt"), 1);
}

// each key decides against every key after it, which points the other way
TEST(Corners, BoundsByProcessFirst)
{
    expect_bounds(speed_corner("z_slow", "ss_ss_x", 5.5, 1.95, -40), speed_corner("a_typical", "tt_tt_x", 1.65, 1.35, 100));
    expect_bounds(speed_corner("z_mixed", "ss_ff_x", 5.5, 1.95, -40), speed_corner("a_fast", "ff_ff_x", 1.65, 1.35, 100));
}

TEST(Corners, BoundsByVddioSecond)
{
    expect_bounds(speed_corner("z_low", "ss_ss_x", 1.65, 1.95, -40), speed_corner("a_high", "ss_ss_x", 3.0, 1.35, 100));
}

TEST(Corners, BoundsByVccdThird)
{
    expect_bounds(speed_corner("z_low", "ff_ff_x", 5.5, 1.6, -40), speed_corner("a_high", "ff_ff_x", 5.5, 1.95, 100));
}

TEST(Corners, BoundsByTemperatureLast)
{
    expect_bounds(speed_corner("z_hot", "tt_tt_x", 3.3, 1.8, 100), speed_corner("a_cold", "tt_tt_x", 3.3, 1.8, -40));
}

TEST(Corners, TieGoesToTheFirstName)
{
    Corner b = speed_corner("b", "ss_ss_x", 1.65, 1.35, -40);
    Corner a = speed_corner("a", "ss_ss_x", 1.65, 1.35, -40);
    EXPECT_EQ(compare_speed(a, b), 0);
    for (const auto& corners : {std::vector<Corner>{a, b}, std::vector<Corner>{b, a}}) {
        CornerBounds bounds = bounding_corners(corners);
        EXPECT_EQ(bounds.slowest.name, "a");
        EXPECT_EQ(bounds.fastest.name, "a");
    }
}

TEST(Corners, EqualWithinOneNanovolt)
{
    Corner a = speed_corner("a", "ss_ss_x", 1.65, 1.35, -40);
    EXPECT_EQ(compare_speed(a, speed_corner("b", "ss_ss_x", 1.65 + 0.5e-9, 1.35, -40)), 0);
    expect_bounds(a, speed_corner("b", "ss_ss_x", 1.65 + 2e-9, 1.35, -40));
}

TEST(Corners, BoundsNeedConditionsAndVddio)
{
    std::vector<std::string> lines = header_lines;
    lines[22] = "  operating_conditions (tt_tt_1p80v_x_3p30v_025C) {";
    lines[28] = "";
    Corner without_vddio = corner_of(header_of(joined(lines)));
    Corner slow = speed_corner("slow", "ss_ss_x", 1.65, 1.35, -40);
    expect_corner_refused([&] { bounding_corners({without_vddio}); }, "example.lib:0: the library's voltage_map has no VDDIO");
    expect_corner_refused([&] { bounding_corners({slow, without_vddio}); }, "has no VDDIO");
    Corner without_vccd = slow;
    without_vccd.supplies.erase(without_vccd.supplies.begin() + 1);
    expect_corner_refused([&] { bounding_corners({without_vccd}); }, "has no VCCD");

    for (int line = 23; line <= 29; ++line) lines[line - 1] = "";
    expect_corner_refused([&] { corner_of(header_of(joined(lines))); }, "example.lib:1: the library has no operating_conditions");
    EXPECT_THROW(bounding_corners({}), std::invalid_argument);
}

}
}
