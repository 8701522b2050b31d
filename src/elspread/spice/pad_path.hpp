#pragma once

#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/spice/transient.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace elspread {

// The path bench drives every net from one ramp on OUT, of the given 20% to 80% time, and loads each
// far end with one capacitor.
struct PadPathValues {
    double slew = 0.1e-9;
    double load = 5e-12;
    PadTiming timing;
};

// For each net a pad Xpad_NET on the shared supplies and inputs with its PAD on NET_pad, the line from
// NET_pad to NET_far, and the load on NET_far.
std::string pad_path_nets(const Line& line, const std::vector<TransientNet>& nets, const PadPorts& ports,
                          const std::vector<std::string>& order, double load);

// The later far end: the lowest while OUT is above its threshold, the highest while it is below.
std::string pad_path_latest(const std::vector<TransientNet>& nets, const PadPorts& ports, const PadCorner& corner);

// One sample, numbered from 1: its alterparam lines and a reset, then a rising and a falling run of OUT,
// each stopping once the later far end is within 5% of its final rail. The measures are named
// sINDEX_NET_EDGE_delay, _transition and _reached, and `rusage totalcputime` follows the reset and each run.
// A worker's first sample is the deck's own .param lines, so it runs without the reset that re-loads
// both pads; every later one is alterparam lines and a reset.
std::string pad_path_sample(const Line& line, const Parameters& sample, int index, const std::vector<TransientNet>& nets,
                            const PadPorts& ports, const PadCorner& corner, const PadPathValues& values, bool first);

std::string fill_pad_path_deck(const std::string& deck_template, const Line& line, const std::vector<TransientNet>& nets,
                               const PadPorts& ports, const PadCorner& corner, const std::string& netlist,
                               const std::vector<std::string>& order, const PadPathValues& values,
                               const Parameters& first_sample, const std::string& runs);

struct PathEdge {
    double delay = 0.0;
    double transition = 0.0;
};

struct PathNet {
    PathEdge rise;
    PathEdge fall;
};

using PathSample = std::map<std::string, PathNet>;

// The measures of one sample for the named nets. A missing or non-positive measure, or an edge whose
// far end did not come within 5% of its rail, fails.
PathSample read_pad_path_sample(const LogSummary& log, int index, const std::vector<std::string>& nets, double pad_high);

// The reduced net against the full one over every sample and both edges: the worst error ratios, the
// worst errors in ps of each edge's delay and transition, and the full net's means.
struct PathFigures {
    Worst delay_ratio;
    Worst slew_ratio;
    Worst rise_delay_ps;
    Worst fall_delay_ps;
    Worst rise_transition_ps;
    Worst fall_transition_ps;
    double full_rise_delay_mean = 0.0;
    double full_fall_delay_mean = 0.0;
    double full_rise_transition_mean = 0.0;
    double full_fall_transition_mean = 0.0;
};

PathFigures path_figures(const std::vector<std::pair<int, PathSample>>& samples, const std::string& reduced);

struct SessionTimes {
    double load = 0.0;
    double simulate = 0.0;
};

// A session's wall time split from its rusage times: the first follows the deck's load, and each sample
// adds one after its reset and one after each run. Resets count as loading and runs as simulating. Another
// number of times, or a time below the one before it, fails with the log's name.
SessionTimes session_times(const std::vector<double>& elapsed, int samples, const std::string& log);

}
