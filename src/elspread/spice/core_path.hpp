#pragma once

#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/line.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/pad_path.hpp"
#include "elspread/spice/playback.hpp"
#include "elspread/spice/transient.hpp"
#include "elspread/timing/liberty.hpp"

#include <map>
#include <string>
#include <vector>

namespace elspread {

// A core cell that drives a route of the paths. Its input A follows the path's ramp, its one output drives
// the route, its other inputs are tied to VCCD (non-controlling for the NAND cells of the paths), and its
// supplies are VCCD and VSSD. The sense comes from the timing arc from A in the kit's Liberty.
struct DriverCell {
    std::string name;
    std::string netlist;
    std::vector<std::string> order;
    std::string output;
    std::vector<std::string> tied;
    bool inverting = false;
};

// The cell's pins and sense from the Liberty. A cell without A, with other than one output, without a
// timing arc from A to its output, or whose arc is not unate fails. driver_cell also takes the netlist and
// its port order, which must hold A, the output, the supplies and the tied inputs and nothing else.
DriverCell driver_pins(const Liberty& liberty, const std::string& name);
DriverCell driver_cell(const Liberty& liberty, const std::string& name, const std::string& netlist,
                       const std::vector<std::string>& order);

// The instance of the cell with its input on `input` and its output on `output`.
std::string driver_instance(const DriverCell& cell, const std::string& instance, const std::string& input,
                            const std::string& output);

// One copy of the paths in a deck: the data route into the pad's OUT and the enable route into its OE_N,
// both on the full ladders or both on the reduced models.
struct CorePathCopy {
    std::string name;
    TransientNet data;
    TransientNet enable;
};

// The pins of the pad that the routes reach, in the order of the measures.
extern const char* const core_path_pins[2];

// The routes' parameters take data_ and enable_.
std::vector<PathLine> core_path_lines(const Line& data, const Line& enable);

// For each copy its two drivers on the shared input node core_a, the data route from NAME_data_x to
// NAME_out, the enable route from NAME_enable_x to NAME_oe_n, and a pad Xpad_NAME whose OUT, OE_N, PAD
// and IN lie on nodes of its own, with PAD pulled to VSSIO so that it has a level while released.
std::string core_path_nets(const Line& data, const Line& enable, const std::vector<CorePathCopy>& copies,
                           const PadPorts& ports, const std::vector<std::string>& order, const DriverCell& cell);

// The timing of a core path run and its input ramps, whose 20% to 80% time is the slew. The input rises at
// the timing's start and falls at the second edge, one run a corner, so that ngspice finds one operating
// point a corner, with the input low.
struct CorePathValues {
    double slew = 0.1e-9;
    double pull_ohm = 10e3;
    double second_edge = 2e-9;
    PadTiming timing{0.2e-9, 10e-12, 10e-12, 20e-9};
};

// One corner, numbered from 1: the alterparam lines of both routes and a reset unless it is the worker's
// first, then one run in which the input rises and falls. The run stops once every pin of every copy is
// within 5% of the rail the second edge drives it to, and measures, for each copy, pin and input edge, the
// delay from the input at its threshold to the pin (TAG_COPY_PIN_EDGE_delay, EDGE being the input's), the
// pin's transition, the level it reached within the edge's window, and the delay to the driver's output
// (..._driver).
std::string core_path_corner(const Line& data, const Line& enable, const Parameters& data_corner,
                             const Parameters& enable_corner, int index, const std::vector<CorePathCopy>& copies,
                             const DriverCell& cell, const PadCorner& corner, const CorePathValues& values, bool first);

std::string fill_core_path_deck(const std::string& deck_template, const Line& data, const Line& enable,
                                const std::vector<CorePathCopy>& copies, const PadPorts& ports, const PadCorner& corner,
                                const std::string& netlist, const std::vector<std::string>& order,
                                const DriverCell& cell, const Parameters& first_data, const Parameters& first_enable,
                                const std::string& runs);

// One measured pin edge, keyed by the pin's own edge ("rise" when the pin rises).
struct CorePinEdge {
    double delay = 0.0;
    double transition = 0.0;
    double driver = 0.0;
};

// Keys are COPY/PIN/EDGE with the pin's edge.
using CorePathRun = std::map<std::string, CorePinEdge>;

// The measures of one corner for every copy, pin and input edge. A missing or non-positive measure, or a pin
// that did not come within 5% of its rail, fails.
CorePathRun read_core_path_corner(const LogSummary& log, int index, const std::vector<std::string>& copies,
                                  bool inverting, double high);

// A pin's arrival or slew in OpenSTA, in seconds, for both of its edges.
struct StaRiseFall {
    double rise = 0.0;
    double fall = 0.0;
};

// What sta/paths.tcl prints at one corner: each pin's arrival, each driver pin's slew, and each net's total
// capacitance and Elmore delay (kept as lines for the read-back).
struct StaPaths {
    std::map<std::string, StaRiseFall> arrivals;
    std::map<std::string, StaRiseFall> slews;
    std::vector<std::string> readback;
};

// Reads the lines `arrival PIN rise NS fall NS`, `slew PIN rise NS fall NS` and `readback ...`. Any other
// non-blank line (a warning or error of OpenSTA among them), a repeated pin, or a value that is not a
// positive number fails with the file and line, and so does a log with no arrival.
StaPaths parse_sta_paths(const std::string& text, const std::string& name);
StaPaths read_sta_paths(const std::string& path);

const StaRiseFall& sta_pin(const std::map<std::string, StaRiseFall>& pins, const std::string& pin, const std::string& log);

// A route of the wire deck, on the data or the enable route's full ladder, loaded by its pad pin's rise or
// fall capacitance, and driven by a straight ramp from NAME_near.
struct WireCopy {
    std::string name;
    bool data = true;
    StaRiseFall load;
};

// Each wire's source, its ladder from NAME_near to NAME_far and its load capacitor.
std::string core_wire_nets(const Line& data, const Line& enable, const std::vector<WireCopy>& wires);

// One corner, numbered from 1: the alterparam lines of both routes and a reset unless it is the first, then
// a run with every source rising and one with every source falling. Each source's ramp has the slew that
// `slews` gives its wire for that edge (20% to 80% of the swing) and each load the pin's capacitance of
// that edge. Each wire is measured from its near end to its far end at the threshold
// (TAG_NAME_EDGE_delay).
std::string core_wire_corner(const Line& data, const Line& enable, const Parameters& data_corner,
                             const Parameters& enable_corner, int index, const std::vector<WireCopy>& wires,
                             const std::map<std::string, StaRiseFall>& slews, const PadCorner& corner, double high,
                             bool first);

std::string fill_core_wire_deck(const std::string& deck_template, const Line& data, const Line& enable,
                                const std::vector<WireCopy>& wires, const Parameters& first_data,
                                const Parameters& first_enable, const std::string& includes, const std::string& runs);

// Each wire's delays of one corner; a missing or non-positive measure fails.
std::map<std::string, StaRiseFall> read_core_wire_corner(const LogSummary& log, int index, const std::vector<WireCopy>& wires);

// A pin's rise and fall capacitance in farads, each the pin's capacitance where the Liberty gives no
// rise_capacitance or fall_capacitance. A pin without any capacitance fails.
StaRiseFall pin_capacitance(const Liberty& liberty, const std::string& cell, const std::string& pin);

}
