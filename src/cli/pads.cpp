#include "cli/commands.hpp"
#include "cli/shared.hpp"

#include "elspread/reduction/cards.hpp"
#include "elspread/reduction/numbers.hpp"
#include "elspread/spice/device_count.hpp"
#include "elspread/spice/pad_deck.hpp"
#include "elspread/spice/pad_extraction.hpp"
#include "elspread/spice/pad_netlist.hpp"
#include "elspread/spice/writer.hpp"

namespace elspread::cli {

int run_pad_netlist(const Options& options)
{
    PadNetlist netlist = prepare_pad_netlist(options.kit, options.cell);
    write_file(options.output, netlist.text);
    print("clamps_swapped", netlist.edits.clamps_swapped);
    print("resistors_wrapped", netlist.edits.resistors_wrapped);
    print("subcircuits", netlist.subcircuits);
    return 0;
}

int run_pad_extracted(int argc, char** argv)
{
    Named named = named_arguments(argc, argv, 2,
                                  {"--extracted", "--kit", "--cell", "--ports", "--expected", "--differences", "-o", "--shunt",
                                   "--capacitors"},
                                  {"--extracted", "--kit", "--cell", "--ports", "--expected", "--differences", "-o"});
    ExtractionSettings settings;
    settings.cell = named["--cell"];
    settings.kit_ports = subcircuit_ports(named["--kit"], settings.cell);
    for (const PadPort& port : read_pad_ports(named["--ports"], settings.cell).ports)
        if (port.role == "supply") settings.supplies.insert(port.name);
    if (named.count("--shunt") && (!parse_spice_number(named["--shunt"], settings.shunt) || settings.shunt <= 0.0))
        throw InputError("--shunt takes a resistance in ohm, not '" + named["--shunt"] + "'");
    if (named.count("--capacitors")) {
        if (named["--capacitors"] != "merged" && named["--capacitors"] != "extracted")
            throw InputError("--capacitors takes merged or extracted, not '" + named["--capacitors"] + "'");
        settings.merge_capacitors = named["--capacitors"] == "merged";
    }

    std::string extracted = read_file_text(named["--extracted"], "extraction");
    ExtractedNetlist netlist = prepare_extracted_netlist(extracted, named["--extracted"], settings);

    // the device count that stands in for the match against the kit's schematic
    DeviceComparison comparison = compare_device_counts(
        count_devices(read_file_text(named["--kit"], "schematic"), named["--kit"], settings.cell),
        count_devices(extracted, named["--extracted"], settings.cell),
        read_expected_differences(read_file_text(named["--differences"], "differences"), named["--differences"]));
    print("schematic_devices", comparison.schematic.merged);
    print("layout_devices", comparison.layout.merged);
    for (const ExpectedDifference& difference : comparison.differences)
        print("difference", describe(difference.key) + ": schematic " + std::to_string(difference.schematic) + ", layout " +
                                std::to_string(difference.layout));

    // every count printed before the first that differs fails
    print("clamps_swapped", netlist.counts.clamps_swapped);
    print("zero_capacitors", netlist.counts.zero_capacitors);
    print("shorted_resistors", netlist.counts.shorted_resistors);
    print("parallel_capacitors", netlist.counts.parallel_capacitors);
    print("floating_nodes", netlist.counts.floating_nodes);
    print("output_drivers", netlist.counts.output_drivers);
    print("devices", netlist.devices);
    print("resistors", netlist.resistors);
    print("capacitors", netlist.capacitors);
    print("capacitance", netlist.capacitance);
    for (const std::string& node : netlist.floating) print("floating", node);

    ExtractionCounts expected = read_extraction_counts(named["--expected"]);
    if (!settings.merge_capacitors) {
        expected.zero_capacitors = 0;
        expected.parallel_capacitors = 0;
    }
    check_extraction_counts(netlist.counts, expected, named["--extracted"]);

    // The flat netlist's operating points failed or took minutes at ngspice's default abstol of 1 pA: gmin
    // and source stepping failed after 164 s in one state, and with PAD pulled high and the driver off the
    // transient start did not end in 25 minutes, taking steps of a fraction of a picosecond. At 100 pA
    // dynamic gmin stepping converged in each of four states in about 4 s, and an OUT to PAD delay moved
    // by 4e-6 of itself. KLU solves the netlist about three times faster than Sparse at the same values.
    std::string text = "* " + settings.cell + " extracted by Magic with capacitances, prepared by elspread pad-extracted from " +
                       named["--extracted"] + "\n.option klu abstol=1e-10\n" + netlist.text;
    write_file(named["-o"], text);
    return 0;
}

}
