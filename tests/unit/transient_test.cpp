#include "elspread/transient.hpp"
#include "elspread/writer.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

using namespace elspread;

namespace {

std::string run_log(const std::string& tag, double full_delay, double reduced_delay, double t49, double t51)
{
    std::ostringstream text;
    for (const char* net : {"full", "reduced"}) {
        std::string name = tag + "_" + net + "_";
        text << name << "delay = " << (std::string(net) == "full" ? full_delay : reduced_delay) << " targ= 1e-9 trig= 1e-10\n";
        text << name << "slew = 6e-11 targ= 1e-9 trig= 1e-10\n";
        text << name << "t19 = 1.00e-10\n" << name << "t21 = 1.02e-10\n";
        text << name << "t49 = " << t49 << "\n" << name << "t51 = " << t51 << "\n";
        text << name << "t79 = 1.20e-10\n" << name << "t81 = 1.22e-10\n";
    }
    text << tag << "_points = 1.2e+03\n";
    return text.str();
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

TEST(TransientLog, ReadsBothNets)
{
    LogSummary log = parse_log(run_log("s1_rise", 4.5e-11, 4.6e-11, 1.1e-10, 1.12e-10), "run.log");
    RunResult run = read_run(log, "s1_rise");
    EXPECT_DOUBLE_EQ(run.full.delay, 4.5e-11);
    EXPECT_DOUBLE_EQ(run.reduced.delay, 4.6e-11);
    EXPECT_DOUBLE_EQ(run.points, 1200.0);
    EXPECT_NEAR(run.full.slope_share, 1.0, 1e-9);
}

TEST(TransientLog, MissingMeasureFails)
{
    std::string text = run_log("s1_rise", 4.5e-11, 4.6e-11, 1.1e-10, 1.12e-10);
    text.erase(text.find("s1_rise_reduced_slew"), text.find('\n', text.find("s1_rise_reduced_slew")) - text.find("s1_rise_reduced_slew") + 1);
    LogSummary log = parse_log(text, "missing.log");
    EXPECT_THROW(read_run(log, "s1_rise"), std::runtime_error);
    EXPECT_THROW(read_run(log, "s2_rise"), std::runtime_error);
}

TEST(TransientLog, CrossingOnAFlatPartFailsJustPastTheShare)
{
    // the mean 20% to 80% slope is 0.6 over 60 ps; 0.02 over 10.1 ps is just under a fifth of it, over 9.9 ps just above
    LogSummary flat = parse_log(run_log("s1_fall", 4.5e-11, 4.5e-11, 1.1e-10, 1.1e-10 + 10.1e-12), "flat.log");
    EXPECT_THROW(read_run(flat, "s1_fall"), std::runtime_error);
    LogSummary steep = parse_log(run_log("s1_fall", 4.5e-11, 4.5e-11, 1.1e-10, 1.1e-10 + 9.9e-12), "steep.log");
    EXPECT_NO_THROW(read_run(steep, "s1_fall"));
}

TEST(TransientLog, GarbledLogFails)
{
    std::string text = run_log("s1_rise", 4.5e-11, 4.6e-11, 1.1e-10, 1.12e-10) + "Warning: timestep too small\n";
    EXPECT_THROW(parse_log(text, "garbled.log"), std::runtime_error);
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
    std::string runs = transient_run(line, Parameters::mean_of(line), "s1_rise", Edge::rise, values, values.step) +
                       transient_run(line, Parameters::mean_of(line), "s1_fall", Edge::fall, values, values.step);
    std::string deck_template = read_file(std::string(ELSPREAD_SOURCE_DIR) + "/decks/transient_pair.sp");
    write_file(folder + "/transient.sp", fill_transient_deck(deck_template, line, values, runs));
    ASSERT_EQ(std::system(("cd " + folder + " && ngspice -b transient.sp > transient.log 2>&1").c_str()), 0);

    LogSummary log = read_log(folder + "/transient.log");
    EXPECT_EQ(log.dc_messages, 0);
    double expected = ramp_rc_delay(1e-9 * (1.0 + 1e-6), 1e-9);
    for (const char* tag : {"s1_rise", "s1_fall"}) {
        RunResult run = read_run(log, tag);
        EXPECT_NEAR(run.full.delay, expected, 0.01 * expected) << tag;
        EXPECT_NEAR(run.reduced.delay, expected, 0.01 * expected) << tag;
    }
}
