* @CELL@ at @CORNER@, a second simulation of one grid point of each arc: the rising table's edge at a
* fixed 10 ps step with no stop condition, measured by this deck's own lines
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMPERATURE@

* supplies and tied ports from the port list
@SUPPLIES@

* every edge starts at 1 ns and ramps over the slew divided by the share of the swing between the slew
* thresholds
Vout out 0 pwl(0 0 1n 0 @RISE_END@ @OUT_HIGH@)
Voe_n oe_n 0 pwl(0 0 1 0)
Vpull pull 0 pwl(0 0 1 0)
Rpull pad pull 1e12
Cload pad 0 @LOAD@
Cin in 0 1f

@INSTANCE@

.control
set num_threads = 1
option noinit
save v(out) v(oe_n) v(pad) v(in) i(voe_n)

* output: OUT rises with the driver on
tran 10p 10n
meas tran output_cell_rise trig v(out) val=@IN_LEVEL@ rise=1 targ v(pad) val=@OUT_LEVEL@ rise=1
meas tran output_rise_transition trig v(pad) val=@LOWER@ rise=1 targ v(pad) val=@UPPER@ rise=1
meas tran output_rise_reached max v(pad)

* enable: OE_N falls with OUT high, and PAD starts low, held by the weak pull
alter @vout[pwl] = [ 0 @OUT_HIGH@ 1 @OUT_HIGH@ ]
alter @voe_n[pwl] = [ 0 @OUT_HIGH@ 1n @OUT_HIGH@ @RISE_END@ 0 ]
alter rpull = @ENABLE_PULL@
tran 10p 10n
meas tran enable_cell_rise trig v(oe_n) val=@IN_LEVEL@ fall=1 targ v(pad) val=@OUT_LEVEL@ rise=1
meas tran enable_rise_transition trig v(pad) val=@LOWER@ rise=1 targ v(pad) val=@UPPER@ rise=1
meas tran enable_rise_reached max v(pad)
* the charge OE_N's source takes back over its fall gives OE_N's fall capacitance a second time
meas tran enable_q_oe_n integ i(voe_n) from=0.9n to=@CHARGE_END@

* disable: OE_N rises with OUT low, and the pull takes PAD up from its driven level
alter @vout[pwl] = [ 0 0 1 0 ]
alter @voe_n[pwl] = [ 0 0 1n 0 @RISE_END@ @OUT_HIGH@ ]
alter @vpull[pwl] = [ 0 @PAD_HIGH@ 1 @PAD_HIGH@ ]
alter rpull = @DISABLE_PULL@
tran 10p 10n
meas tran disable_rise_start find v(pad) at=1n
let disable_rise_target = disable_rise_start + @EXCURSION@
meas tran disable_cell_rise trig v(oe_n) val=@IN_LEVEL@ rise=1 targ v(pad) val=$&disable_rise_target rise=1
meas tran disable_rise_reached max v(pad)

* input: the driver is off and PAD is driven through a small resistance
alter @voe_n[pwl] = [ 0 @OUT_HIGH@ 1 @OUT_HIGH@ ]
alter @vpull[pwl] = [ 0 0 1n 0 @RISE_END@ @PAD_HIGH@ ]
alter rpull = @INPUT_DRIVE@
alter cin = @IN_LOAD@
tran 10p 10n
meas tran input_cell_rise trig v(pad) val=@OUT_LEVEL@ rise=1 targ v(in) val=@IN_HALF@ rise=1
meas tran input_rise_transition trig v(in) val=@IN_LOWER@ rise=1 targ v(in) val=@IN_UPPER@ rise=1
meas tran input_rise_reached max v(in)
.endc
.end
