#pragma once

#include "elspread/spice/playback.hpp"
#include "elspread/timing/header.hpp"

#include <map>
#include <string>
#include <vector>

namespace elspread {

// A port of the pad in the mode the benches use, from the port list (decks/CELL.ports).
struct PadPort {
    std::string name;
    std::string role;
    std::string level;
};

struct PadPorts {
    std::string cell;
    std::vector<PadPort> ports;
    const PadPort& find(const std::string& name) const;
};

// Reads a port list: `NAME supply`, `NAME tie SUPPLY`, `NAME pin SUPPLY` or `NAME open`, with `*`
// comment lines. A line of another form, a repeated port, or a tie or pin naming no supply of the list
// fails with the file and line.
PadPorts read_pad_ports(const std::string& path, const std::string& cell);

// The port order of a subcircuit as its .subckt card gives it. A netlist without the subcircuit fails.
std::vector<std::string> subcircuit_ports(const std::string& netlist_path, const std::string& cell);

// One corner as the benches simulate it: the models, the temperature, each supply's voltage, and the
// thresholds as shares of the swing.
struct PadCorner {
    std::string name;
    std::string models;
    std::string section;
    double temperature = 25.0;
    std::map<std::string, double> supplies;
    double input_threshold = 0.5;
    double output_threshold = 0.5;
    double slew_lower = 0.2;
    double slew_upper = 0.8;
};

// A corner from the header of a kit's Liberty file: the library's name, the temperature of its
// operating conditions, every voltage_map supply in volts, and the input, output and slew thresholds as
// shares of the swing. Rise and fall thresholds that differ, or one outside 0 to 100%, fail.
PadCorner read_pad_corner(const std::string& kit, const std::string& models, const std::string& section);
PadCorner pad_corner_of(const LibertyHeader& header, const std::string& models, const std::string& section);

struct PadPoint {
    double slew = 0.0;
    double load = 0.0;
};

// The bench's timing, in seconds: the settled start before each edge, the maximum step, the maximum
// step of an input run, whose IN edges last about 0.1 ns, and the limit of a run that never reaches its
// stop condition.
struct PadTiming {
    double start = 0.5e-9;
    double step = 50e-12;
    double input_step = 10e-12;
    double limit = 200e-9;
};

std::string pad_node(const std::string& port);

// Replaces every @MARKER@ of a template; a template without the marker fails.
std::string replace_marker(std::string text, const std::string& marker, const std::string& value);

// The supply and tie sources, and the instance line with every port on its node. With a tag the instance
// is Xpad_TAG, and its PAD, IN and open ports lie on nodes of its own, TAG_pad and so on, so that two
// instances share only their supplies, ties and inputs. The pins named in `own` also take the tag.
std::string pad_supplies(const PadPorts& ports, const PadCorner& corner);
std::string pad_instance(const PadPorts& ports, const std::vector<std::string>& order, const std::string& tag = "",
                         const std::vector<std::string>& own = {});

// Fills the markers every pad deck has: CELL, CORNER, MODELS, SECTION, NETLIST, TEMPERATURE and SUPPLIES.
std::string pad_markers(std::string text, const PadPorts& ports, const PadCorner& corner, const std::string& netlist);

// One edge of OUT: the ramp, the vectors saved, a stop once the watched node is within 5% of the rail
// the edge drives it to, and the transient; then the measures of one node: the delay from OUT at the
// input threshold to the node at the output threshold, the transition between the slew thresholds, and
// the level reached.
std::string pad_edge_run(bool rising, double ramp_end, const std::string& saved, const std::string& watched,
                         const PadPorts& ports, const PadCorner& corner, const PadTiming& timing);
std::string pad_edge_measures(bool rising, const std::string& delay, const std::string& transition,
                              const std::string& reached, const std::string& node, const PadPorts& ports,
                              const PadCorner& corner);

// Puts the runs in place of @RUNS@, once no other marker is left in the template.
std::string insert_runs(std::string text, const std::string& runs);

std::string fill_pad_pins_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                               const std::string& netlist, const std::vector<std::string>& order);

// The level of a pin's own supply at the corner.
double pin_high(const PadPorts& ports, const PadCorner& corner, const std::string& pin);

struct PadArcPoint {
    PadPoint point;
    double cell_rise = 0.0;
    double rise_transition = 0.0;
    double cell_fall = 0.0;
    double fall_transition = 0.0;
};

struct PadPinCapacitance {
    std::string pin;
    double rise = 0.0;
    double fall = 0.0;
};

// The pin capacitances of the pins deck (OUT, OE_N and PAD), charge over swing.
std::vector<PadPinCapacitance> read_pad_pins(const LogSummary& log, const PadPorts& ports, const PadCorner& corner);

// The high-impedance bench: with the driver off, PAD settles through a pull of pad_pull_ohm to one rail and
// then the other while OUT asks for the opposite level.
constexpr double pad_pull_ohm = 10e3;

std::string fill_pad_high_impedance_deck(const std::string& deck_template, const PadPorts& ports, const PadCorner& corner,
                                         const std::string& netlist, const std::vector<std::string>& order);

struct PadHighImpedance {
    double low_share = 0.0;
    double high_share = 0.0;
    double capacitance = 0.0;
};

// PAD's settled levels as shares of its swing, and its capacitance from the pull's time constant (the
// time from the pull's step to PAD's 50% over the pull resistance and ln 2). A missing measure fails.
PadHighImpedance read_pad_high_impedance(const LogSummary& log, double pad_high);

// Every voltage_map supply of the corner must be a supply port of the list, except a ground named VSS at
// 0 V, which the netlist takes as node 0. Otherwise it fails naming the corner, the missing supplies and
// the cell.
void check_corner_supplies(const PadPorts& ports, const PadCorner& corner);

}
