#pragma once

#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"

#include <Eigen/Dense>

#include <string>
#include <vector>

namespace elspread {

// A delay or transition table in SI units: values(i, j) at slews[i] seconds and loads[j] farads.
struct TimingTable {
    std::string kind;
    std::vector<double> slews;
    std::vector<double> loads;
    Eigen::MatrixXd values;
    std::string file;
    int line_number = 0;
};

struct TimingArc {
    TimingTable cell_rise;
    TimingTable rise_transition;
    TimingTable cell_fall;
    TimingTable fall_transition;
    std::string file;
    int line_number = 0;
};

// The timing group of a cell's pin picked by related_pin, timing_type (combinational when the group
// names none) and `when`, compared after collapse_spaces; an empty `when` picks a group without one.
struct ArcChoice {
    std::string cell;
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string when;
    // a three-state disable of the kit holds scalar transitions, which are not read
    bool transitions = true;
};

std::string collapse_spaces(const std::string& text);

// Reads the four tables of the chosen group, or its two delay tables without transitions. A table over a template whose variables are not
// input_net_transition and total_output_net_capacitance, in either order, is refused, and so are a
// group that matches twice or not at all and a table with fewer than two points on an axis.
TimingArc read_timing_arc(const Liberty& liberty, const LibertyHeader& header, const ArcChoice& choice);

// Whether the choice's pin holds a timing group of the choice; a missing cell or pin fails.
bool holds_timing_arc(const Liberty& liberty, const ArcChoice& choice);

// Bilinear interpolation inside the table. A point outside either index range fails, naming the point
// and the range; a point within range_tolerance of the range's width, or within index_digits_tolerance of
// the edge's own value, past an edge is taken as on it. The kit prints its indices to six significant
// digits, so at its fastest gpiov2 corner 0.01 pF plus its PAD capacitance, 1.057768 pF, lies 2 aF below
// an index written as 1.05777 pF.
constexpr double range_tolerance = 1e-9;
constexpr double index_digits_tolerance = 5e-6;
double interpolate(const TimingTable& table, double slew, double load);

// The points of an axis that a table's own runs never saw: the middle of each interval of the index, and
// the top of the range the table must serve where that lies past the index's last point. An index of
// fewer than two points, one that does not increase, or a top that is not positive fails.
std::vector<double> points_between(const std::vector<double>& index, double top);

// Whether a value lies on a point of the index, within the tolerance of a printed index.
bool on_index(const std::vector<double>& index, double value);

}
