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
    values.window = window_edges * edge;
    double longest = std::max(elmore_constant(line, source_ohm, load_farad), flight_time(line));
    values.stop_limit = 2.0 * edge + 20.0 * longest + values.window;
    return values;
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

    // a reset drops the saved vectors, so each run saves its own after it
    text << "save";
    for (const TransientNet& net : nets) text << " v(" << net.name << "_source) v(" << net.name << "_far)";
    text << " v(latest)\n";

    // Stop once the latest far end has crossed 50%, then resume to the window's end past that point and
    // on until every far end stands past 80%, where each slew ends.
    text << "stop when v(latest) > 0.5\n";
    text << "tran " << exact_number(step) << " " << exact_number(values.stop_limit) << "\n";
    text << "let " << tag << "_window = time[length(time) - 1] + " << exact_number(values.window) << "\n";
    text << "delete all\n";
    text << "stop when time > $&" << tag << "_window when v(latest) > 0.8\n";
    text << "resume\n";

    text << "wrdata " << tag << ".txt v(" << nets.front().name << "_source)";
    for (const TransientNet& net : nets) text << " v(" << net.name << "_far)";
    text << "\n";
    text << "let " << tag << "_points = length(time)\n";
    text << "print " << tag << "_points\n";
    text << "delete all\n";
    return text.str();
}

std::string fill_transient_deck(const std::string& deck_template, const Line& line, const TransientValues& values,
                                const std::vector<TransientNet>& nets, const std::string& runs)
{
    if (nets.empty()) throw std::invalid_argument("the deck needs a net");
    std::ostringstream includes, instances;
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
    replace("RUNS", runs);
    if (text.find('@') != std::string::npos) throw std::runtime_error("transient deck template has an unknown marker");
    return text;
}

namespace {

struct Point {
    double time = 0.0;
    double value = 0.0;
};

double crossing_time(const Point& before, const Point& after, double level)
{
    return before.time + (level - before.value) * (after.time - before.time) / (after.value - before.value);
}

// the first time the samples rise through level at or after index from; -1 when they never do
int rising_index(const std::vector<Point>& points, double level, size_t from)
{
    for (size_t i = std::max<size_t>(from, 1); i < points.size(); ++i)
        if (points[i - 1].value < level && points[i].value >= level) return static_cast<int>(i);
    return -1;
}

// The derivative at each sample from the parabola through it and its neighbours, one-sided at the ends,
// as ngspice's deriv takes it at its default degree of two.
std::vector<double> derivative(const std::vector<Point>& points)
{
    size_t n = points.size();
    std::vector<double> slope(n, 0.0);
    for (size_t i = 0; i < n; ++i) {
        size_t middle = std::min(std::max<size_t>(i, 1), n - 2);
        double h1 = points[middle].time - points[middle - 1].time;
        double h2 = points[middle + 1].time - points[middle].time;
        double v0 = points[middle - 1].value, v1 = points[middle].value, v2 = points[middle + 1].value;
        double first = (v1 - v0) / h1, second = (v2 - v1) / h2;
        double curvature = (second - first) / (h1 + h2);
        if (i < middle) slope[i] = first - curvature * h1;
        else if (i > middle) slope[i] = second + curvature * h2;
        else slope[i] = (first * h2 + second * h1) / (h1 + h2);
    }
    return slope;
}

// the derivative at a crossing inside the interval ending at index, interpolated in time
double slope_at(const std::vector<Point>& points, const std::vector<double>& slope, int index, double time)
{
    const Point& before = points[index - 1];
    const Point& after = points[index];
    double share = (time - before.time) / (after.time - before.time);
    return slope[index - 1] + share * (slope[index] - slope[index - 1]);
}

}

NetResult far_end_edge(const std::vector<double>& time, const std::vector<double>& far, double source_middle,
                       double edge)
{
    if (time.size() != far.size()) throw std::invalid_argument("the far end and its time differ in length");
    if (!(edge > 0.0)) throw std::invalid_argument("the edge must be positive");

    // samples in order, a repeated time keeping its later value
    std::vector<Point> points;
    for (size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(far[i])) throw std::runtime_error("a far-end sample is not finite");
        if (!points.empty() && time[i] < points.back().time) throw std::runtime_error("the far end's time runs backwards");
        if (!points.empty() && time[i] == points.back().time) points.pop_back();
        points.push_back({time[i], far[i]});
    }
    if (points.size() < 3) throw std::runtime_error("the far end has fewer than three samples");
    if (points.front().value >= 0.5) throw std::runtime_error("the far end starts at or past 50%");

    int first = rising_index(points, 0.5, 1);
    if (first < 0) throw std::runtime_error("the far end never crosses 50%");
    NetResult result;
    double first_time = crossing_time(points[first - 1], points[first], 0.5);
    result.window_end = first_time + window_edges * edge;
    if (points.back().time < result.window_end)
        throw std::runtime_error("the run ends at " + exact_number(points.back().time) + " s, before the window's end at " +
                                 exact_number(result.window_end) + " s");

    // the window's samples, ending on the level interpolated at its end
    std::vector<Point> window;
    for (const Point& point : points) {
        if (point.time >= result.window_end) {
            const Point& before = window.back();
            double share = (result.window_end - before.time) / (point.time - before.time);
            window.push_back({result.window_end, before.value + share * (point.value - before.value)});
            break;
        }
        window.push_back(point);
    }

    // every 50% crossing in the window
    std::vector<int> crossings;
    for (size_t i = 1; i < window.size(); ++i)
        if ((window[i - 1].value >= 0.5) != (window[i].value >= 0.5)) crossings.push_back(static_cast<int>(i));
    if (window.back().value < 0.5) throw std::runtime_error("the far end ends its window below 50%");
    int last = crossings.back();
    double last_time = crossing_time(window[last - 1], window[last], 0.5);
    result.crossings = static_cast<int>(crossings.size());
    result.first_delay = first_time - source_middle;
    result.delay = last_time - source_middle;
    result.late = last_time > result.window_end - edge;

    // clearance up to the return, margin from the first peak past the last crossing
    size_t clear_end = crossings.size() > 1 ? static_cast<size_t>(crossings[1]) : window.size();
    result.clearance = 0.0;
    for (size_t i = static_cast<size_t>(first); i < clear_end; ++i) result.clearance = std::max(result.clearance, window[i].value - 0.5);
    size_t peak = window.size();
    for (size_t i = static_cast<size_t>(last); i + 1 < window.size(); ++i)
        if (window[i + 1].value < window[i].value) {
            peak = i;
            break;
        }
    result.margin = window.back().value - 0.5;
    for (size_t i = peak; i < window.size(); ++i) result.margin = std::min(result.margin, window[i].value - 0.5);

    // slew and slopes on the gated crossing's edge
    int low = -1;
    for (int i = 1; i <= last; ++i)
        if (points[i - 1].value < 0.2 && points[i].value >= 0.2) low = i;
    int high = rising_index(points, 0.8, static_cast<size_t>(last));
    if (low < 0) throw std::runtime_error("the far end has no 20% crossing before its gated crossing");
    if (high < 0) throw std::runtime_error("the far end has no 80% crossing after its gated crossing");
    double low_time = crossing_time(points[low - 1], points[low], 0.2);
    double high_time = crossing_time(points[high - 1], points[high], 0.8);
    result.slew = high_time - low_time;
    if (!(result.slew > 0.0)) throw std::runtime_error("the far end's slew is not positive");
    std::vector<double> slope = derivative(points);
    double mean_slope = 0.6 / result.slew;
    result.shares[0] = slope_at(points, slope, low, low_time) / mean_slope;
    result.shares[1] = slope_at(points, slope, last, last_time) / mean_slope;
    result.shares[2] = slope_at(points, slope, high, high_time) / mean_slope;
    return result;
}

namespace {

const std::vector<double>& column(const Table& waves, const std::vector<std::vector<double>>& columns, const std::string& name,
                                  const std::string& tag)
{
    auto found = std::find(waves.names.begin(), waves.names.end(), name);
    if (found == waves.names.end()) throw std::runtime_error(tag + ": the table has no column " + name);
    return columns[found - waves.names.begin()];
}

}

RunResult read_run(const Table& waves, const LogSummary& log, const std::string& tag, const std::vector<std::string>& nets,
                   double edge)
{
    if (nets.empty()) throw std::invalid_argument("no net to read");
    if (nets.front() != "full") throw std::invalid_argument("the first net must be the full one");
    std::vector<std::vector<double>> columns(waves.names.size());
    for (const auto& row : waves.rows) {
        if (row.size() != waves.names.size()) throw std::runtime_error(tag + ": a table row of the wrong width");
        for (size_t k = 0; k < row.size(); ++k) columns[k].push_back(row[k]);
    }
    const std::vector<double>& time = column(waves, columns, "time", tag);
    double source_middle = -1.0;
    const std::vector<double>& source = column(waves, columns, "v(full_source)", tag);
    for (size_t i = 1; i < source.size() && source_middle < 0.0; ++i)
        if (source[i - 1] < 0.5 && source[i] >= 0.5) source_middle = crossing_time({time[i - 1], source[i - 1]}, {time[i], source[i]}, 0.5);
    if (source_middle < 0.0) throw std::runtime_error(tag + ": the source never crosses 50%");

    RunResult result;
    const std::vector<double>& full = column(waves, columns, "v(full_far)", tag);
    for (const std::string& net : nets) {
        const std::vector<double>& far = column(waves, columns, "v(" + net + "_far)", tag);
        try {
            result.nets[net] = far_end_edge(time, far, source_middle, edge);
        } catch (const std::exception& error) {
            throw std::runtime_error(tag + " " + net + ": " + error.what());
        }
        if (net == "full") continue;
        double largest = 0.0;
        for (size_t i = 0; i < far.size(); ++i) largest = std::max(largest, std::abs(far[i] - full[i]));
        result.differences[net] = largest;
    }
    result.points = log_measure(log, tag + "_points");
    return result;
}

RunResult read_run_folder(const std::string& folder, const LogSummary& log, const std::string& tag,
                          const std::vector<std::string>& nets, double edge)
{
    return read_run(read_table(folder + "/" + tag + ".txt"), log, tag, nets, edge);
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

int sample_number(const std::string& tag)
{
    if (tag.size() < 2 || tag[0] != 's' || tag.find_first_not_of("0123456789", 1) != std::string::npos)
        throw std::invalid_argument("not a sample tag: '" + tag + "'");
    return std::stoi(tag.substr(1));
}

std::set<int> floor_samples(const std::vector<std::pair<std::string, RunResult>>& runs, const CrossingReport& report)
{
    if (runs.empty()) throw std::invalid_argument("no run to floor");
    std::set<int> samples = {1, sample_number(report.flattest.run)};
    for (const auto& run : runs)
        for (const auto& net : run.second.nets)
            if (net.second.crossings > 1) samples.insert(sample_number(run.first));
    return samples;
}

bool margin_flagged(const RunResult& run, const std::string& net)
{
    double margin = std::min(run.nets.at("full").margin, run.nets.at(net).margin);
    return margin < run.differences.at(net);
}

double bound_ratio(double difference, double bound, double floor_change)
{
    for (double value : {difference, bound, floor_change})
        if (!(value >= 0.0) || !std::isfinite(value)) throw std::runtime_error("a bound ratio of a negative or non-finite value");
    return difference / (bound + std::max(floor_change, resolved_voltage));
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
