#pragma once

#include "elspread/reduction/figures.hpp"
#include "elspread/reduction/line.hpp"

#include <string>
#include <utility>
#include <vector>

namespace elspread {

// The line's Parameters at a wire corner, mean, low or high, after its r is taken to the temperature.
// An unknown corner name fails, and so does a segment without the bound or temperature model needed.
Parameters wire_corner(const Line& line, const std::string& corner, double celsius);

struct SpefPin {
    std::string instance;
    std::string pin;
    std::string cell;
};

// Splits INSTANCE:PIN; a word without exactly one colon, or with a name that is no plain identifier, fails.
SpefPin spef_pin(const std::string& instance_pin, const std::string& cell);

struct SpefNet {
    std::string name;
    SpefPin driver;
    SpefPin load;
    Line line;
    Parameters parameters;
};

// IEEE 1481 SPEF of the nets of design "paths", RC only, in fF and ohm. Section k of the whole line is a
// resistor from node k - 1 to node k and a capacitor from node k to ground; node 0 is the driver pin and
// the last node the load pin, which takes the last section's capacitor. An empty list, a net name given
// twice, a net whose parameter count differs from its segments and a line with inductance fail.
std::string write_spef(const std::vector<SpefNet>& nets);

// A net's figures at a corner in farads and seconds. The Elmore delay runs from the driver pin, with no
// driver resistance, to the load pin, whose capacitance it includes.
struct NetFigures {
    double wire_capacitance = 0.0;
    double total_capacitance = 0.0;
    double elmore = 0.0;
};

double wire_capacitance(const Line& line, const Parameters& parameters);
double elmore_delay(const Line& line, const Parameters& parameters, double load_pin_farad);
NetFigures net_figures(const Line& line, const Parameters& parameters, double load_pin_farad);

// (OpenSTA - engine) / engine for each net's total capacitance and Elmore delay.
struct ReadbackNet {
    std::string name;
    double capacitance_rel_err = 0.0;
    double elmore_rel_err = 0.0;
};

// The nets in the order of the engine's list, and the greatest |relative error| over all of them and
// both figures, where named NET.total_capacitance or NET.elmore.
struct Readback {
    std::vector<ReadbackNet> nets;
    Worst worst;
};

// Reads the lines "readback NET total_capacitance_ff VALUE elmore_ps VALUE" of an OpenSTA log and passes
// over the others. A missing file, a net of the list not read back, a net not in the list, a repeated
// net, a value that is not a positive number, any other line starting with "readback" and any line with
// "Warning" or "Error" fail with the file and line.
Readback read_readback(const std::string& path, const std::vector<std::pair<std::string, NetFigures>>& engine);
Readback parse_readback(const std::string& text, const std::string& name,
                        const std::vector<std::pair<std::string, NetFigures>>& engine);

}
