#pragma once

#include "elspread/reduction/reduce.hpp"

#include <complex>
#include <vector>

namespace elspread {

using Complex = std::complex<double>;

Eigen::Matrix2cd full_impedance(const AffineSystem& system, const Parameters& parameters, Complex s);
Eigen::Matrix2cd reduced_impedance(const ReducedModel& model, const Parameters& parameters, Complex s);
Eigen::Matrix2cd reduced_impedance(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& ports, Complex s);

// Whether a dense solve of A X = B is kept: in every column, the largest entry of A X - B over the infinity
// norm of A times the largest entry of X is at most residual_tolerance. This is the solve's normwise backward
// error, which LU with partial pivoting keeps near the rounding unit however large Z is, so the rule judges
// the solve and not the ohms. A non-finite input or a zero column of X is refused.
constexpr double residual_tolerance = 1e-10;
bool residual_accepted(const Eigen::MatrixXcd& pencil, const Eigen::MatrixXcd& solution, const Eigen::MatrixXcd& right_side);

// Voltage transfer to an open far end from a source of resistance source_ohm: Z21 / (Z11 + Rs).
Complex transfer(const Eigen::Matrix2cd& z, double source_ohm);

// Worst relative error of the reduced Z against the full Z, Z11, Z21 and Z22 each against its own size.
double impedance_error(const Eigen::Matrix2cd& full, const Eigen::Matrix2cd& reduced);

// Given ascending frequencies and whether each passes, the last frequency before the first failure;
// zero when the first fails. Unequal lengths or an empty scan fail.
double band_edge(const std::vector<double>& frequencies, const std::vector<bool>& passes);

}
