#!/bin/sh
# usage: pad_views_bench.sh ELSPREAD KITLIB CASES FOLDER
# benches/pad_views on a view written by pad-release and on the same view with the kit's one attribute that
# OpenSTA warns on: the second counts one warning. A folder with no timing view fails.
set -eu
elspread=$1
kit=$2
cases=$3
folder=$4
root=$(pwd)
rm -rf "$folder"
mkdir -p "$folder/empty/build/lib/tt/timing" "$folder/views/build/lib/tt/timing"
"$elspread" pad-release --kit "$kit" --cell sky130_fd_io__top_gpiov2 --measures "$cases/extracted_pass" \
    --pending "$cases/pending_without_row" --timing "$folder/views/build/lib/tt/timing/clean.lib" --signoff "$folder/signoff/clean.lib" > /dev/null
sed 's/^\( *\)delay_model : .*$/&\n\1default_fanout_load : 0.0;/' "$folder/views/build/lib/tt/timing/clean.lib" \
    > "$folder/views/build/lib/tt/timing/warned.lib"
grep -q "default_fanout_load" "$folder/views/build/lib/tt/timing/warned.lib"
ln -s "$root/sta" "$folder/views/sta"
ln -s "$root/sta" "$folder/empty/sta"
(cd "$folder/views" && SIGNOFF_DIR=out sh "$root/benches/pad_views")
if (cd "$folder/empty" && SIGNOFF_DIR=out sh "$root/benches/pad_views"); then
    echo "pad_views_bench.sh: an empty timing folder passed"
    exit 1
fi
