#include "elspread/spice/pad_deck.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace elspread {

std::string replace_marker(std::string text, const std::string& marker, const std::string& value)
{
    std::string key = "@" + marker + "@";
    auto at = text.find(key);
    if (at == std::string::npos) throw std::runtime_error("deck template has no marker " + key);
    while (at != std::string::npos) {
        text.replace(at, key.size(), value);
        at = text.find(key, at + value.size());
    }
    return text;
}

namespace {

double supply_level(const PadCorner& corner, const std::string& supply)
{
    auto found = corner.supplies.find(supply);
    if (found == corner.supplies.end())
        throw std::runtime_error("corner " + corner.name + " has no voltage for supply " + supply);
    return found->second;
}

std::string common_markers(std::string text, const PadPorts& ports, const PadCorner& corner,
                           const std::string& netlist, const std::vector<std::string>& order)
{
    text = pad_markers(text, ports, corner, netlist);
    return replace_marker(text, "INSTANCE", pad_instance(ports, order));
}

}

std::string pad_markers(std::string text, const PadPorts& ports, const PadCorner& corner, const std::string& netlist)
{
    text = replace_marker(text, "CELL", ports.cell);
    text = replace_marker(text, "CORNER", corner.name);
    text = replace_marker(text, "MODELS", corner.models);
    text = replace_marker(text, "SECTION", corner.section);
    text = replace_marker(text, "NETLIST", netlist);
    text = replace_marker(text, "TEMPERATURE", exact_number(corner.temperature));
    return replace_marker(text, "SUPPLIES", pad_supplies(ports, corner));
}

const PadPort& PadPorts::find(const std::string& name) const
{
    for (const auto& port : ports)
        if (port.name == name) return port;
    throw std::runtime_error("the port list of " + cell + " has no port " + name);
}

PadPorts read_pad_ports(const std::string& path, const std::string& cell)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the port list");
    PadPorts result;
    result.cell = cell;
    std::set<std::string> names;
    std::vector<std::pair<int, PadPort>> referring;
    std::string raw;
    int line_number = 0;
    while (std::getline(input, raw)) {
        ++line_number;
        std::string where = path + ":" + std::to_string(line_number) + ": ";
        if (raw.find_first_not_of(" \t\r") == std::string::npos || raw[0] == '*') continue;
        std::istringstream words(raw);
        PadPort port;
        std::string extra;
        words >> port.name >> port.role;
        words >> port.level >> extra;
        bool levelled = port.role == "tie" || port.role == "pin";
        bool bare = port.role == "supply" || port.role == "open";
        if (!extra.empty() || (!levelled && !bare) || (levelled && port.level.empty()) || (bare && !port.level.empty()))
            throw InputError(where + "expected NAME supply, NAME tie SUPPLY, NAME pin SUPPLY or NAME open");
        if (!names.insert(port.name).second) throw InputError(where + "port " + port.name + " is listed twice");
        if (levelled) referring.push_back({line_number, port});
        result.ports.push_back(port);
    }
    for (const auto& [line, port] : referring) {
        bool found = false;
        for (const auto& other : result.ports)
            if (other.name == port.level && other.role == "supply") found = true;
        if (!found)
            throw InputError(path + ":" + std::to_string(line) + ": " + port.name + " names " + port.level +
                             ", which is no supply of the list");
    }
    if (result.ports.empty()) throw InputError(path + ":0: the port list is empty");
    return result;
}

PadCorner read_pad_corner(const std::string& kit, const std::string& models, const std::string& section)
{
    return pad_corner_of(read_header(read_liberty_file(kit)), models, section);
}

PadCorner pad_corner_of(const LibertyHeader& header, const std::string& models, const std::string& section)
{
    // the benches measure both edges at one level, so rise and fall thresholds must agree
    auto share = [&](const std::string& name) {
        double rise = header.threshold(name + "_pct_rise");
        double fall = header.threshold(name + "_pct_fall");
        if (rise != fall) throw InputError(header.file + ":0: " + name + "_pct_fall and _pct_rise differ");
        if (!(rise > 0.0 && rise < 100.0)) throw InputError(header.file + ":0: " + name + "_pct_rise lies outside 0 to 100");
        return rise / 100.0;
    };
    Corner read = corner_of(header);
    PadCorner corner;
    corner.name = read.name;
    corner.models = models;
    corner.section = section;
    corner.temperature = read.temperature;
    for (const auto& [supply, volts] : read.supplies) corner.supplies[supply] = volts;
    corner.input_threshold = share("input_threshold");
    corner.output_threshold = share("output_threshold");
    corner.slew_lower = share("slew_lower_threshold");
    corner.slew_upper = share("slew_upper_threshold");
    if (!(corner.slew_upper > corner.slew_lower))
        throw InputError(header.file + ":0: the upper slew threshold is not above the lower one");
    return corner;
}

std::vector<std::string> subcircuit_ports(const std::string& netlist_path, const std::string& cell)
{
    for (const Card& card : split_cards(read_file_text(netlist_path, "netlist"), netlist_path)) {
        if (card.words.size() < 2 || lower(card.words[0]) != ".subckt" || card.words[1] != cell) continue;
        std::vector<std::string> ports;
        for (std::size_t k = 2; k < card.words.size(); ++k)
            if (card.words[k].find('=') == std::string::npos) ports.push_back(card.words[k]);
        return ports;
    }
    throw InputError(netlist_path + ":0: no subcircuit " + cell);
}

std::string pad_node(const std::string& port)
{
    std::string node;
    for (char c : port) {
        if (c == '[' || c == ']') {
            if (c == '[') node += '_';
            continue;
        }
        node += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    }
    return node;
}

std::string pad_supplies(const PadPorts& ports, const PadCorner& corner)
{
    std::ostringstream text;
    for (const auto& port : ports.ports) {
        if (port.role == "supply")
            text << "V" << pad_node(port.name) << " " << pad_node(port.name) << " 0 "
                 << exact_number(supply_level(corner, port.name)) << "\n";
        else if (port.role == "tie")
            text << "V" << pad_node(port.name) << " " << pad_node(port.name) << " 0 "
                 << exact_number(supply_level(corner, port.level)) << "\n";
    }
    return text.str();
}

std::string pad_instance(const PadPorts& ports, const std::vector<std::string>& order, const std::string& tag,
                         const std::vector<std::string>& own)
{
    if (tag.empty() && !own.empty()) throw std::invalid_argument("pins of their own need a tagged pad");
    if (order.size() != ports.ports.size())
        throw std::runtime_error("the subcircuit " + ports.cell + " has " + std::to_string(order.size()) +
                                 " ports and the port list " + std::to_string(ports.ports.size()));
    std::ostringstream text;
    std::string instance = tag.empty() ? "Xpad" : "Xpad_" + tag;
    text << instance;
    int column = static_cast<int>(instance.size());
    for (const auto& name : order) {
        const PadPort& port = ports.find(name);
        std::string node = pad_node(name);
        bool tagged = name == "PAD" || name == "IN" || port.role == "open" ||
                      std::find(own.begin(), own.end(), name) != own.end();
        if (!tag.empty() && tagged) node = tag + "_" + node;
        if (column + node.size() > 100) {
            text << "\n+";
            column = 1;
        }
        text << " " << node;
        column += static_cast<int>(node.size()) + 1;
    }
    text << "\n+ " << ports.cell << "\n";
    return text.str();
}

double pin_high(const PadPorts& ports, const PadCorner& corner, const std::string& pin)
{
    const PadPort& port = ports.find(pin);
    if (port.role != "pin") throw std::runtime_error(pin + " is not a pin of the port list");
    return supply_level(corner, port.level);
}

std::string pad_edge_run(bool rising, double ramp_end, const std::string& saved, const std::string& watched,
                         const PadPorts& ports, const PadCorner& corner, const PadTiming& timing)
{
    double out_high = pin_high(ports, corner, "OUT");
    double pad_high = pin_high(ports, corner, "PAD");
    std::string from = exact_number(rising ? 0.0 : out_high);
    std::string to = exact_number(rising ? out_high : 0.0);
    std::ostringstream text;
    text << "alter @vout[pwl] = [ 0 " << from << " " << exact_number(timing.start) << " " << from << " "
         << exact_number(ramp_end) << " " << to << " ]\n";
    // delete all also drops the saved vectors, so they are saved again after it
    text << "delete all\n";
    text << "save " << saved << "\n";
    if (rising)
        text << "stop when " << watched << " > " << exact_number(0.95 * pad_high) << "\n";
    else
        text << "stop when " << watched << " < " << exact_number(0.05 * pad_high) << "\n";
    text << "tran " << exact_number(timing.step) << " " << exact_number(timing.limit) << "\n";
    return text.str();
}

std::string pad_edge_measures(bool rising, const std::string& delay, const std::string& transition,
                              const std::string& reached, const std::string& node, const PadPorts& ports,
                              const PadCorner& corner)
{
    double out_high = pin_high(ports, corner, "OUT");
    double pad_high = pin_high(ports, corner, "PAD");
    std::string lower = exact_number(corner.slew_lower * pad_high);
    std::string upper_level = exact_number(corner.slew_upper * pad_high);
    const char* edge = rising ? "rise" : "fall";
    std::ostringstream text;
    text << "meas tran " << delay << " trig v(out) val=" << exact_number(corner.input_threshold * out_high) << " " << edge
         << "=1 targ " << node << " val=" << exact_number(corner.output_threshold * pad_high) << " " << edge << "=1\n";
    text << "meas tran " << transition << " trig " << node << " val=" << (rising ? lower : upper_level) << " " << edge
         << "=1 targ " << node << " val=" << (rising ? upper_level : lower) << " " << edge << "=1\n";
    text << "meas tran " << reached << " " << (rising ? "max " : "min ") << node << "\n";
    return text.str();
}

std::string insert_runs(std::string text, const std::string& runs)
{
    auto at = text.find("@RUNS@");
    if (at == std::string::npos) throw std::runtime_error("deck template has no marker @RUNS@");
    text.replace(at, 6, "");
    // the runs name sources as @vout[pwl], so the leftover check comes before they go in
    if (text.find('@') != std::string::npos) throw std::runtime_error("deck template has an unknown marker");
    text.insert(at, runs);
    return text;
}

std::string fill_pad_pins_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                               const std::string& netlist, const std::vector<std::string>& order)
{
    std::string text = common_markers(deck_template, ports, corner, netlist, order);
    text = replace_marker(text, "OUT_HIGH", exact_number(pin_high(ports, corner, "OUT")));
    text = replace_marker(text, "PAD_HIGH", exact_number(pin_high(ports, corner, "PAD")));
    if (text.find('@') != std::string::npos) throw std::runtime_error("deck template has an unknown marker");
    return text;
}

std::vector<PadPinCapacitance> read_pad_pins(const LogSummary& log, const PadPorts& ports, const PadCorner& corner)
{
    std::vector<PadPinCapacitance> result;
    for (std::string pin : {"OUT", "OE_N", "PAD"}) {
        double swing = pin_high(ports, corner, pin);
        std::string node = pad_node(pin);
        // the source's current flows into its positive node, so the pin's charge on a rise is negative
        double rise = -log_measure(log, "q_" + node + "_rise") / swing;
        double fall = log_measure(log, "q_" + node + "_fall") / swing;
        if (!(rise > 0.0) || !(fall > 0.0))
            throw std::runtime_error("pin " + pin + " has a capacitance that is not positive: rise " +
                                     exact_number(rise) + " F, fall " + exact_number(fall) + " F");
        result.push_back({pin, rise, fall});
    }
    return result;
}

std::string fill_pad_high_impedance_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                                         const std::string& netlist, const std::vector<std::string>& order)
{
    std::string text = common_markers(deck_template, ports, corner, netlist, order);
    double pad_high = pin_high(ports, corner, "PAD");
    text = replace_marker(text, "OUT_HIGH", exact_number(pin_high(ports, corner, "OUT")));
    text = replace_marker(text, "PAD_HIGH", exact_number(pad_high));
    text = replace_marker(text, "PAD_HALF", exact_number(0.5 * pad_high));
    text = replace_marker(text, "PULL_OHM", exact_number(pad_pull_ohm));
    if (text.find('@') != std::string::npos) throw std::runtime_error("deck template has an unknown marker");
    return text;
}

PadHighImpedance read_pad_high_impedance(const LogSummary& log, double pad_high)
{
    PadHighImpedance result;
    result.low_share = log_measure(log, "low_level") / pad_high;
    result.high_share = log_measure(log, "high_level") / pad_high;
    result.capacitance = positive_log_measure(log, "pull_half") / (pad_pull_ohm * std::log(2.0));
    return result;
}

void check_corner_supplies(const PadPorts& ports, const PadCorner& corner)
{
    std::vector<std::string> missing;
    for (const auto& [supply, volts] : corner.supplies) {
        bool ground = supply == "VSS" && volts == 0.0;
        bool port = false;
        for (const PadPort& candidate : ports.ports) port = port || (candidate.name == supply && candidate.role == "supply");
        if (!ground && !port) missing.push_back(supply);
    }
    if (missing.empty()) return;

    std::string names;
    for (const std::string& supply : missing) names += (names.empty() ? "" : ", ") + supply;
    throw InputError("corner " + corner.name + " has supplies that are no supply port of " + ports.cell + ": " + names);
}

}
