* transient pair of line @LINE@: the full ladder and the reduced model on one time grid
.include full.sp
.include reduced.sp
@PARAMETERS@
.param v_start=0 v_end=1

* twin ramps through the source resistance, each far end loaded
Vfull_source full_source 0 pwl(0 {v_start} @EDGE_START@ {v_start} @EDGE_END@ {v_end})
Rfull_source full_source full_near @SOURCE_OHM@
Xfull full_near full_far @FULL@ @INSTANCE@
Cfull_load full_far 0 @LOAD_FARAD@
Vreduced_source reduced_source 0 pwl(0 {v_start} @EDGE_START@ {v_start} @EDGE_END@ {v_end})
Rreduced_source reduced_source reduced_near @SOURCE_OHM@
Xreduced reduced_near reduced_far @REDUCED@ @INSTANCE@
Creduced_load reduced_far 0 @LOAD_FARAD@

* the later and the earlier of the two far ends, on which each run stops
Blow low 0 V = min(v(full_far), v(reduced_far))
Bhigh high 0 V = max(v(full_far), v(reduced_far))

.control
option reltol=1e-6
option noinit
option numdgt=15
save v(full_source) v(full_far) v(reduced_far) v(low) v(high)
@RUNS@
.endc
.end
