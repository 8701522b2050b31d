* playback of line @LINE@: the written reduced model and full ladder against the engine's Z
.include full.sp
.include reduced.sp
@PARAMETERS@

* Z by a 1 A AC current into one port with the other open. The shunts on both ports give the open line a
* DC reference that ngspice can pivot on, and the engine adds the same shunts to its Z before comparing.
Ifn 0 fn_near dc 0 ac 1
Xfn fn_near fn_far @FULL@ @INSTANCE@
Rfn1 fn_near 0 @SHUNT_OHM@
Rfn2 fn_far 0 @SHUNT_OHM@
Iff 0 ff_far dc 0 ac 1
Xff ff_near ff_far @FULL@ @INSTANCE@
Rff1 ff_near 0 @SHUNT_OHM@
Rff2 ff_far 0 @SHUNT_OHM@
Irn 0 rn_near dc 0 ac 1
Xrn rn_near rn_far @REDUCED@ @INSTANCE@
Rrn1 rn_near 0 @SHUNT_OHM@
Rrn2 rn_far 0 @SHUNT_OHM@
Irf 0 rf_far dc 0 ac 1
Xrf rf_near rf_far @REDUCED@ @INSTANCE@
Rrf1 rf_near 0 @SHUNT_OHM@
Rrf2 rf_far 0 @SHUNT_OHM@

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
option noinit
@SETTINGS@
.endc
.end
