#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"
#include "elspread/timing/liberty_writer.hpp"
#include "elspread/timing/pad.hpp"
#include "elspread/timing/sta_log.hpp"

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

// the pad, its netlist and the corner as the PAD options give them, for the commands that write one deck
struct PadBench {
    PadPorts ports;
    std::vector<std::string> order;
    PadCorner corner;
    std::string netlist;
    std::string spinit;
};

PadBench pad_bench(Named& named)
{
    PadBench bench;
    bench.ports = read_pad_ports(named["--ports"], named["--cell"]);
    bench.order = subcircuit_ports(named["--netlist"], named["--cell"]);
    bench.corner = read_pad_corner(named["--kit"], named["--models"], named["--section"]);
    bench.netlist = std::filesystem::absolute(named["--netlist"]).string();
    bench.spinit = model_spinit(named["--models"]);
    return bench;
}

// Prints each figure in ns beside its reference and their relative difference, and then the largest
// difference in size.
struct Compared {
    const char* name;
    double value;
    double reference;
};

void print_compared(const std::vector<Compared>& figures, const std::string& value_label,
                    const std::string& reference_label, const std::string& difference_label)
{
    double worst = 0.0;
    for (const Compared& figure : figures) {
        double difference = (figure.value - figure.reference) / figure.reference;
        print(std::string(figure.name) + "_" + value_label + "_ns", figure.value * 1e9);
        print(std::string(figure.name) + "_" + reference_label + "_ns", figure.reference * 1e9);
        print(std::string(figure.name) + "_" + difference_label, difference);
        worst = std::max(worst, std::abs(difference));
    }
    print(difference_label + "_max", worst);
}

std::size_t grid_index(const std::vector<double>& axis, double value, const std::string& what)
{
    for (std::size_t k = 0; k < axis.size(); ++k)
        if (std::abs(axis[k] - value) <= 1e-9 * value) return k;
    throw InputError(what + " " + exact_number(value) + " is no grid point of the characterisation");
}

}

int run_pad_decks(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slews",
                                   "--loads", "--workers", "--dir", "--template", "--pins-template", "--pins"},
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

    std::string spinit = model_spinit(named["--models"]);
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
    Named named = named_arguments(argc, argv, 2, {"--prepared", "--kit"}, {"--prepared", "--kit"});
    auto only_point = [](const std::string& folder) {
        std::string path = folder + "/settings.txt";
        Named settings = read_named_settings(path);
        if (setting(settings, path, "points") != "1") throw InputError(path + ":0: the deviation compares one point a run");
        std::istringstream words(setting(settings, path, "point0"));
        PadPoint point;
        if (!(words >> point.slew >> point.load)) throw InputError(path + ":0: point0 is garbled");
        LogSummary log = read_log(folder + "/worker0/deck.log");
        return read_pad_point(log, 0, point, setting_number(settings, path, "pad_high"));
    };
    PadArcPoint ours = only_point(named["--prepared"]);
    PadArcPoint theirs = only_point(named["--kit"]);
    if (ours.point.slew != theirs.point.slew || ours.point.load != theirs.point.load)
        throw InputError("the deviation compares the same point in both runs");
    print_compared({{"cell_rise", ours.cell_rise, theirs.cell_rise},
                    {"rise_transition", ours.rise_transition, theirs.rise_transition},
                    {"cell_fall", ours.cell_fall, theirs.cell_fall},
                    {"fall_transition", ours.fall_transition, theirs.fall_transition}},
                   "prepared", "kit", "rel_diff");
    return 0;
}

int run_pad_readback(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--measures", "--log", "--slew", "--load"},
                                  {"--measures", "--log", "--slew", "--load"});
    PadArc arc = read_arc_measures(named["--measures"] + "/arc.csv");
    double slew = positive_list("--slew", named["--slew"]).at(0);
    double load = positive_list("--load", named["--load"]).at(0);
    std::size_t row = grid_index(arc.slews, slew, "slew");
    std::size_t column = grid_index(arc.loads, load, "load");
    StaArc read = read_sta_dcalc(named["--log"]);
    print_compared({{"cell_rise", read.rise_delay, arc.cell_rise(row, column)},
                    {"rise_transition", read.rise_slew, arc.rise_transition(row, column)},
                    {"cell_fall", read.fall_delay, arc.cell_fall(row, column)},
                    {"fall_transition", read.fall_slew, arc.fall_transition(row, column)}},
                   "sta", "measured", "rel_err");
    return 0;
}

int run_pad_high_impedance(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--dir", "--template"},
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--dir"});
    PadBench bench = pad_bench(named);
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_high_impedance.sp");
    std::filesystem::create_directories(named["--dir"]);
    write_file(named["--dir"] + "/deck.sp",
               fill_pad_high_impedance_deck(deck_template, bench.ports, bench.corner, bench.netlist, bench.order));
    write_file(named["--dir"] + "/.spiceinit", bench.spinit);
    write_file(named["--dir"] + "/settings.txt", "cell = " + named["--cell"] + "\npad_high = " +
                                                     exact_number(pin_high(bench.ports, bench.corner, "PAD")) + "\n");
    return 0;
}

int run_pad_high_impedance_check(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--dir", "--pins", "--kit"}, {"--dir", "--pins", "--kit"});
    std::string path = named["--dir"] + "/settings.txt";
    Named settings = read_named_settings(path);
    PadCell cell = kit_pad_cell(read_liberty_file(named["--kit"]), setting(settings, path, "cell"));
    PadHighImpedance read = read_pad_high_impedance(read_log(named["--dir"] + "/deck.log"),
                                                    setting_number(settings, path, "pad_high"));
    // the share of the swing by which PAD misses the rail it is pulled to
    double miss = std::max(read.low_share, 1.0 - read.high_share);
    print("low_share", read.low_share);
    print("high_share", read.high_share);
    print("rail_miss_max", miss);
    print("pad_capacitance_f", read.capacitance);

    // the second measure of PAD's capacitance: charge over swing in the pins deck
    read_pin_capacitances(named["--pins"] + "/pins.csv", cell);
    double charged = cell.pad.capacitance();
    print("pad_capacitance_charge_f", charged);
    print("pad_capacitance_rel_diff", std::abs(read.capacitance - charged) / charged);
    return 0;
}

// The plain netlist's bound on the kit median, from the architecture's table of gates under Timing.
constexpr double kit_median_bound = 0.25;

int run_pad_release(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--kit", "--cell", "--measures", "--median", "--pending", "-o"},
                                  {"--kit", "--cell", "--measures", "--median", "--pending", "-o"});
    Liberty kit = read_liberty_file(named["--kit"]);
    LibertyHeader header = read_header(kit);
    PadCell cell = kit_pad_cell(kit, named["--cell"]);
    read_pin_capacitances(named["--measures"] + "/pins.csv", cell);
    double median = setting_number(read_named_settings(named["--median"]), named["--median"], "median_rel_err");

    // an arc that misses stays out, and the pending list must name it with its figure
    std::string key = "release2:arc:" + named["--cell"] + "/" + header.name + "/OUT/PAD";
    if (median <= kit_median_bound) {
        cell.arc = read_arc_measures(named["--measures"] + "/arc.csv");
        print("arc_OUT_PAD", "written");
    } else {
        std::string pending = read_text(named["--pending"]);
        if (pending.find("\n" + key + " ") == std::string::npos && pending.rfind(key + " ", 0) != 0)
            throw InputError("the OUT to PAD arc misses the kit median at " + exact_number(median) + ", and " +
                             named["--pending"] + " has no row " + key);
        print("arc_OUT_PAD", "left out, kit median " + std::to_string(median) + " over " + std::to_string(kit_median_bound));
    }
    std::string library_name = std::filesystem::path(named["-o"]).stem().string();
    write_file(named["-o"], write_pad_liberty(header, library_name, cell));
    print("written", named["-o"]);
    return 0;
}

int run_pad_second(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slew", "--load", "--dir", "--template"},
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slew", "--load", "--dir"});
    PadBench bench = pad_bench(named);
    PadPoint point{positive_list("--slew", named["--slew"]).at(0), positive_list("--load", named["--load"]).at(0)};
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_second.sp");
    std::filesystem::create_directories(named["--dir"]);
    write_file(named["--dir"] + "/deck.sp",
               fill_pad_second_deck(deck_template, bench.ports, bench.corner, bench.netlist, bench.order, point));
    write_file(named["--dir"] + "/.spiceinit", bench.spinit);
    write_file(named["--dir"] + "/settings.txt", "slew = " + exact_number(point.slew) + "\nload = " + exact_number(point.load) +
                                                     "\npad_high = " + exact_number(pin_high(bench.ports, bench.corner, "PAD")) + "\n");
    return 0;
}

int run_pad_second_check(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--dir", "--measures"}, {"--dir", "--measures"});
    std::string path = named["--dir"] + "/settings.txt";
    Named settings = read_named_settings(path);
    PadPoint point{setting_number(settings, path, "slew"), setting_number(settings, path, "load")};
    PadArcPoint second = read_pad_second(read_log(named["--dir"] + "/deck.log"), point, setting_number(settings, path, "pad_high"));
    PadArc arc = read_arc_measures(named["--measures"] + "/arc.csv");
    std::size_t row = grid_index(arc.slews, point.slew, "slew");
    std::size_t column = grid_index(arc.loads, point.load, "load");
    print_compared({{"cell_rise", second.cell_rise, arc.cell_rise(row, column)},
                    {"rise_transition", second.rise_transition, arc.rise_transition(row, column)}},
                   "second", "characterised", "rel_diff");
    return 0;
}

}
