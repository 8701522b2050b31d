#pragma once

#include "elspread/reduce.hpp"

#include <complex>
#include <vector>

namespace elspread {

using Complex = std::complex<double>;

Eigen::Matrix2cd full_impedance(const AffineSystem& system, const Parameters& parameters, Complex s);
Eigen::Matrix2cd reduced_impedance(const ReducedModel& model, const Parameters& parameters, Complex s);
Eigen::Matrix2cd reduced_impedance(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& ports, Complex s);

// Voltage transfer to an open far end from a source of resistance source_ohm: Z21 / (Z11 + Rs).
Complex transfer(const Eigen::Matrix2cd& z, double source_ohm);

// Worst relative error of the reduced Z against the full Z, Z11, Z21 and Z22 each against its own size.
double impedance_error(const Eigen::Matrix2cd& full, const Eigen::Matrix2cd& reduced);

// Given ascending frequencies and whether each passes, the last frequency before the first failure;
// zero when the first fails. Unequal lengths or an empty scan fail.
double band_edge(const std::vector<double>& frequencies, const std::vector<bool>& passes);

}
