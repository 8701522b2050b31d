#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/writer.hpp"

#include <filesystem>
#include <map>
#include <sstream>

namespace elspread::cli {

namespace {

std::vector<double> positive_list(const std::string& option, const std::string& text)
{
    std::vector<double> values;
    for (const auto& item : split_list(text)) {
        double value = 0.0;
        if (!parse_spice_number(item, value) || !(value > 0.0))
            throw InputError(option + " takes positive numbers, not '" + item + "'");
        values.push_back(value);
    }
    if (values.empty()) throw InputError(option + " takes a list of numbers");
    return values;
}

}

int run_pad_decks(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slews",
                                   "--loads", "--workers", "--dir", "--template", "--pins-template"},
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slews",
                                   "--loads", "--workers", "--dir"});
    std::string cell = named["--cell"];
    PadPorts ports = read_pad_ports(named["--ports"], cell);
    std::vector<std::string> order = subcircuit_ports(named["--netlist"], cell);
    PadCorner corner = read_pad_corner(named["--kit"], named["--models"], named["--section"]);
    std::vector<double> slews = positive_list("--slews", named["--slews"]);
    std::vector<double> loads = positive_list("--loads", named["--loads"]);
    int workers = whole("--workers", named["--workers"], 1);
    std::string out_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_out.sp");
    std::string pins_template = read_text(named.count("--pins-template") ? named["--pins-template"] : "decks/pad_pins.sp");
    std::string netlist = std::filesystem::absolute(named["--netlist"]).string();
    std::string folder = named["--dir"];

    // grid points, dealt to the workers in turn
    std::vector<std::vector<std::pair<int, PadPoint>>> shares(workers);
    std::ostringstream settings;
    settings << "cell = " << cell << "\n";
    settings << "corner = " << corner.name << "\n";
    settings << "pad_high = " << exact_number(pin_high(ports, corner, "PAD")) << "\n";
    settings << "workers = " << workers << "\n";
    int index = 0;
    for (double slew : slews)
        for (double load : loads) {
            shares[index % workers].push_back({index, {slew, load}});
            settings << "point" << index << " = " << exact_number(slew) << " " << exact_number(load) << " "
                     << index % workers << "\n";
            ++index;
        }
    settings << "points = " << index << "\n";

    std::filesystem::create_directories(folder);
    PadTiming timing;
    for (int worker = 0; worker < workers; ++worker) {
        if (shares[worker].empty()) continue;
        std::string runs = pad_out_runs(shares[worker], ports, corner, timing);
        std::filesystem::create_directories(folder + "/worker" + std::to_string(worker));
        write_file(folder + "/worker" + std::to_string(worker) + "/deck.sp",
                   fill_pad_out_deck(out_template, ports, corner, netlist, order, runs));
    }
    std::filesystem::create_directories(folder + "/pins");
    write_file(folder + "/pins/deck.sp", fill_pad_pins_deck(pins_template, ports, corner, netlist, order));
    write_file(folder + "/settings.txt", settings.str());
    print("points", index);
    return 0;
}

int run_pad_measures(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--dir", "--ports", "--kit", "--models", "--section"},
                                  {"--dir", "--ports", "--kit", "--models", "--section"});
    std::string folder = named["--dir"];
    std::string path = folder + "/settings.txt";
    Named settings = read_named_settings(path);
    std::string cell = setting(settings, path, "cell");
    PadPorts ports = read_pad_ports(named["--ports"], cell);
    PadCorner corner = read_pad_corner(named["--kit"], named["--models"], named["--section"]);
    if (corner.name != setting(settings, path, "corner"))
        throw InputError(path + ":0: the run is of corner " + setting(settings, path, "corner") + ", not " + corner.name);
    double pad_high = pin_high(ports, corner, "PAD");
    int points = static_cast<int>(setting_number(settings, path, "points"));

    std::map<int, LogSummary> logs;
    std::ostringstream arc;
    arc << "slew_s,load_f,cell_rise_s,rise_transition_s,cell_fall_s,fall_transition_s\n";
    int dc_messages = 0;
    for (int index = 0; index < points; ++index) {
        std::istringstream words(setting(settings, path, "point" + std::to_string(index)));
        PadPoint point;
        int worker = -1;
        if (!(words >> point.slew >> point.load >> worker) || worker < 0)
            throw InputError(path + ":0: point" + std::to_string(index) + " is garbled");
        if (!logs.count(worker)) {
            logs[worker] = read_log(folder + "/worker" + std::to_string(worker) + "/deck.log");
            dc_messages += logs[worker].dc_messages;
        }
        PadArcPoint measured = read_pad_point(logs[worker], index, point, pad_high);
        arc << exact_number(point.slew) << "," << exact_number(point.load) << "," << exact_number(measured.cell_rise) << ","
            << exact_number(measured.rise_transition) << "," << exact_number(measured.cell_fall) << ","
            << exact_number(measured.fall_transition) << "\n";
    }
    LogSummary pins_log = read_log(folder + "/pins/deck.log");
    std::ostringstream pins;
    pins << "pin,rise_capacitance_f,fall_capacitance_f\n";
    for (const auto& pin : read_pad_pins(pins_log, ports, corner)) {
        pins << pin.pin << "," << exact_number(pin.rise) << "," << exact_number(pin.fall) << "\n";
        print("capacitance_" + pin.pin + "_f", 0.5 * (pin.rise + pin.fall));
    }
    write_file(folder + "/arc.csv", arc.str());
    write_file(folder + "/pins.csv", pins.str());
    print("points", points);
    print("dc_messages", dc_messages + pins_log.dc_messages);
    return 0;
}

}
