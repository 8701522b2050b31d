# Reads one Liberty view and prints the pad cells it holds and their timing arcs. LIBERTY comes from the
# environment.
read_liberty $env(LIBERTY)
set cells [get_lib_cells -quiet */sky130_fd_io__top_*]
set arcs 0
foreach cell $cells {
    foreach arc_set [$cell timing_arc_sets] {
        incr arcs
    }
}
puts "pad_cells [llength $cells]"
puts "arc_sets $arcs"
