#include "elspread/reduction/moments.hpp"
#include "elspread/reduction/reduce.hpp"

#include <gtest/gtest.h>

#include <Eigen/SVD>
#include <Eigen/SparseLU>

#include <complex>

using namespace elspread;

namespace {

Line unequal_rlc()
{
    return parse_line_text(".line unequal near=a far=b\n"
                           ".segment s1 sections=6 r=0.02 c=0.8p l=0.8n\n"
                           ".segment s2 sections=5 r=0.035 c=1.2p l=1.1n\n"
                           ".segment s3 sections=7 r=0.05 c=0.9p l=1.5n\n"
                           ".end\n",
                           "unequal.line");
}

Eigen::Matrix2cd full_impedance(const AffineSystem& system, const Parameters& parameters, std::complex<double> s)
{
    Eigen::SparseMatrix<std::complex<double>> pencil =
        system.g_matrix(parameters).cast<std::complex<double>>() + s * system.c_matrix(parameters).cast<std::complex<double>>();
    Eigen::SparseLU<Eigen::SparseMatrix<std::complex<double>>> lu(pencil);
    Eigen::MatrixXcd ports = system.ports.cast<std::complex<double>>();
    return ports.transpose() * lu.solve(ports);
}

int numerical_rank_of(const Eigen::MatrixXd& matrix)
{
    Eigen::JacobiSVD<Eigen::MatrixXd> svd(matrix);
    int rank = 0;
    for (int k = 0; k < svd.singularValues().size(); ++k)
        if (svd.singularValues()(k) > 1e-10 * svd.singularValues()(0)) ++rank;
    return rank;
}

Eigen::Matrix2cd reduced_impedance(const ReducedModel& model, const Parameters& parameters, std::complex<double> s)
{
    Eigen::MatrixXcd pencil = model.g_matrix(parameters).cast<std::complex<double>>() +
                              s * model.c_matrix(parameters).cast<std::complex<double>>();
    Eigen::MatrixXcd ports = model.ports.cast<std::complex<double>>();
    return ports.transpose() * pencil.fullPivLu().solve(ports);
}

}

TEST(RankRevealingBasis, OrthonormalAndDeflatesJustPastTheTolerance)
{
    // the third column is the shortest, so it is taken last and judged against its own norm
    auto with_residual = [](double residual) {
        Eigen::MatrixXd m = Eigen::MatrixXd::Zero(3, 3);
        m(0, 0) = 3.0;
        m(1, 1) = 2.0;
        m(0, 2) = 1.0;
        m(2, 2) = residual;
        return m;
    };
    Eigen::MatrixXd q = rank_revealing_basis(with_residual(1.01e-10), 1e-10);
    EXPECT_EQ(q.cols(), 3);
    EXPECT_LT((q.transpose() * q - Eigen::MatrixXd::Identity(3, 3)).cwiseAbs().maxCoeff(), 1e-12);
    EXPECT_EQ(rank_revealing_basis(with_residual(0.99e-10), 1e-10).cols(), 2);
}

TEST(RankRevealingBasis, RankDoesNotDependOnColumnOrder)
{
    Eigen::MatrixXd m(3, 3);
    m << 1, 2, 3,
         0, 1, 1,
         1, 3, 4;
    Eigen::MatrixXd reversed = m.rowwise().reverse();
    EXPECT_EQ(rank_revealing_basis(m, 1e-10).cols(), 2);
    EXPECT_EQ(rank_revealing_basis(reversed, 1e-10).cols(), 2);
    EXPECT_EQ(rank_revealing_basis(Eigen::MatrixXd::Zero(3, 2), 1e-10).cols(), 0);
}

TEST(Arnoldi, BasisIsOrthonormalAndOrderIsColumnsKept)
{
    Line line = unequal_rlc();
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {1e9}, 4);
    EXPECT_EQ(basis.columns(), 8);
    EXPECT_EQ(basis.iterations, 4);
    Eigen::MatrixXd gram = basis.vectors.transpose() * basis.vectors;
    EXPECT_LT((gram - Eigen::MatrixXd::Identity(8, 8)).cwiseAbs().maxCoeff(), 1e-13);
}

TEST(Arnoldi, DeflatesOnceTheStateIsSpanned)
{
    Line line = parse_line_text(".line tiny near=a far=b\n.segment s1 sections=1 r=1 c=1p l=1n\n.end\n", "tiny.line");
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {1e9}, 4);
    EXPECT_EQ(basis.columns(), 3);
    EXPECT_EQ(basis.deflated, 2);
}

TEST(Arnoldi, RefusesNoOrderAndNoPoint)
{
    Line line = unequal_rlc();
    AffineSystem system = build_system(line);
    EXPECT_THROW(block_arnoldi(system, Parameters::mean_of(line), {1e9}, 0), std::invalid_argument);
    EXPECT_THROW(block_arnoldi(system, Parameters::mean_of(line), {}, 4), std::invalid_argument);
}

TEST(Split, SegmentBlocksKeepTheirParameterTimesIdentity)
{
    Line line = unequal_rlc();
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {2e9}, 5);
    ReducedModel model = reduce_split(system, basis);
    ASSERT_EQ(model.blocks.size(), 2u * 3u + 2u);

    // segment i's unit matrices are the identity on its own blocks and zero elsewhere
    for (int segment = 0; segment < 3; ++segment) {
        Eigen::MatrixXd expected_c = Eigen::MatrixXd::Zero(model.size, model.size);
        Eigen::MatrixXd expected_l = Eigen::MatrixXd::Zero(model.size, model.size);
        for (const Block& block : model.blocks) {
            bool own_nodes = block.kind == BlockKind::segment_nodes && block.segment == segment;
            bool far_port = block.kind == BlockKind::far_port && segment == 2;
            if (own_nodes || far_port)
                expected_c.block(block.first, block.first, block.count, block.count).setIdentity();
            if (block.kind == BlockKind::segment_branches && block.segment == segment)
                expected_l.block(block.first, block.first, block.count, block.count).setIdentity();
        }
        EXPECT_LT((Eigen::MatrixXd(model.node_c[segment]) - expected_c).cwiseAbs().maxCoeff(), 1e-13);
        EXPECT_LT((Eigen::MatrixXd(model.branch_l[segment]) - expected_l).cwiseAbs().maxCoeff(), 1e-13);
        EXPECT_LT((Eigen::MatrixXd(model.branch_r[segment]) - expected_l).cwiseAbs().maxCoeff(), 1e-13);
    }
    EXPECT_EQ(model.ports(model.blocks.front().first, 0), 1.0);
    EXPECT_EQ(model.ports.col(0).cwiseAbs().sum(), 1.0);
    EXPECT_EQ(model.ports.col(1).cwiseAbs().sum(), 1.0);
}

TEST(Split, FullSpanReproducesTheFullNetAtOtherParameters)
{
    // with a basis spanning the whole state, the reduced model equals the full one at every parameter set,
    // so a segment given another segment's parameters shows at once
    Line line = parse_line_text(".line short near=a far=b\n"
                                ".segment s1 sections=2 r=1 c=1p l=1n\n"
                                ".segment s2 sections=2 r=2 c=2p l=3n\n"
                                ".segment s3 sections=1 r=4 c=5p l=2n\n"
                                ".end\n",
                                "short.line");
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {1e9}, 8);
    ReducedModel model = reduce_split(system, basis);
    Parameters moved{{1.3, 1.7, 5.0}, {0.7e-12, 2.9e-12, 3e-12}, {1.9e-9, 2.2e-9, 4.1e-9}};
    for (std::complex<double> s : {std::complex<double>(3e8, 0.0), std::complex<double>(0.0, 2e9)}) {
        Eigen::Matrix2cd full = full_impedance(system, moved, s);
        Eigen::Matrix2cd reduced = reduced_impedance(model, moved, s);
        EXPECT_LT((full - reduced).cwiseAbs().maxCoeff(), 1e-10 * full.cwiseAbs().maxCoeff());
    }
}

TEST(Split, InBandImpedanceOfTheMeanLineAtOrderEight)
{
    Line line = unequal_rlc();
    AffineSystem system = build_system(line);
    Parameters mean = Parameters::mean_of(line);
    ExpansionChoice choice = default_expansion_point(line, 0.0, 0.0);
    KrylovBasis basis = block_arnoldi(system, mean, {choice.s0}, 8);
    ReducedModel model = reduce_split(system, basis);
    std::complex<double> s(0.0, 0.5 * choice.s0);
    Eigen::Matrix2cd full = full_impedance(system, mean, s);
    Eigen::Matrix2cd reduced = reduced_impedance(model, mean, s);
    EXPECT_LT(std::abs(full(1, 0) - reduced(1, 0)), 1e-8 * std::abs(full(1, 0)));
}

TEST(DeadDirections, CouplingJustPastTheTolerance)
{
    Eigen::MatrixXd kept = Eigen::MatrixXd::Zero(2, 3);
    kept(0, 0) = 1.0;
    kept(1, 1) = 1.01e-6;
    Eigen::MatrixXd dropped = kept;
    dropped(1, 1) = 0.99e-6;
    EXPECT_EQ(coupled_directions(kept, 1.0).cols(), 2);
    EXPECT_EQ(coupled_directions(dropped, 1.0).cols(), 1);
    EXPECT_THROW(coupled_directions(kept, 0.0), std::runtime_error);
}

TEST(DeadDirections, RemovalLeavesImpedanceAndOneZeroPole)
{
    Line line = read_line_file(std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/paper_bus.line");
    AffineSystem system = build_system(line);
    Parameters mean = Parameters::mean_of(line);
    double s0 = default_expansion_point(line, 0.0, 0.0).s0;
    KrylovBasis basis = block_arnoldi(system, mean, {s0}, 10);

    std::vector<Block> blocks;
    int node_states = 0;
    SparseMatrix split = split_basis(system, basis.vectors, blocks, node_states);
    ReducedModel before = project(system, split);
    ReducedModel after = reduce_split(system, basis);
    EXPECT_GT(after.dead_removed, 0);
    EXPECT_EQ(after.size, before.size - after.dead_removed);

    Parameters low = mean;
    for (auto& c : low.c) c *= 0.85;
    for (std::complex<double> s : {std::complex<double>(0.0, 0.3 * s0), std::complex<double>(2.0 * s0, 0.0)}) {
        Eigen::Matrix2cd z_before = reduced_impedance(before, low, s);
        Eigen::Matrix2cd z_after = reduced_impedance(after, low, s);
        EXPECT_LT((z_before - z_after).cwiseAbs().maxCoeff(), 1e-10 * z_before.cwiseAbs().maxCoeff());
    }

    int nodes = after.node_states;
    Eigen::MatrixXd q = Eigen::MatrixXd(after.incidence).block(0, nodes, nodes, after.size - nodes);
    EXPECT_EQ(nodes - numerical_rank_of(q), 1);
}
