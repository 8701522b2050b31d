#include "elspread/reduction/response.hpp"

#include <Eigen/SparseLU>

#include <cmath>
#include <stdexcept>

namespace elspread {

Eigen::Matrix2cd full_impedance(const AffineSystem& system, const Parameters& parameters, Complex s)
{
    Eigen::SparseMatrix<Complex> pencil =
        system.g_matrix(parameters).cast<Complex>() + s * system.c_matrix(parameters).cast<Complex>();
    pencil.makeCompressed();
    Eigen::SparseLU<Eigen::SparseMatrix<Complex>> lu;
    lu.compute(pencil);
    if (lu.info() != Eigen::Success) throw std::runtime_error("sparse LU of the full G + sC failed");
    Eigen::MatrixXcd ports = system.ports.cast<Complex>();
    Eigen::MatrixXcd x = lu.solve(ports);
    if (lu.info() != Eigen::Success || !x.allFinite()) throw std::runtime_error("solve of the full G + sC failed");
    return ports.transpose() * x;
}

Eigen::Matrix2cd reduced_impedance(const ReducedModel& model, const Parameters& parameters, Complex s)
{
    return reduced_impedance(model.g_matrix(parameters), model.c_matrix(parameters), model.ports, s);
}

Eigen::Matrix2cd reduced_impedance(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& real_ports, Complex s)
{
    Eigen::MatrixXcd pencil = g.cast<Complex>() + s * c.cast<Complex>();
    Eigen::PartialPivLU<Eigen::MatrixXcd> lu(pencil);
    Eigen::MatrixXcd ports = real_ports.cast<Complex>();
    Eigen::MatrixXcd x = lu.solve(ports);
    if (!x.allFinite()) throw std::runtime_error("solve of the reduced G + sC failed");
    Eigen::Matrix2cd z = ports.transpose() * x;

    // partial pivoting gives no singularity flag, so the residual is checked instead
    if (!residual_accepted(pencil, x, ports)) throw std::runtime_error("the solve of the reduced G + sC misses its residual check");
    return z;
}

bool residual_accepted(const Eigen::MatrixXcd& pencil, const Eigen::MatrixXcd& solution, const Eigen::MatrixXcd& right_side)
{
    if (pencil.size() == 0 || solution.cols() == 0 || solution.rows() != pencil.cols() || right_side.rows() != pencil.rows()
        || right_side.cols() != solution.cols())
        return false;
    if (!pencil.allFinite() || !solution.allFinite() || !right_side.allFinite()) return false;
    double pencil_norm = pencil.cwiseAbs().rowwise().sum().maxCoeff();
    Eigen::MatrixXcd residual = pencil * solution - right_side;
    for (Eigen::Index j = 0; j < solution.cols(); ++j) {
        double scale = pencil_norm * solution.col(j).cwiseAbs().maxCoeff();
        if (!(scale > 0.0)) return false;
        if (!(residual.col(j).cwiseAbs().maxCoeff() / scale <= residual_tolerance)) return false;
    }
    return true;
}

Complex transfer(const Eigen::Matrix2cd& z, double source_ohm)
{
    Complex denominator = z(0, 0) + source_ohm;
    if (std::abs(denominator) == 0.0) throw std::runtime_error("Z11 + Rs is zero");
    return z(1, 0) / denominator;
}

double impedance_error(const Eigen::Matrix2cd& full, const Eigen::Matrix2cd& reduced)
{
    const int entries[3][2] = {{0, 0}, {1, 0}, {1, 1}};
    double worst = 0.0;
    for (const auto& entry : entries) {
        Complex reference = full(entry[0], entry[1]);
        Complex value = reduced(entry[0], entry[1]);
        if (!std::isfinite(std::abs(reference)) || !std::isfinite(std::abs(value)) || std::abs(reference) == 0.0)
            throw std::runtime_error("an impedance entry is zero or not finite");
        worst = std::max(worst, std::abs(value - reference) / std::abs(reference));
    }
    return worst;
}

double band_edge(const std::vector<double>& frequencies, const std::vector<bool>& passes)
{
    if (frequencies.empty() || frequencies.size() != passes.size()) throw std::invalid_argument("no scan to judge");
    double edge = 0.0;
    for (size_t k = 0; k < frequencies.size(); ++k) {
        if (k > 0 && !(frequencies[k] > frequencies[k - 1])) throw std::invalid_argument("scan frequencies not ascending");
        if (!passes[k]) break;
        edge = frequencies[k];
    }
    return edge;
}

}
