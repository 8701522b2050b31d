# Each path's arrival at its driver pin and at its pad pin, and the driver pin's slew, from the input ports at
# time zero. The two-pole wire model follows these routes' ramp responses, where the default Elmore model
# runs slow on a fast driver into a long route (reports/paths.md gives both). The read-back, which needs the
# default model, runs in spef_readback.tcl, since OpenSTA keeps the first model's reduced parasitics.
set_delay_calculator dmp_ceff_two_pole
source sta/paths_design.tcl

# report_arrival and report_slews print min:max pairs for rise and fall, of which the max is taken
proc rise_fall {text pattern} {
    if {![regexp $pattern $text -> rise_least rise fall_least fall]} {
        error "paths.tcl: unparsed report '$text'"
    }
    return [list $rise $fall]
}

set pair {([-0-9.e]+):([-0-9.e]+)}
foreach route $routes {
    lassign $route output net load
    foreach pin [list $output $load] {
        lassign [rise_fall [report_text report_arrival $pin] "r $pair f $pair"] rise fall
        puts "arrival [get_full_name $pin] rise $rise fall $fall"
    }
    lassign [rise_fall [report_text report_slews $output] "\\^ $pair v $pair"] rise fall
    puts "slew [get_full_name $output] rise $rise fall $fall"
}
