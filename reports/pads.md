# The GPIO pads at the typical and the bounding corners

This report gives the figures of sky130_fd_io__top_gpiov2 and sky130_fd_io__top_gpio_ovtv2 in the strong push-pull mode (DM = 110) with SLOW low, in every arc class the paths use. gpiov2 is characterised from its layout extracted with capacitances and ovtv2 from its plain netlist. The sections Pad netlists, Pad extraction, Pad characterisation, Pad corners and Pad paths of the Elspread reference manual describe the method. These runs made the figures.

| run | figures |
|---|---|
| `make pads-corners` at commit f89d58a on a worktree pinned to 6 cores | both pads and gpiov2's plain netlist on the grid of 3 slews by 10 loads at the typical and the bounding corners, their kit medians and views, and each view between its grid points |
| the CI run of commit f89d58a on a clean clone pinned to 2 cores | the benches at the typical corner |
| `make pads` at commit f5dd8f2 on 8 cores | gpiov2's extraction and its device count |
| scripts/pad-deviation at commit f5dd8f2 on 8 cores, and the deviation again on a copy of that commit with the length fault planted | the deviation and the preparation's second simulation |

## gpiov2's extraction

scripts/pad-extract flattened gpiov2 in KLayout and extracted it in Magic in 29 s to 45 s. The extraction holds every port of the schematic once, no short between ports, and 1,844 devices, 224 resistors and 18,616 capacitors. After the preparation 1,844 devices, 212 resistors and 11,095 capacitors of 7.73 pF remain, and 243 nodes take a 1 Tohm shunt: 19 input ports that drive gates only and 224 inner nodes held by capacitors or by shorted straps alone. The device count merges the schematic's 1,254 devices into 1,206 and the layout's 2,046 into 1,208, and finds the three differences that the reference manual lists under Pad extraction, and no other.

| pin | extracted gpiov2 rise / fall | plain gpiov2 rise / fall |
|---|---|---|
| OUT | 42.62 / 42.77 fF | 11.23 / 11.35 fF |
| OE_N | 27.79 / 27.84 fF | 8.88 / 8.98 fF |
| PAD, driver off | 1990.1 / 1978.5 fF | 615.2 / 606.6 fF |

The characterisation of the extraction at the typical corner, 96 points of 2 edges and the pins deck, took 8.9 minutes on 6 cores, about 33 s of one core a point, against 12 s for the plain netlist's 96 points in 3.2 minutes.

## Arcs at the typical corner, plain netlists

Each entry is rise / fall in ns, the delay at 50% and the transition at 20% to 80%, at the kit header's thresholds, at tt_tt_025C_1v80_3v30 on the plain netlists. A disable is measured to an excursion of a tenth of the swing through a 1 kohm pull, and has no transition.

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

ovtv2's pins take 11.23 / 11.35 fF on OUT, 8.88 / 8.98 fF on OE_N and 924.3 / 922.1 fF on PAD with the driver off.

At the fastest corner ovtv2's PAD took 1.98 pF of charge over its falling swing against 0.96 pF over its rising one, where gpiov2 and the other corners agree within 2%. The cause was not looked into.

## Kit median of gpiov2

`pad-median` compares each arc's tables with the kit's group of the same arc, timing type and mode at the same corner, at the same slew and external load, the kit's load index read as external load plus its PAD capacitance. A disable is compared on its delays alone, since the kit writes its transitions as scalar zeros. The bound is 10% for the extraction and 25% for the plain netlist.

| arc, typical corner | extracted | mean signed error | timing view |
|---|---|---|---|
| OUT to PAD | 7.34% | 7.5% slow | held |
| enable | 7.46% | 8.1% slow | held |
| disable | 11.12% | 10.7% slow | left out, on signoff/pending |
| PAD to IN | 11.92% | 11.7% slow | left out, on signoff/pending |

The grid is 3 slews by 10 loads (2 IN loads for the input arc). The largest medians of single tables are those of the falling transitions to PAD, 15.4% for OUT to PAD and 16.7% for the enable, and of the disable's fall, 12.0%. The row pad_kit_median reads 7.46% over the two arcs of the timing view.

The plain netlists' medians are a measurement of netlists from which nothing ships.

| arc, plain netlist | tt, 25 C, 1.8 / 3.3 V | slowest, ss, -40 C, 1.35 / 1.65 V | fastest, ff, -40 C, 1.95 / 5.5 V |
|---|---|---|---|
| OUT to PAD | 30.0% | 47.3% | 20.1% |
| enable | 29.9% | 46.2% | 20.7% |
| disable | 27.5% | 48.4% | 22.8% |
| PAD to IN | 32.4% | 50.5% | 27.1% |

On average the plain netlist is 19% (disable) to 38% faster than the kit's tables at the typical corner and 47% to 56% at the slowest. The extraction is 7% to 12% slower than the kit at the typical corner.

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
| pad_kit_median | largest kit median of an arc in gpiov2's timing view | 7.46% | 10% |
| pad_views_warnings | warnings of OpenSTA and Yosys on both timing views | 0 | 0 |
| pad_checks | share of the swing by which gpiov2's PAD misses a pulled rail | 0.087 | 0.1 |
| pad_checks | gpiov2's PAD capacitance from the pull's time constant against its charge over swing | 1938 fF against 1984 fF, 2.3% | 20% |
| pad_checks | largest difference of gpiov2's second simulation of every arc at 1.5 ns and 2 pF | 0.36% (the disable) | 1% |
| pad_checks | gpiov2's OE_N fall capacitance from the second simulation against the pins deck | 27.77 fF against 27.84 fF, 0.27% | 20% |
| pad_checks_ovtv2 | the same four figures for ovtv2 | 3.8e-3; 896 fF against 923 fF, 2.9%; 0.27%; 8.88 fF against 8.98 fF, 1.1% | as gpiov2's |
| pad_path | worst error ratio of the reduced board line over 5 unseen samples a path and both edges | 4.9e-5 pad to board, 5.0e-6 board to core | 1.0 |
| pad_between | worst error of every arc of both timing views between their grid points over max(5% of the run, 2 ps) | 0.41 (ovtv2's PAD to IN fall delay, 2.1%); gpiov2's 0.29 | 1.0 |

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

`make pads-corners` characterised gpiov2's extraction, its plain netlist and ovtv2 at the three corners on the grid of 3 slews by 10 loads (2 IN loads for the input arc), wrote each pad's two views, and held each timing view between its grid points (see Between grid points).

| arc, extracted gpiov2 | tt, 25 C, 1.8 / 3.3 V | slowest, ss, -40 C, 1.35 / 1.65 V | fastest, ff, -40 C, 1.95 / 5.5 V |
|---|---|---|---|
| OUT to PAD | 7.34%, held | 4.52%, held | 15.73% |
| enable | 7.46%, held | 5.45%, held | 15.53% |
| disable | 11.12% | 11.14% | 23.55% |
| PAD to IN | 11.92% | 5.12%, held | 19.62% |

"held" marks an arc in its corner's timing view. Every other arc stands on signoff/pending by name with its figures. On average the extraction is 7% to 12% slower than the kit's tables at the typical corner, between 16% fast (disable) and 4% slow at the slowest, and 18% to 36% slow at the fastest.

| corner | extracted gpiov2 | plain gpiov2 | ovtv2 | both views between grid points |
|---|---|---|---|---|
| tt_tt_025C_1v80_3v30 | 8.9 min | 3.2 min | 6.5 min | 6.0 min |
| ss_ss_n40C_1v35_1v65 | 18.1 min | 3.5 min | 14.8 min | 13.3 min |
| ff_ff_n40C_1v95_5v50 | 11.1 min | 4.5 min | 7.2 min | 3.0 min |

Each time is the wall time on the 6 cores, and the whole target took 101 minutes. A corner thus costs 1.9 to 3.6 core-hours for both pads with gpiov2's extraction and its plain netlist, before the views are held between their points. The other 18 kit corners are not characterised and stand on signoff/pending by name.

## Between grid points

Each timing view is looked up by OpenSTA at the middle of every interval of its grid, 2 slews by 9 loads on PAD and 2 slews by 1 load on IN, and held to transistor runs there (scripts/pad-between). The row pad_between holds the typical corner in CI, and `make pads-corners` holds every corner.

| pad, corner | arcs in the timing view | worst error over max(5%, 2 ps) | where |
|---|---|---|---|
| gpiov2, tt | OUT to PAD, enable | 0.29 | enable rise transition at 0.255 ns and 8 pF, 1.647 ns against 1.623 ns |
| ovtv2, tt | all four | 0.41 | PAD to IN fall delay at 1 ns and 0.055 pF, 1.131 ns against 1.155 ns |
| gpiov2, ss | OUT to PAD, enable, PAD to IN | 0.29 | enable fall transition at 0.255 ns and 2.5 pF, 5.275 ns against 5.353 ns |
| ovtv2, ss | all four | 0.59 | PAD to IN fall transition at 0.255 ns and 0.055 pF, 87.9 ps against 90.6 ps |
| gpiov2, ff | none | | |
| ovtv2, ff | all four | 0.45 | OUT to PAD rise delay at 0.255 ns and 1.5 pF, 1.468 ns against 1.502 ns |

At the slowest corner ovtv2's falling transition to PAD bends sharply between 2 and 4 pF, from 2.849 ns at 2 pF to 3.773 ns at 3 pF and 4.078 ns at 4 pF, which is why the grid holds 3 pF.
