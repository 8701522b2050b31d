#include "elspread/spice/transient.hpp"
#include "elspread/spice/writer.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

using namespace elspread;

namespace {

// A far end sampled every 1 ps from a piecewise-linear list of (time, level) corners.
struct Wave {
    std::vector<double> time;
    std::vector<double> value;
};

Wave piecewise(const std::vector<std::pair<double, double>>& corners, double step = 1e-12)
{
    Wave wave;
    for (size_t k = 1; k < corners.size(); ++k) {
        auto before = corners[k - 1], after = corners[k];
        int steps = static_cast<int>(std::lround((after.first - before.first) / step));
        for (int i = (k == 1 ? 0 : 1); i <= steps; ++i) {
            double share = static_cast<double>(i) / steps;
            wave.time.push_back(before.first + share * (after.first - before.first));
            wave.value.push_back(before.second + share * (after.second - before.second));
        }
    }
    return wave;
}

// With a 100 ps edge the window is 1 ns past the first crossing at 100 ps.
constexpr double test_edge = 100e-12;

// a rise through 50% at 100 ps to a bump 0.3 mV over it at 110 ps, back to 49.7% at 130 ps, through 50%
// again at 160 ps, up to 90% at 300 ps, down to 60% at 500 ps and to 100% at 700 ps
Wave bumped_wave()
{
    return piecewise({{0.0, 0.0}, {100e-12, 0.5}, {110e-12, 0.5003}, {130e-12, 0.497}, {160e-12, 0.5}, {300e-12, 0.9},
                      {500e-12, 0.6}, {700e-12, 1.0}, {1.5e-9, 1.0}});
}

Wave monotone_wave()
{
    return piecewise({{0.0, 0.0}, {200e-12, 1.0}, {1.5e-9, 1.0}});
}

RunResult run_of(const std::map<std::string, NetResult>& nets, const std::map<std::string, double>& differences)
{
    RunResult run;
    run.nets = nets;
    run.differences = differences;
    return run;
}

NetResult net_with(int crossings, double share50 = 1.0, double margin = 0.4)
{
    NetResult net;
    net.crossings = crossings;
    net.margin = margin;
    net.shares[0] = 1.0;
    net.shares[1] = share50;
    net.shares[2] = 1.0;
    return net;
}

// 50% delay of an RC with time constant tau behind an ideal ramp of length ramp, from the ramp's midpoint
double ramp_rc_delay(double tau, double ramp)
{
    auto output = [&](double u) {
        if (u <= ramp) return (u - tau * (1.0 - std::exp(-u / tau))) / ramp;
        return 1.0 - (tau / ramp) * (std::exp(-(u - ramp) / tau) - std::exp(-u / tau));
    };
    double low = 0.0, high = ramp + 20.0 * tau;
    for (int k = 0; k < 200; ++k) {
        double middle = 0.5 * (low + high);
        (output(middle) < 0.5 ? low : high) = middle;
    }
    return 0.5 * (low + high) - 0.5 * ramp;
}

std::string read_file(const std::string& path)
{
    std::ifstream input(path);
    std::stringstream buffer;
    buffer << input.rdbuf();
    return buffer.str();
}

}

TEST(ErrorRatio, JustPastFivePercentAboveTheCrossover)
{
    EXPECT_NEAR(error_ratio(100e-12, 105.05e-12), 1.01, 1e-9);
    EXPECT_NEAR(error_ratio(100e-12, 94.95e-12), 1.01, 1e-9);
    EXPECT_NEAR(error_ratio(100e-12, 104.95e-12), 0.99, 1e-9);
}

TEST(ErrorRatio, JustPastTwoPicosecondsBelowTheCrossover)
{
    EXPECT_NEAR(error_ratio(20e-12, 22.02e-12), 1.01, 1e-9);
    EXPECT_NEAR(error_ratio(20e-12, 21.98e-12), 0.99, 1e-9);
}

TEST(ErrorRatio, BothSidesOfTheCrossoverAtFortyPicoseconds)
{
    // at 39 ps the 2 ps floor rules, at 41 ps five percent, 2.05 ps
    EXPECT_NEAR(error_ratio(39e-12, 41.02e-12), 2.02 / 2.0, 1e-9);
    EXPECT_NEAR(error_ratio(41e-12, 43.02e-12), 2.02 / 2.05, 1e-9);
    EXPECT_THROW(error_ratio(NAN, 1e-12), std::runtime_error);
}

TEST(SigmaDifference, HandComputedPair)
{
    // sigma of {1, 2, 3} is 1 and of {1, 2, 4} is sqrt(7/3)
    EXPECT_NEAR(sigma_difference({1.0, 2.0, 3.0}, {1.0, 2.0, 4.0}), std::sqrt(7.0 / 3.0) - 1.0, 1e-15);
    EXPECT_NEAR(sigma_difference({1.0, 2.0, 4.0}, {1.0, 2.0, 3.0}), std::sqrt(7.0 / 3.0) - 1.0, 1e-15);
    EXPECT_THROW(sigma_difference({1.0, 2.0}, {1.0, 2.0, 3.0}), std::invalid_argument);
}

TEST(FarEndEdge, BumpThatCrossesAgain)
{
    Wave wave = bumped_wave();
    NetResult edge = far_end_edge(wave.time, wave.value, 50e-12, test_edge);
    EXPECT_EQ(edge.crossings, 3);
    EXPECT_NEAR(edge.first_delay, 50e-12, 1e-16);
    EXPECT_NEAR(edge.delay, 110e-12, 1e-16);
    EXPECT_NEAR(edge.clearance, 0.0003, 1e-12);
    // the first peak past the last crossing is 90% at 300 ps, and the far end comes back to 60% at 500 ps
    EXPECT_NEAR(edge.margin, 0.1, 1e-12);
    EXPECT_NEAR(edge.window_end, 1.1e-9, 1e-16);
    EXPECT_FALSE(edge.late);
    // the slew runs from 20% on the first rise, at 40 ps, to 80% on the second, at 265 ps
    EXPECT_NEAR(edge.slew, 225e-12, 1e-16);
    EXPECT_NEAR(edge.shares[2], (0.4 / 140e-12) / (0.6 / 225e-12), 1e-6);
}

TEST(FarEndEdge, MonotoneRiseCrossesOnce)
{
    Wave wave = monotone_wave();
    NetResult edge = far_end_edge(wave.time, wave.value, 50e-12, test_edge);
    EXPECT_EQ(edge.crossings, 1);
    EXPECT_NEAR(edge.first_delay, 50e-12, 1e-16);
    EXPECT_DOUBLE_EQ(edge.delay, edge.first_delay);
    EXPECT_NEAR(edge.clearance, 0.5, 1e-12);
    EXPECT_NEAR(edge.margin, 0.5, 1e-12);
    EXPECT_NEAR(edge.slew, 120e-12, 1e-16);
    for (double share : edge.shares) EXPECT_NEAR(share, 1.0, 1e-9);
}

TEST(FarEndEdge, CrossingInTheWindowsLastEdgeTimeIsLate)
{
    // the far end falls back below 50% and crosses again 9.05 edge times past its first crossing, and in a
    // second wave 8.95 edge times past it
    for (double again : {9.05, 8.95}) {
        double at = 100e-12 + again * test_edge;
        Wave wave = piecewise({{0.0, 0.0}, {200e-12, 1.0}, {at - 50e-12, 1.0}, {at - 10e-12, 0.4}, {at, 0.5},
                               {at + 20e-12, 1.0}, {1.3e-9, 1.0}});
        NetResult edge = far_end_edge(wave.time, wave.value, 50e-12, test_edge);
        EXPECT_EQ(edge.crossings, 3);
        EXPECT_NEAR(edge.delay, at - 50e-12, 1e-15);
        EXPECT_EQ(edge.late, again > 9.0) << again;
    }
}

TEST(FarEndEdge, CrossingsBetweenSamplesAndTheWindowsEndInterpolated)
{
    // sampled every 5 ps: 50% at 102.5 ps, so the window ends at 1.1025 ns between two samples, and the
    // return through 50% at 1.0925 ns also lies between two samples and in the window's last edge time
    Wave wave = piecewise({{0.0, 0.0}, {205e-12, 1.0}, {1.0e-9, 1.0}, {1.09e-9, 0.4}, {1.105e-9, 1.0}, {1.2e-9, 1.0}}, 5e-12);
    NetResult edge = far_end_edge(wave.time, wave.value, 50e-12, test_edge);
    EXPECT_NEAR(edge.first_delay, 52.5e-12, 1e-18);
    EXPECT_NEAR(edge.window_end, 1.1025e-9, 1e-18);
    EXPECT_NEAR(edge.delay, 1.0925e-9 - 50e-12, 1e-18);
    EXPECT_EQ(edge.crossings, 3);
    EXPECT_TRUE(edge.late);
    // the far end has no peak between the last crossing and the window's end, where it stands at 90%
    EXPECT_NEAR(edge.margin, 0.4, 1e-12);
    // the dip stops at 40%, so the slew runs from 20% on the first rise, at 41 ps, to 80% at 1.1 ns
    EXPECT_NEAR(edge.slew, 1.1e-9 - 41e-12, 1e-18);
}

TEST(FarEndEdge, CrossingPastTheWindowIsNotCounted)
{
    // a dip below 50% that starts after the window's end at 1.1 ns leaves the gated crossing on the first rise
    Wave wave = piecewise({{0.0, 0.0}, {200e-12, 1.0}, {1.15e-9, 1.0}, {1.2e-9, 0.4}, {1.25e-9, 1.0}, {1.4e-9, 1.0}});
    NetResult edge = far_end_edge(wave.time, wave.value, 50e-12, test_edge);
    EXPECT_EQ(edge.crossings, 1);
    EXPECT_NEAR(edge.delay, 50e-12, 1e-16);
}

TEST(FarEndEdge, EdgesThatCannotBeJudgedFail)
{
    Wave wave = monotone_wave();
    Wave short_run = piecewise({{0.0, 0.0}, {200e-12, 1.0}, {1.09e-9, 1.0}});
    Wave below = piecewise({{0.0, 0.0}, {200e-12, 1.0}, {1.0e-9, 1.0}, {1.05e-9, 0.4}, {1.5e-9, 0.4}});
    Wave never = piecewise({{0.0, 0.0}, {1.5e-9, 0.45}});
    Wave no_top = piecewise({{0.0, 0.0}, {200e-12, 0.7}, {1.5e-9, 0.7}});
    Wave high = piecewise({{0.0, 0.5}, {1.5e-9, 1.0}});
    EXPECT_THROW(far_end_edge(short_run.time, short_run.value, 50e-12, test_edge), std::runtime_error);
    EXPECT_THROW(far_end_edge(below.time, below.value, 50e-12, test_edge), std::runtime_error);
    EXPECT_THROW(far_end_edge(never.time, never.value, 50e-12, test_edge), std::runtime_error);
    EXPECT_THROW(far_end_edge(no_top.time, no_top.value, 50e-12, test_edge), std::runtime_error);
    EXPECT_THROW(far_end_edge(high.time, high.value, 50e-12, test_edge), std::runtime_error);
    std::vector<double> backwards = wave.time;
    std::swap(backwards[10], backwards[11]);
    EXPECT_THROW(far_end_edge(backwards, wave.value, 50e-12, test_edge), std::runtime_error);
    EXPECT_THROW(far_end_edge(wave.time, {0.0, 1.0}, 50e-12, test_edge), std::invalid_argument);
}

TEST(TransientTable, ReadsEveryNetAndItsDifference)
{
    Wave bumped = bumped_wave();
    Wave monotone = monotone_wave();
    Table table;
    table.names = {"time", "v(full_source)", "v(full_far)", "v(segments_far)"};
    for (size_t i = 0; i < bumped.time.size(); ++i) {
        double source = std::min(1.0, bumped.time[i] / 100e-12);
        table.rows.push_back({bumped.time[i], source, bumped.value[i], monotone.value[i]});
    }
    LogSummary log = parse_log("s1_points = 1.5e+03\n", "run.log");
    RunResult run = read_run(table, log, "s1", {"full", "segments"}, test_edge);
    EXPECT_EQ(run.nets.at("full").crossings, 3);
    EXPECT_EQ(run.nets.at("segments").crossings, 1);
    EXPECT_NEAR(run.nets.at("full").delay, 110e-12, 1e-16);
    EXPECT_NEAR(run.nets.at("segments").delay, 50e-12, 1e-16);
    // at 500 ps the full net comes back to 60% while the segments' far end stands at 100%, so the full
    // net's margin of 0.1 lies below the difference
    EXPECT_NEAR(run.differences.at("segments"), 0.4, 1e-9);
    EXPECT_DOUBLE_EQ(run.points, 1500.0);
    EXPECT_TRUE(margin_flagged(run, "segments"));

    Table missing = table;
    missing.names[3] = "v(spmor_far)";
    EXPECT_THROW(read_run(missing, log, "s1", {"full", "segments"}, test_edge), std::runtime_error);
    EXPECT_THROW(read_run(table, parse_log("s2_points = 1.5e+03\n", "run.log"), "s1", {"full", "segments"}, test_edge),
                 std::runtime_error);
}

TEST(TransientTable, MissingOrGarbledTableFails)
{
    std::string folder = testing::TempDir() + "/transient_table";
    ASSERT_EQ(std::system(("mkdir -p " + folder).c_str()), 0);
    write_file(folder + "/s1.txt", " time v(full_source) v(full_far)\n 0 0 0\n 1e-12 0.01 nan\n");
    LogSummary log = parse_log("s1_points = 2\n", "run.log");
    EXPECT_THROW(read_run_folder(folder, log, "s1", {"full"}, test_edge), std::runtime_error);
    EXPECT_THROW(read_run_folder(folder, log, "s2", {"full"}, test_edge), std::runtime_error);
}

TEST(TransientLog, GarbledLogFails)
{
    EXPECT_THROW(parse_log("s1_points = 1.2e+03\nWarning: timestep too small\n", "garbled.log"), std::runtime_error);
    EXPECT_THROW(read_log(testing::TempDir() + "/no_such_transient.log"), std::runtime_error);
}

TEST(TransientLog, StopMessageInsideALineFails)
{
    // ngspice's unbuffered stop message landed inside a block-buffered stdout line in a CI run at commit
    // b9470e4; the sessions now run with stdout line-buffered, and such a log still fails
    std::string text = "Using SPARSE 1.3 as Direct Linear89: condition met: stop  when v(latest) > 0.5\n";
    EXPECT_THROW(parse_log(text, "split.log"), std::runtime_error);
    EXPECT_NO_THROW(parse_log("Using SPARSE 1.3 as Direct Linear Solver\n89: condition met: stop  when v(latest) > 0.5\n", "whole.log"));
}

TEST(MarginFlag, JustBelowAndJustAboveTheLargestDifference)
{
    RunResult thin = run_of({{"full", net_with(1, 1.0, 0.00049)}, {"segments", net_with(1)}}, {{"segments", 0.0005}});
    RunResult clear = run_of({{"full", net_with(1, 1.0, 0.00051)}, {"segments", net_with(1)}}, {{"segments", 0.0005}});
    RunResult model_thin = run_of({{"full", net_with(1)}, {"segments", net_with(1, 1.0, 0.00049)}}, {{"segments", 0.0005}});
    EXPECT_TRUE(margin_flagged(thin, "segments"));
    EXPECT_FALSE(margin_flagged(clear, "segments"));
    EXPECT_TRUE(margin_flagged(model_thin, "segments"));
    EXPECT_THROW(margin_flagged(clear, "spmor"), std::out_of_range);
}

TEST(BoundRatio, JustPastTheBoundAndBelowWhatNgspiceResolves)
{
    // a 1 mV bound with a floor change of 10 uV, or of 0.1 uV where ngspice's 1 uV takes its place
    EXPECT_NEAR(bound_ratio(1.0101e-3, 1e-3, 1e-5), 1.0101 / 1.01, 1e-12);
    EXPECT_GT(bound_ratio(1.0101e-3, 1e-3, 1e-5), 1.0);
    EXPECT_LT(bound_ratio(1.0099e-3, 1e-3, 1e-5), 1.0);
    EXPECT_NEAR(bound_ratio(1.002e-3, 1e-3, 1e-7), 1.002e-3 / 1.001e-3, 1e-12);
    EXPECT_NEAR(bound_ratio(3.6e-11, 2.9e-12, 2.3e-11), 3.6e-11 / (2.9e-12 + 1e-6), 1e-15);
    EXPECT_THROW(bound_ratio(-1e-3, 1e-3, 0.0), std::runtime_error);
    EXPECT_THROW(bound_ratio(1e-3, NAN, 0.0), std::runtime_error);
}

TEST(FloorSamples, FirstFlattestAndEveryRepeatedCrossing)
{
    std::vector<std::pair<std::string, RunResult>> runs = {
        {"s1", run_of({{"full", net_with(1)}, {"segments", net_with(1)}}, {})},
        {"s2", run_of({{"full", net_with(1)}, {"segments", net_with(3)}}, {})},
        {"s3", run_of({{"full", net_with(1, 0.3)}, {"segments", net_with(1)}}, {})},
        {"s4", run_of({{"full", net_with(1)}, {"segments", net_with(1)}}, {})},
        {"s5", run_of({{"full", net_with(2)}, {"segments", net_with(1)}}, {})}};
    std::set<int> samples = floor_samples(runs, report_crossings(runs));
    EXPECT_EQ(samples, (std::set<int>{1, 2, 3, 5}));
    EXPECT_THROW(floor_samples({}, report_crossings(runs)), std::invalid_argument);
    EXPECT_THROW(sample_number("floor_s1"), std::invalid_argument);
}

TEST(CrossingReport, OneFlatCrossingAmongSteepOnesIsReportedWhole)
{
    // sample 3's 50% crossing lies just under a fifth of the mean slope, sample 2's just above
    std::vector<std::pair<std::string, RunResult>> runs;
    std::vector<double> shares = {1.0, 0.201, 0.199, 1.0};
    for (size_t k = 0; k < shares.size(); ++k)
        runs.push_back({"s" + std::to_string(k + 1), run_of({{"full", net_with(1, shares[k])}, {"segments", net_with(1, shares[k])}}, {})});
    CrossingReport report = report_crossings(runs);
    EXPECT_EQ(report.crossings.size(), 4u * 2u * 3u);
    EXPECT_EQ(report.flat_count, 2);
    EXPECT_EQ(report.flattest.run, "s3");
    EXPECT_EQ(report.flattest.percent, 50);
    EXPECT_NEAR(report.flattest.share, 0.199, 1e-9);
    int flagged = 0;
    for (const Crossing& crossing : report.crossings) {
        if (crossing.flat) {
            EXPECT_EQ(crossing.run, "s3");
            ++flagged;
        }
        if (crossing.run == "s2") {
            EXPECT_FALSE(crossing.flat);
        }
    }
    EXPECT_EQ(flagged, 2);
}

TEST(CrossingReport, FlattestInEitherOrder)
{
    auto run_with = [](const std::string& tag, double share) { return std::make_pair(tag, run_of({{"full", net_with(1, share)}}, {})); };
    CrossingReport forward = report_crossings({run_with("s1", 0.6), run_with("s2", 0.4)});
    CrossingReport backward = report_crossings({run_with("s1", 0.4), run_with("s2", 0.6)});
    EXPECT_EQ(forward.flattest.run, "s2");
    EXPECT_EQ(backward.flattest.run, "s1");
    EXPECT_EQ(forward.flat_count, 0);
    EXPECT_THROW(report_crossings({}), std::invalid_argument);
}

TEST(TransientDeck, LumpedRcMatchesClosedForm)
{
    // one section with 1 kohm and 1 pF behind 1 mohm, driven by a 1 ns ramp, through the bench's own deck
    // template, ngspice and measure code
    Line line = parse_line_text(".line lumped near=a far=b\n.segment s1 sections=1 r=1k c=1p r_sigma=0 c_sigma=0\n.end\n",
                                "lumped.line");
    AffineSystem system = build_system(line);
    KrylovBasis basis = block_arnoldi(system, Parameters::mean_of(line), {1e9}, 2);
    ReducedModel model = reduce_split(system, basis);
    TransientValues values = transient_values(line, 1e-3, 0.0, 1e-9);

    std::string folder = testing::TempDir() + "/lumped_rc";
    ASSERT_EQ(std::system(("mkdir -p " + folder).c_str()), 0);
    write_file(folder + "/full.sp", write_full_ladder(line));
    write_file(folder + "/reduced.sp", write_reduced_model(line, model, "test"));
    std::vector<TransientNet> nets = {{"full", "full.sp", full_subcircuit_name(line)},
                                      {"spmor", "reduced.sp", reduced_subcircuit_name(line)}};
    std::string runs = transient_run(line, Parameters::mean_of(line), "s1", nets, values, values.step);
    std::string deck_template = read_file(std::string(ELSPREAD_SOURCE_DIR) + "/decks/transient.sp");
    write_file(folder + "/transient.sp", fill_transient_deck(deck_template, line, values, nets, runs));
    ASSERT_EQ(std::system(("cd " + folder + " && stdbuf -oL ngspice -b transient.sp > transient.log 2>&1").c_str()), 0);

    LogSummary log = read_log(folder + "/transient.log");
    EXPECT_EQ(log.dc_messages, 0);
    double expected = ramp_rc_delay(1e-9 * (1.0 + 1e-6), 1e-9);
    RunResult run = read_run_folder(folder, log, "s1", {"full", "spmor"}, 1e-9);
    EXPECT_NEAR(run.nets.at("full").delay, expected, 0.01 * expected);
    EXPECT_NEAR(run.nets.at("spmor").delay, expected, 0.01 * expected);

    // both crossings come after the ramp has ended, where the far end rises at (1 - v) / tau
    double mean_slope = 0.6 / run.nets.at("full").slew;
    EXPECT_NEAR(run.nets.at("full").shares[1] * mean_slope, 0.5e9, 0.005e9);
    EXPECT_NEAR(run.nets.at("full").shares[2] * mean_slope, 0.2e9, 0.002e9);

    // the run goes on to ten edges past the later first crossing, and the rise crosses 50% once
    Table waves = read_table(folder + "/s1.txt");
    EXPECT_GE(waves.rows.back().front(), 1.5e-9 + expected + 10e-9);
    EXPECT_EQ(run.nets.at("full").crossings, 1);
    EXPECT_LT(run.differences.at("spmor"), 1e-6);
}

TEST(TransientRun, SavesItsVectorsAfterTheReset)
{
    // a reset drops the saved vectors, and without a save after it ngspice keeps every node of every net
    Line line = parse_line_text(".line lumped near=a far=b\n.segment s1 sections=1 r=1k c=1p\n.end\n", "lumped.line");
    TransientValues values = transient_values(line, 50.0, 0.0, 1e-9);
    std::vector<TransientNet> nets = {{"full", "full.sp", "lumped_full"}, {"spmor", "reduced.sp", "lumped_reduced"}};
    std::string run = transient_run(line, Parameters::mean_of(line), "s2", nets, values, values.step);
    size_t reset = run.find("reset\n");
    size_t save = run.find("save v(full_source) v(full_far) v(spmor_source) v(spmor_far) v(latest)\n");
    ASSERT_NE(reset, std::string::npos);
    ASSERT_NE(save, std::string::npos);
    EXPECT_LT(reset, save);
    EXPECT_LT(save, run.find("tran "));
    EXPECT_NE(run.find("wrdata s2.txt v(full_source) v(full_far) v(spmor_far)\n"), std::string::npos);
}

TEST(TransientDeck, MissingOrUnknownMarkerFails)
{
    Line line = parse_line_text(".line lumped near=a far=b\n.segment s1 sections=1 r=1k c=1p\n.end\n", "lumped.line");
    TransientValues values = transient_values(line, 50.0, 0.0, 1e-9);
    std::vector<TransientNet> nets = {{"full", "full.sp", "lumped_full"}};
    std::string complete = "@LINE@ @INCLUDES@ @PARAMETERS@ @NETS@ @LATEST@ @RUNS@\n";
    EXPECT_NO_THROW(fill_transient_deck(complete, line, values, nets, "tran 1p 1n\n"));
    EXPECT_THROW(fill_transient_deck("@LINE@ @INCLUDES@ @PARAMETERS@ @NETS@ @RUNS@\n", line, values, nets, ""),
                 std::runtime_error);
    EXPECT_THROW(fill_transient_deck(complete + "@OTHER@\n", line, values, nets, ""), std::runtime_error);
    EXPECT_THROW(fill_transient_deck(complete, line, values, {}, ""), std::invalid_argument);
}
