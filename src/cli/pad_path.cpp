#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/pad_path.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <functional>
#include <map>
#include <sstream>

namespace elspread::cli {

namespace {

// The board line's model is SPMOR at the order asked, its points a decade apart from 1/max(tau, T) at 55
// ohm and 5 pF up to the default band top of the edge asked, as the transient bench builds it for board_rlc.
constexpr double board_driver_ohm = 55.0;
constexpr double board_load_farad = 5e-12;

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

// The board line's full ladder and reduced model, written into the folder as full.sp and spmor.sp before
// any deck.
std::pair<TransientNet, TransientNet> write_board_models(const Line& line, int order, double edge, const std::string& folder)
{
    return write_path_models(line, order, edge, board_driver_ohm, board_load_farad, folder, "", "spmor.");
}

// Samples are dealt to the workers in turn. A worker's first sample goes into its deck's own parameters.
struct Dealt {
    std::vector<std::string> runs;
    std::vector<size_t> firsts;
    std::string settings;
};

Dealt deal_samples(size_t count, int workers, const std::function<std::string(size_t, bool)>& sample)
{
    Dealt dealt;
    dealt.runs.resize(workers);
    dealt.firsts.resize(workers);
    std::ostringstream settings;
    for (size_t k = 0; k < count; ++k) {
        int worker = static_cast<int>(k % workers);
        bool first = dealt.runs[worker].empty();
        if (first) dealt.firsts[worker] = k;
        dealt.runs[worker] += sample(k, first);
        settings << "sample" << k + 1 << " = " << worker << "\n";
    }
    dealt.settings = settings.str();
    return dealt;
}

struct CheckedPath {
    std::string name;
    int samples = 0;
    PathFigures figures;
};

// One path's folder: its figures printed under the path's name.
CheckedPath check_path(const std::string& folder)
{
    std::string path = folder + "/settings.txt";
    Named settings = read_named_settings(path);
    CheckedPath checked;
    checked.name = setting(settings, path, "path");
    std::vector<std::string> nets = path_nets(settings, path);
    double end_high = setting_number(settings, path, "end_high");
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
        samples.push_back({index, read_pad_path_sample(logs[worker], index, nets, end_high)});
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

    std::string prefix = checked.name + ".";
    print(prefix + "samples", count);
    print(prefix + "err_ratio_max", std::max(figures.delay_ratio.value(), figures.slew_ratio.value()));
    print(prefix + "delay_err_ratio_max", figures.delay_ratio.value());
    print(prefix + "delay_worst_at", figures.delay_ratio.where());
    print(prefix + "slew_err_ratio_max", figures.slew_ratio.value());
    print(prefix + "slew_worst_at", figures.slew_ratio.where());
    print(prefix + "rise_delay_err_max_ps", figures.rise_delay_ps.value());
    print(prefix + "fall_delay_err_max_ps", figures.fall_delay_ps.value());
    print(prefix + "rise_transition_err_max_ps", figures.rise_transition_ps.value());
    print(prefix + "fall_transition_err_max_ps", figures.fall_transition_ps.value());
    print(prefix + "full_rise_delay_mean_s", figures.full_rise_delay_mean);
    print(prefix + "full_fall_delay_mean_s", figures.full_fall_delay_mean);
    print(prefix + "full_rise_transition_mean_s", figures.full_rise_transition_mean);
    print(prefix + "full_fall_transition_mean_s", figures.full_fall_transition_mean);
    print(prefix + "dc_messages", dc_messages);
    print(prefix + "sessions", static_cast<double>(logs.size()));
    print(prefix + "session_longest_s", longest);
    print(prefix + "load_s", load);
    print(prefix + "simulate_s", simulate);
    print(prefix + "load_share", load / (load + simulate));
    checked.samples = count;
    checked.figures = figures;
    return checked;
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
    Pad pad = read_pad(named);
    Options sampling;
    sampling.count = whole("--count", named["--count"], 1);
    sampling.seed = seed_number(named["--seed"]);
    int workers = std::min(whole("--workers", named["--workers"], 1), sampling.count);
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/pad_board.sp");
    std::string folder = named["--dir"];

    auto [full, reduced] = write_board_models(line, whole("--order", named["--order"], 1), positive("--edge", named["--edge"]),
                                              folder);
    std::vector<TransientNet> nets = {full, reduced};

    Samples samples = checked_samples(line, sampling);
    PadPathValues values;
    Dealt dealt = deal_samples(samples.draws.size(), workers, [&](size_t k, bool first) {
        return pad_path_sample(line, samples.draws[k], static_cast<int>(k) + 1, nets, pad.ports, pad.corner, values, first);
    });
    write_workers(folder, workers, named["--models"], [&](int worker) {
        return fill_pad_path_deck(deck_template, line, nets, pad.ports, pad.corner, pad.netlist, pad.order, values,
                                  samples.draws[dealt.firsts[worker]], dealt.runs[worker]);
    });

    std::ostringstream settings;
    settings << "path = pad_board\n";
    settings << "line = " << line_path << "\n";
    settings << "cell = " << pad.cell << "\n";
    settings << "corner = " << pad.corner.name << "\n";
    settings << "end_high = " << exact_number(pin_high(pad.ports, pad.corner, "PAD")) << "\n";
    settings << "nets = full spmor\n";
    settings << "samples = " << samples.draws.size() << "\n";
    settings << "workers = " << workers << "\n";
    settings << dealt.settings;
    write_file(folder + "/settings.txt", settings.str());
    print("workers", workers);
    print("written", folder);
    return 0;
}

int run_board_core(int argc, char** argv)
{
    if (argc < 4 || std::string(argv[2]).rfind("--", 0) == 0 || std::string(argv[3]).rfind("--", 0) == 0)
        throw InputError("board-core needs a board line and a route\n" + std::string(usage));
    Named named = named_arguments(argc, argv, 4,
                                  {"--netlist", "--ports", "--kit", "--models", "--section", "--core", "--core-cell",
                                   "--count", "--seed", "--workers", "--dir", "--template", "--order", "--edge", "--rs",
                                   "--cl"},
                                  {"--ports", "--kit", "--models", "--section", "--core", "--core-cell", "--count",
                                   "--seed", "--workers", "--dir", "--order", "--edge", "--rs", "--cl"});
    std::string board_path = argv[2];
    std::string route_path = argv[3];
    Line board = read_line_file(board_path);
    Line route = read_line_file(route_path);
    Pad pad = read_pad(named);
    CoreCell cell;
    cell.name = named["--core-cell"];
    cell.netlist = std::filesystem::absolute(named["--core"]).string();
    cell.order = subcircuit_ports(named["--core"], cell.name);
    int count = whole("--count", named["--count"], 1);
    long long seed = seed_number(named["--seed"]);
    int workers = std::min(whole("--workers", named["--workers"], 1), count);
    std::string deck_template = read_text(named.count("--template") ? named["--template"] : "decks/board_core.sp");
    std::string folder = named["--dir"];
    BoardCoreValues values;
    values.edge = positive("--edge", named["--edge"]);
    values.source_ohm = positive("--rs", named["--rs"]);
    values.load = positive("--cl", named["--cl"]);

    // Both copies take the route's full ladder. Its whole delay is far below the path's bound, so the path
    // could not see an error of a reduced route, and the transient bench judges that model on its own.
    auto [board_full, board_reduced] = write_board_models(board, whole("--order", named["--order"], 1), values.edge, folder);
    write_file(folder + "/route_full.sp", write_full_ladder(route));
    TransientNet route_full = {"full", "../route_full.sp", full_subcircuit_name(route)};
    std::vector<BoardCoreNet> nets = {{"full", board_full, route_full}, {"spmor", board_reduced, route_full}};

    // the board line draws every sample first, and the route continues the same stream
    Gaussian gaussian(static_cast<std::uint64_t>(seed));
    print("seed", static_cast<double>(seed));
    Samples board_samples = checked_samples(board, count, gaussian, "board.");
    Samples route_samples = checked_samples(route, count, gaussian, "route.");
    Dealt dealt = deal_samples(static_cast<size_t>(count), workers, [&](size_t k, bool first) {
        return board_core_sample(board, route, board_samples.draws[k], route_samples.draws[k], static_cast<int>(k) + 1,
                                 nets, pad.ports, pad.corner, values, first);
    });
    write_workers(folder, workers, named["--models"], [&](int worker) {
        size_t first = dealt.firsts[worker];
        return fill_board_core_deck(deck_template, board, route, nets, pad.ports, pad.corner, pad.netlist, pad.order, cell,
                                    values, board_samples.draws[first], route_samples.draws[first], dealt.runs[worker]);
    });

    std::ostringstream settings;
    settings << "path = board_core\n";
    settings << "line = " << board_path << "\n";
    settings << "route = " << route_path << "\n";
    settings << "cell = " << pad.cell << "\n";
    settings << "core_cell = " << cell.name << "\n";
    settings << "corner = " << pad.corner.name << "\n";
    settings << "end_high = " << exact_number(board_core_edges(nets, pad.ports, pad.corner).end_high) << "\n";
    settings << "nets = full spmor\n";
    settings << "samples = " << count << "\n";
    settings << "workers = " << workers << "\n";
    settings << dealt.settings;
    write_file(folder + "/settings.txt", settings.str());
    print("workers", workers);
    print("written", folder);
    return 0;
}

int run_pad_path_check(int argc, char** argv)
{
    if (argc < 3) throw InputError("pad-path-check takes one folder a path\n" + std::string(usage));
    std::vector<std::pair<std::string, PathFigures>> paths;
    int samples = 0;
    for (int k = 2; k < argc; ++k) {
        CheckedPath checked = check_path(argv[k]);
        paths.push_back({checked.name, checked.figures});
        samples += checked.samples;
    }
    PathsWorst worst = worst_over_paths(paths);

    print("samples", samples);
    print("err_ratio_max", std::max(worst.delay_ratio.value(), worst.slew_ratio.value()));
    print("delay_err_ratio_max", worst.delay_ratio.value());
    print("delay_worst_at", worst.delay_ratio.where());
    print("slew_err_ratio_max", worst.slew_ratio.value());
    print("slew_worst_at", worst.slew_ratio.where());
    return 0;
}

}
