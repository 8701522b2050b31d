#!/bin/sh
# usage: pad_between.sh ELSPREAD KITLIB CASES RUNS FOLDER [fails]
# Writes a view from CASES/measures, looks it up in OpenSTA at every point of CASES/RUNS, and checks the
# runs against it. With 'fails' the check must exit non-zero.
set -u
elspread=$1
kit=$2
cases=$3
runs=$4
folder=$5
expected=${6:-passes}
rm -rf "$folder"
mkdir -p "$folder/sta"
"$elspread" pad-liberty --kit "$kit" --cell sky130_fd_io__top_gpiov2 --measures "$cases/measures" -o "$folder/view.lib" > /dev/null || exit 1
"$elspread" pad-between --liberty "$folder/view.lib" --cell sky130_fd_io__top_gpiov2 --slew-top 1500p --load-top 14p \
    --input-load-top 100f || exit 1

here=$(cd "$(dirname "$0")/../.." && pwd)
sed "s/PAD_CELL/sky130_fd_io__top_gpiov2/" "$here/sta/pad_top.v" > "$folder/sta/pad_top.v"
for csv in "$cases/$runs"/*.csv; do
    arc=$(basename "$csv" .csv)
    case $arc in
        output) from=OUT ;;
        *) from=OE_N ;;
    esac
    index=0
    tail -n +2 "$csv" | while IFS=, read -r slew load rest; do
        LIBERTY="$folder/view.lib" NETLIST="$folder/sta/pad_top.v" FROM=$from TO=PAD \
            SLEW_NS=$(awk -v value="$slew" 'BEGIN { printf "%.9g", value * 1e9 }') \
            LOAD_PF=$(awk -v value="$load" 'BEGIN { printf "%.9g", value * 1e12 }') \
            sta -no_init -no_splash -exit "$here/sta/pad_readback.tcl" > "$folder/sta/sta_${arc}_$index.log" 2>&1
        index=$((index + 1))
    done
done

"$elspread" pad-between-check --liberty "$folder/view.lib" --cell sky130_fd_io__top_gpiov2 --runs "$cases/$runs" \
    --logs "$folder/sta" --csv "$folder/between.csv" 2>&1
status=$?
if [ "$expected" = fails ]; then
    [ $status -ne 0 ] || { echo "pad_between.sh: the check passed where it must fail"; exit 1; }
    exit 0
fi
[ $status -eq 0 ] || exit 1
cat "$folder/between.csv"
