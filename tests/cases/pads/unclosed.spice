* a stand-in for the gpiov2 pad whose protection cell is never closed

.SUBCKT sky130_fd_io__top_gpiov2 PAD IN VDDIO VSSIO
Xprotect IN PAD VSSIO protect_local
.ENDS sky130_fd_io__top_gpiov2

.SUBCKT protect_local GATE IN VGND
XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1

.SUBCKT output_unit ND NGIN NS
Xndrv ND NGIN NS NS sky130_fd_pr__nfet_g5v0d10v5 m=2 w=5.0 l=0.6 mult=1
.ENDS output_unit
