#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/response.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/spice/writer.hpp"

#include <chrono>
#include <cmath>
#include <cstdint>
#include <sstream>
#include <stdexcept>

namespace elspread::cli {

namespace {

std::vector<std::pair<std::string, std::vector<double> Parameters::*>> parameter_lists(const Line& line)
{
    std::vector<std::pair<std::string, std::vector<double> Parameters::*>> lists = {{"r", &Parameters::r}, {"c", &Parameters::c}};
    if (line.is_rlc()) lists.push_back({"l", &Parameters::l});
    return lists;
}

double transfer_magnitude(const Eigen::Matrix2cd& z, double source_ohm)
{
    return std::abs(transfer(z, source_ohm));
}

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

}
