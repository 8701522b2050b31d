#pragma once

#include "elspread/reduction/arnoldi.hpp"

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
    int dead_removed = 0;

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

// A node direction is dead when its coupling to the reduced branches is below this share of the largest.
// Dropping a direction changes Z by about the square of its coupling, so 1e-6 moves Z by about 1e-12,
// while the rounding that the block QR keeps as directions couples at 1e-10 to 1e-9 and gives ngspice
// a numerically singular DC matrix.
constexpr double dead_coupling_tolerance = 1e-6;

// Orthonormal directions of a node block whose coupling, the singular values of the block's rows of Q,
// lies above dead_coupling_tolerance times the largest coupling of the whole model.
Eigen::MatrixXd coupled_directions(const Eigen::MatrixXd& block_rows, double largest);

// Drops, inside each segment's node block, the directions that no reduced branch sees (the left singular
// directions of that block's rows of Q = V1^T E V2 below dead_coupling_tolerance). Each is a pole at or
// next to s = 0 that the ports neither drive nor see. The block keeps c_i times an identity, so a dropped
// direction is decoupled at every parameter set. Returns the count dropped.
int remove_dead_directions(const AffineSystem& system, SparseMatrix& split, std::vector<Block>& blocks, int& node_states);

// Turns each segment's node and branch blocks within themselves so that their coupling, the segment's
// block of Q, is diagonal; the rotations are orthogonal inside a block, so c_i, l_i and r_i times an
// identity and Z are kept. What is left of Q is one rank-one term at each segment boundary, which is what
// lets the writer give ngspice a sparse model.
void diagonalise_couplings(const AffineSystem& system, SparseMatrix& split, const std::vector<Block>& blocks, int node_states);

ReducedModel project(const AffineSystem& system, const SparseMatrix& basis);

// The unsplit model V^T (G + sC) V of the Arnoldi basis itself.
ReducedModel reduce_unsplit(const AffineSystem& system, const KrylovBasis& basis);

// The structure-preserving model, with its dead directions removed.
ReducedModel reduce_split(const AffineSystem& system, const KrylovBasis& basis);

}
