#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/routes.hpp"

#include <cmath>

namespace elspread::cli {

namespace {

std::vector<double> lengths_of(const std::string& text)
{
    std::vector<double> lengths;
    for (const std::string& item : split_list(text)) {
        double length = 0.0;
        if (!parse_spice_number(item, length) || !(length > 0.0))
            throw InputError("--lengths takes positive lengths in um, not '" + item + "'");
        lengths.push_back(length);
    }
    return lengths;
}

std::vector<int> sections_of(const std::string& text)
{
    std::vector<int> sections;
    for (const std::string& item : split_list(text)) {
        double count = 0.0;
        if (!parse_spice_number(item, count) || count != std::floor(count) || count < 1 || count > 1e7)
            throw InputError("--sections takes whole numbers from 1 to 1e7, not '" + item + "'");
        sections.push_back(static_cast<int>(count));
    }
    return sections;
}

}

int run_route(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--name", "--layer", "--width", "--lengths", "--sections", "--rules-nom", "--rules-min",
                                   "--rules-max", "--lef", "--models", "--near", "--far", "-o"},
                                  {"--name", "--layer", "--width", "--lengths", "--sections", "--rules-nom", "--rules-min",
                                   "--rules-max", "--lef", "--models", "-o"});
    double width = 0.0;
    if (!parse_spice_number(named["--width"], width) || !(width > 0.0))
        throw InputError("--width takes a positive width in um, not '" + named["--width"] + "'");
    RouteShape shape;
    shape.name = named["--name"];
    if (named.count("--near")) shape.near_port = named["--near"];
    if (named.count("--far")) shape.far_port = named["--far"];
    shape.lengths = lengths_of(named["--lengths"]);
    shape.sections = sections_of(named["--sections"]);

    RouteFiles files{named["--rules-nom"], named["--rules-min"], named["--rules-max"], named["--lef"], named["--models"]};
    RouteRules rules = read_route_rules(files, named["--layer"], width);
    std::string text = write_route_line(rules, shape);
    write_file(named["-o"], text);

    print("rules_metal", rules.layer.routing_number);
    print("width_um", rules.layer.width);
    print("r_nominal_ohm_per_um", rules.nominal.r_per_um);
    print("r_min_ohm_per_um", rules.minimum.r_per_um);
    print("r_max_ohm_per_um", rules.maximum.r_per_um);
    print("c_nominal_ff_per_um", rules.nominal.c_per_um * 1e15);
    print("c_min_ff_per_um", rules.minimum.c_per_um * 1e15);
    print("c_max_ff_per_um", rules.maximum.c_per_um * 1e15);
    print("tnom", rules.temperature.tnom);
    print("tc1", rules.temperature.tc1);
    print("tc2", rules.temperature.tc2);
    print("segments", static_cast<double>(shape.lengths.size()));
    print("written", named["-o"]);
    return 0;
}

}
