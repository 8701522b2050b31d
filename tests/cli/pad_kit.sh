#!/bin/sh
# usage: pad_kit.sh ELSPREAD CELL FOLDER
# The kit is on every machine the project runs on, so an unset PDK_ROOT or a missing kit file fails.
set -eu
mkdir -p "$3"
exec "$1" pad-netlist --kit "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice" --cell "$2" -o "$3/$2.spice"
