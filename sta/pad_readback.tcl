# OpenSTA's delay and slew of one pad arc at one point, from the Liberty under test. Arguments come from
# the environment: LIBERTY, NETLIST, FROM and TO (the arc's pins), SLEW_NS and LOAD_PF (the external
# load on TO).
set_cmd_units -time ns -capacitance pF
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design pad_top
set_input_transition $env(SLEW_NS) [get_ports [string tolower $env(FROM)]]
set_load $env(LOAD_PF) [get_ports [string tolower $env(TO)]]
report_dcalc -from [get_pins pad/$env(FROM)] -to [get_pins pad/$env(TO)] -digits 7
