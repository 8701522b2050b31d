* @CELL@ into line @LINE@ at @CORNER@: one ramp on OUT drives two pads, one into the full ladder and one into a reduced model
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
@INCLUDES@
.temp @TEMPERATURE@
@PARAMETERS@

* supplies and tied ports from the port list
@SUPPLIES@

* the drivers are on; each run sets the ramp on OUT
Voe_n oe_n 0 0
Vout out 0 pwl(0 0 1n 0 1.1n @OUT_HIGH@)

* for each net a pad, its line and the far end's load
@NETS@

* the later far end, on which each run stops
Blatest latest 0 V = @LATEST@

.control
set num_threads = 1
option noinit
rusage totalcputime
@RUNS@
.endc
.end
