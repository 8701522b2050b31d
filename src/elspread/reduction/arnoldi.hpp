#pragma once

#include "elspread/reduction/mna.hpp"

#include <vector>

namespace elspread {

constexpr double deflation_tolerance = 1e-10;

// Orthogonalises a vector against the columns of basis by modified Gram-Schmidt with a second pass.
// Returns false, leaving the vector unnormalised, when its norm falls below tolerance times its norm before.
bool orthonormalise_against(const Eigen::MatrixXd& basis, int columns, Eigen::VectorXd& vector, double tolerance);

struct KrylovBasis {
    Eigen::MatrixXd vectors;
    std::vector<double> points;
    int iterations = 0;
    int deflated = 0;

    int columns() const { return static_cast<int>(vectors.cols()); }
};

// Block Arnoldi on A = (G + s0 C)^-1 C with start block (G + s0 C)^-1 B at each real point,
// for the given number of block iterations at each point, built at the given parameters.
KrylovBasis block_arnoldi(const AffineSystem& system, const Parameters& parameters, const std::vector<double>& points,
                          int iterations);

struct ExpansionChoice {
    double s0 = 0.0;
    double elmore = 0.0;
    double flight = 0.0;
};

// The default lowest point 1/max(tau, T).
ExpansionChoice default_expansion_point(const Line& line, double driver_ohm, double load_farad);

// The band of a linear ramp of the given 0 to 100% time: 2 pi over its 20% to 80% time, in rad/s.
double edge_band(double edge_seconds);

// The models span the edge's band up to the band top, this factor times the band unless --band-top gives another.
constexpr double default_band_top = 2.0;

// The band top of an edge in rad/s: factor times the edge's band. A factor that is not a positive number is refused.
double band_top(double edge_seconds, double factor);

// Real points a decade apart from the lowest until one lies at or above the top; the lowest alone when it
// already lies there.
std::vector<double> decade_points(double lowest, double top);

// Refuses a point that is not positive, or one whose product with the flight time exceeds 10.
void check_expansion_point(const Line& line, double s0);

}
