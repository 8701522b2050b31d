* a stand-in for the gpiov2 pad: its input protection holds the gate-grounded clamp, placed twice
* through one definition, the output unit holds a wide ESD device that stays, and a cell the pad
* does not reach holds a second clamp

.SUBCKT sky130_fd_io__top_gpiov2 PAD IN VDDIO VSSIO
Xprotect_a IN PAD VDDIO VDDIO VSSIO protect_local
Xprotect_b IN PAD VDDIO VDDIO VSSIO protect_local
Xunit PAD IN VSSIO output_unit
.ENDS sky130_fd_io__top_gpiov2

.subckt protect_local GATE IN NBODY NWELLRING VGND
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.40 l=0.60 mult=1
+ sa=0.0 sb=0.0 sd=0.0
* the body tie
RI9 nbody_tie NBODY sky130_fd_pr__res_generic_m1 W=0.02 L=0.005
.ends

.SUBCKT output_unit ND NGIN NS
Xndrv ND NGIN NS NS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55 mult=1
.ENDS output_unit

.SUBCKT unreached_protect GATE IN VGND
XI1 IN GATE VGND VGND sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
.ENDS unreached_protect
