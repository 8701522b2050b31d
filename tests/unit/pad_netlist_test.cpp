#include "elspread/spice/pad_netlist.hpp"

#include "elspread/reduction/line.hpp"

#include <gtest/gtest.h>

#include <string>

namespace elspread {
namespace {

const std::string cases = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/pads/";

// the instance added under test sits on line 5
std::string with_instance(const std::string& instance)
{
    return ".subckt top a b\n"
           "Xinner a b inner\n"
           ".ends top\n"
           ".subckt inner a b\n" +
           instance + "\n.ends inner\n";
}

std::string refusal(const std::string& text)
{
    try {
        edit_pad_netlist(text, "pad.spice", "top");
    } catch (const InputError& error) {
        return error.what();
    }
    return "accepted";
}

std::string prepare_refusal(const std::string& path, const std::string& cell)
{
    try {
        prepare_pad_netlist(path, cell);
    } catch (const InputError& error) {
        return error.what();
    }
    return "accepted";
}

int clamps_at(const std::string& width)
{
    return edit_pad_netlist(with_instance("XI1 a b b b sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=" + width + " l=0.6"), "pad.spice", "top")
        .edits.clamps_swapped;
}

}

TEST(PadNetlist, ClampSwappedOnceForItsDefinition)
{
    PadNetlist netlist = prepare_pad_netlist(cases + "one_clamp.spice", "sky130_fd_io__top_gpiov2");
    EXPECT_EQ(netlist.edits.clamps_swapped, 1);
    EXPECT_EQ(netlist.edits.resistors_wrapped, 0);
    EXPECT_EQ(netlist.subcircuits, 3);
    EXPECT_EQ(netlist.clamp_lines, std::vector<int>{12});
    EXPECT_NE(netlist.text.find("* sky130_fd_pr__esd_nfet_g5v0d10v5 in the kit, line 12\n"
                                "XI1 IN GATE VGND NBODY sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.40 l=0.60 mult=1 sa=0.0 sb=0.0 sd=0.0\n"),
              std::string::npos);
    EXPECT_NE(netlist.text.find("Xndrv ND NGIN NS NS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31"), std::string::npos);
    EXPECT_NE(netlist.text.find("RI9 nbody_tie NBODY sky130_fd_pr__res_generic_m1 W=0.02 L=0.005\n"), std::string::npos);
    EXPECT_EQ(netlist.text.find("unreached_protect"), std::string::npos);
    EXPECT_EQ(netlist.text.find("the body tie"), std::string::npos);
    EXPECT_EQ(netlist.text.find("elspread_res_generic"), std::string::npos);
}

TEST(PadNetlist, NoClampRefused)
{
    std::string path = cases + "no_clamp.spice";
    EXPECT_EQ(prepare_refusal(path, "sky130_fd_io__top_gpiov2"),
              path + ": sky130_fd_io__top_gpiov2 reaches 0 clamps to swap where 1 was expected");
}

TEST(PadNetlist, TwoClampsRefused)
{
    std::string path = cases + "two_clamps.spice";
    EXPECT_EQ(prepare_refusal(path, "sky130_fd_io__top_gpiov2"),
              path + ": sky130_fd_io__top_gpiov2 reaches 2 clamps to swap where 1 was expected, on lines 9, 13");
}

TEST(PadNetlist, WrapTheTableDoesNotExpectRefused)
{
    std::string path = cases + "gpiov2_metal_resistor.spice";
    EXPECT_EQ(prepare_refusal(path, "sky130_fd_io__top_gpiov2"),
              path + ": sky130_fd_io__top_gpiov2 reaches 1 metal resistor to wrap where 0 were expected, on line 6");
}

TEST(PadNetlist, CellOutsideTheTableRefused)
{
    EXPECT_EQ(prepare_refusal(cases + "one_clamp.spice", "sky130_fd_io__top_xres4v2"),
              "no expected edits for cell sky130_fd_io__top_xres4v2; the table holds sky130_fd_io__top_gpiov2, "
              "sky130_fd_io__top_gpio_ovtv2");
}

TEST(PadNetlist, MissingFileNamed)
{
    std::string path = cases + "does_not_exist.spice";
    EXPECT_EQ(prepare_refusal(path, "sky130_fd_io__top_gpiov2"), path + ":0: cannot open the file");
}

TEST(PadNetlist, MetalResistorsWrapped)
{
    PadNetlist netlist = prepare_pad_netlist(cases + "metal_resistors.spice", "sky130_fd_io__top_gpio_ovtv2");
    EXPECT_EQ(netlist.edits.clamps_swapped, 1);
    EXPECT_EQ(netlist.edits.resistors_wrapped, 3);
    EXPECT_EQ(netlist.resistor_lines, (std::vector<int>{15, 16, 17}));
    EXPECT_NE(netlist.text.find(".subckt elspread_res_generic_m1 a b w=1 l=1\n"
                                "R1 a b sky130_fd_pr__res_generic_m1 w={w} l={l}\n"
                                ".ends elspread_res_generic_m1\n"),
              std::string::npos);
    EXPECT_NE(netlist.text.find(".subckt elspread_res_generic_m2 a b w=1 l=1\n"), std::string::npos);
    EXPECT_NE(netlist.text.find("* sky130_fd_pr__res_generic_m1 in the kit, line 15\n"
                                "XRgate_a P2G gate_a elspread_res_generic_m1 W=0.4 L=0.01\n"),
              std::string::npos);
    EXPECT_NE(netlist.text.find("XRhold PGHS_H hold elspread_res_generic_m2 W=0.26 L=0.01\n"), std::string::npos);
    EXPECT_NE(netlist.text.find("RI9 body VGND sky130_fd_pr__res_generic_m1 W=0.02 L=0.005\n"), std::string::npos);
}

TEST(PadNetlist, WrapperWrittenOnlyForTheLayersUsed)
{
    PadNetlist netlist = edit_pad_netlist(with_instance("XR1 a b sky130_fd_pr__res_generic_m1 w=0.4 l=0.01"), "pad.spice", "top");
    EXPECT_EQ(netlist.edits.resistors_wrapped, 1);
    EXPECT_NE(netlist.text.find("XR1 a b elspread_res_generic_m1 w=0.4 l=0.01\n"), std::string::npos);
    EXPECT_NE(netlist.text.find(".subckt elspread_res_generic_m1 "), std::string::npos);
    EXPECT_EQ(netlist.text.find("elspread_res_generic_m2"), std::string::npos);
}

TEST(PadNetlist, WidthComparedAsANumber)
{
    EXPECT_EQ(clamps_at("5.4"), 1);
    EXPECT_EQ(clamps_at("5.40"), 1);
    EXPECT_EQ(clamps_at("5400m"), 1);
    EXPECT_EQ(clamps_at("5.400000005"), 1);
    EXPECT_EQ(clamps_at("5.399999995"), 1);
    EXPECT_EQ(clamps_at("5.400000006"), 0);
    EXPECT_EQ(clamps_at("5.399999994"), 0);
    EXPECT_EQ(clamps_at("40.31"), 0);
}

TEST(PadNetlist, NamesMatchInAnyCase)
{
    PadNetlist netlist = edit_pad_netlist(".SUBCKT Top a b\nXinner a b INNER\n.ENDS top\n.subckt inner a b\n"
                                          "XI1 a b b b SKY130_FD_PR__ESD_NFET_G5V0D10V5 W=5.4 L=0.6\n.Ends INNER\n",
                                          "pad.spice", "TOP");
    EXPECT_EQ(netlist.subcircuits, 2);
    EXPECT_EQ(netlist.edits.clamps_swapped, 1);
}

TEST(PadNetlist, CardWrappedPastOneHundredColumns)
{
    std::string header = ".subckt top ";
    std::string fits = header + std::string(100 - header.size(), 'a');
    std::string past = header + std::string(101 - header.size(), 'b');
    EXPECT_NE(edit_pad_netlist(fits + "\n.ends\n", "pad.spice", "top").text.find("\n" + fits + "\n"), std::string::npos);
    EXPECT_NE(edit_pad_netlist(past + "\n.ends\n", "pad.spice", "top").text.find("\n.subckt top\n+ " + past.substr(header.size()) + "\n"),
              std::string::npos);
}

TEST(PadNetlist, LongCardWrapped)
{
    std::string nodes;
    for (int k = 0; k < 30; ++k) nodes += " node" + std::to_string(k);
    PadNetlist netlist = edit_pad_netlist(".subckt top" + nodes + "\n.ends top\n", "pad.spice", "top");
    EXPECT_NE(netlist.text.find("\n+ node"), std::string::npos);
    size_t start = 0;
    while (start < netlist.text.size()) {
        size_t end = netlist.text.find('\n', start);
        EXPECT_LE(end - start, 100u);
        start = end + 1;
    }
}

TEST(PadNetlist, GarbledInstancesRefused)
{
    EXPECT_EQ(refusal(with_instance("XI1 a b b b sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 l=0.6")),
              "pad.spice:5: XI1 of sky130_fd_pr__esd_nfet_g5v0d10v5 has no w");
    EXPECT_EQ(refusal(with_instance("XI1 a b b b sky130_fd_pr__esd_nfet_g5v0d10v5 w=5.4x l=0.6")),
              "pad.spice:5: w '5.4x' is not a number");
    EXPECT_EQ(refusal(with_instance("XR1 a b sky130_fd_pr__res_generic_m1 w=0.4 l=0.01 m=2")),
              "pad.spice:5: XR1 of sky130_fd_pr__res_generic_m1 must give w and l and nothing else");
    EXPECT_EQ(refusal(with_instance("XR1 a b sky130_fd_pr__res_generic_m2 w=0.4")),
              "pad.spice:5: XR1 of sky130_fd_pr__res_generic_m2 must give w and l and nothing else");
    EXPECT_EQ(refusal(with_instance("XI1 w=5.4")), "pad.spice:5: instance XI1 names no subcircuit");
    EXPECT_EQ(refusal(with_instance("XI1 a b inner2 w=5.4 l")),
              "pad.spice:5: expected key=value after the subcircuit name, found 'l'");
    EXPECT_EQ(refusal(with_instance("XI1 a b inner2 w=")), "pad.spice:5: garbled parameter 'w='");
    EXPECT_EQ(refusal(with_instance("XI1 a b inner2 =5.4")), "pad.spice:5: garbled parameter '=5.4'");
    EXPECT_EQ(refusal(with_instance("XI1 a b inner2 w=5.4 W=5.4")), "pad.spice:5: parameter w given twice");
}

TEST(PadNetlist, GarbledStructureRefused)
{
    EXPECT_EQ(refusal("+ a b\n.subckt top a b\n.ends\n"), "pad.spice:1: continuation line with no card before it");
    EXPECT_EQ(refusal(".subckt top a b\n.subckt inner a b\n.ends\n"), "pad.spice:2: .subckt inside top, opened on line 1");
    EXPECT_EQ(refusal(".subckt\n"), "pad.spice:1: .subckt has no name");
    EXPECT_EQ(refusal(".subckt top a\n.ends\n\n.SUBCKT TOP b\n.ends\n"), "pad.spice:4: subcircuit TOP is defined again, first on line 1");
    EXPECT_EQ(refusal(".subckt top a\n.ends\n.ends\n"), "pad.spice:3: .ends outside a subcircuit");
    EXPECT_EQ(refusal(".subckt top a\n.ends inner\n"), "pad.spice:2: .ends inner closes top");
    EXPECT_EQ(refusal(".model m r\n.subckt top a\n.ends\n"), "pad.spice:1: '.model' outside a subcircuit");
    EXPECT_EQ(refusal("* header\n.subckt top a\nR1 a 0 1\n"), "pad.spice:2: subcircuit top has no .ends");
    EXPECT_EQ(refusal(".subckt other a\n.ends\n"), "pad.spice: no subcircuit top");
}

TEST(PadNetlist, UnclosedCaseFileNamesItsLine)
{
    std::string path = cases + "unclosed.spice";
    EXPECT_EQ(prepare_refusal(path, "sky130_fd_io__top_gpiov2"), path + ":10: .subckt inside protect_local, opened on line 7");
}

TEST(PadNetlist, TableHoldsBothPads)
{
    ASSERT_EQ(expected_pad_edits().size(), 2u);
    EXPECT_EQ(expected_pad_edits()[0].cell, "sky130_fd_io__top_gpiov2");
    EXPECT_EQ(expected_pad_edits()[0].clamps_swapped, 1);
    EXPECT_EQ(expected_pad_edits()[0].resistors_wrapped, 0);
    EXPECT_EQ(expected_pad_edits()[1].cell, "sky130_fd_io__top_gpio_ovtv2");
    EXPECT_EQ(expected_pad_edits()[1].clamps_swapped, 1);
    EXPECT_EQ(expected_pad_edits()[1].resistors_wrapped, 3);
}

}
