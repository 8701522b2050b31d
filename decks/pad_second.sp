* @CELL@ OUT to PAD at @CORNER@, a second simulation of one grid point: both edges in one run, a fixed
* 10 ps step and no stop condition
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMPERATURE@

* supplies and tied ports from the port list
@SUPPLIES@

* OUT rises at 1 ns and falls at 29 ns, each ramp over its slew divided by the share of the swing
* between the slew thresholds
Voe_n oe_n 0 0
Vout out 0 pwl(0 0 1n 0 @RISE_END@ @OUT_HIGH@ 29n @OUT_HIGH@ @FALL_END@ 0)
Cload pad 0 @LOAD@

@INSTANCE@

.control
set num_threads = 1
option noinit
save v(out) v(pad)
tran 10p 37n
meas tran cell_rise trig v(out) val=@IN_LEVEL@ rise=1 targ v(pad) val=@OUT_LEVEL@ rise=1
meas tran rise_transition trig v(pad) val=@LOWER@ rise=1 targ v(pad) val=@UPPER@ rise=1
meas tran cell_fall trig v(out) val=@IN_LEVEL@ fall=1 targ v(pad) val=@OUT_LEVEL@ fall=1
meas tran fall_transition trig v(pad) val=@UPPER@ fall=1 targ v(pad) val=@LOWER@ fall=1
.endc
.end
