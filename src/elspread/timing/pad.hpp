#pragma once

#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"

#include <Eigen/Dense>

#include <map>
#include <string>
#include <vector>

namespace elspread {

extern const char* const pad_pin_name;
extern const char* const data_pin_name;
extern const char* const enable_pin_name;
extern const char* const input_pin_name;

// The arcs a pad is characterised in, one bench each as Liberty's timing types define them. An enable
// starts with PAD held at the opposite rail by a weak pull and a disable ends with PAD pulled away from
// its driven level, both measured at PAD.
enum class PadArcKind { output, enable, disable, input };

struct PadArcType {
    PadArcKind kind;
    const char* name;
    const char* related_pin;
    const char* pin;
    const char* timing_type;
    const char* timing_sense;
    // the class of the error histograms
    const char* arc_class;
    // a disable has no edge of its own at PAD, so its transitions are written as zero, as Liberty takes
    // a released output
    bool transitions;
};

const std::vector<PadArcType>& pad_arc_types();
const PadArcType& pad_arc_type(PadArcKind kind);
// The type of a name (output, enable, disable or input); another name fails.
const PadArcType& pad_arc_type(const std::string& name);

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

// One arc's tables in SI units: values(i, j) at slews[i] and at the external load loads[j], which leaves
// out the PAD pin's own capacitance. A disable's transition tables are empty.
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
    PadPin in;
    std::map<PadArcKind, PadArc> arcs;
};

// The cell's area, its pg_pins and the related power and ground pins of OUT, OE_N, PAD and IN, as the
// kit Liberty gives them for the cell named `pins_from`; capacitances and arcs are left empty. A pg_pin
// whose pg_type is neither primary_power nor primary_ground is refused.
PadCell kit_pad_cell(const Liberty& kit, const std::string& cell_name, const std::string& pins_from = "");

// The measures of one arc, KIND.csv: slew_s,load_f,cell_rise_s,rise_transition_s,cell_fall_s,
// fall_transition_s, or for a disable slew_s,load_f,cell_rise_s,cell_fall_s, with one row for every slew
// and load of the grid; a missing or repeated point fails.
std::string arc_measures_header(const PadArcType& type);
PadArc read_arc_measures(const std::string& path, const PadArcType& type);

// One row of KIND.csv in SI units; a disable's transitions are zero.
struct PadMeasure {
    double slew = 0.0;
    double load = 0.0;
    double cell_rise = 0.0;
    double rise_transition = 0.0;
    double cell_fall = 0.0;
    double fall_transition = 0.0;
    int line_number = 0;
};

// The rows of KIND.csv in the file's order, which need not form a grid; a garbled or repeated point, or a
// file without rows, fails.
std::vector<PadMeasure> read_arc_rows(const std::string& path, const PadArcType& type);

// pins.csv holds pin,rise_capacitance_f,fall_capacitance_f with one row each for OUT, OE_N and PAD.
void read_pin_capacitances(const std::string& path, PadCell& cell);

// The pin's capacitance of one edge in farads, rise or fall: its rise_capacitance or fall_capacitance,
// or its capacitance when it gives none, as OpenSTA takes it.
double pin_capacitance(const Liberty& liberty, const LibertyHeader& header, const std::string& cell, const std::string& pin,
                       const std::string& edge);

// One arc's tables against the kit's, table by table. On PAD each of our points goes back to its
// external load by taking off our PAD capacitance of the table's edge and is looked up in the kit at that
// load plus the kit's PAD capacitance of the edge, since the kit's index_2 holds the PAD pin's own
// capacitance as well. On IN, which has no capacitance, both index the load alone.
struct TableComparison {
    std::string kind;
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<double> ours;
    std::vector<double> kit;
};
std::vector<TableComparison> compare_with_kit(const Liberty& ours, const Liberty& kit, const std::string& cell,
                                              const PadArcType& type, const std::string& when);

}
