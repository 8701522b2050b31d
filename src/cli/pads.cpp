#include "cli/commands.hpp"
#include "cli/shared.hpp"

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

}
