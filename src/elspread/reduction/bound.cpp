#include "elspread/reduction/bound.hpp"

#include "elspread/reduction/numbers.hpp"

#include <Eigen/Eigenvalues>

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>
#include <string>

namespace elspread {

namespace {

double magnitude_sum(Complex value)
{
    return std::abs(value.real()) + std::abs(value.imag());
}

// a matrix in the chain order held by its three diagonals
struct Bands {
    Eigen::VectorXd lower;
    Eigen::VectorXd diagonal;
    Eigen::VectorXd upper;
};

Bands chain_bands(const SparseMatrix& matrix, const std::vector<int>& position)
{
    int size = static_cast<int>(matrix.rows());
    Bands bands{Eigen::VectorXd::Zero(size - 1), Eigen::VectorXd::Zero(size), Eigen::VectorXd::Zero(size - 1)};
    for (int column = 0; column < matrix.outerSize(); ++column) {
        for (SparseMatrix::InnerIterator entry(matrix, column); entry; ++entry) {
            int row_at = position[entry.row()];
            int column_at = position[entry.col()];
            if (row_at == column_at) bands.diagonal(row_at) += entry.value();
            else if (row_at == column_at + 1) bands.lower(column_at) += entry.value();
            else if (column_at == row_at + 1) bands.upper(row_at) += entry.value();
            else throw std::runtime_error("the full net is not a chain of sections");
        }
    }
    return bands;
}

// The full net in the order v0, i1, v1, i2, ... is tridiagonal, so each frequency costs one tridiagonal
// solve with row interchanges, as LAPACK's gtsv does it. A sparse LU of the paper's bus took some twenty
// times as long.
class ChainPencil {
public:
    ChainPencil(const AffineSystem& system, const Parameters& parameters)
    {
        // node k at 2k and branch k, which joins nodes k and k + 1, at 2k + 1
        std::vector<int> position(system.size());
        for (int k = 0; k < system.nodes; ++k) position[k] = 2 * k;
        for (int k = 0; k < system.branches; ++k) position[system.nodes + k] = 2 * k + 1;
        g_ = chain_bands(system.g_matrix(parameters), position);
        c_ = chain_bands(system.c_matrix(parameters), position);
        ports_ = {position[system.near_node()], position[system.far_node()]};
    }

    Eigen::Matrix2cd impedance(double omega) const
    {
        Complex s(0.0, omega);
        int size = static_cast<int>(g_.diagonal.size());
        Eigen::VectorXcd lower = g_.lower.cast<Complex>() + s * c_.lower.cast<Complex>();
        Eigen::VectorXcd diagonal = g_.diagonal.cast<Complex>() + s * c_.diagonal.cast<Complex>();
        Eigen::VectorXcd upper = g_.upper.cast<Complex>() + s * c_.upper.cast<Complex>();
        Eigen::VectorXcd second = Eigen::VectorXcd::Zero(size);
        Eigen::MatrixXcd x = Eigen::MatrixXcd::Zero(size, 2);
        x(ports_[0], 0) = 1.0;
        x(ports_[1], 1) = 1.0;

        // elimination, each row against the larger of its pivot and the entry below
        for (int k = 0; k + 1 < size; ++k) {
            if (magnitude_sum(diagonal(k)) >= magnitude_sum(lower(k))) {
                if (magnitude_sum(diagonal(k)) == 0.0) throw std::runtime_error(singular(omega));
                Complex factor = lower(k) / diagonal(k);
                diagonal(k + 1) -= factor * upper(k);
                x.row(k + 1) -= factor * x.row(k);
            } else {
                Complex factor = diagonal(k) / lower(k);
                diagonal(k) = lower(k);
                Complex below = diagonal(k + 1);
                diagonal(k + 1) = upper(k) - factor * below;
                if (k + 2 < size) {
                    second(k) = upper(k + 1);
                    upper(k + 1) = -factor * second(k);
                }
                upper(k) = below;
                Eigen::RowVector2cd row = x.row(k);
                x.row(k) = x.row(k + 1);
                x.row(k + 1) = row - factor * x.row(k);
            }
        }
        if (magnitude_sum(diagonal(size - 1)) == 0.0) throw std::runtime_error(singular(omega));

        // back substitution
        x.row(size - 1) /= diagonal(size - 1);
        x.row(size - 2) = (x.row(size - 2) - upper(size - 2) * x.row(size - 1)) / diagonal(size - 2);
        for (int k = size - 3; k >= 0; --k)
            x.row(k) = (x.row(k) - upper(k) * x.row(k + 1) - second(k) * x.row(k + 2)) / diagonal(k);
        if (!x.allFinite()) throw std::runtime_error("the solve of the full net failed at " + format_number(omega) + " rad/s");

        Eigen::Matrix2cd z;
        z << x(ports_[0], 0), x(ports_[0], 1), x(ports_[1], 0), x(ports_[1], 1);
        return z;
    }

private:
    static std::string singular(double omega)
    {
        return "G + sC of the full net is singular at " + format_number(omega) + " rad/s";
    }

    Bands g_;
    Bands c_;
    std::array<int, 2> ports_{};
};

// A reduced model is brought once to the generalized real Schur form G = Q S Z, C = Q T Z, so that each
// frequency costs one quasi-triangular solve of S + sT. The boundary couplings fill a sparse LU of G + sC
// into dense blocks, and on the paper's bus it took some ten times as long as this solve.
class SchurPencil {
public:
    SchurPencil(const Eigen::MatrixXd& g, const Eigen::MatrixXd& c, const Eigen::MatrixXd& ports, const std::string& name)
        : name_(name)
    {
        Eigen::RealQZ<Eigen::MatrixXd> qz(g, c);
        if (qz.info() != Eigen::Success) throw std::runtime_error("the generalized Schur form of " + name + " did not converge");
        schur_ = qz.matrixS();
        triangle_ = qz.matrixT();
        left_ = qz.matrixQ().transpose() * ports;
        right_ = (qz.matrixZ() * ports).cast<Complex>();
    }

    // Z at s = j omega by back substitution over the 1x1 and 2x2 diagonal blocks of S + sT; the real and
    // imaginary parts of each port's column are carried apart, so the updates are real and vectorise
    Eigen::Matrix2cd impedance(double omega) const
    {
        Complex s(0.0, omega);
        int size = static_cast<int>(left_.rows());
        Eigen::VectorXd real[2] = {left_.col(0), left_.col(1)};
        Eigen::VectorXd imaginary[2] = {Eigen::VectorXd::Zero(size), Eigen::VectorXd::Zero(size)};
        int first = 0;
        for (int last = size - 1; last >= 0; last = first - 1) {
            first = last > 0 && schur_(last, last - 1) != 0.0 ? last - 1 : last;
            int width = last - first + 1;
            Eigen::Matrix2cd block = Eigen::Matrix2cd::Identity();
            Eigen::Matrix2cd right_side = Eigen::Matrix2cd::Zero();
            for (int i = 0; i < width; ++i) {
                for (int j = 0; j < width; ++j) block(i, j) = schur_(first + i, first + j) + s * triangle_(first + i, first + j);
                for (int port = 0; port < 2; ++port) right_side(i, port) = Complex(real[port](first + i), imaginary[port](first + i));
            }
            if (std::abs(block.determinant()) == 0.0)
                throw std::runtime_error("G + sC of " + name_ + " is singular at " + format_number(omega) + " rad/s");
            Eigen::Matrix2cd solved = block.partialPivLu().solve(right_side);
            for (int i = 0; i < width; ++i) {
                int j = first + i;
                auto s_column = schur_.col(j).head(first);
                auto t_column = triangle_.col(j).head(first);
                for (int port = 0; port < 2; ++port) {
                    double real_part = solved(i, port).real();
                    double imaginary_part = solved(i, port).imag();
                    real[port](j) = real_part;
                    imaginary[port](j) = imaginary_part;
                    real[port].head(first) -= real_part * s_column - (omega * imaginary_part) * t_column;
                    imaginary[port].head(first) -= imaginary_part * s_column + (omega * real_part) * t_column;
                }
            }
        }
        Eigen::MatrixXcd y(size, 2);
        for (int port = 0; port < 2; ++port) {
            y.col(port).real() = real[port];
            y.col(port).imag() = imaginary[port];
        }
        if (!y.allFinite()) throw std::runtime_error("the solve of " + name_ + " failed at " + format_number(omega) + " rad/s");
        return right_.transpose() * y;
    }

private:
    Eigen::MatrixXd schur_;
    Eigen::MatrixXd triangle_;
    Eigen::MatrixXd left_;
    Eigen::MatrixXcd right_;
    std::string name_;
};

bool agree(double before, double after)
{
    if (std::max(std::abs(before), std::abs(after)) <= bound_floor) return true;
    return std::abs(after - before) <= bound_tolerance * std::abs(after);
}

}

Complex loaded_transfer(const Eigen::Matrix2cd& z, Complex s, double source_ohm, double load_farad)
{
    Complex load = s * load_farad;
    Complex denominator = (1.0 + z(1, 1) * load) * (source_ohm + z(0, 0)) - z(0, 1) * z(1, 0) * load;
    if (std::abs(denominator) == 0.0 || !std::isfinite(std::abs(denominator)))
        throw std::runtime_error("the loaded transfer's denominator is zero or not finite");
    return z(1, 0) / denominator;
}

double ramp_spectrum(double omega, double edge_seconds)
{
    if (!(omega > 0.0) || !(edge_seconds > 0.0))
        throw std::invalid_argument("the ramp's spectrum needs a positive frequency and edge");
    double half = 0.5 * omega * edge_seconds;
    return std::abs(std::sin(half)) / half / omega;
}

double highest_mode(const Line& line, const Parameters& parameters, double source_ohm, double load_farad)
{
    int segments = static_cast<int>(line.segments.size());
    if (parameters.segments() != segments || static_cast<int>(parameters.c.size()) != segments ||
        static_cast<int>(parameters.l.size()) != segments)
        throw std::invalid_argument("parameter count differs from the line's segment count");
    if (!(source_ohm >= 0.0) || !(load_farad >= 0.0))
        throw std::invalid_argument("the source resistance and the load must not be negative");

    // each branch's weight, 1/l or 1/r, and each node's capacitance, from the near end
    bool rlc = line.is_rlc();
    std::vector<double> weights;
    std::vector<double> masses;
    for (int i = 0; i < segments; ++i) {
        double series = rlc ? parameters.l[i] : parameters.r[i];
        if (!(series > 0.0) || !(parameters.c[i] > 0.0) || !std::isfinite(series) || !std::isfinite(parameters.c[i]))
            throw std::invalid_argument("segment " + std::to_string(i + 1) + " needs a positive " + (rlc ? "l" : "r") +
                                        " and c for the highest mode");
        for (int k = 0; k < line.segments[i].sections; ++k) {
            weights.push_back(1.0 / series);
            masses.push_back(parameters.c[i]);
        }
    }
    if (!rlc) weights.front() = 1.0 / (parameters.r.front() + source_ohm);
    masses.back() += load_farad;

    // the symmetric tridiagonal M^-1/2 K M^-1/2
    int nodes = static_cast<int>(masses.size());
    Eigen::VectorXd diagonal(nodes);
    Eigen::VectorXd below(nodes - 1);
    for (int k = 0; k < nodes; ++k) diagonal(k) = (weights[k] + (k + 1 < nodes ? weights[k + 1] : 0.0)) / masses[k];
    for (int k = 0; k + 1 < nodes; ++k) below(k) = -weights[k + 1] / std::sqrt(masses[k] * masses[k + 1]);

    double largest = diagonal(0);
    if (nodes > 1) {
        Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver;
        solver.computeFromTridiagonal(diagonal, below, Eigen::EigenvaluesOnly);
        if (solver.info() != Eigen::Success) throw std::runtime_error("the eigenvalues of the ladder did not converge");
        largest = solver.eigenvalues().maxCoeff();
    }
    if (!(largest > 0.0) || !std::isfinite(largest)) throw std::runtime_error("the ladder has no positive highest mode");
    return rlc ? std::sqrt(largest) : largest;
}

double bound_knee(double edge_seconds)
{
    return band_top(edge_seconds, default_band_top);
}

std::vector<RampBound> ramp_error_bounds(const Line& line, const AffineSystem& system,
                                         const std::vector<const ReducedModel*>& models, const Parameters& parameters,
                                         double source_ohm, double load_farad, double edge_seconds)
{
    if (!(edge_seconds > 0.0) || !std::isfinite(edge_seconds))
        throw std::invalid_argument("the ramp's edge must be positive, not " + format_number(edge_seconds));
    if (models.empty()) throw std::invalid_argument("no reduced model to bound");
    int segments = static_cast<int>(line.segments.size());
    if (system.segments() != segments) throw std::invalid_argument("the full net is not the line's");
    for (size_t m = 0; m < models.size(); ++m)
        if (!models[m] || models[m]->segments() != segments)
            throw std::invalid_argument("reduced model " + std::to_string(m + 1) + " takes " +
                                        std::to_string(models[m] ? models[m]->segments() : 0) +
                                        " segments' parameters where the line has " + std::to_string(segments));
    double top = highest_mode(line, parameters, source_ohm, load_farad);

    ChainPencil full(system, parameters);
    std::vector<SchurPencil> reduced;
    reduced.reserve(models.size());
    for (size_t m = 0; m < models.size(); ++m)
        reduced.emplace_back(models[m]->g_matrix(parameters), models[m]->c_matrix(parameters), models[m]->ports,
                             "reduced model " + std::to_string(m + 1));

    int count = static_cast<int>(models.size());
    std::vector<RampBound> bounds(count);
    std::vector<double> before(count, 0.0);
    std::vector<double> last(count, 0.0);
    std::vector<bool> open(count, true);
    double knee = bound_knee(edge_seconds);
    double grading = std::log1p(top / knee);
    int intervals = first_bound_intervals;
    for (int doubling = 0; doubling <= bound_doublings; ++doubling, intervals *= 2) {
        // midpoint sums of the models still open, on the graded grid
        std::vector<double> sums(count, 0.0);
        double step = 1.0 / intervals;
        for (int k = 0; k < intervals; ++k) {
            double growth = std::exp(grading * (k + 0.5) * step);
            double omega = knee * (growth - 1.0);
            double weight = knee * grading * growth;
            Complex s(0.0, omega);
            Complex h = loaded_transfer(full.impedance(omega), s, source_ohm, load_farad);
            double spectrum = ramp_spectrum(omega, edge_seconds) * weight;
            for (int m = 0; m < count; ++m) {
                if (!open[m]) continue;
                Complex model_h = loaded_transfer(reduced[m].impedance(omega), s, source_ohm, load_farad);
                sums[m] += std::abs(h - model_h) * spectrum;
            }
        }

        bool any_open = false;
        for (int m = 0; m < count; ++m) {
            if (!open[m]) continue;
            double value = sums[m] * step / M_PI;
            if (!std::isfinite(value))
                throw std::runtime_error("the ramp error bound of reduced model " + std::to_string(m + 1) + " is not finite");
            before[m] = last[m];
            last[m] = value;
            if (doubling > 0 && agree(before[m], value)) {
                bounds[m] = {value, top, intervals};
                open[m] = false;
            }
            any_open = any_open || open[m];
        }
        if (!any_open) return bounds;
    }

    int most = first_bound_intervals << bound_doublings;
    int m = static_cast<int>(std::find(open.begin(), open.end(), true) - open.begin());
    throw std::runtime_error("the ramp error bound of reduced model " + std::to_string(m + 1) + " did not settle within " +
                             std::to_string(most) + " intervals: " + format_number(before[m]) + " at " +
                             std::to_string(most / 2) + " and " + format_number(last[m]) + " at " + std::to_string(most));
}

}
