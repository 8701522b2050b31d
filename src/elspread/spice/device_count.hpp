#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace elspread {

// A size is absent where a card gives none, and all three are absent for a metal or local interconnect
// strap (sky130_fd_pr__res_generic_mN or _l1), whose drawn size the kit's schematic does not keep. w and
// l are as written, without a unit, to 1e-6 relative or 1e-9 absolute; m is the merged multiplier.
struct DeviceKey {
    std::string model;
    std::optional<double> w;
    std::optional<double> l;
    std::optional<int> m;

    bool operator<(const DeviceKey& other) const;
    bool operator==(const DeviceKey& other) const;
};

// model w=W l=L m=M, leaving out what is absent
std::string describe(const DeviceKey& key);

struct DeviceTally {
    std::map<DeviceKey, int> counts;
    int devices = 0;
    int merged = 0;
    int dropped_straps = 0;
};

// Flattens the netlist from its subcircuit top and counts its devices after merging parallel fingers.
// Nets, models and names are compared in lower case, as SPICE does. An X instance of a subcircuit the
// text defines is expanded, its inner nets named path/net, and its m multiplies that of what it holds,
// while mult is checked and multiplies nothing; any other X instance is a device whose model is its last word before the parameters. An R card
// with a model is a device, one with a value is a parasitic and ignored like C cards. A D card is a
// device with its model after two nets. A resistor (an R card or a sky130_fd_pr__res_ model) with both
// ends on one net is dropped. Four-terminal devices of one model, w, l, gate and body across the same
// pair of nets merge into one whose multiplier is their sum; devices counts the cards kept, merged what
// they merge into.
DeviceTally count_devices(const std::string& text, const std::string& file, const std::string& top);

struct ExpectedDifference {
    DeviceKey key;
    int schematic = 0;
    int layout = 0;
    std::string reason;
    int line_number = 0;
};

struct ExpectedDifferences {
    std::string file;
    std::vector<ExpectedDifference> entries;
};

// One difference a line: model w l m schematic_count layout_count reason, with - - - for the sizes of a
// strap and - for an absent w or l; lines starting with * are comments.
ExpectedDifferences read_expected_differences(const std::string& text, const std::string& file);

struct DeviceCount {
    DeviceKey key;
    int schematic = 0;
    int layout = 0;
};

struct DeviceComparison {
    std::vector<DeviceCount> counts;
    std::vector<ExpectedDifference> differences;
    DeviceTally schematic;
    DeviceTally layout;
};

// Every key on either side, in key order, and the differences in the same order with their listed
// reasons. A key whose counts differ must be listed with exactly those counts, and every listed key
// must differ.
DeviceComparison compare_device_counts(const DeviceTally& schematic, const DeviceTally& layout,
                                       const ExpectedDifferences& expected);

}
