#pragma once

#include "elspread/spice/playback.hpp"

#include <map>
#include <string>
#include <vector>

namespace elspread {

struct TransientValues {
    double source_ohm = 0.0;
    double load_farad = 0.0;
    double edge = 0.0;
    double edge_start = 0.0;
    double step = 0.0;
    double stop_limit = 0.0;
};

// The ramp starts after one edge, the maximum step is 1/400 of the edge, and a run that has not
// stopped on its far-end condition ends at the edge plus 20 times the longer of the Elmore constant and
// the flight time of the mean line.
TransientValues transient_values(const Line& line, double source_ohm, double load_farad, double edge);

// A net of the transient deck: the full ladder ("full") or a reduced model named by its basis, with the
// file and subcircuit that hold it.
struct TransientNet {
    std::string name;
    std::string file;
    std::string subcircuit;
};

// One rising run at one sample: alterparam lines, a stop once every far end is past 85% of the swing,
// the transient, and the measures named TAG_NET_NAME.
std::string transient_run(const Line& line, const Parameters& sample, const std::string& tag,
                          const std::vector<TransientNet>& nets, const TransientValues& values, double step);

std::string fill_transient_deck(const std::string& deck_template, const Line& line, const TransientValues& values,
                                const std::vector<TransientNet>& nets, const std::string& runs);

// The crossings whose slope is judged, in percent of the swing.
constexpr int crossing_percents[3] = {20, 50, 80};

struct NetResult {
    double delay = 0.0;
    double slew = 0.0;
    double shares[3] = {0.0, 0.0, 0.0};
};

struct RunResult {
    std::map<std::string, NetResult> nets;
    double points = 0.0;
};

// Reads one run's measures for the named nets from a log summary. A missing measure fails.
RunResult read_run(const LogSummary& log, const std::string& tag, const std::vector<std::string>& nets);

// A crossing whose slope is below this share of the mean 20% to 80% slope lies on a flat part.
constexpr double flat_slope_share = 0.2;

struct Crossing {
    std::string run;
    std::string net;
    int percent = 0;
    double share = 0.0;
    bool flat = false;
};

struct CrossingReport {
    std::vector<Crossing> crossings;
    int flat_count = 0;
    Crossing flattest;
};

// Every crossing of every run and net, in order, with shares below flat_slope_share flagged; the
// flattest is the one of least share, the first of equal ones. No run fails the report.
CrossingReport report_crossings(const std::vector<std::pair<std::string, RunResult>>& runs);

// |reduced - full| over max(5% of the full value, 2 ps).
double error_ratio(double full, double reduced);
constexpr double ratio_share = 0.05;
constexpr double ratio_floor_s = 2e-12;

// |sigma(reduced) - sigma(full)| of paired sample sets.
double sigma_difference(const std::vector<double>& full, const std::vector<double>& reduced);

}
