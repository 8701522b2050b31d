#include "elspread/reduction/line.hpp"
#include "elspread/timing/routes.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>

namespace elspread {
namespace {

// the fixtures are cut from the kit's files, as tests/fixtures/routes/README says
const std::string fixtures = std::string(ELSPREAD_SOURCE_DIR) + "/tests/fixtures/routes/";
const std::string cases = std::string(ELSPREAD_SOURCE_DIR) + "/tests/cases/routes/";

RouteFiles kit_files()
{
    RouteFiles files;
    files.rules_nominal = fixtures + "rules.openrcx.sky130A.nom.calibre";
    files.rules_minimum = fixtures + "rules.openrcx.sky130A.min.calibre";
    files.rules_maximum = fixtures + "rules.openrcx.sky130A.max.calibre";
    files.lef = fixtures + "sky130_fd_sc_hd__nom.tlef";
    files.models = fixtures + "sky130_fd_pr__model__r+c.model.spice";
    return files;
}

RouteFiles with_nominal(const std::string& name)
{
    RouteFiles files = kit_files();
    files.rules_nominal = cases + name;
    return files;
}

RouteShape two_lengths()
{
    RouteShape shape;
    shape.name = "met1_route";
    shape.lengths = {200.0, 350.0};
    shape.sections = {10, 20};
    return shape;
}

template <typename Read>
void expect_refused(Read read, const std::string& message_part)
{
    try {
        read();
        ADD_FAILURE() << "accepted, expected '" << message_part << "'";
    } catch (const InputError& error) {
        EXPECT_NE(std::string(error.what()).find(message_part), std::string::npos) << error.what();
    }
}

void expect_rules_refused(const RouteFiles& files, const std::string& layer, double width, const std::string& message_part)
{
    expect_refused([&] { read_route_rules(files, layer, width); }, message_part);
}

class ScratchFolder {
public:
    ScratchFolder() : path_(std::filesystem::temp_directory_path() / ("elspread_route_test_" + std::to_string(getpid())))
    {
        std::filesystem::create_directories(path_);
    }
    ~ScratchFolder() { std::filesystem::remove_all(path_); }

    std::string file(const std::string& name, const std::string& text) const
    {
        std::string path = (path_ / name).string();
        std::ofstream(path) << text;
        return path;
    }

private:
    std::filesystem::path path_;
};

// 1.23763, 0.93671 and 1.66468 ohm/um and 0.0466363, 0.0433544 and 0.0489214 fF/um, the values printed in the
// row 0 0 of Metal 2 RESOVER 0 and the row 1.68 0 of Metal 2 OVER 0 in each rule file
TEST(RouteRules, ReadsMet1AtMinimumWidth)
{
    RouteRules rules = read_route_rules(kit_files(), "met1", 0.14);
    EXPECT_EQ(rules.layer.routing_number, 2);
    EXPECT_EQ(rules.layer.line_number, 100);
    EXPECT_EQ(rules.layer.width_line, 107);
    EXPECT_DOUBLE_EQ(rules.layer.width, 0.14);
    EXPECT_EQ(rules.nominal.metal, 2);
    EXPECT_DOUBLE_EQ(rules.nominal.width, 0.14);

    EXPECT_NEAR(rules.nominal.r_per_um, 1.23763, 1e-12);
    EXPECT_NEAR(rules.minimum.r_per_um, 0.93671, 1e-12);
    EXPECT_NEAR(rules.maximum.r_per_um, 1.66468, 1e-12);
    EXPECT_NEAR(rules.nominal.c_per_um, 0.0466363e-15, 1e-27);
    EXPECT_NEAR(rules.minimum.c_per_um, 0.0433544e-15, 1e-27);
    EXPECT_NEAR(rules.maximum.c_per_um, 0.0489214e-15, 1e-27);
    EXPECT_EQ(rules.nominal.r_line, 15);
    EXPECT_EQ(rules.maximum.c_line, 88);

    EXPECT_EQ(rules.temperature.model, "sky130_fd_pr__res_generic_m1");
    EXPECT_EQ(rules.temperature.model_line, 29);
    EXPECT_DOUBLE_EQ(rules.temperature.tnom, 30.0);
    EXPECT_DOUBLE_EQ(rules.temperature.tc1, 3.179e-3);
    EXPECT_DOUBLE_EQ(rules.temperature.tc2, 3.094e-7);
    EXPECT_EQ(rules.temperature.tc1_text, "{tc1rm1}");
    EXPECT_EQ(rules.temperature.tc1_line, 18);
    EXPECT_EQ(rules.temperature.tc2_line, 19);
}

TEST(RouteRules, NumbersRoutingLayersInLefOrder)
{
    const std::string lef = fixtures + "sky130_fd_sc_hd__nom.tlef";
    LefLayer li1 = read_lef_routing_layer(lef, "li1");
    LefLayer met1 = read_lef_routing_layer(lef, "met1");
    LefLayer met2 = read_lef_routing_layer(lef, "met2");
    EXPECT_EQ(li1.routing_number, 1);
    EXPECT_EQ(met1.routing_number, 2);
    EXPECT_EQ(met2.routing_number, 3);
    EXPECT_DOUBLE_EQ(li1.width, 0.17);
    EXPECT_DOUBLE_EQ(met2.width, 0.14);
}

TEST(RouteRules, ReadsTemperatureOfLi1)
{
    MetalTemperature li1 = read_metal_temperature(fixtures + "sky130_fd_pr__model__r+c.model.spice", "li1");
    EXPECT_EQ(li1.model, "sky130_fd_pr__res_generic_l1");
    EXPECT_DOUBLE_EQ(li1.tc1, 6.045e-4);
    EXPECT_DOUBLE_EQ(li1.tc2, -3.693e-7);
}

// the row of no coupling is the widest spacing wherever it stands in the table
TEST(RouteRules, RowOfNoCouplingMayStandFirst)
{
    RouteRules rules = read_route_rules(with_nominal("widest_first.nom.calibre"), "met1", 0.14);
    EXPECT_NEAR(rules.nominal.c_per_um, 0.0466363e-15, 1e-27);
    EXPECT_EQ(rules.nominal.c_line, 77);
}

TEST(RouteRules, RefusesRowOfNoCouplingBelowTheWidestSpacing)
{
    expect_rules_refused(with_nominal("not_widest.nom.calibre"), "met1", 0.14,
                         "not_widest.nom.calibre:88: the row of no coupling of table 'Metal 2 OVER 0' is not its widest spacing");
}

TEST(RouteRules, RefusesWidthWithoutRule)
{
    expect_rules_refused(kit_files(), "met1", 0.2,
                         "rules.openrcx.sky130A.nom.calibre:14: no rule of met1 at width 0.2 um: the Metal 2 tables hold width 0.14 um only");
    expect_rules_refused(kit_files(), "met1", 0.1400001, "no rule of met1 at width 0.1400001 um");
}

TEST(RouteRules, RefusesLayerMissingFromLef)
{
    expect_rules_refused(kit_files(), "met6", 0.14, "sky130_fd_sc_hd__nom.tlef:0: no layer 'met6'");
}

TEST(RouteRules, RefusesLayerMissingFromRules)
{
    expect_rules_refused(kit_files(), "met2", 0.14, "rules.openrcx.sky130A.nom.calibre:0: no table 'Metal 3 RESOVER 0'");
    expect_rules_refused(with_nominal("layerless.nom.calibre"), "met1", 0.14,
                         "layerless.nom.calibre:0: no table 'Metal 2 RESOVER 0'");
}

TEST(RouteRules, RefusesLayerThatDoesNotRoute)
{
    expect_rules_refused(kit_files(), "mcon", 0.17, "sky130_fd_sc_hd__nom.tlef:86: layer 'mcon' is of TYPE CUT, not ROUTING");
}

TEST(RouteRules, RefusesLefWidthOtherThanTheRules)
{
    RouteFiles files = kit_files();
    files.lef = cases + "wide_met1.tlef";
    expect_rules_refused(files, "met1", 0.14,
                         "rules.openrcx.sky130A.nom.calibre:14: the Metal 2 tables have width 0.14 um where");
    expect_rules_refused(files, "met1", 0.14, "wide_met1.tlef:107 gives met1 WIDTH 0.15 um");
}

TEST(RouteRules, RefusesLefLayerWithoutEnd)
{
    RouteFiles files = kit_files();
    files.lef = cases + "unclosed_met1.tlef";
    expect_rules_refused(files, "met1", 0.14, "unclosed_met1.tlef:100: layer 'met1' has no END before the LAYER of line 131");
}

TEST(RouteRules, RefusesGarbledRows)
{
    expect_rules_refused(with_nominal("garbled_row.nom.calibre"), "met1", 0.14,
                         "garbled_row.nom.calibre:15: '0.0012x3763' in a row of table 'Metal 2 RESOVER 0' is no number");
    expect_rules_refused(with_nominal("short_row.nom.calibre"), "met1", 0.14,
                         "short_row.nom.calibre:78: a row of table 'Metal 2 OVER 0' needs 4 numbers, not 3");
    expect_rules_refused(with_nominal("wrong_count.nom.calibre"), "met1", 0.14,
                         "wrong_count.nom.calibre:88: table 'Metal 2 OVER 0' holds 11 rows where its DIST count is 12");
    expect_rules_refused(with_nominal("two_zero_rows.nom.calibre"), "met1", 0.14,
                         "two_zero_rows.nom.calibre:16: table 'Metal 2 RESOVER 0' has a second row of 0 0, the first on line 15");
}

TEST(RouteRules, RefusesTableWithoutEnd)
{
    expect_rules_refused(with_nominal("no_end.nom.calibre"), "met1", 0.14,
                         "no_end.nom.calibre:13: table 'Metal 2 RESOVER 0' has no END DIST before line 71");
}

TEST(RouteRules, RefusesMissingFile)
{
    expect_rules_refused(with_nominal("does_not_exist.calibre"), "met1", 0.14, "does_not_exist.calibre:0: cannot open");
}

TEST(RouteRules, RefusesMissingModelOrParameter)
{
    RouteFiles files = kit_files();
    files.models = cases + "modelless.model.spice";
    expect_rules_refused(files, "met1", 0.14, "modelless.model.spice:0: no .model sky130_fd_pr__res_generic_m1");
    files.models = cases + "without_tc2rm1.model.spice";
    expect_rules_refused(files, "met1", 0.14, "without_tc2rm1.model.spice:28: tc2r = {tc2rm1} names no .param");
    files.models = cases + "garbled_tc1rm1.model.spice";
    expect_rules_refused(files, "met1", 0.14,
                         "garbled_tc1rm1.model.spice:18: tc1r of .model sky130_fd_pr__res_generic_m1 is no number: '3.1x79e-3'");
}

// the nominal and min files swapped put min above nom, and nominal and max swapped put max below it
TEST(RouteRules, RefusesBoundsOnTheWrongSide)
{
    RouteFiles swapped = kit_files();
    std::swap(swapped.rules_nominal, swapped.rules_minimum);
    expect_rules_refused(swapped, "met1", 0.14,
                         "rules.openrcx.sky130A.nom.calibre:15: min r 1.23763 ohm/um lies above the nominal 0.93671");
    swapped = kit_files();
    std::swap(swapped.rules_nominal, swapped.rules_maximum);
    expect_rules_refused(swapped, "met1", 0.14,
                         "rules.openrcx.sky130A.nom.calibre:15: max r 1.23763 ohm/um lies below the nominal 1.66468");
}

TEST(RouteRules, RefusesBoundEqualToNominal)
{
    RouteFiles same = kit_files();
    same.rules_minimum = same.rules_nominal;
    expect_rules_refused(same, "met1", 0.14, "min r 1.23763 ohm/um equals the nominal 1.23763 ohm/um of");
    same = kit_files();
    same.rules_maximum = same.rules_nominal;
    expect_rules_refused(same, "met1", 0.14, "and a line's upper bound must be positive");
}

TEST(RouteLine, ReadsBackWithCornersAtTheRules)
{
    RouteRules rules = read_route_rules(kit_files(), "met1", 0.14);
    ScratchFolder folder;
    Line line = read_line_file(folder.file("met1_route.line", write_route_line(rules, two_lengths())));
    EXPECT_EQ(line.name, "met1_route");
    EXPECT_EQ(line.near_port, "drv");
    EXPECT_EQ(line.far_port, "rcv");
    ASSERT_EQ(line.segments.size(), 2u);
    EXPECT_EQ(line.segments[0].sections, 10);
    EXPECT_EQ(line.segments[1].sections, 20);
    EXPECT_NEAR(line.total_r(), 1.23763 * 550.0, 1e-9 * 1.23763 * 550.0);
    EXPECT_NEAR(line.total_c(), 0.0466363e-15 * 550.0, 1e-9 * 0.0466363e-15 * 550.0);

    Parameters mean = Parameters::mean_of(line);
    Parameters low = bound_corner(line, [](int) { return -1.0; });
    Parameters high = bound_corner(line, [](int) { return 1.0; });
    const double share[] = {20.0, 17.5};
    for (int i = 0; i < 2; ++i) {
        EXPECT_NEAR(mean.r[i] / share[i] / rules.nominal.r_per_um, 1.0, 1e-9);
        EXPECT_NEAR(mean.c[i] / share[i] / rules.nominal.c_per_um, 1.0, 1e-9);
        EXPECT_NEAR(low.r[i] / share[i] / rules.minimum.r_per_um, 1.0, 1e-6);
        EXPECT_NEAR(low.c[i] / share[i] / rules.minimum.c_per_um, 1.0, 1e-6);
        EXPECT_NEAR(high.r[i] / share[i] / rules.maximum.r_per_um, 1.0, 1e-6);
        EXPECT_NEAR(high.c[i] / share[i] / rules.maximum.c_per_um, 1.0, 1e-6);
        const Segment& segment = line.segments[i];
        ASSERT_TRUE(segment.tnom && segment.tc1 && segment.tc2);
        EXPECT_DOUBLE_EQ(*segment.tnom, 30.0);
        EXPECT_DOUBLE_EQ(*segment.tc1, 3.179e-3);
        EXPECT_DOUBLE_EQ(*segment.tc2, 3.094e-7);
    }
}

TEST(RouteLine, CommentsNameEverySource)
{
    RouteShape shape = two_lengths();
    shape.near_port = "a";
    shape.far_port = "b";
    std::string text = write_route_line(read_route_rules(kit_files(), "met1", 0.14), shape);
    for (const std::string& part :
         {std::string("written by elspread route"), "met1 is routing layer 2 of " + fixtures + "sky130_fd_sc_hd__nom.tlef:100",
          std::string("its WIDTH 0.14 um on line 107, so Metal 2 of the rules"), std::string("table Metal 2 RESOVER 0"),
          "nominal 1.23763 ohm/um, " + fixtures + "rules.openrcx.sky130A.nom.calibre:15",
          "min 0.93671 ohm/um, " + fixtures + "rules.openrcx.sky130A.min.calibre:15", std::string("table Metal 2 OVER 0"),
          "max 0.0489214 fF/um, " + fixtures + "rules.openrcx.sky130A.max.calibre:88",
          ".model sky130_fd_pr__res_generic_m1 of " + fixtures + "sky130_fd_pr__model__r+c.model.spice:29",
          std::string("tc1r = {tc1rm1} on line 18 and tc2r = {tc2rm1} on line 19"),
          std::string("lengths 200, 350 um in 10, 20 equal sections"), std::string(".line met1_route near=a far=b\n")})
        EXPECT_NE(text.find(part), std::string::npos) << part << "\n" << text;
}

TEST(RouteLine, RefusesShapeOutOfStep)
{
    RouteRules rules = read_route_rules(kit_files(), "met1", 0.14);
    RouteShape shape = two_lengths();
    shape.sections = {10};
    expect_refused([&] { write_route_line(rules, shape); }, "route met1_route has 2 lengths and 1 section counts");
    shape = two_lengths();
    shape.lengths[1] = 0.0;
    expect_refused([&] { write_route_line(rules, shape); }, "route lengths must be positive, not 0");
    shape = two_lengths();
    shape.far_port = "drv";
    expect_refused([&] { write_route_line(rules, shape); }, "near and far name one node");
}

}
}
