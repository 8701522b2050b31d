#pragma once

#include "elspread/reduction/reduce.hpp"

#include <complex>
#include <vector>

namespace elspread {

constexpr double semidefinite_tolerance = 1e-12;
constexpr double rank_tolerance = 1e-10;
constexpr double pole_tolerance = 1e-9;
constexpr double port_tolerance = 1e-8;

// Smallest eigenvalue of a symmetric matrix over its largest magnitude; below -tolerance the matrix is indefinite.
double smallest_eigenvalue_ratio(const Eigen::MatrixXd& symmetric);
bool is_semidefinite(const Eigen::MatrixXd& symmetric);

// Number of singular values above tolerance times the largest.
int numerical_rank(const Eigen::MatrixXd& matrix, double tolerance);

struct PoleReport {
    int size = 0;
    int infinite = 0;
    int zero = 0;
    int observable_zero = 0;
    int unstable = 0;
    double largest_real_ratio = 0.0;
    double spectral_scale = 0.0;
    std::complex<double> slowest;
};

// Poles of (-G_r, C_r). States with no capacitance or inductance are removed first: as an index-one block
// (RC branches) by a Schur complement, or as a node fed only by inductive branches (index two) by holding
// those currents to the null space of its row; each such node counts two infinite poles. Zero poles are
// counted as the null space of G_r by SVD rank, those seen from the ports by the rank of the ports' rows of
// that null space, and every remaining pole is judged against pole_tolerance of the spectral scale.
PoleReport classify_poles(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& ports);

// Same judgement on given poles: the infinite and zero counts remove that many of the largest and smallest.
PoleReport judge_poles(std::vector<std::complex<double>> poles, int infinite, int zero, double norm_ratio);

// Largest |Z12 - Z21| over the largest entry magnitude, at the given complex frequencies.
double asymmetry(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& ports,
                 const std::vector<std::complex<double>>& frequencies);

}
