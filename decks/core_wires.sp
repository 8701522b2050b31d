* the routes of the core paths alone, each driven by a straight ramp at OpenSTA's slew at its driver pin and loaded by its pad pin's capacitance
@INCLUDES@
@PARAMETERS@

* for each wire its source, its full ladder and its load
@NETS@

.control
set num_threads = 1
option noinit
@RUNS@
.endc
.end
