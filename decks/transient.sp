* transient of line @LINE@: the full ladder and its reduced models on one time grid
@INCLUDES@
@PARAMETERS@

* one ramp through the source resistance for each net, each far end loaded
@NETS@

* the latest far end, whose 50% crossing starts each run's window
Blatest latest 0 V = @LATEST@

.control
option reltol=1e-6
option noinit
option numdgt=15
set wr_singlescale
set wr_vecnames
@RUNS@
.endc
.end
