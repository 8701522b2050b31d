* @CELL@ with its driver off at @CORNER@: PAD follows a pull to each rail while OUT asks for the other
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMPERATURE@

* supplies and tied ports from the port list
@SUPPLIES@

* OE_N high throughout; OUT high while the pull goes low, then low while it goes high
Voe_n oe_n 0 @OUT_HIGH@
Vout out 0 pwl(0 @OUT_HIGH@ 50n @OUT_HIGH@ 50.1n 0)
Vpull pull 0 pwl(0 0 50n 0 50.1n @PAD_HIGH@)
Rpull pad pull @PULL_OHM@

@INSTANCE@

.control
set num_threads = 1
option noinit
save v(pad) v(pull)
tran 100p 100n
meas tran low_level find v(pad) at=49n
meas tran high_level find v(pad) at=99n
meas tran pull_half trig v(pull) val=@PAD_HALF@ rise=1 targ v(pad) val=@PAD_HALF@ rise=1
.endc
.end
