#include "elspread/writer.hpp"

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

std::string write_reduced_model(const Line& line, const ReducedModel& model, const std::string& provenance)
{
    check_structure(model);
    int nodes = model.node_states;
    Eigen::MatrixXd coupling = Eigen::MatrixXd(model.incidence);
    bool rlc = line.is_rlc();

    std::ostringstream text;
    text << "* reduced model of line " << line.name << ", written by elspread reduce from " << line.file << "\n";
    text << "* " << provenance << "\n";
    text << ".subckt " << reduced_subcircuit_name(line) << " near far " << parameter_list(line) << "\n";

    for (const Block& block : model.blocks) {
        for (int state = block.first; state < block.first + block.count; ++state) {
            std::string index = std::to_string(state);
            switch (block.kind) {
            case BlockKind::near_port:
                break;
            case BlockKind::far_port:
                text << "C" << index << " far 0 {c" << model.segments() << "}\n";
                break;
            case BlockKind::segment_nodes:
                text << "C" << index << " x" << index << " 0 {c" << block.segment + 1 << "}\n";
                break;
            case BlockKind::segment_branches: {
                std::string segment = std::to_string(block.segment + 1);
                text << "Ru" << index << " u" << index << " 0 1\n";
                for (int node = 0; node < nodes; ++node) {
                    double gain = coupling(node, state);
                    if (gain == 0.0) continue;
                    text << "G" << index << "_" << node << " 0 u" << index << " " << node_name(model, node) << " 0 "
                         << exact_number(gain) << "\n";
                }
                text << "E" << index << " e" << index << " 0 u" << index << " 0 1\n";
                if (rlc) {
                    text << "R" << index << " e" << index << " m" << index << " {r" << segment << "}\n";
                    text << "L" << index << " m" << index << " s" << index << " {l" << segment << "}\n";
                } else {
                    text << "R" << index << " e" << index << " s" << index << " {r" << segment << "}\n";
                }
                text << "V" << index << " s" << index << " 0 0\n";
                break;
            }
            }
        }
    }

    // each node draws sum_b Q(a, b) i_b, the current its reduced branches carry away
    for (int node = 0; node < nodes; ++node) {
        for (int state = nodes; state < model.size; ++state) {
            double gain = coupling(node, state);
            if (gain == 0.0) continue;
            text << "F" << node << "_" << state << " " << node_name(model, node) << " 0 V" << state << " "
                 << exact_number(gain) << "\n";
        }
    }
    text << ".ends " << reduced_subcircuit_name(line) << "\n";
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
