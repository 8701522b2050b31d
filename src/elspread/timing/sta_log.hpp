#pragma once

#include "elspread/timing/pad.hpp"

#include <string>

namespace elspread {

// OpenSTA's delays and slews of one arc, in seconds, from a report_dcalc log written under
// set_cmd_units -time ns.
struct StaArc {
    double rise_delay = 0.0;
    double rise_slew = 0.0;
    double fall_delay = 0.0;
    double fall_slew = 0.0;
};

// Reads the rising and the falling section of one arc type, each with one "Delay = " and one "Slew = "
// line: "A ^ -> Z ^" and "A v -> Z v" for a combinational arc, "OE_N v -> PAD Z1" and "Z0" for an enable,
// "OE_N ^ -> PAD 0Z" and "1Z" for a disable, whose slews are zero. Sections of the other three-state
// type are passed over, and so is a section whose input_net_transition is not input_slew (in seconds),
// as OpenSTA reports an arc from a bidirectional pin once for the port and once for the cell's driver. A
// missing file or section, a section of another sense, a repeated section, a warning or error from
// OpenSTA, or a value that is not a positive number fails with the file and line.
StaArc read_sta_dcalc(const std::string& path, const PadArcType& type, double input_slew);
StaArc parse_sta_dcalc(const std::string& text, const std::string& name, const PadArcType& type, double input_slew);

}
