#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/line.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/pad_arcs.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"
#include "elspread/timing/liberty_writer.hpp"
#include "elspread/timing/median.hpp"
#include "elspread/timing/pad.hpp"
#include "elspread/timing/sta_log.hpp"
#include "elspread/timing/table.hpp"

#include <algorithm>
#include <filesystem>
#include <fnmatch.h>
#include <map>
#include <sstream>

namespace elspread::cli {

namespace {

std::vector<PadArcKind> arc_list_of(const std::string& text)
{
    std::vector<PadArcKind> kinds;
    for (const auto& item : split_list(text)) {
        PadArcKind kind = pad_arc_type(item).kind;
        if (std::find(kinds.begin(), kinds.end(), kind) != kinds.end()) throw InputError("the arcs name " + item + " twice");
        kinds.push_back(kind);
    }
    if (kinds.empty()) throw InputError("a list of arcs is empty");
    return kinds;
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
    check_corner_supplies(bench.ports, bench.corner);
    bench.netlist = std::filesystem::absolute(named["--netlist"]).string();
    bench.spinit = model_spinit(named["--models"]);
    return bench;
}

// Prints each figure in ns beside its reference and their relative difference, each name after the
// prefix, and returns the largest difference in size.
struct Compared {
    const char* name;
    double value;
    double reference;
};

double print_compared(const std::vector<Compared>& figures, const std::string& prefix, const std::string& value_label,
                      const std::string& reference_label, const std::string& difference_label)
{
    double worst = 0.0;
    for (const Compared& figure : figures) {
        double difference = (figure.value - figure.reference) / figure.reference;
        print(prefix + figure.name + "_" + value_label + "_ns", figure.value * 1e9);
        print(prefix + figure.name + "_" + reference_label + "_ns", figure.reference * 1e9);
        print(prefix + figure.name + "_" + difference_label, difference);
        worst = std::max(worst, std::abs(difference));
    }
    return worst;
}

std::vector<Compared> arc_figures(const PadArcType& type, double cell_rise, double rise_transition, double cell_fall,
                                  double fall_transition, double reference_rise, double reference_rise_transition,
                                  double reference_fall, double reference_fall_transition)
{
    if (!type.transitions) return {{"cell_rise", cell_rise, reference_rise}, {"cell_fall", cell_fall, reference_fall}};
    return {{"cell_rise", cell_rise, reference_rise},
            {"rise_transition", rise_transition, reference_rise_transition},
            {"cell_fall", cell_fall, reference_fall},
            {"fall_transition", fall_transition, reference_fall_transition}};
}

std::size_t grid_index(const std::vector<double>& axis, double value, const std::string& what)
{
    for (std::size_t k = 0; k < axis.size(); ++k)
        if (std::abs(axis[k] - value) <= 1e-9 * value) return k;
    throw InputError(what + " " + exact_number(value) + " is no grid point of the characterisation");
}

bool kit_has_cell(const Liberty& kit, const std::string& name)
{
    for (const LibertyGroup* cell : kit.library.children("cell"))
        if (cell->name() == name) return true;
    return false;
}

// The pad as measured: its pins as the kit Liberty gives them, or as it gives those of the cell that
// --pins-from names for a pad the kit has no Liberty of, the capacitances of pins.csv, and the run's arcs.
PadCell measured_cell(Named& named, const Liberty& kit)
{
    bool borrowed = named.count("--pins-from");
    if (borrowed != static_cast<bool>(named.count("--area"))) throw InputError("--pins-from and --area go together");
    if (borrowed == kit_has_cell(kit, named["--cell"]))
        throw InputError(borrowed ? "--pins-from is for a pad that " + kit.file + " has no cell of, and it has " + named["--cell"]
                                  : kit.file + " has no cell " + named["--cell"] + ", so --pins-from and --area must name a pad whose pins it takes and the area");
    PadCell cell = kit_pad_cell(kit, named["--cell"], borrowed ? named["--pins-from"] : "");
    cell.name = named["--cell"];
    if (borrowed) {
        double area = 0.0;
        if (!parse_spice_number(named["--area"], area) || !(area > 0.0))
            throw InputError("--area takes a positive number, not '" + named["--area"] + "'");
        cell.area = area;
    }
    read_pin_capacitances(named["--measures"] + "/pins.csv", cell);
    return cell;
}

std::vector<PadArcKind> measured_arcs(const std::string& folder)
{
    std::string path = folder + "/settings.txt";
    return arc_list_of(setting(read_named_settings(path), path, "arcs"));
}

}

namespace {

std::string arc_names(const std::vector<PadArcKind>& kinds)
{
    std::string text;
    for (PadArcKind kind : kinds) text += (text.empty() ? "" : ",") + std::string(pad_arc_type(kind).name);
    return text;
}

}

int run_pad_decks(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slews",
                                   "--loads", "--workers", "--dir", "--template", "--pins-template", "--pins", "--arcs",
                                   "--input-slews", "--input-loads"},
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--workers", "--dir"});
    std::string cell = named["--cell"];
    std::vector<PadArcKind> kinds = arc_list_of(named.count("--arcs") ? named["--arcs"] : "output");
    bool with_input = std::find(kinds.begin(), kinds.end(), PadArcKind::input) != kinds.end();
    if (with_input != (named.count("--input-slews") && named.count("--input-loads")))
        throw InputError("--input-slews and --input-loads go with the input arc, and only with it");
    bool with_pad = std::any_of(kinds.begin(), kinds.end(), [](PadArcKind kind) { return kind != PadArcKind::input; });
    if (with_pad != (named.count("--slews") && named.count("--loads")))
        throw InputError("--slews and --loads go with the arcs to PAD, and only with them");
    PadPorts ports = read_pad_ports(named["--ports"], cell);
    std::vector<std::string> order = subcircuit_ports(named["--netlist"], cell);
    PadCorner corner = read_pad_corner(named["--kit"], named["--models"], named["--section"]);
    check_corner_supplies(ports, corner);
    int workers = whole("--workers", named["--workers"], 1);
    std::string arcs_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_arcs.sp");
    std::string pins_template = read_text(named.count("--pins-template") ? named["--pins-template"] : "decks/pad_pins.sp");
    std::string netlist = std::filesystem::absolute(named["--netlist"]).string();
    std::string folder = named["--dir"];
    std::string with_pins = named.count("--pins") ? named["--pins"] : "yes";
    if (with_pins != "yes" && with_pins != "no") throw InputError("--pins takes yes or no, not '" + with_pins + "'");

    // Every arc's points, each dealt to the worker with the least work so far, the costliest first. A run's
    // time grows with the load on PAD, so a point's cost is taken as one run plus one for every 2 pF.
    struct Job {
        PadArcKind kind;
        int index;
        PadPoint point;
        double cost;
    };
    std::vector<Job> jobs;
    std::ostringstream settings;
    settings << "cell = " << cell << "\n";
    settings << "corner = " << corner.name << "\n";
    PadLevels levels = pad_levels(ports, corner);
    settings << "pad_high = " << exact_number(levels.pad_high) << "\n";
    settings << "input_high = " << exact_number(levels.input_high) << "\n";
    settings << "in_high = " << exact_number(levels.in_high) << "\n";
    settings << "workers = " << workers << "\n";
    settings << "pins = " << with_pins << "\n";
    settings << "arcs = " << arc_names(kinds) << "\n";
    for (PadArcKind kind : kinds) {
        bool input = kind == PadArcKind::input;
        std::vector<double> slews = positive_list(input ? "--input-slews" : "--slews", named[input ? "--input-slews" : "--slews"]);
        std::vector<double> loads = positive_list(input ? "--input-loads" : "--loads", named[input ? "--input-loads" : "--loads"]);
        int index = 0;
        for (double slew : slews)
            for (double load : loads) {
                double cost = 1.0 + (input ? 0.0 : load / 2e-12);
                jobs.push_back({kind, index++, {slew, load}, cost});
            }
    }
    std::vector<double> costs;
    for (const Job& job : jobs) costs.push_back(job.cost);
    std::vector<int> worker_of = deal_by_cost(costs, workers);
    std::vector<std::map<PadArcKind, std::vector<std::pair<int, PadPoint>>>> shares(workers);
    std::map<PadArcKind, int> counts;
    for (std::size_t k = 0; k < jobs.size(); ++k) {
        const Job& job = jobs[k];
        shares[worker_of[k]][job.kind].push_back({job.index, job.point});
        settings << pad_arc_type(job.kind).name << "_point" << job.index << " = " << exact_number(job.point.slew) << " "
                 << exact_number(job.point.load) << " " << worker_of[k] << "\n";
        ++counts[job.kind];
    }
    for (PadArcKind kind : kinds) settings << pad_arc_type(kind).name << "_points = " << counts[kind] << "\n";
    int dealt = static_cast<int>(jobs.size());

    std::string spinit = model_spinit(named["--models"]);
    std::filesystem::create_directories(folder);
    PadTiming timing;
    for (int worker = 0; worker < workers; ++worker) {
        if (shares[worker].empty()) continue;
        std::string runs;
        for (PadArcKind kind : kinds)
            if (shares[worker].count(kind)) runs += pad_arc_runs(kind, shares[worker][kind], ports, corner, timing);
        std::string worker_folder = folder + "/worker" + std::to_string(worker);
        std::filesystem::create_directories(worker_folder);
        write_file(worker_folder + "/deck.sp", fill_pad_arcs_deck(arcs_template, ports, corner, netlist, order, runs));
        write_file(worker_folder + "/.spiceinit", spinit);
    }
    if (with_pins == "yes") {
        std::filesystem::create_directories(folder + "/pins");
        write_file(folder + "/pins/deck.sp", fill_pad_pins_deck(pins_template, ports, corner, netlist, order));
        write_file(folder + "/pins/.spiceinit", spinit);
    }
    write_file(folder + "/settings.txt", settings.str());
    print("points", dealt);
    return 0;
}

namespace {

std::vector<PadArcPoint> read_arc_points(const std::string& folder, PadArcKind kind, const PadLevels& levels,
                                         std::map<int, LogSummary>& logs, int& dc_messages)
{
    std::string path = folder + "/settings.txt";
    Named settings = read_named_settings(path);
    std::string name = pad_arc_type(kind).name;
    int points = static_cast<int>(setting_number(settings, path, name + "_points"));
    std::vector<PadArcPoint> measured;
    for (int index = 0; index < points; ++index) {
        std::istringstream words(setting(settings, path, name + "_point" + std::to_string(index)));
        PadPoint point;
        int worker = -1;
        if (!(words >> point.slew >> point.load >> worker) || worker < 0)
            throw InputError(path + ":0: " + name + "_point" + std::to_string(index) + " is garbled");
        if (!logs.count(worker)) {
            logs[worker] = read_log(folder + "/worker" + std::to_string(worker) + "/deck.log");
            dc_messages += logs[worker].dc_messages;
        }
        measured.push_back(read_pad_arc_point(logs[worker], kind, index, point, levels));
    }
    return measured;
}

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
    PadLevels levels = pad_levels(ports, corner);

    std::map<int, LogSummary> logs;
    int dc_messages = 0;
    int points = 0;
    for (PadArcKind kind : arc_list_of(setting(settings, path, "arcs"))) {
        const PadArcType& type = pad_arc_type(kind);
        std::ostringstream table;
        table << arc_measures_header(type) << "\n";
        for (const PadArcPoint& measured : read_arc_points(folder, kind, levels, logs, dc_messages)) {
            table << exact_number(measured.point.slew) << "," << exact_number(measured.point.load) << ","
                  << exact_number(measured.cell_rise) << ",";
            if (type.transitions) table << exact_number(measured.rise_transition) << ",";
            table << exact_number(measured.cell_fall);
            if (type.transitions) table << "," << exact_number(measured.fall_transition);
            table << "\n";
            ++points;
        }
        write_file(folder + "/" + type.name + ".csv", table.str());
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
    print("points", points);
    print("dc_messages", dc_messages);
    return 0;
}

}

namespace elspread::cli {

int run_pad_deviation(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--prepared", "--kit", "--names", "--prefix"}, {"--prepared", "--kit"});
    std::vector<std::string> names = split_list(named.count("--names") ? named["--names"] : "prepared,kit");
    if (names.size() != 2) throw InputError("--names takes two names, the prepared run's and the other's");
    std::string prefix = named.count("--prefix") ? named["--prefix"] : "";
    auto only_point = [](const std::string& folder) {
        std::string path = folder + "/settings.txt";
        Named settings = read_named_settings(path);
        if (setting(settings, path, "arcs") != "output" || setting(settings, path, "output_points") != "1")
            throw InputError(path + ":0: the deviation compares one point of the output arc a run");
        std::map<int, LogSummary> logs;
        int dc_messages = 0;
        PadLevels levels;
        levels.pad_high = setting_number(settings, path, "pad_high");
        levels.input_high = setting_number(settings, path, "input_high");
        levels.in_high = setting_number(settings, path, "in_high");
        return read_arc_points(folder, PadArcKind::output, levels, logs, dc_messages).at(0);
    };
    PadArcPoint ours = only_point(named["--prepared"]);
    PadArcPoint theirs = only_point(named["--kit"]);
    if (ours.point.slew != theirs.point.slew || ours.point.load != theirs.point.load)
        throw InputError("the deviation compares the same point in both runs");
    double worst = print_compared({{"cell_rise", ours.cell_rise, theirs.cell_rise},
                                   {"rise_transition", ours.rise_transition, theirs.rise_transition},
                                   {"cell_fall", ours.cell_fall, theirs.cell_fall},
                                   {"fall_transition", ours.fall_transition, theirs.fall_transition}},
                                  prefix, names[0], names[1], "rel_diff");
    print(prefix + "rel_diff_max", worst);
    print(prefix + "delay_rel_diff_max", std::max(std::abs(ours.cell_rise / theirs.cell_rise - 1.0),
                                                  std::abs(ours.cell_fall / theirs.cell_fall - 1.0)));
    return 0;
}

int run_pad_readback(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--measures", "--arcs", "--logs", "--slew", "--load", "--input-slew", "--input-load"},
                                  {"--measures", "--arcs", "--logs", "--slew", "--load"});
    std::vector<std::string> measures = split_list(named["--measures"]);
    std::vector<std::string> logs = split_list(named["--logs"]);
    if (measures.empty() || measures.size() != logs.size())
        throw InputError("--measures and --logs take one folder each for every pad");
    double worst = 0.0;
    for (std::size_t pad = 0; pad < measures.size(); ++pad) {
        // each pad's figures go under the name of its measures folder
        std::string prefix = std::filesystem::path(measures[pad]).filename().string() + "_";
        for (PadArcKind kind : arc_list_of(named["--arcs"])) {
            const PadArcType& type = pad_arc_type(kind);
            bool input = kind == PadArcKind::input;
            if (input && !(named.count("--input-slew") && named.count("--input-load")))
                throw InputError("the input arc is read back at --input-slew and --input-load");
            PadArc arc = read_arc_measures(measures[pad] + "/" + type.name + ".csv", type);
            double slew = positive_list("--slew", named[input ? "--input-slew" : "--slew"]).at(0);
            double load = positive_list("--load", named[input ? "--input-load" : "--load"]).at(0);
            std::size_t row = grid_index(arc.slews, slew, "slew");
            std::size_t column = grid_index(arc.loads, load, "load");
            StaArc read = read_sta_dcalc(logs[pad] + "/sta_" + type.name + ".log", type, slew);
            auto measured = [&](const Eigen::MatrixXd& table) { return table.size() ? table(row, column) : 0.0; };
            double arc_worst = print_compared(arc_figures(type, read.rise_delay, read.rise_slew, read.fall_delay, read.fall_slew,
                                                          arc.cell_rise(row, column), measured(arc.rise_transition),
                                                          arc.cell_fall(row, column), measured(arc.fall_transition)),
                                              prefix + type.name + "_", "sta", "measured", "rel_err");
            print(prefix + type.name + "_rel_err_max", arc_worst);
            worst = std::max(worst, arc_worst);
        }
    }
    print("rel_err_max", worst);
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
    Named named = named_arguments(argc, argv, 2, {"--dir", "--pins"}, {"--dir", "--pins"});
    std::string path = named["--dir"] + "/settings.txt";
    Named settings = read_named_settings(path);
    PadHighImpedance read = read_pad_high_impedance(read_log(named["--dir"] + "/deck.log"),
                                                    setting_number(settings, path, "pad_high"));
    // the share of the swing by which PAD misses the rail it is pulled to
    double miss = std::max(read.low_share, 1.0 - read.high_share);
    print("low_share", read.low_share);
    print("high_share", read.high_share);
    print("rail_miss_max", miss);
    print("pad_capacitance_f", read.capacitance);

    // the second measure of PAD's capacitance: charge over swing in the pins deck
    PadCell cell;
    cell.inputs = {PadPin{data_pin_name, "", "", 0.0, 0.0}, PadPin{enable_pin_name, "", "", 0.0, 0.0}};
    cell.pad.name = pad_pin_name;
    read_pin_capacitances(named["--pins"] + "/pins.csv", cell);
    double charged = cell.pad.capacitance();
    print("pad_capacitance_charge_f", charged);
    print("pad_capacitance_rel_diff", std::abs(read.capacitance - charged) / charged);
    return 0;
}

// The kit median's bound for a pad characterised from its extracted layout and from its plain netlist,
// from the architecture's table of gates under Timing.
constexpr double extracted_median_bound = 0.10;
constexpr double plain_median_bound = 0.25;

int run_pad_liberty(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--kit", "--cell", "--measures", "-o", "--pins-from", "--area"},
                                  {"--kit", "--cell", "--measures", "-o"});
    Liberty kit = read_liberty_file(named["--kit"]);
    LibertyHeader header = read_header(kit);
    PadCell cell = measured_cell(named, kit);
    for (PadArcKind kind : measured_arcs(named["--measures"])) {
        const PadArcType& type = pad_arc_type(kind);
        cell.arcs[kind] = read_arc_measures(named["--measures"] + "/" + type.name + ".csv", type);
        print(std::string("pad_liberty.") + type.name + "_slews", static_cast<double>(cell.arcs[kind].slews.size()));
        print(std::string("pad_liberty.") + type.name + "_loads", static_cast<double>(cell.arcs[kind].loads.size()));
    }
    std::string library_name = std::filesystem::path(named["-o"]).stem().string();
    write_file(named["-o"], write_pad_liberty(header, library_name, cell));
    print("pad_liberty.library", library_name);
    print("pad_liberty.corner", header.name);
    print("pad_liberty.pad_rise_capacitance_f", cell.pad.rise_capacitance);
    print("pad_liberty.pad_fall_capacitance_f", cell.pad.fall_capacitance);
    print("written", named["-o"]);
    return 0;
}

int run_pad_median(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--kit", "--ours", "--cell", "--arc", "--when", "--csv"},
                                  {"--kit", "--ours", "--cell", "--arc", "--when"});
    Liberty kit = read_liberty_file(named["--kit"]);
    Liberty ours = read_liberty_file(named["--ours"]);
    const PadArcType& type = pad_arc_type(named["--arc"]);
    std::vector<TableComparison> comparisons = compare_with_kit(ours, kit, named["--cell"], type, named["--when"]);
    std::vector<double> all_ours;
    std::vector<double> all_kit;
    for (const TableComparison& comparison : comparisons) {
        all_ours.insert(all_ours.end(), comparison.ours.begin(), comparison.ours.end());
        all_kit.insert(all_kit.end(), comparison.kit.begin(), comparison.kit.end());
    }
    print("median_rel_err", median_relative_error(all_ours, all_kit));
    for (const TableComparison& comparison : comparisons)
        print(comparison.kind + "_median_rel_err", median_relative_error(comparison.ours, comparison.kit));
    print("entries", static_cast<double>(all_ours.size()));
    print("mean_signed_rel_err", mean_signed_relative_error(all_ours, all_kit));

    // every compared entry, for the histograms of the arc class
    if (named.count("--csv")) {
        std::string corner = read_header(kit).name;
        std::ostringstream table;
        table << "cell,corner,arc_class,related_pin,pin,timing_type,table,slew_ns,load_pf,ours_ns,kit_ns,rel_err\n";
        for (const TableComparison& comparison : comparisons)
            for (std::size_t k = 0; k < comparison.ours.size(); ++k)
                table << named["--cell"] << "," << corner << "," << type.arc_class << "," << type.related_pin << ","
                      << type.pin << "," << type.timing_type << "," << comparison.kind << ","
                      << exact_number(comparison.slews[k] * 1e9) << "," << exact_number(comparison.loads[k] * 1e12) << ","
                      << exact_number(comparison.ours[k] * 1e9) << "," << exact_number(comparison.kit[k] * 1e9) << ","
                      << exact_number(comparison.ours[k] / comparison.kit[k] - 1.0) << "\n";
        write_file(named["--csv"], table.str());
    }
    return 0;
}

// The key of an arc's pending row: the cell, the corner, the related pin and the pin, and the timing
// type of a three-state arc.
std::string arc_key(const std::string& cell, const std::string& corner, const PadArcType& type)
{
    std::string key = "release2:arc:" + cell + "/" + corner + "/" + type.related_pin + "/" + type.pin;
    if (std::string(type.timing_type) != "combinational") key += "/" + std::string(type.timing_type);
    return key;
}

// The reasons of every row whose key matches the given one, with * in a row's key standing for any text,
// as in signoff's keys.
std::vector<std::string> pending_reasons(const std::string& pending, const std::string& key)
{
    std::vector<std::string> reasons;
    std::istringstream rows(pending);
    for (std::string row; std::getline(rows, row);) {
        std::istringstream words(row);
        std::string row_key;
        if (!(words >> row_key) || fnmatch(row_key.c_str(), key.c_str(), 0) != 0) continue;
        std::string reason;
        std::getline(words >> std::ws, reason);
        if (reason.empty()) throw InputError("the pending row " + row_key + " gives no reason");
        reasons.push_back(reason);
    }
    return reasons;
}

// Writes the timing view and the signoff view of a pad from one set of measures. An arc that a row of the
// pending list names with a reason of the project's own stays out of both, and one that only rows starting
// with 'tool:' name stays out of the signoff view only. An arc that misses its kit median must have a row
// of the first kind.
int run_pad_release(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--kit", "--cell", "--measures", "--pending", "--timing", "--signoff", "--pins-from", "--area"},
                                  {"--kit", "--cell", "--measures", "--pending", "--timing", "--signoff"});
    Liberty kit = read_liberty_file(named["--kit"]);
    LibertyHeader header = read_header(kit);
    PadCell timing = measured_cell(named, kit);
    PadCell signoff = timing;
    bool judged = kit_has_cell(kit, named["--cell"]);
    std::string netlist_file = named["--measures"] + "/netlist.txt";
    std::string kind = setting(read_named_settings(netlist_file), netlist_file, "kind");
    if (kind != "extracted" && kind != "plain") throw InputError(netlist_file + ":0: kind is extracted or plain, not '" + kind + "'");
    double bound = kind == "extracted" ? extracted_median_bound : plain_median_bound;
    std::string pending = read_text(named["--pending"]);
    for (PadArcKind arc : measured_arcs(named["--measures"])) {
        const PadArcType& type = pad_arc_type(arc);
        std::string label = std::string("arc_") + type.name;
        std::string key = arc_key(named["--cell"], header.name, type);
        std::string median_text = "the kit has no tables of the cell";
        bool misses = false;
        if (judged) {
            std::string median_file = named["--measures"] + "/median_" + type.name + ".txt";
            double median = setting_number(read_named_settings(median_file), median_file, "median_rel_err");
            misses = median > bound;
            median_text = "kit median " + format_number(median) + (misses ? " over " : " within ") + format_number(bound);
        }
        bool own = false, tool = false;
        for (const std::string& reason : pending_reasons(pending, key)) (reason.rfind("tool:", 0) == 0 ? tool : own) = true;
        if (misses && !own)
            throw InputError("the " + std::string(type.name) + " arc misses the " + median_text + ", and " + named["--pending"] +
                             " has no row " + key + " of the project's own");
        if (own) {
            print(label, "left out of both views, named by " + named["--pending"] + ", " + median_text);
            continue;
        }
        timing.arcs[arc] = read_arc_measures(named["--measures"] + "/" + type.name + ".csv", type);
        if (tool) {
            print(label, "timing view only, a tool row of " + named["--pending"] + ", " + median_text);
            continue;
        }
        signoff.arcs[arc] = timing.arcs[arc];
        print(label, "both views, " + median_text);
    }

    // both views under one library name, so that either reads as the other's stand-in
    std::string library_name = std::filesystem::path(named["--signoff"]).stem().string();
    if (std::filesystem::path(named["--timing"]).stem().string() != library_name)
        throw InputError("--timing and --signoff must have one file name, as both views are one library");
    for (const std::string& option : {"--timing", "--signoff"})
        std::filesystem::create_directories(std::filesystem::path(named[option]).parent_path());
    write_file(named["--timing"], write_pad_liberty(header, library_name, timing));
    write_file(named["--signoff"], write_pad_liberty(header, library_name, signoff));
    print("timing", named["--timing"]);
    print("signoff", named["--signoff"]);
    return 0;
}

int run_pad_view_arcs(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--liberty", "--cell"}, {"--liberty", "--cell"});
    Liberty view = read_liberty_file(named["--liberty"]);
    for (const PadArcType& type : pad_arc_types())
        print(type.name, holds_timing_arc(view, {named["--cell"], type.pin, type.related_pin, type.timing_type, "", type.transitions})
                             ? "held"
                             : "absent");
    return 0;
}

int run_pad_second(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slew", "--load",
                                   "--in-load", "--dir", "--template"},
                                  {"--cell", "--netlist", "--ports", "--kit", "--models", "--section", "--slew", "--load",
                                   "--in-load", "--dir"});
    PadBench bench = pad_bench(named);
    PadPoint point{positive_list("--slew", named["--slew"]).at(0), positive_list("--load", named["--load"]).at(0)};
    double in_load = positive_list("--in-load", named["--in-load"]).at(0);
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_second.sp");
    PadLevels levels = pad_levels(bench.ports, bench.corner);
    std::filesystem::create_directories(named["--dir"]);
    write_file(named["--dir"] + "/deck.sp",
               fill_pad_second_deck(deck_template, bench.ports, bench.corner, bench.netlist, bench.order, point, in_load));
    write_file(named["--dir"] + "/.spiceinit", bench.spinit);
    write_file(named["--dir"] + "/settings.txt",
               "slew = " + exact_number(point.slew) + "\nload = " + exact_number(point.load) + "\nin_load = " +
                   exact_number(in_load) + "\npad_high = " + exact_number(levels.pad_high) + "\ninput_high = " +
                   exact_number(levels.input_high) + "\nin_high = " + exact_number(levels.in_high) + "\n");
    return 0;
}

int run_pad_second_check(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2, {"--dir", "--measures"}, {"--dir", "--measures"});
    std::string path = named["--dir"] + "/settings.txt";
    Named settings = read_named_settings(path);
    PadPoint point{setting_number(settings, path, "slew"), setting_number(settings, path, "load")};
    double in_load = setting_number(settings, path, "in_load");
    PadLevels levels;
    levels.pad_high = setting_number(settings, path, "pad_high");
    levels.input_high = setting_number(settings, path, "input_high");
    levels.in_high = setting_number(settings, path, "in_high");
    LogSummary log = read_log(named["--dir"] + "/deck.log");
    std::map<PadArcKind, PadArcPoint> second = read_pad_second(log, point, in_load, levels);
    double worst = 0.0;
    for (const auto& [kind, measured] : second) {
        const PadArcType& type = pad_arc_type(kind);
        PadArc arc = read_arc_measures(named["--measures"] + "/" + type.name + ".csv", type);
        std::size_t row = grid_index(arc.slews, measured.point.slew, "slew");
        std::size_t column = grid_index(arc.loads, measured.point.load, "load");
        std::vector<Compared> figures = {{"cell_rise", measured.cell_rise, arc.cell_rise(row, column)}};
        if (type.transitions) figures.push_back({"rise_transition", measured.rise_transition, arc.rise_transition(row, column)});
        worst = std::max(worst, print_compared(figures, std::string(type.name) + "_", "second", "characterised", "rel_diff"));
    }
    print("rel_diff_max", worst);

    // OE_N's capacitance against the pins deck's charge over swing
    PadCell cell;
    cell.inputs = {PadPin{data_pin_name, "", "", 0.0, 0.0}, PadPin{enable_pin_name, "", "", 0.0, 0.0}};
    cell.pad.name = pad_pin_name;
    read_pin_capacitances(named["--measures"] + "/pins.csv", cell);
    double second_capacitance = read_second_oe_n_capacitance(log, levels);
    double charged = cell.inputs[1].fall_capacitance;
    print("oe_n_capacitance_second_f", second_capacitance);
    print("oe_n_capacitance_charge_f", charged);
    print("oe_n_capacitance_rel_diff", std::abs(second_capacitance - charged) / charged);
    return 0;
}

}
