#include "elspread/spice/pad_path.hpp"
#include "elspread/timing/liberty.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <sstream>

using namespace elspread;

namespace {

const std::string kit_header = std::string(ELSPREAD_SOURCE_DIR) + "/tests/fixtures/gpiov2_tt_header_and_arc.lib";

PadPorts small_ports()
{
    PadPorts ports;
    ports.cell = "pad_cell";
    ports.ports = {{"VCCHIB", "supply", ""}, {"VDDIO", "supply", ""}, {"VSSD", "supply", ""},
                   {"SLOW", "tie", "VSSD"},  {"OUT", "pin", "VCCHIB"},  {"OE_N", "pin", "VCCHIB"},
                   {"PAD", "pin", "VDDIO"},  {"IN", "open", ""}};
    return ports;
}

const std::vector<std::string> small_order = {"IN", "OE_N", "OUT", "PAD", "SLOW", "VCCHIB", "VDDIO", "VSSD"};

PadCorner small_corner()
{
    PadCorner corner;
    corner.name = "tt_corner";
    corner.models = "models.lib";
    corner.section = "tt";
    corner.supplies = {{"VCCHIB", 1.8}, {"VDDIO", 3.3}, {"VSSD", 0.0}};
    return corner;
}

Line two_segment_line()
{
    return parse_line_text(".line board near=pad far=load\n"
                           ".segment package sections=2 r=20m c=0.1p l=0.4n r_sigma=2m c_sigma=10f l_sigma=40p\n"
                           ".segment trace sections=3 r=15m c=0.33p l=0.85n r_sigma=1.5m c_sigma=33f l_sigma=85p\n"
                           ".end\n",
                           "board.line");
}

const std::vector<TransientNet> two_nets = {{"full", "../full.sp", "board_full"}, {"spmor", "../spmor.sp", "board_reduced"}};

const std::string small_template = "* @CELL@ into @LINE@ at @CORNER@\n.lib \"@MODELS@\" @SECTION@\n.include \"@NETLIST@\"\n"
                                   "@INCLUDES@.temp @TEMPERATURE@\n@PARAMETERS@@SUPPLIES@"
                                   "Vout out 0 pwl(0 0 1n 0 1.1n @OUT_HIGH@)\n@NETS@\nBlatest latest 0 V = @LATEST@\n"
                                   ".control\n@RUNS@\n.endc\n.end\n";

std::string fill(const std::string& deck_template, const std::string& runs = "")
{
    return fill_pad_path_deck(deck_template, two_segment_line(), two_nets, small_ports(), small_corner(), "/kit/pad.spice",
                              small_order, PadPathValues(), Parameters::mean_of(two_segment_line()), runs);
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// one net's four measures and the levels its edges reached, as ngspice prints them
std::string net_lines(int index, const std::string& net, double rise_delay, double fall_delay, double rise_reached = 3.2,
                      double fall_reached = 0.1)
{
    std::ostringstream text;
    std::string name = "s" + std::to_string(index) + "_" + net + "_";
    text << name << "rise_delay          =  " << rise_delay << " targ=  4e-09 trig=  6e-10\n";
    text << name << "rise_transition     =  9.2e-10 targ=  4.4e-09 trig=  3.4e-09\n";
    text << name << "rise_reached        =  " << rise_reached << " at=  5e-09\n";
    text << name << "fall_delay          =  " << fall_delay << " targ=  4e-09 trig=  6e-10\n";
    text << name << "fall_transition     =  1.02e-09 targ=  4.4e-09 trig=  3.4e-09\n";
    text << name << "fall_reached        =  " << fall_reached << " at=  5e-09\n";
    return text.str();
}

PathSample sample_with(double full_delay, double reduced_delay)
{
    PathSample sample;
    sample["full"].rise = {full_delay, 1e-9};
    sample["full"].fall = {full_delay, 1e-9};
    sample["spmor"].rise = {reduced_delay, 1e-9};
    sample["spmor"].fall = {full_delay, 1e-9};
    return sample;
}

void expect_corner_refused(const std::string& text, const std::string& message)
{
    try {
        pad_corner_of(read_header(parse_liberty_text(text, "kit.lib")), "models.lib", "tt");
        FAIL() << "accepted a corner that should fail with " << message;
    } catch (const InputError& error) {
        EXPECT_TRUE(contains(error.what(), message)) << error.what();
    }
}

// the kit's header and arc, with one piece of text replaced
std::string header_with(const std::string& from, const std::string& to)
{
    std::ifstream input(kit_header);
    std::stringstream buffer;
    buffer << input.rdbuf();
    std::string text = buffer.str();
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no " + from + " in the header");
    return text.replace(at, from.size(), to);
}


}

TEST(PadCorner, ReadsTheKitHeader)
{
    PadCorner corner = read_pad_corner(kit_header, "models.lib", "tt");
    EXPECT_EQ(corner.name, "sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30");
    EXPECT_DOUBLE_EQ(corner.temperature, 25.0);
    EXPECT_DOUBLE_EQ(corner.supplies.at("VDDIO"), 3.3);
    EXPECT_DOUBLE_EQ(corner.supplies.at("VCCHIB"), 1.8);
    EXPECT_DOUBLE_EQ(corner.supplies.at("VSSIO"), 0.0);
    EXPECT_DOUBLE_EQ(corner.input_threshold, 0.5);
    EXPECT_DOUBLE_EQ(corner.output_threshold, 0.5);
    EXPECT_DOUBLE_EQ(corner.slew_lower, 0.2);
    EXPECT_DOUBLE_EQ(corner.slew_upper, 0.8);
}

TEST(PadCorner, RefusesDisagreeingAndOutlyingThresholds)
{
    expect_corner_refused(header_with("slew_lower_threshold_pct_fall : 20.000000", "slew_lower_threshold_pct_fall : 20.000001"),
                          "kit.lib:0: slew_lower_threshold_pct_fall and _pct_rise differ");
    expect_corner_refused(header_with("\tslew_upper_threshold_pct_rise : 80.000000;\n", ""), "slew_upper_threshold_pct_rise");
}

TEST(PadCorner, RefusesThresholdsPastTheirLimits)
{
    auto both = [](const std::string& name, const std::string& from, const std::string& to) {
        std::string text = header_with(name + "_pct_rise : " + from, name + "_pct_rise : " + to);
        std::string fall = name + "_pct_fall : " + from;
        return text.replace(text.find(fall), fall.size(), name + "_pct_fall : " + to);
    };
    expect_corner_refused(both("slew_upper_threshold", "80.000000", "20.000000"),
                          "kit.lib:0: the upper slew threshold is not above the lower one");
    EXPECT_NEAR(pad_corner_of(read_header(parse_liberty_text(both("slew_upper_threshold", "80.000000", "20.000001"), "kit.lib")),
                              "models.lib", "tt").slew_upper,
                0.20000001, 1e-12);
    expect_corner_refused(both("input_threshold", "50.000000", "100.000000"),
                          "kit.lib:0: input_threshold_pct_rise lies outside 0 to 100");
    EXPECT_NEAR(pad_corner_of(read_header(parse_liberty_text(both("input_threshold", "50.000000", "99.999999"), "kit.lib")),
                              "models.lib", "tt").input_threshold,
                0.99999999, 1e-12);
}

TEST(PadCorner, RefusesAMissingKit)
{
    try {
        read_pad_corner("nokit.lib", "models.lib", "tt");
        FAIL() << "read a kit that does not exist";
    } catch (const InputError& error) {
        EXPECT_TRUE(contains(error.what(), "nokit.lib:0: cannot open")) << error.what();
    }
}

TEST(PadPathDeck, GivesEachPadItsOwnPadAndOpenNodes)
{
    std::string text = fill(small_template);
    EXPECT_TRUE(contains(text, "Xpad_full full_in oe_n out full_pad slow vcchib vddio vssd\n+ pad_cell\n"));
    EXPECT_TRUE(contains(text, "Xpad_spmor spmor_in oe_n out spmor_pad slow vcchib vddio vssd\n+ pad_cell\n"));
    EXPECT_TRUE(contains(text, "Xfull full_pad full_far board_full r1={p_r1} r2={p_r2}"));
    EXPECT_TRUE(contains(text, "Xspmor spmor_pad spmor_far board_reduced r1={p_r1}"));
    EXPECT_TRUE(contains(text, "Cfull_load full_far 0 4.9999999999999997e-12\n"));
    EXPECT_TRUE(contains(text, "Cspmor_load spmor_far 0 4.9999999999999997e-12\n"));
    EXPECT_TRUE(contains(text, ".include ../full.sp\n.include ../spmor.sp\n"));
    EXPECT_TRUE(contains(text, ".param p_l2=8.5000000000000006e-10\n"));
    EXPECT_TRUE(contains(text, "Vslow slow 0 0\n"));
    EXPECT_TRUE(contains(text, "pwl(0 0 1n 0 1.1n 1.8)"));
    EXPECT_TRUE(contains(text, "V = v(out) > 0.90000000000000002 ? min(v(full_far), v(spmor_far)) : max(v(full_far), v(spmor_far))"));
    EXPECT_EQ(text.find('@'), std::string::npos);
}

TEST(PadPathDeck, RefusesAMissingOrUnknownMarker)
{
    std::string without_nets = small_template;
    without_nets.replace(without_nets.find("@NETS@"), 6, "");
    EXPECT_THROW(fill(without_nets), std::runtime_error);
    EXPECT_THROW(fill(small_template + "@COLOUR@\n"), std::runtime_error);
    EXPECT_TRUE(contains(fill(small_template, "alter @vout[pwl] = [ 0 0 ]\n"), "alter @vout[pwl]"));
}

TEST(PadPathDeck, SampleRunsBothEdgesAtTheKitThresholds)
{
    Line line = two_segment_line();
    Parameters sample = Parameters::mean_of(line);
    sample.r[1] = 0.016;
    std::string text = pad_path_sample(line, sample, 3, two_nets, small_ports(), small_corner(), PadPathValues(), false);
    EXPECT_TRUE(contains(text, "alterparam p_r2 = 0.016\n"));
    EXPECT_TRUE(contains(text, "alterparam p_l1 = 4.0000000000000007e-10\nalterparam p_l2 = 8.5000000000000006e-10\nreset\n"
                               "rusage totalcputime\n"));
    EXPECT_TRUE(contains(text, "alter @vout[pwl] = [ 0 0 5.0000000000000003e-10 0 6.6666666666666664e-10 1.8 ]\n"
                               "delete all\nsave v(out) v(full_far) v(spmor_far) v(latest)\n"
                               "stop when v(latest) > 3.1349999999999998\n"));
    EXPECT_TRUE(contains(text, "alter @vout[pwl] = [ 0 1.8 5.0000000000000003e-10 1.8 6.6666666666666664e-10 0 ]\n"));
    EXPECT_TRUE(contains(text, "stop when v(latest) < 0.16500000000000001\ntran 5.0000000000000002e-11 1.9999999999999999e-07\n"
                               "rusage totalcputime\n"));
    EXPECT_TRUE(contains(text, "meas tran s3_spmor_rise_delay trig v(out) val=0.90000000000000002 rise=1 targ v(spmor_far) "
                               "val=1.6499999999999999 rise=1\n"));
    EXPECT_TRUE(contains(text, "meas tran s3_full_fall_transition trig v(full_far) val=2.6400000000000001 fall=1 targ v(full_far) "
                               "val=0.66000000000000003 fall=1\n"));
    EXPECT_TRUE(contains(text, "meas tran s3_full_fall_reached min v(full_far)\n"));
    EXPECT_TRUE(contains(text, "meas tran s3_spmor_rise_reached max v(spmor_far)\n"));
    sample.c.pop_back();
    EXPECT_THROW(pad_path_sample(line, sample, 3, two_nets, small_ports(), small_corner(), PadPathValues(), false),
                 std::invalid_argument);
}

TEST(PadPathDeck, FirstSampleOfAWorkerIsTheDecksOwnParameters)
{
    Line line = two_segment_line();
    Parameters sample = Parameters::mean_of(line);
    sample.r[1] = 0.016;
    std::string runs = pad_path_sample(line, sample, 1, two_nets, small_ports(), small_corner(), PadPathValues(), true);
    EXPECT_FALSE(contains(runs, "alterparam"));
    EXPECT_FALSE(contains(runs, "reset"));
    std::string deck = fill_pad_path_deck(small_template, line, two_nets, small_ports(), small_corner(), "/kit/pad.spice",
                                          small_order, PadPathValues(), sample, runs);
    EXPECT_TRUE(contains(deck, ".param p_r2=0.016\n")) << deck;
}

TEST(PadPathMeasures, ReadsBothNets)
{
    LogSummary log = parse_log(net_lines(2, "full", 2.85e-9, 2.9e-9) + net_lines(2, "spmor", 2.86e-9, 2.91e-9), "deck.log");
    PathSample sample = read_pad_path_sample(log, 2, {"full", "spmor"}, 3.3);
    EXPECT_DOUBLE_EQ(sample.at("full").rise.delay, 2.85e-9);
    EXPECT_DOUBLE_EQ(sample.at("spmor").fall.delay, 2.91e-9);
    EXPECT_DOUBLE_EQ(sample.at("full").rise.transition, 9.2e-10);
    EXPECT_DOUBLE_EQ(sample.at("spmor").fall.transition, 1.02e-9);
}

TEST(PadPathMeasures, RefusesAFarEndThatNeverCrossesHalfway)
{
    std::string text = net_lines(1, "full", 2.85e-9, 2.9e-9) +
                       "\nError: measure  s1_spmor_rise_delay  trig(TARG) : out of interval\n"
                       " meas tran s1_spmor_rise_delay trig v(out) val=0.9 rise=1 targ v(spmor_far) val=1.65 rise=1 failed!\n";
    try {
        parse_log(text, "worker0/deck.log");
        FAIL() << "read a failed measure";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "worker0/deck.log:8: ngspice reports: Error: measure")) << error.what();
    }
    std::string without = net_lines(1, "full", 2.85e-9, 2.9e-9) + net_lines(1, "spmor", 2.86e-9, 2.91e-9, 1.2);
    without.erase(without.find("s1_spmor_rise_delay"), without.find("s1_spmor_rise_transition") - without.find("s1_spmor_rise_delay"));
    EXPECT_THROW(read_pad_path_sample(parse_log(without, "deck.log"), 1, {"full", "spmor"}, 3.3), std::runtime_error);
}

TEST(PadPathMeasures, RefusesAnEdgeJustShortOfItsRail)
{
    auto read = [](double rise_reached, double fall_reached) {
        LogSummary log = parse_log(net_lines(1, "full", 2.85e-9, 2.9e-9) +
                                       net_lines(1, "spmor", 2.86e-9, 2.91e-9, rise_reached, fall_reached),
                                   "deck.log");
        return read_pad_path_sample(log, 1, {"full", "spmor"}, 3.3);
    };
    EXPECT_NO_THROW(read(3.135, 0.165));
    EXPECT_THROW(read(3.1349, 0.1), std::runtime_error);
    EXPECT_THROW(read(3.2, 0.1651), std::runtime_error);
}

TEST(PadPathMeasures, RefusesAMissingOrNonPositiveMeasure)
{
    LogSummary log = parse_log(net_lines(1, "full", 2.85e-9, 2.9e-9), "deck.log");
    EXPECT_THROW(read_pad_path_sample(log, 1, {"full", "spmor"}, 3.3), std::runtime_error);
    EXPECT_THROW(read_pad_path_sample(log, 2, {"full"}, 3.3), std::runtime_error);
    LogSummary negative = parse_log(net_lines(1, "full", 2.85e-9, -1e-12), "deck.log");
    EXPECT_THROW(read_pad_path_sample(negative, 1, {"full"}, 3.3), std::runtime_error);
}

TEST(PadPathMeasures, RefusesAGarbledLog)
{
    std::string text = net_lines(1, "full", 2.85e-9, 2.9e-9);
    text.insert(text.find("s1_full_fall_delay"), "s1_full_rise_de\x01lay garbled\n");
    try {
        parse_log(text, "worker1/deck.log");
        FAIL() << "read a garbled log";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "worker1/deck.log:4: unparsed ngspice line")) << error.what();
    }
    EXPECT_THROW(parse_log("s1_full_rise_delay = 2.8e-9x targ= 1\n", "deck.log"), std::runtime_error);
}

TEST(PadPathFigures, UnequalErrorsInEitherOrderGiveOneWorst)
{
    // 30 ps over 3 ns is a ratio of 0.2, and 90 ps one of 0.6
    std::pair<int, PathSample> small = {1, sample_with(3e-9, 3.03e-9)};
    std::pair<int, PathSample> large = {2, sample_with(3e-9, 2.91e-9)};
    PathFigures forward = path_figures({small, large}, "spmor");
    PathFigures backward = path_figures({large, small}, "spmor");
    for (const PathFigures& figures : {forward, backward}) {
        EXPECT_NEAR(figures.delay_ratio.value(), 0.6, 1e-9);
        EXPECT_EQ(figures.delay_ratio.where(), "s2.rise");
        EXPECT_NEAR(figures.rise_delay_ps.value(), 90.0, 1e-6);
        EXPECT_EQ(figures.fall_delay_ps.value(), 0.0);
        EXPECT_EQ(figures.slew_ratio.value(), 0.0);
        EXPECT_DOUBLE_EQ(figures.full_rise_delay_mean, 3e-9);
    }
}

TEST(PadPathFigures, JudgesSmallDelaysAgainstTheFloor)
{
    // below 40 ps the 2 ps floor rules, so 2.1 ps off a 20 ps delay is just past a ratio of 1
    PathFigures figures = path_figures({{1, sample_with(20e-12, 22.1e-12)}}, "spmor");
    EXPECT_NEAR(figures.delay_ratio.value(), 1.05, 1e-9);
    EXPECT_GT(figures.delay_ratio.value(), 1.0);
    EXPECT_THROW(path_figures({{1, sample_with(20e-12, 22e-12)}}, "segments"), std::invalid_argument);
    EXPECT_THROW(path_figures({}, "spmor"), std::invalid_argument);
}

TEST(PadPathTimes, SplitsLoadingFromSimulating)
{
    SessionTimes times = session_times({20.0, 41.0, 101.0, 171.0, 190.0, 250.0, 300.0}, 2, "deck.log");
    EXPECT_DOUBLE_EQ(times.load, 20.0 + 21.0 + 19.0);
    EXPECT_DOUBLE_EQ(times.simulate, 60.0 + 70.0 + 60.0 + 50.0);
    EXPECT_THROW(session_times({20.0, 41.0, 101.0}, 1, "deck.log"), std::runtime_error);
    EXPECT_THROW(session_times({20.0, 41.0, 101.0, 171.0, 190.0}, 1, "deck.log"), std::runtime_error);
    EXPECT_THROW(session_times({20.0, 41.0, 40.9, 171.0}, 1, "deck.log"), std::runtime_error);
}

TEST(PadPathTimes, LogKeepsTheRusageTimesInOrder)
{
    LogSummary log = parse_log("Total elapsed time (seconds) = 18.250 \nReset re-loads circuit pad\n"
                               "Total elapsed time (seconds) = 36.5 \n",
                               "deck.log");
    ASSERT_EQ(log.elapsed.size(), 2u);
    EXPECT_DOUBLE_EQ(log.elapsed[0], 18.25);
    EXPECT_DOUBLE_EQ(log.elapsed[1], 36.5);
    EXPECT_TRUE(log.measures.empty());
}
