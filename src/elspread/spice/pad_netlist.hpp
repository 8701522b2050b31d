#pragma once

#include <string>
#include <vector>

namespace elspread {

struct PadEdits {
    std::string cell;
    int clamps_swapped = 0;
    int resistors_wrapped = 0;
};

// The edits each pad needs on the kit's sky130_fd_io.spice, instance lines counted once for each definition.
const std::vector<PadEdits>& expected_pad_edits();

struct PadNetlist {
    std::string text;
    PadEdits edits;
    int subcircuits = 0;
    std::vector<int> clamp_lines;
    std::vector<int> resistor_lines;
};

constexpr double clamp_width = 5.4;
constexpr double clamp_width_tolerance = 1e-9;

// Keeps the subcircuits the cell reaches, in the order of the file, and edits their instance lines. A
// sky130_fd_pr__esd_nfet_g5v0d10v5 whose w is clamp_width within clamp_width_tolerance of it becomes a
// sky130_fd_pr__nfet_g5v0d10v5 of the same size, since the combined models bin the ESD device only from
// w = 17.495. An X instance of sky130_fd_pr__res_generic_mN, which the models define as a resistor model
// and not as a subcircuit, becomes an instance of the wrapper elspread_res_generic_mN written ahead of them.
PadNetlist edit_pad_netlist(const std::string& text, const std::string& file, const std::string& cell);

// Reads the kit file and refuses a cell that expected_pad_edits() does not hold, or edit counts that differ from it.
PadNetlist prepare_pad_netlist(const std::string& path, const std::string& cell);

}
