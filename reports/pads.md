# The GPIO pads at the typical and the bounding corners

This report gives the figures of sky130_fd_io__top_gpiov2 and sky130_fd_io__top_gpio_ovtv2 in the strong push-pull mode (DM = 110) with SLOW low, in every arc class the paths use. Two runs made them. The kit corners come from `make pads-corners` at commit 38902f4 on a clean clone pinned to 6 cores, with the fastest corner characterised again at commit ceeaeff by the same script (see Corners). The CI sample and the bench figures come from the CI run of commit c121b08 on a clean clone pinned to 2 cores. The sections Pad netlists, Pad characterisation, Pad corners and Pad paths of the Elspread reference manual describe the method.

## Arcs at the typical corner

Each entry is rise / fall in ns, the delay at 50% and the transition at 20% to 80%, at the kit header's thresholds, from the release run's grid at tt_tt_025C_1v80_3v30. A disable is measured to an excursion of a tenth of the swing through a 1 kohm pull, and has no transition.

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

| pin | gpiov2 rise / fall | ovtv2 rise / fall |
|---|---|---|
| OUT | 11.28 / 11.20 fF | 11.28 / 11.20 fF |
| OE_N | 8.91 / 8.85 fF | 8.91 / 8.85 fF |
| PAD, driver off | 615.3 / 606.6 fF | 924.3 / 922.2 fF |

At the fastest corner ovtv2's PAD took 1.98 pF of charge over its falling swing against 0.96 pF over its rising one, where gpiov2 and the other corners agree within 2%. The cause was not looked into.

## Kit median of gpiov2

`pad-median` compares each arc's tables with the kit's group of the same arc, timing type and mode at the same corner, at the same slew and external load, the kit's load index read as external load plus its PAD capacitance. A disable is compared on its delays alone, since the kit writes its transitions as scalar zeros. The bound for the plain netlist is 25%.

| arc | tt, 25 C, 1.8 / 3.3 V | slowest, ss, -40 C, 1.35 / 1.65 V | fastest, ff, -40 C, 1.95 / 5.5 V |
|---|---|---|---|
| OUT to PAD | 29.4% | 45.0% | 17.5% |
| enable | 29.4% | 44.5% | 18.3% |
| disable | 26.7% | 47.5% | 22.2% |
| PAD to IN | 32.4% | 49.5% | 27.1% |

These are the release run's figures over 3 slews by 4 loads (2 IN loads for the input arc). The CI sample at the typical corner, 2 slews by the loads 0.01 and 2 pF, gives 37.0%, 34.7%, 32.6% and 32.4% in the same order, on the small loads alone. On average the plain netlist is 12% (disable) to 38% faster than the kit's tables at the typical corner and 46% to 56% at the slowest. At the fastest it is 19% to 32% faster on three arcs and 13% slower on the disable, whose delay the pull's time constant sets at large loads. At the fastest corner the output, enable and disable arcs meet the bound, and the release run writes them into that corner's Liberty. Every other arc of gpiov2 stays out of its corner's Liberty and stands on signoff/pending by name with its figures. The layout extracted with capacitances, the architecture's next step, is not open, because `signoff extract` refuses the kit's gpiov2 layout against its schematic.

## signoff on the pads

signoff's liberty check passed both released Liberties (OpenSTA and Yosys read them with no warning), its arcs check passed OUT's capacitance of both pads, and its logic check failed PAD of both pads on the pull it sizes for a small cell, under a 'tool:' row each (CI run of commit c121b08). signoff's arcs check cannot hold a pad arc, so no arc stands in a Liberty that signoff judges. A signoff run on a 2 by 2 cut of ovtv2's OUT to PAD arc, in a scratch configuration that is not committed, simulated the falling arc at 10 ps and 2 pF external at 2.803 ns, where the table gives 2.638 ns, because it places the table's index, external load plus PAD's 0.92 pF, as the external capacitor. The same runs reported the enable, the PAD to IN arc and OE_N's capacitance as not simulated once IN is a pin of the Liberty, and the disable as a type it does not simulate.

## Benches

| bench | figure | value | bound |
|---|---|---|---|
| pad_deviation | largest relative difference of gpiov2's prepared netlist on the combined models against the kit's netlist on the ngspice models, 0.1 ns and 5 pF | 3.04% (rise transition; rise delay 2.861 ns against 2.786 ns) | 6% |
| pad_deviation_ovtv2 | the same for ovtv2 | 12.58% (fall transition; rise delay 2.75%, fall delay 4.91%) | 30% |
| pad_readback | largest relative error of OpenSTA's delay and slew of every arc of both pads at one grid point against the measured values | 4.1e-7 | 0.5% |
| pad_checks | share of the swing by which gpiov2's released PAD misses a pulled rail | 4.3e-4 | 0.1 |
| pad_checks | gpiov2's PAD capacitance from the pull's time constant against its charge over swing | 565 fF against 611 fF, 7.5% | 20% |
| pad_checks | largest difference of gpiov2's second simulation of every arc at 1.5 ns and 2 pF | 0.45% | 1% |
| pad_checks | gpiov2's OE_N fall capacitance from the second simulation against the pins deck | 8.88 fF against 8.98 fF, 1.1% | 20% |
| pad_checks_ovtv2 | the same four figures for ovtv2 | 3.8e-3; 896 fF against 923 fF, 2.9%; 0.27%; 8.88 fF against 8.98 fF, 1.1% | as gpiov2's |
| pad_path | worst error ratio of the reduced board line over 5 unseen samples a path and both edges | 4.9e-5 pad to board, 5.0e-6 board to core | 1.0 |

| fault | caught by | figure |
|---|---|---|
| pad_rise_fall_swap | pad_readback | 91.8% against 0.5% |
| pad_output_length_doubled | pad_deviation | 80.2% against 6% |

Doubling ovtv2's output-stage length stops ngspice with "could not find a valid modelname" on both model sets, because neither bins its esd devices at l = 1.1 um, so it has no fault entry and stands on signoff/pending.

## Corners

`elspread corners --bounds` over the kit's 21 gpiov2 libraries gives sky130_fd_io__top_gpiov2_ss_ss_n40C_1v35_1v65 as the slowest and sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50 as the fastest. `make pads-corners` at commit 38902f4 characterised both pads at the typical corner and at both bounds on 6 cores (taskset, JOBS=6). At the fastest corner its pad-median stopped, because 0.01 pF plus the kit's PAD capacitance lay 2 aF below the kit's first index as printed to six digits. Commit ceeaeff takes an index to its sixth printed digit, and `scripts/characterise` of that commit characterised both pads at the fastest corner again on the same 6 cores. The releases of all three corners then ran at commit 9bd8629, once signoff/pending named the misses, and the histograms of the three corners' kit comparisons were drawn. OpenSTA and Yosys read the fastest corner's gpiov2 Liberty, the one released with arcs, with no warning.

| corner | gpiov2 | ovtv2 |
|---|---|---|
| tt_tt_025C_1v80_3v30 | 2.9 min, no arc released | 6.2 min, no arc released |
| ss_ss_n40C_1v35_1v65 | 4.6 min, no arc released | 10.3 min, no arc released |
| ff_ff_n40C_1v95_5v50 | 3.9 min, the output, enable and disable arcs released | 6.0 min, no arc released |

Each time is the wall time of one pad at one corner on the 6 cores, so the three corners held the cores for 33.9 minutes, 3.4 core-hours. The other 18 kit corners are not characterised and stand on signoff/pending by name. At the same cost each would take about 1.1 core-hours, about 20 core-hours for the 18.
