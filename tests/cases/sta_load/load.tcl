# The delay tables equal the load they are looked up at, so OpenSTA's delays give its load: 5 pF on the
# port plus PAD's own rise or fall capacitance.
set here [file dirname [info script]]
read_liberty $here/bidirectional.lib
read_verilog $here/top.v
link_design top
set_input_transition 0.1 [get_ports a]
set_load 5 [get_ports pad]
report_dcalc -from [get_pins u/A] -to [get_pins u/PAD] -digits 3
