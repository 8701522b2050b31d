#include "elspread/timing/table.hpp"

#include "elspread/reduction/line.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

namespace elspread {

namespace {

const char* const slew_variable = "input_net_transition";
const char* const load_variable = "total_output_net_capacitance";

std::vector<double> number_list(const std::string& file, const LibertyAttribute& attribute)
{
    std::vector<double> numbers;
    for (const std::string& value : attribute.values) {
        std::stringstream stream(value);
        std::string item;
        while (std::getline(stream, item, ',')) {
            std::string trimmed = collapse_spaces(item);
            double number = 0.0;
            if (!parse_liberty_number(trimmed, number))
                input_failure(file, attribute.line_number, attribute.name + " holds '" + trimmed + "', not a number");
            numbers.push_back(number);
        }
    }
    return numbers;
}

const LibertyAttribute& table_attribute(const std::string& file, const LibertyGroup& table, const LibertyGroup& layout,
                                        const std::string& name)
{
    for (const LibertyGroup* group : {&table, &layout}) {
        const LibertyAttribute* attribute = group->attribute(name);
        if (attribute && attribute->complex) return *attribute;
    }
    input_failure(file, table.line_number, table.kind + " has no " + name + " of its own or in its template");
}

std::vector<double> index_of(const std::string& file, const LibertyGroup& table, const LibertyGroup& layout,
                             const std::string& name, double scale)
{
    const LibertyAttribute& attribute = table_attribute(file, table, layout, name);
    std::vector<double> index = number_list(file, attribute);
    if (index.size() < 2) input_failure(file, attribute.line_number, name + " needs two points at least");
    for (size_t k = 1; k < index.size(); ++k)
        if (!(index[k] > index[k - 1])) input_failure(file, attribute.line_number, name + " does not increase");
    for (double& point : index) point *= scale;
    return index;
}

TimingTable read_table(const Liberty& liberty, const LibertyHeader& header, const LibertyGroup& timing,
                       const std::string& kind)
{
    const std::string& file = liberty.file;
    std::vector<const LibertyGroup*> found = timing.children(kind);
    if (found.empty()) input_failure(file, timing.line_number, "the timing group has no " + kind);
    if (found.size() > 1) input_failure(file, found[1]->line_number, "a second " + kind + " in one timing group");
    const LibertyGroup& table = *found.front();
    if (table.arguments.size() != 1) input_failure(file, table.line_number, kind + " takes one template name");

    const LibertyGroup* layout = nullptr;
    for (const LibertyGroup* candidate : liberty.library.children("lu_table_template"))
        if (candidate->name() == table.name()) layout = candidate;
    if (!layout) input_failure(file, table.line_number, kind + " names no lu_table_template '" + table.name() + "'");
    auto variable = [&](const char* name) {
        return layout->attribute(name) ? simple_value(file, *layout, name) : std::string();
    };
    std::string first = variable("variable_1");
    std::string second = variable("variable_2");
    bool slew_first = first == slew_variable && second == load_variable;
    bool load_first = first == load_variable && second == slew_variable;
    if (!slew_first && !load_first)
        input_failure(file, table.line_number,
                      kind + " over template '" + table.name() + "' has variables '" + first + "' and '" + second +
                          "', not " + slew_variable + " and " + load_variable);

    double first_scale = slew_first ? header.time.scale : header.capacitance_scale;
    double second_scale = slew_first ? header.capacitance_scale : header.time.scale;
    std::vector<double> index_1 = index_of(file, table, *layout, "index_1", first_scale);
    std::vector<double> index_2 = index_of(file, table, *layout, "index_2", second_scale);
    const LibertyAttribute* values = table.attribute("values");
    if (!values || !values->complex) input_failure(file, table.line_number, kind + " has no values");
    if (values->values.size() != index_1.size())
        input_failure(file, values->line_number,
                      kind + " has " + std::to_string(values->values.size()) + " rows of values for " +
                          std::to_string(index_1.size()) + " points of index_1");
    Eigen::MatrixXd grid(index_1.size(), index_2.size());
    for (size_t row = 0; row < index_1.size(); ++row) {
        LibertyAttribute one_row = *values;
        one_row.values = {values->values[row]};
        std::vector<double> numbers = number_list(file, one_row);
        if (numbers.size() != index_2.size())
            input_failure(file, values->line_number,
                          kind + " row " + std::to_string(row + 1) + " has " + std::to_string(numbers.size()) +
                              " values for " + std::to_string(index_2.size()) + " points of index_2");
        for (size_t column = 0; column < numbers.size(); ++column) grid(row, column) = numbers[column] * header.time.scale;
    }

    TimingTable result;
    result.kind = kind;
    result.file = file;
    result.line_number = table.line_number;
    result.slews = slew_first ? index_1 : index_2;
    result.loads = slew_first ? index_2 : index_1;
    result.values = slew_first ? grid : Eigen::MatrixXd(grid.transpose());
    return result;
}

struct Place {
    size_t below = 0;
    double fraction = 0.0;
};

Place place_on(const TimingTable& table, const std::vector<double>& axis, double point, const std::string& name,
               const std::string& unit)
{
    double low = axis.front();
    double high = axis.back();
    double slack = range_tolerance * (high - low);
    double low_slack = std::max(slack, index_digits_tolerance * std::abs(low));
    double high_slack = std::max(slack, index_digits_tolerance * std::abs(high));
    if (!(point >= low - low_slack && point <= high + high_slack))
        input_failure(table.file, table.line_number,
                      table.kind + ": " + name + " " + precise_number(point) + " " + unit + " lies outside the table's range " +
                          precise_number(low) + " to " + precise_number(high) + " " + unit +
                          "; the table is not extrapolated");
    point = std::clamp(point, low, high);
    size_t above = std::upper_bound(axis.begin(), axis.end(), point) - axis.begin();
    above = std::clamp<size_t>(above, 1, axis.size() - 1);
    return Place{above - 1, (point - axis[above - 1]) / (axis[above] - axis[above - 1])};
}

}

std::string collapse_spaces(const std::string& text)
{
    std::string collapsed;
    bool space = false;
    for (char ch : text) {
        if (std::isspace(static_cast<unsigned char>(ch))) {
            space = true;
            continue;
        }
        if (space && !collapsed.empty()) collapsed += ' ';
        space = false;
        collapsed += ch;
    }
    return collapsed;
}

bool holds_timing_arc(const Liberty& liberty, const ArcChoice& choice)
{
    const LibertyGroup& cell = find_cell(liberty, choice.cell);
    const LibertyGroup& pin = find_pin(liberty, cell, choice.pin);
    std::string wanted_when = collapse_spaces(choice.when);
    for (const LibertyGroup* timing : pin.children("timing")) {
        const LibertyAttribute* related = timing->attribute("related_pin");
        std::string timing_type =
            timing->attribute("timing_type") ? simple_value(liberty.file, *timing, "timing_type") : "combinational";
        std::string when = timing->attribute("when") ? collapse_spaces(simple_value(liberty.file, *timing, "when")) : "";
        if (related && !related->complex && related->values.front() == choice.related_pin && timing_type == choice.timing_type &&
            when == wanted_when)
            return true;
    }
    return false;
}

TimingArc read_timing_arc(const Liberty& liberty, const LibertyHeader& header, const ArcChoice& choice)
{
    const LibertyGroup& cell = find_cell(liberty, choice.cell);
    const LibertyGroup& pin = find_pin(liberty, cell, choice.pin);
    std::string wanted_when = collapse_spaces(choice.when);
    const LibertyGroup* chosen = nullptr;
    for (const LibertyGroup* timing : pin.children("timing")) {
        const LibertyAttribute* related = timing->attribute("related_pin");
        std::string timing_type =
            timing->attribute("timing_type") ? simple_value(liberty.file, *timing, "timing_type") : "combinational";
        std::string when = timing->attribute("when") ? collapse_spaces(simple_value(liberty.file, *timing, "when")) : "";
        if (!related || related->complex || related->values.front() != choice.related_pin) continue;
        if (timing_type != choice.timing_type || when != wanted_when) continue;
        if (chosen)
            input_failure(liberty.file, timing->line_number,
                          "a second timing group from '" + choice.related_pin + "' of type '" + choice.timing_type +
                              "' when '" + wanted_when + "' (the first on line " + std::to_string(chosen->line_number) +
                              ")");
        chosen = timing;
    }
    if (!chosen)
        input_failure(liberty.file, pin.line_number,
                      "pin '" + choice.pin + "' of cell '" + choice.cell + "' has no timing group from '" +
                          choice.related_pin + "' of type '" + choice.timing_type + "' when '" + wanted_when + "'");
    TimingArc arc;
    arc.file = liberty.file;
    arc.line_number = chosen->line_number;
    arc.cell_rise = read_table(liberty, header, *chosen, "cell_rise");
    arc.cell_fall = read_table(liberty, header, *chosen, "cell_fall");
    if (choice.transitions) {
        arc.rise_transition = read_table(liberty, header, *chosen, "rise_transition");
        arc.fall_transition = read_table(liberty, header, *chosen, "fall_transition");
    }
    return arc;
}

double interpolate(const TimingTable& table, double slew, double load)
{
    Place row = place_on(table, table.slews, slew, "slew", "s");
    Place column = place_on(table, table.loads, load, "load", "F");
    auto at = [&](size_t step_row, size_t step_column) {
        return table.values(row.below + step_row, column.below + step_column);
    };
    double slew_part = row.fraction;
    double load_part = column.fraction;
    return (1 - slew_part) * ((1 - load_part) * at(0, 0) + load_part * at(0, 1)) +
           slew_part * ((1 - load_part) * at(1, 0) + load_part * at(1, 1));
}

std::vector<double> points_between(const std::vector<double>& index, double top)
{
    if (index.size() < 2) throw InputError("an index needs two points to have a point between them");
    for (std::size_t k = 1; k < index.size(); ++k)
        if (!(index[k] > index[k - 1])) throw InputError("the index does not increase at its point " + std::to_string(k + 1));
    if (!(top > 0.0)) throw InputError("the top of the range a table serves must be positive, not " + precise_number(top));
    std::vector<double> points;
    for (std::size_t k = 1; k < index.size(); ++k) points.push_back(0.5 * (index[k - 1] + index[k]));
    if (top > index.back() * (1.0 + index_digits_tolerance)) points.push_back(top);
    return points;
}

bool on_index(const std::vector<double>& index, double value)
{
    for (double point : index)
        if (std::abs(value - point) <= index_digits_tolerance * std::abs(point)) return true;
    return false;
}

}
