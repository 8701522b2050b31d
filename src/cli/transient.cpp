#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/bound.hpp"
#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/spice/transient.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace elspread::cli {

namespace {

// The noise floor is judged against a run at a quarter of the maximum step, which must at least double
// the accepted time points, or the check fails.
constexpr double floor_cut = 4.0;

std::vector<std::string> transient_bases(const Options& options)
{
    std::vector<std::string> bases = split_list(options.basis);
    if (bases.empty()) throw InputError("--basis names no basis");
    return bases;
}

void make_folder(const std::string& path)
{
    std::error_code error;
    std::filesystem::create_directories(path, error);
    if (error) throw std::runtime_error(path + ": cannot make the folder: " + error.message());
}

struct TransientSettings {
    std::string line;
    int samples = 0;
    int parts = 0;
    double edge = 0.0;
    std::vector<std::string> nets;
    bool floor = true;
    std::map<std::string, std::string> fields;
};

int whole_number(const std::string& path, const std::string& name, const std::string& text)
{
    double value = 0.0;
    if (!parse_spice_number(text, value) || value < 1 || value != std::floor(value) || value > 1e7)
        throw InputError(path + ": " + name + " is not a whole number from 1: '" + text + "'");
    return static_cast<int>(value);
}

TransientSettings read_settings(const std::string& path)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the settings");
    TransientSettings settings;
    std::map<std::string, std::string>& fields = settings.fields;
    std::string raw;
    int line_number = 0;
    while (std::getline(input, raw)) {
        ++line_number;
        auto equals = raw.find(" = ");
        if (equals == std::string::npos) throw InputError(path + ":" + std::to_string(line_number) + ": expected name = value");
        fields[raw.substr(0, equals)] = raw.substr(equals + 3);
    }
    for (const char* required : {"line", "samples", "parts", "edge", "nets", "floor"})
        if (!fields.count(required)) throw InputError(path + ": no " + required);
    settings.line = fields["line"];
    settings.samples = whole_number(path, "samples", fields["samples"]);
    settings.parts = whole_number(path, "parts", fields["parts"]);
    if (!parse_spice_number(fields["edge"], settings.edge) || !(settings.edge > 0.0))
        throw InputError(path + ": edge is not a positive number: '" + fields["edge"] + "'");
    std::istringstream nets(fields["nets"]);
    for (std::string net; nets >> net;) settings.nets.push_back(net);
    if (fields["floor"] != "yes" && fields["floor"] != "no")
        throw InputError(path + ": floor is yes or no, not '" + fields["floor"] + "'");
    settings.floor = fields["floor"] == "yes";
    if (settings.nets.size() < 2 || settings.nets.front() != "full")
        throw InputError(path + ": nets must name the full net first and at least one reduced net");
    return settings;
}

// a number the transient command wrote for a reduced net
double settings_number(const std::string& path, const TransientSettings& settings, const std::string& name)
{
    auto found = settings.fields.find(name);
    double value = 0.0;
    if (found == settings.fields.end()) throw InputError(path + ": no " + name);
    if (!parse_spice_number(found->second, value)) throw InputError(path + ": " + name + " is not a number: '" + found->second + "'");
    return value;
}

// the runs of every sample of one transient folder, from all its parts, sample K in part (K - 1) mod P + 1
std::vector<std::pair<std::string, RunResult>> read_sample_runs(const std::string& dir, const TransientSettings& settings)
{
    std::vector<LogSummary> logs;
    for (int part = 1; part <= settings.parts; ++part) {
        std::string path = dir + "/part" + std::to_string(part) + "/transient.log";
        logs.push_back(read_log(path));
        if (logs.back().dc_messages > 0) throw std::runtime_error(path + ": ngspice gave DC messages in the transient runs");
    }
    std::vector<std::pair<std::string, RunResult>> runs;
    for (int k = 1; k <= settings.samples; ++k) {
        std::string tag = "s" + std::to_string(k);
        int part = (k - 1) % settings.parts;
        std::string folder = dir + "/part" + std::to_string(part + 1);
        runs.push_back({tag, read_run_folder(folder, logs[part], tag, settings.nets, settings.edge)});
    }
    return runs;
}

// Ungated models are named LINE.BASIS and must each stand on the pending list as release1:transient:LINE.BASIS.
std::vector<std::string> checked_ungated(const Options& options)
{
    std::vector<std::string> ungated = split_list(options.ungated);
    if (ungated.empty()) return ungated;
    if (options.pending.empty()) throw InputError("--ungated needs --pending, the list that must name each ungated model");
    std::set<std::string> keys = pending_keys(options.pending);
    for (const std::string& model : ungated)
        if (!keys.count("release1:transient:" + model))
            throw InputError(options.pending + ": the ungated model " + model + " has no row release1:transient:" + model);
    return ungated;
}


// Each model's states, band top and bound of its far-end voltage error under the ramp, at the mean, the
// bound corners and the first sample, as settings lines for transient-check.
std::string model_bounds(const Line& line, const AffineSystem& system, const std::vector<BuiltModel>& models,
                         const Parameters& first_sample, const TransientValues& values, double top)
{
    std::vector<Setting> points = {{"mean", Parameters::mean_of(line)}};
    if (has_bounds(line)) {
        std::vector<Setting> corners = playback_settings(line);
        points.push_back(corners[1]);
        points.push_back(corners[2]);
    }
    points.push_back({"s1", first_sample});
    std::vector<const ReducedModel*> reduced;
    for (const BuiltModel& built : models) reduced.push_back(&built.model);

    std::ostringstream text;
    for (const BuiltModel& built : models) {
        text << built.basis << ".states = " << built.model.size << "\n";
        text << built.basis << ".band_top_rad_s = " << exact_number(top) << "\n";
    }
    for (const Setting& point : points) {
        auto start = std::chrono::steady_clock::now();
        std::vector<RampBound> bounds =
            ramp_error_bounds(line, system, reduced, point.parameters, values.source_ohm, values.load_farad, values.edge);
        for (size_t m = 0; m < models.size(); ++m) {
            std::string name = models[m].basis + ".bound_" + point.name;
            print(name, bounds[m].value);
            print(name + "_mode_rad_s", bounds[m].top);
            print(name + "_intervals", bounds[m].intervals);
            text << name << " = " << exact_number(bounds[m].value) << "\n";
        }
        print("bound_" + point.name + "_s", seconds_since(start));
    }
    return text.str();
}

}

int run_transient(const Options& options)
{
    if (options.edge <= 0.0 || options.driver_ohm <= 0.0) throw InputError("transient needs --edge and --rs");
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Options with_points = options;
    if (with_points.points.empty())
        with_points.points = decade_points(default_expansion_point(line, options.driver_ohm, options.load_farad).s0,
                                           band_top(options.edge, options.band_top));

    make_folder(options.output);
    std::vector<TransientNet> nets = {{"full", "../full.sp", full_subcircuit_name(line)}};
    std::vector<BuiltModel> models;
    for (const std::string& basis : transient_bases(options)) {
        int order = basis == "segments" ? 0 : options.orders.front();
        BuiltModel built = build_model(line, system, with_points, basis, order, basis + ".");
        check_model(line, system, built, basis + ".");
        std::string name = basis == "spmor" ? reduced_subcircuit_name(line) : line.name + "_" + basis;
        write_file(options.output + "/" + basis + ".sp", write_reduced_model(line, built.model, built.provenance, name));
        nets.push_back({basis, "../" + basis + ".sp", name});
        models.push_back(built);
    }
    write_file(options.output + "/full.sp", write_full_ladder(line));

    Samples samples = checked_samples(line, options);
    TransientValues values = transient_values(line, options.driver_ohm, options.load_farad, options.edge);
    std::string deck_template = read_text(options.transient_template);
    int count = static_cast<int>(samples.draws.size());
    int parts = std::min(options.parts, count);

    // samples dealt round the parts, one ngspice session and folder each
    std::vector<std::string> runs(parts);
    for (int k = 0; k < count; ++k)
        runs[k % parts] += transient_run(line, samples.draws[k], "s" + std::to_string(k + 1), nets, values, values.step);
    for (int part = 0; part < parts; ++part) {
        std::string folder = options.output + "/part" + std::to_string(part + 1);
        make_folder(folder);
        write_file(folder + "/transient.sp", fill_transient_deck(deck_template, line, values, nets, runs[part]));
    }

    // a floor deck for every sample; transient-floors names the ones to run
    for (int k = 0; k < count && options.floor; ++k) {
        std::string tag = "floor_s" + std::to_string(k + 1);
        std::string folder = options.output + "/" + tag;
        make_folder(folder);
        write_file(folder + "/transient.sp",
                   fill_transient_deck(deck_template, line, values, nets,
                                       transient_run(line, samples.draws[k], tag, nets, values, values.step / floor_cut)));
    }

    // each net alone on the first samples, for the sweep times
    for (const TransientNet& net : nets) {
        if (options.alone < 1) break;
        std::string folder = options.output + "/alone_" + net.name;
        make_folder(folder);
        std::string alone_runs;
        for (int k = 0; k < std::min(options.alone, count); ++k)
            alone_runs += transient_run(line, samples.draws[k], "s" + std::to_string(k + 1), {net}, values, values.step);
        write_file(folder + "/transient.sp", fill_transient_deck(deck_template, line, values, {net}, alone_runs));
    }

    std::ostringstream settings;
    settings << "line = " << options.lines.front() << "\n";
    settings << "samples = " << count << "\n";
    settings << "parts = " << parts << "\n";
    settings << "edge = " << exact_number(options.edge) << "\n";
    settings << "nets =";
    for (const TransientNet& net : nets) settings << " " << net.name;
    settings << "\n";
    settings << "floor = " << (options.floor ? "yes" : "no") << "\n";
    settings << model_bounds(line, system, models, samples.draws.front(), values, band_top(options.edge, options.band_top));
    write_file(options.output + "/settings.txt", settings.str());
    print("source_ohm", values.source_ohm);
    print("load_farad", values.load_farad);
    print("edge_s", values.edge);
    print("max_step_s", values.step);
    print("window_s", values.window);
    print("stop_limit_s", values.stop_limit);
    print("parts", parts);
    print("written", options.output);
    return 0;
}

namespace {

// a line run without floor runs must have every model out of the gate, since a floor judges only the
// gated comparison
void check_floorless(const std::string& dir, const Line& line, const TransientSettings& settings,
                     const std::vector<std::string>& ungated)
{
    for (size_t n = 1; n < settings.nets.size(); ++n)
        if (std::find(ungated.begin(), ungated.end(), line.name + "." + settings.nets[n]) == ungated.end())
            throw InputError(dir + ": the line was run without floor runs, but its model " + line.name + "." + settings.nets[n] +
                             " is gated");
}

}

int run_transient_floors(const Options& options)
{
    for (const std::string& dir : options.lines) {
        TransientSettings settings = read_settings(dir + "/settings.txt");
        auto runs = read_sample_runs(dir, settings);
        std::ostringstream samples;
        for (int k : floor_samples(runs, report_crossings(runs))) samples << (samples.tellp() > 0 ? " " : "") << k;
        print(read_line_file(settings.line).name + ".floor_samples", samples.str());
    }
    return 0;
}

int run_transient_check(const Options& options)
{
    std::vector<std::string> ungated = checked_ungated(options);
    Worst delay_ratio, slew_ratio, sigma_gap, floor, slew_floor, worst_bound;
    int total = 0;
    for (const std::string& dir : options.lines) {
        std::string settings_path = dir + "/settings.txt";
        TransientSettings settings = read_settings(settings_path);
        Line line = read_line_file(settings.line);
        std::string prefix = line.name + ".";
        auto runs = read_sample_runs(dir, settings);

        // every crossing with its slope share
        CrossingReport report = report_crossings(runs);
        for (const Crossing& crossing : report.crossings) {
            std::string at = prefix + crossing.run + "." + crossing.net + ".share_" + std::to_string(crossing.percent);
            print(at, crossing.share);
            if (crossing.flat) print(prefix + "flat_crossing", crossing.run + " " + crossing.net + " " + std::to_string(crossing.percent) + "%");
        }
        print(prefix + "flat_crossings", report.flat_count);
        print(prefix + "flattest_crossing", report.flattest.run + " " + report.flattest.net + " " +
                                                std::to_string(report.flattest.percent) + "%");
        print(prefix + "flattest_share", report.flattest.share);

        // every sample's 50% crossings, with late ones and thin margins flagged
        int late = 0, thin = 0, repeated = 0;
        for (const auto& run : runs) {
            bool again = false;
            for (const auto& net : run.second.nets) {
                std::string at = prefix + run.first + "." + net.first + ".";
                print(at + "first_delay_s", net.second.first_delay);
                print(at + "delay_s", net.second.delay);
                print(at + "crossings", net.second.crossings);
                print(at + "clearance", net.second.clearance);
                print(at + "margin", net.second.margin);
                again = again || net.second.crossings > 1;
                if (net.second.late) {
                    print(prefix + "late_crossing", run.first + " " + net.first);
                    ++late;
                }
            }
            repeated += again;
            for (const auto& difference : run.second.differences) {
                print(prefix + run.first + "." + difference.first + ".voltage_difference", difference.second);
                if (margin_flagged(run.second, difference.first)) {
                    print(prefix + "thin_margin", run.first + " " + difference.first);
                    ++thin;
                }
            }
        }
        print(prefix + "late_crossings", late);
        print(prefix + "thin_margins", thin);
        print(prefix + "repeated_crossing_samples", repeated);

        // floor runs on the first sample, the flattest crossing's and every sample that crosses more than once
        std::set<int> floored = floor_samples(runs, report);
        if (!settings.floor) {
            check_floorless(dir, line, settings, ungated);
            floored.clear();
            print(prefix + "floor_runs", "none, every model of the line is out of the gate");
        }
        std::map<int, RunResult> fine_runs;
        for (int k : floored) {
            std::string tag = "floor_s" + std::to_string(k);
            std::string folder = dir + "/" + tag;
            LogSummary log = read_log(folder + "/transient.log");
            if (log.dc_messages > 0) throw std::runtime_error(folder + "/transient.log: ngspice gave DC messages");
            RunResult fine = read_run_folder(folder, log, tag, settings.nets, settings.edge);
            const RunResult& normal = runs[k - 1].second;
            print(prefix + tag + ".normal_points", normal.points);
            print(prefix + tag + ".fine_points", fine.points);
            if (fine.points < 2.0 * normal.points)
                throw std::runtime_error(folder + ": a quarter of the maximum step did not double the accepted time points");
            fine_runs[k] = fine;
        }

        bool gated_line = false;
        for (size_t n = 1; n < settings.nets.size(); ++n) {
            const std::string& net = settings.nets[n];
            std::string model = line.name + "." + net;
            bool gated = std::find(ungated.begin(), ungated.end(), model) == ungated.end();
            Worst model_delay, model_slew;
            std::vector<double> full_delays, reduced_delays;
            double square_sum = 0.0;
            for (const auto& run : runs) {
                const NetResult& full = run.second.nets.at("full");
                const NetResult& reduced = run.second.nets.at(net);
                model_delay.offer(error_ratio(full.delay, reduced.delay), model + "." + run.first);
                model_slew.offer(error_ratio(full.slew, reduced.slew), model + "." + run.first);
                full_delays.push_back(full.delay);
                reduced_delays.push_back(reduced.delay);
                square_sum += (reduced.delay - full.delay) * (reduced.delay - full.delay);
            }
            double gap = sigma_difference(full_delays, reduced_delays) * 1e12;
            print(model + ".states", settings_number(settings_path, settings, net + ".states"));
            print(model + ".band_top_rad_s", settings_number(settings_path, settings, net + ".band_top_rad_s"));
            print(model + ".full_delay_mean_s", mean_of(full_delays));
            print(model + ".full_delay_sigma_ps", sigma_of(full_delays) * 1e12);
            print(model + ".reduced_delay_sigma_ps", sigma_of(reduced_delays) * 1e12);
            print(model + ".delay_sigma_diff_ps", gap);
            print(model + ".delay_err_rms_ps", std::sqrt(square_sum / static_cast<double>(runs.size())) * 1e12);
            print(model + ".delay_err_ratio_max", model_delay.value());
            print(model + ".delay_worst_at", model_delay.where());
            print(model + ".slew_err_ratio_max", model_slew.value());
            print(model + ".slew_worst_at", model_slew.where());

            // The bound holds the exact responses, so the first sample's voltage difference is held to it
            // with the simulation's own share, the change the floor run makes to that difference or what
            // ngspice does not resolve.
            for (const char* corner : {"mean", "low", "high"}) {
                std::string key = net + ".bound_" + corner;
                if (settings.fields.count(key)) print(model + ".bound_" + corner, settings_number(settings_path, settings, key));
            }
            double bound = settings_number(settings_path, settings, net + ".bound_s1");
            double difference = runs.front().second.differences.at(net);
            double noise = fine_runs.count(1) ? std::abs(fine_runs.at(1).differences.at(net) - difference) : 0.0;
            print(model + ".bound_s1", bound);
            print(model + ".voltage_difference_s1", difference);
            print(model + ".voltage_difference_floor_s1", noise);
            double ratio = elspread::bound_ratio(difference, bound, noise);
            print(model + ".bound_ratio_s1", ratio);
            worst_bound.offer(ratio, model);

            Worst model_floor, model_slew_floor;
            for (const auto& fine : fine_runs) {
                const RunResult& normal = runs[fine.first - 1].second;
                const NetResult& fine_full = fine.second.nets.at("full");
                const NetResult& fine_reduced = fine.second.nets.at(net);
                const NetResult& normal_full = normal.nets.at("full");
                const NetResult& normal_reduced = normal.nets.at(net);
                std::string at = model + ".floor_s" + std::to_string(fine.first);
                double change = std::abs((fine_reduced.delay - fine_full.delay) - (normal_reduced.delay - normal_full.delay));
                double slew_change = std::abs((fine_reduced.slew - fine_full.slew) - (normal_reduced.slew - normal_full.slew));
                double slew_bound = std::max(ratio_share * normal_full.slew, ratio_floor_s);
                print(at + ".noise_floor_ps", change * 1e12);
                print(at + ".slew_floor_share", slew_change / slew_bound);
                model_floor.offer(change * 1e12, at);
                model_slew_floor.offer(slew_change / slew_bound, at);
            }
            if (!gated) {
                print("ungated", model);
                continue;
            }
            gated_line = true;
            delay_ratio.offer(model_delay.value(), model_delay.where());
            slew_ratio.offer(model_slew.value(), model_slew.where());
            sigma_gap.offer(gap, model);
            floor.offer(model_floor.value(), model_floor.where());
            slew_floor.offer(model_slew_floor.value(), model_slew_floor.where());
        }
        if (gated_line) total += settings.samples;
    }
    print("samples", total);
    print("delay_err_ratio_max", delay_ratio.value());
    print("delay_worst_at", delay_ratio.where());
    print("slew_err_ratio_max", slew_ratio.value());
    print("slew_worst_at", slew_ratio.where());
    print("delay_sigma_diff_ps", sigma_gap.value());
    print("sigma_worst_at", sigma_gap.where());
    print("noise_floor_ps", floor.value());
    print("floor_worst_at", floor.where());
    print("slew_floor_share_max", slew_floor.value());
    print("slew_floor_worst_at", slew_floor.where());
    print("bound_ratio_max", worst_bound.value());
    print("bound_worst_at", worst_bound.where());
    return 0;
}

}
