* a stand-in for the ovtv2 pad: the clamp, and three metal resistors placed as subcircuits, two of
* met1 and one of met2, beside a met1 resistor placed as a resistor, which stays

.SUBCKT sky130_fd_io__top_gpio_ovtv2 PAD IN P2G PGHS_H VDDIO VSSIO
Xprotect IN PAD VSSIO protect_local
Xhotswap P2G PGHS_H hotswap
.ENDS sky130_fd_io__top_gpio_ovtv2

.SUBCKT protect_local GATE IN VGND
XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
RI9 body VGND sky130_fd_pr__res_generic_m1 W=0.02 L=0.005
.ENDS protect_local

.SUBCKT hotswap P2G PGHS_H
XRgate_a P2G gate_a sky130_fd_pr__res_generic_m1 W=0.4 L=0.01
XRgate_b P2G gate_b sky130_fd_pr__res_generic_m1 W=0.4 L=0.01
XRhold PGHS_H hold sky130_fd_pr__res_generic_m2 W=0.26 L=0.01
.ENDS hotswap
