#pragma once

#include "elspread/playback.hpp"

#include <map>
#include <string>
#include <vector>

namespace elspread {

enum class Edge { rise, fall };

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

// One run of the pair at one sample and edge: alterparam lines, a stop once both far ends are past 85%
// of the swing (15% on a fall), the transient, and the measures named TAG_NET_NAME.
std::string transient_run(const Line& line, const Parameters& sample, const std::string& tag, Edge edge,
                          const TransientValues& values, double step);

std::string fill_transient_deck(const std::string& deck_template, const Line& line, const TransientValues& values,
                                const std::string& runs);

struct NetResult {
    double delay = 0.0;
    double slew = 0.0;
    double slope_share = 0.0;
};

struct RunResult {
    NetResult full;
    NetResult reduced;
    double points = 0.0;
};

// A crossing whose slope is below this share of the mean 20% to 80% slope lies on a flat part.
constexpr double flat_slope_share = 0.2;

// Reads one run's measures from a log summary. A missing measure fails, and so does a crossing on a
// flat part, naming the run and the net.
RunResult read_run(const LogSummary& log, const std::string& tag);

// |reduced - full| over max(5% of the full value, 2 ps).
double error_ratio(double full, double reduced);
constexpr double ratio_share = 0.05;
constexpr double ratio_floor_s = 2e-12;

// |sigma(reduced) - sigma(full)| of paired sample sets.
double sigma_difference(const std::vector<double>& full, const std::vector<double>& reduced);

}
