#pragma once

#include "elspread/spice/pad_deck.hpp"
#include "elspread/timing/pad.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace elspread {

// The benches of the three-state arcs and the input arc. An enable starts with PAD held at the rail
// opposite to the one it is driven to by a weak pull, which stays on. A disable is measured at PAD with
// a pull to the opposite rail, to an excursion of a tenth of the swing from the level PAD was driven to.
// The input arc drives PAD through a small resistance with the driver off.
constexpr double pad_enable_pull_ohm = 10e3;
constexpr double pad_disable_pull_ohm = 1e3;
constexpr double pad_disable_excursion = 0.1;
constexpr double pad_disable_driven_share = 0.3;
constexpr double pad_input_drive_ohm = 1.0;
constexpr double pad_pull_off_ohm = 1e12;

// The levels of the pins the arcs swing, in volts.
struct PadLevels {
    double input_high = 0.0;
    double pad_high = 0.0;
    double in_high = 0.0;
};
PadLevels pad_levels(const PadPorts& ports, const PadCorner& corner);

// The worker of each job: the costliest first, each to the worker with the least cost so far, the lower
// worker on a tie.
std::vector<int> deal_by_cost(const std::vector<double>& costs, int workers);

// The prefix of a point's measures: p for the output arc, e enable, d disable, i input.
std::string pad_arc_tag(PadArcKind kind, int index);

// Two runs a point, the rise and the fall table's edge, each setting every source, the pull and the
// loads, stopping once the watched pin is past its target, and measuring the delay, the transition (not
// for a disable) and the level reached.
std::string pad_arc_runs(PadArcKind kind, const std::vector<std::pair<int, PadPoint>>& points, const PadPorts& ports,
                         const PadCorner& corner, const PadTiming& timing);

std::string fill_pad_arcs_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                               const std::string& netlist, const std::vector<std::string>& order, const std::string& runs);

// The measures of one point. A missing or non-positive delay or transition fails, and so do an output or
// enable whose PAD did not come within 5% of its driven rail, a disable whose PAD stood more than
// pad_disable_driven_share of the swing from its driven rail before the edge or never reached the
// excursion, and an input whose IN did not come within 5% of its rail.
PadArcPoint read_pad_arc_point(const LogSummary& log, PadArcKind kind, int index, const PadPoint& point,
                               const PadLevels& levels);

// The second simulation (decks/pad_second.sp): one point of each arc in a deck of its own, the rising
// table's edge at a fixed 10 ps step, the input arc at its own load.
std::string fill_pad_second_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                                 const std::string& netlist, const std::vector<std::string>& order, const PadPoint& point,
                                 double in_load);

// The rising delay and transition of each arc of the second simulation, the transition of a disable
// being zero. An output or enable whose PAD stayed short of 95% of its swing, an input whose IN did, a
// disable whose PAD moved less than the excursion, or a missing measure fails.
std::map<PadArcKind, PadArcPoint> read_pad_second(const LogSummary& log, const PadPoint& point, double in_load,
                                                  const PadLevels& levels);

// OE_N's fall capacitance from the charge its source takes back over the enable's falling ramp, over its
// swing; signoff's arcs check does not simulate it once IN is a pin of the Liberty. A missing or
// non-positive figure fails.
double read_second_oe_n_capacitance(const LogSummary& log, const PadLevels& levels);

}
