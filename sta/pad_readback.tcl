# OpenSTA's delay and slew of the pad's OUT to PAD arc at one point, from the Liberty under test.
# Arguments come from the environment: LIBERTY, NETLIST, SLEW_NS and LOAD_PF (the external load).
set_cmd_units -time ns -capacitance pF
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design pad_top
set_input_transition $env(SLEW_NS) [get_ports out]
set_load $env(LOAD_PF) [get_ports pad]
report_dcalc -from [get_pins pad/OUT] -to [get_pins pad/PAD] -digits 7
