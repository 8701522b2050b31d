#include "elspread/spice/pad_path.hpp"

#include "elspread/reduction/sampling.hpp"
#include "elspread/spice/writer.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace elspread {

namespace {

std::string far_end(const TransientNet& net)
{
    return "v(" + net.name + "_far)";
}

}

std::string pad_path_nets(const Line& line, const std::vector<TransientNet>& nets, const PadPorts& ports,
                          const std::vector<std::string>& order, double load)
{
    if (nets.empty()) throw std::invalid_argument("the path deck needs a net");
    ParameterText names = parameter_text(line);
    std::ostringstream text;
    for (const TransientNet& net : nets) {
        text << "\n" << pad_instance(ports, order, net.name);
        text << "X" << net.name << " " << net.name << "_pad " << net.name << "_far " << net.subcircuit << " "
             << names.instance << "\n";
        text << "C" << net.name << "_load " << net.name << "_far 0 " << exact_number(load) << "\n";
    }
    return text.str();
}

std::string pad_path_latest(const std::vector<TransientNet>& nets, const PadPorts& ports, const PadCorner& corner)
{
    if (nets.empty()) throw std::invalid_argument("the path deck needs a net");
    std::string lowest, highest;
    for (const TransientNet& net : nets) {
        lowest = lowest.empty() ? far_end(net) : "min(" + lowest + ", " + far_end(net) + ")";
        highest = highest.empty() ? far_end(net) : "max(" + highest + ", " + far_end(net) + ")";
    }
    double threshold = corner.input_threshold * pin_high(ports, corner, "OUT");
    return "v(out) > " + exact_number(threshold) + " ? " + lowest + " : " + highest;
}

std::string pad_path_sample(const Line& line, const Parameters& sample, int index, const std::vector<TransientNet>& nets,
                            const PadPorts& ports, const PadCorner& corner, const PadPathValues& values, bool first)
{
    std::string tag = "s" + std::to_string(index) + "_";
    const PadTiming& timing = values.timing;

    std::ostringstream text;
    text << "\n* sample " << index << "\n";
    if (!first) {
        const char* kinds[3] = {"r", "c", "l"};
        const std::vector<double>* lists[3] = {&sample.r, &sample.c, &sample.l};
        for (int kind = 0; kind < (line.is_rlc() ? 3 : 2); ++kind) {
            if (lists[kind]->size() != line.segments.size())
                throw std::invalid_argument("sample " + std::to_string(index) + " does not match the line's segments");
            for (size_t i = 0; i < lists[kind]->size(); ++i)
                text << "alterparam p_" << kinds[kind] << i + 1 << " = " << exact_number((*lists[kind])[i]) << "\n";
        }
        text << "reset\n";
    }
    text << "rusage totalcputime\n";
    double ramp_end = timing.start + values.slew / (corner.slew_upper - corner.slew_lower);
    std::string saved = "v(out)";
    for (const TransientNet& net : nets) saved += " " + far_end(net);
    saved += " v(latest)";
    for (bool rising : {true, false}) {
        const char* edge = rising ? "rise" : "fall";
        text << pad_edge_run(rising, ramp_end, saved, "v(latest)", ports, corner, timing);
        text << "rusage totalcputime\n";
        for (const TransientNet& net : nets) {
            std::string name = tag + net.name + "_" + edge + "_";
            text << pad_edge_measures(rising, name + "delay", name + "transition", name + "reached", far_end(net), ports, corner);
        }
    }
    return text.str();
}

std::string fill_pad_path_deck(const std::string& deck_template, const Line& line, const std::vector<TransientNet>& nets,
                               const PadPorts& ports, const PadCorner& corner, const std::string& netlist,
                               const std::vector<std::string>& order, const PadPathValues& values,
                               const Parameters& first_sample, const std::string& runs)
{
    std::ostringstream includes;
    for (const TransientNet& net : nets) includes << ".include " << net.file << "\n";
    std::string text = pad_markers(deck_template, ports, corner, netlist);
    text = replace_marker(text, "LINE", line.name);
    text = replace_marker(text, "INCLUDES", includes.str());
    text = replace_marker(text, "PARAMETERS", parameter_text(line, first_sample).parameters);
    text = replace_marker(text, "OUT_HIGH", exact_number(pin_high(ports, corner, "OUT")));
    text = replace_marker(text, "NETS", pad_path_nets(line, nets, ports, order, values.load));
    text = replace_marker(text, "LATEST", pad_path_latest(nets, ports, corner));
    return insert_runs(text, runs);
}

PathSample read_pad_path_sample(const LogSummary& log, int index, const std::vector<std::string>& nets, double pad_high)
{
    if (nets.empty()) throw std::invalid_argument("no net to read");
    std::string tag = "s" + std::to_string(index) + "_";
    PathSample result;
    for (const std::string& net : nets) {
        std::string name = tag + net + "_";
        // a run that ended on its time limit has not settled, and its transition may be cut short
        double rise_reached = log_measure(log, name + "rise_reached");
        double fall_reached = log_measure(log, name + "fall_reached");
        if (rise_reached < 0.95 * pad_high || fall_reached > 0.05 * pad_high)
            throw std::runtime_error("sample " + std::to_string(index) + " did not settle: the far end of " + net +
                                     " reached " + exact_number(rise_reached) + " V rising and " +
                                     exact_number(fall_reached) + " V falling");
        PathNet measured;
        measured.rise.delay = positive_log_measure(log, name + "rise_delay");
        measured.rise.transition = positive_log_measure(log, name + "rise_transition");
        measured.fall.delay = positive_log_measure(log, name + "fall_delay");
        measured.fall.transition = positive_log_measure(log, name + "fall_transition");
        result[net] = measured;
    }
    return result;
}

PathFigures path_figures(const std::vector<std::pair<int, PathSample>>& samples, const std::string& reduced)
{
    if (samples.empty()) throw std::invalid_argument("no sample to judge");
    PathFigures figures;
    std::vector<double> rise_delays, fall_delays, rise_transitions, fall_transitions;
    for (const auto& [index, sample] : samples) {
        auto full_found = sample.find("full");
        auto reduced_found = sample.find(reduced);
        if (full_found == sample.end() || reduced_found == sample.end())
            throw std::invalid_argument("sample " + std::to_string(index) + " lacks the full or the " + reduced + " net");
        const PathNet& full = full_found->second;
        const PathNet& model = reduced_found->second;
        std::string at = "s" + std::to_string(index);
        figures.delay_ratio.offer(error_ratio(full.rise.delay, model.rise.delay), at + ".rise");
        figures.delay_ratio.offer(error_ratio(full.fall.delay, model.fall.delay), at + ".fall");
        figures.slew_ratio.offer(error_ratio(full.rise.transition, model.rise.transition), at + ".rise");
        figures.slew_ratio.offer(error_ratio(full.fall.transition, model.fall.transition), at + ".fall");
        figures.rise_delay_ps.offer(std::abs(model.rise.delay - full.rise.delay) * 1e12, at);
        figures.fall_delay_ps.offer(std::abs(model.fall.delay - full.fall.delay) * 1e12, at);
        figures.rise_transition_ps.offer(std::abs(model.rise.transition - full.rise.transition) * 1e12, at);
        figures.fall_transition_ps.offer(std::abs(model.fall.transition - full.fall.transition) * 1e12, at);
        rise_delays.push_back(full.rise.delay);
        fall_delays.push_back(full.fall.delay);
        rise_transitions.push_back(full.rise.transition);
        fall_transitions.push_back(full.fall.transition);
    }
    figures.full_rise_delay_mean = mean_of(rise_delays);
    figures.full_fall_delay_mean = mean_of(fall_delays);
    figures.full_rise_transition_mean = mean_of(rise_transitions);
    figures.full_fall_transition_mean = mean_of(fall_transitions);
    return figures;
}

SessionTimes session_times(const std::vector<double>& elapsed, int samples, const std::string& log)
{
    if (samples < 1) throw std::invalid_argument("a session runs at least one sample");
    size_t expected = 1 + 3 * static_cast<size_t>(samples);
    if (elapsed.size() != expected)
        throw std::runtime_error(log + ": " + std::to_string(elapsed.size()) + " rusage times for " +
                                 std::to_string(samples) + " samples, not " + std::to_string(expected));
    SessionTimes times;
    times.load = elapsed.front();
    for (size_t k = 1; k < elapsed.size(); ++k) {
        double step = elapsed[k] - elapsed[k - 1];
        if (step < 0.0) throw std::runtime_error(log + ": rusage time " + std::to_string(k + 1) + " is below the one before it");
        // each sample's first time follows its reset
        ((k - 1) % 3 == 0 ? times.load : times.simulate) += step;
    }
    return times;
}

}
