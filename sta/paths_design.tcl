# Arguments come from the environment: CORE_LIBERTY (the kit's hd Liberty of the corner), PAD_LIBERTY (the
# pad's timing view), SPEF (the routes at the corner) and SLEW_NS (the input transition of every path).
set_cmd_units -time ns -capacitance pF
read_liberty $env(CORE_LIBERTY)
read_liberty $env(PAD_LIBERTY)
read_verilog sta/paths.v
link_design paths
read_spef $env(SPEF)
set_input_transition $env(SLEW_NS) [all_inputs]

# with_output_to_variable runs its body in a scope of its own, so the object goes into the body by name;
# report_net takes a net's name where the other reports take a pin
proc report_text {command object} {
    set name [get_full_name $object]
    if {$command != "report_net"} {
        set name "\[get_pins $name\]"
    }
    with_output_to_variable text "$command -digits 7 $name"
    return $text
}

# each route as its driver pin, its net and its one load pin
set routes {}
foreach driver [get_cells -filter "ref_name =~ sky130_fd_sc_hd__*"] {
    set output [get_pins -of_objects $driver -filter "direction == output"]
    set net [get_nets -of_objects $output]
    set load [get_pins -of_objects $net -filter "direction == input"]
    if {[llength $load] != 1} {
        error "paths_design.tcl: net [get_full_name $net] has [llength $load] loads, not one"
    }
    lappend routes [list $output $net $load]
}
