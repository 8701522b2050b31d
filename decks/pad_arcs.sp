* @CELL@ at @CORNER@: one edge of one arc a run, a straight ramp on the arc's input pin
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMPERATURE@

* supplies and tied ports from the port list
@SUPPLIES@

* each run sets OUT, OE_N, the source behind PAD's pull or drive, the resistance between them and the
* loads of PAD and IN
Vout out 0 pwl(0 0 1 0)
Voe_n oe_n 0 pwl(0 0 1 0)
Vpull pull 0 pwl(0 0 1 0)
Rpull pad pull 1e12
Cload pad 0 1p
Cin in 0 1f

@INSTANCE@

.control
set num_threads = 1
option noinit
save v(out) v(oe_n) v(pad) v(in)
@RUNS@
.endc
.end
