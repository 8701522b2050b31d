#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace elspread {

struct Segment {
    std::string name;
    int sections = 0;
    double r = 0.0;
    double c = 0.0;
    double l = 0.0;
    std::optional<double> r_sigma;
    std::optional<double> c_sigma;
    std::optional<double> l_sigma;
    // relative spread bounds; a symmetric bound fills the lower and the upper alike
    std::optional<double> r_low;
    std::optional<double> r_high;
    std::optional<double> c_low;
    std::optional<double> c_high;
    std::optional<double> l_low;
    std::optional<double> l_high;
    std::optional<double> tnom;
    std::optional<double> tc1;
    std::optional<double> tc2;
    int line_number = 0;
};

struct Line {
    std::string name;
    std::string near_port;
    std::string far_port;
    std::string file;
    std::vector<Segment> segments;

    bool is_rlc() const;
    int total_sections() const;
    double total_r() const;
    double total_c() const;
    double total_l() const;
};

// Per-segment values of the line's parameters, numbered from the near end.
struct Parameters {
    std::vector<double> r;
    std::vector<double> c;
    std::vector<double> l;

    static Parameters mean_of(const Line& line);
    int segments() const { return static_cast<int>(r.size()); }
};

// The line's means with every parameter of segment i moved by sense(i) times its lower bound where sense(i)
// is negative and its upper bound where it is positive, so -1 is the low corner and +1 the high one. A
// segment without a bound for one of its parameters is refused.
Parameters bound_corner(const Line& line, double (*sense)(int segment));

class InputError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Line read_line_file(const std::string& path);
Line parse_line_text(const std::string& text, const std::string& file_name);

// Returns the line with each segment's r moved to the given temperature by
// r(T) = r (1 + tc1 (T - tnom) + tc2 (T - tnom)^2). Sigmas scale with r; relative bounds stay.
// A segment without tnom and tc1 is refused at every temperature.
Line at_temperature(const Line& line, double celsius);

}
