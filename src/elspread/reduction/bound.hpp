#pragma once

#include "elspread/reduction/arnoldi.hpp"
#include "elspread/reduction/response.hpp"

#include <vector>

namespace elspread {

// Voltage transfer from a source of resistance source_ohm at the near port to a far end loaded by
// load_farad: with Y = s CL, H = Z21 / ((1 + Z22 Y)(Rs + Z11) - Z12 Z21 Y). At CL = 0 it is transfer(z, Rs).
Complex loaded_transfer(const Eigen::Matrix2cd& z, Complex s, double source_ohm, double load_farad);

// |V(jw)| of the unit ramp from 0 to 1 over edge_seconds: |sin(w te / 2)| / (w te / 2) / w.
double ramp_spectrum(double omega, double edge_seconds);

// The full net's highest mode in rad/s at the parameters, driven through source_ohm into load_farad: the
// largest eigenvalue of M^-1/2 K M^-1/2 over nodes 1 to N with the near port node at ground, M the nodes'
// capacitances with the load on the far node and K the Laplacian of the branches. K is weighted by 1/l on an
// RLC line, whose lossless ladder gives the square root of that eigenvalue, and by 1/r on an RC line, whose
// first branch takes the source resistance as well.
double highest_mode(const Line& line, const Parameters& parameters, double source_ohm, double load_farad);

// The integral is a midpoint sum in u from 0 to 1 under w = knee (exp(a u) - 1), a = ln(1 + top / knee),
// which spaces the points evenly below the knee and by a constant ratio above it. An RC line's highest
// mode lies decades above its band, where an even grid would need millions of points, while a ringing
// line's ripples, even in w, fall mostly below the knee. The sum starts at first_bound_intervals and
// doubles until two values agree within bound_tolerance, at most bound_doublings times.
double bound_knee(double edge_seconds);
constexpr int first_bound_intervals = 2048;
constexpr int bound_doublings = 6;
constexpr double bound_tolerance = 1e-3;

// Two values that both lie below this share of the swing agree whatever their ratio, because an error so
// small is the rounding of H and the relative rule would never settle on it.
constexpr double bound_floor = 1e-10;

// The bound in units of the swing, the highest mode it was integrated up to in rad/s, and the intervals
// of the midpoint sum that settled.
struct RampBound {
    double value = 0.0;
    double top = 0.0;
    int intervals = 0;
};

// Bounds the far end's error in the response to a ramp of edge_seconds, in units of the swing, for each
// reduced model against the full net at one parameter set: (1/pi) times the integral from 0 to the highest
// mode of |H(jw) - H_r(jw)| |V(jw)|, H the loaded transfer. The full net's H is computed once a frequency for
// all the models. An integral that does not settle within the doublings fails, naming its last two values.
// A non-positive edge, a negative source resistance or load, and a model or parameter set whose segment
// count differs from the line's are refused.
std::vector<RampBound> ramp_error_bounds(const Line& line, const AffineSystem& system,
                                         const std::vector<const ReducedModel*>& models, const Parameters& parameters,
                                         double source_ohm, double load_farad, double edge_seconds);

}
