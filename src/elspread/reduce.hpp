#pragma once

#include "elspread/arnoldi.hpp"

#include <string>
#include <vector>

namespace elspread {

enum class BlockKind { near_port, far_port, segment_nodes, segment_branches };

struct Block {
    BlockKind kind = BlockKind::segment_nodes;
    int segment = -1;
    int first = 0;
    int count = 0;
};

// A congruence-reduced model kept in affine form, so it can be evaluated at any parameters
// without reducing again:
//   C_r(p) = sum_i c_i node_c[i] + l_i branch_l[i]
//   G_r(p) = incidence + sum_i r_i branch_r[i]
struct ReducedModel {
    int size = 0;
    SparseMatrix incidence;
    std::vector<SparseMatrix> node_c;
    std::vector<SparseMatrix> branch_l;
    std::vector<SparseMatrix> branch_r;
    Eigen::MatrixXd ports;
    std::vector<Block> blocks;
    int node_states = 0;

    int segments() const { return static_cast<int>(node_c.size()); }
    Eigen::MatrixXd c_matrix(const Parameters& parameters) const;
    Eigen::MatrixXd g_matrix(const Parameters& parameters) const;
};

// Orthonormal basis of the column span of m by Gram-Schmidt with column pivoting and a second pass;
// a column is deflated once its remaining norm falls below tolerance times its norm in m.
Eigen::MatrixXd rank_revealing_basis(const Eigen::MatrixXd& m, double tolerance);

// The SPMOR split: node rows by segment, branch rows by segment, and the two port nodes as 1x1 unit blocks,
// each block re-orthonormalised. Reduced node states come first, then branch states.
SparseMatrix split_basis(const AffineSystem& system, const Eigen::MatrixXd& basis, std::vector<Block>& blocks,
                         int& node_states);

ReducedModel project(const AffineSystem& system, const SparseMatrix& basis);

// The unsplit model V^T (G + sC) V of the Arnoldi basis itself.
ReducedModel reduce_unsplit(const AffineSystem& system, const KrylovBasis& basis);

// The structure-preserving model.
ReducedModel reduce_split(const AffineSystem& system, const KrylovBasis& basis);

}
