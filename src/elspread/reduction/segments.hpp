#pragma once

#include "elspread/reduction/reduce.hpp"

#include <vector>

namespace elspread {

// The segment basis: every boundary node is kept as a unit column, and each segment's interior is
// reduced on its own with its two boundary voltages as inputs, so its model does not depend on what
// its neighbours look like at the mean. The snapshots span the imaginary axis up to the band top, in rad/s.
struct SegmentSnapshots {
    double top = 0.0;
    int band_steps = 0;
};

// Snapshots are taken at the segment's mean r and at r times each of these.
constexpr double segment_r_factors[] = {1.0, 0.3, 2.0};

// Node rows and branch rows are each cut at this share of the first singular value of their
// column-normalised snapshots.
constexpr double segment_svd_tolerance = 1e-3;

struct LocalBasis {
    Eigen::MatrixXd nodes;
    Eigen::MatrixXd branches;
};

// Imaginary points of the snapshots: band_steps of them, evenly spaced up to the band top.
std::vector<double> snapshot_frequencies(const SegmentSnapshots& snapshots);

// One segment's interior basis at the line's means. The static response, its two further moments at
// s = 0 and the responses at the imaginary points, real and imaginary parts apart, are taken for each
// boundary voltage and each r factor. The static columns are kept exactly; the rest of each row group
// is cut by an SVD of the column-normalised snapshots.
LocalBasis segment_local_basis(const AffineSystem& system, const Parameters& mean, int segment,
                               const SegmentSnapshots& snapshots);

struct SegmentModel {
    ReducedModel model;
    int local_bases = 0;
};

// Assembles the boundary unit columns and every segment's local basis, sharing one local basis between
// segments of equal section count and means, and projects by congruence.
SegmentModel reduce_segments(const Line& line, const AffineSystem& system, const SegmentSnapshots& snapshots);

// The largest change of H = Z21 / (Z11 + Rs) between two models, over the largest |H| of the first, on
// 40 even points up to the band top at the mean.
double transfer_change(const ReducedModel& first, const ReducedModel& second, const Parameters& mean, double top,
                       double source_ohm);

struct ConvergedSegments {
    SegmentModel model;
    int band_steps = 0;
    double change = 0.0;
};

// Builds the segment model up to the band top at first_band_steps and at one step more, and goes on adding
// a step until the change of H between the last two builds is at most segment_convergence_tolerance. The
// model of the last build is returned. More than segment_band_steps_limit steps fails.
ConvergedSegments converged_segments(const Line& line, const AffineSystem& system, double top, double source_ohm);
constexpr int first_band_steps = 6;
constexpr int segment_band_steps_limit = 40;
constexpr double segment_convergence_tolerance = 1e-3;

}
