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

// A copy of a path in its deck, measured from its trigger node to its end node.
struct PathCopy {
    std::string name;
    std::string trigger;
    std::string end;
};

// The runs of a path deck. Each run ramps every source from 0 to source_high or back, and each copy is
// measured from its trigger at the input threshold of source_high to its end at the output threshold of
// end_high. The copies' trigger nodes all follow the same ramp.
struct PathEdges {
    std::vector<std::string> sources;
    double source_high = 0.0;
    double end_high = 0.0;
    std::vector<PathCopy> copies;
};

// A line of a path deck, whose parameters take the prefix in the deck (p_ gives p_r1 and so on).
struct PathLine {
    Line line;
    std::string prefix;
};

// The alterparam lines that set a line's parameters to a sample, under the line's prefix.
std::string path_alterations(const PathLine& path_line, const Parameters& sample);

// The later end: the lowest while the first copy's trigger is above its threshold, the highest while it
// is below.
std::string path_latest(const PathEdges& edges, const PadCorner& corner);

// One edge: each source's ramp, the vectors saved, a stop once the later end is within 5% of the rail the
// edge drives it to, and the transient; then each copy's delay, its end's transition between the slew
// thresholds, and the level its end reached, named TAG_COPY_EDGE_delay, _transition and _reached.
std::string path_edge_run(bool rising, double ramp_end, const PathEdges& edges, const PadTiming& timing);
std::string path_edge_measures(bool rising, const std::string& tag, const PathEdges& edges, const PadCorner& corner);

// One sample, numbered from 1: the alterparam lines of every line and a reset, then a rising and a falling
// run, with `rusage totalcputime` after the reset and after each run. A worker's first sample is the deck's
// own .param lines, so it runs without the reset, which re-loads every pad of the deck. A sample that does
// not match its line's segments fails.
std::string path_sample(const std::vector<PathLine>& lines, const std::vector<Parameters>& sample, int index,
                        const PathEdges& edges, double ramp_end, const PadCorner& corner, const PadTiming& timing,
                        bool first);

// The `.param` lines of every line at the sample.
std::string path_parameters(const std::vector<PathLine>& lines, const std::vector<Parameters>& sample);

// The pad to board path: for each net a pad Xpad_NET on the shared supplies and inputs with its PAD on
// NET_pad, the line from NET_pad to NET_far, and the load on NET_far. Each run ramps OUT, and each net is
// measured from OUT to its far end.
std::string pad_path_nets(const Line& line, const std::vector<TransientNet>& nets, const PadPorts& ports,
                          const std::vector<std::string>& order, double load);
PathEdges pad_path_edges(const std::vector<TransientNet>& nets, const PadPorts& ports, const PadCorner& corner);
std::string pad_path_latest(const std::vector<TransientNet>& nets, const PadPorts& ports, const PadCorner& corner);

// One sample of the pad to board path, whose OUT ramp has the values' 20% to 80% time.
std::string pad_path_sample(const Line& line, const Parameters& sample, int index, const std::vector<TransientNet>& nets,
                            const PadPorts& ports, const PadCorner& corner, const PadPathValues& values, bool first);

std::string fill_pad_path_deck(const std::string& deck_template, const Line& line, const std::vector<TransientNet>& nets,
                               const PadPorts& ports, const PadCorner& corner, const std::string& netlist,
                               const std::vector<std::string>& order, const PadPathValues& values,
                               const Parameters& first_sample, const std::string& runs);

// The board to core path: a ramp from 0 to VDDIO through source_ohm into the board line's far end, the
// line's near end on PAD of a pad whose driver is off, the route from the pad's IN to the core cell's
// input, and the load on the cell's output. The ramp's 0 to 100% time is edge.
struct BoardCoreValues {
    double source_ohm = 50.0;
    double edge = 0.5e-9;
    double load = 10e-15;
    PadTiming timing;
};

// A copy of the board to core path with the subcircuits of its board line and its route, which the files
// hold. Copies may share a file.
struct BoardCoreNet {
    std::string name;
    TransientNet board;
    TransientNet route;
};

// The core cell at the path's end: its name, the kit's netlist that holds it, and its ports in the order of
// its .subckt card. Its input A and output X lie on NET_a and NET_x, VPWR and VPB on VCCD, and VGND and VNB
// on VSSD. A port of another name fails.
struct CoreCell {
    std::string name;
    std::string netlist;
    std::vector<std::string> order;
};

std::string core_instance(const CoreCell& cell, const std::string& net);

// For each net its source Vnet_source through Rnet_source, its board line, a pad Xpad_NET with its PAD on
// NET_pad and IN on NET_in, the route from NET_in to NET_a, the core cell, and the load on NET_x. Each run
// ramps every source, and each net is measured from its source to NET_x.
std::string board_core_nets(const Line& board, const Line& route, const std::vector<BoardCoreNet>& nets,
                            const PadPorts& ports, const std::vector<std::string>& order, const CoreCell& cell,
                            const PadCorner& corner, const BoardCoreValues& values);
PathEdges board_core_edges(const std::vector<BoardCoreNet>& nets, const PadPorts& ports, const PadCorner& corner);

// The board line's parameters take p_ and the route's route_.
std::vector<PathLine> board_core_lines(const Line& board, const Line& route);

std::string board_core_sample(const Line& board, const Line& route, const Parameters& board_sample,
                              const Parameters& route_sample, int index, const std::vector<BoardCoreNet>& nets,
                              const PadPorts& ports, const PadCorner& corner, const BoardCoreValues& values, bool first);

std::string fill_board_core_deck(const std::string& deck_template, const Line& board, const Line& route,
                                 const std::vector<BoardCoreNet>& nets, const PadPorts& ports, const PadCorner& corner,
                                 const std::string& netlist, const std::vector<std::string>& order, const CoreCell& cell,
                                 const BoardCoreValues& values, const Parameters& first_board,
                                 const Parameters& first_route, const std::string& runs);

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
// end did not come within 5% of its rail, fails; end_high is the end's swing.
PathSample read_pad_path_sample(const LogSummary& log, int index, const std::vector<std::string>& nets, double end_high);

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

// The worst delay and slew ratios over the named paths, each from PATH.sINDEX.EDGE. No path, or a path
// named twice, fails.
struct PathsWorst {
    Worst delay_ratio;
    Worst slew_ratio;
};

PathsWorst worst_over_paths(const std::vector<std::pair<std::string, PathFigures>>& paths);

struct SessionTimes {
    double load = 0.0;
    double simulate = 0.0;
};

// A session's wall time split from its rusage times: the first follows the deck's load, and each sample
// adds one after its reset and one after each run. Resets count as loading and runs as simulating. Another
// number of times, or a time below the one before it, fails with the log's name.
SessionTimes session_times(const std::vector<double>& elapsed, int samples, const std::string& log);

}
