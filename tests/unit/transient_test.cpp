#include "elspread/spice/transient.hpp"
#include "elspread/spice/writer.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

using namespace elspread;

namespace {

// one run's measures for the named nets, with a 60 ps slew whose mean 20% to 80% slope is 1e10 V/s, and
// every crossing at that slope unless the 50% one is given another share of it
std::string run_log(const std::string& tag, const std::vector<std::pair<std::string, double>>& delays, double share50 = 1.0)
{
    std::ostringstream text;
    for (const auto& net : delays) {
        std::string name = tag + "_" + net.first + "_";
        text << name << "delay = " << net.second << " targ= 1e-9 trig= 1e-10\n";
        text << name << "slew = 6e-11 targ= 1e-9 trig= 1e-10\n";
        text << name << "slope20 = 1e+10 at= 1.01e-10\n";
        text << name << "slope50 = " << share50 * 1e10 << " at= 1.1e-10\n";
        text << name << "slope80 = 1.2e+10 at= 1.21e-10\n";
    }
    text << tag << "_points = 1.2e+03\n";
    return text.str();
}

const std::vector<std::string> three_nets = {"full", "spmor", "segments"};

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

TEST(TransientLog, ReadsEveryNet)
{
    LogSummary log = parse_log(run_log("s1", {{"full", 4.5e-11}, {"spmor", 4.6e-11}, {"segments", 4.55e-11}}), "run.log");
    RunResult run = read_run(log, "s1", three_nets);
    EXPECT_DOUBLE_EQ(run.nets.at("full").delay, 4.5e-11);
    EXPECT_DOUBLE_EQ(run.nets.at("spmor").delay, 4.6e-11);
    EXPECT_DOUBLE_EQ(run.nets.at("segments").delay, 4.55e-11);
    EXPECT_DOUBLE_EQ(run.points, 1200.0);
    EXPECT_NEAR(run.nets.at("full").shares[1], 1.0, 1e-9);
}

TEST(TransientLog, MissingMeasureFails)
{
    std::string text = run_log("s1", {{"full", 4.5e-11}, {"spmor", 4.6e-11}, {"segments", 4.55e-11}});
    size_t at = text.find("s1_segments_slew");
    text.erase(at, text.find('\n', at) - at + 1);
    LogSummary log = parse_log(text, "missing.log");
    EXPECT_THROW(read_run(log, "s1", three_nets), std::runtime_error);
    EXPECT_NO_THROW(read_run(log, "s1", {"full", "spmor"}));
    EXPECT_THROW(read_run(log, "s2", {"full", "spmor"}), std::runtime_error);
}

TEST(TransientLog, GarbledLogFails)
{
    std::string text = run_log("s1", {{"full", 4.5e-11}, {"spmor", 4.6e-11}}) + "Warning: timestep too small\n";
    EXPECT_THROW(parse_log(text, "garbled.log"), std::runtime_error);
    EXPECT_THROW(read_log(testing::TempDir() + "/no_such_transient.log"), std::runtime_error);
}

TEST(CrossingReport, OneFlatCrossingAmongSteepOnesIsReportedWhole)
{
    // sample 3's 50% crossing lies just under a fifth of the mean slope, sample 2's just above
    std::vector<std::pair<std::string, RunResult>> runs;
    std::vector<double> shares = {1.0, 0.201, 0.199, 1.0};
    for (size_t k = 0; k < shares.size(); ++k) {
        std::string tag = "s" + std::to_string(k + 1);
        std::vector<std::pair<std::string, double>> nets = {{"full", 4.5e-11}, {"segments", 4.5e-11}};
        LogSummary log = parse_log(run_log(tag, nets, shares[k]), tag + ".log");
        runs.push_back({tag, read_run(log, tag, {"full", "segments"})});
    }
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
    auto run_with = [](const std::string& tag, double share) {
        return std::make_pair(tag, read_run(parse_log(run_log(tag, {{"full", 1e-10}}, share), tag + ".log"), tag, {"full"}));
    };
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
    ASSERT_EQ(std::system(("cd " + folder + " && ngspice -b transient.sp > transient.log 2>&1").c_str()), 0);

    LogSummary log = read_log(folder + "/transient.log");
    EXPECT_EQ(log.dc_messages, 0);
    double expected = ramp_rc_delay(1e-9 * (1.0 + 1e-6), 1e-9);
    RunResult run = read_run(log, "s1", {"full", "spmor"});
    EXPECT_NEAR(run.nets.at("full").delay, expected, 0.01 * expected);
    EXPECT_NEAR(run.nets.at("spmor").delay, expected, 0.01 * expected);

    // both crossings come after the ramp has ended, where the far end rises at (1 - v) / tau
    double mean_slope = 0.6 / run.nets.at("full").slew;
    EXPECT_NEAR(run.nets.at("full").shares[1] * mean_slope, 0.5e9, 0.005e9);
    EXPECT_NEAR(run.nets.at("full").shares[2] * mean_slope, 0.2e9, 0.002e9);
}

TEST(TransientDeck, MissingOrUnknownMarkerFails)
{
    Line line = parse_line_text(".line lumped near=a far=b\n.segment s1 sections=1 r=1k c=1p\n.end\n", "lumped.line");
    TransientValues values = transient_values(line, 50.0, 0.0, 1e-9);
    std::vector<TransientNet> nets = {{"full", "full.sp", "lumped_full"}};
    std::string complete = "@LINE@ @INCLUDES@ @PARAMETERS@ @NETS@ @LATEST@ @SAVED@ @RUNS@\n";
    EXPECT_NO_THROW(fill_transient_deck(complete, line, values, nets, "tran 1p 1n\n"));
    EXPECT_THROW(fill_transient_deck("@LINE@ @INCLUDES@ @PARAMETERS@ @NETS@ @SAVED@ @RUNS@\n", line, values, nets, ""),
                 std::runtime_error);
    EXPECT_THROW(fill_transient_deck(complete + "@OTHER@\n", line, values, nets, ""), std::runtime_error);
    EXPECT_THROW(fill_transient_deck(complete, line, values, {}, ""), std::invalid_argument);
}
