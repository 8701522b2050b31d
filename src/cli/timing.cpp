#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/numbers.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"

#include <iostream>

namespace elspread::cli {

int run_corners(const Options& options)
{
    std::vector<Corner> corners;
    for (const std::string& path : options.lines) {
        Corner corner = corner_of(read_header(read_liberty_file(path)));
        std::cout << corner.name << " conditions=" << corner.conditions << " process=" << corner_process(corner)
                  << " temperature=" << format_number(corner.temperature) << " voltage=" << format_number(corner.voltage);
        for (const auto& [supply, volts] : corner.supplies) std::cout << " " << supply << "=" << format_number(volts);
        std::cout << "\n";
        corners.push_back(corner);
    }
    print("corners", static_cast<double>(corners.size()));
    if (!options.bounds) return 0;

    CornerBounds bounds = bounding_corners(corners);
    print("slowest", bounds.slowest.name);
    print("slowest.file", bounds.slowest.file);
    print("fastest", bounds.fastest.name);
    print("fastest.file", bounds.fastest.file);
    return 0;
}

}
