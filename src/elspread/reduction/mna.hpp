#pragma once

#include "elspread/reduction/line.hpp"

#include <Eigen/Dense>
#include <Eigen/Sparse>

#include <vector>

namespace elspread {

using SparseMatrix = Eigen::SparseMatrix<double>;

// The full MNA pair of a line in affine form. The state is x = [v; i]: node 0 is the near port,
// node k is the far node of section k, so node N is the far port; branch k joins node k to node k + 1.
//   C(p) = sum_i c_i node_c[i] + l_i branch_l[i]
//   G(p) = incidence + sum_i r_i branch_r[i]
struct AffineSystem {
    int nodes = 0;
    int branches = 0;
    SparseMatrix incidence;
    std::vector<SparseMatrix> node_c;
    std::vector<SparseMatrix> branch_l;
    std::vector<SparseMatrix> branch_r;
    Eigen::MatrixXd ports;

    // state indices of each segment's nodes and branches; the far port node is listed in the last segment
    std::vector<std::vector<int>> segment_nodes;
    std::vector<std::vector<int>> segment_branches;

    int size() const { return nodes + branches; }
    int near_node() const { return 0; }
    int far_node() const { return nodes - 1; }
    int segments() const { return static_cast<int>(node_c.size()); }

    SparseMatrix c_matrix(const Parameters& parameters) const;
    SparseMatrix g_matrix(const Parameters& parameters) const;
};

AffineSystem build_system(const Line& line);

// Elmore constant from the near port to the far port with a driver resistance and a far-end load.
double elmore_constant(const Line& line, double driver_ohm, double load_farad);

// Flight time, the sum over segments of sections times sqrt(l c).
double flight_time(const Line& line);

}
