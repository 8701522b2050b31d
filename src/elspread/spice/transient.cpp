#include "elspread/spice/transient.hpp"

#include "elspread/reduction/mna.hpp"
#include "elspread/reduction/sampling.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace elspread {

TransientValues transient_values(const Line& line, double source_ohm, double load_farad, double edge)
{
    if (!(edge > 0.0)) throw std::invalid_argument("the edge must be positive");
    if (!(source_ohm > 0.0)) throw std::invalid_argument("the source resistance must be positive");
    if (load_farad < 0.0) throw std::invalid_argument("the load must not be negative");
    TransientValues values;
    values.source_ohm = source_ohm;
    values.load_farad = load_farad;
    values.edge = edge;
    values.edge_start = edge;
    values.step = edge / 400.0;
    double longest = std::max(elmore_constant(line, source_ohm, load_farad), flight_time(line));
    values.stop_limit = 2.0 * edge + 20.0 * longest;
    return values;
}

namespace {

// the judged crossings, where the slope is measured
const char* levels[3] = {"0.2", "0.5", "0.8"};
const char* slope_names[3] = {"slope20", "slope50", "slope80"};

}

std::string transient_run(const Line& line, const Parameters& sample, const std::string& tag,
                          const std::vector<TransientNet>& nets, const TransientValues& values, double step)
{
    std::ostringstream text;
    const char* kinds[3] = {"r", "c", "l"};
    const std::vector<double>* lists[3] = {&sample.r, &sample.c, &sample.l};
    for (int kind = 0; kind < (line.is_rlc() ? 3 : 2); ++kind)
        for (size_t i = 0; i < lists[kind]->size(); ++i)
            text << "alterparam p_" << kinds[kind] << i + 1 << " = " << exact_number((*lists[kind])[i]) << "\n";
    text << "reset\n";
    text << "stop when v(latest) > 0.85\n";
    text << "tran " << exact_number(step) << " " << exact_number(values.stop_limit) << "\n";
    for (const TransientNet& net : nets) {
        std::string name = tag + "_" + net.name + "_";
        std::string far = "v(" + net.name + "_far)";
        text << "meas tran " << name << "delay trig v(" << net.name << "_source) val=0.5 rise=1 targ " << far
             << " val=0.5 rise=1\n";
        text << "meas tran " << name << "slew trig " << far << " val=0.2 rise=1 targ " << far << " val=0.8 rise=1\n";
        // meas takes no deriv inside a control script, so the derivative is a vector of its own
        text << "let " << name << "derivative = deriv(" << far << ")\n";
        for (int k = 0; k < 3; ++k)
            text << "meas tran " << name << slope_names[k] << " find " << name << "derivative when " << far << "=" << levels[k]
                 << " rise=1\n";
    }
    text << "let " << tag << "_points = length(time)\n";
    text << "print " << tag << "_points\n";
    text << "delete all\n";
    return text.str();
}

std::string fill_transient_deck(const std::string& deck_template, const Line& line, const TransientValues& values,
                                const std::vector<TransientNet>& nets, const std::string& runs)
{
    if (nets.empty()) throw std::invalid_argument("the deck needs a net");
    std::ostringstream includes, instances, saved;
    std::string latest;
    ParameterText names = parameter_text(line);
    for (const TransientNet& net : nets) {
        includes << ".include " << net.file << "\n";
        std::string source = net.name + "_source";
        instances << "V" << source << " " << source << " 0 pwl(0 0 " << exact_number(values.edge_start) << " 0 "
                  << exact_number(values.edge_start + values.edge) << " 1)\n";
        instances << "R" << source << " " << source << " " << net.name << "_near " << exact_number(values.source_ohm) << "\n";
        instances << "X" << net.name << " " << net.name << "_near " << net.name << "_far " << net.subcircuit << " "
                  << names.instance << "\n";
        instances << "C" << net.name << "_load " << net.name << "_far 0 " << exact_number(values.load_farad) << "\n";
        saved << "v(" << source << ") v(" << net.name << "_far) ";
        std::string far = "v(" + net.name + "_far)";
        latest = latest.empty() ? far : "min(" + latest + ", " + far + ")";
    }

    std::string text = deck_template;
    auto replace = [&](const std::string& marker, const std::string& value) {
        std::string key = "@" + marker + "@";
        size_t at = text.find(key);
        if (at == std::string::npos) throw std::runtime_error("transient deck template lacks the marker " + key);
        while (at != std::string::npos) {
            text.replace(at, key.size(), value);
            at = text.find(key, at + value.size());
        }
    };
    replace("LINE", line.name);
    replace("INCLUDES", includes.str());
    replace("PARAMETERS", names.parameters);
    replace("NETS", instances.str());
    replace("LATEST", latest);
    replace("SAVED", saved.str());
    replace("RUNS", runs);
    if (text.find('@') != std::string::npos) throw std::runtime_error("transient deck template has an unknown marker");
    return text;
}

namespace {

NetResult read_net(const LogSummary& log, const std::string& tag, const std::string& net)
{
    std::string name = tag + "_" + net + "_";
    NetResult result;
    result.delay = log_measure(log, name + "delay");
    result.slew = log_measure(log, name + "slew");
    if (!(result.slew > 0.0)) throw std::runtime_error(name + "slew is not positive");
    double mean_slope = 0.6 / result.slew;
    for (int k = 0; k < 3; ++k) {
        result.shares[k] = log_measure(log, name + slope_names[k]) / mean_slope;
    }
    return result;
}

}

RunResult read_run(const LogSummary& log, const std::string& tag, const std::vector<std::string>& nets)
{
    if (nets.empty()) throw std::invalid_argument("no net to read");
    RunResult result;
    for (const std::string& net : nets) result.nets[net] = read_net(log, tag, net);
    result.points = log_measure(log, tag + "_points");
    return result;
}

CrossingReport report_crossings(const std::vector<std::pair<std::string, RunResult>>& runs)
{
    CrossingReport report;
    bool first = true;
    for (const auto& run : runs) {
        for (const auto& net : run.second.nets) {
            for (int k = 0; k < 3; ++k) {
                Crossing crossing{run.first, net.first, crossing_percents[k], net.second.shares[k], false};
                if (!std::isfinite(crossing.share)) throw std::runtime_error(run.first + " " + net.first + ": a slope share is not finite");
                crossing.flat = crossing.share < flat_slope_share;
                report.flat_count += crossing.flat;
                if (first || crossing.share < report.flattest.share) report.flattest = crossing;
                first = false;
                report.crossings.push_back(crossing);
            }
        }
    }
    if (first) throw std::invalid_argument("no crossing to report");
    return report;
}

double error_ratio(double full, double reduced)
{
    if (!std::isfinite(full) || !std::isfinite(reduced)) throw std::runtime_error("a non-finite delay or slew");
    return std::abs(reduced - full) / std::max(ratio_share * std::abs(full), ratio_floor_s);
}

double sigma_difference(const std::vector<double>& full, const std::vector<double>& reduced)
{
    if (full.size() != reduced.size()) throw std::invalid_argument("the sample sets are not paired");
    return std::abs(sigma_of(reduced) - sigma_of(full));
}

}
