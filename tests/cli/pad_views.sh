#!/bin/sh
# usage: pad_views.sh ELSPREAD KITLIB CASES FOLDER
# An arc that meets its median under a 'tool:' row is written into the timing view and left out of the
# signoff view, and the two views differ in that arc alone.
set -eu
elspread=$1
kit=$2
cases=$3
folder=$4
rm -rf "$folder"
"$elspread" pad-release --kit "$kit" --cell sky130_fd_io__top_gpiov2 --measures "$cases/extracted_pass" \
    --pending "$cases/pending_tool_row" --timing "$folder/timing/pad.lib" --signoff "$folder/signoff/pad.lib"
timing=$(grep -c 'related_pin : "OUT"' "$folder/timing/pad.lib" || true)
signoff=$(grep -c 'related_pin : "OUT"' "$folder/signoff/pad.lib" || true)
echo "timing view OUT arcs = $timing, signoff view OUT arcs = $signoff"
[ "$timing" -gt 0 ] && [ "$signoff" -eq 0 ] || exit 1
diff "$folder/timing/pad.lib" "$folder/signoff/pad.lib" | grep '^>' && exit 1
echo "the signoff view adds nothing to the timing view"
