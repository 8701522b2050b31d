#include "elspread/spice/pad_path.hpp"

#include "elspread/reduction/sampling.hpp"
#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace elspread {

namespace {

std::string far_end(const TransientNet& net)
{
    return "v(" + net.name + "_far)";
}

void check_sample(const Line& line, const Parameters& sample, int index)
{
    size_t segments = line.segments.size();
    bool rlc = line.is_rlc();
    if (sample.r.size() != segments || sample.c.size() != segments || (rlc && sample.l.size() != segments))
        throw std::invalid_argument("sample " + std::to_string(index) + " does not match the segments of line " + line.name);
}

std::string saved_vectors(const PathEdges& edges)
{
    std::vector<std::string> triggers;
    for (const PathCopy& copy : edges.copies)
        if (std::find(triggers.begin(), triggers.end(), copy.trigger) == triggers.end()) triggers.push_back(copy.trigger);
    std::string saved;
    for (const std::string& trigger : triggers) saved += (saved.empty() ? "" : " ") + trigger;
    for (const PathCopy& copy : edges.copies) saved += " " + copy.end;
    return saved + " v(latest)";
}

double supply_of(const PadPorts& ports, const PadCorner& corner, const std::string& supply)
{
    if (ports.find(supply).role != "supply") throw std::runtime_error(supply + " is not a supply of the port list");
    auto found = corner.supplies.find(supply);
    if (found == corner.supplies.end()) throw std::runtime_error("corner " + corner.name + " has no voltage for " + supply);
    return found->second;
}

}

std::string path_latest(const PathEdges& edges, const PadCorner& corner)
{
    if (edges.copies.empty()) throw std::invalid_argument("the path deck needs a net");
    std::string lowest, highest;
    for (const PathCopy& copy : edges.copies) {
        lowest = lowest.empty() ? copy.end : "min(" + lowest + ", " + copy.end + ")";
        highest = highest.empty() ? copy.end : "max(" + highest + ", " + copy.end + ")";
    }
    double threshold = corner.input_threshold * edges.source_high;
    return edges.copies.front().trigger + " > " + exact_number(threshold) + " ? " + lowest + " : " + highest;
}

std::string path_alterations(const PathLine& path_line, const Parameters& sample)
{
    const char* kinds[3] = {"r", "c", "l"};
    const std::vector<double>* lists[3] = {&sample.r, &sample.c, &sample.l};
    std::ostringstream text;
    for (int kind = 0; kind < (path_line.line.is_rlc() ? 3 : 2); ++kind)
        for (size_t i = 0; i < lists[kind]->size(); ++i)
            text << "alterparam " << path_line.prefix << kinds[kind] << i + 1 << " = " << exact_number((*lists[kind])[i]) << "\n";
    return text.str();
}

std::string path_edge_run(bool rising, double ramp_end, const PathEdges& edges, const PadTiming& timing)
{
    if (edges.sources.empty() || edges.copies.empty()) throw std::invalid_argument("the path deck needs a source and a net");
    std::string from = exact_number(rising ? 0.0 : edges.source_high);
    std::string to = exact_number(rising ? edges.source_high : 0.0);
    std::ostringstream text;
    for (const std::string& source : edges.sources)
        text << "alter @" << source << "[pwl] = [ 0 " << from << " " << exact_number(timing.start) << " " << from << " "
             << exact_number(ramp_end) << " " << to << " ]\n";
    // delete all also drops the saved vectors, so they are saved again after it
    text << "delete all\n";
    text << "save " << saved_vectors(edges) << "\n";
    if (rising)
        text << "stop when v(latest) > " << exact_number(0.95 * edges.end_high) << "\n";
    else
        text << "stop when v(latest) < " << exact_number(0.05 * edges.end_high) << "\n";
    text << "tran " << exact_number(timing.step) << " " << exact_number(timing.limit) << "\n";
    return text.str();
}

std::string path_edge_measures(bool rising, const std::string& tag, const PathEdges& edges, const PadCorner& corner)
{
    std::string lower = exact_number(corner.slew_lower * edges.end_high);
    std::string upper = exact_number(corner.slew_upper * edges.end_high);
    const char* edge = rising ? "rise" : "fall";
    std::ostringstream text;
    for (const PathCopy& copy : edges.copies) {
        std::string name = tag + copy.name + "_" + edge + "_";
        text << "meas tran " << name << "delay trig " << copy.trigger << " val="
             << exact_number(corner.input_threshold * edges.source_high) << " " << edge << "=1 targ " << copy.end
             << " val=" << exact_number(corner.output_threshold * edges.end_high) << " " << edge << "=1\n";
        text << "meas tran " << name << "transition trig " << copy.end << " val=" << (rising ? lower : upper) << " "
             << edge << "=1 targ " << copy.end << " val=" << (rising ? upper : lower) << " " << edge << "=1\n";
        text << "meas tran " << name << "reached " << (rising ? "max " : "min ") << copy.end << "\n";
    }
    return text.str();
}

std::string path_sample(const std::vector<PathLine>& lines, const std::vector<Parameters>& sample, int index,
                        const PathEdges& edges, double ramp_end, const PadCorner& corner, const PadTiming& timing,
                        bool first)
{
    if (lines.size() != sample.size())
        throw std::invalid_argument("sample " + std::to_string(index) + " does not give every line of the path");
    for (size_t k = 0; k < lines.size(); ++k) check_sample(lines[k].line, sample[k], index);
    std::string tag = "s" + std::to_string(index) + "_";

    std::ostringstream text;
    text << "\n* sample " << index << "\n";
    if (!first) {
        for (size_t k = 0; k < lines.size(); ++k) text << path_alterations(lines[k], sample[k]);
        text << "reset\n";
    }
    text << "rusage totalcputime\n";
    for (bool rising : {true, false}) {
        text << path_edge_run(rising, ramp_end, edges, timing);
        text << "rusage totalcputime\n";
        text << path_edge_measures(rising, tag, edges, corner);
    }
    return text.str();
}

std::string path_parameters(const std::vector<PathLine>& lines, const std::vector<Parameters>& sample)
{
    if (lines.size() != sample.size()) throw std::invalid_argument("the first sample does not give every line of the path");
    std::string text;
    for (size_t k = 0; k < lines.size(); ++k) {
        check_sample(lines[k].line, sample[k], 1);
        text += parameter_text(lines[k].line, sample[k], lines[k].prefix).parameters;
    }
    return text;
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

PathEdges pad_path_edges(const std::vector<TransientNet>& nets, const PadPorts& ports, const PadCorner& corner)
{
    PathEdges edges;
    edges.sources = {"vout"};
    edges.source_high = pin_high(ports, corner, "OUT");
    edges.end_high = pin_high(ports, corner, "PAD");
    for (const TransientNet& net : nets) edges.copies.push_back({net.name, "v(out)", far_end(net)});
    return edges;
}

std::string pad_path_latest(const std::vector<TransientNet>& nets, const PadPorts& ports, const PadCorner& corner)
{
    return path_latest(pad_path_edges(nets, ports, corner), corner);
}

std::string pad_path_sample(const Line& line, const Parameters& sample, int index, const std::vector<TransientNet>& nets,
                            const PadPorts& ports, const PadCorner& corner, const PadPathValues& values, bool first)
{
    // the ramp is the slew over the share of the swing between the slew thresholds
    double ramp_end = values.timing.start + values.slew / (corner.slew_upper - corner.slew_lower);
    return path_sample({{line, "p_"}}, {sample}, index, pad_path_edges(nets, ports, corner), ramp_end, corner,
                       values.timing, first);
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
    text = replace_marker(text, "PARAMETERS", path_parameters({{line, "p_"}}, {first_sample}));
    text = replace_marker(text, "OUT_HIGH", exact_number(pin_high(ports, corner, "OUT")));
    text = replace_marker(text, "NETS", pad_path_nets(line, nets, ports, order, values.load));
    text = replace_marker(text, "LATEST", pad_path_latest(nets, ports, corner));
    return insert_runs(text, runs);
}

std::string core_instance(const CoreCell& cell, const std::string& net)
{
    std::ostringstream text;
    text << "X" << net << "_core";
    int ends = 0;
    for (const std::string& port : cell.order) {
        std::string node;
        if (port == "A" || port == "X") {
            node = net + "_" + pad_node(port);
            ++ends;
        } else if (port == "VPWR" || port == "VPB") {
            node = pad_node("VCCD");
        } else if (port == "VGND" || port == "VNB") {
            node = pad_node("VSSD");
        } else {
            throw std::runtime_error("the core cell " + cell.name + " has a port " + port + " that the path does not connect");
        }
        text << " " << node;
    }
    if (ends != 2) throw std::runtime_error("the core cell " + cell.name + " lacks its input A or its output X");
    text << " " << cell.name << "\n";
    return text.str();
}

std::vector<PathLine> board_core_lines(const Line& board, const Line& route)
{
    return {{board, "p_"}, {route, "route_"}};
}

std::string board_core_nets(const Line& board, const Line& route, const std::vector<BoardCoreNet>& nets,
                            const PadPorts& ports, const std::vector<std::string>& order, const CoreCell& cell,
                            const PadCorner& corner, const BoardCoreValues& values)
{
    if (nets.empty()) throw std::invalid_argument("the path deck needs a net");
    // a tagged pad's IN lies on a node of its own, unless the port list ties it
    const std::string& in_role = ports.find("IN").role;
    if (in_role != "open" && in_role != "pin")
        throw std::runtime_error("the port list of " + ports.cell + " gives IN the role " + in_role + ", not a pin or open");
    supply_of(ports, corner, "VCCD");
    supply_of(ports, corner, "VSSD");
    ParameterText board_names = parameter_text(board, Parameters::mean_of(board), "p_");
    ParameterText route_names = parameter_text(route, Parameters::mean_of(route), "route_");
    double high = pin_high(ports, corner, "PAD");
    std::ostringstream text;
    for (const BoardCoreNet& net : nets) {
        std::string name = net.name;
        text << "\nV" << name << "_source " << name << "_source 0 pwl(0 0 " << exact_number(values.timing.start) << " 0 "
             << exact_number(values.timing.start + values.edge) << " " << exact_number(high) << ")\n";
        text << "R" << name << "_source " << name << "_source " << name << "_far " << exact_number(values.source_ohm) << "\n";
        text << "X" << name << "_board " << name << "_pad " << name << "_far " << net.board.subcircuit << " "
             << board_names.instance << "\n";
        text << pad_instance(ports, order, name);
        text << "X" << name << "_route " << name << "_in " << name << "_a " << net.route.subcircuit << " "
             << route_names.instance << "\n";
        text << core_instance(cell, name);
        text << "C" << name << "_load " << name << "_x 0 " << exact_number(values.load) << "\n";
    }
    return text.str();
}

PathEdges board_core_edges(const std::vector<BoardCoreNet>& nets, const PadPorts& ports, const PadCorner& corner)
{
    PathEdges edges;
    edges.source_high = pin_high(ports, corner, "PAD");
    edges.end_high = supply_of(ports, corner, "VCCD");
    for (const BoardCoreNet& net : nets) {
        edges.sources.push_back("v" + net.name + "_source");
        edges.copies.push_back({net.name, "v(" + net.name + "_source)", "v(" + net.name + "_x)"});
    }
    return edges;
}

std::string board_core_sample(const Line& board, const Line& route, const Parameters& board_sample,
                              const Parameters& route_sample, int index, const std::vector<BoardCoreNet>& nets,
                              const PadPorts& ports, const PadCorner& corner, const BoardCoreValues& values, bool first)
{
    return path_sample(board_core_lines(board, route), {board_sample, route_sample}, index,
                       board_core_edges(nets, ports, corner), values.timing.start + values.edge, corner, values.timing,
                       first);
}

std::string fill_board_core_deck(const std::string& deck_template, const Line& board, const Line& route,
                                 const std::vector<BoardCoreNet>& nets, const PadPorts& ports, const PadCorner& corner,
                                 const std::string& netlist, const std::vector<std::string>& order, const CoreCell& cell,
                                 const BoardCoreValues& values, const Parameters& first_board,
                                 const Parameters& first_route, const std::string& runs)
{
    // copies may share a file, which is included once
    std::vector<std::string> files;
    for (const BoardCoreNet& net : nets)
        for (const std::string& file : {net.board.file, net.route.file})
            if (std::find(files.begin(), files.end(), file) == files.end()) files.push_back(file);
    std::string includes;
    for (const std::string& file : files) includes += ".include " + file + "\n";
    std::string text = pad_markers(deck_template, ports, corner, netlist);
    text = replace_marker(text, "LINE", board.name);
    text = replace_marker(text, "ROUTE", route.name);
    text = replace_marker(text, "CORE_CELL", cell.name);
    text = replace_marker(text, "CORE", cell.netlist);
    text = replace_marker(text, "INCLUDES", includes);
    text = replace_marker(text, "PARAMETERS", path_parameters(board_core_lines(board, route), {first_board, first_route}));
    text = replace_marker(text, "OE_N_HIGH", exact_number(pin_high(ports, corner, "OE_N")));
    text = replace_marker(text, "NETS", board_core_nets(board, route, nets, ports, order, cell, corner, values));
    text = replace_marker(text, "LATEST", path_latest(board_core_edges(nets, ports, corner), corner));
    return insert_runs(text, runs);
}

PathSample read_pad_path_sample(const LogSummary& log, int index, const std::vector<std::string>& nets, double end_high)
{
    if (nets.empty()) throw std::invalid_argument("no net to read");
    std::string tag = "s" + std::to_string(index) + "_";
    PathSample result;
    for (const std::string& net : nets) {
        std::string name = tag + net + "_";
        // a run that ended on its time limit has not settled, and its transition may be cut short
        double rise_reached = log_measure(log, name + "rise_reached");
        double fall_reached = log_measure(log, name + "fall_reached");
        if (rise_reached < 0.95 * end_high || fall_reached > 0.05 * end_high)
            throw std::runtime_error("sample " + std::to_string(index) + " did not settle: the end of " + net +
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

PathsWorst worst_over_paths(const std::vector<std::pair<std::string, PathFigures>>& paths)
{
    if (paths.empty()) throw std::invalid_argument("no path to judge");
    std::set<std::string> names;
    PathsWorst worst;
    for (const auto& [name, figures] : paths) {
        if (!names.insert(name).second) throw std::invalid_argument("path " + name + " is judged twice");
        worst.delay_ratio.offer(figures.delay_ratio.value(), name + "." + figures.delay_ratio.where());
        worst.slew_ratio.offer(figures.slew_ratio.value(), name + "." + figures.slew_ratio.where());
    }
    return worst;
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
