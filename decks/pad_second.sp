* @CELL@ OUT to PAD at @CORNER@, a second simulation of one grid point: a rising edge at a fixed 10 ps
* step with no stop condition
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMPERATURE@

* supplies and tied ports from the port list
@SUPPLIES@

* OUT rises at 1 ns over its slew divided by the share of the swing between the slew thresholds
Voe_n oe_n 0 0
Vout out 0 pwl(0 0 1n 0 @RISE_END@ @OUT_HIGH@)
Cload pad 0 @LOAD@

@INSTANCE@

.control
set num_threads = 1
option noinit
save v(out) v(pad)
tran 10p 9n
meas tran cell_rise trig v(out) val=@IN_LEVEL@ rise=1 targ v(pad) val=@OUT_LEVEL@ rise=1
meas tran rise_transition trig v(pad) val=@LOWER@ rise=1 targ v(pad) val=@UPPER@ rise=1
meas tran reached max v(pad)
.endc
.end
