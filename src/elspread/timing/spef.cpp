#include "elspread/timing/spef.hpp"

#include "elspread/reduction/cards.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace elspread {

namespace {

constexpr double femtofarad = 1e-15;
constexpr double picosecond = 1e-12;

const char* const spef_header =
    "*SPEF \"IEEE 1481-1998\"\n"
    "*DESIGN \"paths\"\n"
    "*DATE \"\"\n"
    "*VENDOR \"elspread\"\n"
    "*PROGRAM \"elspread spef\"\n"
    "*VERSION \"1\"\n"
    "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
    "*DIVIDER /\n"
    "*DELIMITER :\n"
    "*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n"
    "*C_UNIT 1 FF\n"
    "*R_UNIT 1 OHM\n"
    "*L_UNIT 1 HENRY\n";

std::string spef_number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.10g", value);
    return buffer;
}

bool plain_name(const std::string& name)
{
    static const std::regex identifier(R"(^[A-Za-z_][A-Za-z0-9_]*$)");
    return std::regex_match(name, identifier);
}

// a net may carry one bus index, written with the header's bus delimiters
bool net_name(const std::string& name)
{
    static const std::regex identifier(R"(^[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?$)");
    return std::regex_match(name, identifier);
}

void check_count(const Line& line, const Parameters& parameters, const std::string& what)
{
    size_t segments = line.segments.size();
    if (parameters.r.size() != segments || parameters.c.size() != segments)
        throw InputError(what + " has " + std::to_string(parameters.r.size()) + " r and " + std::to_string(parameters.c.size()) +
                         " c values for the " + std::to_string(segments) + " segments of " + line.file);
}

void check_pin(const SpefPin& pin, const std::string& role, const std::string& net)
{
    for (const std::string* name : {&pin.instance, &pin.pin, &pin.cell})
        if (!plain_name(*name))
            throw InputError("net '" + net + "': the " + role + " name '" + *name + "' is no plain identifier");
}

void check_net(const SpefNet& net, std::set<std::string>& names)
{
    if (!net_name(net.name)) throw InputError("net name '" + net.name + "' is no plain identifier");
    if (!names.insert(net.name).second) throw InputError("net '" + net.name + "' is given twice");
    check_pin(net.driver, "driver", net.name);
    check_pin(net.load, "load", net.name);
    if (net.driver.instance == net.load.instance && net.driver.pin == net.load.pin)
        throw InputError("net '" + net.name + "': the driver and the load are one pin");
    check_count(net.line, net.parameters, "net '" + net.name + "'");
    if (net.line.is_rlc()) {
        const Segment& first = net.line.segments.front();
        fail(net.line.file, first.line_number,
             "segment '" + first.name + "' has inductance, and the SPEF of net '" + net.name + "' is written RC only");
    }
}

double positive_value(const std::string& text, const std::string& label, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw InputError(where + label + " '" + text + "' is not a number");
    if (!(value > 0.0)) throw InputError(where + label + " '" + text + "' is not positive");
    return value;
}

}

Parameters wire_corner(const Line& line, const std::string& corner, double celsius)
{
    if (corner != "mean" && corner != "low" && corner != "high")
        throw InputError("'" + corner + "' is no wire corner; the corners are mean, low and high");
    Line warmed = at_temperature(line, celsius);
    if (corner == "mean") return Parameters::mean_of(warmed);
    if (corner == "low") return bound_corner(warmed, [](int) { return -1.0; });
    return bound_corner(warmed, [](int) { return 1.0; });
}

SpefPin spef_pin(const std::string& instance_pin, const std::string& cell)
{
    auto colon = instance_pin.find(':');
    if (colon == std::string::npos || instance_pin.find(':', colon + 1) != std::string::npos)
        throw InputError("'" + instance_pin + "' is no INSTANCE:PIN");
    SpefPin pin{instance_pin.substr(0, colon), instance_pin.substr(colon + 1), cell};
    for (const std::string* name : {&pin.instance, &pin.pin, &pin.cell})
        if (!plain_name(*name)) throw InputError("'" + *name + "' of '" + instance_pin + "' " + cell + " is no plain identifier");
    return pin;
}

std::string write_spef(const std::vector<SpefNet>& nets)
{
    if (nets.empty()) throw InputError("a SPEF needs at least one net");
    std::set<std::string> names;
    std::ostringstream text;
    text << spef_header;
    for (const SpefNet& net : nets) {
        check_net(net, names);
        int total = net.line.total_sections();
        auto node = [&](int index) {
            if (index == 0) return net.driver.instance + ":" + net.driver.pin;
            if (index == total) return net.load.instance + ":" + net.load.pin;
            return net.name + ":" + std::to_string(index);
        };

        text << "\n*D_NET " << net.name << " " << spef_number(wire_capacitance(net.line, net.parameters) / femtofarad) << "\n";
        text << "*CONN\n";
        text << "*I " << node(0) << " O *D " << net.driver.cell << "\n";
        text << "*I " << node(total) << " I *D " << net.load.cell << "\n";

        // sections numbered from the near end across segments
        std::ostringstream capacitors;
        std::ostringstream resistors;
        int section = 0;
        for (size_t i = 0; i < net.line.segments.size(); ++i) {
            for (int k = 0; k < net.line.segments[i].sections; ++k) {
                ++section;
                capacitors << section << " " << node(section) << " " << spef_number(net.parameters.c[i] / femtofarad) << "\n";
                resistors << section << " " << node(section - 1) << " " << node(section) << " "
                          << spef_number(net.parameters.r[i]) << "\n";
            }
        }
        text << "*CAP\n" << capacitors.str();
        text << "*RES\n" << resistors.str();
        text << "*END\n";
    }
    return text.str();
}

double wire_capacitance(const Line& line, const Parameters& parameters)
{
    check_count(line, parameters, "the parameter set");
    double total = 0.0;
    for (size_t i = 0; i < line.segments.size(); ++i) total += line.segments[i].sections * parameters.c[i];
    return total;
}

double elmore_delay(const Line& line, const Parameters& parameters, double load_pin_farad)
{
    check_count(line, parameters, "the parameter set");
    if (!(load_pin_farad >= 0.0) || !std::isfinite(load_pin_farad))
        throw InputError("a load pin capacitance of " + spef_number(load_pin_farad) + " F is refused");

    // from the far end, so each section's r meets all capacitance downstream of it
    double downstream = load_pin_farad;
    double delay = 0.0;
    for (size_t i = line.segments.size(); i-- > 0;) {
        for (int k = 0; k < line.segments[i].sections; ++k) {
            downstream += parameters.c[i];
            delay += parameters.r[i] * downstream;
        }
    }
    return delay;
}

NetFigures net_figures(const Line& line, const Parameters& parameters, double load_pin_farad)
{
    NetFigures figures;
    figures.wire_capacitance = wire_capacitance(line, parameters);
    figures.elmore = elmore_delay(line, parameters, load_pin_farad);
    figures.total_capacitance = figures.wire_capacitance + load_pin_farad;
    return figures;
}

Readback parse_readback(const std::string& text, const std::string& name,
                        const std::vector<std::pair<std::string, NetFigures>>& engine)
{
    static const std::regex row(R"(^readback (\S+) total_capacitance_ff (\S+) elmore_ps (\S+)$)");
    std::map<std::string, size_t> index;
    for (size_t k = 0; k < engine.size(); ++k)
        if (!index.insert({engine[k].first, k}).second) throw InputError("net '" + engine[k].first + "' is listed twice");

    // OpenSTA's figures of each listed net, with the line that gave them
    std::vector<NetFigures> read(engine.size());
    std::vector<int> read_on(engine.size(), 0);
    std::istringstream stream(text);
    std::string raw;
    int line_number = 0;
    while (std::getline(stream, raw)) {
        ++line_number;
        std::string where = name + ":" + std::to_string(line_number) + ": ";
        if (raw.find("Warning") != std::string::npos || raw.find("Error") != std::string::npos)
            throw InputError(where + "OpenSTA complains: " + raw);
        if (raw.rfind("readback", 0) != 0) continue;
        std::smatch match;
        if (!std::regex_match(raw, match, row)) throw InputError(where + "unparsed readback line: " + raw);
        std::string net = match[1];
        auto found = index.find(net);
        if (found == index.end()) throw InputError(where + "net '" + net + "' is not in the SPEF's list");
        size_t k = found->second;
        if (read_on[k])
            throw InputError(where + "net '" + net + "' is read back twice, first on line " + std::to_string(read_on[k]));
        read_on[k] = line_number;
        read[k].total_capacitance = positive_value(match[2], "total_capacitance_ff", where) * femtofarad;
        read[k].elmore = positive_value(match[3], "elmore_ps", where) * picosecond;
    }

    Readback readback;
    for (size_t k = 0; k < engine.size(); ++k) {
        const auto& [net, figures] = engine[k];
        if (!read_on[k]) throw InputError(name + ":0: net '" + net + "' is not read back");
        ReadbackNet compared;
        compared.name = net;
        compared.capacitance_rel_err = (read[k].total_capacitance - figures.total_capacitance) / figures.total_capacitance;
        compared.elmore_rel_err = (read[k].elmore - figures.elmore) / figures.elmore;
        readback.worst.offer(std::abs(compared.capacitance_rel_err), net + ".total_capacitance");
        readback.worst.offer(std::abs(compared.elmore_rel_err), net + ".elmore");
        readback.nets.push_back(compared);
    }
    return readback;
}

Readback read_readback(const std::string& path, const std::vector<std::pair<std::string, NetFigures>>& engine)
{
    return parse_readback(read_file_text(path, "OpenSTA log"), path, engine);
}

}
