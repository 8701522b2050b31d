#include "elspread/timing/pad.hpp"

#include "elspread/reduction/line.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/table.hpp"

#include <algorithm>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace elspread {

const char* const pad_pin_name = "PAD";
const char* const data_pin_name = "OUT";
const char* const enable_pin_name = "OE_N";
const char* const input_pin_name = "IN";

const std::vector<PadArcType>& pad_arc_types()
{
    static const std::vector<PadArcType> types = {
        {PadArcKind::output, "output", data_pin_name, pad_pin_name, "combinational", "positive_unate", "output", true},
        {PadArcKind::enable, "enable", enable_pin_name, pad_pin_name, "three_state_enable", "negative_unate", "three_state", true},
        {PadArcKind::disable, "disable", enable_pin_name, pad_pin_name, "three_state_disable", "positive_unate", "three_state", false},
        {PadArcKind::input, "input", pad_pin_name, input_pin_name, "combinational", "positive_unate", "input", true},
    };
    return types;
}

const PadArcType& pad_arc_type(PadArcKind kind)
{
    for (const PadArcType& type : pad_arc_types())
        if (type.kind == kind) return type;
    throw std::logic_error("no pad arc type of that kind");
}

const PadArcType& pad_arc_type(const std::string& name)
{
    for (const PadArcType& type : pad_arc_types())
        if (name == type.name) return type;
    throw InputError("'" + name + "' is no pad arc: output, enable, disable or input");
}

namespace {

const char* const pins_header = "pin,rise_capacitance_f,fall_capacitance_f";

struct CsvRow {
    int line_number = 0;
    std::vector<std::string> fields;
};

struct Csv {
    std::vector<CsvRow> rows;
    int last_line_number = 0;
};

std::string trimmed(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

Csv read_csv(const std::string& path, const std::string& header)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the file");
    Csv csv;
    std::string raw;
    size_t columns = std::count(header.begin(), header.end(), ',') + 1;
    while (std::getline(input, raw)) {
        int line_number = ++csv.last_line_number;
        std::string line = trimmed(raw);
        if (line_number == 1) {
            if (line != header) input_failure(path, 1, "the header is not '" + header + "'");
            continue;
        }
        if (line.empty()) continue;
        CsvRow row{line_number, {}};
        std::stringstream stream(line);
        std::string field;
        while (std::getline(stream, field, ',')) row.fields.push_back(trimmed(field));
        if (line.back() == ',') row.fields.push_back("");
        if (row.fields.size() != columns)
            input_failure(path, line_number,
                          "expected " + std::to_string(columns) + " fields, found " + std::to_string(row.fields.size()));
        csv.rows.push_back(row);
    }
    if (csv.last_line_number == 0) input_failure(path, 1, "the header is not '" + header + "'");
    return csv;
}

double field_number(const std::string& path, const CsvRow& row, size_t column, const std::string& name)
{
    double value = 0.0;
    if (!parse_liberty_number(row.fields[column], value))
        input_failure(path, row.line_number, name + " '" + row.fields[column] + "' is not a number");
    return value;
}

PadPin kit_pin(const Liberty& kit, const LibertyGroup& cell, const std::string& name)
{
    const LibertyGroup& pin = find_pin(kit, cell, name);
    return PadPin{name, simple_value(kit.file, pin, "related_power_pin"), simple_value(kit.file, pin, "related_ground_pin"),
                  0.0, 0.0};
}

}

PadCell kit_pad_cell(const Liberty& kit, const std::string& cell_name, const std::string& pins_from)
{
    const LibertyGroup& cell = find_cell(kit, pins_from.empty() ? cell_name : pins_from);
    PadCell pad_cell;
    pad_cell.name = cell_name;
    pad_cell.area = number_value(kit.file, cell, "area");
    for (const LibertyGroup* pg_pin : cell.children("pg_pin")) {
        PgPin supply{pg_pin->name(), simple_value(kit.file, *pg_pin, "voltage_name"),
                     simple_value(kit.file, *pg_pin, "pg_type")};
        if (supply.type != "primary_power" && supply.type != "primary_ground")
            input_failure(kit.file, pg_pin->attribute("pg_type")->line_number,
                          "pg_pin '" + supply.name + "' has pg_type '" + supply.type +
                              "', not primary_power or primary_ground");
        pad_cell.pg_pins.push_back(supply);
    }
    if (pad_cell.pg_pins.empty()) input_failure(kit.file, cell.line_number, "cell '" + cell_name + "' has no pg_pin");
    pad_cell.inputs = {kit_pin(kit, cell, data_pin_name), kit_pin(kit, cell, enable_pin_name)};
    pad_cell.pad = kit_pin(kit, cell, pad_pin_name);
    pad_cell.in = kit_pin(kit, cell, input_pin_name);
    return pad_cell;
}

std::string arc_measures_header(const PadArcType& type)
{
    return type.transitions ? "slew_s,load_f,cell_rise_s,rise_transition_s,cell_fall_s,fall_transition_s"
                            : "slew_s,load_f,cell_rise_s,cell_fall_s";
}

std::vector<PadMeasure> read_arc_rows(const std::string& path, const PadArcType& type)
{
    std::vector<std::string> names = {"slew_s", "load_f", "cell_rise_s", "rise_transition_s", "cell_fall_s", "fall_transition_s"};
    if (!type.transitions) names = {"slew_s", "load_f", "cell_rise_s", "cell_fall_s"};
    size_t columns = names.size();
    Csv csv = read_csv(path, arc_measures_header(type));
    std::map<std::pair<double, double>, int> seen;
    std::vector<PadMeasure> measures;
    for (const CsvRow& row : csv.rows) {
        std::vector<double> numbers;
        for (size_t column = 0; column < columns; ++column) numbers.push_back(field_number(path, row, column, names[column]));
        if (!(numbers[0] > 0.0)) input_failure(path, row.line_number, "slew_s must be positive");
        if (numbers[1] < 0.0) input_failure(path, row.line_number, "load_f must not be negative");
        for (size_t column = 2; column < columns; ++column)
            if (!(numbers[column] > 0.0)) input_failure(path, row.line_number, names[column] + " must be positive");
        auto inserted = seen.insert({{numbers[0], numbers[1]}, row.line_number});
        if (!inserted.second)
            input_failure(path, row.line_number,
                          "slew_s " + precise_number(numbers[0]) + " and load_f " + precise_number(numbers[1]) +
                              " given twice (first on line " + std::to_string(inserted.first->second) + ")");
        PadMeasure measure{numbers[0], numbers[1], numbers[2], 0.0, 0.0, 0.0, row.line_number};
        if (type.transitions) {
            measure.rise_transition = numbers[3];
            measure.cell_fall = numbers[4];
            measure.fall_transition = numbers[5];
        } else {
            measure.cell_fall = numbers[3];
        }
        measures.push_back(measure);
    }
    if (measures.empty()) input_failure(path, csv.last_line_number, "no measured point");
    return measures;
}

PadArc read_arc_measures(const std::string& path, const PadArcType& type)
{
    std::vector<PadMeasure> measures = read_arc_rows(path, type);
    std::map<std::pair<double, double>, const PadMeasure*> points;
    std::set<double> slews;
    std::set<double> loads;
    for (const PadMeasure& measure : measures) {
        points[{measure.slew, measure.load}] = &measure;
        slews.insert(measure.slew);
        loads.insert(measure.load);
    }
    int last_line_number = measures.back().line_number;
    if (slews.size() < 2 || loads.size() < 2) input_failure(path, last_line_number, "the grid needs two slews and two loads at least");

    PadArc arc;
    arc.slews.assign(slews.begin(), slews.end());
    arc.loads.assign(loads.begin(), loads.end());
    std::vector<Eigen::MatrixXd*> tables = {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition};
    if (!type.transitions) tables = {&arc.cell_rise, &arc.cell_fall};
    for (Eigen::MatrixXd* table : tables) table->resize(arc.slews.size(), arc.loads.size());
    for (size_t row = 0; row < arc.slews.size(); ++row)
        for (size_t column = 0; column < arc.loads.size(); ++column) {
            auto found = points.find({arc.slews[row], arc.loads[column]});
            if (found == points.end())
                input_failure(path, last_line_number,
                              "the grid has no row for slew_s " + precise_number(arc.slews[row]) + " and load_f " +
                                  precise_number(arc.loads[column]));
            const PadMeasure& measure = *found->second;
            arc.cell_rise(row, column) = measure.cell_rise;
            arc.cell_fall(row, column) = measure.cell_fall;
            if (type.transitions) {
                arc.rise_transition(row, column) = measure.rise_transition;
                arc.fall_transition(row, column) = measure.fall_transition;
            }
        }
    return arc;
}

void read_pin_capacitances(const std::string& path, PadCell& cell)
{
    Csv csv = read_csv(path, pins_header);
    std::map<std::string, PadPin*> pins;
    for (PadPin& pin : cell.inputs) pins[pin.name] = &pin;
    pins[cell.pad.name] = &cell.pad;
    std::map<std::string, int> seen;
    for (const CsvRow& row : csv.rows) {
        const std::string& name = row.fields[0];
        auto pin = pins.find(name);
        if (pin == pins.end()) input_failure(path, row.line_number, "unknown pin '" + name + "'");
        auto first = seen.find(name);
        if (first != seen.end())
            input_failure(path, row.line_number,
                          "pin '" + name + "' given twice (first on line " + std::to_string(first->second) + ")");
        seen[name] = row.line_number;
        pin->second->rise_capacitance = field_number(path, row, 1, "rise_capacitance_f");
        pin->second->fall_capacitance = field_number(path, row, 2, "fall_capacitance_f");
        if (!(pin->second->rise_capacitance > 0.0) || !(pin->second->fall_capacitance > 0.0))
            input_failure(path, row.line_number, "the capacitances of pin '" + name + "' must be positive");
    }
    for (const auto& pin : pins)
        if (!seen.count(pin.first)) input_failure(path, csv.last_line_number, "no row for pin '" + pin.first + "'");
}

double pin_capacitance(const Liberty& liberty, const LibertyHeader& header, const std::string& cell, const std::string& pin,
                       const std::string& edge)
{
    const LibertyGroup& group = find_pin(liberty, find_cell(liberty, cell), pin);
    std::string name = group.attribute(edge + "_capacitance") ? edge + "_capacitance" : "capacitance";
    return number_value(liberty.file, group, name) * header.capacitance_scale;
}

std::vector<TableComparison> compare_with_kit(const Liberty& ours, const Liberty& kit, const std::string& cell,
                                              const PadArcType& type, const std::string& when)
{
    LibertyHeader our_header = read_header(ours);
    LibertyHeader kit_header = read_header(kit);
    TimingArc our_arc = read_timing_arc(ours, our_header, {cell, type.pin, type.related_pin, type.timing_type, "", type.transitions});
    TimingArc kit_arc = read_timing_arc(kit, kit_header, {cell, type.pin, type.related_pin, type.timing_type, when, type.transitions});
    struct Pair {
        const TimingTable* ours;
        const TimingTable* kit;
        const char* edge;
    };
    std::vector<Pair> pairs = {{&our_arc.cell_rise, &kit_arc.cell_rise, "rise"}, {&our_arc.cell_fall, &kit_arc.cell_fall, "fall"}};
    if (type.transitions)
        pairs = {{&our_arc.cell_rise, &kit_arc.cell_rise, "rise"},
                 {&our_arc.rise_transition, &kit_arc.rise_transition, "rise"},
                 {&our_arc.cell_fall, &kit_arc.cell_fall, "fall"},
                 {&our_arc.fall_transition, &kit_arc.fall_transition, "fall"}};
    bool on_pad = std::string(type.pin) == pad_pin_name;
    std::vector<TableComparison> comparisons;
    for (const Pair& pair : pairs) {
        const TimingTable* our_table = pair.ours;
        const TimingTable* kit_table = pair.kit;
        double our_pad = on_pad ? pin_capacitance(ours, our_header, cell, pad_pin_name, pair.edge) : 0.0;
        double kit_pad = on_pad ? pin_capacitance(kit, kit_header, cell, pad_pin_name, pair.edge) : 0.0;
        TableComparison comparison{our_table->kind, {}, {}, {}, {}};
        for (size_t row = 0; row < our_table->slews.size(); ++row)
            for (size_t column = 0; column < our_table->loads.size(); ++column) {
                double external = our_table->loads[column] - our_pad;
                comparison.slews.push_back(our_table->slews[row]);
                comparison.loads.push_back(external);
                comparison.ours.push_back(our_table->values(row, column));
                comparison.kit.push_back(interpolate(*kit_table, our_table->slews[row], external + kit_pad));
            }
        comparisons.push_back(comparison);
    }
    return comparisons;
}

}
