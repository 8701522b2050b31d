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

namespace {

PadPorts core_ports()
{
    PadPorts ports = small_ports();
    ports.ports.push_back({"VCCD", "supply", ""});
    return ports;
}

const std::vector<std::string> core_order = {"IN", "OE_N", "OUT", "PAD", "SLOW", "VCCD", "VCCHIB", "VDDIO", "VSSD"};

PadCorner core_corner()
{
    PadCorner corner = small_corner();
    corner.supplies["VCCD"] = 1.8;
    return corner;
}

Line route_line()
{
    return parse_line_text(".line route near=drv far=rcv\n"
                           ".segment s1 sections=2 r=12 c=0.4f r_sigma=0.6 c_sigma=0.02f\n"
                           ".segment s2 sections=3 r=25 c=0.9f r_sigma=1.2 c_sigma=0.04f\n"
                           ".end\n",
                           "route.line");
}

const CoreCell buffer = {"core_buffer", "/kit/hd.spice", {"A", "VGND", "VNB", "VPB", "VPWR", "X"}};

const std::vector<BoardCoreNet> core_nets = {
    {"full", {"full", "../full.sp", "board_full"}, {"full", "../route_full.sp", "route_full"}},
    {"spmor", {"spmor", "../spmor.sp", "board_reduced"}, {"full", "../route_full.sp", "route_full"}}};

const std::string core_template = "* @LINE@ @CELL@ @ROUTE@ @CORE_CELL@ at @CORNER@\n.lib \"@MODELS@\" @SECTION@\n"
                                  ".include \"@NETLIST@\"\n.include \"@CORE@\"\n@INCLUDES@.temp @TEMPERATURE@\n"
                                  "@PARAMETERS@@SUPPLIES@Voe_n oe_n 0 @OE_N_HIGH@\nVout out 0 0\n@NETS@\n"
                                  "Blatest latest 0 V = @LATEST@\n.control\n@RUNS@\n.endc\n.end\n";

std::string fill_core(const PadPorts& ports, const CoreCell& cell = buffer, const std::string& runs = "")
{
    return fill_board_core_deck(core_template, two_segment_line(), route_line(), core_nets, ports, core_corner(),
                                "/kit/pad.spice", core_order, cell, BoardCoreValues(),
                                Parameters::mean_of(two_segment_line()), Parameters::mean_of(route_line()), runs);
}

PathFigures figures_with(double full_delay, double reduced_delay)
{
    return path_figures({{1, sample_with(full_delay, reduced_delay)}}, "spmor");
}

}

TEST(BoardCoreDeck, GivesEachCopyItsSourceLinePadRouteAndCell)
{
    std::string text = fill_core(core_ports());
    EXPECT_TRUE(contains(text, "\nVfull_source full_source 0 pwl(0 0 5.0000000000000003e-10 0 1.0000000000000001e-09 3.2999999999999998)\n"
                               "Rfull_source full_source full_far 50\n"
                               "Xfull_board full_pad full_far board_full r1={p_r1} r2={p_r2} c1={p_c1} c2={p_c2} l1={p_l1} l2={p_l2}\n"
                               "Xpad_full full_in oe_n out full_pad slow vccd vcchib vddio vssd\n+ pad_cell\n"
                               "Xfull_route full_in full_a route_full r1={route_r1} r2={route_r2} c1={route_c1} c2={route_c2}\n"
                               "Xfull_core full_a vssd vssd vccd vccd full_x core_buffer\n"
                               "Cfull_load full_x 0 1e-14\n"))
        << text;
    EXPECT_TRUE(contains(text, "Xspmor_board spmor_pad spmor_far board_reduced r1={p_r1}"));
    EXPECT_TRUE(contains(text, "Xspmor_route spmor_in spmor_a route_full r1={route_r1}"));
    EXPECT_TRUE(contains(text, ".include \"/kit/hd.spice\"\n.include ../full.sp\n.include ../route_full.sp\n"
                               ".include ../spmor.sp\n.temp"));
    EXPECT_TRUE(contains(text, ".param p_l2=8.5000000000000006e-10\n.param route_r1=12\n"));
    EXPECT_TRUE(contains(text, ".param route_c2=9.0000000000000003e-16\n"));
    EXPECT_TRUE(contains(text, "* board pad_cell route core_buffer at tt_corner\n"));
    EXPECT_TRUE(contains(text, "Voe_n oe_n 0 1.8\n"));
    EXPECT_TRUE(contains(text, "Vvccd vccd 0 1.8\n"));
    EXPECT_TRUE(contains(text, "V = v(full_source) > 1.6499999999999999 ? min(v(full_x), v(spmor_x)) : max(v(full_x), v(spmor_x))"));
    EXPECT_EQ(text.find('@'), std::string::npos);
}

TEST(BoardCoreDeck, RefusesAPortListOrCoreCellItCannotWire)
{
    PadPorts tied = core_ports();
    for (PadPort& port : tied.ports)
        if (port.name == "IN") port = {"IN", "tie", "VSSD"};
    EXPECT_THROW(fill_core(tied), std::runtime_error);
    // the pads' own port lists make IN a pin, which a tagged pad also keeps on a node of its own
    PadPorts pin = core_ports();
    for (PadPort& port : pin.ports)
        if (port.name == "IN") port = {"IN", "pin", "VCCHIB"};
    EXPECT_TRUE(contains(fill_core(pin), "Xpad_full full_in oe_n out full_pad"));
    EXPECT_THROW(fill_core(small_ports()), std::runtime_error);
    CoreCell unknown = buffer;
    unknown.order.back() = "Y";
    EXPECT_THROW(fill_core(core_ports(), unknown), std::runtime_error);
    CoreCell without_output = buffer;
    without_output.order.pop_back();
    EXPECT_THROW(fill_core(core_ports(), without_output), std::runtime_error);
    EXPECT_EQ(core_instance(buffer, "spmor"), "Xspmor_core spmor_a vssd vssd vccd vccd spmor_x core_buffer\n");
}

TEST(BoardCoreDeck, SampleRampsBothSourcesAndMeasuresFromSourceToCoreOutput)
{
    Parameters board = Parameters::mean_of(two_segment_line());
    Parameters route = Parameters::mean_of(route_line());
    route.c[1] = 1e-15;
    std::string text = board_core_sample(two_segment_line(), route_line(), board, route, 2, core_nets, core_ports(),
                                         core_corner(), BoardCoreValues(), false);
    EXPECT_TRUE(contains(text, "alterparam p_l2 = 8.5000000000000006e-10\nalterparam route_r1 = 12\n"));
    EXPECT_TRUE(contains(text, "alterparam route_c2 = 1.0000000000000001e-15\nreset\nrusage totalcputime\n"));
    EXPECT_TRUE(contains(text, "alter @vfull_source[pwl] = [ 0 0 5.0000000000000003e-10 0 1.0000000000000001e-09 3.2999999999999998 ]\n"
                               "alter @vspmor_source[pwl] = [ 0 0 5.0000000000000003e-10 0 1.0000000000000001e-09 3.2999999999999998 ]\n"
                               "delete all\nsave v(full_source) v(spmor_source) v(full_x) v(spmor_x) v(latest)\n"
                               "stop when v(latest) > 1.71\n"));
    EXPECT_TRUE(contains(text, "stop when v(latest) < 0.090000000000000011\n"));
    EXPECT_TRUE(contains(text, "meas tran s2_full_rise_delay trig v(full_source) val=1.6499999999999999 rise=1 targ v(full_x) "
                               "val=0.90000000000000002 rise=1\n"));
    EXPECT_TRUE(contains(text, "meas tran s2_spmor_fall_transition trig v(spmor_x) val=1.4400000000000002 fall=1 targ v(spmor_x) "
                               "val=0.36000000000000004 fall=1\n"));
    EXPECT_TRUE(contains(text, "meas tran s2_spmor_fall_reached min v(spmor_x)\n"));
    std::string first = board_core_sample(two_segment_line(), route_line(), board, route, 1, core_nets, core_ports(),
                                          core_corner(), BoardCoreValues(), true);
    EXPECT_FALSE(contains(first, "alterparam"));
    EXPECT_FALSE(contains(first, "reset"));
    route.r.pop_back();
    EXPECT_THROW(board_core_sample(two_segment_line(), route_line(), board, route, 2, core_nets, core_ports(), core_corner(),
                                   BoardCoreValues(), false),
                 std::invalid_argument);
    EXPECT_THROW(fill_board_core_deck(core_template, two_segment_line(), route_line(), core_nets, core_ports(), core_corner(),
                                      "/kit/pad.spice", core_order, buffer, BoardCoreValues(), board, route, ""),
                 std::invalid_argument);
}

TEST(BoardCoreMeasures, RefusesAMissingMeasureAndAnOutputJustShortOfItsRail)
{
    auto log_with = [](double rise_reached, double fall_reached) {
        return parse_log(net_lines(1, "full", 2.1e-9, 2.2e-9, 1.8, 0.0) +
                             net_lines(1, "spmor", 2.1e-9, 2.2e-9, rise_reached, fall_reached),
                         "deck.log");
    };
    EXPECT_NO_THROW(read_pad_path_sample(log_with(1.71, 0.09), 1, {"full", "spmor"}, 1.8));
    EXPECT_THROW(read_pad_path_sample(log_with(1.7099, 0.0), 1, {"full", "spmor"}, 1.8), std::runtime_error);
    EXPECT_THROW(read_pad_path_sample(log_with(1.8, 0.0901), 1, {"full", "spmor"}, 1.8), std::runtime_error);
    std::string text = net_lines(1, "full", 2.1e-9, 2.2e-9, 1.8, 0.0) + net_lines(1, "spmor", 2.1e-9, 2.2e-9, 1.8, 0.0);
    text.erase(text.find("s1_spmor_fall_transition"), text.find("s1_spmor_fall_reached") - text.find("s1_spmor_fall_transition"));
    try {
        read_pad_path_sample(parse_log(text, "deck.log"), 1, {"full", "spmor"}, 1.8);
        FAIL() << "read a sample without its falling transition";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "s1_spmor_fall_transition")) << error.what();
    }
}

TEST(BoardCoreMeasures, RefusesAGarbledLog)
{
    std::string text = net_lines(1, "full", 2.1e-9, 2.2e-9, 1.8, 0.0);
    text.insert(text.find(" targ=", text.find("s1_full_fall_delay")), "ns");
    try {
        parse_log(text, "worker0/deck.log");
        FAIL() << "read a delay with a unit after it";
    } catch (const std::runtime_error& error) {
        EXPECT_TRUE(contains(error.what(), "worker0/deck.log:4: unparsed ngspice line")) << error.what();
    }
}

TEST(PathsWorst, UnequalPathsInEitherOrderGiveOneWorst)
{
    // 30 ps over 3 ns is a ratio of 0.2, and 45 ps over 1.5 ns one of 0.6
    std::pair<std::string, PathFigures> small = {"pad_board", figures_with(3e-9, 3.03e-9)};
    std::pair<std::string, PathFigures> large = {"board_core", figures_with(1.5e-9, 1.545e-9)};
    for (const PathsWorst& worst : {worst_over_paths({small, large}), worst_over_paths({large, small})}) {
        EXPECT_NEAR(worst.delay_ratio.value(), 0.6, 1e-9);
        EXPECT_EQ(worst.delay_ratio.where(), "board_core.s1.rise");
        EXPECT_EQ(worst.slew_ratio.value(), 0.0);
    }
    EXPECT_THROW(worst_over_paths({}), std::invalid_argument);
    EXPECT_THROW(worst_over_paths({small, small}), std::invalid_argument);
}
