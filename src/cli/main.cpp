#include "cli/commands.hpp"
#include "cli/options.hpp"

#include "elspread/reduction/line.hpp"

#include <exception>
#include <iostream>

using namespace elspread;
using namespace elspread::cli;

int main(int argc, char** argv)
{
    try {
        std::string command = argc > 1 ? argv[1] : "";
        if (command == "pad-extracted") return run_pad_extracted(argc, argv);
        if (command == "pad-decks") return run_pad_decks(argc, argv);
        if (command == "pad-measures") return run_pad_measures(argc, argv);
        if (command == "pad-deviation") return run_pad_deviation(argc, argv);
        if (command == "pad-readback") return run_pad_readback(argc, argv);
        if (command == "pad-between") return run_pad_between(argc, argv);
        if (command == "pad-between-check") return run_pad_between_check(argc, argv);
        if (command == "pad-liberty") return run_pad_liberty(argc, argv);
        if (command == "pad-median") return run_pad_median(argc, argv);
        if (command == "pad-release") return run_pad_release(argc, argv);
        if (command == "pad-view-arcs") return run_pad_view_arcs(argc, argv);
        if (command == "pad-second") return run_pad_second(argc, argv);
        if (command == "pad-second-check") return run_pad_second_check(argc, argv);
        if (command == "pad-high-impedance") return run_pad_high_impedance(argc, argv);
        if (command == "pad-high-impedance-check") return run_pad_high_impedance_check(argc, argv);
        if (command == "pad-path") return run_pad_path(argc, argv);
        if (command == "pad-path-check") return run_pad_path_check(argc, argv);
        if (command == "board-core") return run_board_core(argc, argv);
        if (command == "route") return run_route(argc, argv);
        if (command == "core-path") return run_core_path(argc, argv);
        if (command == "core-path-check") return run_core_path_check(argc, argv);
        if (command == "core-wires") return run_core_wires(argc, argv);
        if (command == "core-wires-check") return run_core_wires_check(argc, argv);
        if (command == "core-spef") return run_core_spef(argc, argv);
        if (command == "core-spef-readback") return run_core_spef_readback(argc, argv);
        if (command == "core-corner") return run_core_corner(argc, argv);
        if (command == "spef") return run_spef(argc, argv);
        if (command == "spef-readback") return run_spef_readback(argc, argv);
        Options options = parse_arguments(argc, argv);
        if (options.command == "moments") return run_moments(options);
        if (options.command == "passivity") return run_passivity(options);
        if (options.command == "reduce") return run_reduce(options);
        if (options.command == "netlist") return run_netlist(options);
        if (options.command == "response") return run_response(options);
        if (options.command == "band") return run_band(options, options.from_hz);
        if (options.command == "playback") return run_playback(options);
        if (options.command == "playback-check") return run_playback_check(options);
        if (options.command == "sample") return run_sample(options);
        if (options.command == "montecarlo") return run_montecarlo(options);
        if (options.command == "montecarlo-check") return run_montecarlo_check(options);
        if (options.command == "transient") return run_transient(options);
        if (options.command == "transient-check") return run_transient_check(options);
        if (options.command == "transient-floors") return run_transient_floors(options);
        if (options.command == "pad-netlist") return run_pad_netlist(options);
        if (options.command == "corners") return run_corners(options);
        throw InputError("unknown command '" + options.command + "'\n" + usage);
    } catch (const std::exception& error) {
        std::cout.flush();
        std::cerr << "elspread: " << error.what() << "\n";
        return 1;
    }
}
