* @CELL@ pin capacitances at @CORNER@: the charge each source gives over a straight ramp, over its swing
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMPERATURE@

* supplies and tied ports from the port list
@SUPPLIES@

* with the driver off OUT swings and then PAD, held by its own source throughout; then OE_N turns the
* driver on and off with OUT and PAD low, so that the driver never fights the PAD source
Vout out 0 pwl(0 0 1n 0 1.1n @OUT_HIGH@ 3n @OUT_HIGH@ 3.1n 0)
Vpad pad 0 pwl(0 0 5n 0 6n @PAD_HIGH@ 8n @PAD_HIGH@ 9n 0)
Voe_n oe_n 0 pwl(0 @OUT_HIGH@ 11n @OUT_HIGH@ 11.1n 0 13n 0 13.1n @OUT_HIGH@)

@INSTANCE@

.control
set num_threads = 1
option noinit
tran 20p 15n
meas tran q_out_rise integ i(vout) from=0.9n to=2.9n
meas tran q_out_fall integ i(vout) from=2.9n to=4.9n
meas tran q_pad_rise integ i(vpad) from=4.9n to=7.9n
meas tran q_pad_fall integ i(vpad) from=7.9n to=10.9n
meas tran q_oe_n_fall integ i(voe_n) from=10.9n to=12.9n
meas tran q_oe_n_rise integ i(voe_n) from=12.9n to=14.9n
.endc
.end
