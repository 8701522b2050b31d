#!/bin/sh
# usage: pad_kit_median.sh FOLDER
# benches/pad_kit_median on measures written here and a stand-in for elspread that reports which arcs the
# timing view holds: the largest median of the held arcs is picked in either order of the two medians, an
# absent arc's median is passed over, and a missing median or a garbled arc report fails.
set -u
folder=$1
root=$(pwd)
cell=sky130_fd_io__top_gpiov2
rm -rf "$folder"

run() {
    case_folder=$folder/$1
    mkdir -p "$case_folder/build/pads/tt/$cell"
    printf '#!/bin/sh\nprintf "%s"\n' "$2" > "$case_folder/build/elspread"
    chmod +x "$case_folder/build/elspread"
    for arc in output enable disable; do
        printf 'cell,corner,arc_class,related_pin,pin,timing_type,table,slew_ns,load_pf,ours_ns,kit_ns,rel_err\n' \
            > "$case_folder/build/pads/tt/$cell/kit_$arc.csv"
    done
    printf 'x,x,x,x,x,x,cell_rise,0.01,0.01,1,1.05,-0.0476\nx,x,x,x,x,x,cell_fall,0.01,0.01,1,0.9,0.111\n' \
        >> "$case_folder/build/pads/tt/$cell/kit_output.csv"
    printf 'x,x,x,x,x,x,cell_rise,0.01,0.01,1,1.02,-0.0196\n' >> "$case_folder/build/pads/tt/$cell/kit_enable.csv"
    printf 'median_rel_err = %s\n' "$3" > "$case_folder/build/pads/tt/$cell/median_output.txt"
    printf 'median_rel_err = %s\n' "$4" > "$case_folder/build/pads/tt/$cell/median_enable.txt"
    printf 'median_rel_err = 0.5\n' > "$case_folder/build/pads/tt/$cell/median_disable.txt"
    (cd "$case_folder" && SIGNOFF_DIR=out sh "$root/benches/pad_kit_median")
}

held='output = held\nenable = held\ndisable = absent\ninput = absent\n'
echo "output larger:"
run first "$held" 0.0801 0.0432
echo "enable larger:"
run second "$held" 0.0432 0.0801
echo "missing median:"
run missing "$held" "" 0.0432 && { echo "pad_kit_median.sh: a missing median passed"; exit 1; }
echo "garbled arcs:"
run garbled 'output = held\nenable = maybe\ndisable = absent\ninput = absent\n' 0.0801 0.0432 &&
    { echo "pad_kit_median.sh: a garbled arc report passed"; exit 1; }
echo "pad_kit_median.sh: done"
