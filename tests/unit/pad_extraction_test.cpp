#include "elspread/reduction/line.hpp"
#include "elspread/spice/pad_extraction.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>

namespace elspread {
namespace {

// Two supplies, PAD, OUT and an open port. One clamp at the drawn width and one wider, two output
// drivers and a smaller device on PAD, a strap with both ends on one node, two zero capacitors and a
// shorted one, two capacitors that join one pair of nodes in either order, and a node held by
// capacitors alone.
const std::string extracted = R"(* NGSPICE file created from pad.ext - technology: sky130A
.subckt pad OUT PAD VDDIO VSSD SPARE
X0 PAD g VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5 l=0.6
X1 VSSD g PAD VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5 l=0.6
X2 PAD g VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=3 l=0.6
X3 g OUT VSSD VSSD sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X4 PAD VSSD VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=5.57 l=0.6
X5 PAD VSSD VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=20 l=0.6
X6 SPARE PAD sky130_fd_pr__res_generic_po w=2 l=3.15
R0 PAD PAD sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
R1 g VDDIO sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
C0 PAD VSSD 1.5f
C1 VSSD PAD 0.5f
C2 OUT g 0f
C3 g PAD 0
C4 g g 2f
C5 lone VSSD 0.25f $ **FLOATING
.ends
)";

ExtractionSettings settings()
{
    ExtractionSettings settings;
    settings.cell = "pad";
    settings.kit_ports = {"VDDIO", "VSSD", "PAD", "OUT", "SPARE"};
    settings.supplies = {"VDDIO", "VSSD"};
    return settings;
}

TEST(PadExtraction, EachEditCounted)
{
    ExtractedNetlist netlist = prepare_extracted_netlist(extracted, "pad.spice", settings());
    EXPECT_EQ(netlist.counts.clamps_swapped, 1);
    EXPECT_EQ(netlist.counts.zero_capacitors, 3);
    EXPECT_EQ(netlist.counts.shorted_resistors, 1);
    EXPECT_EQ(netlist.counts.parallel_capacitors, 1);
    EXPECT_EQ(netlist.counts.output_drivers, 2);
    EXPECT_EQ(netlist.devices, 7);
    EXPECT_EQ(netlist.resistors, 1);
    EXPECT_EQ(netlist.capacitors, 2);
    EXPECT_NEAR(netlist.capacitance, 2.25e-15, 1e-27);

    // OUT drives gates only, and lone has capacitors only
    EXPECT_EQ(netlist.floating, (std::vector<std::string>{"OUT", "lone"}));
    EXPECT_EQ(netlist.counts.floating_nodes, 2);
    EXPECT_NE(netlist.text.find("Rshunt0 OUT VSSD 1000000000000\n"), std::string::npos);
    EXPECT_NE(netlist.text.find("Rshunt1 lone VSSD 1000000000000\n"), std::string::npos);
    EXPECT_NE(netlist.text.find("C0 PAD VSSD 2.0000000000000002e-15\n"), std::string::npos);
    EXPECT_NE(netlist.text.find("X4 PAD VSSD VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5"), std::string::npos);
    EXPECT_NE(netlist.text.find("X5 PAD VSSD VSSD VSSD sky130_fd_pr__esd_nfet_g5v0d10v5"), std::string::npos);
    EXPECT_EQ(netlist.text.find("R0 "), std::string::npos);
    EXPECT_EQ(netlist.text.find("C2 OUT"), std::string::npos);
    EXPECT_EQ(netlist.text.rfind(".ends pad\n"), netlist.text.size() - 10);
}

TEST(PadExtraction, CapacitorsKeptAsExtracted)
{
    ExtractionSettings kept = settings();
    kept.merge_capacitors = false;
    kept.shunt = 1e13;
    ExtractedNetlist netlist = prepare_extracted_netlist(extracted, "pad.spice", kept);
    EXPECT_EQ(netlist.counts.zero_capacitors, 0);
    EXPECT_EQ(netlist.counts.parallel_capacitors, 0);
    EXPECT_EQ(netlist.capacitors, 6);
    EXPECT_EQ(netlist.counts.clamps_swapped, 1);
    EXPECT_NE(netlist.text.find("C1 VSSD PAD 0.5f\n"), std::string::npos);
    EXPECT_NE(netlist.text.find("Rshunt1 lone VSSD 10000000000000\n"), std::string::npos);
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

TEST(PadExtraction, SupplyShortFails)
{
    std::string shorted = replaced(extracted, "R0 PAD PAD", "V0 VDDIO VSSD 0.0\nR0 PAD PAD");
    try {
        prepare_extracted_netlist(shorted, "pad.spice", settings());
        FAIL() << "a supply short passed";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("pad.spice:10: the layout shorts supplies VDDIO and VSSD"), std::string::npos)
            << error.what();
    }
    std::string joined = replaced(extracted, "R0 PAD PAD", "V0 OUT SPARE 0.0\nR0 PAD PAD");
    EXPECT_THROW(prepare_extracted_netlist(joined, "pad.spice", settings()), InputError);
}

TEST(PadExtraction, PortWithoutDeviceFails)
{
    std::string cut = replaced(extracted, "X6 SPARE PAD", "X6 spare_net PAD");
    try {
        prepare_extracted_netlist(cut, "pad.spice", settings());
        FAIL() << "an empty port passed";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find("port SPARE reaches no device or resistor"), std::string::npos) << error.what();
    }
}

TEST(PadExtraction, PortsMustBeTheSchematics)
{
    ExtractionSettings more = settings();
    more.kit_ports.push_back("VCCD");
    EXPECT_THROW(prepare_extracted_netlist(extracted, "pad.spice", more), InputError);
    ExtractionSettings fewer = settings();
    fewer.kit_ports.pop_back();
    EXPECT_THROW(prepare_extracted_netlist(extracted, "pad.spice", fewer), InputError);
}

TEST(PadExtraction, GarbledNetlistFails)
{
    EXPECT_THROW(prepare_extracted_netlist(replaced(extracted, "C5 lone VSSD 0.25f", "C5 lone VSSD 0.25x"), "pad.spice", settings()),
                 InputError);
    EXPECT_THROW(prepare_extracted_netlist(replaced(extracted, "X3 g OUT", "M3 g OUT"), "pad.spice", settings()), InputError);
    EXPECT_THROW(prepare_extracted_netlist(replaced(extracted, ".ends\n", ""), "pad.spice", settings()), InputError);
    EXPECT_THROW(prepare_extracted_netlist(replaced(extracted, "w=5.57", "w=5.57u.1"), "pad.spice", settings()), InputError);
    EXPECT_THROW(prepare_extracted_netlist("", "pad.spice", settings()), InputError);
}

// ctest runs each test in a process of its own and at once, so every file carries its test's name
std::string written(const std::string& name, const std::string& text)
{
    std::string test = testing::UnitTest::GetInstance()->current_test_info()->name();
    std::string path = (std::filesystem::path(testing::TempDir()) / (test + "_" + name)).string();
    std::ofstream(path) << text;
    return path;
}

const std::string counts_text = "* the hand-written pad\nclamps_swapped = 1\nzero_capacitors = 3\nshorted_resistors = 1\n"
                                "parallel_capacitors = 1\nfloating_nodes = 2\noutput_drivers = 2\n";

TEST(PadExtraction, CountsAsExpectedPass)
{
    ExtractedNetlist netlist = prepare_extracted_netlist(extracted, "pad.spice", settings());
    ExtractionCounts expected = read_extraction_counts(written("elspread_counts.txt", counts_text));
    EXPECT_NO_THROW(check_extraction_counts(netlist.counts, expected, "pad.spice"));
}

TEST(PadExtraction, EachCountOneOffFails)
{
    ExtractedNetlist netlist = prepare_extracted_netlist(extracted, "pad.spice", settings());
    const std::vector<std::pair<std::string, std::string>> edits = {
        {"clamps_swapped = 1", "clamps_swapped = 2"},       {"zero_capacitors = 3", "zero_capacitors = 2"},
        {"shorted_resistors = 1", "shorted_resistors = 0"}, {"parallel_capacitors = 1", "parallel_capacitors = 2"},
        {"floating_nodes = 2", "floating_nodes = 3"},       {"output_drivers = 2", "output_drivers = 1"},
    };
    for (const auto& [from, to] : edits) {
        ExtractionCounts expected = read_extraction_counts(written("elspread_counts.txt", replaced(counts_text, from, to)));
        try {
            check_extraction_counts(netlist.counts, expected, "pad.spice");
            ADD_FAILURE() << to << " passed";
        } catch (const InputError& error) {
            std::string name = from.substr(0, from.find(' '));
            EXPECT_NE(std::string(error.what()).find(name), std::string::npos) << error.what();
        }
    }
}

TEST(PadExtraction, GarbledOrMissingCountsFail)
{
    EXPECT_THROW(read_extraction_counts(written("elspread_counts.txt", replaced(counts_text, "= 3", "= three"))), InputError);
    EXPECT_THROW(read_extraction_counts(written("elspread_counts.txt", replaced(counts_text, "output_drivers = 2\n", ""))),
                 InputError);
    EXPECT_THROW(read_extraction_counts(written("elspread_counts.txt", counts_text + "clamps_swapped = 1\n")), InputError);
    EXPECT_THROW(read_extraction_counts("/nonexistent/elspread_counts.txt"), InputError);
}

}
}
