#include "elspread/reduction/moments.hpp"

#include "elspread/reduction/numbers.hpp"

#include <Eigen/SparseLU>

#include <cmath>
#include <stdexcept>

namespace elspread {

std::vector<Eigen::Matrix2d> full_moments(const AffineSystem& system, const Parameters& parameters, double s0, int count)
{
    SparseMatrix c = system.c_matrix(parameters);
    SparseMatrix pencil = system.g_matrix(parameters) + s0 * c;
    pencil.makeCompressed();
    Eigen::SparseLU<SparseMatrix> lu;
    lu.compute(pencil);
    if (lu.info() != Eigen::Success) throw std::runtime_error("sparse LU of the full G + s0 C failed at s0 = " + format_number(s0));

    std::vector<Eigen::Matrix2d> moments;
    Eigen::MatrixXd vectors = lu.solve(system.ports);
    for (int j = 0; j < count; ++j) {
        if (!vectors.allFinite()) throw std::runtime_error("full moment " + std::to_string(j) + " is not finite");
        moments.push_back(system.ports.transpose() * vectors);
        Eigen::MatrixXd next = c * vectors;
        vectors = s0 * lu.solve(next);
    }
    return moments;
}

std::vector<Eigen::Matrix2d> reduced_moments(const ReducedModel& model, const Parameters& parameters, double s0, int count)
{
    Eigen::MatrixXd c = model.c_matrix(parameters);
    Eigen::MatrixXd pencil = model.g_matrix(parameters) + s0 * c;
    Eigen::FullPivLU<Eigen::MatrixXd> lu(pencil);
    if (!lu.isInvertible()) throw std::runtime_error("the reduced G + s0 C is singular at s0 = " + format_number(s0));

    std::vector<Eigen::Matrix2d> moments;
    Eigen::MatrixXd vectors = lu.solve(model.ports);
    for (int j = 0; j < count; ++j) {
        if (!vectors.allFinite()) throw std::runtime_error("reduced moment " + std::to_string(j) + " is not finite");
        moments.push_back(model.ports.transpose() * vectors);
        vectors = s0 * lu.solve(c * vectors);
    }
    return moments;
}

MomentError compare_moments(const std::vector<Eigen::Matrix2d>& full, const std::vector<Eigen::Matrix2d>& reduced, int count)
{
    if (count < 1) throw std::invalid_argument("no moment to compare");
    if (static_cast<int>(full.size()) < count || static_cast<int>(reduced.size()) < count)
        throw std::invalid_argument("fewer moments than asked to compare");

    // Z12 equals Z21 in the full model, so the three distinct entries are compared
    const int entries[3][2] = {{0, 0}, {1, 0}, {1, 1}};
    MomentError error;
    for (int j = 0; j < count; ++j) {
        for (const auto& entry : entries) {
            double reference = full[j](entry[0], entry[1]);
            double value = reduced[j](entry[0], entry[1]);
            if (!std::isfinite(reference) || !std::isfinite(value) || reference == 0.0)
                throw std::runtime_error("moment " + std::to_string(j) + " has a zero or non-finite entry");
            double relative = std::abs(value - reference) / std::abs(reference);
            if (relative > error.worst || error.moment < 0) {
                error.worst = relative;
                error.moment = j;
                error.row = entry[0];
                error.column = entry[1];
            }
        }
    }
    return error;
}

}
