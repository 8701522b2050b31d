#pragma once

#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"

#include <Eigen/Dense>

#include <optional>
#include <string>
#include <vector>

namespace elspread {

extern const char* const pad_pin_name;
extern const char* const data_pin_name;
extern const char* const enable_pin_name;

struct PgPin {
    std::string name;
    std::string voltage_name;
    std::string type;
};

// Capacitances in farads; the written capacitance is the mean of rise and fall.
struct PadPin {
    std::string name;
    std::string related_power_pin;
    std::string related_ground_pin;
    double rise_capacitance = 0.0;
    double fall_capacitance = 0.0;

    double capacitance() const { return 0.5 * (rise_capacitance + fall_capacitance); }
};

// The OUT to PAD tables in SI units: values(i, j) at slews[i] and at the external load loads[j], which
// leaves out the PAD pin's own capacitance.
struct PadArc {
    std::vector<double> slews;
    std::vector<double> loads;
    Eigen::MatrixXd cell_rise;
    Eigen::MatrixXd rise_transition;
    Eigen::MatrixXd cell_fall;
    Eigen::MatrixXd fall_transition;
};

struct PadCell {
    std::string name;
    double area = 0.0;
    std::vector<PgPin> pg_pins;
    std::vector<PadPin> inputs;
    PadPin pad;
    std::optional<PadArc> arc;
};

// The cell's area, its pg_pins and the related power and ground pins of OUT, OE_N and PAD, as the kit
// Liberty gives them; capacitances and the arc are left empty. A pg_pin whose pg_type is neither
// primary_power nor primary_ground is refused.
PadCell kit_pad_cell(const Liberty& kit, const std::string& cell_name);

// arc.csv holds slew_s,load_f,cell_rise_s,rise_transition_s,cell_fall_s,fall_transition_s with one row
// for every slew and load of the grid; a missing or repeated point fails.
PadArc read_arc_measures(const std::string& path);

// pins.csv holds pin,rise_capacitance_f,fall_capacitance_f with one row each for OUT, OE_N and PAD.
void read_pin_capacitances(const std::string& path, PadCell& cell);

// The pin's capacitance of one edge in farads, rise or fall: its rise_capacitance or fall_capacitance,
// or its capacitance when it gives none, as OpenSTA takes it.
double pin_capacitance(const Liberty& liberty, const LibertyHeader& header, const std::string& cell, const std::string& pin,
                       const std::string& edge);

// Our OUT to PAD tables against the kit's, table by table. Each of our points goes back to its external
// load by taking off our PAD capacitance of the table's edge and is looked up in the kit at that load
// plus the kit's PAD capacitance of the edge, since the kit's index_2 holds the PAD pin's own capacitance
// as well.
struct TableComparison {
    std::string kind;
    std::vector<double> ours;
    std::vector<double> kit;
};
std::vector<TableComparison> compare_with_kit(const Liberty& ours, const Liberty& kit, const std::string& cell,
                                              const std::string& when);

}
