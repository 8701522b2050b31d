#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/moments.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/reduction/passivity.hpp"
#include "elspread/reduction/response.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <complex>
#include <stdexcept>

namespace elspread::cli {

namespace {

// the scan runs from --from in 50 steps a decade, 4.7% apart, and stops at the first miss or at 1e4 times
// the lowest point
constexpr int scan_steps_per_decade = 50;
constexpr double band_tolerance = 0.01;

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

}
