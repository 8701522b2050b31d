#include "elspread/reduction/arnoldi.hpp"

#include "elspread/reduction/numbers.hpp"

#include <Eigen/SparseLU>

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace elspread {

bool orthonormalise_against(const Eigen::MatrixXd& basis, int columns, Eigen::VectorXd& vector, double tolerance)
{
    double before = vector.norm();
    if (!(before > 0.0) || !std::isfinite(before)) return false;
    for (int pass = 0; pass < 2; ++pass) {
        for (int j = 0; j < columns; ++j) vector -= basis.col(j).dot(vector) * basis.col(j);
    }
    double after = vector.norm();
    if (!(after >= tolerance * before)) return false;
    vector /= after;
    return true;
}

KrylovBasis block_arnoldi(const AffineSystem& system, const Parameters& parameters, const std::vector<double>& points,
                          int iterations)
{
    if (iterations < 1) throw std::invalid_argument("the order must be at least 1");
    if (points.empty()) throw std::invalid_argument("no expansion point");

    SparseMatrix c = system.c_matrix(parameters);
    SparseMatrix g = system.g_matrix(parameters);
    int size = system.size();
    int most = static_cast<int>(points.size()) * iterations * static_cast<int>(system.ports.cols());

    KrylovBasis basis;
    basis.points = points;
    basis.iterations = iterations;
    Eigen::MatrixXd vectors(size, std::min(most, size));
    int kept = 0;

    for (double s0 : points) {
        SparseMatrix pencil = g + s0 * c;
        pencil.makeCompressed();
        Eigen::SparseLU<SparseMatrix> lu;
        lu.compute(pencil);
        if (lu.info() != Eigen::Success)
            throw std::runtime_error("sparse LU of G + s0 C failed at s0 = " + format_number(s0));

        Eigen::MatrixXd block = lu.solve(system.ports);
        if (lu.info() != Eigen::Success || !block.allFinite())
            throw std::runtime_error("solve with G + s0 C failed at s0 = " + format_number(s0));

        for (int iteration = 0; iteration < iterations; ++iteration) {
            int block_start = kept;
            for (int j = 0; j < block.cols(); ++j) {
                Eigen::VectorXd candidate = block.col(j);
                if (orthonormalise_against(vectors, kept, candidate, deflation_tolerance)) {
                    if (kept == vectors.cols()) throw std::runtime_error("Arnoldi kept more vectors than the state has");
                    vectors.col(kept) = candidate;
                    ++kept;
                } else {
                    ++basis.deflated;
                }
            }
            int block_kept = kept - block_start;
            if (block_kept == 0) break;
            Eigen::MatrixXd next = c * vectors.middleCols(block_start, block_kept);
            block = lu.solve(next);
            if (!block.allFinite()) throw std::runtime_error("solve with G + s0 C gave a non-finite vector");
        }
    }

    basis.vectors = vectors.leftCols(kept);
    return basis;
}

ExpansionChoice default_expansion_point(const Line& line, double driver_ohm, double load_farad)
{
    ExpansionChoice choice;
    choice.elmore = elmore_constant(line, driver_ohm, load_farad);
    choice.flight = flight_time(line);
    double longest = std::max(choice.elmore, choice.flight);
    if (!(longest > 0.0)) throw std::runtime_error("the line has neither an Elmore constant nor a flight time");
    choice.s0 = 1.0 / longest;
    return choice;
}

double edge_band(double edge_seconds)
{
    if (!(edge_seconds > 0.0)) throw std::invalid_argument("an edge must be positive");
    return 2.0 * M_PI / (0.6 * edge_seconds);
}

double band_top(double edge_seconds, double factor)
{
    if (!(factor > 0.0) || !std::isfinite(factor))
        throw std::invalid_argument("a band top must be a positive factor of the edge's band, not " + format_number(factor));
    return factor * edge_band(edge_seconds);
}

std::vector<double> decade_points(double lowest, double top)
{
    if (!(lowest > 0.0) || !(top > 0.0)) throw std::invalid_argument("decade points need a positive point and top");
    std::vector<double> points = {lowest};
    while (points.size() < 12 && points.back() < top) points.push_back(points.back() * 10.0);
    return points;
}

void check_expansion_point(const Line& line, double s0)
{
    if (!(s0 > 0.0)) throw std::runtime_error("an expansion point must be positive: s0 = " + format_number(s0));
    double product = s0 * flight_time(line);
    if (product > 10.0)
        throw std::runtime_error("s0 = " + format_number(s0) + " rad/s sees too little of the line: s0 T = " +
                                 format_number(product) + " exceeds 10");
}

}
