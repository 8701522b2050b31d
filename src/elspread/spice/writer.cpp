#include "elspread/spice/writer.hpp"

#include <Eigen/SVD>

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace elspread {

std::string exact_number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.17g", value);
    return buffer;
}

std::string full_subcircuit_name(const Line& line)
{
    return line.name + "_full";
}

std::string reduced_subcircuit_name(const Line& line)
{
    return line.name + "_reduced";
}

std::string parameter_list(const Line& line)
{
    std::ostringstream text;
    text << "params:";
    int k = static_cast<int>(line.segments.size());
    for (int i = 0; i < k; ++i) text << " r" << i + 1 << "=" << exact_number(line.segments[i].r);
    for (int i = 0; i < k; ++i) text << " c" << i + 1 << "=" << exact_number(line.segments[i].c);
    if (line.is_rlc())
        for (int i = 0; i < k; ++i) text << " l" << i + 1 << "=" << exact_number(line.segments[i].l);
    return text.str();
}

std::string write_full_ladder(const Line& line)
{
    std::ostringstream text;
    text << "* full ladder of line " << line.name << ", written by elspread netlist from " << line.file << "\n";
    text << ".subckt " << full_subcircuit_name(line) << " near far " << parameter_list(line) << "\n";
    int section = 0;
    int total = line.total_sections();
    auto node = [&](int index) -> std::string {
        if (index == 0) return "near";
        if (index == total) return "far";
        return "n" + std::to_string(index);
    };
    for (size_t i = 0; i < line.segments.size(); ++i) {
        std::string segment = std::to_string(i + 1);
        for (int k = 0; k < line.segments[i].sections; ++k) {
            ++section;
            std::string index = std::to_string(section);
            if (line.is_rlc()) {
                text << "R" << index << " " << node(section - 1) << " m" << index << " {r" << segment << "}\n";
                text << "L" << index << " m" << index << " " << node(section) << " {l" << segment << "}\n";
            } else {
                text << "R" << index << " " << node(section - 1) << " " << node(section) << " {r" << segment << "}\n";
            }
            text << "C" << index << " " << node(section) << " 0 {c" << segment << "}\n";
        }
    }
    text << ".ends " << full_subcircuit_name(line) << "\n";
    return text.str();
}

namespace {

std::string node_name(const ReducedModel& model, int state)
{
    for (const Block& block : model.blocks) {
        if (state < block.first || state >= block.first + block.count) continue;
        if (block.kind == BlockKind::near_port) return "near";
        if (block.kind == BlockKind::far_port) return "far";
    }
    return "x" + std::to_string(state);
}

}

void check_structure(const ReducedModel& model)
{
    if (model.blocks.empty()) throw std::invalid_argument("only a split model can be written");
    for (int segment = 0; segment < model.segments(); ++segment) {
        Eigen::MatrixXd expected_c = Eigen::MatrixXd::Zero(model.size, model.size);
        Eigen::MatrixXd expected_branch = Eigen::MatrixXd::Zero(model.size, model.size);
        for (const Block& block : model.blocks) {
            bool own_nodes = block.kind == BlockKind::segment_nodes && block.segment == segment;
            bool far_port = block.kind == BlockKind::far_port && segment == model.segments() - 1;
            if (own_nodes || far_port) expected_c.block(block.first, block.first, block.count, block.count).setIdentity();
            if (block.kind == BlockKind::segment_branches && block.segment == segment)
                expected_branch.block(block.first, block.first, block.count, block.count).setIdentity();
        }
        double worst = (Eigen::MatrixXd(model.node_c[segment]) - expected_c).cwiseAbs().maxCoeff();
        worst = std::max(worst, (Eigen::MatrixXd(model.branch_l[segment]) - expected_branch).cwiseAbs().maxCoeff());
        worst = std::max(worst, (Eigen::MatrixXd(model.branch_r[segment]) - expected_branch).cwiseAbs().maxCoeff());
        if (!(worst <= structure_tolerance))
            throw std::runtime_error("segment " + std::to_string(segment + 1) +
                                     "'s reduced unit matrices are not an identity on its blocks");
    }
}

namespace {

struct Boundary {
    Block nodes;
    Block branches;
    Eigen::VectorXd node_weights;
    Eigen::VectorXd branch_weights;
};

// Q after the split is diagonal inside each segment and one rank-one term at each segment boundary:
// the near port with the first segment's branches, each segment's nodes with the next segment's
// branches, and the far port with the last segment's branches.
std::vector<Boundary> boundaries_of(const ReducedModel& model, const Eigen::MatrixXd& q)
{
    std::vector<Block> node_blocks(model.segments() + 2);
    std::vector<Block> branch_blocks(model.segments());
    for (const Block& block : model.blocks) {
        if (block.kind == BlockKind::near_port) node_blocks.front() = block;
        else if (block.kind == BlockKind::far_port) node_blocks.back() = block;
        else if (block.kind == BlockKind::segment_nodes) node_blocks[block.segment + 1] = block;
        else branch_blocks[block.segment] = block;
    }
    std::vector<std::pair<Block, Block>> pairs;
    for (int i = 0; i < model.segments(); ++i) pairs.push_back({node_blocks[i], branch_blocks[i]});
    pairs.push_back({node_blocks.back(), branch_blocks.back()});

    std::vector<Boundary> boundaries;
    for (const auto& pair : pairs) {
        if (pair.first.count == 0 || pair.second.count == 0) continue;
        Eigen::MatrixXd coupling = q.block(pair.first.first, pair.second.first - model.node_states, pair.first.count, pair.second.count);
        Eigen::JacobiSVD<Eigen::MatrixXd> svd(coupling, Eigen::ComputeThinU | Eigen::ComputeThinV);
        Boundary boundary{pair.first, pair.second, svd.singularValues()(0) * svd.matrixU().col(0), svd.matrixV().col(0)};
        boundaries.push_back(boundary);
    }
    return boundaries;
}

bool inside(const Block& block, int state)
{
    return state >= block.first && state < block.first + block.count;
}

}

std::string write_reduced_model(const Line& line, const ReducedModel& model, const std::string& provenance,
                                const std::string& name)
{
    std::string subcircuit = name.empty() ? reduced_subcircuit_name(line) : name;
    check_structure(model);
    int nodes = model.node_states;
    Eigen::MatrixXd q = Eigen::MatrixXd(model.incidence).block(0, nodes, nodes, model.size - nodes);
    std::vector<Boundary> boundaries = boundaries_of(model, q);

    // the diagonal of each segment's own block, and a check that the boundaries and it make up all of Q
    Eigen::MatrixXd written = Eigen::MatrixXd::Zero(q.rows(), q.cols());
    std::vector<std::pair<int, int>> pairs;
    for (const Block& node_block : model.blocks) {
        if (node_block.kind != BlockKind::segment_nodes) continue;
        for (const Block& branch_block : model.blocks) {
            if (branch_block.kind != BlockKind::segment_branches || branch_block.segment != node_block.segment) continue;
            for (int k = 0; k < std::min(node_block.count, branch_block.count); ++k) {
                int node = node_block.first + k;
                int branch = branch_block.first + k;
                written(node, branch - nodes) = q(node, branch - nodes);
                pairs.push_back({node, branch});
            }
        }
    }
    for (const Boundary& boundary : boundaries)
        written.block(boundary.nodes.first, boundary.branches.first - nodes, boundary.nodes.count, boundary.branches.count) +=
            boundary.node_weights * boundary.branch_weights.transpose();
    double largest = q.cwiseAbs().maxCoeff();
    if (!((written - q).cwiseAbs().maxCoeff() <= structure_tolerance * largest))
        throw std::runtime_error("Q is not diagonal inside the segments with rank-one boundaries; no model written");

    bool rlc = line.is_rlc();
    std::ostringstream text;
    text << "* reduced model of line " << line.name << ", written by elspread reduce from " << line.file << "\n";
    text << "* " << provenance << "\n";
    text << ".subckt " << subcircuit << " near far " << parameter_list(line) << "\n";

    // each boundary's node voltage and branch current, summed into 1 ohm
    for (size_t m = 0; m < boundaries.size(); ++m) {
        const Boundary& boundary = boundaries[m];
        std::string index = std::to_string(m);
        text << "Rw" << index << " w" << index << " 0 1\n";
        for (int k = 0; k < boundary.nodes.count; ++k)
            text << "Gw" << index << "_" << k << " 0 w" << index << " " << node_name(model, boundary.nodes.first + k) << " 0 "
                 << exact_number(boundary.node_weights(k)) << "\n";
        text << "Rj" << index << " j" << index << " 0 1\n";
        for (int k = 0; k < boundary.branches.count; ++k)
            text << "Fj" << index << "_" << k << " 0 j" << index << " V" << boundary.branches.first + k << " "
                 << exact_number(boundary.branch_weights(k)) << "\n";
    }

    for (const Block& block : model.blocks) {
        for (int state = block.first; state < block.first + block.count; ++state) {
            std::string index = std::to_string(state);
            if (block.kind == BlockKind::far_port) text << "C" << index << " far 0 {c" << model.segments() << "}\n";
            if (block.kind == BlockKind::segment_nodes) text << "C" << index << " x" << index << " 0 {c" << block.segment + 1 << "}\n";
            if (block.kind == BlockKind::segment_branches) {
                std::string segment = std::to_string(block.segment + 1);
                text << "Ru" << index << " u" << index << " 0 1\n";
                for (const auto& pair : pairs)
                    if (pair.second == state && q(pair.first, state - nodes) != 0.0)
                        text << "G" << index << "_" << pair.first << " 0 u" << index << " " << node_name(model, pair.first) << " 0 "
                             << exact_number(q(pair.first, state - nodes)) << "\n";
                for (size_t m = 0; m < boundaries.size(); ++m)
                    if (inside(boundaries[m].branches, state))
                        text << "G" << index << "_w" << m << " 0 u" << index << " w" << m << " 0 "
                             << exact_number(boundaries[m].branch_weights(state - boundaries[m].branches.first)) << "\n";
                text << "E" << index << " e" << index << " 0 u" << index << " 0 1\n";
                if (rlc) {
                    text << "R" << index << " e" << index << " m" << index << " {r" << segment << "}\n";
                    text << "L" << index << " m" << index << " s" << index << " {l" << segment << "}\n";
                } else {
                    text << "R" << index << " e" << index << " s" << index << " {r" << segment << "}\n";
                }
                text << "V" << index << " s" << index << " 0 0\n";
            }
        }
    }

    // each node draws sum_b Q(a, b) i_b, the current its reduced branches carry away
    for (int node = 0; node < nodes; ++node) {
        for (const auto& pair : pairs)
            if (pair.first == node && q(node, pair.second - nodes) != 0.0)
                text << "F" << node << "_" << pair.second << " " << node_name(model, node) << " 0 V" << pair.second << " "
                     << exact_number(q(node, pair.second - nodes)) << "\n";
        for (size_t m = 0; m < boundaries.size(); ++m)
            if (inside(boundaries[m].nodes, node))
                text << "G" << node << "_j" << m << " " << node_name(model, node) << " 0 j" << m << " 0 "
                     << exact_number(boundaries[m].node_weights(node - boundaries[m].nodes.first)) << "\n";
    }
    text << ".ends " << subcircuit << "\n";
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    std::string temporary = path + ".partial";
    {
        std::ofstream output(temporary, std::ios::trunc);
        if (!output) throw std::runtime_error(path + ": cannot open for writing");
        output << text;
        output.flush();
        if (!output) {
            std::remove(temporary.c_str());
            throw std::runtime_error(path + ": write failed");
        }
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw std::runtime_error(path + ": cannot rename the written file into place");
    }
}

}
