* a stand-in for the gpiov2 pad whose two protection cells each hold a clamp at w = 5.4

.SUBCKT sky130_fd_io__top_gpiov2 PAD IN VDDIO VSSIO
Xprotect IN PAD VSSIO protect_local
Xprotect_spare IN PAD VSSIO protect_spare
.ENDS sky130_fd_io__top_gpiov2

.SUBCKT protect_local GATE IN VGND
XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
.ENDS protect_local

.SUBCKT protect_spare GATE IN VGND
XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
.ENDS protect_spare
