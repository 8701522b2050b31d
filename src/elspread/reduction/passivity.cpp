#include "elspread/reduction/passivity.hpp"

#include <Eigen/Eigenvalues>
#include <Eigen/SVD>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace elspread {

double smallest_eigenvalue_ratio(const Eigen::MatrixXd& symmetric)
{
    if (symmetric.rows() == 0) throw std::invalid_argument("empty matrix");
    if (!symmetric.allFinite()) throw std::runtime_error("matrix has non-finite entries");
    Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(symmetric, Eigen::EigenvaluesOnly);
    if (solver.info() != Eigen::Success) throw std::runtime_error("symmetric eigensolver failed");
    const Eigen::VectorXd& values = solver.eigenvalues();
    double largest = values.cwiseAbs().maxCoeff();
    if (largest == 0.0) return 0.0;
    return values.minCoeff() / largest;
}

bool is_semidefinite(const Eigen::MatrixXd& symmetric)
{
    return smallest_eigenvalue_ratio(symmetric) >= -semidefinite_tolerance;
}

int numerical_rank(const Eigen::MatrixXd& matrix, double tolerance)
{
    if (!matrix.allFinite()) throw std::runtime_error("matrix has non-finite entries");
    if (matrix.size() == 0) return 0;
    Eigen::BDCSVD<Eigen::MatrixXd> svd(matrix);
    const Eigen::VectorXd& values = svd.singularValues();
    if (values(0) == 0.0) return 0;
    int rank = 0;
    for (int k = 0; k < values.size(); ++k)
        if (values(k) > tolerance * values(0)) ++rank;
    return rank;
}

PoleReport judge_poles(std::vector<std::complex<double>> poles, int infinite, int zero, double norm_ratio)
{
    PoleReport report;
    report.size = static_cast<int>(poles.size());
    report.infinite = infinite;
    report.zero = zero;
    if (infinite < 0 || zero < 0 || infinite + zero > report.size)
        throw std::invalid_argument("more infinite and zero poles than poles");

    std::sort(poles.begin(), poles.end(), [](const auto& a, const auto& b) { return std::abs(a) < std::abs(b); });
    std::vector<std::complex<double>> remaining(poles.begin() + zero, poles.end() - infinite);

    if (remaining.empty()) return report;

    double scale = norm_ratio;
    for (const auto& pole : remaining) {
        if (!std::isfinite(pole.real()) || !std::isfinite(pole.imag()))
            throw std::runtime_error("a finite pole came out non-finite; the infinite count is wrong");
        scale = std::max(scale, std::abs(pole));
    }
    if (!(scale > 0.0) || !std::isfinite(scale)) throw std::runtime_error("no spectral scale");
    report.spectral_scale = scale;

    report.largest_real_ratio = -std::numeric_limits<double>::infinity();
    for (const auto& pole : remaining) {
        double ratio = pole.real() / scale;
        if (ratio > report.largest_real_ratio) report.slowest = pole;
        report.largest_real_ratio = std::max(report.largest_real_ratio, ratio);
        if (ratio > pole_tolerance) ++report.unstable;
    }
    return report;
}

namespace {

std::vector<int> indices_where(const std::vector<bool>& flags, bool wanted)
{
    std::vector<int> indices;
    for (int k = 0; k < static_cast<int>(flags.size()); ++k)
        if (flags[k] == wanted) indices.push_back(k);
    return indices;
}

Eigen::MatrixXd pick(const Eigen::MatrixXd& matrix, const std::vector<int>& rows, const std::vector<int>& columns)
{
    Eigen::MatrixXd picked(rows.size(), columns.size());
    for (size_t i = 0; i < rows.size(); ++i)
        for (size_t j = 0; j < columns.size(); ++j) picked(i, j) = matrix(rows[i], columns[j]);
    return picked;
}

}

PoleReport classify_poles(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& ports)
{
    int size = static_cast<int>(g.rows());
    if (size == 0 || g.cols() != size || c.rows() != size || c.cols() != size || ports.rows() != size)
        throw std::invalid_argument("reduced matrices of unequal size");
    if (!g.allFinite() || !c.allFinite()) throw std::runtime_error("reduced matrices have non-finite entries");

    // states without capacitance or inductance: a port node with no capacitor, and every branch of an RC line
    double c_largest = c.cwiseAbs().maxCoeff();
    if (!(c_largest > 0.0)) throw std::runtime_error("C_r is zero");
    std::vector<bool> algebraic(size);
    for (int k = 0; k < size; ++k)
        algebraic[k] = c.row(k).cwiseAbs().maxCoeff() <= 1e-15 * c_largest && c.col(k).cwiseAbs().maxCoeff() <= 1e-15 * c_largest;
    std::vector<int> a = indices_where(algebraic, true);
    std::vector<int> d = indices_where(algebraic, false);

    // finite poles are those of a regular pencil (S, C') on the dynamic states
    Eigen::MatrixXd s_matrix = pick(g, d, d);
    Eigen::MatrixXd c_matrix = pick(c, d, d);
    int infinite = 0;
    if (!a.empty()) {
        Eigen::MatrixXd g_aa = pick(g, a, a);
        Eigen::MatrixXd g_ad = pick(g, a, d);
        Eigen::MatrixXd g_da = pick(g, d, a);
        double g_largest = g.cwiseAbs().maxCoeff();
        Eigen::FullPivLU<Eigen::MatrixXd> lu(g_aa);
        lu.setThreshold(rank_tolerance);
        if (g_aa.cwiseAbs().maxCoeff() > 0.0 && lu.isInvertible()) {
            // index one: the algebraic states follow the dynamic ones
            s_matrix -= g_da * lu.solve(g_ad);
            infinite = static_cast<int>(a.size());
        } else if (g_aa.cwiseAbs().maxCoeff() == 0.0) {
            // index two: a node without capacitance fed only by inductive branches, so the branch
            // currents are held to the null space of its row and its voltage drops out
            Eigen::BDCSVD<Eigen::MatrixXd> svd(g_ad, Eigen::ComputeFullV);
            int rank = numerical_rank(g_ad, rank_tolerance);
            if (rank != static_cast<int>(a.size())) throw std::runtime_error("an algebraic node has no independent branch");
            Eigen::MatrixXd basis = svd.matrixV().rightCols(d.size() - rank);
            if ((basis.transpose() * g_da).cwiseAbs().maxCoeff() > rank_tolerance * g_largest)
                throw std::runtime_error("the algebraic coupling is not antisymmetric, so the poles cannot be classified");
            s_matrix = basis.transpose() * s_matrix * basis;
            c_matrix = basis.transpose() * c_matrix * basis;
            infinite = 2 * static_cast<int>(a.size());
        } else {
            throw std::runtime_error("algebraic states of mixed index, so the poles cannot be classified");
        }
    }

    Eigen::LLT<Eigen::MatrixXd> cholesky(0.5 * (c_matrix + c_matrix.transpose()));
    if (cholesky.info() != Eigen::Success) throw std::runtime_error("C_r on the dynamic states is not positive definite");
    Eigen::MatrixXd lower = cholesky.matrixL();
    Eigen::MatrixXd scaled = lower.triangularView<Eigen::Lower>().solve(s_matrix);
    scaled = lower.triangularView<Eigen::Lower>().solve(scaled.transpose()).transpose();
    Eigen::EigenSolver<Eigen::MatrixXd> solver(-scaled, false);
    if (solver.info() != Eigen::Success) throw std::runtime_error("eigensolver failed");
    std::vector<std::complex<double>> poles;
    for (int k = 0; k < solver.eigenvalues().size(); ++k) poles.push_back(solver.eigenvalues()(k));

    Eigen::BDCSVD<Eigen::MatrixXd> g_svd(g, Eigen::ComputeFullV);
    const Eigen::VectorXd& g_values = g_svd.singularValues();
    int g_rank = 0;
    for (int k = 0; k < g_values.size(); ++k)
        if (g_values(k) > rank_tolerance * g_values(0)) ++g_rank;
    int zero = size - g_rank;

    Eigen::BDCSVD<Eigen::MatrixXd> c_svd(c);
    PoleReport report = judge_poles(poles, 0, zero, g_values(0) / c_svd.singularValues()(0));
    report.size = size;
    report.infinite = infinite;
    if (infinite + static_cast<int>(poles.size()) != size) throw std::logic_error("pole count does not add up");

    if (zero > 0) {
        Eigen::MatrixXd null_space = g_svd.matrixV().rightCols(zero);
        Eigen::MatrixXd seen = ports.transpose() * null_space;
        Eigen::JacobiSVD<Eigen::MatrixXd> seen_svd(seen);
        const Eigen::VectorXd& values = seen_svd.singularValues();
        for (int k = 0; k < values.size(); ++k)
            if (values(k) > port_tolerance) ++report.observable_zero;
    }
    return report;
}

double asymmetry(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& ports,
                 const std::vector<std::complex<double>>& frequencies)
{
    if (frequencies.empty()) throw std::invalid_argument("no frequency for the symmetry check");
    double worst = 0.0;
    for (auto s : frequencies) {
        Eigen::MatrixXcd pencil = g.cast<std::complex<double>>() + s * c.cast<std::complex<double>>();
        Eigen::FullPivLU<Eigen::MatrixXcd> lu(pencil);
        if (!lu.isInvertible()) throw std::runtime_error("the reduced pencil is singular at a symmetry frequency");
        Eigen::MatrixXcd x = lu.solve(ports.cast<std::complex<double>>());
        Eigen::MatrixXcd z = ports.transpose().cast<std::complex<double>>() * x;
        if (!z.allFinite()) throw std::runtime_error("reduced Z is not finite");
        double largest = z.cwiseAbs().maxCoeff();
        if (!(largest > 0.0)) throw std::runtime_error("reduced Z is zero");
        worst = std::max(worst, std::abs(z(0, 1) - z(1, 0)) / largest);
    }
    return worst;
}

}
