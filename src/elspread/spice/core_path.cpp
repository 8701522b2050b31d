#include "elspread/spice/core_path.hpp"

#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace elspread {

const char* const core_path_pins[2] = {"out", "oe_n"};

namespace {

const char* edge_name(bool rising)
{
    return rising ? "rise" : "fall";
}

std::vector<std::string> copy_ends(const std::vector<CorePathCopy>& copies)
{
    std::vector<std::string> ends;
    for (const CorePathCopy& copy : copies)
        for (const char* pin : core_path_pins) ends.push_back("v(" + copy.name + "_" + pin + ")");
    return ends;
}

// The later pin of the second edge, on which the run stops: after the input's fall the pins of a buffer go
// down, so the highest is the later, and those of an inverter go up, so the lowest is. Before the second
// edge it stands at the level the pins leave, so that the run cannot stop on the first.
std::string core_path_latest(const std::vector<CorePathCopy>& copies, const DriverCell& cell, double second_edge,
                             double high)
{
    std::string lowest, highest;
    for (const std::string& end : copy_ends(copies)) {
        lowest = lowest.empty() ? end : "min(" + lowest + ", " + end + ")";
        highest = highest.empty() ? end : "max(" + highest + ", " + end + ")";
    }
    const std::string& later = cell.inverting ? lowest : highest;
    return "time < " + exact_number(second_edge) + " ? " + exact_number(cell.inverting ? 0.0 : high) + " : " + later;
}

std::string core_path_run(const std::vector<CorePathCopy>& copies, const DriverCell& cell, const PadCorner& corner,
                          const CorePathValues& values, double high)
{
    double ramp = values.slew / (corner.slew_upper - corner.slew_lower);
    double start = values.timing.start;
    std::ostringstream text;
    text << "alter @vcore[pwl] = [ 0 0 " << exact_number(start) << " 0 " << exact_number(start + ramp) << " "
         << exact_number(high) << " " << exact_number(values.second_edge) << " " << exact_number(high) << " "
         << exact_number(values.second_edge + ramp) << " 0 ]\n";
    // delete all also drops the saved vectors, so they are saved again after it
    text << "delete all\n";
    text << "save v(core_a)";
    for (const CorePathCopy& copy : copies)
        for (const char* pin : core_path_pins) text << " v(" << copy.name << "_" << pin << ")";
    for (const CorePathCopy& copy : copies) text << " v(" << copy.name << "_data_x) v(" << copy.name << "_enable_x)";
    text << " v(latest)\n";
    if (cell.inverting)
        text << "stop when v(latest) > " << exact_number(0.95 * high) << "\n";
    else
        text << "stop when v(latest) < " << exact_number(0.05 * high) << "\n";
    text << "tran " << exact_number(values.timing.step) << " " << exact_number(values.timing.limit) << "\n";
    return text.str();
}

// The measures of one edge of the input; the level a pin reached is taken in the edge's own window.
std::string core_path_measures(bool rising, const std::string& tag, const std::vector<CorePathCopy>& copies,
                               const DriverCell& cell, const PadCorner& corner, const CorePathValues& values,
                               double high)
{
    const char* input_edge = edge_name(rising);
    const char* pin_edge = edge_name(rising != cell.inverting);
    std::string trigger = "trig v(core_a) val=" + exact_number(corner.input_threshold * high) + " " + input_edge + "=1";
    std::string lower = exact_number(corner.slew_lower * high);
    std::string upper = exact_number(corner.slew_upper * high);
    std::string window = rising ? " from=0 to=" + exact_number(values.second_edge)
                                : " from=" + exact_number(values.second_edge);
    bool pins_rise = rising != cell.inverting;
    std::ostringstream text;
    for (const CorePathCopy& copy : copies) {
        for (const char* pin : core_path_pins) {
            std::string node = "v(" + copy.name + "_" + pin + ")";
            std::string driver = "v(" + copy.name + (std::string(pin) == "out" ? "_data_x)" : "_enable_x)");
            std::string name = tag + copy.name + "_" + pin + "_" + input_edge + "_";
            std::string target = " val=" + exact_number(corner.output_threshold * high) + " " + pin_edge + "=1\n";
            text << "meas tran " << name << "delay " << trigger << " targ " << node << target;
            text << "meas tran " << name << "driver " << trigger << " targ " << driver << target;
            text << "meas tran " << name << "transition trig " << node << " val=" << (pins_rise ? lower : upper) << " "
                 << pin_edge << "=1 targ " << node << " val=" << (pins_rise ? upper : lower) << " " << pin_edge << "=1\n";
            text << "meas tran " << name << "reached " << (pins_rise ? "max " : "min ") << node << window << "\n";
        }
    }
    return text.str();
}

double vccd_of(const PadCorner& corner)
{
    auto found = corner.supplies.find("VCCD");
    if (found == corner.supplies.end()) throw std::runtime_error("corner " + corner.name + " has no voltage for VCCD");
    return found->second;
}

bool positive_number(const std::string& text, double& value)
{
    return parse_spice_number(text, value) && value > 0.0;
}

}

DriverCell driver_pins(const Liberty& liberty, const std::string& name)
{
    const LibertyGroup& group = find_cell(liberty, name);
    DriverCell cell;
    cell.name = name;
    bool has_input = false;
    const LibertyGroup* output = nullptr;
    for (const LibertyGroup* pin : group.children("pin")) {
        std::string direction = simple_value(liberty.file, *pin, "direction");
        if (direction == "input") {
            if (pin->name() == "A")
                has_input = true;
            else
                cell.tied.push_back(pin->name());
        } else if (direction == "output") {
            if (output) input_failure(liberty.file, pin->line_number, "cell " + name + " has more than one output");
            output = pin;
        }
    }
    if (!has_input) input_failure(liberty.file, group.line_number, "cell " + name + " has no input A");
    if (!output) input_failure(liberty.file, group.line_number, "cell " + name + " has no output");
    cell.output = output->name();

    const LibertyGroup* arc = nullptr;
    for (const LibertyGroup* timing : output->children("timing")) {
        const LibertyAttribute* related = timing->attribute("related_pin");
        if (related && !related->values.empty() && related->values.front() == "A") arc = timing;
    }
    if (!arc) input_failure(liberty.file, output->line_number, "cell " + name + " has no timing arc from A");
    std::string sense = simple_value(liberty.file, *arc, "timing_sense");
    if (sense != "positive_unate" && sense != "negative_unate")
        input_failure(liberty.file, arc->line_number, "cell " + name + " has a " + sense + " arc from A");
    cell.inverting = sense == "negative_unate";
    return cell;
}

DriverCell driver_cell(const Liberty& liberty, const std::string& name, const std::string& netlist,
                       const std::vector<std::string>& order)
{
    DriverCell cell = driver_pins(liberty, name);
    cell.netlist = netlist;
    cell.order = order;
    for (const std::string& port : order) {
        bool known = port == "A" || port == cell.output || port == "VPWR" || port == "VPB" || port == "VGND" ||
                     port == "VNB" || std::find(cell.tied.begin(), cell.tied.end(), port) != cell.tied.end();
        if (!known) throw std::runtime_error("the core cell " + name + " has a port " + port + " that the path does not connect");
    }
    if (std::find(order.begin(), order.end(), "A") == order.end() ||
        std::find(order.begin(), order.end(), cell.output) == order.end())
        throw std::runtime_error("the netlist of " + name + " lacks its input A or its output " + cell.output);
    return cell;
}

std::string driver_instance(const DriverCell& cell, const std::string& instance, const std::string& input,
                            const std::string& output)
{
    std::ostringstream text;
    text << "X" << instance;
    for (const std::string& port : cell.order) {
        if (port == "A")
            text << " " << input;
        else if (port == cell.output)
            text << " " << output;
        else if (port == "VGND" || port == "VNB")
            text << " " << pad_node("VSSD");
        else
            text << " " << pad_node("VCCD");
    }
    text << " " << cell.name << "\n";
    return text.str();
}

std::vector<PathLine> core_path_lines(const Line& data, const Line& enable)
{
    return {{data, "data_"}, {enable, "enable_"}};
}

std::string core_path_nets(const Line& data, const Line& enable, const std::vector<CorePathCopy>& copies,
                           const PadPorts& ports, const std::vector<std::string>& order, const DriverCell& cell)
{
    if (copies.empty()) throw std::invalid_argument("the core path deck needs a copy");
    for (const char* pin : {"OUT", "OE_N"})
        if (ports.find(pin).role != "pin")
            throw std::runtime_error("the port list of " + ports.cell + " does not give " + pin + " as a pin");
    ParameterText data_names = parameter_text(data, Parameters::mean_of(data), "data_");
    ParameterText enable_names = parameter_text(enable, Parameters::mean_of(enable), "enable_");
    std::ostringstream text;
    for (const CorePathCopy& copy : copies) {
        std::string name = copy.name;
        text << "\n" << driver_instance(cell, name + "_data_driver", "core_a", name + "_data_x");
        text << driver_instance(cell, name + "_enable_driver", "core_a", name + "_enable_x");
        text << "X" << name << "_data " << name << "_data_x " << name << "_out " << copy.data.subcircuit << " "
             << data_names.instance << "\n";
        text << "X" << name << "_enable " << name << "_enable_x " << name << "_oe_n " << copy.enable.subcircuit << " "
             << enable_names.instance << "\n";
        text << pad_instance(ports, order, name, {"OUT", "OE_N"});
        text << "R" << name << "_pull " << name << "_pad " << pad_node("VSSIO") << " "
             << exact_number(CorePathValues().pull_ohm) << "\n";
    }
    return text.str();
}

std::string core_path_corner(const Line& data, const Line& enable, const Parameters& data_corner,
                             const Parameters& enable_corner, int index, const std::vector<CorePathCopy>& copies,
                             const DriverCell& cell, const PadCorner& corner, const CorePathValues& values, bool first)
{
    std::vector<PathLine> lines = core_path_lines(data, enable);
    std::vector<Parameters> corners = {data_corner, enable_corner};
    std::string tag = "s" + std::to_string(index) + "_";
    double high = vccd_of(corner);

    std::ostringstream text;
    text << "\n* corner " << index << "\n";
    if (!first) {
        for (size_t k = 0; k < lines.size(); ++k) text << path_alterations(lines[k], corners[k]);
        text << "reset\n";
    }
    text << "rusage totalcputime\n";
    text << core_path_run(copies, cell, corner, values, high);
    text << "rusage totalcputime\n";
    for (bool rising : {true, false}) text << core_path_measures(rising, tag, copies, cell, corner, values, high);
    return text.str();
}

std::string fill_core_path_deck(const std::string& deck_template, const Line& data, const Line& enable,
                                const std::vector<CorePathCopy>& copies, const PadPorts& ports, const PadCorner& corner,
                                const std::string& netlist, const std::vector<std::string>& order,
                                const DriverCell& cell, const Parameters& first_data, const Parameters& first_enable,
                                const std::string& runs)
{
    std::vector<std::string> files;
    for (const CorePathCopy& copy : copies)
        for (const std::string& file : {copy.data.file, copy.enable.file})
            if (std::find(files.begin(), files.end(), file) == files.end()) files.push_back(file);
    std::string includes;
    for (const std::string& file : files) includes += ".include " + file + "\n";
    std::string text = pad_markers(deck_template, ports, corner, netlist);
    text = replace_marker(text, "CORE_CELL", cell.name);
    text = replace_marker(text, "CORE", cell.netlist);
    text = replace_marker(text, "INCLUDES", includes);
    text = replace_marker(text, "PARAMETERS", path_parameters(core_path_lines(data, enable), {first_data, first_enable}));
    text = replace_marker(text, "NETS", core_path_nets(data, enable, copies, ports, order, cell));
    text = replace_marker(text, "LATEST", core_path_latest(copies, cell, CorePathValues().second_edge, vccd_of(corner)));
    return insert_runs(text, runs);
}

CorePathRun read_core_path_corner(const LogSummary& log, int index, const std::vector<std::string>& copies,
                                  bool inverting, double high)
{
    CorePathRun run;
    std::string tag = "s" + std::to_string(index) + "_";
    for (const std::string& copy : copies) {
        for (const char* pin : core_path_pins) {
            for (bool rising : {true, false}) {
                std::string name = tag + copy + "_" + pin + "_" + edge_name(rising) + "_";
                bool pin_rises = rising != inverting;
                double reached = log_measure(log, name + "reached");
                bool arrived = pin_rises ? reached >= 0.95 * high : reached <= 0.05 * high;
                if (!arrived)
                    throw std::runtime_error("corner " + std::to_string(index) + ": " + copy + " " + pin + " reached " +
                                             exact_number(reached) + " V and not its rail");
                CorePinEdge edge;
                edge.delay = positive_log_measure(log, name + "delay");
                edge.driver = positive_log_measure(log, name + "driver");
                edge.transition = positive_log_measure(log, name + "transition");
                run[copy + "/" + pin + "/" + edge_name(pin_rises)] = edge;
            }
        }
    }
    return run;
}

StaPaths parse_sta_paths(const std::string& text, const std::string& name)
{
    StaPaths paths;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    auto fail = [&](const std::string& message) {
        throw std::runtime_error(name + ":" + std::to_string(number) + ": " + message);
    };
    while (std::getline(lines, line)) {
        ++number;
        std::istringstream words(line);
        std::string kind;
        if (!(words >> kind)) continue;
        if (kind == "readback") {
            paths.readback.push_back(line);
            continue;
        }
        if (kind != "arrival" && kind != "slew") fail("unexpected line: " + line);
        std::string pin, rise_word, rise_text, fall_word, fall_text, extra;
        if (!(words >> pin >> rise_word >> rise_text >> fall_word >> fall_text) || (words >> extra) ||
            rise_word != "rise" || fall_word != "fall")
            fail("garbled " + kind + " line: " + line);
        StaRiseFall values;
        if (!positive_number(rise_text, values.rise) || !positive_number(fall_text, values.fall))
            fail("the " + kind + " of " + pin + " is not a positive number: " + line);
        values.rise *= 1e-9;
        values.fall *= 1e-9;
        auto& pins = kind == "arrival" ? paths.arrivals : paths.slews;
        if (!pins.emplace(pin, values).second) fail("the " + kind + " of " + pin + " is given twice");
    }
    if (paths.arrivals.empty()) throw std::runtime_error(name + ":0: OpenSTA printed no arrival");
    return paths;
}

StaPaths read_sta_paths(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ":0: cannot read the OpenSTA log");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_sta_paths(text.str(), path);
}

const StaRiseFall& sta_pin(const std::map<std::string, StaRiseFall>& pins, const std::string& pin, const std::string& log)
{
    auto found = pins.find(pin);
    if (found == pins.end()) throw std::runtime_error(log + ":0: OpenSTA gives nothing for " + pin);
    return found->second;
}

std::string core_wire_nets(const Line& data, const Line& enable, const std::vector<WireCopy>& wires)
{
    if (wires.empty()) throw std::invalid_argument("the wire deck needs a wire");
    ParameterText data_names = parameter_text(data, Parameters::mean_of(data), "data_");
    ParameterText enable_names = parameter_text(enable, Parameters::mean_of(enable), "enable_");
    std::ostringstream text;
    for (const WireCopy& wire : wires) {
        const Line& line = wire.data ? data : enable;
        text << "\nV" << wire.name << " " << wire.name << "_near 0 pwl(0 0 1 0)\n";
        text << "X" << wire.name << " " << wire.name << "_near " << wire.name << "_far " << full_subcircuit_name(line) << " "
             << (wire.data ? data_names : enable_names).instance << "\n";
        text << "C" << wire.name << " " << wire.name << "_far 0 " << exact_number(wire.load.rise) << "\n";
    }
    return text.str();
}

std::string core_wire_corner(const Line& data, const Line& enable, const Parameters& data_corner,
                             const Parameters& enable_corner, int index, const std::vector<WireCopy>& wires,
                             const std::map<std::string, StaRiseFall>& slews, const PadCorner& corner, double high,
                             bool first)
{
    std::vector<PathLine> lines = core_path_lines(data, enable);
    std::vector<Parameters> corners = {data_corner, enable_corner};
    std::string tag = "s" + std::to_string(index) + "_";
    std::string threshold = exact_number(corner.input_threshold * high);
    const double start = 0.1e-9;

    std::ostringstream text;
    text << "\n* corner " << index << "\n";
    if (!first) {
        for (size_t k = 0; k < lines.size(); ++k) text << path_alterations(lines[k], corners[k]);
        text << "reset\n";
    }
    for (bool rising : {true, false}) {
        const char* edge = edge_name(rising);
        double longest = 0.0;
        for (const WireCopy& wire : wires) {
            auto found = slews.find(wire.name);
            if (found == slews.end()) throw std::runtime_error("no slew is given for wire " + wire.name);
            double slew = rising ? found->second.rise : found->second.fall;
            if (!(slew > 0.0)) throw std::runtime_error("wire " + wire.name + " has a slew that is not positive");
            double ramp = slew / (corner.slew_upper - corner.slew_lower);
            longest = std::max(longest, ramp);
            std::string from = exact_number(rising ? 0.0 : high);
            std::string to = exact_number(rising ? high : 0.0);
            text << "alter @v" << wire.name << "[pwl] = [ 0 " << from << " " << exact_number(start) << " " << from << " "
                 << exact_number(start + ramp) << " " << to << " ]\n";
            text << "alter c" << wire.name << " = " << exact_number(rising ? wire.load.rise : wire.load.fall) << "\n";
        }
        // the routes settle within a few hundred picoseconds, so 2 ns past the longest ramp ends every run
        text << "tran 1p " << exact_number(start + longest + 2e-9) << "\n";
        for (const WireCopy& wire : wires)
            text << "meas tran " << tag << wire.name << "_" << edge << "_delay trig v(" << wire.name << "_near) val="
                 << threshold << " " << edge << "=1 targ v(" << wire.name << "_far) val=" << threshold << " " << edge
                 << "=1\n";
    }
    return text.str();
}

std::string fill_core_wire_deck(const std::string& deck_template, const Line& data, const Line& enable,
                                const std::vector<WireCopy>& wires, const Parameters& first_data,
                                const Parameters& first_enable, const std::string& includes, const std::string& runs)
{
    std::string text = replace_marker(deck_template, "INCLUDES", includes);
    text = replace_marker(text, "PARAMETERS", path_parameters(core_path_lines(data, enable), {first_data, first_enable}));
    text = replace_marker(text, "NETS", core_wire_nets(data, enable, wires));
    return insert_runs(text, runs);
}

std::map<std::string, StaRiseFall> read_core_wire_corner(const LogSummary& log, int index, const std::vector<WireCopy>& wires)
{
    std::map<std::string, StaRiseFall> delays;
    std::string tag = "s" + std::to_string(index) + "_";
    for (const WireCopy& wire : wires) {
        StaRiseFall delay;
        delay.rise = positive_log_measure(log, tag + wire.name + "_rise_delay");
        delay.fall = positive_log_measure(log, tag + wire.name + "_fall_delay");
        delays[wire.name] = delay;
    }
    return delays;
}

StaRiseFall pin_capacitance(const Liberty& liberty, const std::string& cell, const std::string& pin)
{
    const LibertyAttribute* unit = liberty.library.attribute("capacitive_load_unit");
    double amount = 0.0;
    if (!unit || !unit->complex || unit->values.size() != 2 || !parse_liberty_number(unit->values[0], amount) ||
        !(amount > 0.0) || (unit->values[1] != "pf" && unit->values[1] != "ff"))
        input_failure(liberty.file, unit ? unit->line_number : liberty.library.line_number,
                      "no capacitive_load_unit of pf or ff");
    double scale = amount * (unit->values[1] == "pf" ? 1e-12 : 1e-15);
    const LibertyGroup& group = find_pin(liberty, find_cell(liberty, cell), pin);
    const LibertyAttribute* both = group.attribute("capacitance");
    auto value = [&](const char* name) {
        if (group.attribute(name)) return number_value(liberty.file, group, name) * scale;
        if (!both) input_failure(liberty.file, group.line_number, "pin " + pin + " of " + cell + " has no capacitance");
        return number_value(liberty.file, group, "capacitance") * scale;
    };
    return {value("rise_capacitance"), value("fall_capacitance")};
}

}
