#include "elspread/figures.hpp"
#include "elspread/line.hpp"
#include "elspread/moments.hpp"
#include "elspread/numbers.hpp"
#include "elspread/passivity.hpp"
#include "elspread/reduce.hpp"

#include <chrono>
#include <cmath>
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
    double driver_ohm = 0.0;
    double load_farad = 0.0;
};

const char* usage =
    "usage: elspread moments LINE... --order R[,R...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n"
    "       elspread passivity LINE... --order R[,R...] [--s0 S[,S...]] [--rs OHM] [--cl FARAD]\n";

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
    if (options.orders.empty()) throw InputError("--order is required\n" + std::string(usage));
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

std::vector<double> expansion_points(const Line& line, const Options& options, const std::string& prefix)
{
    std::vector<double> points = options.points;
    if (points.empty()) {
        ExpansionChoice choice = default_expansion_point(line, options.driver_ohm, options.load_farad);
        print(prefix + "elmore_s", choice.elmore);
        print(prefix + "flight_s", choice.flight);
        points.push_back(choice.s0);
    }
    for (size_t k = 0; k < points.size(); ++k) {
        check_expansion_point(line, points[k]);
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

Parameters scaled(const Line& line, int sense)
{
    Parameters parameters = Parameters::mean_of(line);
    for (int i = 0; i < parameters.segments(); ++i) {
        const Segment& segment = line.segments[i];
        parameters.r[i] *= 1.0 + sense * segment.r_bound.value_or(0.0);
        parameters.c[i] *= 1.0 + sense * segment.c_bound.value_or(0.0);
        parameters.l[i] *= 1.0 + sense * segment.l_bound.value_or(0.0);
    }
    return parameters;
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
                settings.push_back({"low", scaled(line, -1)});
                settings.push_back({"high", scaled(line, +1)});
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
    print("largest_real_ratio_max", real_part_worst.value());
    print("asymmetry_max", asymmetry_worst.value());
    print("asymmetry_worst_at", asymmetry_worst.where());
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        Options options = parse_arguments(argc, argv);
        if (options.command == "moments") return run_moments(options);
        if (options.command == "passivity") return run_passivity(options);
        throw InputError("unknown command '" + options.command + "'\n" + usage);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "elspread: " << error.what() << "\n";
        return 1;
    }
}
