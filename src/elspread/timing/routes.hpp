#pragma once

#include <string>
#include <vector>

namespace elspread {

// A layer of a tech LEF, numbered by its place among the TYPE ROUTING layers in file order from 1, which
// is the number the openrcx rule files give it (li1 is Metal 1, met1 Metal 2). Its WIDTH is in um.
struct LefLayer {
    std::string file;
    std::string name;
    int routing_number = 0;
    double width = 0.0;
    int line_number = 0;
    int width_line = 0;
};

// A layer the LEF does not hold as a routing layer, a layer named twice, a routing layer without one
// WIDTH and a block without its END fail with the file and line.
LefLayer read_lef_routing_layer(const std::string& path, const std::string& layer);

// One layer of an openrcx rule file: the width of its tables in um, the resistance per um (ohm) from the
// row 0 0 of table `Metal N RESOVER 0` and the capacitance to substrate per um (farad) from the row of
// no coupling, the widest spacing, of table `Metal N OVER 0`, with the lines of both rows.
struct LayerRules {
    std::string file;
    int metal = 0;
    double width = 0.0;
    int width_line = 0;
    double r_per_um = 0.0;
    int r_line = 0;
    double c_per_um = 0.0;
    int c_line = 0;
};

// A missing table, a table given twice, a row that is not four numbers, a row count other than the
// table's DIST count, a table without its END DIST, and a missing or repeated row fail with the file
// and line.
LayerRules read_openrcx_layer(const std::string& path, int metal);

// The temperature model of a layer's resistor, .model sky130_fd_pr__res_generic_X of the kit's
// r+c model file (li1 is l1, met1 m1 and so on), with each value's .param resolved. A value given as a
// number has the model's line as its own.
struct MetalTemperature {
    std::string file;
    std::string model;
    int model_line = 0;
    double tnom = 0.0;
    double tc1 = 0.0;
    double tc2 = 0.0;
    std::string tc1_text;
    std::string tc2_text;
    int tc1_line = 0;
    int tc2_line = 0;
};

MetalTemperature read_metal_temperature(const std::string& path, const std::string& layer);

struct RouteFiles {
    std::string rules_nominal;
    std::string rules_minimum;
    std::string rules_maximum;
    std::string lef;
    std::string models;
};

// A layer's per-um r and c at one width: the nominal rules give the means, the min rules the lower and
// the max rules the upper bounds.
struct RouteRules {
    LefLayer layer;
    LayerRules nominal;
    LayerRules minimum;
    LayerRules maximum;
    MetalTemperature temperature;
};

// Every rule file's tables must have the LEF's WIDTH of the layer and the width asked, and min must lie
// below nom and max above it for r and c alike, as the line format takes positive bounds only.
RouteRules read_route_rules(const RouteFiles& files, const std::string& layer, double width);

// Lengths in um, each one segment of its count of equal sections.
struct RouteShape {
    std::string name;
    std::string near_port = "drv";
    std::string far_port = "rcv";
    std::vector<double> lengths;
    std::vector<int> sections;
};

// The line file of the route, with comments saying where every value came from. The text is read back
// through the line reader before it is returned.
std::string write_route_line(const RouteRules& rules, const RouteShape& shape);

}
