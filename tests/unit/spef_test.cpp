#include "elspread/timing/spef.hpp"

#include "elspread/reduction/mna.hpp"

#include <gtest/gtest.h>

#include <functional>
#include <stdexcept>

using namespace elspread;

namespace {

const std::string header =
    "*SPEF \"IEEE 1481-1998\"\n"
    "*DESIGN \"paths\"\n"
    "*DATE \"\"\n"
    "*VENDOR \"elspread\"\n"
    "*PROGRAM \"elspread spef\"\n"
    "*VERSION \"1\"\n"
    "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
    "*DIVIDER /\n"
    "*DELIMITER :\n"
    "*BUS_DELIMITER [ ]\n"
    "*T_UNIT 1 NS\n"
    "*C_UNIT 1 FF\n"
    "*R_UNIT 1 OHM\n"
    "*L_UNIT 1 HENRY\n";

const std::string inverter = "sky130_fd_sc_hd__inv_2";
const std::string buffer = "sky130_fd_sc_hd__buf_2";

Line hand_route()
{
    return parse_line_text(".line hand near=a far=b\n.segment s1 sections=2 r=10 c=2f bound=10% tnom=25 tc1=4m\n.end\n",
                           "hand.line");
}

// s1 at 100 C: 1 + 4m * 75 + 1u * 75^2 = 1.305625; s2: 1 + 3m * 80 + 2u * 80^2 = 1.2528
Line unequal_route()
{
    return parse_line_text(".line unequal near=a far=b\n"
                           ".segment s1 sections=1 r=10 c=2f bound=10% tnom=25 tc1=4m tc2=1u\n"
                           ".segment s2 sections=2 r=20 c=3f bound=20% tnom=20 tc1=3m tc2=2u\n"
                           ".end\n",
                           "unequal.line");
}

SpefNet net_of(const std::string& name, const Line& line, const Parameters& parameters, const std::string& load = "u2:A",
               const std::string& load_cell = buffer)
{
    return {name, spef_pin("u1:X", inverter), spef_pin(load, load_cell), line, parameters};
}

void expect_refused(const std::function<void()>& call, const std::string& message)
{
    try {
        call();
        ADD_FAILURE() << "accepted, expected '" << message << "'";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(message), std::string::npos) << error.what();
    }
}

NetFigures figures_of(double total_ff, double elmore_ps)
{
    NetFigures figures;
    figures.total_capacitance = total_ff * 1e-15;
    figures.elmore = elmore_ps * 1e-12;
    return figures;
}

// net a at 5 fF and 80 ps, net b at 10 fF and 20 ps
const std::vector<std::pair<std::string, NetFigures>> engine = {{"a", figures_of(5.0, 80.0)}, {"b", figures_of(10.0, 20.0)}};

std::string row(const std::string& net, const std::string& total_ff, const std::string& elmore_ps)
{
    return "readback " + net + " total_capacitance_ff " + total_ff + " elmore_ps " + elmore_ps + "\n";
}

const std::string preamble = "OpenSTA 3.1.0\nNet a\n Total capacitance: 5.00\n";

void expect_log_refused(const std::string& text, const std::string& message)
{
    expect_refused([&] { parse_readback(text, "sta.log", engine); }, message);
}

}

TEST(SpefWriter, HandRouteOfTwoSections)
{
    Line line = hand_route();
    std::string expected = header +
                           "\n"
                           "*D_NET w1 4\n"
                           "*CONN\n"
                           "*I u1:X O *D sky130_fd_sc_hd__inv_2\n"
                           "*I u2:OUT I *D sky130_fd_io__top_gpiov2\n"
                           "*CAP\n"
                           "1 w1:1 2\n"
                           "2 u2:OUT 2\n"
                           "*RES\n"
                           "1 u1:X w1:1 10\n"
                           "2 w1:1 u2:OUT 10\n"
                           "*END\n";
    EXPECT_EQ(write_spef({net_of("w1", line, Parameters::mean_of(line), "u2:OUT", "sky130_fd_io__top_gpiov2")}), expected);
}

TEST(SpefWriter, NumbersSectionsAcrossSegmentsAtTheHighCorner)
{
    Line line = unequal_route();
    std::string expected = header +
                           "\n"
                           "*D_NET w2 9.4\n"
                           "*CONN\n"
                           "*I u1:X O *D sky130_fd_sc_hd__inv_2\n"
                           "*I u2:A I *D sky130_fd_sc_hd__buf_2\n"
                           "*CAP\n"
                           "1 w2:1 2.2\n"
                           "2 w2:2 3.6\n"
                           "3 u2:A 3.6\n"
                           "*RES\n"
                           "1 u1:X w2:1 14.361875\n"
                           "2 w2:1 w2:2 30.0672\n"
                           "3 w2:2 u2:A 30.0672\n"
                           "*END\n";
    EXPECT_EQ(write_spef({net_of("w2", line, wire_corner(line, "high", 100.0))}), expected);
}

TEST(SpefWriter, KeepsSevenSignificantDigits)
{
    Line line = parse_line_text(".line fine near=a far=b\n.segment s1 sections=1 r=12.345678 c=0.4368654f\n.end\n", "fine.line");
    std::string text = write_spef({net_of("w1", line, Parameters::mean_of(line))});
    EXPECT_NE(text.find("1 u2:A 0.4368654\n"), std::string::npos) << text;
    EXPECT_NE(text.find("1 u1:X u2:A 12.345678\n"), std::string::npos) << text;
}

TEST(SpefWriter, WritesEveryNetUnderOneHeader)
{
    Line line = hand_route();
    std::string text = write_spef({net_of("w1", line, Parameters::mean_of(line)), net_of("w2", line, Parameters::mean_of(line))});
    EXPECT_EQ(text.rfind(header, 0), 0u);
    EXPECT_EQ(text.find("*SPEF", 1), std::string::npos);
    EXPECT_LT(text.find("*D_NET w1 4\n"), text.find("*D_NET w2 4\n"));
}

TEST(SpefWriter, RefusesNetNamedTwice)
{
    Line line = hand_route();
    expect_refused([&] { write_spef({net_of("w1", line, Parameters::mean_of(line)), net_of("w1", line, Parameters::mean_of(line))}); },
                   "net 'w1' is given twice");
}

TEST(SpefWriter, RefusesParameterCountOtherThanSegments)
{
    Line line = unequal_route();
    Parameters one_short = Parameters::mean_of(line);
    one_short.r.pop_back();
    one_short.c.pop_back();
    expect_refused([&] { write_spef({net_of("w1", line, one_short)}); }, "net 'w1' has 1 r and 1 c values for the 2 segments of unequal.line");
    Parameters one_more = Parameters::mean_of(line);
    one_more.c.push_back(1e-15);
    expect_refused([&] { write_spef({net_of("w1", line, one_more)}); }, "has 2 r and 3 c values for the 2 segments");
}

TEST(SpefWriter, RefusesLineWithInductance)
{
    Line line = parse_line_text(".line board near=a far=b\n.segment s1 sections=2 r=1 c=1p l=1n\n.end\n", "board.line");
    expect_refused([&] { write_spef({net_of("w1", line, Parameters::mean_of(line))}); },
                   "board.line:2: segment 's1' has inductance, and the SPEF of net 'w1' is written RC only");
}

TEST(SpefWriter, RefusesEmptyListAndGarbledNames)
{
    Line line = hand_route();
    expect_refused([] { write_spef({}); }, "a SPEF needs at least one net");
    expect_refused([&] { write_spef({net_of("w 1", line, Parameters::mean_of(line))}); }, "net name 'w 1' is no plain identifier");
    expect_refused([&] { write_spef({net_of("w1", line, Parameters::mean_of(line), "u1:X", buffer)}); },
                   "the driver and the load are one pin");
    EXPECT_NO_THROW(write_spef({net_of("data[3]", line, Parameters::mean_of(line))}));
}

TEST(SpefPin, SplitsInstanceAndPin)
{
    SpefPin pin = spef_pin("u1:X", inverter);
    EXPECT_EQ(pin.instance, "u1");
    EXPECT_EQ(pin.pin, "X");
    EXPECT_EQ(pin.cell, inverter);
    expect_refused([] { spef_pin("u1X", inverter); }, "'u1X' is no INSTANCE:PIN");
    expect_refused([] { spef_pin("u1:X:Y", inverter); }, "'u1:X:Y' is no INSTANCE:PIN");
    expect_refused([] { spef_pin("u1:", inverter); }, "'' of 'u1:' sky130_fd_sc_hd__inv_2 is no plain identifier");
    expect_refused([] { spef_pin("u1:X", "inv/2"); }, "'inv/2' of 'u1:X' inv/2 is no plain identifier");
}

TEST(WireCorner, HighAndLowAtOneHundredCelsius)
{
    Line line = unequal_route();
    Parameters high = wire_corner(line, "high", 100.0);
    ASSERT_EQ(high.segments(), 2);
    EXPECT_NEAR(high.r[0], 10.0 * 1.305625 * 1.1, 1e-12);
    EXPECT_NEAR(high.r[1], 20.0 * 1.2528 * 1.2, 1e-12);
    EXPECT_NEAR(high.c[0], 2.2e-15, 1e-27);
    EXPECT_NEAR(high.c[1], 3.6e-15, 1e-27);

    Parameters low = wire_corner(line, "low", 100.0);
    EXPECT_NEAR(low.r[0], 10.0 * 1.305625 * 0.9, 1e-12);
    EXPECT_NEAR(low.r[1], 20.0 * 1.2528 * 0.8, 1e-12);
    EXPECT_NEAR(low.c[0], 1.8e-15, 1e-27);
    EXPECT_NEAR(low.c[1], 2.4e-15, 1e-27);

    Parameters mean = wire_corner(line, "mean", 100.0);
    EXPECT_NEAR(mean.r[0], 13.05625, 1e-12);
    EXPECT_NEAR(mean.r[1], 25.056, 1e-12);
    EXPECT_NEAR(mean.c[0], 2e-15, 1e-27);
    EXPECT_NEAR(mean.c[1], 3e-15, 1e-27);
}

TEST(WireCorner, RefusesUnknownCornerAndMissingModels)
{
    Line line = unequal_route();
    expect_refused([&] { wire_corner(line, "typical", 25.0); }, "'typical' is no wire corner; the corners are mean, low and high");
    expect_refused([&] { wire_corner(line, "nokit", 25.0); }, "'nokit' is no wire corner");
    Line cold = parse_line_text(".line cold near=a far=b\n.segment s1 sections=2 r=10 c=2f bound=10%\n.end\n", "cold.line");
    expect_refused([&] { wire_corner(cold, "mean", 25.0); }, "cold.line:2: segment 's1' has no tnom and tc1");
    Line unbounded = parse_line_text(".line free near=a far=b\n.segment s1 sections=2 r=10 c=2f tnom=25 tc1=4m\n.end\n", "free.line");
    EXPECT_NO_THROW(wire_corner(unbounded, "mean", 25.0));
    expect_refused([&] { wire_corner(unbounded, "high", 25.0); }, "free.line:2: segment 's1' has no bound");
}

TEST(NetFigures, ElmoreOfTheHandRouteIntoOneFemtofarad)
{
    Line line = hand_route();
    NetFigures figures = net_figures(line, Parameters::mean_of(line), 1e-15);
    EXPECT_NEAR(figures.elmore, 10.0 * (2 + 2 + 1) * 1e-15 + 10.0 * (2 + 1) * 1e-15, 1e-27);
    EXPECT_NEAR(figures.elmore, 80e-15, 1e-27);
    EXPECT_NEAR(figures.wire_capacitance, 4e-15, 1e-27);
    EXPECT_NEAR(figures.total_capacitance, 5e-15, 1e-27);
}

TEST(NetFigures, ElmoreAcrossUnequalSegments)
{
    Line line = unequal_route();
    double elmore = elmore_delay(line, wire_corner(line, "high", 100.0), 1e-15);
    EXPECT_NEAR(elmore, (30.0672 * (3.6 + 1) + 30.0672 * (3.6 + 3.6 + 1) + 14.361875 * (3.6 + 3.6 + 2.2 + 1)) * 1e-15, 1e-25);
}

TEST(NetFigures, ElmoreMatchesTheEngineOnAMeanLine)
{
    Line line = read_line_file(std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/rc_route_met2.line");
    double tau = elmore_constant(line, 0.0, 1.807e-15);
    EXPECT_NEAR(elmore_delay(line, Parameters::mean_of(line), 1.807e-15), tau, 1e-12 * tau);
    EXPECT_NEAR(wire_capacitance(line, Parameters::mean_of(line)), line.total_c(), 1e-12 * line.total_c());
}

TEST(NetFigures, RefusesNegativeLoadAndWrongParameterCount)
{
    Line line = hand_route();
    EXPECT_NO_THROW(elmore_delay(line, Parameters::mean_of(line), 0.0));
    expect_refused([&] { elmore_delay(line, Parameters::mean_of(line), -1e-18); }, "a load pin capacitance of -1e-18 F is refused");
    expect_refused([&] { net_figures(line, Parameters::mean_of(unequal_route()), 1e-15); },
                   "the parameter set has 2 r and 2 c values for the 1 segments of hand.line");
}

TEST(Readback, WithinOnePercent)
{
    Readback readback = parse_readback(preamble + row("b", "10.09", "19.99") + row("a", "4.96", "80.7"), "sta.log", engine);
    ASSERT_EQ(readback.nets.size(), 2u);
    EXPECT_EQ(readback.nets[0].name, "a");
    EXPECT_NEAR(readback.nets[0].capacitance_rel_err, -0.008, 1e-12);
    EXPECT_NEAR(readback.nets[0].elmore_rel_err, 0.00875, 1e-12);
    EXPECT_NEAR(readback.nets[1].capacitance_rel_err, 0.009, 1e-12);
    EXPECT_NEAR(readback.nets[1].elmore_rel_err, -0.0005, 1e-12);
    EXPECT_LE(readback.worst.value(), 0.01);
    EXPECT_NEAR(readback.worst.value(), 0.009, 1e-12);
    EXPECT_EQ(readback.worst.where(), "b.total_capacitance");
}

TEST(Readback, JustPastOnePercentOnCapacitance)
{
    Readback readback = parse_readback(row("a", "5.0505", "80") + row("b", "10", "20"), "sta.log", engine);
    EXPECT_GT(readback.worst.value(), 0.01);
    EXPECT_NEAR(readback.worst.value(), 0.0101, 1e-12);
    EXPECT_EQ(readback.worst.where(), "a.total_capacitance");
}

TEST(Readback, JustPastOnePercentOnElmore)
{
    Readback readback = parse_readback(row("a", "5", "80") + row("b", "10", "19.798"), "sta.log", engine);
    EXPECT_GT(readback.worst.value(), 0.01);
    EXPECT_NEAR(readback.worst.value(), 0.0101, 1e-12);
    EXPECT_EQ(readback.worst.where(), "b.elmore");
}

TEST(Readback, WorstInEitherOrder)
{
    Readback first = parse_readback(row("a", "5", "80.4") + row("b", "10.02", "20"), "sta.log", engine);
    EXPECT_NEAR(first.worst.value(), 0.005, 1e-12);
    EXPECT_EQ(first.worst.where(), "a.elmore");
    Readback last = parse_readback(row("a", "5", "80.16") + row("b", "10.05", "20"), "sta.log", engine);
    EXPECT_NEAR(last.worst.value(), 0.005, 1e-12);
    EXPECT_EQ(last.worst.where(), "b.total_capacitance");
    Readback within_net = parse_readback(row("a", "5.04", "80.4") + row("b", "10", "20"), "sta.log", engine);
    EXPECT_NEAR(within_net.worst.value(), 0.008, 1e-12);
    EXPECT_EQ(within_net.worst.where(), "a.total_capacitance");
}

TEST(Readback, RefusesMissingLog)
{
    std::string path = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/spef/does_not_exist.log";
    expect_refused([&] { read_readback(path, engine); }, path + ":0: cannot open the OpenSTA log");
}

TEST(Readback, RefusesMissingNet) { expect_log_refused(preamble + row("a", "5", "80"), "sta.log:0: net 'b' is not read back"); }

TEST(Readback, RefusesNetNotInTheList)
{
    expect_log_refused(row("a", "5", "80") + row("c", "5", "80") + row("b", "10", "20"), "sta.log:2: net 'c' is not in the SPEF's list");
}

TEST(Readback, RefusesRepeatedNet)
{
    expect_log_refused(row("a", "5", "80") + row("b", "10", "20") + row("a", "5", "80"),
                       "sta.log:3: net 'a' is read back twice, first on line 1");
}

TEST(Readback, RefusesGarbledValue)
{
    expect_log_refused(row("a", "5.0x", "80") + row("b", "10", "20"), "sta.log:1: total_capacitance_ff '5.0x' is not a number");
    expect_log_refused(row("a", "5", "nan") + row("b", "10", "20"), "sta.log:1: elmore_ps 'nan' is not a number");
}

TEST(Readback, RefusesValueThatIsNotPositive)
{
    expect_log_refused(row("a", "5", "80") + row("b", "0", "20"), "sta.log:2: total_capacitance_ff '0' is not positive");
    expect_log_refused(row("a", "5", "-80") + row("b", "10", "20"), "sta.log:1: elmore_ps '-80' is not positive");
}

TEST(Readback, RefusesUnparsedReadbackLine)
{
    expect_log_refused(row("a", "5", "80") + "readback b elmore_ps 20 total_capacitance_ff 10\n",
                       "sta.log:2: unparsed readback line: readback b elmore_ps 20");
}

TEST(Readback, RefusesWarningAndError)
{
    expect_log_refused("Warning: paths.spef line 20, pin u2/Q not found.\n" + row("a", "5", "80") + row("b", "10", "20"),
                       "sta.log:1: OpenSTA complains: Warning: paths.spef line 20");
    expect_log_refused(row("a", "5", "80") + row("b", "10", "20") + "Error: run.tcl, 9 invalid command name\n",
                       "sta.log:3: OpenSTA complains: Error: run.tcl");
}

TEST(Readback, RefusesNetListedTwice)
{
    expect_refused([] { parse_readback(row("a", "5", "80"), "sta.log", {{"a", figures_of(5, 80)}, {"a", figures_of(5, 80)}}); },
                   "net 'a' is listed twice");
}
