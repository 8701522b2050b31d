#pragma once

#include "elspread/spice/playback.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace elspread {

struct TransientValues {
    double source_ohm = 0.0;
    double load_farad = 0.0;
    double edge = 0.0;
    double edge_start = 0.0;
    double step = 0.0;
    double window = 0.0;
    double stop_limit = 0.0;
};

// The gated crossing lies in a window of this many edge times past the first 50% crossing.
constexpr double window_edges = 10.0;

// The ramp starts after one edge, the maximum step is 1/400 of the edge, and a run that its stops have not
// ended ends at two edges plus 20 times the longer of the Elmore constant and the flight time of the mean
// line, plus the window.
TransientValues transient_values(const Line& line, double source_ohm, double load_farad, double edge);

// A net of the transient deck: the full ladder ("full") or a reduced model named by its basis, with the
// file and subcircuit that hold it.
struct TransientNet {
    std::string name;
    std::string file;
    std::string subcircuit;
};

// One rising run at one sample: alterparam lines, a stop once every far end has crossed 50%, a resume to
// the window's end past that point and on until every far end stands past 80%, the far ends written by
// wrdata into TAG.txt, and TAG_points.
std::string transient_run(const Line& line, const Parameters& sample, const std::string& tag,
                          const std::vector<TransientNet>& nets, const TransientValues& values, double step);

std::string fill_transient_deck(const std::string& deck_template, const Line& line, const TransientValues& values,
                                const std::vector<TransientNet>& nets, const std::string& runs);

// The crossings whose slope is judged, in percent of the swing.
constexpr int crossing_percents[3] = {20, 50, 80};

// One far end's rising edge. The delay is taken at the last 50% crossing inside the window, after which
// the far end stays past 50%; the first crossing, the count of 50% crossings in the window, the first
// crossing's clearance (its largest excursion past 50% before it returns, or before the window ends when
// it never does) and the last crossing's margin (the closest the far end comes back to 50% after its
// first peak past that crossing, or its level at the window's end when it has no peak) are reported
// beside it. The slew runs from the last 20% crossing before the gated one to the first 80% crossing
// after it, and the slopes are taken at those three crossings.
struct NetResult {
    double delay = 0.0;
    double first_delay = 0.0;
    int crossings = 0;
    double clearance = 0.0;
    double margin = 0.0;
    double window_end = 0.0;
    bool late = false;
    double slew = 0.0;
    double shares[3] = {0.0, 0.0, 0.0};
};

// The far end's edge from its samples, with the source's 50% point and the input edge, whose
// window_edges times make the window. A crossing in the window's last edge time is late. A far end that
// starts at or past 50%, never crosses, ends below 50% in its window, has no 20% or 80% crossing about
// the gated one, or whose run ends before the window does, fails.
NetResult far_end_edge(const std::vector<double>& time, const std::vector<double>& far, double source_middle,
                       double edge);

struct RunResult {
    std::map<std::string, NetResult> nets;
    // largest |v(model) - v(full)| at the far end over the run, for each reduced net
    std::map<std::string, double> differences;
    double points = 0.0;
};

// Reads one run from its wrdata table (time, then v(full_source) and each net's v(NET_far)) and its
// TAG_points measure. A missing column or measure fails.
RunResult read_run(const Table& waves, const LogSummary& log, const std::string& tag, const std::vector<std::string>& nets,
                   double edge);

// Reads the run of TAG from the table TAG.txt beside the log.
RunResult read_run_folder(const std::string& folder, const LogSummary& log, const std::string& tag,
                          const std::vector<std::string>& nets, double edge);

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

// The samples that get a floor run: the first, the flattest crossing's, and every one in which a net
// crosses 50% more than once, by sample number.
std::set<int> floor_samples(const std::vector<std::pair<std::string, RunResult>>& runs, const CrossingReport& report);

// A model's edge is flagged on a sample when the lower margin of the full net and the model lies below the
// model's largest voltage difference there, since the model could then cross again where the full net
// does not, or the other way round.
bool margin_flagged(const RunResult& run, const std::string& net);

// ngspice accepts a solution within its default vntol of 1 uV, 1e-6 of the unit swing, so a voltage
// difference below that is not resolved by the second simulation of the ramp error bound.
constexpr double resolved_voltage = 1e-6;

// The first sample's largest voltage difference over the model's bound at that sample plus what the
// simulation itself may add: the change the floor run makes to the difference, or resolved_voltage where
// that is larger. A negative or non-finite input fails.
double bound_ratio(double difference, double bound, double floor_change);

// The sample number of a run tag sK.
int sample_number(const std::string& tag);

// |reduced - full| over max(5% of the full value, 2 ps).
double error_ratio(double full, double reduced);
constexpr double ratio_share = 0.05;
constexpr double ratio_floor_s = 2e-12;

// |sigma(reduced) - sigma(full)| of paired sample sets.
double sigma_difference(const std::vector<double>& full, const std::vector<double>& reduced);

}
