#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/spice/transient.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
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
    std::vector<std::string> nets;
    bool floor = true;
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
    std::map<std::string, std::string> fields;
    std::string raw;
    int line_number = 0;
    while (std::getline(input, raw)) {
        ++line_number;
        auto equals = raw.find(" = ");
        if (equals == std::string::npos) throw InputError(path + ":" + std::to_string(line_number) + ": expected name = value");
        fields[raw.substr(0, equals)] = raw.substr(equals + 3);
    }
    for (const char* required : {"line", "samples", "parts", "nets"})
        if (!fields.count(required)) throw InputError(path + ": no " + required);
    TransientSettings settings;
    settings.line = fields["line"];
    settings.samples = whole_number(path, "samples", fields["samples"]);
    settings.parts = whole_number(path, "parts", fields["parts"]);
    std::istringstream nets(fields["nets"]);
    for (std::string net; nets >> net;) settings.nets.push_back(net);
    // settings written before floor runs could be left out hold no floor line, and every line had them
    if (fields.count("floor")) {
        if (fields["floor"] != "yes" && fields["floor"] != "no")
            throw InputError(path + ": floor is yes or no, not '" + fields["floor"] + "'");
        settings.floor = fields["floor"] == "yes";
    }
    if (settings.nets.size() < 2 || settings.nets.front() != "full")
        throw InputError(path + ": nets must name the full net first and at least one reduced net");
    return settings;
}

// the runs of every sample of one transient folder, from all its parts
std::vector<std::pair<std::string, RunResult>> read_sample_runs(const std::string& dir, const TransientSettings& settings)
{
    LogSummary merged;
    for (int part = 1; part <= settings.parts; ++part) {
        std::string path = dir + "/part" + std::to_string(part) + "/transient.log";
        LogSummary log = read_log(path);
        if (log.dc_messages > 0) throw std::runtime_error(path + ": ngspice gave DC messages in the transient runs");
        for (const auto& measure : log.measures)
            if (!merged.measures.insert(measure).second) throw std::runtime_error(path + ": measure " + measure.first + " given twice");
    }
    std::vector<std::pair<std::string, RunResult>> runs;
    for (int k = 1; k <= settings.samples; ++k) {
        std::string tag = "s" + std::to_string(k);
        runs.push_back({tag, read_run(merged, tag, settings.nets)});
    }
    return runs;
}

int sample_index(const std::string& tag)
{
    return std::stoi(tag.substr(1));
}

// Ungated models are named LINE.BASIS and must each stand on the pending list as release1:transient:LINE.BASIS.
std::vector<std::string> checked_ungated(const Options& options)
{
    std::vector<std::string> ungated = split_list(options.ungated);
    if (ungated.empty()) return ungated;
    if (options.pending.empty()) throw InputError("--ungated needs --pending, the list that must name each ungated model");
    std::ifstream input(options.pending);
    if (!input) throw InputError(options.pending + ":0: cannot open the pending list");
    std::set<std::string> keys;
    for (std::string raw; std::getline(input, raw);) {
        std::istringstream words(raw);
        std::string key;
        if (words >> key) keys.insert(key);
    }
    for (const std::string& model : ungated)
        if (!keys.count("release1:transient:" + model))
            throw InputError(options.pending + ": the ungated model " + model + " has no row release1:transient:" + model);
    return ungated;
}

}

int run_transient(const Options& options)
{
    if (options.edge <= 0.0 || options.driver_ohm <= 0.0) throw InputError("transient needs --edge and --rs");
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Options with_points = options;
    if (with_points.points.empty())
        with_points.points = decade_points(default_expansion_point(line, options.driver_ohm, options.load_farad).s0, options.edge);

    make_folder(options.output);
    std::vector<TransientNet> nets = {{"full", "../full.sp", full_subcircuit_name(line)}};
    for (const std::string& basis : transient_bases(options)) {
        int order = basis == "segments" ? 0 : options.orders.front();
        BuiltModel built = build_model(line, system, with_points, basis, order, basis + ".");
        check_model(line, system, built, basis + ".");
        std::string name = basis == "spmor" ? reduced_subcircuit_name(line) : line.name + "_" + basis;
        write_file(options.output + "/" + basis + ".sp", write_reduced_model(line, built.model, built.provenance, name));
        nets.push_back({basis, "../" + basis + ".sp", name});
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

    // a floor deck for every sample; transient-flattest names the one to run beside the first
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
    settings << "nets =";
    for (const TransientNet& net : nets) settings << " " << net.name;
    settings << "\n";
    settings << "floor = " << (options.floor ? "yes" : "no") << "\n";
    write_file(options.output + "/settings.txt", settings.str());
    print("source_ohm", values.source_ohm);
    print("load_farad", values.load_farad);
    print("edge_s", values.edge);
    print("max_step_s", values.step);
    print("stop_limit_s", values.stop_limit);
    print("parts", parts);
    print("written", options.output);
    return 0;
}

int run_transient_flattest(const Options& options)
{
    for (const std::string& dir : options.lines) {
        TransientSettings settings = read_settings(dir + "/settings.txt");
        CrossingReport report = report_crossings(read_sample_runs(dir, settings));
        print(read_line_file(settings.line).name + ".flattest_sample", sample_index(report.flattest.run));
    }
    return 0;
}

int run_transient_check(const Options& options)
{
    std::vector<std::string> ungated = checked_ungated(options);
    Worst delay_ratio, slew_ratio, sigma_gap, floor, slew_floor;
    int total = 0;
    for (const std::string& dir : options.lines) {
        TransientSettings settings = read_settings(dir + "/settings.txt");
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

        // Floor runs on the first sample and on the flattest crossing's. A line run without them must have
        // every model out of the gate, since a floor judges only the gated comparison.
        std::vector<int> floor_samples = {1};
        if (sample_index(report.flattest.run) != 1) floor_samples.push_back(sample_index(report.flattest.run));
        if (!settings.floor) {
            for (size_t n = 1; n < settings.nets.size(); ++n)
                if (std::find(ungated.begin(), ungated.end(), line.name + "." + settings.nets[n]) == ungated.end())
                    throw InputError(dir + ": the line was run without floor runs, but its model " + line.name + "." +
                                     settings.nets[n] + " is gated");
            floor_samples.clear();
            print(prefix + "floor_runs", "none, every model of the line is out of the gate");
        }
        std::vector<std::pair<int, RunResult>> fine_runs;
        for (int k : floor_samples) {
            std::string tag = "floor_s" + std::to_string(k);
            std::string path = dir + "/" + tag + "/transient.log";
            LogSummary log = read_log(path);
            if (log.dc_messages > 0) throw std::runtime_error(path + ": ngspice gave DC messages");
            RunResult fine = read_run(log, tag, settings.nets);
            const RunResult& normal = runs[k - 1].second;
            print(prefix + tag + ".normal_points", normal.points);
            print(prefix + tag + ".fine_points", fine.points);
            if (fine.points < 2.0 * normal.points)
                throw std::runtime_error(path + ": a quarter of the maximum step did not double the accepted time points");
            fine_runs.push_back({k, fine});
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
            print(model + ".full_delay_mean_s", mean_of(full_delays));
            print(model + ".full_delay_sigma_ps", sigma_of(full_delays) * 1e12);
            print(model + ".reduced_delay_sigma_ps", sigma_of(reduced_delays) * 1e12);
            print(model + ".delay_sigma_diff_ps", gap);
            print(model + ".delay_err_rms_ps", std::sqrt(square_sum / static_cast<double>(runs.size())) * 1e12);
            print(model + ".delay_err_ratio_max", model_delay.value());
            print(model + ".delay_worst_at", model_delay.where());
            print(model + ".slew_err_ratio_max", model_slew.value());
            print(model + ".slew_worst_at", model_slew.where());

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
    return 0;
}

}
