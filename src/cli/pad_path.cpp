#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/pad_path.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <sstream>

namespace elspread::cli {

namespace {

// The reduced model is SPMOR at the order asked, its points a decade apart from 1/max(tau, T) at 55 ohm
// and 5 pF up to the band of the edge asked, as the transient bench builds it for board_rlc.
constexpr double model_driver_ohm = 55.0;
constexpr double model_load_farad = 5e-12;

long long seed_number(const std::string& text)
{
    double value = 0.0;
    if (!parse_spice_number(text, value) || value < 0 || value != std::floor(value) || value > 9e15)
        throw InputError("--seed takes a whole number from 0, not '" + text + "'");
    return static_cast<long long>(value);
}

int setting_whole(const Named& settings, const std::string& path, const std::string& name, int least)
{
    double value = setting_number(settings, path, name);
    if (value != std::floor(value) || value < least || value > 1e7)
        throw InputError(path + ":0: setting " + name + " is not a whole number from " + std::to_string(least));
    return static_cast<int>(value);
}

std::vector<std::string> path_nets(const Named& settings, const std::string& path)
{
    std::istringstream words(setting(settings, path, "nets"));
    std::vector<std::string> nets;
    for (std::string net; words >> net;) nets.push_back(net);
    if (nets.size() != 2 || nets.front() != "full")
        throw InputError(path + ":0: nets must name the full net and one reduced net");
    return nets;
}

}

int run_pad_path(int argc, char** argv)
{
    if (argc < 3 || std::string(argv[2]).rfind("--", 0) == 0) throw InputError("pad-path needs a line file\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 3,
                                  {"--netlist", "--ports", "--kit", "--models", "--section", "--count", "--seed",
                                   "--workers", "--dir", "--template", "--order", "--edge"},
                                  {"--ports", "--kit", "--models", "--section", "--count", "--seed", "--workers", "--dir",
                                   "--order", "--edge"});
    std::string line_path = argv[2];
    Line line = read_line_file(line_path);
    std::string ports_path = named["--ports"];
    std::string cell = std::filesystem::path(ports_path).stem().string();
    PadPorts ports = read_pad_ports(ports_path, cell);
    std::string netlist_path = named.count("--netlist") ? named["--netlist"] : "build/pads/" + cell + ".spice";
    std::vector<std::string> order = subcircuit_ports(netlist_path, cell);
    PadCorner corner = read_pad_corner(named["--kit"], named["--models"], named["--section"]);
    Options sampling;
    sampling.count = whole("--count", named["--count"], 1);
    sampling.seed = seed_number(named["--seed"]);
    int workers = std::min(whole("--workers", named["--workers"], 1), sampling.count);
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_board.sp");
    std::string netlist = std::filesystem::absolute(netlist_path).string();
    std::string folder = named["--dir"];

    // the full ladder and the reduced model, written before any deck
    AffineSystem system = build_system(line);
    Options model;
    model.driver_ohm = model_driver_ohm;
    model.load_farad = model_load_farad;
    int path_order = whole("--order", named["--order"], 1);
    double model_edge = 0.0;
    if (!parse_spice_number(named["--edge"], model_edge) || !(model_edge > 0.0))
        throw InputError("--edge takes a positive number, not '" + named["--edge"] + "'");
    model.edge = model_edge;
    model.points = decade_points(default_expansion_point(line, model_driver_ohm, model_load_farad).s0, model_edge);
    BuiltModel built = build_model(line, system, model, "spmor", path_order, "spmor.");
    check_model(line, system, built, "spmor.");
    std::filesystem::create_directories(folder);
    write_file(folder + "/full.sp", write_full_ladder(line));
    write_file(folder + "/spmor.sp", write_reduced_model(line, built.model, built.provenance));
    std::vector<TransientNet> nets = {{"full", "../full.sp", full_subcircuit_name(line)},
                                      {"spmor", "../spmor.sp", reduced_subcircuit_name(line)}};

    // samples dealt to the workers in turn
    Samples samples = checked_samples(line, sampling);
    PadPathValues values;
    std::vector<std::string> runs(workers);
    std::vector<Parameters> firsts(workers);
    std::string spinit = model_spinit(named["--models"]);
    std::ostringstream settings;
    settings << "line = " << line_path << "\n";
    settings << "cell = " << cell << "\n";
    settings << "corner = " << corner.name << "\n";
    settings << "pad_high = " << exact_number(pin_high(ports, corner, "PAD")) << "\n";
    settings << "nets = full spmor\n";
    settings << "samples = " << samples.draws.size() << "\n";
    settings << "workers = " << workers << "\n";
    for (size_t k = 0; k < samples.draws.size(); ++k) {
        int index = static_cast<int>(k) + 1;
        int worker = static_cast<int>(k) % workers;
        bool first = runs[worker].empty();
        if (first) firsts[worker] = samples.draws[k];
        runs[worker] += pad_path_sample(line, samples.draws[k], index, nets, ports, corner, values, first);
        settings << "sample" << index << " = " << worker << "\n";
    }
    for (int worker = 0; worker < workers; ++worker) {
        std::string worker_folder = folder + "/worker" + std::to_string(worker);
        std::filesystem::create_directories(worker_folder);
        write_file(worker_folder + "/deck.sp", fill_pad_path_deck(deck_template, line, nets, ports, corner, netlist, order,
                                                                  values, firsts[worker], runs[worker]));
        write_file(worker_folder + "/.spiceinit", spinit);
    }
    write_file(folder + "/settings.txt", settings.str());
    print("workers", workers);
    print("written", folder);
    return 0;
}

int run_pad_path_check(int argc, char** argv)
{
    if (argc != 3) throw InputError("pad-path-check takes one folder\n" + std::string(usage));
    std::string folder = argv[2];
    std::string path = folder + "/settings.txt";
    Named settings = read_named_settings(path);
    std::vector<std::string> nets = path_nets(settings, path);
    double pad_high = setting_number(settings, path, "pad_high");
    int count = setting_whole(settings, path, "samples", 1);
    int workers = setting_whole(settings, path, "workers", 1);

    std::map<int, LogSummary> logs;
    std::map<int, int> shares;
    std::vector<std::pair<int, PathSample>> samples;
    int dc_messages = 0;
    for (int index = 1; index <= count; ++index) {
        int worker = setting_whole(settings, path, "sample" + std::to_string(index), 0);
        if (worker >= workers) throw InputError(path + ":0: sample" + std::to_string(index) + " names no worker of the run");
        if (!logs.count(worker)) {
            logs[worker] = read_log(folder + "/worker" + std::to_string(worker) + "/deck.log");
            dc_messages += logs[worker].dc_messages;
        }
        ++shares[worker];
        samples.push_back({index, read_pad_path_sample(logs[worker], index, nets, pad_high)});
    }
    PathFigures figures = path_figures(samples, nets.back());

    double load = 0.0, simulate = 0.0, longest = 0.0;
    for (const auto& [worker, log] : logs) {
        std::string name = folder + "/worker" + std::to_string(worker) + "/deck.log";
        SessionTimes times = session_times(log.elapsed, shares[worker], name);
        load += times.load;
        simulate += times.simulate;
        longest = std::max(longest, log.elapsed.back());
    }

    print("samples", count);
    print("err_ratio_max", std::max(figures.delay_ratio.value(), figures.slew_ratio.value()));
    print("delay_err_ratio_max", figures.delay_ratio.value());
    print("delay_worst_at", figures.delay_ratio.where());
    print("slew_err_ratio_max", figures.slew_ratio.value());
    print("slew_worst_at", figures.slew_ratio.where());
    print("rise_delay_err_max_ps", figures.rise_delay_ps.value());
    print("fall_delay_err_max_ps", figures.fall_delay_ps.value());
    print("rise_transition_err_max_ps", figures.rise_transition_ps.value());
    print("fall_transition_err_max_ps", figures.fall_transition_ps.value());
    print("full_rise_delay_mean_s", figures.full_rise_delay_mean);
    print("full_fall_delay_mean_s", figures.full_fall_delay_mean);
    print("full_rise_transition_mean_s", figures.full_rise_transition_mean);
    print("full_fall_transition_mean_s", figures.full_fall_transition_mean);
    print("dc_messages", dc_messages);
    print("sessions", static_cast<double>(logs.size()));
    print("session_longest_s", longest);
    print("load_s", load);
    print("simulate_s", simulate);
    print("load_share", load / (load + simulate));
    return 0;
}

}
