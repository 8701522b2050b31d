# The GPIO pads at the typical and the bounding corners

This report gives the figures of sky130_fd_io__top_gpiov2 and sky130_fd_io__top_gpio_ovtv2 in the strong push-pull mode (DM = 110) with SLOW low, in every arc class the paths use. gpiov2 is characterised from its layout extracted with capacitances and ovtv2 from its plain netlist. The sections Pad netlists, Pad extraction, Pad characterisation, Pad corners and Pad paths of the Elspread reference manual describe the method. These runs made the figures.

| run | figures |
|---|---|
| `make pads` at commit f5dd8f2 on 8 cores | gpiov2's extraction, its CI sample and kit medians at the typical corner, its two views |
| scripts/pad-deviation and benches/pad_checks at commit f5dd8f2 on 8 cores, and the deviation again on a copy of that commit with the length fault planted | the deviation, the preparation's second simulation and gpiov2's checks on the extraction |
| scripts/characterise of gpiov2's extraction on the release grid at commit f5dd8f2 on 6 cores | the kit medians of the extraction at the typical and the bounding corners (see Corners) |
| `make pads-corners` at commit 38902f4 on a clean clone pinned to 6 cores, with the fastest corner characterised again at commit ceeaeff | the plain netlists' arcs and kit medians at the three corners, and ovtv2's release grid |
| the CI run of commit c121b08 on a clean clone pinned to 2 cores | ovtv2's bench figures |

## gpiov2's extraction

scripts/pad-extract flattened gpiov2 in KLayout and extracted it in Magic in 29 s to 45 s. The extraction holds every port of the schematic once, no short between ports, and 1,844 devices, 224 resistors and 18,616 capacitors. After the preparation 1,844 devices, 212 resistors and 11,095 capacitors of 7.73 pF remain, and 243 nodes take a 1 Tohm shunt: 19 input ports that drive gates only and 224 inner nodes held by capacitors or by shorted straps alone. The device count merges the schematic's 1,254 devices into 1,206 and the layout's 2,046 into 1,208, and finds the three differences that the reference manual lists under Pad extraction, and no other.

| pin | extracted gpiov2 rise / fall | plain gpiov2 rise / fall |
|---|---|---|
| OUT | 42.62 / 42.77 fF | 11.28 / 11.20 fF |
| OE_N | 27.79 / 27.84 fF | 8.91 / 8.85 fF |
| PAD, driver off | 1990.1 / 1978.5 fF | 615.3 / 606.6 fF |

CI's characterisation of the extraction, 22 points of 2 edges and the pins deck, took 3.8 minutes of wall time and 14.5 core-minutes on 8 cores, about 38 s of one core a point, against 6 s to 7 s for the plain netlist.

## Arcs at the typical corner, plain netlists

Each entry is rise / fall in ns, the delay at 50% and the transition at 20% to 80%, at the kit header's thresholds, from the release run's grid at tt_tt_025C_1v80_3v30, on the plain netlists. A disable is measured to an excursion of a tenth of the swing through a 1 kohm pull, and has no transition.

| arc | point | gpiov2 delay | gpiov2 transition | ovtv2 delay | ovtv2 transition |
|---|---|---|---|---|---|
| OUT to PAD | 0.01 ns, 0.01 pF | 1.784 / 1.830 | 0.588 / 0.513 | 1.956 / 1.966 | 0.482 / 0.551 |
| OUT to PAD | 1.5 ns, 14 pF | 3.747 / 4.395 | 1.571 / 2.164 | 3.615 / 4.188 | 1.509 / 1.290 |
| enable | 0.01 ns, 0.01 pF | 1.790 / 2.067 | 0.656 / 0.587 | 1.554 / 1.870 | 0.522 / 0.604 |
| enable | 1.5 ns, 14 pF | 4.036 / 4.637 | 1.593 / 2.194 | 3.479 / 4.080 | 1.531 / 1.308 |
| disable | 0.01 ns, 0.01 pF | 1.503 / 1.263 | | 2.303 / 2.050 | |
| disable | 1.5 ns, 14 pF | 3.284 / 3.121 | | 4.095 / 3.887 | |
| PAD to IN | 0.01 ns, 0.01 pF | 0.780 / 0.892 | 0.024 / 0.035 | 0.682 / 0.817 | 0.027 / 0.022 |
| PAD to IN | 1.5 ns, 0.1 pF | 1.261 / 1.411 | 0.103 / 0.104 | 1.286 / 1.305 | 0.141 / 0.074 |

ovtv2's pins take 11.28 / 11.20 fF on OUT, 8.91 / 8.85 fF on OE_N and 924.3 / 922.2 fF on PAD with the driver off.

At the fastest corner ovtv2's PAD took 1.98 pF of charge over its falling swing against 0.96 pF over its rising one, where gpiov2 and the other corners agree within 2%. The cause was not looked into.

## Kit median of gpiov2

`pad-median` compares each arc's tables with the kit's group of the same arc, timing type and mode at the same corner, at the same slew and external load, the kit's load index read as external load plus its PAD capacitance. A disable is compared on its delays alone, since the kit writes its transitions as scalar zeros. The bound is 10% for the extraction and 25% for the plain netlist.

| arc, typical corner, CI sample | extracted | mean signed error | timing view |
|---|---|---|---|
| OUT to PAD | 6.26% | 7.3% slow | held |
| enable | 6.58% | 8.0% slow | held |
| disable | 10.02% | 16.5% slow | left out, on signoff/pending |
| PAD to IN | 11.92% | 11.8% slow | left out, on signoff/pending |

CI's sample is 2 slews by the loads 0.01, 2 and 14 pF (2 IN loads for the input arc). The largest medians of single tables are those of the falling transitions to PAD, 17.9% for OUT to PAD and 18.3% for the enable, and of the disable's fall, 14.0%. The row pad_kit_median reads 6.58% over the two arcs of the timing view, and the median over all their 48 entries is 6.40%.

The plain netlists' medians are a measurement of netlists from which nothing ships.

| arc, plain netlist | tt, 25 C, 1.8 / 3.3 V | slowest, ss, -40 C, 1.35 / 1.65 V | fastest, ff, -40 C, 1.95 / 5.5 V |
|---|---|---|---|
| OUT to PAD | 29.4% | 45.0% | 17.5% |
| enable | 29.4% | 44.5% | 18.3% |
| disable | 26.7% | 47.5% | 22.2% |
| PAD to IN | 32.4% | 49.5% | 27.1% |

These are the release run's figures of commit 38902f4 over 3 slews by 4 loads (2 IN loads for the input arc). On average the plain netlist is 12% (disable) to 38% faster than the kit's tables at the typical corner and 46% to 56% at the slowest. The extraction is 7% to 17% slower than the kit at the typical corner.

## signoff on the pads

signoff judges each pad's signoff view, which holds its pins and their capacitances and no arc, because signoff's arcs check cannot hold a pad arc and a 'tool:' row names every arc of both pads. A signoff run on a 2 by 2 cut of ovtv2's OUT to PAD arc, in a scratch configuration that is not committed, simulated the falling arc at 10 ps and 2 pF external at 2.803 ns, where the table gives 2.638 ns, because it places the table's index, external load plus PAD's 0.92 pF, as the external capacitor. The same runs reported the enable, the PAD to IN arc and OE_N's capacitance as not simulated once IN is a pin of the Liberty, and the disable as a type it does not simulate. gpiov2's signoff view is judged on the prepared extraction, which signoff/elspread.toml names with `netlist =`. The timing views hold gpiov2's output and enable arcs and ovtv2's four arcs. OpenSTA and Yosys read both timing views with no warning (benches/pad_views). reports/liberty holds a sample of each view of gpiov2 at the typical corner, cut to its header and PAD.

## Benches

| bench | figure | value | bound |
|---|---|---|---|
| pad_deviation | largest relative difference of gpiov2's prepared extraction on the combined models against the extraction as Magic wrote it, clamps at the schematic's width, on the ngspice models, 0.1 ns and 5 pF | 2.57% (rise delay 4.327 ns against 4.219 ns) | 6% |
| preparation's second simulation, make pad-extraction-second | largest difference of the delays with the capacitors as extracted | 0.063% (fall; the fall transition 0.108%) | 0.1% |
| preparation's second simulation, make pad-extraction-second | largest difference with the shunts at 10 Tohm | 0 | 0.1% |
| pad_deviation_ovtv2, make pad-extraction-second | ovtv2's prepared plain netlist on the combined models against the kit's netlist on the ngspice models | 12.58% (fall transition; rise delay 2.75%, fall delay 4.91%) | 30% |
| pad_readback | largest relative error of OpenSTA's delay and slew of every arc of both pads at one grid point against the measured values | 4.1e-7 | 0.5% |
| pad_kit_median | largest kit median of an arc in gpiov2's timing view | 6.58% | 10% |
| pad_views_warnings | warnings of OpenSTA and Yosys on both timing views | 0 | 0 |
| pad_checks | share of the swing by which gpiov2's PAD misses a pulled rail | 0.087 | 0.1 |
| pad_checks | gpiov2's PAD capacitance from the pull's time constant against its charge over swing | 1938 fF against 1984 fF, 2.3% | 20% |
| pad_checks | largest difference of gpiov2's second simulation of every arc at 1.5 ns and 2 pF | 0.36% (the disable) | 1% |
| pad_checks | gpiov2's OE_N fall capacitance from the second simulation against the pins deck | 27.77 fF against 27.84 fF, 0.27% | 20% |
| pad_checks_ovtv2 | the same four figures for ovtv2 | 3.8e-3; 896 fF against 923 fF, 2.9%; 0.27%; 8.88 fF against 8.98 fF, 1.1% | as gpiov2's |
| pad_path | worst error ratio of the reduced board line over 5 unseen samples a path and both edges | 4.9e-5 pad to board, 5.0e-6 board to core | 1.0 |

| fault | caught by | figure |
|---|---|---|
| pad_rise_fall_swap | pad_readback | 91.8% against 0.5% |
| pad_output_length_doubled | pad_deviation | 54.8% against 6% (rise transition; rise delay 12.9%) |

Doubling ovtv2's output-stage length stops ngspice with "could not find a valid modelname" on both model sets, because neither bins its esd devices at l = 1.1 um, so it has no fault entry and stands on signoff/pending.

## ovtv2's extraction

scripts/pad-extract extracted ovtv2 at commit f5dd8f2 in 45 s. After the preparation it holds 2,504 devices, 338 resistors and 16,603 capacitors of 14.6 pF, and 369 nodes take a shunt. Its device differences, listed in decks/sky130_fd_io__top_gpio_ovtv2.differences, hold the three clamps, an output stage drawn at w = 40.39 um and 15.58 um where the schematic gives 40.31 um and 15.5 um, a predriver's poly resistor of 513 um where the schematic gives 513.445 um, and 254 metal1 and 83 metal2 straps where the schematic gives 317 and 17. One OUT to PAD point at 0.1 ns and 5 pF, run by pad-decks' deck on one core, took 4.9 minutes.

| ovtv2 at 0.1 ns and 5 pF | extracted | plain |
|---|---|---|
| rise delay | 4.398 ns | 2.769 ns |
| rise transition | 1.245 ns | 0.814 ns |
| fall delay | 5.270 ns | 3.075 ns |
| fall transition | 1.409 ns | 0.970 ns |

CI's 12 points of ovtv2 would take about 30 minutes of its 2 cores on the extraction, so ovtv2 stays on its plain netlist and the pending list says so. The kit has no ovtv2 tables to tell which netlist is nearer the silicon's.

## Corners

`elspread corners --bounds` over the kit's 21 gpiov2 libraries gives sky130_fd_io__top_gpiov2_ss_ss_n40C_1v35_1v65 as the slowest and sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50 as the fastest.

`make pads-corners` as a whole was not run at commit f5dd8f2. Its extracted part, gpiov2's extraction at the three corners on the release grid of 3 slews by 4 loads (2 IN loads for the input arc), ran at that commit by the target's own command, `scripts/characterise` with NETLIST=extracted and the target's slews, on 6 cores, and `elspread pad-release` wrote each corner's two views from it.

| arc, extracted gpiov2, release grid | tt, 25 C, 1.8 / 3.3 V | slowest, ss, -40 C, 1.35 / 1.65 V | fastest, ff, -40 C, 1.95 / 5.5 V |
|---|---|---|---|
| OUT to PAD | 5.86%, held | 5.62%, held | 15.25% |
| enable | 6.26%, held | 4.61%, held | 15.07% |
| disable | 14.76% | 11.14% | 36.22% |
| PAD to IN | 11.92% | 5.63%, held | 19.62% |

"held" marks an arc in its corner's timing view. Every other arc stands on signoff/pending by name with its figures. On average the extraction is 7% to 17% slower than the kit's tables at the typical corner, between 14% fast (disable) and 4% slow at the slowest, and 17% to 47% slow at the fastest. The three corners took 363 s, 682 s and 448 s of wall time on the 6 cores, 2.5 core-hours in all.

The plain netlists' part of the target, gpiov2's plain netlist and ovtv2 at the three corners, keeps the figures of commit 38902f4, from code that has not changed there. That run characterised both pads at the three corners on 6 cores. At the fastest corner its pad-median stopped, because 0.01 pF plus the kit's PAD capacitance lay 2 aF below the kit's first index as printed to six digits, so commit ceeaeff takes an index to its sixth printed digit and characterised both pads at the fastest corner again.

| corner | plain gpiov2 | ovtv2 |
|---|---|---|
| tt_tt_025C_1v80_3v30 | 2.9 min | 6.2 min |
| ss_ss_n40C_1v35_1v65 | 4.6 min | 10.3 min |
| ff_ff_n40C_1v95_5v50 | 3.9 min | 6.0 min |

Each time is the wall time of one pad at one corner on the 6 cores. The other 18 kit corners are not characterised and stand on signoff/pending by name. With the extraction a corner costs about 0.8 core-hours for gpiov2 and 1.0 for ovtv2 and the plain gpiov2, about 33 core-hours for the 18.
