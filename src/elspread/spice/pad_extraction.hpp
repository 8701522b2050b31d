#pragma once

#include <set>
#include <string>
#include <vector>

namespace elspread {

// The edits that the preparation of an extracted pad makes, each compared with an expected count.
struct ExtractionCounts {
    int clamps_swapped = 0;
    int zero_capacitors = 0;
    int shorted_resistors = 0;
    int parallel_capacitors = 0;
    int floating_nodes = 0;
    int output_drivers = 0;
};

struct ExtractionSettings {
    std::string cell;
    std::vector<std::string> kit_ports;
    std::set<std::string> supplies;
    std::string shunt_node = "VSSD";
    double shunt = 1e12;
    bool merge_capacitors = true;
};

struct ExtractedNetlist {
    std::string text;
    ExtractionCounts counts;
    std::vector<std::string> ports;
    std::vector<std::string> floating;
    int devices = 0;
    int resistors = 0;
    int capacitors = 0;
    double capacitance = 0.0;
};

// The drawn ESD clamps, which the combined models do not bin below w = 17.495 um.
constexpr double extracted_clamp_width = 5.57;

// The strong push-pull stage that drives PAD, by the size the layout draws it at.
constexpr double output_driver_width = 5.0;
constexpr double output_driver_length = 0.6;

// Checks Magic's flat subcircuit of a pad and prepares it for ngspice. The ports must be the kit
// schematic's, each once; a zero-volt source, which Magic writes where the layout joins two ports, fails
// as a short, and so does a port that no device or resistor touches. The preparation swaps each
// sky130_fd_pr__esd_nfet_g5v0d10v5 at extracted_clamp_width for sky130_fd_pr__nfet_g5v0d10v5 of the same
// size, drops resistors with both ends on one node, and with merge_capacitors drops zero-valued or
// shorted capacitors and sums capacitors between the same two nodes. Every node with no DC path to a
// supply through channels, junctions and resistors takes the shunt to shunt_node, as ngspice's DC matrix
// would be singular there. The output drivers are counted, not edited.
ExtractedNetlist prepare_extracted_netlist(const std::string& text, const std::string& file,
                                           const ExtractionSettings& settings);

// An expected-count file of `name = value` lines, one for each field of ExtractionCounts.
ExtractionCounts read_extraction_counts(const std::string& path);

// Fails on the first count that differs, naming it and both values.
void check_extraction_counts(const ExtractionCounts& found, const ExtractionCounts& expected, const std::string& file);

}
