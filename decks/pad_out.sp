* @CELL@ OUT to PAD at @CORNER@: one edge a run, a straight ramp on OUT, PAD loaded by one capacitor
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMPERATURE@

* supplies and tied ports from the port list
@SUPPLIES@

* the driver is on; each run sets the ramp on OUT and the load
Voe_n oe_n 0 0
Vout out 0 pwl(0 0 1n 0 1.1n @OUT_HIGH@)
Cload pad 0 1p

@INSTANCE@

.control
set num_threads = 1
option noinit
save v(out) v(pad)
@RUNS@
.endc
.end
