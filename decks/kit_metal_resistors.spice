* the ngspice models give these two only as resistor models, with no subcircuit of the name

.subckt sky130_fd_pr__res_generic_m1 a b w=1 l=1
R1 a b sky130_fd_pr__res_generic_m1 w={w} l={l}
.ends sky130_fd_pr__res_generic_m1

.subckt sky130_fd_pr__res_generic_m2 a b w=1 l=1
R1 a b sky130_fd_pr__res_generic_m2 w={w} l={l}
.ends sky130_fd_pr__res_generic_m2
