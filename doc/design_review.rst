Review table
============

This table is the project's one record of design review findings. It holds every finding of the Design review of the architecture in its three turns, the three cases of the project's own second review of the plan, and the findings met while building and reviewing the parts, R1 onward. Each row gives the failing case, its severity, the fix or the reason for none, and the tests, bench rows or runs that cover it, or the pending row that holds it until a later release part builds it.

.. list-table::
   :header-rows: 1
   :widths: 9 30 8 28 25

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - On a 10 cm low-loss board trace a default point of 1/Elmore gives s0 T = 217, and the reduced \|H\| is about 1e-14 where the full one is 1.0. A normwise moment check still passes.
     - serious
     - The lowest point is 1/max(tau, T) and is refused past s0 T = 10. Moments are compared entry by entry, and ``reduce`` compares Z in band before it writes.
     - ``ExpansionPoint.DefaultIsOneOverTheLongerOfElmoreAndFlight``, ``ExpansionPoint.RefusedJustPastTenOverFlightTime``, ``cli_s0_refused``, ``Moments.EachEntryIsJudgedAgainstItsOwnSize``, ``cli_reduce_refused_writes_nothing`` and the board_rlc case on benches/moments.
   * - DR2
     - On the paper's bus under a 1 ns edge, one point near 12 MHz gives a reduced delay sigma 4.7 ps off the full net. At the -15% corner the reduced slew is 3.91 ns against 0.86 ns.
     - serious
     - The engine joins Krylov blocks from several real points, one a decade from the default lowest point until one lies at or above the band top, by default twice 2 pi over the edge's 20% to 80% time. A segment basis is offered by ``--basis segments``, and the slope at every crossing is reported, with shares below 0.2 flagged and counted while the sample stays in the figures.
     - ``ExpansionPoint.DecadesUpToTheEdgesBand``, the ``SegmentBasis`` tests, the ``segment_static`` row on benches/segments, ``CrossingReport.OneFlatCrossingAmongSteepOnesIsReportedWhole`` and ``CrossingReport.FlattestInEitherOrder``. The gate on benches/transient has rows ``transient_delay``, ``transient_slew``, ``transient_sigma``, ``transient_floor``, ``transient_slew_floor``, ``transient_samples`` and ``transient_bound`` over the paper's bus, rc_route_met2 and board_rlc. The segment model of the paper's bus stands in the gate on the 20 unseen samples of seed 2401. Its SPMOR model misses the floor rule there and stands pending as ``release1:transient:paper_bus.spmor`` with its measured figures, and the other two lines run 30 samples each so that the gate holds at least 60 samples without the paper's bus.
   * - DR3
     - On the paper's bus with unequal segment means, the null space of Q^T gives 6 to 11 poles at s = 0. Rounding moves some of them to Re p / \|p\| near 1, against the planned limit of 1e-9.
     - serious
     - Semidefinite C_r and G_r + G_r^T is the main proof. Zero poles are counted by SVD rank and infinite ones by structure, and one zero pole may be seen from the ports.
     - The ``ClassifyPoles``, ``JudgePoles`` and ``Semidefinite`` tests, and benches/passivity.
   * - DR4
     - A deck whose reduced line starts away from 0 V makes every gmin and source stepping of ngspice fail, so the run goes on only through its transient-op fallback.
     - serious
     - The split removes the dead node directions inside each segment block. The playback runs an ``op`` and a falling edge of the reduced net.
     - The ``DeadDirections`` tests, the ``dc_matrix`` row on benches/passivity with its planted fault ``dead_directions_kept``, and the ``playback_dc`` row on benches/playback.
   * - DR5
     - With a 30% sigma and a 15% bound, redrawing rejects 62% of draws and leaves a realised sigma of 0.284 sigma. The histograms and the delay sigma come out 3.5 times too narrow while the paired rows pass.
     - serious
     - Samples are untruncated and redrawn only when not physical. The sampler checks the realised mean and sigma of every parameter against four standard errors.
     - ``Sampler.BoundLeavesTheDrawsUntouched``, ``Gaussian.ThirtyPercentSigmaOverTenThousandDraws``, ``Realised.StandardErrorsJustPastFour``, and benches/monte_carlo, which prints the realised statistics of every parameter.
   * - DR6
     - The pad is about 95% of a path, so a plain-netlist pad 12% off the kit's table passes the kit median yet fails the whole-path gate. That gate also misses a SPEF unit fault and a doubled ovtv2 output stage.
     - serious
     - Paths are timed with the project's own pad Liberty from the same plain netlist, with case analysis per mode. The SPEF is read back net by net, and the length fault aims at the reference check.
     - Both pads are characterised in every arc class the paths use (Release 2 part 2), and the pad to board and board to core paths run at transistor level in row ``path_reduced_full``. The core paths are timed in OpenSTA with gpiov2's timing view and held to transistor-level ngspice in row ``path_delay`` on benches/core_paths. The SPEF unit fault is ``spef_capacitance_picofarad``, caught by row ``spef_readback`` at 49.1% on a patched copy of commit 1755895. The case analysis of the kit's gpiov2 Liberty waits for its second OpenSTA run, ``release2:kit_liberty_second_run``. ovtv2's doubled output stage stops on a missing model (DR14).
   * - DR7
     - On buf_8 with OE_N rising, the kit's three_state_disable arc is 2.30 ns, but in ngspice the far end holds 3.3 V and a far-end measure finds no crossing.
     - serious
     - Each timing type gets its own bench. An enable starts from the opposite rail through a weak pull, and a disable is measured at PAD to a stated excursion.
     - The enable and disable benches of both pads in ``make pads`` (the Pad characterisation section of the Elspread reference manual states the pulls and the excursion), the tests ``PadArcPoint.EnableWhosePadNeverLeavesThePulledRailFails``, ``PadArcPoint.DisableFromTheDrivenLevelToTheExcursion`` and ``PadArcPoint.DisableWhoseExcursionComesAtTheWrongEdgeFails``, the second simulation of each arc in rows ``pad_second`` and ``pad_second_ovtv2``, and the read-back of each timing type in row ``pad_readback``. The enable and disable paths from a core cell stay pending as ``release2:path:core_to_pad_enable``.
   * - DR8
     - The 40 pad transients of a corner take about 56 minutes before any check, and the kit's SLOW table reaches 551 pF, where a run needs some 300 ns. Each planted fault repeats many pad runs in its copy.
     - serious
     - Release 2 starts by counting its runs and measuring them, and sizes the CI sample to the count. Each corner is one session that loops with ``alterparam``, and each fault aims at the cheapest item that sees it.
     - The count and 2-core times of Release 2 part 1's sample are in the Budget section of the Elspread reference manual. The characterisation runs one session a worker that loads the models once and changes the load and ramp with ``alter``, its runs stop once PAD settles, and both pad faults aim at cheap rows, pad_deviation and pad_readback.
   * - DR9
     - A full-net run of the paper's bus took 43 s to 70 s and held up to 2.8 GB with every vector saved. Halving the maximum step proved nothing, because the error control set the step in both runs.
     - serious
     - Only probed nodes are saved, and each run stops ten edge times past the latest first 50% crossing once every far end stands past 80%. The floor is the change of the full-minus-reduced difference against a run at a quarter of the maximum step, taken only when the accepted time points at least double.
     - Rows ``transient_floor`` and ``transient_slew_floor`` on benches/transient, on the first sample, on the flattest crossing and on every sample that crosses 50% more than once, and ``TransientRun.SavesItsVectorsAfterTheReset`` (R10). The sample counts are sized from measured run times on 2 cores, as the Budget section of the Elspread reference manual sets out.
   * - DR10
     - A weighted inner product in the block re-orthonormalisation gives the near-end port node a weight of zero, which divides by zero or deflates the port away.
     - lesser
     - The split uses the plain inner product and keeps each port as a unit column.
     - ``Split.SegmentBlocksKeepTheirParameterTimesIdentity``.
   * - DR11
     - With the basis truncated to order 2, the split model's moment row gives 2.9e-9 on a three-segment route, inside its 1e-8 bound.
     - lesser
     - The ``basis_truncated`` fault names the ``moments_unsplit`` row, which the review gives at 1.2e-4 or worse.
     - The ``basis_truncated`` fault on benches/moments. With it planted on a copy of commit 1e6d6f1, rlc_far_spread gave 1.19e-9 split against 1.28 unsplit.
   * - DR12
     - The kit's gpiov2 OUT to PAD table gives 3.90 ns at a 0.1 ns edge and 5 pF, so the plain netlist's 2.76 ns is 29% fast. A probe at the kit's thresholds gave a median of 25.2%.
     - serious
     - The median is taken at the header's thresholds over a grid that spans the kit's slew index and the paths' loads, at equal external load. An arc that misses is characterised from the extracted layout and held to a 10% median, and one that misses both is listed by name.
     - ``make pads`` measures every arc of gpiov2 at the header's thresholds over 2 slews and 4 external loads (the input arc over 2 loads on IN), at equal external load under the rule that the test ``sta_bidirectional_load`` shows for OpenSTA, and ``make pads-corners`` does so at the bounding corners over 3 slews. Every arc misses the 25% median at the typical and the slowest corner, and the input arc at the fastest, where the other three meet it (reports/pads.md), so ``pad-release`` leaves each miss out of its corner's Liberty and each stands pending by name. The extracted layout is refused by ``signoff extract``, pending as ``release2:pad_extracted``.
   * - DR13
     - With the project's tables at 0.77 of the kit's, swapping rise and fall on the pad output arc leaves the kit median at 23.0%, because rise and fall differ by only 1% to 7%.
     - serious
     - The swap is planted in the Liberty writer and caught by a Liberty read-back row, which holds OpenSTA's delay and slew at one grid point to 0.5% of the measured values.
     - Row ``pad_readback`` on benches/pad_readback and the ``pad_rise_fall_swap`` fault, which the bench catches by writing the Liberty again with the patched writer.
   * - DR14
     - ovtv2's output-stage devices have no model bin at 1.1 um, so a doubled length stops ngspice on a missing model instead of a wrong value. The deviation row had no bound and could not fail.
     - serious
     - The deviation row takes a bound set once from the measured clean difference (2.7% in the probe), and the length fault aims at it on gpiov2. ovtv2's doubled length stands pending as a named miss.
     - Row ``pad_deviation`` on benches/pad_deviation, with a bound of 0.06 set at twice the clean difference of 3.04%, and the ``pad_output_length_doubled`` fault on it. Row ``pad_deviation_ovtv2`` on benches/pad_deviation_ovtv2, with a bound of 0.3 set at twice the clean difference of 12.58%, rounded up. tests/faults/pad_output_length_doubled_ovtv2.patch stops ngspice with "could not find a valid modelname" on both model sets (a run of benches/pad_deviation_ovtv2 on a patched copy of commit b621b00), pending as ``release2:fault:pad_output_length_doubled_ovtv2``.
   * - DR15
     - A recount of the plan's own figures gives 65 to 67 minutes without Release 2's faults and 96 to 106 with them, against the CI limit of 60.
     - serious
     - Path transients run inside the characterisation sessions, CI keeps one path per arc class at the typical corner, and the swap is caught without simulating. Each issue writes its CI total into its note.
     - The pad steps of Release 2 are counted and timed on 2 cores in the Budget section of the Elspread reference manual. The swap fault is caught by the read-back without a simulation. The bounding corners run in ``make pads-corners``, outside CI, with the run recorded in reports/pads.md. The path transients run as a bench of their own, 5 samples a path in 2 sessions each, and the CI total is in the part's closing note.
   * - DR16
     - OpenSTA 3.1.0's ``report_net`` prints capacitance only, so the resistance half of the SPEF read-back cannot be built as planned.
     - serious
     - The far-end pin's Elmore delay from ``sta::find_elmore`` is held to 1% of the engine's at that corner. It gave 29.68 ps on rc_route_met2 driving buf_2, which a hand calculation matches.
     - Row ``spef_readback`` on benches/core_sta, from sta/spef_readback.tcl and ``core-spef-readback``, at the mean and both wire bounds of both routes: 7.3e-7 at commit 1755895, where OpenSTA keeps single-precision values. The engine's figures are held to a hand calculation in ``NetFigures.ElmoreOfTheHandRouteIntoOneFemtofarad`` and to ``elmore_constant`` in ``NetFigures.ElmoreMatchesTheEngineOnAMeanLine``, and the read-back's bound in the ``Readback`` tests just past 1% on each figure. The probe's 29.68 ps on rc_route_met2 into buf_2 came out at 29.676 ps in a scratch run of OpenSTA on a written SPEF.
   * - DR17
     - The planned wire-delay row fails a correct SPEF on a rise on rc_route_met2, with 27.3 ps in OpenSTA against 30.5 ps in ngspice, partly because buf_8 itself differs.
     - lesser
     - The ngspice route is driven by a ramp at OpenSTA's driver-pin slew, so the wire alone is compared.
     - Row ``wire_delay`` on benches/core_sta over the eight routes of the core paths, both edges, at the mean and both wire bounds: 0.36% at commit 1755895 with OpenSTA's two-pole wire model (R16). The SPEF unit fault moved it to 33% on the patched copy.
   * - DR18
     - signoff judges every listed cell at every corner of a configuration, so core cells characterised at added temperatures would also be judged at the kit's corners.
     - lesser
     - These cells get a configuration of their own that CI runs beside the main one.
     - Pending as ``release2:core_cells_added_temperatures``, built after Release 2 part 2.
   * - DR19
     - A 'tool:' row keyed with the name of an accuracy row fails the project's pending check.
     - lesser
     - The row for signoff's reference check on the pads takes a key of the project's own that names no accuracy row.
     - The rule is built and checked by scripts/check-pending in the tests ``pending_accuracy_row`` and ``pending_signoff_key``. The row itself stands on signoff/pending as ``release2:pad_tables_unserved``.
   * - DR20
     - With gpiov2's netlist switched to the extraction, 12 to 16 times slower a point, every step that loads it slows alike. pad_path, with two pads a deck, took 604 s on 2 cores and would take hours, and ovtv2 and pad_checks were not counted.
     - serious
     - Every pad-loading step is counted before the switch, pad_path keeps the plain netlist, and ovtv2 stays plain until its cost is counted.
     - Release 2 part 3 counted every step that loads gpiov2's netlist on the extraction at commit f5dd8f2, in the reference manual, Budget. pad_path keeps the plain netlist (``benches/pad_path``). ovtv2 was extracted once, one point of it took 4.9 minutes of one core, and it stays plain under ``release2:pad_extracted:sky130_fd_io__top_gpio_ovtv2``.
   * - DR21
     - On the paper's bus the integral of the full net's \|H\| \|V\| above the band top is 9.7e-4 of the swing at the default top and reaches 1e-4 only at about 2.15 times it, near 1,100 states, which costs ngspice more than the full ladder. The planned bound also ignored the model's own response above the top.
     - serious
     - The band top stays a setting of the build (``--band-top``, twice the edge's band by default), chosen on the tuning seed 3201 only. Each model prints the bound (1/pi) times the integral of \|H - H_r\| \|V\| up to the full net's highest mode at the mean and both bound corners, and the first transient sample's largest far-end voltage difference is held to the bound at that sample as its second simulation.
     - ``RampErrorBound.MatchesSimpsonOnAChainOfSections``, which holds the bound of a one-segment RC line's model to an integration by Simpson's rule over a chain of section matrices, ``RampErrorBound.ModelOfTheWholeNetGivesNothing``, ``RampErrorBound.AnUnsettledIntegralFails``, ``RampErrorBound.RefusesGarbledInput``, the ``HighestMode``, ``LoadedTransfer`` and ``RampSpectrum`` tests, ``BoundRatio.JustPastTheBoundAndBelowWhatNgspiceResolves``, row ``transient_bound`` on benches/transient, and the tuning runs of ``make transient-tune`` at band tops of 2 and 2.5 recorded in the report Transient delay and slew, full against reduced.
   * - DR22
     - On sample 8 of seed 1201 the full net's far end clears 50% by 0.22 mV and falls back, and a segment model 0.32 mV off crosses on the second rise, 275 ps late. A quarter of the maximum step moved the full net's own first crossing by 6.5 ps.
     - serious
     - The gated delay is the last 50% crossing inside a window of ten edge times past the first crossing. Each run goes on to the window's end and until every far end stands past 80%. Each sample reports its first crossing, its count of 50% crossings, the first crossing's clearance and the last crossing's margin. A crossing in the window's last edge time and a margin below the model's largest voltage difference are flagged, and every sample that crosses more than once gets a floor run. The gate takes new seeds, 2401, 2402 and 2403.
     - ``FarEndEdge.BumpThatCrossesAgain``, ``FarEndEdge.MonotoneRiseCrossesOnce``, ``FarEndEdge.CrossingInTheWindowsLastEdgeTimeIsLate``, ``FarEndEdge.CrossingsBetweenSamplesAndTheWindowsEndInterpolated``, ``FarEndEdge.CrossingPastTheWindowIsNotCounted``, ``FarEndEdge.EdgesThatCannotBeJudgedFail``, ``TransientTable.ReadsEveryNetAndItsDifference``, ``TransientTable.MissingOrGarbledTableFails``, ``MarginFlag.JustBelowAndJustAboveTheLargestDifference``, ``FloorSamples.FirstFlattestAndEveryRepeatedCrossing``, ``cli_transient_table_missing`` and the rows ``transient_delay`` to ``transient_samples`` on benches/transient.
   * - DR23
     - The planted length fault doubles l inside two of the schematic's driver subcircuits, while the extraction is one flat subcircuit without those names, so the fault would be caught on the plain netlist while the characterised pad stays untouched.
     - serious
     - The fault acts in the extraction's preparation, picking the output drivers by model, size and their terminal on PAD, and the deviation row compares the prepared extraction on the combined models with the same extraction on the ngspice models.
     - The fault ``pad_output_length_doubled`` (tests/faults/pad_output_length_doubled.patch), caught by row ``pad_deviation`` on ``benches/pad_deviation``, whose second netlist is Magic's extraction with only the clamps' width set by the bench's script. On a patched copy the row read 54.8% against 6%. ``PadExtraction.EachEditCounted`` and ``PadExtraction.EachCountOneOffFails`` hold the output driver count.
   * - DR24
     - The plan kept the plain netlist's 25% median on the pending list while it misses, but an accuracy gate may never stand there.
     - serious
     - The shipped gpiov2 tables come from the extraction, held to 10%, and the plain median is reported as a measurement of a netlist from which nothing ships, with no pending row.
     - Row ``pad_kit_median`` on ``benches/pad_kit_median`` over the arcs of gpiov2's timing view, with the tests ``pad_kit_median_bench``, ``cli_pad_release_extracted_within``, ``cli_pad_release_extracted_past`` and ``cli_pad_release_miss_under_tool_row``. The plain netlist's medians are measured by ``make pads-corners`` into CORNER/plain and take no pending row.
   * - DR25
     - The device count that stands in for signoff's match sees neither an open nor a short, and the probe extraction still needed ngspice's transient start.
     - lesser
     - Every node with no DC path to a supply is listed and takes 1 Tohm to VSSD, and the extraction fails on a short between supplies or a port with no device.
     - ``PadExtraction.SupplyShortFails``, ``PadExtraction.PortWithoutDeviceFails``, ``PadExtraction.PortsMustBeTheSchematics``, ``PadExtraction.EachEditCounted``, the ``DeviceCount`` tests, ``pad_extract_kit_inverter`` (the kit's inverter extracted, and failed with a metal1 bar across its rails), and the shunt run of ``make pad-extraction-second``. The probe's need for the transient start was met by the abstol of the prepared netlist's option line (reference manual, Pad extraction).
   * - DR26
     - The project's pad Liberty has no DM or SLOW pin and no ``when``, so the STA script's when-arc rule has nothing to judge there.
     - lesser
     - The when-arc rule applies to the OpenSTA run with the kit's gpiov2 Liberty only.
     - The project's pad Liberty is timed in sta/paths.tcl with no case analysis, as it holds one mode. The run with the kit's gpiov2 Liberty, where the rule applies, is pending as ``release2:kit_liberty_second_run``.
   * - DR27
     - At an added temperature the core cells move from the kit's tables to the project's own, which differ (buf_8 117 ps in the kit's table against 89 ps in ngspice), so a core arc can get faster from 100 C to 125 C.
     - lesser
     - The step from the kit's table to the project's own is printed for each cell.
     - Built with the core cells at added temperatures, pending as ``release2:core_cells_added_temperatures``.
   * - Core cells at added temperatures
     - The plan characterised only the pads at temperatures the kit's Liberty headers lack, so OpenSTA would time the core cells there with a table from another temperature. The path gate is loose enough to hide a badly wrong core arc beside a 2.8 ns pad.
     - serious
     - The four driving core cells and the receiving core cell are characterised from the project's own ngspice runs at every corner the kit's core Liberty lacks, and held to signoff's arcs check there.
     - Pending as ``release2:core_cells_added_temperatures``, built after Release 2 part 2.
   * - Wire resistance at temperature
     - The line description held one mean r a segment with no temperature coefficient, so a corner at 125 C or -40 C moved only the transistors. Metal resistance moves by roughly 0.4% per kelvin.
     - serious
     - The line reader takes ``tnom``, ``tc1`` and ``tc2`` on each segment and refuses a segment without them at every temperature. Using r at the corner's temperature in the SPEF, the engine's runs and the decks comes with Release 2's wire corners.
     - The ``Temperature`` unit tests. The rest is pending as ``release2:wire_temperature``, built with the wire corners after Release 2 part 2.
   * - Wire resistance in a SPEF
     - The planned read-back row checks only each net's total capacitance, so a SPEF whose resistances are a thousand times too small passes it and the path gate alike.
     - serious
     - Each net's resistance and capacitance read back from OpenSTA are gated against the line at that corner, and one wire delay per corner is gated against ngspice tightly enough to catch a factor of 2.
     - Pending as ``release2:spef_resistance_readback`` and ``release2:wire_delay_against_ngspice``, built with the SPEF after Release 2 part 2.
   * - R1
     - In a random mutation draw of 24 built mutants of src/elspread (seed 20261220), the sampler's redraw limit of 1000 a sample changed to 999 passed everything. No test sat just past the limit.
     - lesser
     - The limit is a named constant, and a function of it is tested at the limit and one past it for two sample counts.
     - ``Sampler.RedrawLimitIsAThousandASample``.
   * - R2
     - ``band`` and ``response`` judged the reduced solve by an absolute residual of 1e-6, so an RC route of about 50 fF, whose \|Z\| is near 1e9 ohm at 1 kHz, failed ``band`` from that frequency.
     - lesser
     - The residual is judged relative to the pencil and the solution, as a normwise backward error of at most 1e-10. A failed solve names its frequency, parameter set and order.
     - ``Residual.JustPastTheToleranceInEitherColumn``, ``Residual.FiftyFemtofaradRouteAtLowFrequencies``, ``cli_band_large_impedance``, ``cli_band_failed_solve`` and ``cli_response_failed_solve``.
   * - R3
     - The paper bus's three-sample figure in an earlier version of the transient report overstated the SPMOR miss, and the plan had no answer for the sigma rule under the paper's spreads.
     - lesser
     - The fix is the segment basis together with the per-line sample gate of the DR2 row.
     - The benches/transient run, recorded in the report Transient delay and slew, full against reduced.
   * - R4
     - The slope share at a crossing was a secant between the levels 1% either side of it, which a ledge narrower than that band would pass unflagged. On the paper's bus (seed 1201, sample 8) the secant gave 0.27 of the mean slope at the 50% crossing, where the two models' delays moved by up to 275 ps.
     - lesser
     - The slope is taken at the crossing itself, from the far end's derivative vector. At that crossing it is 0.24 of the mean slope on the full net, so the crossing lies on a slow part but above the 0.2 flag, and the sample stays in the figures as the architecture sets.
     - ``TransientDeck.LumpedRcMatchesClosedForm``, which holds the slope at the 50% and 80% crossings of a lumped RC to its closed form, and the ``CrossingReport`` tests.
   * - R5
     - signoff's arcs check cannot hold an arc of a pad. It simulates a table of the inout PAD with index_2 as the external capacitor where OpenSTA adds PAD's own capacitance, so a table written for OpenSTA came out 5.9% fast at 2 pF external on ovtv2's falling OUT to PAD arc. It finds no input sequence for an enable, or for OE_N's capacitance, once IN is a Liberty pin, does not simulate a three_state_disable, and cannot drive PAD as an input. A Liberty whose arcs it can simulate none of fails its arcs check, and it takes no pending row for a missed delay of kind models.
     - serious
     - Both pads' released Liberties hold the pins and their capacitances, each arc stands pending by name under a 'tool:' reason or its kit median, and the project's read-back and second simulation of every arc stand in. The characterised Liberty with every arc stays beside the measures.
     - Rows ``pad_readback``, ``pad_second``, ``pad_second_ovtv2``, ``pad_oe_n_capacitance_second`` and ``pad_oe_n_capacitance_second_ovtv2``, the test ``cli_pad_release_other_pad_named``, and the signoff runs named in the Pad characterisation section of the Elspread reference manual.
   * - R6
     - The planted swap of rise and fall named the writer's old lines, so after the writer took one template an arc the patch no longer applied and signoff's faults check would have stopped on it.
     - lesser
     - The swap is planted in the writer of every pad arc, and a test applies every planted fault to the sources.
     - ``faults_apply`` and the ``pad_rise_fall_swap`` fault on benches/pad_readback.
   * - R7
     - At the characterisation's 50 ps maximum step the input arc's transition on IN, about 0.14 ns, came out 1.5% off the second simulation at 10 ps on ovtv2, past the 1% bound (benches/pad_checks on ovtv2 at commit bd36431).
     - lesser
     - Input runs take a 10 ps maximum step.
     - ``PadArcRuns.EachArcDrivesItsOwnPinAndWatchesItsOwnTarget`` and rows ``pad_second`` and ``pad_second_ovtv2``.
   * - R8
     - OpenSTA reports an arc from the bidirectional PAD once for the port's vertex and once for the cell driver's, whose slew is the pad's own output transition, so the read-back found a repeated section.
     - lesser
     - The read-back takes the section at the input slew it set and passes over the other.
     - ``StaLog.EachVertexOfABidirectionalPinInEitherOrder`` and row ``pad_readback``.
   * - R9
     - With both pads in every arc class, signoff's checks on both pads and the board to core path, CI on 2 cores came to about 65 minutes by a count, past its 60: the CI run of commit 81a612e took 56.9 minutes with the path bench failing at once, and the path bench took 603.8 s alone on 2 cores at commit 9bd8629.
     - serious
     - The bounding corners run in the release target, a line whose every transient model is out of the gate runs no floor run, the characterisation deals its points by cost to one worker more than there are cores with the pins deck first, the pins deck takes a 20 ps step and the tests' own files are compiled at -O1. CI's sample of PAD loads gave way to the whole grid under R19.
     - The CI run of commit c121b08 on a clean clone pinned to 2 cores took 56.3 minutes (the Budget section of the Elspread reference manual).
   * - R10
     - The transient deck's one ``save`` stood before the first ``reset``, and a reset drops the saved vectors, so ngspice kept every node of every net in every run. One sample of the paper's bus held 1.09 GB against 25 MB with the save after the reset (a probe deck of one sample, not committed), and a tuning session reached 4.2 GB and was stopped by the kernel for want of memory beside five other sessions and a compile.
     - lesser
     - Each run saves its vectors after its reset. The full ladder of the paper's bus alone then took 23.9 s and 27.4 s for three samples of seed 3201 in two runs of ``make transient-time`` at commit c65c960, window included, against 52.5 s at commit aa6efce (reports/transient.md).
     - ``TransientRun.SavesItsVectorsAfterTheReset``.
   * - R11
     - ngspice writes its stop messages unbuffered to stderr and the rest to a stdout that is buffered in blocks when it goes to a file, so in a log that takes both a stop message can land inside a line. The CI run of commit b9470e4 on 2 cores stopped in benches/transient on rc_route_met2's log, at "Using SPARSE 1.3 as Direct Linear89: condition met", since the window's second stop doubled the stop messages of a session.
     - lesser
     - Every ngspice session of the scripts and benches runs with stdout line-buffered (``stdbuf -oL``), so the log holds whole lines in the order ngspice wrote them, and the log reader stays strict.
     - ``TransientLog.StopMessageInsideALineFails`` and the CI run of the commit that made the change.
   * - R12
     - At ngspice's default abstol of 1 pA the operating points of gpiov2's extraction failed or took minutes. gmin and source stepping failed after 164 s in one state, and with PAD pulled high and the driver off the transient start ran 25 minutes without ending, at steps of a fraction of a picosecond. ngspice's own shunt on every node let Newton converge but moved the fall delay of the deviation's point by 0.66% at 1 Tohm.
     - serious
     - The prepared extraction carries ``.option klu abstol=1e-10``, under which dynamic gmin stepping converged in each of four states in about 4 s and an OUT to PAD delay moved by 4e-6 of itself, and no ``rshunt``.
     - CI's characterisation of gpiov2's extraction, ``benches/pad_checks``, and the shunt run of ``make pad-extraction-second``, under which 1 Tohm and 10 Tohm shunts on the listed nodes give the same delays (the reference manual, Pad extraction).
   * - R13
     - The architecture took the layout of gpiov2 to hold 40 pfet_g5v0d10v5 fingers fewer than its schematic, 686 against 726. A first device count that multiplied m by mult found them in the ten sky130_fd_io__hvsbt_nor, whose series pfets the schematic gives m=2 and mult=2. The kit's models use mult only to scale mismatch, and signoff's match reads m alone, so under either the schematic holds the 2 fingers the layout draws.
     - lesser
     - The device count multiplies by m alone and checks mult as a whole number, and the pfets are not listed as a difference.
     - ``DeviceCount.HierarchyFlattenedAndFingersMerged``, whose load counts its m=2 and not its mult=3, ``DeviceCount.GarbledNetlistRefused``, and the device count of gpiov2 in ``make pads``.
   * - R14
     - The issue that asked for the routes quotes 0.0511, 0.0684 and 0.0910 ohm per um for met1 at minimum width. Those are the rule files' ``Metal 1`` RESOVER values, and the rule files number the routing layers of the tech LEF from li1, whose minimum width of 0.17 um is the tables' own. They are also in kohm per um.
     - lesser
     - ``elspread route`` maps a layer to its place among the LEF's routing layers and checks the LEF's width against the table's. met1 is ``Metal 2``, 0.93671, 1.23763 and 1.66468 ohm per um at 0.14 um, which is the kit's 0.125 ohm per square over 0.14 um less the model file's m1_dw of 0.039 um.
     - ``RouteRules`` tests on cuts of the kit's files, which read met1 against a hand reading of the table and refuse a wrong width, met6, a layer the cut lacks and a cut layer.
   * - R15
     - OpenSTA 3.1.0 keeps the reduced parasitics of the first delay calculator it times with. Switched to the two-pole calculator after a first report, it gave every route a wire delay of zero, and ``sta::find_elmore`` gives zero under the two-pole calculator. ``with_output_to_variable`` runs its body in a scope of its own, so a variable named in the body is empty there.
     - lesser
     - The path delays and the read-back run as two OpenSTA sessions, sta/paths.tcl and sta/spef_readback.tcl, each with one calculator from the start, and the object's name is put into the report's body as text.
     - Row ``wire_delay``, which read a relative error of -1 on the zero wire delays, and row ``spef_readback``.
   * - R16
     - On the core routes OpenSTA's default wire model gave wire delays up to 10.5% slower than ngspice's route driven by a ramp at OpenSTA's own driver-pin slew, on buf_8's data route at the upper bound, falling. The Arnoldi calculator gave up to 25.3%.
     - lesser
     - sta/paths.tcl times the paths with ``dmp_ceff_two_pole``, whose wire delays came within 0.36% of ngspice's and whose driver delays equal the default's. The calculator was chosen after all three were measured on these routes, which are the wire_delay row's own, and reports/paths.md gives the three.
     - Row ``wire_delay``.
   * - R17
     - OpenSTA's delay of inv_2 and nand2_1 into either route, from the kit's table at the effective capacitance it takes, is 11% to 14% faster than ngspice on the rising output, on the netlists that ``signoff extract`` writes. inv_2's table at the route's whole 78 fF gives 300 ps where ngspice gives 305.6 ps at its driver pin, and OpenSTA's effective capacitance of 65.6 fF gives 261 ps. Their falling outputs are within 4.3%.
     - serious
     - Those four paths are measured and written but kept out of the path_delay figure, each under its own row of the pending list with its errors, and are timed in ngspice only.
     - ``release2:core_path:inv_2.out``, ``inv_2.oe_n``, ``nand2_1.out`` and ``nand2_1.oe_n`` on signoff/pending, ``cli_core_path_check_ungated_without_row`` and ``cli_core_path_check_ungated_unknown``.
   * - R18
     - In a deck of a core cell with two extracted pads, a run for each edge with a reset between corners found no operating point for nand2_1's falling run at the upper wire bound: dynamic and true gmin stepping and source stepping failed, and the transient start ran for more than 5 minutes before it was stopped.
     - lesser
     - Each corner is one run in which the input rises and then falls, so that the operating point is found once a corner with the input low, a state whose operating points all converged.
     - benches/core_paths, whose 12 runs at commit 1755895 needed no transient start, and ``CorePath.InvertingCellMeasuresTheOppositePinEdge``.
   * - R19
     - ovtv2's view from 0.01 and 2 pF alone read 32 times the bound at 14 pF, gpiov2's 1.55 at 8 pF (benches/pad_between, commit 2e19d7f).
     - serious
     - Both pads take 3 slews by 10 loads to 14 pF.
     - Row ``pad_between``.
