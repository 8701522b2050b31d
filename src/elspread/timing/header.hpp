#pragma once

#include "elspread/timing/liberty.hpp"

#include <string>
#include <utility>
#include <vector>

namespace elspread {

// A unit as the library writes it, and the factor that turns one of it into SI.
struct LibertyUnit {
    std::string text;
    double scale = 0.0;
};

struct OperatingConditions {
    std::string name;
    double process = 0.0;
    double temperature = 0.0;
    double voltage = 0.0;
    std::string tree_type;
    int line_number = 0;
};

// The eight threshold attributes and slew_derate_from_library, in the order a header lists them.
extern const char* const threshold_names[9];

// Values as the library writes them, in its own units; the units' scales turn them into SI.
struct LibertyHeader {
    std::string file;
    int line_number = 0;
    std::string name;
    LibertyUnit time;
    LibertyUnit voltage;
    LibertyUnit current;
    LibertyUnit pulling_resistance;
    LibertyUnit leakage_power;
    double capacitance_amount = 0.0;
    std::string capacitance_word;
    double capacitance_scale = 0.0;
    std::vector<std::pair<std::string, double>> thresholds;
    double nom_process = 0.0;
    double nom_temperature = 0.0;
    double nom_voltage = 0.0;
    std::vector<std::pair<std::string, double>> voltage_map;
    std::vector<OperatingConditions> operating_conditions;
    std::string default_operating_conditions;

    double threshold(const std::string& name) const;
};

// Reads the header and checks that every related_power_pin, related_ground_pin and voltage_name in the
// library names a voltage_map entry. A missing unit, threshold or nominal value fails, and so does a
// default_operating_conditions that names no operating_conditions group.
LibertyHeader read_header(const Liberty& liberty);

// The default operating conditions, or the only ones when the library names no default.
const OperatingConditions& chosen_conditions(const LibertyHeader& header);

// A library's corner with its voltages in volts.
struct Corner {
    std::string file;
    int line_number = 0;
    std::string name;
    std::string conditions;
    double temperature = 0.0;
    double voltage = 0.0;
    std::vector<std::pair<std::string, double>> supplies;
};

Corner corner_of(const LibertyHeader& header);

// The process of a corner: the leading words of its operating conditions' name that are each two of the
// letters s, t and f, so "ss_ff" of "ss_ff_1p35v_x_5p50v_n40C". A name that starts otherwise fails, because
// the kit's process attribute is 1 at every corner and says nothing.
std::string corner_process(const Corner& corner);

// A supply's voltage; a corner without that supply fails.
double corner_supply(const Corner& corner, const std::string& supply);

// 0 when every letter of the process is s, 2 when every letter is f, and 1 for mixed and typical.
int process_speed(const std::string& process);

// The bounding rule: the process (process_speed), then VDDIO, then VCCD, where lower is slower, then the
// temperature, where higher is slower. Values within 1e-9 of each other count as equal. Negative when a
// is slower than b, positive when it is faster, and zero on a tie.
int compare_speed(const Corner& a, const Corner& b);

struct CornerBounds {
    Corner slowest;
    Corner fastest;
};

// The slowest and the fastest corner by compare_speed; of corners that tie, the name that sorts first.
// An empty list fails.
CornerBounds bounding_corners(const std::vector<Corner>& corners);

}
