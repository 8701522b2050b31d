#include "elspread/spice/device_count.hpp"

#include "elspread/reduction/line.hpp"

#include <gtest/gtest.h>

#include <string>

namespace elspread {
namespace {

const std::string nfet = "sky130_fd_pr__nfet_g5v0d10v5";
const std::string strap = "sky130_fd_pr__res_generic_m1";

// the inverter's two nfet fingers, one with drain and source swapped, merge into one of m=3, and the
// load counts its m=2 and not its mult=3
const std::string schematic =
    ".subckt top in out vdd vss\n"
    "Xinv in out vdd vss inverter\n"
    "Xload out vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=2 mult=3\n"
    "Rtie vss vss_ring sky130_fd_pr__res_generic_m1 W=1 L=1\n"
    "C1 out vss 1f\n"
    ".ends top\n"
    ".subckt inverter a y vdd vss\n"
    "Xn1 y a vss vss sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4 l=0.6\n"
    "Xn2 vss a y vss sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.40 l=0.60\n"
    "Xp1 y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1 l=0.6\n"
    "Xp2 mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1 l=0.6\n"
    ".ends inverter\n";

// the layout as extracted flat, one finger of each nfet a card of its own
std::string layout(int inverter_fingers)
{
    std::string text = ".subckt top in out vdd vss\n";
    for (int k = 0; k < inverter_fingers; ++k)
        text += "X" + std::to_string(k) + " out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 w=5.4 l=0.6\n";
    for (int k = 0; k < 2; ++k) text += "XL" + std::to_string(k) + " out vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n";
    return text +
           "X10 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.6\n"
           "X11 a_12_40# in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.6\n"
           "R0 vss vss_ring sky130_fd_pr__res_generic_m1 w=0.23 l=0.025\n"
           "C0 out vss 0.1f\n"
           ".ends\n";
}

DeviceTally count(const std::string& text)
{
    return count_devices(text, "pad.spice", "top");
}

DeviceComparison compare(const std::string& layout_text, const std::string& differences)
{
    return compare_device_counts(count(schematic), count(layout_text), read_expected_differences(differences, "pad.differences"));
}

template <typename Call>
std::string refusal(Call call)
{
    try {
        call();
    } catch (const InputError& error) {
        return error.what();
    }
    return "accepted";
}

std::string count_refusal(const std::string& text)
{
    return refusal([&] { count(text); });
}

std::string compare_refusal(const std::string& layout_text, const std::string& differences)
{
    return refusal([&] { compare(layout_text, differences); });
}

// the test's lines sit inside top, from line 2
std::string in_top(const std::string& lines)
{
    return ".subckt top a b\n" + lines + ".ends top\n";
}

}

TEST(DeviceCount, HierarchyFlattenedAndFingersMerged)
{
    DeviceTally tally = count(schematic);
    std::map<DeviceKey, int> expected = {
        {DeviceKey{nfet, 5.4, 0.6, 3}, 1},
        {DeviceKey{nfet, 1.0, 0.5, 2}, 1},
        {DeviceKey{"sky130_fd_pr__pfet_g5v0d10v5", 1.0, 0.6, 1}, 2},
        {DeviceKey{strap, std::nullopt, std::nullopt, std::nullopt}, 1},
    };
    EXPECT_EQ(tally.counts, expected);
    EXPECT_EQ(tally.devices, 6);
    EXPECT_EQ(tally.merged, 5);
    EXPECT_EQ(tally.dropped_straps, 0);
}

TEST(DeviceCount, InnerNetsNamedByPath)
{
    // two pfets on the inner net mid of two instances stay two devices
    std::string text = ".subckt top a vdd\n"
                       "Xone a vdd cell\n"
                       "Xtwo a vdd cell\n"
                       ".ends top\n"
                       ".subckt cell a vdd\n"
                       "Xp mid a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.6\n"
                       ".ends cell\n";
    EXPECT_EQ(count(text).counts, (std::map<DeviceKey, int>{{DeviceKey{"sky130_fd_pr__pfet_g5v0d10v5", 1.0, 0.6, 1}, 2}}));
}

TEST(DeviceCount, SameCountsCompareEqual)
{
    DeviceComparison comparison = compare(layout(3), "* no differences\n");
    EXPECT_TRUE(comparison.differences.empty());
    EXPECT_EQ(comparison.counts.size(), 4u);
    EXPECT_EQ(comparison.layout.devices, 8);
    EXPECT_EQ(comparison.layout.merged, 5);
}

TEST(DeviceCount, ExtraFingerRefused)
{
    EXPECT_EQ(compare_refusal(layout(4), ""),
              nfet + " w=5.4 l=0.6 m=3: schematic 1, layout 0, not in the expected differences pad.differences");
}

TEST(DeviceCount, ListedDifferencesPass)
{
    DeviceComparison comparison = compare(layout(4), "* model w l m schematic layout reason\n" + nfet +
                                                         " 5.4 0.6 3 1 0 one finger more in the layout\n" + nfet +
                                                         " 5.4 0.6 4 0 1 one finger more in the layout\n");
    ASSERT_EQ(comparison.differences.size(), 2u);
    EXPECT_EQ(comparison.differences[0].key, (DeviceKey{nfet, 5.4, 0.6, 3}));
    EXPECT_EQ(comparison.differences[0].schematic, 1);
    EXPECT_EQ(comparison.differences[0].layout, 0);
    EXPECT_EQ(comparison.differences[1].reason, "one finger more in the layout");
}

TEST(DeviceCount, WrongListedCountRefused)
{
    EXPECT_EQ(compare_refusal(layout(4), nfet + " 5.4 0.6 3 1 0 one finger more\n" + nfet + " 5.4 0.6 4 0 2 one finger more\n"),
              "pad.differences:2: " + nfet + " w=5.4 l=0.6 m=4 is listed with schematic 0, layout 2 but counts schematic 0, layout 1");
}

TEST(DeviceCount, StaleDifferenceRefused)
{
    EXPECT_EQ(compare_refusal(layout(3), nfet + " 5.4 0.6 4 0 1 one finger more\n"),
              "pad.differences:1: " + nfet +
                  " w=5.4 l=0.6 m=4 is listed with schematic 0, layout 1 but counts schematic 0, layout 0, no difference");
}

TEST(DeviceCount, ShortedStrapDropped)
{
    DeviceTally tally = count(in_top("R1 a a sky130_fd_pr__res_generic_m1 w=1 l=1\n"
                                     "XR2 b b sky130_fd_pr__res_generic_po w=2 l=3\n"
                                     "R3 a b sky130_fd_pr__res_generic_m2 w=1 l=1\n"));
    EXPECT_EQ(tally.dropped_straps, 2);
    EXPECT_EQ(tally.devices, 1);
    DeviceKey counted{"sky130_fd_pr__res_generic_m2", std::nullopt, std::nullopt, std::nullopt};
    EXPECT_EQ(tally.counts, (std::map<DeviceKey, int>{{counted, 1}}));
}

TEST(DeviceCount, StrapsOfOtherSizesCompareEqual)
{
    // straps of two sizes do not merge, the resistor of a model other than a strap keeps its size
    DeviceTally schematic_tally = count(in_top("R1 a b sky130_fd_pr__res_generic_m1 w=1 l=1\n"
                                               "R2 a b sky130_fd_pr__res_generic_l1 W=1 L=1\n"
                                               "XR3 a b sky130_fd_pr__res_generic_po W=2 L=3 m=1\n"));
    DeviceTally layout_tally = count(in_top("R0 a b sky130_fd_pr__res_generic_m1 w=0.23 l=0.025\n"
                                            "R1 b a sky130_fd_pr__res_generic_l1 w=0.17 l=0.3\n"
                                            "X0 a b sky130_fd_pr__res_generic_po w=2 l=3\n"));
    DeviceComparison comparison = compare_device_counts(schematic_tally, layout_tally, ExpectedDifferences{"pad.differences", {}});
    EXPECT_TRUE(comparison.differences.empty());
    EXPECT_EQ(describe(comparison.counts[0].key), "sky130_fd_pr__res_generic_l1");
    EXPECT_EQ(describe(comparison.counts[2].key), "sky130_fd_pr__res_generic_po w=2 l=3 m=1");

    DeviceTally two_straps = count(in_top("R0 a b sky130_fd_pr__res_generic_m1 w=0.23 l=0.025\n"
                                          "R1 a c sky130_fd_pr__res_generic_m1 w=0.5 l=0.1\n"
                                          "R2 a b sky130_fd_pr__res_generic_l1 w=0.17 l=0.3\n"
                                          "X0 a b sky130_fd_pr__res_generic_po w=2 l=3\n"));
    EXPECT_EQ(refusal([&] { compare_device_counts(schematic_tally, two_straps, ExpectedDifferences{"pad.differences", {}}); }),
              "sky130_fd_pr__res_generic_m1: schematic 1, layout 2, not in the expected differences pad.differences");
    ExpectedDifferences listed = read_expected_differences("sky130_fd_pr__res_generic_m1 - - - 1 2 a ring end\n", "pad.differences");
    EXPECT_EQ(compare_device_counts(schematic_tally, two_straps, listed).differences.size(), 1u);
}

TEST(DeviceCount, DiodesAndValuesRead)
{
    DeviceTally tally = count(in_top("D1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1p pj=4u\n"
                                     "XD2 a b sky130_fd_pr__diode_pd2nw_05v5 area=90E+12 perim=132E+6\n"
                                     "R3 a b 10k\n"
                                     "Xn a b a b sky130_fd_pr__nfet_01v8 w=500m l=150n mult=2\n"));
    std::map<DeviceKey, int> expected = {
        {DeviceKey{"sky130_fd_pr__diode_pd2nw_05v5", std::nullopt, std::nullopt, 1}, 1},
        {DeviceKey{"sky130_fd_pr__diode_pw2nd_05v5", std::nullopt, std::nullopt, 1}, 1},
        {DeviceKey{"sky130_fd_pr__nfet_01v8", 0.5, 150e-9, 1}, 1},
    };
    EXPECT_EQ(tally.counts, expected);
}

TEST(DeviceCount, GarbledNetlistRefused)
{
    EXPECT_EQ(count_refusal(in_top("X1 w=1 l=0.6\n")), "pad.spice:2: instance X1 names no subcircuit or model");
    EXPECT_EQ(count_refusal(in_top("X1 a b a b " + nfet + " w=wide l=0.6\n")),
              "pad.spice:2: w 'wide' of X1 is not a number");
    EXPECT_EQ(count_refusal(in_top("X1 a b a b " + nfet + " w=1 l=0.6 m=0\n")),
              "pad.spice:2: m '0' of X1 is not a positive whole number");
    EXPECT_EQ(count_refusal(in_top("X1 a b a b " + nfet + " w=1 l=0.6 mult=1.5\n")),
              "pad.spice:2: mult '1.5' of X1 is not a positive whole number");
    EXPECT_EQ(count_refusal(in_top("M1 a b a b nmos w=1 l=0.6\n")), "pad.spice:2: 'M1' is not an X, R, C or D card");
    EXPECT_EQ(count_refusal(in_top("Xc a cell\n") + ".subckt cell a b\n.ends cell\n"), "pad.spice:2: cell has 2 ports and Xc gives 1");
}

TEST(DeviceCount, MissingTopRefused)
{
    EXPECT_EQ(refusal([] { count_devices(schematic, "pad.spice", "sky130_fd_io__top_gpiov2"); }),
              "pad.spice: no subcircuit sky130_fd_io__top_gpiov2");
}

TEST(DeviceCount, GarbledDifferencesRefused)
{
    auto read = [](const std::string& text) { return refusal([&] { read_expected_differences(text, "pad.differences"); }); };
    EXPECT_EQ(read("* comment\n" + nfet + " 5.4 0.6 1 2\n"),
              "pad.differences:2: expected model w l m schematic_count layout_count reason");
    EXPECT_EQ(read(nfet + " 5.4 0.6 1 two 0 a clamp\n"), "pad.differences:1: schematic count 'two' is not a whole number");
    EXPECT_EQ(read(nfet + " 5.4 0.6 0 2 0 a clamp\n"), "pad.differences:1: m '0' is not a positive whole number");
    EXPECT_EQ(read(nfet + " wide 0.6 1 2 0 a clamp\n"), "pad.differences:1: 'wide' is not a number");
    EXPECT_EQ(read(strap + " 1 1 - 2 0 a ring end\n"),
              "pad.differences:1: " + strap + " is counted without its size, so w l m are - - -");
    EXPECT_EQ(read(nfet + " 5.4 0.6 1 2 2 a clamp\n"), "pad.differences:1: " + nfet + " w=5.4 l=0.6 m=1 is listed with equal counts");
    EXPECT_EQ(read(nfet + " 5.4 0.6 1 2 0 a clamp\n" + nfet + " 5.40 0.6 1 2 0 a clamp\n"),
              "pad.differences:2: " + nfet + " w=5.4 l=0.6 m=1 is listed again, first on line 1");
}

}
