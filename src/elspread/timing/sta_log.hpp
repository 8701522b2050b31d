#pragma once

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

// Reads the rising section (a line "A ^ -> Z ^") and the falling one ("A v -> Z v"), each with one
// "Delay = " and one "Slew = " line. A missing file or section, a repeated section, a warning or error
// from OpenSTA, or a value that is not a positive number fails with the file and line.
StaArc read_sta_dcalc(const std::string& path);
StaArc parse_sta_dcalc(const std::string& text, const std::string& name);

}
