# Review table

Each finding of the design review of the architecture is listed with the test or run that covers it in this repository, or with the pending row of the part still to build it. Test names are GoogleTest names or ctest names from `make test`. Bench runs are those of `signoff run signoff/elspread.toml`.

| finding | subject | covered by |
|---|---|---|
| DR1 | a default s0 of 1/Elmore gives a dead model on low-loss RLC lines | default point 1/max(tau, T) in ExpansionPoint.DefaultIsOneOverTheLongerOfElmoreAndFlight; refusal past s0 T = 10 in ExpansionPoint.RefusedJustPastTenOverFlightTime and cli_s0_refused; moments compared entry by entry in Moments.EachEntryIsJudgedAgainstItsOwnSize; the board_rlc case in benches/moments; `reduce` compares Z in band before it writes, tested by cli_reduce_refused_writes_nothing |
| DR2 | one low expansion point misses the 1 ps sigma rule | the engine joins blocks from several points, one a decade up to the edge's band (ExpansionPoint.DecadesUpToTheEdgesBand); the source resistance sits below the paper bus's impedance so its crossings lie on the steep edge, and a flat crossing fails (TransientLog.CrossingOnAFlatPartFailsJustPastTheShare); `make transient-tune` is the measured error test. The rule is still missed on the paper's bus under untruncated 30% spreads (reports/transient.md), pending as release1:transient_bench and release1:expansion_points |
| DR3 | the passivity rule rejects passive models | semidefiniteness as the main proof, zero poles by SVD rank, infinite poles by structure, one zero pole seen from the ports: the ClassifyPoles, JudgePoles and Semidefinite tests, and benches/passivity |
| DR4 | the written reduced net gives ngspice a singular DC matrix | the split removes the dead node directions inside each segment block (DeadDirections tests); the dc_matrix row on benches/passivity and its planted fault dead_directions_kept; the op and falling edge of the reduced net in benches/playback under the playback_dc row |
| DR5 | the bounded sampler narrows the paper's Gaussians | the sampler never cuts at the bounds and checks the realised mean and sigma: Sampler.BoundLeavesTheDrawsUntouched, Gaussian.ThirtyPercentSigmaOverTenThousandDraws, Realised.StandardErrorsJustPastFour; benches/monte_carlo prints the realised statistics of every parameter |
| DR6 | the 10% path gate cannot hold with the kit's pad tables | pending as release2:cell, release2:path and release2:spef_readback rows |
| DR7 | three-state enable and disable paths have no reference measurement | pending as release2:path:core_to_pad_enable |
| DR8 | Release 2's pad runs and faults do not fit CI | pending as release2:count |
| DR9 | the transient budget and its noise-floor method fail | only probed nodes are saved and each run stops once both far ends are past 85%; the floor run cuts the maximum step by four and is taken only when the accepted points at least double; the sparse reduced model runs far faster than the full ladder (reports/transient.md). The bench itself waits with release1:transient_bench |
| DR10 | a weighted inner product gives the near port a weight of zero | the split uses the plain inner product and keeps each port as a unit column: Split.SegmentBlocksKeepTheirParameterTimesIdentity |
| DR11 | the split model's moment row is nearly blind to a truncated basis | the basis_truncated fault names the moments_unsplit row. With the fault planted, the split model's worst error on rlc_far_spread was 1.19e-9, inside the 1e-8 bound, while the unsplit basis gave 1.28 (benches/moments on a copy of commit 1e6d6f1 with the patch applied) |

The cases of the second review of the plan are in doc/design_review.rst.
