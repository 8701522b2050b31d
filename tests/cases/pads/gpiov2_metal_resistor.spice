* a stand-in for the gpiov2 pad that holds its clamp and, unlike the kit's gpiov2, a metal resistor
* placed as a subcircuit

.SUBCKT sky130_fd_io__top_gpiov2 PAD IN VDDIO VSSIO
Xprotect IN PAD VSSIO protect_local
XRtie PAD pad_tie sky130_fd_pr__res_generic_m1 W=0.4 L=0.01
.ENDS sky130_fd_io__top_gpiov2

.SUBCKT protect_local GATE IN VGND
XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
.ENDS protect_local
