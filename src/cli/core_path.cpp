#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/core_path.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"
#include "elspread/timing/spef.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace elspread::cli {

namespace {

const std::vector<std::string> wire_corners = {"mean", "low", "high"};
const std::string core_prefix = "sky130_fd_sc_hd__";

// The routes' reduced models are SPMOR at the order asked, their points a decade apart from 1/tau at a
// driver of about an hd buffer's output resistance and a load of about the pad pin's capacitance, up to the
// default band top of the input ramp.
constexpr double route_driver_ohm = 300.0;
constexpr double route_load_farad = 40e-15;

std::string short_name(const std::string& cell)
{
    if (cell.rfind(core_prefix, 0) != 0) throw InputError("core cell " + cell + " is not of sky130_fd_sc_hd");
    return cell.substr(core_prefix.size());
}

std::vector<std::string> cell_list(const std::string& text)
{
    std::vector<std::string> cells = split_list(text);
    if (cells.empty()) throw InputError("--cells names no cell");
    for (const std::string& cell : cells) {
        short_name(cell);
        if (std::count(cells.begin(), cells.end(), cell) > 1) throw InputError("--cells names " + cell + " twice");
    }
    return cells;
}

// CORNER=LOG pairs, one for each wire corner.
std::map<std::string, std::string> corner_logs(const std::string& text, const std::string& option = "--sta")
{
    std::map<std::string, std::string> logs;
    for (const std::string& item : split_list(text)) {
        size_t equals = item.find('=');
        if (equals == std::string::npos) throw InputError(option + " takes CORNER=LOG pairs, not '" + item + "'");
        std::string corner = item.substr(0, equals);
        if (std::find(wire_corners.begin(), wire_corners.end(), corner) == wire_corners.end())
            throw InputError(option + " names an unknown wire corner '" + corner + "'");
        if (!logs.emplace(corner, item.substr(equals + 1)).second) throw InputError(option + " names " + corner + " twice");
    }
    for (const std::string& corner : wire_corners)
        if (!logs.count(corner)) throw InputError(option + " gives no log of the " + corner + " corner");
    return logs;
}

// The full ladder and the reduced model of a route at the corner's temperature, as NAME_full.sp and
// NAME_spmor.sp in the folder.
std::pair<TransientNet, TransientNet> write_route_models(const Line& line, int order, double edge,
                                                         const std::string& folder)
{
    return write_path_models(line, order, edge, route_driver_ohm, route_load_farad, folder, line.name + "_",
                             line.name + ".spmor.");
}

// The kit's core Liberty must be of the pad's corner: the same temperature, VPWR at VCCD and the same
// thresholds, with a slew derate of 1, since the ramps take OpenSTA's slews as 20% to 80% times.
void check_core_corner(const Liberty& liberty, const PadCorner& corner)
{
    LibertyHeader header = read_header(liberty);
    PadCorner shares = pad_corner_of(header, "", "");
    bool same = std::abs(shares.input_threshold - corner.input_threshold) < 1e-9 &&
                std::abs(shares.output_threshold - corner.output_threshold) < 1e-9 &&
                std::abs(shares.slew_lower - corner.slew_lower) < 1e-9 && std::abs(shares.slew_upper - corner.slew_upper) < 1e-9;
    if (!same) throw InputError(liberty.file + ":" + std::to_string(header.line_number) + ": the core Liberty's thresholds are not the pad corner's");
    if (std::abs(header.threshold("slew_derate_from_library") - 1.0) > 1e-9)
        throw InputError(liberty.file + ":" + std::to_string(header.line_number) + ": slew_derate_from_library is not 1");
    Corner core = corner_of(header);
    if (std::abs(core.temperature - corner.temperature) > 1e-9)
        throw InputError(liberty.file + ":" + std::to_string(core.line_number) + ": the core Liberty is at " +
                         exact_number(core.temperature) + " C and the pad's corner at " + exact_number(corner.temperature) + " C");
    auto vccd = corner.supplies.find("VCCD");
    if (vccd == corner.supplies.end()) throw InputError("corner " + corner.name + " has no VCCD");
    double vpwr = corner_supply(core, "VPWR");
    if (std::abs(vpwr - vccd->second) > 1e-9)
        throw InputError(liberty.file + ":" + std::to_string(core.line_number) + ": the core Liberty's VPWR is " +
                         exact_number(vpwr) + " V and the pad's VCCD " + exact_number(vccd->second) + " V");
}

std::string setting_list(const std::vector<std::string>& items)
{
    std::string text;
    for (const std::string& item : items) text += (text.empty() ? "" : " ") + item;
    return text;
}

std::vector<std::string> words_of(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

// The pad pins a cell's routes reach, and the driver instances, as sta/paths.v names them.
struct CorePins {
    std::string driver;
    std::string load;
};

CorePins core_pins(const std::string& cell, const std::string& output, const std::string& pin)
{
    std::string name = short_name(cell);
    bool data = pin == "out";
    return {(data ? "data_" : "enable_") + name + "/" + output, "pad_" + name + "/" + (data ? "OUT" : "OE_N")};
}

// The routes of the paths as sta/paths.v names them: for each cell the data route from data_CELL's output
// into pad_CELL/OUT on net out_CELL, and the enable route from enable_CELL's output into pad_CELL/OE_N on
// net oe_n_CELL, each at the wire corner and the pad's temperature.
struct CoreNets {
    std::vector<SpefNet> nets;
    std::vector<std::pair<std::string, NetFigures>> figures;
};

CoreNets core_nets(Named& named, const std::string& data_path, const std::string& enable_path)
{
    PadCorner corner = read_pad_corner(named["--kit"], "", "");
    Liberty core_liberty = read_liberty_file(named["--core-liberty"]);
    check_core_corner(core_liberty, corner);
    Liberty pad_liberty = read_liberty_file(named["--pad-liberty"]);
    const std::string pad_cell = "sky130_fd_io__top_gpiov2";
    find_cell(pad_liberty, pad_cell);
    std::string wire = named["--corner"];
    Line data = read_line_file(data_path);
    Line enable = read_line_file(enable_path);
    Parameters data_parameters = wire_corner(data, wire, corner.temperature);
    Parameters enable_parameters = wire_corner(enable, wire, corner.temperature);
    Line data_hot = at_temperature(data, corner.temperature);
    Line enable_hot = at_temperature(enable, corner.temperature);

    CoreNets built;
    for (const std::string& cell : cell_list(named["--cells"])) {
        std::string name = short_name(cell);
        DriverCell driver = driver_pins(core_liberty, cell);
        for (const char* pin : core_path_pins) {
            bool is_data = std::string(pin) == "out";
            std::string pad_pin = is_data ? "OUT" : "OE_N";
            SpefNet net;
            net.name = std::string(pin) + "_" + name;
            net.driver = {(is_data ? "data_" : "enable_") + name, driver.output, cell};
            net.load = {"pad_" + name, pad_pin, pad_cell};
            net.line = is_data ? data_hot : enable_hot;
            net.parameters = is_data ? data_parameters : enable_parameters;
            // report_net gives the larger of the pin's rise and fall capacitance, and find_elmore of a rise
            // takes the rise capacitance
            StaRiseFall load = pin_capacitance(pad_liberty, pad_cell, pad_pin);
            NetFigures figures;
            figures.wire_capacitance = wire_capacitance(net.line, net.parameters);
            figures.total_capacitance = figures.wire_capacitance + std::max(load.rise, load.fall);
            figures.elmore = elmore_delay(net.line, net.parameters, load.rise);
            built.nets.push_back(net);
            built.figures.push_back({net.name, figures});
        }
    }
    return built;
}

double edge_value(const StaRiseFall& values, const std::string& edge)
{
    return edge == "rise" ? values.rise : values.fall;
}

}

int run_core_path(int argc, char** argv)
{
    if (argc < 4 || std::string(argv[2]).rfind("--", 0) == 0 || std::string(argv[3]).rfind("--", 0) == 0)
        throw InputError("core-path needs the data route and the enable route\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 4,
                                  {"--netlist", "--ports", "--kit", "--models", "--section", "--core-liberty",
                                   "--cells-dir", "--cells", "--slew", "--order", "--dir", "--template"},
                                  {"--netlist", "--ports", "--kit", "--models", "--section", "--core-liberty",
                                   "--cells-dir", "--cells", "--slew", "--order", "--dir"});
    Pad pad = read_pad(named);
    Liberty core_liberty = read_liberty_file(named["--core-liberty"]);
    check_core_corner(core_liberty, pad.corner);
    std::vector<std::string> cells = cell_list(named["--cells"]);
    std::string folder = named["--dir"];
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/core_pad.sp");
    CorePathValues values;
    values.slew = positive("--slew", named["--slew"]);
    int order = whole("--order", named["--order"], 1);

    double celsius = pad.corner.temperature;
    Line data_file = read_line_file(argv[2]);
    Line enable_file = read_line_file(argv[3]);
    Line data = at_temperature(data_file, celsius);
    Line enable = at_temperature(enable_file, celsius);
    if (data.name == enable.name) throw InputError("the data and the enable route are both named " + data.name);
    double ramp = values.slew / (pad.corner.slew_upper - pad.corner.slew_lower);
    std::filesystem::remove_all(folder);
    auto [data_full, data_reduced] = write_route_models(data, order, ramp, folder);
    auto [enable_full, enable_reduced] = write_route_models(enable, order, ramp, folder);
    std::vector<CorePathCopy> copies = {{"full", data_full, enable_full}, {"spmor", data_reduced, enable_reduced}};

    std::vector<Parameters> data_corners, enable_corners;
    for (const std::string& corner : wire_corners) {
        data_corners.push_back(wire_corner(data_file, corner, celsius));
        enable_corners.push_back(wire_corner(enable_file, corner, celsius));
    }

    std::ostringstream settings;
    settings << "path = core_pad\n";
    settings << "data = " << argv[2] << "\n";
    settings << "enable = " << argv[3] << "\n";
    settings << "cell = " << pad.cell << "\n";
    settings << "corner = " << pad.corner.name << "\n";
    settings << "temperature = " << exact_number(celsius) << "\n";
    settings << "slew = " << exact_number(values.slew) << "\n";
    settings << "high = " << exact_number(pad.corner.supplies.at("VCCD")) << "\n";
    settings << "copies = full spmor\n";
    settings << "corners = " << setting_list(wire_corners) << "\n";
    settings << "cells = " << setting_list(cells) << "\n";

    std::vector<DriverCell> drivers;
    for (const std::string& name : cells) {
        std::string netlist = named["--cells-dir"] + "/" + name + ".spice";
        drivers.push_back(driver_cell(core_liberty, name, std::filesystem::absolute(netlist).string(),
                                      subcircuit_ports(netlist, name)));
        settings << name << ".output = " << drivers.back().output << "\n";
        settings << name << ".inverting = " << (drivers.back().inverting ? 1 : 0) << "\n";
    }
    write_workers(folder, static_cast<int>(drivers.size()), named["--models"], [&](int worker) {
        const DriverCell& cell = drivers[worker];
        std::string runs;
        for (size_t k = 0; k < wire_corners.size(); ++k)
            runs += core_path_corner(data, enable, data_corners[k], enable_corners[k], static_cast<int>(k) + 1, copies,
                                     cell, pad.corner, values, k == 0);
        return fill_core_path_deck(deck_template, data, enable, copies, pad.ports, pad.corner, pad.netlist, pad.order,
                                   cell, data_corners.front(), enable_corners.front(), runs);
    });
    write_file(folder + "/settings.txt", settings.str());
    print("workers", static_cast<double>(drivers.size()));
    print("written", folder);
    return 0;
}

int run_core_path_check(int argc, char** argv)
{
    if (argc < 3 || std::string(argv[2]).rfind("--", 0) == 0)
        throw InputError("core-path-check needs the folder of core-path\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 3, {"--sta", "--csv", "--ungated", "--pending"}, {"--sta", "--csv"});
    std::string folder = argv[2];
    std::string path = folder + "/settings.txt";
    Named settings = read_named_settings(path);
    std::vector<std::string> cells = words_of(setting(settings, path, "cells"));
    std::vector<std::string> copies = words_of(setting(settings, path, "copies"));

    // an ungated path, CELL.PIN, is measured and written but stays out of the gate's figure, and must stand on
    // the pending list as release2:core_path:CELL.PIN
    std::vector<std::string> ungated = named.count("--ungated") ? split_list(named["--ungated"]) : std::vector<std::string>();
    if (!ungated.empty()) {
        if (!named.count("--pending")) throw InputError("--ungated needs --pending, the list that must name each ungated path");
        std::set<std::string> keys = pending_keys(named["--pending"]);
        for (const std::string& name : ungated) {
            bool known = false;
            for (const std::string& cell : cells)
                for (const char* pin : core_path_pins) known = known || name == short_name(cell) + "." + pin;
            if (!known) throw InputError("--ungated names " + name + ", which is no path of the run");
            if (!keys.count("release2:core_path:" + name))
                throw InputError(named["--pending"] + ": the ungated path " + name + " has no row release2:core_path:" + name);
        }
    }
    if (words_of(setting(settings, path, "corners")) != wire_corners)
        throw InputError(path + ":0: corners must be " + setting_list(wire_corners));
    if (copies.size() != 2 || copies.front() != "full") throw InputError(path + ":0: copies must be full and one reduced copy");
    double high = setting_number(settings, path, "high");
    std::map<std::string, std::string> logs = corner_logs(named["--sta"]);
    std::map<std::string, StaPaths> sta;
    for (const auto& [corner, log] : logs) sta[corner] = read_sta_paths(log);

    Worst path_error, ungated_error, driver_error, delay_ratio, slew_ratio;
    std::ostringstream csv;
    csv << "cell,pin,corner,edge,ngspice_ps,sta_ps,rel_err\n";
    int entries = 0, dc_messages = 0;
    for (size_t worker = 0; worker < cells.size(); ++worker) {
        const std::string& cell = cells[worker];
        bool inverting = setting_number(settings, path, cell + ".inverting") != 0.0;
        std::string output = setting(settings, path, cell + ".output");
        LogSummary log = read_log(folder + "/worker" + std::to_string(worker) + "/deck.log");
        dc_messages += log.dc_messages;
        for (size_t k = 0; k < wire_corners.size(); ++k) {
            const std::string& corner = wire_corners[k];
            CorePathRun run = read_core_path_corner(log, static_cast<int>(k) + 1, copies, inverting, high);
            for (const char* pin : core_path_pins) {
                CorePins pins = core_pins(cell, output, pin);
                for (const std::string edge : {"rise", "fall"}) {
                    std::string where = short_name(cell) + "." + pin + "." + corner + "." + edge;
                    const CorePinEdge& full = run.at(copies.front() + "/" + pin + "/" + edge);
                    const CorePinEdge& reduced = run.at(copies.back() + "/" + pin + "/" + edge);
                    delay_ratio.offer(std::abs(reduced.delay - full.delay) / std::max(0.05 * full.delay, 2e-12), where);
                    slew_ratio.offer(std::abs(reduced.transition - full.transition) / std::max(0.05 * full.transition, 2e-12),
                                     where);

                    double arrival = edge_value(sta_pin(sta[corner].arrivals, pins.load, logs[corner]), edge);
                    double driver = edge_value(sta_pin(sta[corner].arrivals, pins.driver, logs[corner]), edge);
                    double error = (arrival - full.delay) / full.delay;
                    bool gated = std::find(ungated.begin(), ungated.end(), short_name(cell) + "." + pin) == ungated.end();
                    (gated ? path_error : ungated_error).offer(std::abs(error), where);
                    driver_error.offer(std::abs((driver - full.driver) / full.driver), where);
                    csv << short_name(cell) << "," << pin << "," << corner << "," << edge << "," << full.delay * 1e12 << ","
                        << arrival * 1e12 << "," << error << "\n";
                    ++entries;
                }
            }
        }
    }
    write_file(named["--csv"], csv.str());

    if (path_error.empty()) throw InputError("every path of the run is ungated, so the gate has no figure");
    print("paths", entries);
    print("path_rel_err_max", path_error.value());
    print("path_worst_at", path_error.where());
    for (const std::string& name : ungated) print("ungated", name);
    if (!ungated_error.empty()) {
        print("ungated_rel_err_max", ungated_error.value());
        print("ungated_worst_at", ungated_error.where());
    }
    print("driver_rel_err_max", driver_error.value());
    print("driver_worst_at", driver_error.where());
    print("err_ratio_max", std::max(delay_ratio.value(), slew_ratio.value()));
    print("delay_err_ratio_max", delay_ratio.value());
    print("delay_worst_at", delay_ratio.where());
    print("slew_err_ratio_max", slew_ratio.value());
    print("slew_worst_at", slew_ratio.where());
    print("dc_messages", dc_messages);
    return 0;
}

int run_core_wires(int argc, char** argv)
{
    if (argc < 4 || std::string(argv[2]).rfind("--", 0) == 0 || std::string(argv[3]).rfind("--", 0) == 0)
        throw InputError("core-wires needs the data route and the enable route\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 4, {"--kit", "--pad-liberty", "--sta", "--cells", "--dir", "--template"},
                                  {"--kit", "--pad-liberty", "--sta", "--cells", "--dir"});
    PadCorner corner = read_pad_corner(named["--kit"], "", "");
    auto vccd = corner.supplies.find("VCCD");
    if (vccd == corner.supplies.end()) throw InputError("corner " + corner.name + " has no VCCD");
    Liberty pad_liberty = read_liberty_file(named["--pad-liberty"]);
    std::string pad_cell = find_cell(pad_liberty, "sky130_fd_io__top_gpiov2").name();
    std::vector<std::string> cells = cell_list(named["--cells"]);
    std::map<std::string, std::string> logs = corner_logs(named["--sta"]);
    std::string folder = named["--dir"];
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/core_wires.sp");

    double celsius = corner.temperature;
    Line data_file = read_line_file(argv[2]);
    Line enable_file = read_line_file(argv[3]);
    Line data = at_temperature(data_file, celsius);
    Line enable = at_temperature(enable_file, celsius);
    StaRiseFall out_load = pin_capacitance(pad_liberty, pad_cell, "OUT");
    StaRiseFall oe_n_load = pin_capacitance(pad_liberty, pad_cell, "OE_N");

    // each wire takes its name from its net in sta/paths.v, and its slews from its driver pin there
    std::vector<WireCopy> wires;
    for (const std::string& cell : cells) {
        for (const char* pin : core_path_pins) {
            bool is_data = std::string(pin) == "out";
            std::string name = std::string(pin) + "_" + short_name(cell);
            wires.push_back({name, is_data, is_data ? out_load : oe_n_load});
        }
    }

    std::string runs;
    std::ostringstream settings;
    for (size_t k = 0; k < wire_corners.size(); ++k) {
        const std::string& corner_name = wire_corners[k];
        StaPaths sta = read_sta_paths(logs[corner_name]);
        std::map<std::string, StaRiseFall> slews;
        for (const std::string& cell : cells) {
            for (const char* pin : core_path_pins) {
                std::string driver = (std::string(pin) == "out" ? "data_" : "enable_") + short_name(cell) + "/";
                const StaRiseFall* found = nullptr;
                for (const auto& [name, values] : sta.slews)
                    if (name.rfind(driver, 0) == 0) {
                        if (found) throw InputError(logs[corner_name] + ":0: two slews of " + driver);
                        found = &values;
                    }
                if (!found) throw InputError(logs[corner_name] + ":0: OpenSTA gives no slew of " + driver);
                slews[std::string(pin) + "_" + short_name(cell)] = *found;
            }
        }
        runs += core_wire_corner(data, enable, wire_corner(data_file, corner_name, celsius),
                                 wire_corner(enable_file, corner_name, celsius), static_cast<int>(k) + 1, wires, slews,
                                 corner, vccd->second, k == 0);
    }

    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    write_file(folder + "/" + data.name + "_full.sp", write_full_ladder(data));
    write_file(folder + "/" + enable.name + "_full.sp", write_full_ladder(enable));
    std::string includes = ".include " + data.name + "_full.sp\n.include " + enable.name + "_full.sp\n";
    write_file(folder + "/deck.sp", fill_core_wire_deck(deck_template, data, enable, wires,
                                                        wire_corner(data_file, "mean", celsius),
                                                        wire_corner(enable_file, "mean", celsius), includes, runs));
    settings << "cells = " << setting_list(cells) << "\n";
    settings << "corners = " << setting_list(wire_corners) << "\n";
    write_file(folder + "/settings.txt", settings.str());
    print("wires", static_cast<double>(wires.size()));
    print("written", folder);
    return 0;
}

int run_core_wires_check(int argc, char** argv)
{
    if (argc < 3 || std::string(argv[2]).rfind("--", 0) == 0)
        throw InputError("core-wires-check needs the folder of core-wires\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 3, {"--sta", "--csv"}, {"--sta", "--csv"});
    std::string folder = argv[2];
    std::string path = folder + "/settings.txt";
    Named settings = read_named_settings(path);
    std::vector<std::string> cells = words_of(setting(settings, path, "cells"));
    if (words_of(setting(settings, path, "corners")) != wire_corners)
        throw InputError(path + ":0: corners must be " + setting_list(wire_corners));
    std::map<std::string, std::string> logs = corner_logs(named["--sta"]);
    LogSummary log = read_log(folder + "/deck.log");

    std::vector<WireCopy> wires;
    for (const std::string& cell : cells)
        for (const char* pin : core_path_pins) wires.push_back({std::string(pin) + "_" + short_name(cell), true, {}});

    Worst error;
    std::ostringstream csv;
    csv << "cell,pin,corner,edge,ngspice_ps,sta_ps,rel_err\n";
    int entries = 0;
    for (size_t k = 0; k < wire_corners.size(); ++k) {
        const std::string& corner = wire_corners[k];
        StaPaths sta = read_sta_paths(logs[corner]);
        std::map<std::string, StaRiseFall> delays = read_core_wire_corner(log, static_cast<int>(k) + 1, wires);
        for (const std::string& cell : cells) {
            for (const char* pin : core_path_pins) {
                std::string wire = std::string(pin) + "_" + short_name(cell);
                std::string output;
                std::string driver_prefix = (std::string(pin) == "out" ? "data_" : "enable_") + short_name(cell) + "/";
                for (const auto& [name, values] : sta.arrivals)
                    if (name.rfind(driver_prefix, 0) == 0) output = name;
                if (output.empty()) throw InputError(logs[corner] + ":0: OpenSTA gives no arrival of " + driver_prefix);
                CorePins pins = core_pins(cell, output.substr(driver_prefix.size()), pin);
                for (const std::string edge : {"rise", "fall"}) {
                    double sta_delay = edge_value(sta_pin(sta.arrivals, pins.load, logs[corner]), edge) -
                                       edge_value(sta_pin(sta.arrivals, pins.driver, logs[corner]), edge);
                    double spice_delay = edge_value(delays.at(wire), edge);
                    double rel = (sta_delay - spice_delay) / spice_delay;
                    std::string where = short_name(cell) + "." + pin + "." + corner + "." + edge;
                    error.offer(std::abs(rel), where);
                    csv << short_name(cell) << "," << pin << "," << corner << "," << edge << "," << spice_delay * 1e12 << ","
                        << sta_delay * 1e12 << "," << rel << "\n";
                    ++entries;
                }
            }
        }
    }
    write_file(named["--csv"], csv.str());
    print("wires", entries);
    print("wire_rel_err_max", error.value());
    print("wire_worst_at", error.where());
    return 0;
}

int run_core_spef(int argc, char** argv)
{
    if (argc < 4 || std::string(argv[2]).rfind("--", 0) == 0 || std::string(argv[3]).rfind("--", 0) == 0)
        throw InputError("core-spef needs the data route and the enable route\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 4, {"--kit", "--core-liberty", "--pad-liberty", "--cells", "--corner", "-o"},
                                  {"--kit", "--core-liberty", "--pad-liberty", "--cells", "--corner", "-o"});
    CoreNets built = core_nets(named, argv[2], argv[3]);
    write_file(named["-o"], write_spef(built.nets));
    for (const auto& [name, figures] : built.figures) {
        print(name + ".wire_capacitance_ff", figures.wire_capacitance * 1e15);
        print(name + ".total_capacitance_ff", figures.total_capacitance * 1e15);
        print(name + ".elmore_ps", figures.elmore * 1e12);
    }
    print("written", named["-o"]);
    return 0;
}

int run_core_spef_readback(int argc, char** argv)
{
    if (argc < 4 || std::string(argv[2]).rfind("--", 0) == 0 || std::string(argv[3]).rfind("--", 0) == 0)
        throw InputError("core-spef-readback needs the data route and the enable route\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 4, {"--kit", "--core-liberty", "--pad-liberty", "--cells", "--logs"},
                                  {"--kit", "--core-liberty", "--pad-liberty", "--cells", "--logs"});
    std::map<std::string, std::string> logs = corner_logs(named["--logs"], "--logs");
    Worst worst;
    for (const std::string& corner : wire_corners) {
        named["--corner"] = corner;
        CoreNets built = core_nets(named, argv[2], argv[3]);
        Readback readback = read_readback(logs[corner], built.figures);
        for (const ReadbackNet& net : readback.nets) {
            print(corner + "." + net.name + ".capacitance_rel_err", net.capacitance_rel_err);
            print(corner + "." + net.name + ".elmore_rel_err", net.elmore_rel_err);
        }
        print(corner + ".rel_err_max", readback.worst.value());
        worst.offer(readback.worst.value(), corner + "." + readback.worst.where());
    }
    print("rel_err_max", worst.value());
    print("worst_at", worst.where());
    return 0;
}

int run_core_corner(int argc, char** argv)
{
    if (argc < 4) throw InputError("core-corner needs the pad's kit Liberty and the core Liberty files\n" + std::string(usage));
    Corner pad = corner_of(read_header(read_liberty_file(argv[2])));
    std::string process = corner_process(pad);
    std::string core_process = process.substr(0, process.find('_'));
    double vccd = corner_supply(pad, "VCCD");

    // the core corner takes the pad corner's first process letters, its temperature and VCCD
    std::vector<std::string> matches;
    for (int k = 3; k < argc; ++k) {
        Corner core = corner_of(read_header(read_liberty_file(argv[k])));
        if (corner_process(core) == core_process && std::abs(core.temperature - pad.temperature) < 1e-9 &&
            std::abs(corner_supply(core, "VPWR") - vccd) < 1e-9)
            matches.push_back(argv[k]);
    }
    if (matches.size() != 1)
        throw InputError(std::to_string(matches.size()) + " core Liberty files match the pad corner " + pad.name + ", not one: " +
                         setting_list(matches));
    print("pad", pad.name);
    print("core", matches.front());
    return 0;
}

}
