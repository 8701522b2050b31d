* one Monte Carlo sample of line @LINE@'s full ladder, from an ideal source into an open far end
.include full.sp
@PARAMETERS@
Vsource near 0 dc 0 ac 1
Xline near far @FULL@ @INSTANCE@

.control
set wr_singlescale
set wr_vecnames
option numdgt=15
@SETTINGS@
.endc
.end
