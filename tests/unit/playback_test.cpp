#include "elspread/spice/playback.hpp"

#include <gtest/gtest.h>

#include <fstream>

using namespace elspread;

namespace {

std::string write_temporary(const std::string& name, const std::string& text)
{
    std::string path = testing::TempDir() + "/" + name;
    std::ofstream output(path);
    output << text;
    return path;
}

const char* clean_log =
    "\n"
    "Note: No compatibility mode selected!\n"
    "Circuit: * playback\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "Using SPARSE 1.3 as Direct Linear Solver\n"
    " Reference value :  4.71655e+05 Reference value :  5.1e+05\n"
    "No. of Data Rows : 11\n"
    "Reset re-loads circuit * playback\n"
    "v(far) = 9.999999999999765e-01\n"
    "fall50              =  2.825215e-11\n"
    "Note: Simulation executed from .control section \n";

Line bounded()
{
    return parse_line_text(".line b near=a far=z\n"
                           ".segment s1 sections=2 r=1 c=1p l=1n bound=10%\n"
                           ".segment s2 sections=2 r=2 c=2p l=2n r_bound=20% c_bound=5% l_bound=1%\n"
                           ".end\n",
                           "b.line");
}

}

TEST(Log, CleanLogGivesMeasuresAndNoMessages)
{
    LogSummary summary = parse_log(clean_log, "clean.log");
    EXPECT_EQ(summary.dc_messages, 0);
    EXPECT_DOUBLE_EQ(summary.measures.at("fall50"), 2.825215e-11);
    EXPECT_DOUBLE_EQ(summary.measures.at("v(far)"), 9.999999999999765e-01);
}

TEST(Log, DcMessagesAreCounted)
{
    std::string text = std::string(clean_log) +
                        "Warning: singular matrix:  check node xff.m99\n"
                        "Note: Starting dynamic gmin stepping\n"
                        "Warning: source stepping failed\n"
                        "Note: Transient op started\n";
    EXPECT_EQ(parse_log(text, "dc.log").dc_messages, 4);
}

TEST(Log, UnparsedLineFails)
{
    std::string text = std::string(clean_log) + "Warning: something new\n";
    try {
        parse_log(text, "garbled.log");
        ADD_FAILURE() << "a garbled log was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("garbled.log:12: unparsed ngspice line"), std::string::npos) << error.what();
    }
}

TEST(Log, KitResistorWarningsPass)
{
    std::string text = std::string(clean_log) +
                       "Warning: Model issue on line 1783 :\n"
                       "  .model rndiff_v5 r tc1=    1.405000000000000e-03     tc2=    4.233000000 ...\n"
                       "unrecognized parameter (tref) - ignored\n"
                       "Warning: Model issue on line 1787 :\n"
                       "  .model sky130_fd_pr__res_generic_m1 r tc1=    3.179000000000000e-03      ...\n"
                       "unrecognized parameter (tref) - ignored\n"
                       "Warning: sky130_fd_pr__diode_pw2nd_11v0: IKR too small - model effect disabled!\n";
    LogSummary summary = parse_log(text, "ovtv2.log");
    EXPECT_EQ(summary.dc_messages, 0);
    EXPECT_DOUBLE_EQ(summary.measures.at("fall50"), 2.825215e-11);
}

TEST(Log, ExtractedPadMessagesPass)
{
    std::string text = "Using KLU as Direct Linear Solver\n" + std::string(clean_log) +
                       "Warning: Model issue on line 1791 :\n"
                       "  .model sky130_fd_pr__res_generic_l1 r tc1=    1.0e-03      ...\n"
                       "unrecognized parameter (tref) - ignored\n"
                       "Note: Transient op started\n"
                       "Note: Transient op finished successfully\n";
    LogSummary summary = parse_log(text, "extracted.log");
    EXPECT_EQ(summary.dc_messages, 2);
    EXPECT_DOUBLE_EQ(summary.measures.at("fall50"), 2.825215e-11);
}

TEST(Log, OtherModelWarningsFail)
{
    std::string model = std::string(clean_log) + "  .model rpdiff_v5 r tc1=    1.0e-03 ...\n";
    EXPECT_THROW(parse_log(model, "model.log"), std::runtime_error);
    std::string diode = std::string(clean_log) + "Warning: sky130_fd_pr__diode_pd2nw_11v0: IKR too small - model effect disabled!\n";
    EXPECT_THROW(parse_log(diode, "diode.log"), std::runtime_error);
    std::string poly = std::string(clean_log) + "  .model sky130_fd_pr__res_generic_l2 r tc1=    1.0e-03 ...\n";
    EXPECT_THROW(parse_log(poly, "l2.log"), std::runtime_error);
    std::string solver = std::string(clean_log) + "Using KLU 2 as Direct Linear Solver\n";
    EXPECT_THROW(parse_log(solver, "solver.log"), std::runtime_error);
}

TEST(Log, FailedMeasureFails)
{
    std::string text = std::string(clean_log) +
                       "Error: measure  fall50  when(WHEN) : out of interval\n"
                       " meas tran fall50 when v(b)=0.5 fall=1 failed!\n";
    EXPECT_THROW(parse_log(text, "measure.log"), std::runtime_error);
}

TEST(Log, MissingLogFails)
{
    EXPECT_THROW(read_log(testing::TempDir() + "/no_such.log"), InputError);
}

TEST(Table, ReadsWrdata)
{
    std::string path = write_temporary("table.txt",
                                       " frequency  v(a)  v(a)\n"
                                       " 1.0e+06  2.5e+00 -1.0e-01\n"
                                       " 2.0e+06  2.0e+00 -2.0e-01\n");
    Table table = read_table(path);
    ASSERT_EQ(table.names.size(), 3u);
    ASSERT_EQ(table.rows.size(), 2u);
    EXPECT_DOUBLE_EQ(table.rows[1][2], -0.2);
}

TEST(Table, GarbledOrShortTablesFail)
{
    EXPECT_THROW(read_table(write_temporary("short.txt", " frequency v(a) v(a)\n 1e6 2.5\n")), InputError);
    EXPECT_THROW(read_table(write_temporary("word.txt", " frequency v(a) v(a)\n 1e6 2.5 x\n")), InputError);
    EXPECT_THROW(read_table(write_temporary("nan.txt", " frequency v(a) v(a)\n 1e6 2.5 nan\n")), InputError);
    EXPECT_THROW(read_table(write_temporary("empty.txt", " frequency v(a) v(a)\n")), InputError);
    EXPECT_THROW(read_table(testing::TempDir() + "/no_such.txt"), InputError);
}

TEST(Settings, MeanAndThreeSpreadCornersFromEachSegmentsBounds)
{
    auto settings = playback_settings(bounded());
    ASSERT_EQ(settings.size(), 4u);
    EXPECT_EQ(settings[0].name, "mean");
    EXPECT_DOUBLE_EQ(settings[1].parameters.r[0], 0.9);
    EXPECT_DOUBLE_EQ(settings[1].parameters.c[1], 2e-12 * 0.95);
    EXPECT_DOUBLE_EQ(settings[2].parameters.l[1], 2e-9 * 1.01);
    EXPECT_DOUBLE_EQ(settings[3].parameters.r[0], 0.9);
    EXPECT_DOUBLE_EQ(settings[3].parameters.r[1], 2.0 * 1.2);
}

TEST(Settings, SegmentWithoutBoundsIsRefused)
{
    Line line = parse_line_text(".line b near=a far=z\n.segment s1 sections=2 r=1 c=1p\n.end\n", "b.line");
    EXPECT_THROW(playback_settings(line), InputError);
}

TEST(Deck, FillsEveryMarker)
{
    Line line = bounded();
    auto settings = playback_settings(line);
    DeckValues values = playback_values(line, 1e9, 1e9);
    std::string deck = fill_playback_deck("@LINE@\n@PARAMETERS@X1 a b @REDUCED@ @INSTANCE@\n.control\n@SETTINGS@.endc\n", line,
                                          settings, values);
    EXPECT_NE(deck.find(".param p_r2=2\n"), std::string::npos);
    EXPECT_NE(deck.find("X1 a b b_reduced r1={p_r1} r2={p_r2} c1={p_c1} c2={p_c2} l1={p_l1} l2={p_l2}"), std::string::npos);
    EXPECT_NE(deck.find("alterparam p_r1 = 0.90000000000000002\n"), std::string::npos);
    EXPECT_NE(deck.find("wrdata ac_odd_low.txt"), std::string::npos);
    EXPECT_EQ(deck.find('@'), std::string::npos);
}

TEST(Deck, MissingOrUnknownMarkerFails)
{
    Line line = bounded();
    auto settings = playback_settings(line);
    DeckValues values = playback_values(line, 1e9, 1e9);
    EXPECT_THROW(fill_playback_deck("@PARAMETERS@ @REDUCED@\n", line, settings, values), std::runtime_error);
    EXPECT_THROW(fill_playback_deck("@PARAMETERS@ @REDUCED@ @INSTANCE@ @UNKNOWN@\n", line, settings, values), std::runtime_error);
}

TEST(Shunt, MatchesHandCalculation)
{
    // a lone 2 ohm Z11 and 3 ohm Z22 with no coupling, each in parallel with 6 ohm
    Eigen::Matrix2cd z = Eigen::Matrix2cd::Zero();
    z(0, 0) = 2.0;
    z(1, 1) = 3.0;
    Eigen::Matrix2cd result = shunted(z, 6.0);
    EXPECT_NEAR(result(0, 0).real(), 1.5, 1e-15);
    EXPECT_NEAR(result(1, 1).real(), 2.0, 1e-15);
    EXPECT_NEAR(std::abs(result(1, 0)), 0.0, 1e-15);
    EXPECT_THROW(shunted(z, 0.0), std::invalid_argument);
}
