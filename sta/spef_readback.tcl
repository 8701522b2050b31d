# Each route's total capacitance from report_net and its far-end Elmore delay from sta::find_elmore, under
# the default delay model, whose reduced parasitics find_elmore reads. The arrival report first makes
# OpenSTA reduce the route.
source sta/paths_design.tcl

foreach route $routes {
    lassign $route output net load
    report_text report_arrival $load
    set text [report_text report_net $net]
    if {![regexp {Total capacitance: ([0-9.e-]+)-([0-9.e-]+)} $text -> least most]
        && ![regexp {Total capacitance: ([0-9.e-]+)} $text -> most]} {
        error "spef_readback.tcl: no total capacitance for [get_full_name $net]"
    }
    set elmore [sta::find_elmore $output $load rise max]
    puts [format "readback %s total_capacitance_ff %.9g elmore_ps %.9g" [get_full_name $net] [expr {$most * 1e3}] \
        [expr {$elmore * 1e12}]]
}
