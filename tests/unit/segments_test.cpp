#include "elspread/reduction/passivity.hpp"
#include "elspread/reduction/response.hpp"
#include "elspread/reduction/segments.hpp"
#include "elspread/spice/writer.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace elspread;

namespace {

Line unequal_rlc()
{
    return parse_line_text(".line unequal near=a far=b\n"
                           ".segment s1 sections=30 r=0.02 c=0.8p l=0.8n bound=15%\n"
                           ".segment s2 sections=45 r=0.035 c=1.2p l=1.1n bound=15%\n"
                           ".segment s3 sections=35 r=0.05 c=0.9p l=1.5n bound=15%\n"
                           ".end\n",
                           "unequal.line");
}

Line unequal_rc()
{
    return parse_line_text(".line route near=a far=b\n"
                           ".segment s1 sections=12 r=10 c=0.4f bound=15%\n"
                           ".segment s2 sections=5 r=25 c=0.9f bound=15%\n"
                           ".segment s3 sections=20 r=6 c=0.2f bound=15%\n"
                           ".end\n",
                           "route.line");
}

// twice 2 pi over a 100 ps edge
constexpr double top = 2.0 * 6.283185307179586e10;

double low_point_error(const Line& line, const ReducedModel& model, const Parameters& parameters)
{
    AffineSystem system = build_system(line);
    double s0 = default_expansion_point(line, 0.0, 0.0).s0;
    Complex s(0.0, 0.01 * s0);
    return impedance_error(full_impedance(system, parameters, s), reduced_impedance(model, parameters, s));
}

}

TEST(SegmentBasis, EachSegmentKeepsItsParametersTimesIdentity)
{
    for (const Line& line : {unequal_rlc(), unequal_rc()}) {
        AffineSystem system = build_system(line);
        SegmentModel segments = reduce_segments(line, system, {top, 8});
        EXPECT_NO_THROW(check_structure(segments.model)) << line.name;

        // C_r is diagonal with c_i on segment i's node states, and G_r holds r_i times an identity on its branches
        Parameters parameters = Parameters::mean_of(line);
        for (int i = 0; i < static_cast<int>(line.segments.size()); ++i) {
            parameters.r[i] *= 1.0 + 0.37 * (i + 1);
            parameters.c[i] *= 1.0 - 0.11 * (i + 1);
            parameters.l[i] *= 1.0 + 0.05 * (i + 1);
        }
        Eigen::MatrixXd c = segments.model.c_matrix(parameters);
        EXPECT_LE((c - Eigen::MatrixXd(c.diagonal().asDiagonal())).cwiseAbs().maxCoeff(), 1e-12 * c.cwiseAbs().maxCoeff());
        for (const Block& block : segments.model.blocks) {
            if (block.kind != BlockKind::segment_branches) continue;
            Eigen::MatrixXd r = Eigen::MatrixXd(segments.model.branch_r[block.segment]).block(block.first, block.first, block.count, block.count);
            EXPECT_LE((r - Eigen::MatrixXd::Identity(block.count, block.count)).cwiseAbs().maxCoeff(), 1e-12);
        }
        EXPECT_LT(segments.model.size, system.size()) << line.name;
    }
}

TEST(SegmentBasis, StaticResponseHoldsAtTheBoundCornersAndFarOff)
{
    for (const Line& line : {unequal_rlc(), unequal_rc()}) {
        AffineSystem system = build_system(line);
        SegmentModel segments = reduce_segments(line, system, {top, 8});
        EXPECT_LE(low_point_error(line, segments.model, bound_corner(line, [](int) { return 1.0; })), 1e-8) << line.name;
        EXPECT_LE(low_point_error(line, segments.model, bound_corner(line, [](int i) { return i % 2 == 0 ? -1.0 : 1.0; })), 1e-8)
            << line.name;

        // every parameter of the middle segment tripled, far outside any bound
        Parameters far_off = Parameters::mean_of(line);
        far_off.r[1] *= 3.0;
        far_off.c[1] *= 3.0;
        far_off.l[1] *= 3.0;
        EXPECT_LE(low_point_error(line, segments.model, far_off), 1e-8) << line.name;
    }
}

TEST(SegmentBasis, PassiveAtACorner)
{
    Line line = unequal_rlc();
    AffineSystem system = build_system(line);
    ReducedModel model = reduce_segments(line, system, {top, 8}).model;
    Parameters low = bound_corner(line, [](int) { return -1.0; });
    Eigen::MatrixXd g = model.g_matrix(low);
    EXPECT_GE(smallest_eigenvalue_ratio(model.c_matrix(low)), -semidefinite_tolerance);
    EXPECT_GE(smallest_eigenvalue_ratio(g + g.transpose()), -semidefinite_tolerance);
}

TEST(SegmentBasis, EqualSegmentsShareOneLocalBasis)
{
    Line line = parse_line_text(".line bus near=a far=b\n"
                                ".segment s1 sections=10 r=0.027 c=1p l=1n\n"
                                ".segment s2 sections=10 r=0.027 c=1p l=1n\n"
                                ".segment s3 sections=10 r=0.027 c=1p l=1n\n"
                                ".segment s4 sections=10 r=0.03 c=1p l=1n\n"
                                ".end\n",
                                "bus.line");
    SegmentModel segments = reduce_segments(line, build_system(line), {2.0 * 6.28e9, 6});
    EXPECT_EQ(segments.local_bases, 2);
}

TEST(SegmentBasis, OneSegmentLine)
{
    Line line = parse_line_text(".line single near=a far=b\n.segment s1 sections=40 r=0.027 c=1p l=1n\n.end\n", "single.line");
    AffineSystem system = build_system(line);
    SegmentModel segments = reduce_segments(line, system, {2.0 * 6.28e9, 6});
    EXPECT_NO_THROW(check_structure(segments.model));
    EXPECT_EQ(segments.local_bases, 1);
    EXPECT_LE(low_point_error(line, segments.model, Parameters::mean_of(line)), 1e-8);
}

TEST(SegmentBasis, SegmentsOfOneSectionKeepTheWholeLine)
{
    // no interior node, so every node is a boundary and every branch its own basis
    Line line = parse_line_text(".line short near=a far=b\n"
                                ".segment s1 sections=1 r=1 c=1p\n"
                                ".segment s2 sections=1 r=2 c=2p\n"
                                ".segment s3 sections=1 r=3 c=1p\n"
                                ".end\n",
                                "short.line");
    AffineSystem system = build_system(line);
    SegmentModel segments = reduce_segments(line, system, {2e10, 4});
    EXPECT_EQ(segments.model.size, system.size());
    Complex s(0.0, 3e9);
    Parameters mean = Parameters::mean_of(line);
    EXPECT_LE(impedance_error(full_impedance(system, mean, s), reduced_impedance(segments.model, mean, s)), 1e-12);
}

TEST(SegmentBasis, ConvergesByOneMoreBandStep)
{
    Line line = unequal_rlc();
    AffineSystem system = build_system(line);
    ConvergedSegments converged = converged_segments(line, system, top, 50.0);
    EXPECT_GT(converged.band_steps, first_band_steps);
    EXPECT_LE(converged.change, segment_convergence_tolerance);

    // the last build against one with a step fewer shows the change that was judged
    SegmentModel fewer = reduce_segments(line, system, {top, converged.band_steps - 1});
    // the builds are compared before their dead directions go, which moves Z by about 1e-12
    EXPECT_NEAR(transfer_change(fewer.model, converged.model.model, Parameters::mean_of(line), top, 50.0), converged.change,
                1e-6 * converged.change);
    EXPECT_EQ(transfer_change(fewer.model, fewer.model, Parameters::mean_of(line), top, 50.0), 0.0);
}

TEST(SegmentBasis, RefusesNoBand)
{
    EXPECT_THROW(snapshot_frequencies({0.0, 4}), std::invalid_argument);
    EXPECT_THROW(snapshot_frequencies({2e9, 0}), std::invalid_argument);
    std::vector<double> points = snapshot_frequencies({2e9, 4});
    ASSERT_EQ(points.size(), 4u);
    EXPECT_DOUBLE_EQ(points.front(), 5e8);
    EXPECT_DOUBLE_EQ(points.back(), 2e9);
}

TEST(SegmentBasis, SnapshotsReachTheBandTop)
{
    double band = edge_band(1e-10);
    std::vector<double> points = snapshot_frequencies({band_top(1e-10, 2.5), 5});
    ASSERT_EQ(points.size(), 5u);
    EXPECT_DOUBLE_EQ(points.front(), 0.5 * band);
    EXPECT_DOUBLE_EQ(points.back(), 2.5 * band);

    // the default keeps the snapshots of twice the band
    EXPECT_EQ(snapshot_frequencies({band_top(1e-10, default_band_top), 5}), snapshot_frequencies({2.0 * band, 5}));
}
