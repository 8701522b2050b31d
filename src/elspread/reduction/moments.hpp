#pragma once

#include "elspread/reduction/reduce.hpp"

#include <vector>

namespace elspread {

// Block moments of Z in the normalised variable s/s0: moment j is s0^j B^T ((G + s0 C)^-1 C)^j (G + s0 C)^-1 B,
// so that Z(s) = sum_j (-1)^j ((s - s0)/s0)^j moment_j.
std::vector<Eigen::Matrix2d> full_moments(const AffineSystem& system, const Parameters& parameters, double s0, int count);
std::vector<Eigen::Matrix2d> reduced_moments(const ReducedModel& model, const Parameters& parameters, double s0, int count);

struct MomentError {
    double worst = 0.0;
    int moment = -1;
    int row = -1;
    int column = -1;
};

// Worst relative error over the first count moments, entry by entry: Z11, Z21 and Z22 each against
// the full model's own value of that entry and moment. A non-finite or zero reference fails.
MomentError compare_moments(const std::vector<Eigen::Matrix2d>& full, const std::vector<Eigen::Matrix2d>& reduced, int count);

}
