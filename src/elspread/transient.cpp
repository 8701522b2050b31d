#include "elspread/transient.hpp"

#include "elspread/mna.hpp"
#include "elspread/sampling.hpp"
#include "elspread/writer.hpp"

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

const char* net_names[2] = {"full", "reduced"};

// the crossings either side of 20%, 50% and 80%, for the slope there
const char* levels[6] = {"0.19", "0.21", "0.49", "0.51", "0.79", "0.81"};
const char* level_names[6] = {"t19", "t21", "t49", "t51", "t79", "t81"};

}

std::string transient_run(const Line& line, const Parameters& sample, const std::string& tag, Edge edge,
                          const TransientValues& values, double step)
{
    std::ostringstream text;
    const char* kinds[3] = {"r", "c", "l"};
    const std::vector<double>* lists[3] = {&sample.r, &sample.c, &sample.l};
    for (int kind = 0; kind < (line.is_rlc() ? 3 : 2); ++kind)
        for (size_t i = 0; i < lists[kind]->size(); ++i)
            text << "alterparam p_" << kinds[kind] << i + 1 << " = " << exact_number((*lists[kind])[i]) << "\n";
    bool rise = edge == Edge::rise;
    text << "alterparam v_start = " << (rise ? 0 : 1) << "\n";
    text << "alterparam v_end = " << (rise ? 1 : 0) << "\n";
    text << "reset\n";
    text << (rise ? "stop when v(low) > 0.85\n" : "stop when v(high) < 0.15\n");
    text << "tran " << exact_number(step) << " " << exact_number(values.stop_limit) << "\n";
    const char* sense = rise ? "rise=1" : "fall=1";
    for (const char* net : net_names) {
        std::string name = tag + "_" + net + "_";
        text << "meas tran " << name << "delay trig v(" << net << "_source) val=0.5 " << sense << " targ v(" << net
             << "_far) val=0.5 " << sense << "\n";
        text << "meas tran " << name << "slew trig v(" << net << "_far) val=" << (rise ? "0.2" : "0.8") << " " << sense
             << " targ v(" << net << "_far) val=" << (rise ? "0.8" : "0.2") << " " << sense << "\n";
        for (int k = 0; k < 6; ++k)
            text << "meas tran " << name << level_names[k] << " when v(" << net << "_far)=" << levels[k] << " " << sense << "\n";
    }
    text << "let " << tag << "_points = length(time)\n";
    text << "print " << tag << "_points\n";
    text << "delete all\n";
    return text.str();
}

std::string fill_transient_deck(const std::string& deck_template, const Line& line, const TransientValues& values,
                                const std::string& runs)
{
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
    ParameterText names = parameter_text(line);
    replace("LINE", line.name);
    replace("PARAMETERS", names.parameters);
    replace("INSTANCE", names.instance);
    replace("REDUCED", reduced_subcircuit_name(line));
    replace("FULL", full_subcircuit_name(line));
    replace("EDGE_START", exact_number(values.edge_start));
    replace("EDGE_END", exact_number(values.edge_start + values.edge));
    replace("SOURCE_OHM", exact_number(values.source_ohm));
    replace("LOAD_FARAD", exact_number(values.load_farad));
    replace("RUNS", runs);
    if (text.find('@') != std::string::npos) throw std::runtime_error("transient deck template has an unknown marker");
    return text;
}

namespace {

double measure(const LogSummary& log, const std::string& name)
{
    auto found = log.measures.find(name);
    if (found == log.measures.end()) throw std::runtime_error("no measure " + name + " in the ngspice log");
    return found->second;
}

NetResult read_net(const LogSummary& log, const std::string& tag, const std::string& net)
{
    std::string name = tag + "_" + net + "_";
    NetResult result;
    result.delay = measure(log, name + "delay");
    result.slew = measure(log, name + "slew");
    if (!(result.slew > 0.0)) throw std::runtime_error(name + "slew is not positive");
    double mean_slope = 0.6 / result.slew;
    result.slope_share = INFINITY;
    for (int k = 0; k < 6; k += 2) {
        double span = std::abs(measure(log, name + level_names[k + 1]) - measure(log, name + level_names[k]));
        double share = span > 0.0 ? (0.02 / span) / mean_slope : INFINITY;
        result.slope_share = std::min(result.slope_share, share);
    }
    if (!(result.slope_share >= flat_slope_share))
        throw std::runtime_error(tag + " " + net + ": a crossing lies on a flat part, its slope " +
                                 std::to_string(result.slope_share) + " of the mean 20% to 80% slope");
    return result;
}

}

RunResult read_run(const LogSummary& log, const std::string& tag)
{
    RunResult result;
    result.full = read_net(log, tag, "full");
    result.reduced = read_net(log, tag, "reduced");
    result.points = measure(log, tag + "_points");
    return result;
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
