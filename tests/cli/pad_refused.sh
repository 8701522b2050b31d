#!/bin/sh
# usage: pad_refused.sh ELSPREAD SPICE FOLDER
# The netlist's gpiov2 stand-in has no clamp to swap, so pad-netlist must fail on the count and leave
# no netlist behind.
set -u
elspread=$1
kit=$2
netlist=$3/refused_pad.spice
rm -f "$netlist" "$netlist.partial"
if "$elspread" pad-netlist --kit "$kit" --cell sky130_fd_io__top_gpiov2 -o "$netlist" > /dev/null 2> "$netlist.err"; then
    echo "pad-netlist wrote a netlist that should have been refused"
    exit 1
fi
grep -q "reaches 0 clamps to swap where 1 was expected" "$netlist.err" || { echo "pad-netlist failed for another reason:"; cat "$netlist.err"; exit 1; }
if [ -e "$netlist" ] || [ -e "$netlist.partial" ]; then
    echo "a refused netlist left a file behind"
    exit 1
fi
echo "refused with no file written"
