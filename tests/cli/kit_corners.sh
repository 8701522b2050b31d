#!/bin/sh
# usage: kit_corners.sh ELSPREAD
# The kit is on every machine the project runs on, so an unset PDK_ROOT or a missing kit file fails.
set -eu
exec "$1" corners --bounds "$PDK_ROOT"/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_*.lib
