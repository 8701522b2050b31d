#include "cli/shared.hpp"

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/reduction/response.hpp"
#include "elspread/reduction/segments.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace elspread::cli {

namespace {

constexpr double in_band_limit = 1e-6;

// in-band points of the check made before an SPMOR model is written, as multiples of the lowest point
const double in_band_factors[] = {0.01, 0.1, 0.3, 1.0};

// the segment basis is held at 0.01 s0, where its static columns fix Z at any parameters
constexpr double static_factor = 0.01;
constexpr double static_limit = 1e-8;

}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << format_number(value) << "\n";
}

void print(const std::string& name, const std::string& value)
{
    std::cout << name << " = " << value << "\n";
}

std::vector<double> expansion_points(const Line& line, const Options& options, const std::string& prefix)
{
    std::vector<double> points = options.points;
    if (points.empty()) {
        ExpansionChoice choice = default_expansion_point(line, options.driver_ohm, options.load_farad);
        print(prefix + "elmore_s", choice.elmore);
        print(prefix + "flight_s", choice.flight);
        points.push_back(choice.s0);
    }
    check_expansion_point(line, *std::min_element(points.begin(), points.end()));
    for (size_t k = 0; k < points.size(); ++k) {
        if (!(points[k] > 0.0)) throw InputError("an expansion point must be positive");
        print(prefix + "s0_" + std::to_string(k + 1), points[k]);
    }
    return points;
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

bool has_bounds(const Line& line)
{
    for (const auto& segment : line.segments)
        if (segment.r_low || segment.c_low || segment.l_low) return true;
    return false;
}

// Reduces the line at its mean with the named basis: the SPMOR split of the Krylov basis at the expansion
// points, or the segment basis up to the band top, built until one more band step changes nothing.
BuiltModel build_model(const Line& line, const AffineSystem& system, const Options& options, const std::string& basis,
                       int order, const std::string& prefix)
{
    Parameters mean = Parameters::mean_of(line);
    auto start = std::chrono::steady_clock::now();
    BuiltModel built;
    built.basis = basis;
    built.points = expansion_points(line, options, prefix);
    std::ostringstream provenance;
    print(prefix + "full_order", system.size());

    // an SPMOR model built without an edge has no band top
    std::string top_text = "no band top";
    double top = 0.0;
    if (options.edge > 0.0) {
        top = band_top(options.edge, options.band_top);
        top_text = "band top " + exact_number(top) + " rad/s, " + format_number(options.band_top) + " times the edge's band";
        print(prefix + "band_top_rad_s", top);
    } else {
        print(prefix + "band_top_rad_s", "none");
    }

    if (basis == "segments") {
        double band = edge_band(options.edge);
        ConvergedSegments converged = converged_segments(line, system, top, options.driver_ohm);
        built.model = converged.model.model;
        built.highest = top;
        built.basis_columns = built.model.size + built.model.dead_removed;
        print(prefix + "band_rad_s", band);
        print(prefix + "band_steps", converged.band_steps);
        print(prefix + "band_step_change", converged.change);
        print(prefix + "local_bases", converged.model.local_bases);
        provenance << "segment basis, " << converged.band_steps << " band steps up to the " << top_text << ", "
                   << built.model.size << " states, s0 = " << exact_number(built.points.front()) << " rad/s";
    } else {
        KrylovBasis krylov = block_arnoldi(system, mean, built.points, order);
        built.model = reduce_split(system, krylov);
        built.highest = *std::max_element(built.points.begin(), built.points.end());
        built.basis_columns = krylov.columns();
        provenance << "order " << order << ", " << krylov.columns() << " basis columns, " << built.model.size
                   << " states, s0 =";
        for (double point : built.points) provenance << " " << exact_number(point);
        provenance << " rad/s, " << top_text;
    }
    print(prefix + "basis_columns", built.basis_columns);
    print(prefix + "split_order", built.model.size);
    print(prefix + "dead_removed", built.model.dead_removed);
    print(prefix + "reduce_s", seconds_since(start));
    built.provenance = provenance.str();
    return built;
}

// Compares the reduced Z with the full Z before anything is written: an SPMOR model in band at the mean,
// a segment model at 0.01 s0 at the mean and every bound corner.
void check_model(const Line& line, const AffineSystem& system, const BuiltModel& built, const std::string& prefix)
{
    Parameters mean = Parameters::mean_of(line);
    double lowest = *std::min_element(built.points.begin(), built.points.end());
    Worst worst;
    if (built.basis == "segments") {
        std::vector<std::pair<std::string, Parameters>> settings = {{"mean", mean}};
        if (has_bounds(line))
            for (const auto& corner : bound_corners(line))
                if (corner.first != "mean") settings.push_back(corner);
        Complex s(0.0, static_factor * lowest);
        for (const auto& setting : settings) {
            double error = impedance_error(full_impedance(system, setting.second, s),
                                           reduced_impedance(built.model, setting.second, s));
            print(prefix + "static_rel_err_at_" + setting.first, error);
            worst.offer(error, setting.first);
        }
        print(prefix + "static_rel_err_max", worst.value());
        if (!(worst.value() <= static_limit))
            throw std::runtime_error("the segment model misses the full Z at 0.01 s0 by " + format_number(worst.value()) +
                                     " at " + worst.where() + ", above " + format_number(static_limit) + "; no model written");
        return;
    }
    for (double factor : in_band_factors) {
        Complex s(0.0, factor * lowest);
        double error = impedance_error(full_impedance(system, mean, s), reduced_impedance(built.model, mean, s));
        print(prefix + "in_band_rel_err_at_" + format_number(factor) + "_s0", error);
        worst.offer(error, format_number(factor));
    }
    print(prefix + "in_band_rel_err_max", worst.value());
    if (!(worst.value() <= in_band_limit))
        throw std::runtime_error("the reduced Z misses the full Z by " + format_number(worst.value()) + " in band, above " +
                                 format_number(in_band_limit) + "; no model written");
}

BuiltModel reduce_and_check(const Line& line, const AffineSystem& system, const Options& options, int order)
{
    BuiltModel built = build_model(line, system, options, options.basis, order, "");
    check_model(line, system, built, "");
    return built;
}

int model_order(const Options& options)
{
    return options.basis == "segments" ? 0 : options.orders.front();
}

std::vector<int> model_orders(const Options& options)
{
    return options.basis == "segments" ? std::vector<int>{0} : options.orders;
}

std::string model_label(const Options& options, int order)
{
    return options.basis == "segments" ? std::string("segments") : "order" + std::to_string(order);
}

std::string read_text(const std::string& path)
{
    return read_file_text(path, "file");
}

std::vector<std::pair<std::string, Parameters>> bound_corners(const Line& line)
{
    std::vector<std::pair<std::string, Parameters>> corners;
    for (const Setting& setting : playback_settings(line)) corners.push_back({setting.name, setting.parameters});
    corners.push_back({"odd_high", bound_corner(line, [](int i) { return i % 2 == 0 ? 1.0 : -1.0; })});
    return corners;
}

// Draws the samples, prints the redraw count and every parameter's realised mean and sigma, and fails
// when one lies more than realised_limit standard errors from the line's value.
Samples checked_samples(const Line& line, const Options& options)
{
    Gaussian gaussian(static_cast<std::uint64_t>(options.seed));
    print("seed", static_cast<double>(options.seed));
    return checked_samples(line, options.count, gaussian, "");
}

Samples checked_samples(const Line& line, int count, Gaussian& gaussian, const std::string& prefix)
{
    Samples samples = draw_samples(line, count, gaussian);
    print(prefix + "samples", static_cast<double>(samples.draws.size()));
    print(prefix + "redraws", static_cast<double>(samples.redraws));
    Worst worst;
    for (const Realised& realised : realised_statistics(line, samples)) {
        print(prefix + realised.name + ".mean", realised.mean);
        print(prefix + realised.name + ".sigma", realised.sigma);
        print(prefix + realised.name + ".mean_standard_errors", realised.mean_errors);
        print(prefix + realised.name + ".sigma_standard_errors", realised.sigma_errors);
        worst.offer(std::max(realised.mean_errors, realised.sigma_errors), realised.name);
    }
    print(prefix + "realised_standard_errors_max", worst.value());
    if (!(worst.value() <= realised_limit))
        throw std::runtime_error(line.file + ": realised " + worst.where() + " lies " + format_number(worst.value()) +
                                 " standard errors from the line's value");
    return samples;
}

Named named_arguments(int argc, char** argv, int first, const std::vector<std::string>& allowed,
                      const std::vector<std::string>& required)
{
    Named named;
    for (int k = first; k < argc; ++k) {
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

int whole(const std::string& option, const std::string& text, int least)
{
    double value = 0.0;
    if (!parse_spice_number(text, value) || value != std::floor(value) || value < least || value > 1000)
        throw InputError(option + " takes a whole number from " + std::to_string(least) + ", not '" + text + "'");
    return static_cast<int>(value);
}

Named read_named_settings(const std::string& path)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the settings");
    Named settings;
    static const std::regex pair(R"(^([\w.]+) = (.+)$)");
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

std::string model_spinit(const std::string& models)
{
    return read_text((std::filesystem::path(models).parent_path() / "spinit").string());
}

std::set<std::string> pending_keys(const std::string& path)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the pending list");
    std::set<std::string> keys;
    for (std::string raw; std::getline(input, raw);) {
        std::istringstream words(raw);
        std::string key;
        if (words >> key) keys.insert(key);
    }
    return keys;
}

double positive(const std::string& option, const std::string& text)
{
    double value = 0.0;
    if (!parse_spice_number(text, value) || !(value > 0.0))
        throw InputError(option + " takes a positive number, not '" + text + "'");
    return value;
}

Pad read_pad(Named& named)
{
    Pad pad;
    std::string ports_path = named["--ports"];
    pad.cell = std::filesystem::path(ports_path).stem().string();
    pad.ports = read_pad_ports(ports_path, pad.cell);
    std::string netlist_path = named.count("--netlist") ? named["--netlist"] : "build/pads/" + pad.cell + ".spice";
    pad.order = subcircuit_ports(netlist_path, pad.cell);
    pad.corner = read_pad_corner(named["--kit"], named["--models"], named["--section"]);
    pad.netlist = std::filesystem::absolute(netlist_path).string();
    return pad;
}

void write_workers(const std::string& folder, int workers, const std::string& models,
                   const std::function<std::string(int)>& deck)
{
    std::string spinit = model_spinit(models);
    for (int worker = 0; worker < workers; ++worker) {
        std::string worker_folder = folder + "/worker" + std::to_string(worker);
        std::filesystem::create_directories(worker_folder);
        write_file(worker_folder + "/deck.sp", deck(worker));
        write_file(worker_folder + "/.spiceinit", spinit);
    }
}

std::pair<TransientNet, TransientNet> write_path_models(const Line& line, int order, double edge, double driver_ohm,
                                                        double load_farad, const std::string& folder,
                                                        const std::string& stem, const std::string& prefix)
{
    AffineSystem system = build_system(line);
    Options model;
    model.driver_ohm = driver_ohm;
    model.load_farad = load_farad;
    model.edge = edge;
    model.points = decade_points(default_expansion_point(line, driver_ohm, load_farad).s0, band_top(edge, default_band_top));
    BuiltModel built = build_model(line, system, model, "spmor", order, prefix);
    check_model(line, system, built, prefix);
    std::filesystem::create_directories(folder);
    write_file(folder + "/" + stem + "full.sp", write_full_ladder(line));
    write_file(folder + "/" + stem + "spmor.sp", write_reduced_model(line, built.model, built.provenance));
    return {{"full", "../" + stem + "full.sp", full_subcircuit_name(line)},
            {"spmor", "../" + stem + "spmor.sp", reduced_subcircuit_name(line)}};
}

}
