* op and falling edge of line @LINE@'s reduced model
.include reduced.sp
@PARAMETERS@

* from 1 V through a source resistance, far end open, so the net starts away from 0 V
Vedge edge 0 pwl(0 1 @EDGE_START@ 1 @EDGE_END@ 0)
Rsource edge near @SOURCE_OHM@
Xtran near far @REDUCED@ @INSTANCE@

.control
option numdgt=15
option noinit
op
print v(far)
tran @TRAN_STEP@ @TRAN_STOP@
meas tran fall50 when v(far)=0.5 fall=1
.endc
.end
