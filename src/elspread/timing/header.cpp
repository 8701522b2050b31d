#include "elspread/timing/header.hpp"

#include <cctype>
#include <cmath>
#include <set>
#include <stdexcept>

namespace elspread {

const char* const threshold_names[9] = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"};

namespace {

struct Prefix {
    const char* text;
    double scale;
};

const Prefix prefixes[] = {{"", 1.0}, {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};

LibertyUnit simple_unit(const std::string& file, const LibertyGroup& library, const std::string& name,
                        const std::string& base)
{
    LibertyUnit unit;
    unit.text = simple_value(file, library, name);
    int line_number = library.attribute(name)->line_number;
    size_t split = 0;
    while (split < unit.text.size() && !std::isalpha(static_cast<unsigned char>(unit.text[split]))) ++split;
    double amount = 0.0;
    std::string word = unit.text.substr(split);
    bool known = parse_liberty_number(unit.text.substr(0, split), amount) && amount > 0.0 && word.size() >= base.size() &&
                 word.compare(word.size() - base.size(), base.size(), base) == 0;
    if (known) {
        std::string prefix = word.substr(0, word.size() - base.size());
        known = false;
        for (const Prefix& candidate : prefixes)
            if (prefix == candidate.text) {
                unit.scale = amount * candidate.scale;
                known = true;
            }
    }
    if (!known) input_failure(file, line_number, name + " '" + unit.text + "' is not a unit of " + base);
    return unit;
}

void read_capacitance_unit(const std::string& file, const LibertyGroup& library, LibertyHeader& header)
{
    const LibertyAttribute* attribute = library.attribute("capacitive_load_unit");
    if (!attribute) input_failure(file, library.line_number, "the library has no capacitive_load_unit");
    std::string word;
    if (attribute->complex && attribute->values.size() == 2)
        for (char ch : attribute->values[1]) word += static_cast<char>(std::tolower(static_cast<unsigned char>(ch)));
    double amount = 0.0;
    bool known = !word.empty() && parse_liberty_number(attribute->values[0], amount) && amount > 0.0 &&
                 (word == "pf" || word == "ff");
    if (!known) input_failure(file, attribute->line_number, "capacitive_load_unit is not (AMOUNT, pf) or (AMOUNT, ff)");
    header.capacitance_amount = amount;
    header.capacitance_word = word;
    header.capacitance_scale = amount * (word == "pf" ? 1e-12 : 1e-15);
}

OperatingConditions read_conditions(const std::string& file, const LibertyGroup& group)
{
    OperatingConditions conditions;
    if (group.arguments.size() != 1) input_failure(file, group.line_number, "operating_conditions takes one name");
    conditions.name = group.name();
    conditions.process = number_value(file, group, "process");
    conditions.temperature = number_value(file, group, "temperature");
    conditions.voltage = number_value(file, group, "voltage");
    if (group.attribute("tree_type")) conditions.tree_type = simple_value(file, group, "tree_type");
    conditions.line_number = group.line_number;
    return conditions;
}

void check_supplies(const std::string& file, const LibertyGroup& group, const std::set<std::string>& supplies)
{
    for (const LibertyAttribute& attribute : group.attributes) {
        bool names_supply = attribute.name == "related_power_pin" || attribute.name == "related_ground_pin" ||
                            (attribute.name == "voltage_name" && group.kind == "pg_pin");
        if (names_supply && !attribute.complex && !supplies.count(attribute.values.front()))
            input_failure(file, attribute.line_number,
                          attribute.name + " '" + attribute.values.front() + "' names no voltage_map entry");
    }
    for (const LibertyGroup& child : group.groups) check_supplies(file, child, supplies);
}

}

double LibertyHeader::threshold(const std::string& name) const
{
    for (const auto& entry : thresholds)
        if (entry.first == name) return entry.second;
    throw std::logic_error("no threshold named " + name);
}

LibertyHeader read_header(const Liberty& liberty)
{
    const std::string& file = liberty.file;
    const LibertyGroup& library = liberty.library;
    LibertyHeader header;
    header.file = file;
    header.line_number = library.line_number;
    if (library.arguments.size() != 1) input_failure(file, library.line_number, "the library group takes one name");
    header.name = library.name();
    header.time = simple_unit(file, library, "time_unit", "s");
    header.voltage = simple_unit(file, library, "voltage_unit", "V");
    header.current = simple_unit(file, library, "current_unit", "A");
    header.pulling_resistance = simple_unit(file, library, "pulling_resistance_unit", "ohm");
    header.leakage_power = simple_unit(file, library, "leakage_power_unit", "W");
    read_capacitance_unit(file, library, header);
    for (const char* name : threshold_names) header.thresholds.push_back({name, number_value(file, library, name)});
    header.nom_process = number_value(file, library, "nom_process");
    header.nom_temperature = number_value(file, library, "nom_temperature");
    header.nom_voltage = number_value(file, library, "nom_voltage");

    std::set<std::string> supplies;
    for (const LibertyAttribute& attribute : library.attributes) {
        if (attribute.name != "voltage_map") continue;
        double value = 0.0;
        if (!attribute.complex || attribute.values.size() != 2 || !parse_liberty_number(attribute.values[1], value))
            input_failure(file, attribute.line_number, "voltage_map takes a name and a number");
        if (!supplies.insert(attribute.values[0]).second)
            input_failure(file, attribute.line_number, "voltage_map '" + attribute.values[0] + "' given twice");
        header.voltage_map.push_back({attribute.values[0], value});
    }

    for (const LibertyGroup* group : library.children("operating_conditions"))
        header.operating_conditions.push_back(read_conditions(file, *group));
    if (const LibertyAttribute* chosen = library.attribute("default_operating_conditions")) {
        header.default_operating_conditions = simple_value(file, library, "default_operating_conditions");
        bool found = false;
        for (const auto& conditions : header.operating_conditions)
            found = found || conditions.name == header.default_operating_conditions;
        if (!found)
            input_failure(file, chosen->line_number,
                          "default_operating_conditions '" + header.default_operating_conditions +
                              "' names no operating_conditions group");
    }
    check_supplies(file, library, supplies);
    return header;
}

const OperatingConditions& chosen_conditions(const LibertyHeader& header)
{
    if (!header.default_operating_conditions.empty())
        for (const auto& conditions : header.operating_conditions)
            if (conditions.name == header.default_operating_conditions) return conditions;
    if (header.operating_conditions.empty())
        input_failure(header.file, header.line_number, "the library has no operating_conditions");
    if (header.operating_conditions.size() > 1)
        input_failure(header.file, header.line_number,
                      "the library has several operating_conditions and no default_operating_conditions");
    return header.operating_conditions.front();
}

Corner corner_of(const LibertyHeader& header)
{
    const OperatingConditions& conditions = chosen_conditions(header);
    Corner corner;
    corner.file = header.file;
    corner.line_number = conditions.line_number;
    corner.name = header.name;
    corner.conditions = conditions.name;
    corner.temperature = conditions.temperature;
    corner.voltage = conditions.voltage * header.voltage.scale;
    for (const auto& [name, value] : header.voltage_map) corner.supplies.push_back({name, value * header.voltage.scale});
    return corner;
}

std::string corner_process(const Corner& corner)
{
    std::string process;
    std::size_t start = 0;
    while (start + 2 <= corner.conditions.size()) {
        std::string word = corner.conditions.substr(start, 2);
        bool letters = std::string("stf").find(word[0]) != std::string::npos &&
                       std::string("stf").find(word[1]) != std::string::npos;
        bool ends = start + 2 == corner.conditions.size() || corner.conditions[start + 2] == '_';
        if (!letters || !ends) break;
        process += (process.empty() ? "" : "_") + word;
        start += 3;
    }
    if (process.empty())
        input_failure(corner.file, corner.line_number,
                      "operating_conditions '" + corner.conditions + "' does not start with a process such as ss_ff");
    return process;
}

double corner_supply(const Corner& corner, const std::string& supply)
{
    for (const auto& [name, volts] : corner.supplies)
        if (name == supply) return volts;
    input_failure(corner.file, 0, "the library's voltage_map has no " + supply);
}

int process_speed(const std::string& process)
{
    if (process.find_first_not_of("s_") == std::string::npos) return 0;
    if (process.find_first_not_of("f_") == std::string::npos) return 2;
    return 1;
}

int compare_speed(const Corner& a, const Corner& b)
{
    // every key is read before any is compared, so a corner without one fails whatever the others say
    auto keys = [](const Corner& corner) {
        return std::vector<double>{static_cast<double>(process_speed(corner_process(corner))),
                                   corner_supply(corner, "VDDIO"), corner_supply(corner, "VCCD"), -corner.temperature};
    };
    std::vector<double> first = keys(a);
    std::vector<double> second = keys(b);
    for (std::size_t k = 0; k < first.size(); ++k)
        if (std::abs(first[k] - second[k]) > 1e-9) return first[k] < second[k] ? -1 : 1;
    return 0;
}

CornerBounds bounding_corners(const std::vector<Corner>& corners)
{
    if (corners.empty()) throw std::invalid_argument("no corners to bound");
    CornerBounds bounds{corners.front(), corners.front()};
    for (const Corner& corner : corners) {
        int slower = compare_speed(corner, bounds.slowest);
        if (slower < 0 || (slower == 0 && corner.name < bounds.slowest.name)) bounds.slowest = corner;
        int faster = compare_speed(corner, bounds.fastest);
        if (faster > 0 || (faster == 0 && corner.name < bounds.fastest.name)) bounds.fastest = corner;
    }
    return bounds;
}

}
