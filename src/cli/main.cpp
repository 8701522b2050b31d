#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/reduction/moments.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/reduction/passivity.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/reduction/reduce.hpp"
#include "elspread/reduction/sampling.hpp"
#include "elspread/reduction/segments.hpp"
#include "elspread/spice/transient.hpp"
#include "elspread/reduction/response.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace elspread;

namespace {

struct Options {
    std::string command;
    std::vector<std::string> lines;
    std::vector<int> orders;
    std::vector<double> points;
    std::vector<double> frequencies;
    double driver_ohm = 0.0;
    double load_farad = 0.0;
    std::string output;
    double from_hz = 1e3;
    std::string deck_template = "decks/playback.sp";
    std::string tran_template = "decks/playback_tran.sp";
    std::string sample_template = "decks/monte_carlo_check.sp";
    std::string transient_template = "decks/transient.sp";
    int parts = 1;
    int alone = 0;
    std::string ungated;
    std::string pending;
    double edge = 0.0;
    std::string basis = "spmor";
    int count = 0;
    long long seed = -1;
};

const char* usage =
    "usage: elspread moments LINE... --order R[,R...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread passivity LINE... --order R[,R...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread reduce LINE --order R [--s0 S[,S...]] [--rs OHM] [--cl FARAD] -o MODEL.sp\n"
    "       elspread netlist LINE -o FULL.sp\n"
    "       elspread response LINE --order R --freq F[,F...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread band LINE --order R[,R...] [--from HZ] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread playback LINE --order R --dir DIR [--template DECK] [--tran-template DECK] [--s0 S[,S...]]\n"
    "       elspread playback-check LINE --order R --dir DIR [--s0 S[,S...]]\n"
    "       elspread sample LINE --count N --seed S --dir DIR\n"
    "       elspread montecarlo LINE --order R[,R...] --count N --seed S --freq F --dir DIR [--rs OHM]\n"
    "       elspread montecarlo-check LINE --count N --seed S --freq F --dir DIR [--rs OHM]\n"
    "       elspread transient LINE [--basis spmor,segments] [--order R] --count N --seed S --rs OHM --cl FARAD --edge SECONDS\n"
    "                 --dir DIR [--parts P] [--alone N] [--s0 S[,S...]]\n"
    "       elspread transient-flattest DIR...\n"
    "       elspread transient-check DIR... [--ungated LINE.BASIS[,...] --pending FILE]\n"
    "   the segment basis: --basis segments --edge SECONDS in place of --order, with reduce, passivity,\n"
    "   playback, playback-check, montecarlo and transient\n";

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ',')) items.push_back(item);
    return items;
}

double number_argument(const std::string& option, const std::string& text)
{
    double value = 0.0;
    if (!parse_spice_number(text, value)) throw InputError(option + " takes a number, not '" + text + "'");
    return value;
}

Options parse_arguments(int argc, char** argv)
{
    if (argc < 2) throw InputError(usage);
    Options options;
    options.command = argv[1];
    for (int k = 2; k < argc; ++k) {
        std::string word = argv[k];
        auto value = [&]() -> std::string {
            if (k + 1 >= argc) throw InputError(word + " needs a value");
            return argv[++k];
        };
        if (word == "--order") {
            for (const auto& item : split_list(value())) {
                double order = number_argument("--order", item);
                if (order < 1 || order != std::floor(order) || order > 1000)
                    throw InputError("--order takes whole numbers from 1 to 1000, not '" + item + "'");
                options.orders.push_back(static_cast<int>(order));
            }
        } else if (word == "--s0") {
            for (const auto& item : split_list(value())) options.points.push_back(number_argument("--s0", item));
        } else if (word == "--freq") {
            for (const auto& item : split_list(value())) {
                double frequency = number_argument("--freq", item);
                if (!(frequency > 0.0)) throw InputError("--freq takes positive frequencies, not '" + item + "'");
                options.frequencies.push_back(frequency);
            }
        } else if (word == "--from") {
            options.from_hz = number_argument("--from", value());
            if (!(options.from_hz > 0.0)) throw InputError("--from must be positive");
        } else if (word == "--template") {
            options.deck_template = value();
        } else if (word == "--count") {
            double count = number_argument("--count", value());
            if (count < 1 || count != std::floor(count) || count > 1e7)
                throw InputError(std::string("--count takes a whole number from 1, not '") + argv[k] + "'");
            options.count = static_cast<int>(count);
        } else if (word == "--seed") {
            double seed = number_argument("--seed", value());
            if (seed < 0 || seed != std::floor(seed) || seed > 9e15)
                throw InputError(std::string("--seed takes a whole number from 0, not '") + argv[k] + "'");
            options.seed = static_cast<long long>(seed);
        } else if (word == "--edge") {
            options.edge = number_argument("--edge", value());
            if (!(options.edge > 0.0)) throw InputError("--edge must be positive");
        } else if (word == "--basis") {
            options.basis = value();
        } else if (word == "--parts" || word == "--alone") {
            double count = number_argument(word, value());
            if (count < (word == "--parts" ? 1 : 0) || count != std::floor(count) || count > 1000)
                throw InputError(word + " takes a whole number, not '" + argv[k] + "'");
            (word == "--parts" ? options.parts : options.alone) = static_cast<int>(count);
        } else if (word == "--ungated") {
            options.ungated = value();
        } else if (word == "--pending") {
            options.pending = value();
        } else if (word == "--transient-template") {
            options.transient_template = value();
        } else if (word == "--sample-template") {
            options.sample_template = value();
        } else if (word == "--tran-template") {
            options.tran_template = value();
        } else if (word == "--dir" || word == "-o") {
            options.output = value();
        } else if (word == "--rs") {
            options.driver_ohm = number_argument("--rs", value());
            if (options.driver_ohm < 0.0) throw InputError("--rs must not be negative");
        } else if (word == "--cl") {
            options.load_farad = number_argument("--cl", value());
            if (options.load_farad < 0.0) throw InputError("--cl must not be negative");
        } else if (word.size() > 1 && word[0] == '-') {
            throw InputError("unknown option '" + word + "'\n" + usage);
        } else {
            options.lines.push_back(word);
        }
    }
    if (options.lines.empty()) throw InputError("no line file given\n" + std::string(usage));
    if (options.command == "transient-check" || options.command == "transient-flattest") return options;
    bool sampled = options.command == "sample" || options.command == "montecarlo" || options.command == "montecarlo-check" ||
                   options.command == "transient";
    bool single = options.command == "reduce" || options.command == "netlist" || options.command == "response" ||
                  options.command == "band" || options.command == "playback" || options.command == "playback-check" || sampled;
    if (sampled && (options.count < 1 || options.seed < 0)) throw InputError(options.command + " needs --count and --seed");
    if (sampled && options.output.empty()) throw InputError(options.command + " needs --dir DIR");
    if (single && options.lines.size() != 1) throw InputError(options.command + " takes one line file");
    std::vector<std::string> bases = split_list(options.basis);
    for (const std::string& basis : bases)
        if (basis != "spmor" && basis != "segments") throw InputError("--basis takes spmor or segments, not '" + basis + "'");
    if (bases.empty() || (bases.size() > 1 && options.command != "transient") || bases.size() > 2 ||
        (bases.size() == 2 && bases[0] == bases[1]))
        throw InputError("--basis takes one basis, or spmor,segments for transient, not '" + options.basis + "'");
    bool segments = std::find(bases.begin(), bases.end(), "segments") != bases.end();
    bool spmor = std::find(bases.begin(), bases.end(), "spmor") != bases.end();
    if (segments && (options.command == "moments" || options.command == "response" || options.command == "band"))
        throw InputError(options.command + " takes the SPMOR basis only");
    if (segments && options.edge <= 0.0 && options.command != "netlist" && options.command != "sample" &&
        options.command != "montecarlo-check")
        throw InputError("the segment basis needs --edge, whose band its snapshots span");
    if (!spmor && !options.orders.empty()) throw InputError("the segment basis takes no --order");
    if (spmor && options.command == "transient" && options.orders.size() != 1) throw InputError("transient takes one order");
    bool orderless = options.command == "netlist" || options.command == "sample" || options.command == "montecarlo-check" || !spmor;
    if (!orderless && options.orders.empty()) throw InputError("--order is required\n" + std::string(usage));
    bool writes = options.command == "reduce" || options.command == "netlist" || options.command == "playback" ||
                  options.command == "playback-check";
    if (writes && options.command != "netlist" && !segments && options.orders.size() != 1)
        throw InputError(options.command + " takes one order");
    if (writes && options.output.empty()) throw InputError(options.command + " needs -o FILE or --dir DIR");
    if (options.command == "response" && options.frequencies.empty()) throw InputError("response needs --freq");
    return options;
}

void print(const std::string& name, double value)
{
    std::cout << name << " = " << format_number(value) << "\n";
}

void print(const std::string& name, const std::string& value)
{
    std::cout << name << " = " << value << "\n";
}

constexpr double in_band_limit = 1e-6;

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
        if (segment.r_bound || segment.c_bound || segment.l_bound) return true;
    return false;
}

// in-band points of the check made before an SPMOR model is written, as multiples of the lowest point
const double in_band_factors[] = {0.01, 0.1, 0.3, 1.0};

// the segment basis is held at 0.01 s0, where its static columns fix Z at any parameters
constexpr double static_factor = 0.01;
constexpr double static_limit = 1e-8;

struct BuiltModel {
    std::string basis;
    std::vector<double> points;
    double highest = 0.0;
    int basis_columns = 0;
    ReducedModel model;
    std::string provenance;
};

std::vector<std::pair<std::string, Parameters>> bound_corners(const Line& line);

// Reduces the line at its mean with the named basis: the SPMOR split of the Krylov basis at the expansion
// points, or the segment basis over twice the edge's band, built until one more band step changes nothing.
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
    if (basis == "segments") {
        double band = edge_band(options.edge);
        ConvergedSegments converged = converged_segments(line, system, band, options.driver_ohm);
        built.model = converged.model.model;
        built.highest = 2.0 * band;
        built.basis_columns = built.model.size + built.model.dead_removed;
        print(prefix + "band_rad_s", band);
        print(prefix + "band_steps", converged.band_steps);
        print(prefix + "band_step_change", converged.change);
        print(prefix + "local_bases", converged.model.local_bases);
        provenance << "segment basis, " << converged.band_steps << " band steps up to " << exact_number(built.highest)
                   << " rad/s, " << built.model.size << " states, s0 = " << exact_number(built.points.front()) << " rad/s";
    } else {
        KrylovBasis krylov = block_arnoldi(system, mean, built.points, order);
        built.model = reduce_split(system, krylov);
        built.highest = *std::max_element(built.points.begin(), built.points.end());
        built.basis_columns = krylov.columns();
        provenance << "order " << order << ", " << krylov.columns() << " basis columns, " << built.model.size
                   << " states, s0 =";
        for (double point : built.points) provenance << " " << exact_number(point);
        provenance << " rad/s";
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

int run_moments(const Options& options)
{
    Worst unsplit_worst;
    Worst split_worst;
    for (const auto& path : options.lines) {
        Line line = read_line_file(path);
        AffineSystem system = build_system(line);
        Parameters mean = Parameters::mean_of(line);
        for (int order : options.orders) {
            std::string prefix = line.name + ".order" + std::to_string(order) + ".";
            auto start = std::chrono::steady_clock::now();
            std::vector<double> points = expansion_points(line, options, prefix);
            KrylovBasis basis = block_arnoldi(system, mean, points, order);
            ReducedModel unsplit = reduce_unsplit(system, basis);
            ReducedModel split = reduce_split(system, basis);
            print(prefix + "full_order", system.size());
            print(prefix + "basis_columns", basis.columns());
            print(prefix + "deflated", basis.deflated);
            print(prefix + "split_order", split.size);
            print(prefix + "reduce_s", seconds_since(start));

            for (size_t k = 0; k < points.size(); ++k) {
                double s0 = points[k];
                std::string at = prefix + "s0_" + std::to_string(k + 1) + ".";
                auto full = full_moments(system, mean, s0, 2 * order);
                MomentError unsplit_error = compare_moments(full, reduced_moments(unsplit, mean, s0, order), order);
                MomentError split_error = compare_moments(full, reduced_moments(split, mean, s0, 2 * order), 2 * order);
                print(at + "unsplit_moments", order);
                print(at + "unsplit_rel_err", unsplit_error.worst);
                print(at + "unsplit_worst_moment", unsplit_error.moment);
                print(at + "split_moments", 2 * order);
                print(at + "split_rel_err", split_error.worst);
                print(at + "split_worst_moment", split_error.moment);
                unsplit_worst.offer(unsplit_error.worst, at + "unsplit");
                split_worst.offer(split_error.worst, at + "split");
            }
        }
    }
    print("runs", unsplit_worst.count());
    print("unsplit_rel_err_max", unsplit_worst.value());
    print("unsplit_worst_at", unsplit_worst.where());
    print("split_rel_err_max", split_worst.value());
    print("split_worst_at", split_worst.where());
    return 0;
}

int run_passivity(const Options& options)
{
    int indefinite = 0;
    int unstable = 0;
    int zero_pole_error = 0;
    int unobservable_zero = 0;
    Worst asymmetry_worst;
    Worst real_part_worst;
    for (const auto& path : options.lines) {
        Line line = read_line_file(path);
        AffineSystem system = build_system(line);
        Parameters mean = Parameters::mean_of(line);
        for (int order : model_orders(options)) {
            std::string prefix = line.name + "." + model_label(options, order) + ".";
            BuiltModel built = build_model(line, system, options, options.basis, order, prefix);
            const ReducedModel& model = built.model;
            const std::vector<double>& points = built.points;

            std::vector<std::pair<std::string, Parameters>> settings = {{"mean", mean}};
            if (has_bounds(line)) {
                settings.push_back({"low", bound_corner(line, [](int) { return -1.0; })});
                settings.push_back({"high", bound_corner(line, [](int) { return 1.0; })});
            }
            int case_indefinite = 0;
            for (const auto& setting : settings) {
                Eigen::MatrixXd c = model.c_matrix(setting.second);
                Eigen::MatrixXd g = model.g_matrix(setting.second);
                double c_ratio = smallest_eigenvalue_ratio(c);
                double g_ratio = smallest_eigenvalue_ratio(g + g.transpose());
                print(prefix + setting.first + ".c_min_eig_ratio", c_ratio);
                print(prefix + setting.first + ".g_sym_min_eig_ratio", g_ratio);
                case_indefinite += (c_ratio < -semidefinite_tolerance) + (g_ratio < -semidefinite_tolerance);
            }
            print(prefix + "indefinite", case_indefinite);
            indefinite += case_indefinite;

            Eigen::MatrixXd c = model.c_matrix(mean);
            Eigen::MatrixXd g = model.g_matrix(mean);
            PoleReport poles = classify_poles(g, c, model.ports);
            print(prefix + "poles", poles.size);
            print(prefix + "infinite_poles", poles.infinite);
            print(prefix + "zero_poles", poles.zero);
            print(prefix + "observable_zero_poles", poles.observable_zero);
            print(prefix + "unstable_poles", poles.unstable);
            print(prefix + "largest_real_ratio", poles.largest_real_ratio);
            print(prefix + "slowest_pole_real", poles.slowest.real());
            unstable += poles.unstable;
            zero_pole_error += std::abs(poles.observable_zero - 1);
            unobservable_zero += poles.zero - poles.observable_zero;
            real_part_worst.offer(poles.largest_real_ratio, prefix + "poles");

            std::vector<std::complex<double>> frequencies;
            for (double factor : {0.01, 0.1, 1.0, 10.0}) {
                frequencies.emplace_back(factor * points.front(), 0.0);
                frequencies.emplace_back(0.0, factor * points.front());
            }
            double case_asymmetry = asymmetry(g, c, model.ports, frequencies);
            print(prefix + "asymmetry", case_asymmetry);
            asymmetry_worst.offer(case_asymmetry, prefix + "asymmetry");
        }
    }
    print("runs", asymmetry_worst.count());
    print("indefinite_count", indefinite);
    print("unstable_poles", unstable);
    print("observable_zero_poles_error", zero_pole_error);
    print("unobservable_zero_poles", unobservable_zero);
    print("largest_real_ratio_max", real_part_worst.value());
    print("asymmetry_max", asymmetry_worst.value());
    print("asymmetry_worst_at", asymmetry_worst.where());
    return 0;
}


int run_reduce(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    BuiltModel checked = reduce_and_check(line, system, options, model_order(options));
    write_file(options.output, write_reduced_model(line, checked.model, checked.provenance));
    print("written", options.output);
    return 0;
}

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the file");
    std::stringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

int run_playback(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    BuiltModel checked = reduce_and_check(line, system, options, model_order(options));
    std::vector<Setting> settings = playback_settings(line);
    DeckValues values = playback_values(line, *std::min_element(checked.points.begin(), checked.points.end()), checked.highest);
    std::string deck = fill_playback_deck(read_text(options.deck_template), line, settings, values);
    std::string tran_deck = fill_playback_deck(read_text(options.tran_template), line, settings, values);

    write_file(options.output + "/reduced.sp", write_reduced_model(line, checked.model, checked.provenance));
    write_file(options.output + "/full.sp", write_full_ladder(line));
    write_file(options.output + "/playback.sp", deck);
    write_file(options.output + "/playback_tran.sp", tran_deck);
    print("written", options.output + "/playback.sp");
    print("written", options.output + "/playback_tran.sp");
    return 0;
}

// the wrdata columns of each AC run: the full net driven at the near end, then at the far end, then the reduced
const char* playback_vectors[] = {"v(fn_near)", "v(fn_far)", "v(ff_near)", "v(ff_far)",
                                  "v(rn_near)", "v(rn_far)", "v(rf_near)", "v(rf_far)"};

double four_entry_error(const Eigen::Matrix2cd& reference, const Eigen::Matrix2cd& value)
{
    double worst = 0.0;
    for (int row = 0; row < 2; ++row)
        for (int column = 0; column < 2; ++column) {
            double size = std::abs(reference(row, column));
            if (!(size > 0.0)) throw std::runtime_error("an impedance entry of the engine is zero");
            worst = std::max(worst, std::abs(value(row, column) - reference(row, column)) / size);
        }
    return worst;
}

int run_playback_check(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Options quiet = options;
    std::cout.setstate(std::ios::failbit);
    BuiltModel checked = reduce_and_check(line, system, quiet, model_order(options));
    std::cout.clear();
    std::vector<Setting> settings = playback_settings(line);
    DeckValues values = playback_values(line, *std::min_element(checked.points.begin(), checked.points.end()), checked.highest);

    Worst reduced_error;
    Worst full_error;
    int rows = 0;
    for (const Setting& setting : settings) {
        std::string path = options.output + "/ac_" + setting.name + ".txt";
        Table table = read_table(path);
        std::vector<std::string> expected = {"frequency"};
        for (const char* vector : playback_vectors) {
            expected.push_back(vector);
            expected.push_back(vector);
        }
        if (table.names != expected) throw InputError(path + ":1: the columns are not the playback vectors");
        for (const auto& row : table.rows) {
            double frequency = row[0];
            if (!(frequency > 0.0)) throw InputError(path + ": a frequency is not positive");
            auto entry = [&](int vector) { return Complex(row[1 + 2 * vector], row[2 + 2 * vector]); };
            Eigen::Matrix2cd full_ngspice, reduced_ngspice;
            full_ngspice << entry(0), entry(2), entry(1), entry(3);
            reduced_ngspice << entry(4), entry(6), entry(5), entry(7);
            Complex s(0.0, 2.0 * M_PI * frequency);
            Eigen::Matrix2cd full_engine = shunted(full_impedance(system, setting.parameters, s), values.shunt_ohm);
            Eigen::Matrix2cd reduced_engine = shunted(reduced_impedance(checked.model, setting.parameters, s), values.shunt_ohm);
            std::string at = line.name + "." + setting.name + "." + format_number(frequency);
            full_error.offer(four_entry_error(full_engine, full_ngspice), at);
            reduced_error.offer(four_entry_error(reduced_engine, reduced_ngspice), at);
            ++rows;
        }
    }

    LogSummary log = read_log(options.output + "/ngspice.log");
    LogSummary tran_log = read_log(options.output + "/ngspice_tran.log");
    auto fall = tran_log.measures.find("fall50");
    if (fall == tran_log.measures.end()) throw std::runtime_error(options.output + "/ngspice_tran.log: no fall50 measure");
    auto start_level = tran_log.measures.find("v(far)");
    if (start_level == tran_log.measures.end()) throw std::runtime_error(options.output + "/ngspice_tran.log: no op level");

    std::string prefix = line.name + ".";
    print(prefix + "ac_points", rows);
    print(prefix + "reduced_worst_at", reduced_error.where());
    print(prefix + "full_worst_at", full_error.where());
    print(prefix + "op_far_v", start_level->second);
    print(prefix + "fall50_s", fall->second);
    print("reduced_rel_err_max", reduced_error.value());
    print("full_rel_err_max", full_error.value());
    print("dc_messages", log.dc_messages + tran_log.dc_messages);
    return 0;
}

int run_netlist(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    write_file(options.output, write_full_ladder(line));
    print("sections", line.total_sections());
    print("written", options.output);
    return 0;
}

int run_response(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Parameters mean = Parameters::mean_of(line);
    Worst transfer_error;
    for (int order : options.orders) {
        std::string prefix = "order" + std::to_string(order) + ".";
        std::vector<double> points = expansion_points(line, options, prefix);
        KrylovBasis basis = block_arnoldi(system, mean, points, order);
        ReducedModel model = reduce_split(system, basis);
        print(prefix + "split_order", model.size);
        for (size_t k = 0; k < options.frequencies.size(); ++k) {
            double frequency = options.frequencies[k];
            Complex s(0.0, 2.0 * M_PI * frequency);
            Eigen::Matrix2cd full;
            Eigen::Matrix2cd reduced;
            const char* solving = "full";
            try {
                full = full_impedance(system, mean, s);
                solving = "reduced";
                reduced = reduced_impedance(model, mean, s);
            } catch (const std::exception& error) {
                throw std::runtime_error(std::string("response: the ") + solving + " solve failed at " + format_number(frequency)
                                         + " Hz, parameter set mean, order " + std::to_string(order) + ": " + error.what());
            }
            std::string at = prefix + "f" + std::to_string(k + 1) + ".";
            print(at + "freq_hz", frequency);
            const char* names[3] = {"z11", "z21", "z22"};
            const int entries[3][2] = {{0, 0}, {1, 0}, {1, 1}};
            for (int e = 0; e < 3; ++e) {
                Complex f = full(entries[e][0], entries[e][1]);
                Complex r = reduced(entries[e][0], entries[e][1]);
                print(at + "full." + names[e] + "_re", f.real());
                print(at + "full." + names[e] + "_im", f.imag());
                print(at + "reduced." + names[e] + "_re", r.real());
                print(at + "reduced." + names[e] + "_im", r.imag());
            }
            double h_full = std::abs(transfer(full, options.driver_ohm));
            double h_reduced = std::abs(transfer(reduced, options.driver_ohm));
            print(at + "full.h_mag", h_full);
            print(at + "reduced.h_mag", h_reduced);
            print(at + "h_rel_err", std::abs(h_reduced - h_full) / h_full);
            transfer_error.offer(std::abs(h_reduced - h_full) / h_full, at);
        }
    }
    print("h_rel_err_max", transfer_error.value());
    print("h_worst_at", transfer_error.where());
    return 0;
}

std::vector<std::pair<std::string, Parameters>> bound_corners(const Line& line)
{
    std::vector<std::pair<std::string, Parameters>> corners;
    for (const Setting& setting : playback_settings(line)) corners.push_back({setting.name, setting.parameters});
    corners.push_back({"odd_high", bound_corner(line, [](int i) { return i % 2 == 0 ? 1.0 : -1.0; })});
    return corners;
}

// the scan runs from --from in 50 steps a decade, 4.7% apart, and stops at the first miss or at 1e4 times
// the lowest point
constexpr int scan_steps_per_decade = 50;
constexpr double band_tolerance = 0.01;

int run_band(const Options& options, double from_hz)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Parameters mean = Parameters::mean_of(line);
    auto corners = bound_corners(line);
    for (int order : options.orders) {
        std::string suffix = "_order" + std::to_string(order);
        auto start = std::chrono::steady_clock::now();
        std::vector<double> points = expansion_points(line, options, "order" + std::to_string(order) + ".");
        KrylovBasis basis = block_arnoldi(system, mean, points, order);
        ReducedModel model = reduce_split(system, basis);
        print("reduce_s" + suffix, seconds_since(start));
        print("basis_columns" + suffix, basis.columns());
        print("split_order" + suffix, model.size);

        std::vector<std::pair<Eigen::MatrixXd, Eigen::MatrixXd>> reduced_matrices;
        for (const auto& corner : corners)
            reduced_matrices.emplace_back(model.g_matrix(corner.second), model.c_matrix(corner.second));

        double stop_hz = 1e4 * *std::min_element(points.begin(), points.end()) / (2.0 * M_PI);
        std::vector<double> frequencies;
        std::vector<bool> passes;
        double full_seconds = 0.0;
        int full_solves = 0;
        double worst_in_band = 0.0;
        for (int step = 0;; ++step) {
            double frequency = from_hz * std::pow(10.0, static_cast<double>(step) / scan_steps_per_decade);
            if (frequency > stop_hz) break;
            Complex s(0.0, 2.0 * M_PI * frequency);
            double worst = 0.0;
            for (const auto& corner : corners) {
                const auto& matrices = reduced_matrices[&corner - corners.data()];
                Eigen::Matrix2cd full_z;
                Eigen::Matrix2cd reduced_z;
                const char* solving = "full";
                try {
                    auto solve_start = std::chrono::steady_clock::now();
                    full_z = full_impedance(system, corner.second, s);
                    full_seconds += seconds_since(solve_start);
                    solving = "reduced";
                    reduced_z = reduced_impedance(matrices.first, matrices.second, model.ports, s);
                } catch (const std::exception& error) {
                    throw std::runtime_error(std::string("band: the ") + solving + " solve failed at " + format_number(frequency)
                                             + " Hz, parameter set " + corner.first + ", order " + std::to_string(order) + ": "
                                             + error.what());
                }
                ++full_solves;
                Complex full = transfer(full_z, options.driver_ohm);
                Complex reduced = transfer(reduced_z, options.driver_ohm);
                worst = std::max(worst, std::abs(std::abs(reduced) - std::abs(full)) / std::abs(full));
            }
            frequencies.push_back(frequency);
            passes.push_back(worst <= band_tolerance);
            if (!passes.back()) break;
            worst_in_band = std::max(worst_in_band, worst);
        }
        double edge = band_edge(frequencies, passes);
        if (passes.back()) print("band_stopped_at_scan_end" + suffix, 1);
        print("band_1pct_mhz" + suffix, edge / 1e6);
        print("h_rel_err_max_in_band" + suffix, worst_in_band);
        print("full_solve_s" + suffix, full_seconds / full_solves);
        print("full_solves" + suffix, full_solves);
    }
    return 0;
}

// Draws the samples, prints the redraw count and every parameter's realised mean and sigma, and fails
// when one lies more than realised_limit standard errors from the line's value.
Samples checked_samples(const Line& line, const Options& options)
{
    Samples samples = draw_samples(line, options.count, static_cast<std::uint64_t>(options.seed));
    print("seed", static_cast<double>(options.seed));
    print("samples", static_cast<double>(samples.draws.size()));
    print("redraws", static_cast<double>(samples.redraws));
    Worst worst;
    for (const Realised& realised : realised_statistics(line, samples)) {
        print(realised.name + ".mean", realised.mean);
        print(realised.name + ".sigma", realised.sigma);
        print(realised.name + ".mean_standard_errors", realised.mean_errors);
        print(realised.name + ".sigma_standard_errors", realised.sigma_errors);
        worst.offer(std::max(realised.mean_errors, realised.sigma_errors), realised.name);
    }
    print("realised_standard_errors_max", worst.value());
    if (!(worst.value() <= realised_limit))
        throw std::runtime_error(line.file + ": realised " + worst.where() + " lies " + format_number(worst.value()) +
                                 " standard errors from the line's value");
    return samples;
}

std::vector<std::pair<std::string, std::vector<double> Parameters::*>> parameter_lists(const Line& line)
{
    std::vector<std::pair<std::string, std::vector<double> Parameters::*>> lists = {{"r", &Parameters::r}, {"c", &Parameters::c}};
    if (line.is_rlc()) lists.push_back({"l", &Parameters::l});
    return lists;
}

int run_sample(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    Samples samples = checked_samples(line, options);
    std::ostringstream table;
    std::ostringstream alter;
    table << "sample";
    for (const auto& list : parameter_lists(line))
        for (size_t i = 0; i < line.segments.size(); ++i) table << " " << list.first << i + 1;
    table << "\n";
    for (size_t k = 0; k < samples.draws.size(); ++k) {
        table << k + 1;
        alter << "* sample " << k + 1 << "\n";
        for (const auto& list : parameter_lists(line))
            for (size_t i = 0; i < line.segments.size(); ++i) {
                double value = (samples.draws[k].*list.second)[i];
                table << " " << exact_number(value);
                alter << "alterparam p_" << list.first << i + 1 << " = " << exact_number(value) << "\n";
            }
        table << "\n";
        alter << "reset\n";
    }
    write_file(options.output + "/samples.txt", table.str());
    write_file(options.output + "/samples.alter", alter.str());
    print("written", options.output + "/samples.txt");
    return 0;
}

double transfer_magnitude(const Eigen::Matrix2cd& z, double source_ohm)
{
    return std::abs(transfer(z, source_ohm));
}

int run_montecarlo(const Options& options)
{
    if (options.frequencies.size() != 1) throw InputError("montecarlo takes one --freq");
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Parameters mean = Parameters::mean_of(line);
    Samples samples = checked_samples(line, options);
    Complex s(0.0, 2.0 * M_PI * options.frequencies.front());

    std::vector<double> full;
    auto start = std::chrono::steady_clock::now();
    for (const auto& draw : samples.draws) full.push_back(transfer_magnitude(full_impedance(system, draw, s), options.driver_ohm));
    print("full_sweep_s", seconds_since(start));

    for (int order : model_orders(options)) {
        std::string label = model_label(options, order);
        std::string prefix = line.name + "." + label + ".";
        BuiltModel built = build_model(line, system, options, options.basis, order, prefix);
        const ReducedModel& model = built.model;

        std::vector<double> reduced;
        start = std::chrono::steady_clock::now();
        for (const auto& draw : samples.draws)
            reduced.push_back(transfer_magnitude(reduced_impedance(model, draw, s), options.driver_ohm));
        print(prefix + "reduced_sweep_s", seconds_since(start));

        Worst paired;
        std::ostringstream table;
        table << "full reduced\n";
        for (size_t k = 0; k < full.size(); ++k) {
            paired.offer(std::abs(reduced[k] - full[k]) / full[k], "sample " + std::to_string(k + 1));
            table << exact_number(full[k]) << " " << exact_number(reduced[k]) << "\n";
        }
        write_file(options.output + "/h_" + line.name + "_" + label + ".txt", table.str());

        double full_mean = mean_of(full);
        double full_sigma = sigma_of(full);
        print(prefix + "full_h_mean", full_mean);
        print(prefix + "full_h_sigma", full_sigma);
        print(prefix + "reduced_h_mean", mean_of(reduced));
        print(prefix + "reduced_h_sigma", sigma_of(reduced));
        print(prefix + "paired_worst_at", paired.where());
        print("samples", static_cast<double>(full.size()));
        print("paired_rel_diff_max", paired.value());
        print("ks_distance_max", ks_distance(full, reduced));
        print("mean_rel_diff_max", std::abs(mean_of(reduced) - full_mean) / full_mean);
        print("sigma_rel_diff_max", std::abs(sigma_of(reduced) - full_sigma) / full_sigma);
    }

    // the first sample again, as a deck for ngspice's AC of the written full ladder
    write_file(options.output + "/full.sp", write_full_ladder(line));
    write_file(options.output + "/check.sp", fill_sample_deck(read_text(options.sample_template), line, samples.draws.front(),
                                                              options.frequencies.front()));
    print("full_h_sample_1", full.front());
    return 0;
}

int run_montecarlo_check(const Options& options)
{
    if (options.frequencies.size() != 1) throw InputError("montecarlo-check takes one --freq");
    if (options.driver_ohm != 0.0) throw InputError("the ngspice check drives the line from an ideal source, so --rs must be 0");
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Samples samples = draw_samples(line, options.count, static_cast<std::uint64_t>(options.seed));
    double frequency = options.frequencies.front();
    double engine = transfer_magnitude(full_impedance(system, samples.draws.front(), Complex(0.0, 2.0 * M_PI * frequency)), 0.0);

    std::string path = options.output + "/check.txt";
    Table table = read_table(path);
    if (table.names != std::vector<std::string>{"frequency", "v(far)", "v(far)"} || table.rows.size() != 1)
        throw InputError(path + ":1: expected one row of frequency and v(far)");
    const auto& row = table.rows.front();
    if (!(std::abs(row[0] - frequency) <= 1e-9 * frequency)) throw InputError(path + ":2: the frequency is not the one asked");
    LogSummary log = read_log(options.output + "/ngspice.log");

    double ngspice = std::abs(Complex(row[1], row[2]));
    print(line.name + ".engine_full_h", engine);
    print(line.name + ".ngspice_full_h", ngspice);
    print("ngspice_h_rel_err", std::abs(ngspice - engine) / engine);
    if (log.dc_messages > 0)
        throw std::runtime_error(options.output + "/ngspice.log: " + std::to_string(log.dc_messages) + " DC messages");
    return 0;
}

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
    for (int k = 0; k < count; ++k) {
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

struct TransientSettings {
    std::string line;
    int samples = 0;
    int parts = 0;
    std::vector<std::string> nets;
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

int run_transient_flattest(const Options& options)
{
    for (const std::string& dir : options.lines) {
        TransientSettings settings = read_settings(dir + "/settings.txt");
        CrossingReport report = report_crossings(read_sample_runs(dir, settings));
        print(read_line_file(settings.line).name + ".flattest_sample", sample_index(report.flattest.run));
    }
    return 0;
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

        // floor runs on the first sample and on the flattest crossing's
        std::vector<int> floor_samples = {1};
        if (sample_index(report.flattest.run) != 1) floor_samples.push_back(sample_index(report.flattest.run));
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

int main(int argc, char** argv)
{
    try {
        Options options = parse_arguments(argc, argv);
        if (options.command == "moments") return run_moments(options);
        if (options.command == "passivity") return run_passivity(options);
        if (options.command == "reduce") return run_reduce(options);
        if (options.command == "netlist") return run_netlist(options);
        if (options.command == "response") return run_response(options);
        if (options.command == "band") return run_band(options, options.from_hz);
        if (options.command == "playback") return run_playback(options);
        if (options.command == "playback-check") return run_playback_check(options);
        if (options.command == "sample") return run_sample(options);
        if (options.command == "montecarlo") return run_montecarlo(options);
        if (options.command == "montecarlo-check") return run_montecarlo_check(options);
        if (options.command == "transient") return run_transient(options);
        if (options.command == "transient-check") return run_transient_check(options);
        if (options.command == "transient-flattest") return run_transient_flattest(options);
        throw InputError("unknown command '" + options.command + "'\n" + usage);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "elspread: " << error.what() << "\n";
        return 1;
    }
}
