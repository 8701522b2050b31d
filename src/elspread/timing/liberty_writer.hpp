#pragma once

#include "elspread/timing/header.hpp"
#include "elspread/timing/pad.hpp"

#include <string>

namespace elspread {

// One pad cell at the kit's corner, in the kit's units, thresholds, supplies and operating conditions,
// with values to 7 significant digits and no default_fanout_load, one template an arc. On PAD the index_2
// of the rise tables is the external load plus the PAD pin's written rise_capacitance, and of the fall
// tables plus its fall_capacitance, because OpenSTA adds a bidirectional driver pin's own capacitance of
// that edge to the load it looks the tables up at. IN is written with its function and, when measured,
// its arc from PAD.
std::string write_pad_liberty(const LibertyHeader& kit, const std::string& library_name, const PadCell& cell);

}
