#include "elspread/timing/liberty_writer.hpp"

#include <cstdio>
#include <sstream>
#include <stdexcept>

namespace elspread {

namespace {

std::string number(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.7g", value);
    return buffer;
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

std::string number_list(const std::vector<double>& values, double scale)
{
    std::string text;
    for (size_t k = 0; k < values.size(); ++k) text += (k ? ", " : "") + number(values[k] / scale);
    return quoted(text);
}

std::string placeholder_index(size_t count)
{
    std::string text;
    for (size_t k = 1; k <= count; ++k) text += (k > 1 ? ", " : "") + std::to_string(k);
    return quoted(text);
}

std::string template_name(const PadArcType& type)
{
    return std::string("pad_") + type.name + "_template";
}

void write_table(std::ostringstream& out, const std::string& kind, const Eigen::MatrixXd& values, const PadArc& arc,
                 const PadArcType& type, double pad_capacitance, const LibertyHeader& kit)
{
    std::vector<double> loads = arc.loads;
    for (double& load : loads) load += pad_capacitance;
    if (values.rows() != static_cast<long>(arc.slews.size()) || values.cols() != static_cast<long>(arc.loads.size()))
        throw std::invalid_argument(kind + " is not a table over the arc's slews and loads");
    out << "        " << kind << " (" << quoted(template_name(type)) << ") {\n";
    out << "          index_1 (" << number_list(arc.slews, kit.time.scale) << ");\n";
    out << "          index_2 (" << number_list(loads, kit.capacitance_scale) << ");\n";
    out << "          values (";
    for (long row = 0; row < values.rows(); ++row) {
        std::vector<double> entries(values.cols());
        for (long column = 0; column < values.cols(); ++column) entries[column] = values(row, column);
        out << (row ? ", \\\n            " : "") << number_list(entries, kit.time.scale);
    }
    out << ");\n";
    out << "        }\n";
}

void write_arc(std::ostringstream& out, const PadArcType& type, const PadArc& arc, const PadCell& cell, const LibertyHeader& kit)
{
    // OpenSTA adds PAD's own capacitance of the edge to the load of an arc that drives PAD
    bool on_pad = std::string(type.pin) == pad_pin_name;
    double rise_pad = on_pad ? cell.pad.rise_capacitance : 0.0;
    double fall_pad = on_pad ? cell.pad.fall_capacitance : 0.0;
    out << "      timing () {\n";
    out << "        related_pin : " << quoted(type.related_pin) << ";\n";
    out << "        timing_type : " << quoted(type.timing_type) << ";\n";
    out << "        timing_sense : " << quoted(type.timing_sense) << ";\n";
    write_table(out, "cell_rise", arc.cell_rise, arc, type, rise_pad, kit);
    if (type.transitions) write_table(out, "rise_transition", arc.rise_transition, arc, type, rise_pad, kit);
    write_table(out, "cell_fall", arc.cell_fall, arc, type, fall_pad, kit);
    if (type.transitions) write_table(out, "fall_transition", arc.fall_transition, arc, type, fall_pad, kit);
    if (!type.transitions) {
        out << "        rise_transition (\"scalar\") {\n          values (\"0\");\n        }\n";
        out << "        fall_transition (\"scalar\") {\n          values (\"0\");\n        }\n";
    }
    out << "      }\n";
}

void write_pin(std::ostringstream& out, const PadPin& pin, const std::string& direction, const LibertyHeader& kit)
{
    out << "    pin (" << quoted(pin.name) << ") {\n";
    out << "      direction : " << quoted(direction) << ";\n";
    out << "      related_power_pin : " << quoted(pin.related_power_pin) << ";\n";
    out << "      related_ground_pin : " << quoted(pin.related_ground_pin) << ";\n";
    out << "      capacitance : " << number(pin.capacitance() / kit.capacitance_scale) << ";\n";
    out << "      rise_capacitance : " << number(pin.rise_capacitance / kit.capacitance_scale) << ";\n";
    out << "      fall_capacitance : " << number(pin.fall_capacitance / kit.capacitance_scale) << ";\n";
}

}

std::string write_pad_liberty(const LibertyHeader& kit, const std::string& library_name, const PadCell& cell)
{
    const OperatingConditions& conditions = chosen_conditions(kit);
    std::ostringstream out;
    out << "library (" << quoted(library_name) << ") {\n";
    out << "  delay_model : \"table_lookup\";\n";
    out << "  time_unit : " << quoted(kit.time.text) << ";\n";
    out << "  voltage_unit : " << quoted(kit.voltage.text) << ";\n";
    out << "  current_unit : " << quoted(kit.current.text) << ";\n";
    out << "  capacitive_load_unit (" << number(kit.capacitance_amount) << ", " << quoted(kit.capacitance_word) << ");\n";
    out << "  pulling_resistance_unit : " << quoted(kit.pulling_resistance.text) << ";\n";
    out << "  leakage_power_unit : " << quoted(kit.leakage_power.text) << ";\n";
    for (const auto& [name, value] : kit.thresholds) out << "  " << name << " : " << number(value) << ";\n";
    out << "  nom_process : " << number(kit.nom_process) << ";\n";
    out << "  nom_temperature : " << number(kit.nom_temperature) << ";\n";
    out << "  nom_voltage : " << number(kit.nom_voltage) << ";\n";
    for (const auto& [name, value] : kit.voltage_map)
        out << "  voltage_map (" << quoted(name) << ", " << number(value) << ");\n";
    out << "  operating_conditions (" << quoted(conditions.name) << ") {\n";
    out << "    process : " << number(conditions.process) << ";\n";
    out << "    temperature : " << number(conditions.temperature) << ";\n";
    out << "    voltage : " << number(conditions.voltage) << ";\n";
    if (!conditions.tree_type.empty()) out << "    tree_type : " << quoted(conditions.tree_type) << ";\n";
    out << "  }\n";
    out << "  default_operating_conditions : " << quoted(conditions.name) << ";\n";
    for (const auto& [kind, arc] : cell.arcs) {
        out << "  lu_table_template (" << quoted(template_name(pad_arc_type(kind))) << ") {\n";
        out << "    variable_1 : \"input_net_transition\";\n";
        out << "    variable_2 : \"total_output_net_capacitance\";\n";
        out << "    index_1 (" << placeholder_index(arc.slews.size()) << ");\n";
        out << "    index_2 (" << placeholder_index(arc.loads.size()) << ");\n";
        out << "  }\n";
    }

    out << "  cell (" << quoted(cell.name) << ") {\n";
    out << "    area : " << number(cell.area) << ";\n";
    for (const PgPin& pg_pin : cell.pg_pins) {
        out << "    pg_pin (" << quoted(pg_pin.name) << ") {\n";
        out << "      voltage_name : " << quoted(pg_pin.voltage_name) << ";\n";
        out << "      pg_type : " << quoted(pg_pin.type) << ";\n";
        out << "    }\n";
    }
    for (const PadPin& pin : cell.inputs) {
        write_pin(out, pin, "input", kit);
        out << "    }\n";
    }
    write_pin(out, cell.pad, "inout", kit);
    out << "      function : " << quoted(data_pin_name) << ";\n";
    out << "      three_state : " << quoted(enable_pin_name) << ";\n";
    for (const auto& [kind, arc] : cell.arcs)
        if (std::string(pad_arc_type(kind).pin) == pad_pin_name) write_arc(out, pad_arc_type(kind), arc, cell, kit);
    out << "    }\n";

    out << "    pin (" << quoted(cell.in.name) << ") {\n";
    out << "      direction : \"output\";\n";
    out << "      related_power_pin : " << quoted(cell.in.related_power_pin) << ";\n";
    out << "      related_ground_pin : " << quoted(cell.in.related_ground_pin) << ";\n";
    out << "      function : " << quoted(pad_pin_name) << ";\n";
    for (const auto& [kind, arc] : cell.arcs)
        if (std::string(pad_arc_type(kind).pin) == input_pin_name) write_arc(out, pad_arc_type(kind), arc, cell, kit);
    out << "    }\n";
    out << "  }\n";
    out << "}\n";
    return out.str();
}

}
