#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/writer.hpp"
#include "elspread/timing/header.hpp"
#include "elspread/timing/liberty.hpp"
#include "elspread/timing/liberty_writer.hpp"
#include "elspread/timing/median.hpp"
#include "elspread/timing/pad.hpp"

#include <filesystem>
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

int run_pad_liberty(const Options& options)
{
    Liberty kit = read_liberty_file(options.kit);
    LibertyHeader header = read_header(kit);
    PadCell cell = kit_pad_cell(kit, options.cell);
    read_pin_capacitances(options.measures + "/pins.csv", cell);
    if (!options.no_arc) cell.arc = read_arc_measures(options.measures + "/arc.csv");
    std::string library_name = std::filesystem::path(options.output).stem().string();
    write_file(options.output, write_pad_liberty(header, library_name, cell));
    print("pad_liberty.library", library_name);
    print("pad_liberty.corner", header.name);
    print("pad_liberty.pad_rise_capacitance_f", cell.pad.rise_capacitance);
    print("pad_liberty.pad_fall_capacitance_f", cell.pad.fall_capacitance);
    if (cell.arc) {
        print("pad_liberty.slews", static_cast<double>(cell.arc->slews.size()));
        print("pad_liberty.loads", static_cast<double>(cell.arc->loads.size()));
    } else {
        print("pad_liberty.arc", "left out: " + *options.no_arc);
    }
    print("written", options.output);
    return 0;
}

int run_pad_median(const Options& options)
{
    Liberty kit = read_liberty_file(options.kit);
    Liberty ours = read_liberty_file(options.ours);
    std::vector<TableComparison> comparisons = compare_with_kit(ours, kit, options.cell, *options.when);
    std::vector<double> all_ours;
    std::vector<double> all_kit;
    for (const TableComparison& comparison : comparisons) {
        all_ours.insert(all_ours.end(), comparison.ours.begin(), comparison.ours.end());
        all_kit.insert(all_kit.end(), comparison.kit.begin(), comparison.kit.end());
    }
    print("median_rel_err", median_relative_error(all_ours, all_kit));
    for (const TableComparison& comparison : comparisons)
        print(comparison.kind + "_median_rel_err", median_relative_error(comparison.ours, comparison.kit));
    print("entries", static_cast<double>(all_ours.size()));
    print("mean_signed_rel_err", mean_signed_relative_error(all_ours, all_kit));
    return 0;
}

}
