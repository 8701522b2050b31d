#include "elspread/reduction/segments.hpp"

#include "elspread/reduction/numbers.hpp"
#include "elspread/reduction/response.hpp"

#include <Eigen/SVD>
#include <Eigen/SparseLU>

#include <cmath>
#include <map>
#include <stdexcept>
#include <tuple>

namespace elspread {

namespace {

using ComplexSparse = Eigen::SparseMatrix<Complex>;

SparseMatrix selection(int size, const std::vector<int>& indices)
{
    std::vector<Eigen::Triplet<double>> triplets;
    for (size_t k = 0; k < indices.size(); ++k) triplets.emplace_back(indices[k], static_cast<int>(k), 1.0);
    SparseMatrix matrix(size, static_cast<int>(indices.size()));
    matrix.setFromTriplets(triplets.begin(), triplets.end());
    return matrix;
}

Eigen::MatrixXd normalised_columns(const Eigen::MatrixXd& m)
{
    Eigen::MatrixXd result(m.rows(), m.cols());
    int kept = 0;
    for (int j = 0; j < m.cols(); ++j) {
        double norm = m.col(j).norm();
        if (!std::isfinite(norm)) throw std::runtime_error("a segment snapshot is not finite");
        if (norm > 0.0) result.col(kept++) = m.col(j) / norm;
    }
    return result.leftCols(kept);
}

Eigen::MatrixXd joined(const std::vector<Eigen::MatrixXd>& blocks, int rows)
{
    int count = 0;
    for (const auto& block : blocks) count += static_cast<int>(block.cols());
    Eigen::MatrixXd all(rows, count);
    int at = 0;
    for (const auto& block : blocks) {
        all.middleCols(at, block.cols()) = block;
        at += static_cast<int>(block.cols());
    }
    return all;
}

// the columns at s = 0 exactly, then the rest of the normalised snapshots cut by SVD
Eigen::MatrixXd row_group_basis(const Eigen::MatrixXd& statics, const Eigen::MatrixXd& snapshots)
{
    if (statics.rows() == 0) return Eigen::MatrixXd(0, 0);
    Eigen::MatrixXd exact = rank_revealing_basis(normalised_columns(statics), deflation_tolerance);
    Eigen::MatrixXd normalised = normalised_columns(snapshots);
    if (normalised.cols() == 0) return exact;
    double first = Eigen::BDCSVD<Eigen::MatrixXd>(normalised).singularValues()(0);
    Eigen::MatrixXd rest = normalised - exact * (exact.transpose() * normalised);
    Eigen::BDCSVD<Eigen::MatrixXd> svd(rest, Eigen::ComputeThinU);
    int kept = 0;
    while (kept < svd.singularValues().size() && svd.singularValues()(kept) > segment_svd_tolerance * first) ++kept;
    Eigen::MatrixXd columns(statics.rows(), exact.cols() + kept);
    columns << exact, svd.matrixU().leftCols(kept);
    return rank_revealing_basis(columns, deflation_tolerance);
}

}

std::vector<double> snapshot_frequencies(const SegmentSnapshots& snapshots)
{
    if (!(snapshots.top > 0.0) || snapshots.band_steps < 1)
        throw std::invalid_argument("segment snapshots need a positive band top and at least one step");
    std::vector<double> points;
    for (int k = 1; k <= snapshots.band_steps; ++k) points.push_back(snapshots.top * k / snapshots.band_steps);
    return points;
}

LocalBasis segment_local_basis(const AffineSystem& system, const Parameters& mean, int segment,
                               const SegmentSnapshots& snapshots)
{
    const std::vector<int>& nodes = system.segment_nodes.at(segment);
    const std::vector<int>& branches = system.segment_branches.at(segment);
    std::vector<int> interior(nodes.begin(), nodes.end() - 1);
    int node_count = static_cast<int>(interior.size());
    interior.insert(interior.end(), branches.begin(), branches.end());
    std::vector<int> boundary = {nodes.front() - 1, nodes.back()};

    int size = system.size();
    SparseMatrix inside = selection(size, interior);
    SparseMatrix outside = selection(size, boundary);
    std::vector<double> frequencies = snapshot_frequencies(snapshots);

    std::vector<Eigen::MatrixXd> statics;
    std::vector<Eigen::MatrixXd> columns;
    for (double factor : segment_r_factors) {
        Parameters parameters = mean;
        parameters.r.at(segment) *= factor;
        SparseMatrix g = system.g_matrix(parameters);
        SparseMatrix c = system.c_matrix(parameters);
        SparseMatrix g_inside = inside.transpose() * g * inside;
        SparseMatrix c_inside = inside.transpose() * c * inside;
        Eigen::MatrixXd drive = -Eigen::MatrixXd(SparseMatrix(inside.transpose() * g * outside));

        // the static response and two further moments at s = 0
        g_inside.makeCompressed();
        Eigen::SparseLU<SparseMatrix> lu(g_inside);
        if (lu.info() != Eigen::Success)
            throw std::runtime_error("segment " + std::to_string(segment + 1) + ": the interior has no DC solution");
        Eigen::MatrixXd moment = lu.solve(drive);
        statics.push_back(moment);
        for (int k = 0; k < 2; ++k) {
            moment = lu.solve(Eigen::MatrixXd(-(c_inside * moment)));
            statics.push_back(moment);
        }

        // responses on the imaginary axis
        for (double omega : frequencies) {
            ComplexSparse pencil = g_inside.cast<Complex>() + Complex(0.0, omega) * c_inside.cast<Complex>();
            pencil.makeCompressed();
            Eigen::SparseLU<ComplexSparse> complex_lu(pencil);
            if (complex_lu.info() != Eigen::Success)
                throw std::runtime_error("segment " + std::to_string(segment + 1) + ": the interior solve failed at " +
                                         format_number(omega) + " rad/s");
            Eigen::MatrixXcd response = complex_lu.solve(Eigen::MatrixXcd(drive.cast<Complex>()));
            columns.push_back(response.real());
            columns.push_back(response.imag());
        }
    }

    Eigen::MatrixXd at_zero = joined(statics, static_cast<int>(interior.size()));
    Eigen::MatrixXd on_axis = joined(columns, static_cast<int>(interior.size()));
    if (!at_zero.allFinite() || !on_axis.allFinite())
        throw std::runtime_error("segment " + std::to_string(segment + 1) + ": a snapshot is not finite");

    int branch_count = static_cast<int>(branches.size());
    LocalBasis local;
    local.nodes = row_group_basis(at_zero.topRows(node_count), on_axis.topRows(node_count));
    local.branches = row_group_basis(at_zero.bottomRows(branch_count), on_axis.bottomRows(branch_count));
    return local;
}

namespace {

struct SegmentBasis {
    SparseMatrix split;
    std::vector<Block> blocks;
    int node_states = 0;
    int local_bases = 0;
};

SegmentBasis assemble_segment_basis(const Line& line, const AffineSystem& system, const SegmentSnapshots& snapshots)
{
    Parameters mean = Parameters::mean_of(line);
    int segments = system.segments();
    std::map<std::tuple<int, double, double, double>, LocalBasis> shared;
    std::vector<const LocalBasis*> locals;
    for (int i = 0; i < segments; ++i) {
        const Segment& segment = line.segments.at(i);
        auto key = std::make_tuple(segment.sections, segment.r, segment.c, segment.l);
        auto found = shared.find(key);
        if (found == shared.end()) found = shared.emplace(key, segment_local_basis(system, mean, i, snapshots)).first;
        locals.push_back(&found->second);
    }

    // blocks in the order of the SPMOR split: near port, segment nodes, far port, segment branches
    std::vector<Eigen::Triplet<double>> triplets;
    std::vector<Block> blocks;
    int column = 0;
    int node_states = 0;
    blocks.push_back({BlockKind::near_port, -1, column, 1});
    triplets.emplace_back(system.near_node(), column++, 1.0);
    for (int i = 0; i < segments; ++i) {
        const std::vector<int>& nodes = system.segment_nodes[i];
        Block block{BlockKind::segment_nodes, i, column, 0};
        if (nodes.back() != system.far_node()) triplets.emplace_back(nodes.back(), column + block.count++, 1.0);
        const Eigen::MatrixXd& local = locals[i]->nodes;
        for (int j = 0; j < local.cols(); ++j) {
            for (int k = 0; k < local.rows(); ++k)
                if (local(k, j) != 0.0) triplets.emplace_back(nodes[k], column + block.count, local(k, j));
            ++block.count;
        }
        column += block.count;
        blocks.push_back(block);
    }
    blocks.push_back({BlockKind::far_port, -1, column, 1});
    triplets.emplace_back(system.far_node(), column++, 1.0);
    node_states = column;
    for (int i = 0; i < segments; ++i) {
        const std::vector<int>& branches = system.segment_branches[i];
        const Eigen::MatrixXd& local = locals[i]->branches;
        Block block{BlockKind::segment_branches, i, column, static_cast<int>(local.cols())};
        for (int j = 0; j < local.cols(); ++j)
            for (int k = 0; k < local.rows(); ++k)
                if (local(k, j) != 0.0) triplets.emplace_back(branches[k], column + j, local(k, j));
        column += block.count;
        blocks.push_back(block);
    }
    SegmentBasis basis;
    basis.split.resize(system.size(), column);
    basis.split.setFromTriplets(triplets.begin(), triplets.end());
    basis.blocks = blocks;
    basis.node_states = node_states;
    basis.local_bases = static_cast<int>(shared.size());
    return basis;
}

SegmentModel finished_model(const AffineSystem& system, SegmentBasis basis)
{
    int removed = remove_dead_directions(system, basis.split, basis.blocks, basis.node_states);
    diagonalise_couplings(system, basis.split, basis.blocks, basis.node_states);
    SegmentModel result;
    result.model = project(system, basis.split);
    result.model.blocks = basis.blocks;
    result.model.node_states = basis.node_states;
    result.model.dead_removed = removed;
    result.local_bases = basis.local_bases;
    return result;
}

}

SegmentModel reduce_segments(const Line& line, const AffineSystem& system, const SegmentSnapshots& snapshots)
{
    return finished_model(system, assemble_segment_basis(line, system, snapshots));
}

namespace {

// the reduced model after the split is nearly diagonal, so a sparse solve is far cheaper than a dense one
Eigen::Matrix2cd sparse_impedance(const ReducedModel& model, const Parameters& parameters, Complex s)
{
    SparseMatrix g = model.incidence;
    SparseMatrix c(model.size, model.size);
    for (int i = 0; i < model.segments(); ++i) {
        g += parameters.r[i] * model.branch_r[i];
        c += parameters.c[i] * model.node_c[i] + parameters.l[i] * model.branch_l[i];
    }
    ComplexSparse pencil = g.cast<Complex>() + s * c.cast<Complex>();
    pencil.makeCompressed();
    Eigen::SparseLU<ComplexSparse> lu(pencil);
    if (lu.info() != Eigen::Success) throw std::runtime_error("sparse LU of the reduced G + sC failed");
    Eigen::MatrixXcd ports = model.ports.cast<Complex>();
    Eigen::MatrixXcd x = lu.solve(ports);
    if (!x.allFinite()) throw std::runtime_error("solve of the reduced G + sC failed");
    return ports.transpose() * x;
}

}

namespace {

std::vector<Complex> band_transfer(const ReducedModel& model, const Parameters& mean, double top, double source_ohm)
{
    const int points = 40;
    std::vector<Complex> values;
    for (int k = 1; k <= points; ++k)
        values.push_back(transfer(sparse_impedance(model, mean, Complex(0.0, top * k / points)), source_ohm));
    return values;
}

double largest_change(const std::vector<Complex>& first, const std::vector<Complex>& second)
{
    double change = 0.0;
    double largest = 0.0;
    for (size_t k = 0; k < first.size(); ++k) {
        change = std::max(change, std::abs(second.at(k) - first[k]));
        largest = std::max(largest, std::abs(first[k]));
    }
    if (!(largest > 0.0) || !std::isfinite(change)) throw std::runtime_error("no transfer to judge the convergence by");
    return change / largest;
}

}

double transfer_change(const ReducedModel& first, const ReducedModel& second, const Parameters& mean, double top,
                       double source_ohm)
{
    return largest_change(band_transfer(first, mean, top, source_ohm), band_transfer(second, mean, top, source_ohm));
}

ConvergedSegments converged_segments(const Line& line, const AffineSystem& system, double top, double source_ohm)
{
    Parameters mean = Parameters::mean_of(line);
    ConvergedSegments converged;

    // the dead directions and the turns leave Z as it is, so the builds are compared before them
    SegmentBasis previous = assemble_segment_basis(line, system, {top, first_band_steps});
    std::vector<Complex> previous_transfer = band_transfer(project(system, previous.split), mean, top, source_ohm);
    for (int steps = first_band_steps + 1; steps <= segment_band_steps_limit; ++steps) {
        SegmentBasis next = assemble_segment_basis(line, system, {top, steps});
        std::vector<Complex> next_transfer = band_transfer(project(system, next.split), mean, top, source_ohm);
        double change = largest_change(previous_transfer, next_transfer);
        previous = next;
        previous_transfer = next_transfer;
        converged.band_steps = steps;
        converged.change = change;
        if (change <= segment_convergence_tolerance) {
            converged.model = finished_model(system, previous);
            return converged;
        }
    }
    throw std::runtime_error("the segment basis did not converge within " + std::to_string(segment_band_steps_limit) +
                             " band steps: the last step changed H by " + format_number(converged.change));
}

}
