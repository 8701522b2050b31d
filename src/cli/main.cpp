#include "elspread/figures.hpp"
#include "elspread/line.hpp"
#include "elspread/moments.hpp"
#include "elspread/numbers.hpp"
#include "elspread/passivity.hpp"
#include "elspread/playback.hpp"
#include "elspread/reduce.hpp"
#include "elspread/sampling.hpp"
#include "elspread/transient.hpp"
#include "elspread/response.hpp"
#include "elspread/writer.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <map>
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
    std::string transient_template = "decks/transient_pair.sp";
    double edge = 0.0;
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
    "       elspread transient LINE --order R --count N --seed S --rs OHM --cl FARAD --edge SECONDS --dir DIR [--s0 S[,S...]]\n"
    "       elspread transient-check DIR...\n";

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
    if (options.command == "transient-check") return options;
    bool sampled = options.command == "sample" || options.command == "montecarlo" || options.command == "montecarlo-check" ||
                   options.command == "transient";
    bool single = options.command == "reduce" || options.command == "netlist" || options.command == "response" ||
                  options.command == "band" || options.command == "playback" || options.command == "playback-check" || sampled;
    if (sampled && (options.count < 1 || options.seed < 0)) throw InputError(options.command + " needs --count and --seed");
    if (sampled && options.output.empty()) throw InputError(options.command + " needs --dir DIR");
    if (single && options.lines.size() != 1) throw InputError(options.command + " takes one line file");
    bool orderless = options.command == "netlist" || options.command == "sample" || options.command == "montecarlo-check";
    if (!orderless && options.orders.empty()) throw InputError("--order is required\n" + std::string(usage));
    bool writes = options.command == "reduce" || options.command == "netlist" || options.command == "playback" ||
                  options.command == "playback-check";
    if (writes && options.command != "netlist" && options.orders.size() != 1)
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
            print(prefix + "order", basis.columns());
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

bool has_bounds(const Line& line)
{
    for (const auto& segment : line.segments)
        if (segment.r_bound || segment.c_bound || segment.l_bound) return true;
    return false;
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
        for (int order : options.orders) {
            std::string prefix = line.name + ".order" + std::to_string(order) + ".";
            std::vector<double> points = expansion_points(line, options, prefix);
            KrylovBasis basis = block_arnoldi(system, mean, points, order);
            ReducedModel model = reduce_split(system, basis);
            print(prefix + "split_order", model.size);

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


// in-band points of the check made before a model is written, as multiples of the lowest point
const double in_band_factors[] = {0.01, 0.1, 0.3, 1.0};

struct CheckedModel {
    std::vector<double> points;
    KrylovBasis basis;
    ReducedModel model;
    std::string provenance;
};

// Reduces the line at its mean and compares the reduced Z with the full Z in band before anything is written.
CheckedModel reduce_and_check(const Line& line, const AffineSystem& system, const Options& options, int order)
{
    Parameters mean = Parameters::mean_of(line);
    auto start = std::chrono::steady_clock::now();
    CheckedModel checked;
    checked.points = expansion_points(line, options, "");
    checked.basis = block_arnoldi(system, mean, checked.points, order);
    checked.model = reduce_split(system, checked.basis);
    double reduce_seconds = seconds_since(start);
    print("full_order", system.size());
    print("order", checked.basis.columns());
    print("split_order", checked.model.size);
    print("dead_removed", checked.model.dead_removed);
    print("reduce_s", reduce_seconds);

    Worst in_band;
    double lowest = *std::min_element(checked.points.begin(), checked.points.end());
    for (double factor : in_band_factors) {
        Complex s(0.0, factor * lowest);
        double error = impedance_error(full_impedance(system, mean, s), reduced_impedance(checked.model, mean, s));
        print("in_band_rel_err_at_" + format_number(factor) + "_s0", error);
        in_band.offer(error, format_number(factor));
    }
    print("in_band_rel_err_max", in_band.value());
    if (!(in_band.value() <= in_band_limit))
        throw std::runtime_error("the reduced Z misses the full Z by " + format_number(in_band.value()) +
                                 " in band, above " + format_number(in_band_limit) + "; no model written");

    std::ostringstream provenance;
    provenance << "order " << order << ", " << checked.basis.columns() << " basis columns, " << checked.model.size
               << " states, s0 =";
    for (double point : checked.points) provenance << " " << exact_number(point);
    provenance << " rad/s";
    checked.provenance = provenance.str();
    return checked;
}

int run_reduce(const Options& options)
{
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    CheckedModel checked = reduce_and_check(line, system, options, options.orders.front());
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
    CheckedModel checked = reduce_and_check(line, system, options, options.orders.front());
    std::vector<Setting> settings = playback_settings(line);
    DeckValues values = playback_values(line, *std::min_element(checked.points.begin(), checked.points.end()));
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
    CheckedModel checked = reduce_and_check(line, system, quiet, options.orders.front());
    std::cout.clear();
    std::vector<Setting> settings = playback_settings(line);
    DeckValues values = playback_values(line, *std::min_element(checked.points.begin(), checked.points.end()));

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
            Eigen::Matrix2cd full = full_impedance(system, mean, s);
            Eigen::Matrix2cd reduced = reduced_impedance(model, mean, s);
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
        print("order" + suffix, basis.columns());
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
                auto solve_start = std::chrono::steady_clock::now();
                Complex full = transfer(full_impedance(system, corner.second, s), options.driver_ohm);
                full_seconds += seconds_since(solve_start);
                ++full_solves;
                const auto& matrices = reduced_matrices[&corner - corners.data()];
                Complex reduced = transfer(reduced_impedance(matrices.first, matrices.second, model.ports, s), options.driver_ohm);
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

    for (int order : options.orders) {
        std::string prefix = "order" + std::to_string(order) + ".";
        std::vector<double> points = expansion_points(line, options, prefix);
        start = std::chrono::steady_clock::now();
        KrylovBasis basis = block_arnoldi(system, mean, points, order);
        ReducedModel model = reduce_split(system, basis);
        print(prefix + "reduce_s", seconds_since(start));
        print(prefix + "split_order", model.size);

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
        write_file(options.output + "/h_" + line.name + "_order" + std::to_string(order) + ".txt", table.str());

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

// the cuts of the maximum step in the noise-floor runs, tried in turn until the accepted points double
const double floor_cuts[] = {4.0};

int run_transient(const Options& options)
{
    if (options.edge <= 0.0 || options.driver_ohm <= 0.0) throw InputError("transient needs --edge and --rs");
    Line line = read_line_file(options.lines.front());
    AffineSystem system = build_system(line);
    Options with_points = options;
    if (with_points.points.empty())
        with_points.points = decade_points(default_expansion_point(line, options.driver_ohm, options.load_farad).s0, options.edge);
    CheckedModel checked = reduce_and_check(line, system, with_points, options.orders.front());
    Samples samples = checked_samples(line, options);
    TransientValues values = transient_values(line, options.driver_ohm, options.load_farad, options.edge);

    std::string runs;
    for (size_t k = 0; k < samples.draws.size(); ++k) {
        std::string tag = "s" + std::to_string(k + 1);
        runs += transient_run(line, samples.draws[k], tag + "_rise", Edge::rise, values, values.step);
        runs += transient_run(line, samples.draws[k], tag + "_fall", Edge::fall, values, values.step);
    }
    std::string floor_runs;
    for (int cut = 0; cut <= 1; ++cut) {
        double step = cut == 0 ? values.step : values.step / floor_cuts[cut - 1];
        std::string tag = "floor" + std::to_string(cut);
        floor_runs += transient_run(line, samples.draws.front(), tag + "_rise", Edge::rise, values, step);
        floor_runs += transient_run(line, samples.draws.front(), tag + "_fall", Edge::fall, values, step);
    }
    std::string deck_template = read_text(options.transient_template);

    std::ostringstream settings;
    settings << "line = " << options.lines.front() << "\n";
    settings << "samples = " << samples.draws.size() << "\n";
    write_file(options.output + "/reduced.sp", write_reduced_model(line, checked.model, checked.provenance));
    write_file(options.output + "/full.sp", write_full_ladder(line));
    write_file(options.output + "/transient.sp", fill_transient_deck(deck_template, line, values, runs));
    write_file(options.output + "/floor.sp", fill_transient_deck(deck_template, line, values, floor_runs));
    write_file(options.output + "/settings.txt", settings.str());
    print("source_ohm", values.source_ohm);
    print("load_farad", values.load_farad);
    print("edge_s", values.edge);
    print("max_step_s", values.step);
    print("stop_limit_s", values.stop_limit);
    print("written", options.output + "/transient.sp");
    return 0;
}

std::map<std::string, std::string> read_settings(const std::string& path)
{
    std::ifstream input(path);
    if (!input) throw InputError(path + ":0: cannot open the settings");
    std::map<std::string, std::string> settings;
    std::string raw;
    int line_number = 0;
    while (std::getline(input, raw)) {
        ++line_number;
        auto equals = raw.find(" = ");
        if (equals == std::string::npos) throw InputError(path + ":" + std::to_string(line_number) + ": expected name = value");
        settings[raw.substr(0, equals)] = raw.substr(equals + 3);
    }
    for (const char* required : {"line", "samples"})
        if (!settings.count(required)) throw InputError(path + ": no " + required);
    return settings;
}

int run_transient_check(const Options& options)
{
    Worst delay_ratio;
    Worst slew_ratio;
    Worst sigma_gap;
    Worst floor;
    int total = 0;
    for (const std::string& dir : options.lines) {
        auto settings = read_settings(dir + "/settings.txt");
        Line line = read_line_file(settings["line"]);
        int count = std::stoi(settings["samples"]);
        LogSummary log = read_log(dir + "/transient.log");
        LogSummary floor_log = read_log(dir + "/floor.log");
        if (log.dc_messages + floor_log.dc_messages > 0)
            throw std::runtime_error(dir + ": ngspice gave DC messages in the transient runs");
        std::string prefix = line.name + ".";

        for (Edge edge : {Edge::rise, Edge::fall}) {
            std::string name = edge == Edge::rise ? "rise" : "fall";
            std::vector<double> full_delays, reduced_delays;
            double slope_share = INFINITY;
            double points = 0.0;
            for (int k = 1; k <= count; ++k) {
                std::string tag = "s" + std::to_string(k) + "_" + name;
                RunResult run = read_run(log, tag);
                delay_ratio.offer(error_ratio(run.full.delay, run.reduced.delay), prefix + tag);
                slew_ratio.offer(error_ratio(run.full.slew, run.reduced.slew), prefix + tag);
                full_delays.push_back(run.full.delay);
                reduced_delays.push_back(run.reduced.delay);
                slope_share = std::min({slope_share, run.full.slope_share, run.reduced.slope_share});
                points += run.points;
            }
            double gap = sigma_difference(full_delays, reduced_delays) * 1e12;
            sigma_gap.offer(gap, prefix + name);
            print(prefix + name + ".full_delay_mean_s", mean_of(full_delays));
            print(prefix + name + ".full_delay_sigma_s", sigma_of(full_delays));
            print(prefix + name + ".reduced_delay_sigma_s", sigma_of(reduced_delays));
            print(prefix + name + ".delay_sigma_diff_ps", gap);
            print(prefix + name + ".slope_share_min", slope_share);
            print(prefix + name + ".points_mean", points / count);

            // the noise floor: the full-minus-reduced delay against a run whose accepted points at least double
            RunResult normal = read_run(floor_log, "floor0_" + name);
            double normal_gap = normal.reduced.delay - normal.full.delay;
            bool converged = false;
            for (int cut = 1; cut <= 1 && !converged; ++cut) {
                RunResult fine = read_run(floor_log, "floor" + std::to_string(cut) + "_" + name);
                if (fine.points < 2.0 * normal.points) continue;
                double change = std::abs((fine.reduced.delay - fine.full.delay) - normal_gap) * 1e12;
                print(prefix + name + ".floor_step_cut", floor_cuts[cut - 1]);
                print(prefix + name + ".floor_points", fine.points);
                print(prefix + name + ".normal_points", normal.points);
                print(prefix + name + ".noise_floor_ps", change);
                floor.offer(change, prefix + name);
                converged = true;
            }
            if (!converged)
                throw std::runtime_error(dir + ": no cut of the maximum step doubled the accepted points of the " + name);
        }
        total += count;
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
        throw InputError("unknown command '" + options.command + "'\n" + usage);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "elspread: " << error.what() << "\n";
        return 1;
    }
}
