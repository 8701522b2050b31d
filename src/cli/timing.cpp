#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/numbers.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"

#include <iostream>

namespace elspread::cli {

int run_corners(const Options& options)
{
    for (const std::string& path : options.lines) {
        Corner corner = corner_of(read_header(read_liberty_file(path)));
        std::cout << corner.name << " process=" << format_number(corner.process)
                  << " temperature=" << format_number(corner.temperature) << " voltage=" << format_number(corner.voltage);
        for (const auto& [supply, volts] : corner.supplies) std::cout << " " << supply << "=" << format_number(volts);
        std::cout << "\n";
    }
    print("corners", static_cast<double>(options.lines.size()));
    return 0;
}

}
