#include "elspread/reduction/mna.hpp"

#include <cmath>
#include <stdexcept>

namespace elspread {

namespace {

SparseMatrix diagonal_unit(int size, const std::vector<int>& indices)
{
    std::vector<Eigen::Triplet<double>> triplets;
    for (int index : indices) triplets.emplace_back(index, index, 1.0);
    SparseMatrix unit(size, size);
    unit.setFromTriplets(triplets.begin(), triplets.end());
    return unit;
}

void check_count(const AffineSystem& system, const Parameters& parameters)
{
    if (parameters.segments() != system.segments() || static_cast<int>(parameters.c.size()) != system.segments() ||
        static_cast<int>(parameters.l.size()) != system.segments())
        throw std::invalid_argument("parameter count differs from the line's segment count");
}

}

SparseMatrix AffineSystem::c_matrix(const Parameters& parameters) const
{
    check_count(*this, parameters);
    SparseMatrix matrix(size(), size());
    for (int i = 0; i < segments(); ++i) matrix += parameters.c[i] * node_c[i] + parameters.l[i] * branch_l[i];
    return matrix;
}

SparseMatrix AffineSystem::g_matrix(const Parameters& parameters) const
{
    check_count(*this, parameters);
    SparseMatrix matrix = incidence;
    for (int i = 0; i < segments(); ++i) matrix += parameters.r[i] * branch_r[i];
    return matrix;
}

AffineSystem build_system(const Line& line)
{
    AffineSystem system;
    int sections = line.total_sections();
    system.nodes = sections + 1;
    system.branches = sections;
    int size = system.size();

    std::vector<Eigen::Triplet<double>> triplets;
    for (int branch = 0; branch < sections; ++branch) {
        int column = system.nodes + branch;
        triplets.emplace_back(branch, column, 1.0);
        triplets.emplace_back(branch + 1, column, -1.0);
        triplets.emplace_back(column, branch, -1.0);
        triplets.emplace_back(column, branch + 1, 1.0);
    }
    system.incidence.resize(size, size);
    system.incidence.setFromTriplets(triplets.begin(), triplets.end());

    int first = 0;
    for (const auto& segment : line.segments) {
        std::vector<int> nodes;
        std::vector<int> branches;
        for (int k = first; k < first + segment.sections; ++k) {
            nodes.push_back(k + 1);
            branches.push_back(system.nodes + k);
        }
        system.node_c.push_back(diagonal_unit(size, nodes));
        system.branch_l.push_back(diagonal_unit(size, branches));
        system.branch_r.push_back(diagonal_unit(size, branches));
        system.segment_nodes.push_back(nodes);
        system.segment_branches.push_back(branches);
        first += segment.sections;
    }

    system.ports = Eigen::MatrixXd::Zero(size, 2);
    system.ports(system.near_node(), 0) = 1.0;
    system.ports(system.far_node(), 1) = 1.0;
    return system;
}

double elmore_constant(const Line& line, double driver_ohm, double load_farad)
{
    double upstream = driver_ohm;
    double tau = 0.0;
    for (const auto& segment : line.segments) {
        for (int k = 0; k < segment.sections; ++k) {
            upstream += segment.r;
            tau += upstream * segment.c;
        }
    }
    return tau + upstream * load_farad;
}

double flight_time(const Line& line)
{
    double time = 0.0;
    for (const auto& segment : line.segments) time += segment.sections * std::sqrt(segment.l * segment.c);
    return time;
}

}
