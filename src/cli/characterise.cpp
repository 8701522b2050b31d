#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/writer.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

namespace elspread::cli {

namespace {

using Named = std::map<std::string, std::string>;

Named named_arguments(int argc, char** argv, const std::vector<std::string>& allowed, const std::vector<std::string>& required)
{
    Named named;
    for (int k = 2; k < argc; ++k) {
        std::string word = argv[k];
        bool known = false;
        for (const auto& option : allowed)
            if (word == option) known = true;
        if (!known) throw InputError("unknown option '" + word + "'\n" + usage);
        if (k + 1 >= argc) throw InputError(word + " needs a value");
        named[word] = argv[++k];
    }
    for (const auto& option : required)
        if (!named.count(option)) throw InputError(std::string(argv[1]) + " needs " + option);
    return named;
}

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

int whole(const std::string& option, const std::string& text, int least)
{
    double value = 0.0;
    if (!parse_spice_number(text, value) || value != std::floor(value) || value < least || value > 1000)
        throw InputError(option + " takes a whole number from " + std::to_string(least) + ", not '" + text + "'");
    return static_cast<int>(value);
}

Named read_settings(const std::string& path)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the settings");
    Named settings;
    static const std::regex pair(R"(^(\w+) = (.+)$)");
    std::string raw;
    int line_number = 0;
    while (std::getline(input, raw)) {
        ++line_number;
        std::smatch match;
        if (!std::regex_match(raw, match, pair))
            throw InputError(path + ":" + std::to_string(line_number) + ": expected name = value");
        settings[match[1]] = match[2];
    }
    return settings;
}

const std::string& setting(const Named& settings, const std::string& path, const std::string& name)
{
    auto found = settings.find(name);
    if (found == settings.end()) throw InputError(path + ":0: no setting " + name);
    return found->second;
}

double setting_number(const Named& settings, const std::string& path, const std::string& name)
{
    double value = 0.0;
    if (!parse_spice_number(setting(settings, path, name), value))
        throw InputError(path + ":0: setting " + name + " is not a number");
    return value;
}

PadCorner pad_corner(const std::string& kit, const std::string& models, const std::string& section)
{
    std::string text = read_text(kit);
    PadCorner corner;
    corner.models = models;
    corner.section = section;
    std::smatch match;
    if (!std::regex_search(text, match, std::regex(R"x(library \("?(\w+)"?\))x"))) throw InputError(kit + ":0: no library");
    corner.name = match[1];
    if (!std::regex_search(text, match, std::regex(R"(nom_temperature : ([-0-9.]+))"))) throw InputError(kit + ":0: no nom_temperature");
    corner.temperature = std::stod(match[1]);
    std::regex entry(R"x(voltage_map\("(\w+)",([-0-9.]+)\))x");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), entry); it != std::sregex_iterator(); ++it)
        corner.supplies[(*it)[1]] = std::stod((*it)[2]);
    return corner;
}

}

int run_pad_decks(int argc, char** argv)
{
    Named named = named_arguments(argc, argv,
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slews",
                                   "--loads", "--workers", "--dir", "--template", "--pins-template", "--pins"},
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slews",
                                   "--loads", "--workers", "--dir"});
    std::string cell = named["--cell"];
    PadPorts ports = read_pad_ports(named["--ports"], cell);
    std::vector<std::string> order = subcircuit_ports(named["--netlist"], cell);
    PadCorner corner = pad_corner(named["--kit"], named["--models"], named["--section"]);
    std::vector<double> slews = positive_list("--slews", named["--slews"]);
    std::vector<double> loads = positive_list("--loads", named["--loads"]);
    int workers = whole("--workers", named["--workers"], 1);
    std::string out_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_out.sp");
    std::string pins_template = read_text(named.count("--pins-template") ? named["--pins-template"] : "decks/pad_pins.sp");
    std::string netlist = std::filesystem::absolute(named["--netlist"]).string();
    std::string folder = named["--dir"];
    std::string with_pins = named.count("--pins") ? named["--pins"] : "yes";
    if (with_pins != "yes" && with_pins != "no") throw InputError("--pins takes yes or no, not '" + with_pins + "'");

    // grid points, dealt to the workers in turn
    std::vector<std::vector<std::pair<int, PadPoint>>> shares(workers);
    std::ostringstream settings;
    settings << "cell = " << cell << "\n";
    settings << "corner = " << corner.name << "\n";
    settings << "pad_high = " << exact_number(pin_high(ports, corner, "PAD")) << "\n";
    settings << "workers = " << workers << "\n";
    settings << "pins = " << with_pins << "\n";
    int index = 0;
    for (double slew : slews)
        for (double load : loads) {
            shares[index % workers].push_back({index, {slew, load}});
            settings << "point" << index << " = " << exact_number(slew) << " " << exact_number(load) << " "
                     << index % workers << "\n";
            ++index;
        }
    settings << "points = " << index << "\n";

    // each run folder takes the kit's initialisation beside its models, as the kit asks, which is what
    // signoff's own runs read too
    std::string spinit = read_text((std::filesystem::path(named["--models"]).parent_path() / "spinit").string());
    std::filesystem::create_directories(folder);
    PadTiming timing;
    for (int worker = 0; worker < workers; ++worker) {
        if (shares[worker].empty()) continue;
        std::string runs = pad_out_runs(shares[worker], ports, corner, timing);
        std::filesystem::create_directories(folder + "/worker" + std::to_string(worker));
        write_file(folder + "/worker" + std::to_string(worker) + "/deck.sp",
                   fill_pad_out_deck(out_template, ports, corner, netlist, order, runs));
        write_file(folder + "/worker" + std::to_string(worker) + "/.spiceinit", spinit);
    }
    if (with_pins == "yes") {
        std::filesystem::create_directories(folder + "/pins");
        write_file(folder + "/pins/deck.sp", fill_pad_pins_deck(pins_template, ports, corner, netlist, order));
        write_file(folder + "/pins/.spiceinit", spinit);
    }
    write_file(folder + "/settings.txt", settings.str());
    print("points", index);
    return 0;
}

int run_pad_measures(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, {"--dir", "--ports", "--kit", "--models", "--section"},
                                  {"--dir", "--ports", "--kit", "--models", "--section"});
    std::string folder = named["--dir"];
    std::string path = folder + "/settings.txt";
    Named settings = read_settings(path);
    std::string cell = setting(settings, path, "cell");
    PadPorts ports = read_pad_ports(named["--ports"], cell);
    PadCorner corner = pad_corner(named["--kit"], named["--models"], named["--section"]);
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
    if (setting(settings, path, "pins") == "yes") {
        LogSummary pins_log = read_log(folder + "/pins/deck.log");
        dc_messages += pins_log.dc_messages;
        std::ostringstream pins;
        pins << "pin,rise_capacitance_f,fall_capacitance_f\n";
        for (const auto& pin : read_pad_pins(pins_log, ports, corner)) {
            pins << pin.pin << "," << exact_number(pin.rise) << "," << exact_number(pin.fall) << "\n";
            print("capacitance_" + pin.pin + "_f", 0.5 * (pin.rise + pin.fall));
        }
        write_file(folder + "/pins.csv", pins.str());
    }
    write_file(folder + "/arc.csv", arc.str());
    print("points", points);
    print("dc_messages", dc_messages);
    return 0;
}

}

namespace elspread::cli {

int run_pad_deviation(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, {"--prepared", "--kit"}, {"--prepared", "--kit"});
    std::vector<PadArcPoint> prepared = read_arc_table(named["--prepared"] + "/arc.csv");
    std::vector<PadArcPoint> kit = read_arc_table(named["--kit"] + "/arc.csv");
    if (prepared.size() != 1 || kit.size() != 1 || prepared[0].point.slew != kit[0].point.slew ||
        prepared[0].point.load != kit[0].point.load)
        throw InputError("the deviation compares one point, the same in both runs");
    const PadArcPoint& ours = prepared[0];
    const PadArcPoint& theirs = kit[0];
    std::vector<std::pair<std::string, std::pair<double, double>>> figures = {
        {"cell_rise", {ours.cell_rise, theirs.cell_rise}},
        {"rise_transition", {ours.rise_transition, theirs.rise_transition}},
        {"cell_fall", {ours.cell_fall, theirs.cell_fall}},
        {"fall_transition", {ours.fall_transition, theirs.fall_transition}}};
    double worst = 0.0;
    for (const auto& [name, pair] : figures) {
        double difference = (pair.first - pair.second) / pair.second;
        print(name + "_prepared_ns", pair.first * 1e9);
        print(name + "_kit_ns", pair.second * 1e9);
        print(name + "_rel_diff", difference);
        worst = std::max(worst, std::abs(difference));
    }
    print("rel_diff_max", worst);
    return 0;
}

}
