#!/bin/sh
# usage: pad_extract.sh ELSPREAD FOLDER
# The kit's sky130_fd_sc_hd__inv_1 extracted by the pads' extraction keeps its schematic's port names and
# passes the port check, the device count and the preparation; the same layout with a metal1 bar across
# both rails fails as a supply short.
set -eu
elspread=$1
folder=$2
cases=tests/cases/extraction
cell=sky130_fd_sc_hd__inv_1
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rm -rf "$folder"
mkdir -p "$folder"

prepare() {
    "$elspread" pad-extracted --extracted "$1/$cell.spice" --kit "$kit/spice/sky130_fd_sc_hd.spice" --cell $cell \
        --ports $cases/$cell.ports --expected $cases/$cell.extraction --differences $cases/$cell.differences -o "$1/prepared.spice"
}

sh scripts/pad-extract "$kit/gds/sky130_fd_sc_hd.gds" $cell "$folder/clean"
prepare "$folder/clean"
grep "^\.subckt $cell VNB VPB VGND VPWR A Y$" "$folder/clean/prepared.spice"

"$PYTHON_EXE" $cases/draw_short.py "$kit/gds/sky130_fd_sc_hd.gds" $cell "$folder/short.gds"
sh scripts/pad-extract "$folder/short.gds" $cell "$folder/short"
if prepare "$folder/short" 2> "$folder/short.err"; then
    echo "pad_extract.sh: the shorted layout passed"
    exit 1
fi
cat "$folder/short.err"
