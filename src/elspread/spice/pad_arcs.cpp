#include "elspread/spice/pad_arcs.hpp"

#include "elspread/spice/writer.hpp"

#include <algorithm>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace elspread {

namespace {

std::string level_source(const std::string& source, double level)
{
    return "alter @" + source + "[pwl] = [ 0 " + exact_number(level) + " 1 " + exact_number(level) + " ]\n";
}

std::string ramp_source(const std::string& source, double from, double to, double start, double end)
{
    return "alter @" + source + "[pwl] = [ 0 " + exact_number(from) + " " + exact_number(start) + " " +
           exact_number(from) + " " + exact_number(end) + " " + exact_number(to) + " ]\n";
}

struct Edge {
    std::string trigger;
    double trigger_high = 0.0;
    bool trigger_rising = true;
    std::string target;
    double target_high = 0.0;
    bool target_rising = true;
};

Edge edge_of(PadArcKind kind, bool rising, const PadLevels& levels)
{
    switch (kind) {
    case PadArcKind::output:
        return {"v(out)", levels.input_high, rising, "v(pad)", levels.pad_high, rising};
    case PadArcKind::enable:
        return {"v(oe_n)", levels.input_high, false, "v(pad)", levels.pad_high, rising};
    case PadArcKind::disable:
        return {"v(oe_n)", levels.input_high, true, "v(pad)", levels.pad_high, rising};
    case PadArcKind::input:
        return {"v(pad)", levels.pad_high, rising, "v(in)", levels.in_high, rising};
    }
    throw std::logic_error("no edge of that arc");
}

std::string sources(PadArcKind kind, bool rising, const PadLevels& levels, double start, double end)
{
    double high = levels.input_high;
    double pad = levels.pad_high;
    std::string text;
    switch (kind) {
    case PadArcKind::output:
        text += ramp_source("vout", rising ? 0.0 : high, rising ? high : 0.0, start, end);
        text += level_source("voe_n", 0.0) + level_source("vpull", 0.0);
        text += "alter rpull = " + exact_number(pad_pull_off_ohm) + "\n";
        break;
    case PadArcKind::enable:
        // OUT holds the level PAD is driven to, and the pull holds PAD at the other rail until then
        text += level_source("vout", rising ? high : 0.0);
        text += ramp_source("voe_n", high, 0.0, start, end);
        text += level_source("vpull", rising ? 0.0 : pad);
        text += "alter rpull = " + exact_number(pad_enable_pull_ohm) + "\n";
        break;
    case PadArcKind::disable:
        // Liberty's rise of a disable leaves a low PAD, which the pull then takes up
        text += level_source("vout", rising ? 0.0 : high);
        text += ramp_source("voe_n", 0.0, high, start, end);
        text += level_source("vpull", rising ? pad : 0.0);
        text += "alter rpull = " + exact_number(pad_disable_pull_ohm) + "\n";
        break;
    case PadArcKind::input:
        text += level_source("vout", 0.0) + level_source("voe_n", high);
        text += ramp_source("vpull", rising ? 0.0 : pad, rising ? pad : 0.0, start, end);
        text += "alter rpull = " + exact_number(pad_input_drive_ohm) + "\n";
        break;
    }
    return text;
}

}

PadLevels pad_levels(const PadPorts& ports, const PadCorner& corner)
{
    PadLevels levels;
    levels.input_high = pin_high(ports, corner, "OUT");
    if (pin_high(ports, corner, "OE_N") != levels.input_high)
        throw std::runtime_error("OUT and OE_N of " + ports.cell + " lie on supplies of different levels");
    levels.pad_high = pin_high(ports, corner, "PAD");
    levels.in_high = pin_high(ports, corner, "IN");
    return levels;
}

std::vector<int> deal_by_cost(const std::vector<double>& costs, int workers)
{
    if (workers < 1) throw std::invalid_argument("jobs are dealt to one worker at least");
    std::vector<std::size_t> order(costs.size());
    for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
    std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return costs[a] > costs[b]; });
    std::vector<double> work(workers, 0.0);
    std::vector<int> worker_of(costs.size(), 0);
    for (std::size_t k : order) {
        int least = static_cast<int>(std::min_element(work.begin(), work.end()) - work.begin());
        worker_of[k] = least;
        work[least] += costs[k];
    }
    return worker_of;
}

std::string pad_arc_tag(PadArcKind kind, int index)
{
    const char* letter = kind == PadArcKind::output    ? "p"
                         : kind == PadArcKind::enable  ? "e"
                         : kind == PadArcKind::disable ? "d"
                                                       : "i";
    return letter + std::to_string(index) + "_";
}

std::string pad_arc_runs(PadArcKind kind, const std::vector<std::pair<int, PadPoint>>& points, const PadPorts& ports,
                         const PadCorner& corner, const PadTiming& timing)
{
    PadLevels levels = pad_levels(ports, corner);
    const PadArcType& type = pad_arc_type(kind);
    std::ostringstream text;
    for (const auto& [index, point] : points) {
        std::string tag = pad_arc_tag(kind, index);
        text << "\n* " << type.name << " point " << index << ": slew " << exact_number(point.slew) << " s, load "
             << exact_number(point.load) << " F\n";
        // the pin an arc does not load keeps the template's 1 fF, so that no run depends on the one before
        text << "alter cload = " << exact_number(kind == PadArcKind::input ? 1e-15 : point.load) << "\n";
        text << "alter cin = " << exact_number(kind == PadArcKind::input ? point.load : 1e-15) << "\n";
        // the ramp is slew over the share of the swing between the slew thresholds
        double ramp_end = timing.start + point.slew / (corner.slew_upper - corner.slew_lower);
        for (bool rising : {true, false}) {
            Edge edge = edge_of(kind, rising, levels);
            std::string name = tag + (rising ? "rise" : "fall");
            std::string cell = tag + (rising ? "cell_rise" : "cell_fall");
            text << sources(kind, rising, levels, timing.start, ramp_end);
            // delete all also drops the saved vectors, so they are saved again after it
            text << "delete all\n";
            text << "save v(out) v(oe_n) v(pad) v(in)\n";
            double stop = edge.target_rising ? 0.95 : 0.05;
            // a disable's target lies at most pad_disable_driven_share and pad_disable_excursion from its rail
            if (kind == PadArcKind::disable) {
                double past = pad_disable_driven_share + pad_disable_excursion + 0.02;
                stop = edge.target_rising ? past : 1.0 - past;
            }
            text << "stop when " << edge.target << (edge.target_rising ? " > " : " < ")
                 << exact_number(stop * edge.target_high) << "\n";
            double step = kind == PadArcKind::input ? timing.input_step : timing.step;
            text << "tran " << exact_number(step) << " " << exact_number(timing.limit) << "\n";

            const char* trigger_edge = edge.trigger_rising ? "rise" : "fall";
            const char* target_edge = edge.target_rising ? "rise" : "fall";
            std::string trigger = "trig " + edge.trigger + " val=" + exact_number(corner.input_threshold * edge.trigger_high) +
                                  " " + trigger_edge + "=1";
            if (kind == PadArcKind::disable) {
                double excursion = (edge.target_rising ? 1.0 : -1.0) * pad_disable_excursion * edge.target_high;
                text << "meas tran " << name << "_start find " << edge.target << " at=" << exact_number(timing.start) << "\n";
                text << "let " << name << "_target = " << name << "_start + " << exact_number(excursion) << "\n";
                text << "meas tran " << cell << " " << trigger << " targ " << edge.target << " val=$&" << name << "_target "
                     << target_edge << "=1\n";
            } else {
                std::string lower = exact_number(corner.slew_lower * edge.target_high);
                std::string upper = exact_number(corner.slew_upper * edge.target_high);
                text << "meas tran " << cell << " " << trigger << " targ " << edge.target
                     << " val=" << exact_number(corner.output_threshold * edge.target_high) << " " << target_edge << "=1\n";
                text << "meas tran " << name << "_transition trig " << edge.target << " val=" << (edge.target_rising ? lower : upper)
                     << " " << target_edge << "=1 targ " << edge.target << " val=" << (edge.target_rising ? upper : lower) << " "
                     << target_edge << "=1\n";
            }
            text << "meas tran " << name << "_reached " << (edge.target_rising ? "max " : "min ") << edge.target << "\n";
        }
    }
    return text.str();
}

std::string fill_pad_arcs_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                               const std::string& netlist, const std::vector<std::string>& order, const std::string& runs)
{
    std::string text = pad_markers(deck_template, ports, corner, netlist);
    text = replace_marker(text, "INSTANCE", pad_instance(ports, order));
    return insert_runs(text, runs);
}

PadArcPoint read_pad_arc_point(const LogSummary& log, PadArcKind kind, int index, const PadPoint& point, const PadLevels& levels)
{
    const PadArcType& type = pad_arc_type(kind);
    std::string tag = pad_arc_tag(kind, index);
    std::string where = std::string(type.name) + " point " + std::to_string(index);
    PadArcPoint result;
    result.point = point;
    for (bool rising : {true, false}) {
        Edge edge = edge_of(kind, rising, levels);
        std::string name = tag + (rising ? "rise" : "fall");
        std::string edge_name = rising ? "rising" : "falling";
        double reached = log_measure(log, name + "_reached");
        double swing = edge.target_high;
        if (kind == PadArcKind::disable) {
            // The level PAD was driven to before the edge, and how far the pull took it. At the kit's slowest
            // corner the pull holds a driven PAD 11% of the swing off its rail, so the level need only lie
            // within pad_disable_driven_share of it, where the excursion still ends short of the stop at half
            // the swing.
            double start = log_measure(log, name + "_start");
            bool driven = rising ? start <= pad_disable_driven_share * swing : start >= (1.0 - pad_disable_driven_share) * swing;
            if (!driven)
                throw std::runtime_error(where + ": PAD stood at " + exact_number(start) + " V before the " + edge_name +
                                         " disable, not at its driven rail");
            double moved = rising ? reached - start : start - reached;
            if (moved < pad_disable_excursion * swing)
                throw std::runtime_error(where + ": PAD moved only " + exact_number(moved) + " V from its driven level on the " +
                                         edge_name + " disable");
        } else {
            bool settled = rising ? reached >= 0.95 * swing : reached <= 0.05 * swing;
            if (!settled)
                throw std::runtime_error(where + ": " + (kind == PadArcKind::input ? "IN" : "PAD") + " reached only " +
                                         exact_number(reached) + " V on the " + edge_name + " edge");
        }
        // a crossing at the wrong edge gives a negative delay, which the positive reader refuses
        double delay = positive_log_measure(log, tag + (rising ? "cell_rise" : "cell_fall"));
        double transition = type.transitions ? positive_log_measure(log, name + "_transition") : 0.0;
        (rising ? result.cell_rise : result.cell_fall) = delay;
        (rising ? result.rise_transition : result.fall_transition) = transition;
    }
    return result;
}

std::string fill_pad_second_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                                 const std::string& netlist, const std::vector<std::string>& order, const PadPoint& point,
                                 double in_load)
{
    PadLevels levels = pad_levels(ports, corner);
    std::string text = pad_markers(deck_template, ports, corner, netlist);
    text = replace_marker(text, "INSTANCE", pad_instance(ports, order));
    double ramp = point.slew / (corner.slew_upper - corner.slew_lower);
    text = replace_marker(text, "OUT_HIGH", exact_number(levels.input_high));
    text = replace_marker(text, "PAD_HIGH", exact_number(levels.pad_high));
    text = replace_marker(text, "RISE_END", exact_number(1e-9 + ramp));
    text = replace_marker(text, "CHARGE_END", exact_number(2e-9 + ramp));
    text = replace_marker(text, "LOAD", exact_number(point.load));
    text = replace_marker(text, "IN_LOAD", exact_number(in_load));
    text = replace_marker(text, "IN_LEVEL", exact_number(corner.input_threshold * levels.input_high));
    text = replace_marker(text, "OUT_LEVEL", exact_number(corner.output_threshold * levels.pad_high));
    text = replace_marker(text, "LOWER", exact_number(corner.slew_lower * levels.pad_high));
    text = replace_marker(text, "UPPER", exact_number(corner.slew_upper * levels.pad_high));
    text = replace_marker(text, "IN_HALF", exact_number(corner.output_threshold * levels.in_high));
    text = replace_marker(text, "IN_LOWER", exact_number(corner.slew_lower * levels.in_high));
    text = replace_marker(text, "IN_UPPER", exact_number(corner.slew_upper * levels.in_high));
    text = replace_marker(text, "EXCURSION", exact_number(pad_disable_excursion * levels.pad_high));
    text = replace_marker(text, "ENABLE_PULL", exact_number(pad_enable_pull_ohm));
    text = replace_marker(text, "DISABLE_PULL", exact_number(pad_disable_pull_ohm));
    text = replace_marker(text, "INPUT_DRIVE", exact_number(pad_input_drive_ohm));
    // the runs name sources as @vout[pwl], so the leftover check looks for markers only
    if (std::regex_search(text, std::regex("@[A-Z_]+@"))) throw std::runtime_error("deck template has an unknown marker");
    return text;
}

double read_second_oe_n_capacitance(const LogSummary& log, const PadLevels& levels)
{
    double capacitance = log_measure(log, "enable_q_oe_n") / levels.input_high;
    if (!(capacitance > 0.0))
        throw std::runtime_error("the second simulation gives OE_N a capacitance that is not positive: " + exact_number(capacitance) + " F");
    return capacitance;
}

std::map<PadArcKind, PadArcPoint> read_pad_second(const LogSummary& log, const PadPoint& point, double in_load,
                                                  const PadLevels& levels)
{
    std::map<PadArcKind, PadArcPoint> result;
    for (const PadArcType& type : pad_arc_types()) {
        std::string name = type.name;
        double reached = log_measure(log, name + "_rise_reached");
        if (type.kind == PadArcKind::disable) {
            double moved = reached - log_measure(log, name + "_rise_start");
            if (moved < pad_disable_excursion * levels.pad_high)
                throw std::runtime_error("the second simulation's PAD moved only " + exact_number(moved) + " V on the disable");
        } else {
            double high = type.kind == PadArcKind::input ? levels.in_high : levels.pad_high;
            if (reached < 0.95 * high)
                throw std::runtime_error("the second simulation's " + name + " edge reached only " + exact_number(reached) + " V");
        }
        PadArcPoint measured;
        measured.point = type.kind == PadArcKind::input ? PadPoint{point.slew, in_load} : point;
        measured.cell_rise = positive_log_measure(log, name + "_cell_rise");
        if (type.transitions) measured.rise_transition = positive_log_measure(log, name + "_rise_transition");
        result[type.kind] = measured;
    }
    return result;
}

}
