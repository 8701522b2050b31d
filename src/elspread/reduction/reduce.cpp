#include "elspread/reduction/reduce.hpp"

#include <Eigen/SVD>

#include <stdexcept>

namespace elspread {

namespace {

void check_count(const ReducedModel& model, const Parameters& parameters)
{
    if (parameters.segments() != model.segments() || static_cast<int>(parameters.c.size()) != model.segments() ||
        static_cast<int>(parameters.l.size()) != model.segments())
        throw std::invalid_argument("parameter count differs from the model's segment count");
}

SparseMatrix congruence(const SparseMatrix& basis, const SparseMatrix& matrix)
{
    SparseMatrix right = matrix * basis;
    SparseMatrix product = basis.transpose() * right;
    product.prune(0.0);
    return product;
}

}

Eigen::MatrixXd ReducedModel::c_matrix(const Parameters& parameters) const
{
    check_count(*this, parameters);
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(size, size);
    for (int i = 0; i < segments(); ++i) {
        matrix += parameters.c[i] * node_c[i];
        matrix += parameters.l[i] * branch_l[i];
    }
    return matrix;
}

Eigen::MatrixXd ReducedModel::g_matrix(const Parameters& parameters) const
{
    check_count(*this, parameters);
    Eigen::MatrixXd matrix = Eigen::MatrixXd(incidence);
    for (int i = 0; i < segments(); ++i) matrix += parameters.r[i] * branch_r[i];
    return matrix;
}

Eigen::MatrixXd rank_revealing_basis(const Eigen::MatrixXd& m, double tolerance)
{
    int rows = static_cast<int>(m.rows());
    int columns = static_cast<int>(m.cols());
    Eigen::MatrixXd work = m;
    Eigen::VectorXd original = m.colwise().norm();
    std::vector<bool> open(columns, true);
    Eigen::MatrixXd q(rows, std::min(rows, columns));
    int kept = 0;

    while (kept < q.cols()) {
        int pick = -1;
        double largest = 0.0;
        for (int j = 0; j < columns; ++j) {
            if (!open[j]) continue;
            double norm = work.col(j).norm();
            if (!(norm >= tolerance * original(j)) || !(norm > 0.0)) {
                open[j] = false;
                continue;
            }
            if (norm > largest) {
                largest = norm;
                pick = j;
            }
        }
        if (pick < 0) break;
        open[pick] = false;

        Eigen::VectorXd vector = work.col(pick);
        vector -= q.leftCols(kept) * (q.leftCols(kept).transpose() * vector);
        double norm = vector.norm();
        if (!(norm >= tolerance * original(pick)) || !(norm > 0.0)) continue;
        vector /= norm;
        q.col(kept) = vector;
        ++kept;

        for (int j = 0; j < columns; ++j)
            if (open[j]) work.col(j) -= vector * vector.dot(work.col(j));
    }
    return q.leftCols(kept);
}

SparseMatrix split_basis(const AffineSystem& system, const Eigen::MatrixXd& basis, std::vector<Block>& blocks,
                         int& node_states)
{
    struct Rows {
        BlockKind kind;
        int segment;
        std::vector<int> rows;
    };
    std::vector<Rows> groups;
    groups.push_back({BlockKind::near_port, -1, {system.near_node()}});
    for (int i = 0; i < system.segments(); ++i) {
        std::vector<int> rows;
        for (int node : system.segment_nodes[i])
            if (node != system.far_node()) rows.push_back(node);
        groups.push_back({BlockKind::segment_nodes, i, rows});
    }
    groups.push_back({BlockKind::far_port, -1, {system.far_node()}});
    for (int i = 0; i < system.segments(); ++i) groups.push_back({BlockKind::segment_branches, i, system.segment_branches[i]});

    std::vector<Eigen::Triplet<double>> triplets;
    blocks.clear();
    node_states = 0;
    int column = 0;
    for (const auto& group : groups) {
        Block block{group.kind, group.segment, column, 0};
        if (group.kind == BlockKind::near_port || group.kind == BlockKind::far_port) {
            triplets.emplace_back(group.rows.front(), column, 1.0);
            block.count = 1;
        } else if (!group.rows.empty()) {
            Eigen::MatrixXd rows(group.rows.size(), basis.cols());
            for (size_t k = 0; k < group.rows.size(); ++k) rows.row(k) = basis.row(group.rows[k]);
            Eigen::MatrixXd q = rank_revealing_basis(rows, deflation_tolerance);
            for (int j = 0; j < q.cols(); ++j)
                for (size_t k = 0; k < group.rows.size(); ++k)
                    if (q(k, j) != 0.0) triplets.emplace_back(group.rows[k], column + j, q(k, j));
            block.count = static_cast<int>(q.cols());
        }
        column += block.count;
        if (group.kind != BlockKind::segment_branches) node_states += block.count;
        blocks.push_back(block);
    }

    SparseMatrix split(system.size(), column);
    split.setFromTriplets(triplets.begin(), triplets.end());
    return split;
}

ReducedModel project(const AffineSystem& system, const SparseMatrix& basis)
{
    ReducedModel model;
    model.size = static_cast<int>(basis.cols());
    model.incidence = congruence(basis, system.incidence);
    for (int i = 0; i < system.segments(); ++i) {
        model.node_c.push_back(congruence(basis, system.node_c[i]));
        model.branch_l.push_back(congruence(basis, system.branch_l[i]));
        model.branch_r.push_back(congruence(basis, system.branch_r[i]));
    }
    model.ports = basis.transpose() * system.ports;
    return model;
}

ReducedModel reduce_unsplit(const AffineSystem& system, const KrylovBasis& basis)
{
    SparseMatrix dense_as_sparse = basis.vectors.sparseView();
    ReducedModel model = project(system, dense_as_sparse);
    model.node_states = model.size;
    return model;
}

Eigen::MatrixXd coupled_directions(const Eigen::MatrixXd& block_rows, double largest)
{
    if (!block_rows.allFinite() || !(largest > 0.0)) throw std::runtime_error("no coupling to judge dead directions by");
    Eigen::JacobiSVD<Eigen::MatrixXd> svd(block_rows, Eigen::ComputeFullU);
    int rank = 0;
    for (int k = 0; k < svd.singularValues().size(); ++k)
        if (svd.singularValues()(k) > dead_coupling_tolerance * largest) ++rank;
    return svd.matrixU().leftCols(rank);
}

int remove_dead_directions(const AffineSystem& system, SparseMatrix& split, std::vector<Block>& blocks, int& node_states)
{
    Eigen::MatrixXd coupling = Eigen::MatrixXd(SparseMatrix(split.transpose() * system.incidence * split));
    int branch_states = static_cast<int>(split.cols()) - node_states;
    Eigen::MatrixXd q = coupling.block(0, node_states, node_states, branch_states);
    if (q.size() == 0) return 0;
    double largest = Eigen::BDCSVD<Eigen::MatrixXd>(q).singularValues()(0);
    if (!(largest > 0.0)) throw std::runtime_error("the reduced incidence is zero");

    Eigen::MatrixXd dense = Eigen::MatrixXd(split);
    std::vector<Eigen::Triplet<double>> triplets;
    std::vector<Block> kept_blocks;
    int removed = 0;
    int column = 0;
    for (const Block& block : blocks) {
        Eigen::MatrixXd columns = dense.middleCols(block.first, block.count);
        if (block.kind == BlockKind::segment_nodes && block.count > 0) {
            Eigen::MatrixXd coupled = coupled_directions(q.middleRows(block.first, block.count), largest);
            removed += block.count - static_cast<int>(coupled.cols());
            columns = columns * coupled;
        }
        Block kept = block;
        kept.first = column;
        kept.count = static_cast<int>(columns.cols());
        for (int j = 0; j < kept.count; ++j)
            for (int row = 0; row < columns.rows(); ++row)
                if (columns(row, j) != 0.0) triplets.emplace_back(row, column + j, columns(row, j));
        column += kept.count;
        kept_blocks.push_back(kept);
    }

    node_states -= removed;
    blocks = kept_blocks;
    split.resize(system.size(), column);
    split.setFromTriplets(triplets.begin(), triplets.end());
    return removed;
}

void diagonalise_couplings(const AffineSystem& system, SparseMatrix& split, const std::vector<Block>& blocks, int node_states)
{
    Eigen::MatrixXd coupling = Eigen::MatrixXd(SparseMatrix(split.transpose() * system.incidence * split));
    Eigen::MatrixXd dense = Eigen::MatrixXd(split);
    for (const Block& nodes : blocks) {
        if (nodes.kind != BlockKind::segment_nodes || nodes.count == 0) continue;
        for (const Block& branches : blocks) {
            if (branches.kind != BlockKind::segment_branches || branches.segment != nodes.segment || branches.count == 0) continue;
            Eigen::JacobiSVD<Eigen::MatrixXd> svd(coupling.block(nodes.first, branches.first, nodes.count, branches.count),
                                                  Eigen::ComputeFullU | Eigen::ComputeFullV);
            dense.middleCols(nodes.first, nodes.count) = dense.middleCols(nodes.first, nodes.count) * svd.matrixU();
            dense.middleCols(branches.first, branches.count) = dense.middleCols(branches.first, branches.count) * svd.matrixV();
        }
    }
    if (node_states < 0) throw std::logic_error("negative node state count");
    split = dense.sparseView();
}

ReducedModel reduce_split(const AffineSystem& system, const KrylovBasis& basis)
{
    std::vector<Block> blocks;
    int node_states = 0;
    SparseMatrix split = split_basis(system, basis.vectors, blocks, node_states);
    int removed = remove_dead_directions(system, split, blocks, node_states);
    diagonalise_couplings(system, split, blocks, node_states);
    ReducedModel model = project(system, split);
    model.blocks = blocks;
    model.node_states = node_states;
    model.dead_removed = removed;
    return model;
}

}
