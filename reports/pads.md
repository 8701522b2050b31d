# The gpiov2 pad at the typical corner

This report gives the figures of sky130_fd_io__top_gpiov2 at the kit's corner tt_tt_025C_1v80_3v30, in the strong push-pull mode (DM = 110) with SLOW low. Every figure comes from the CI run of commit a841a9c on a clean clone pinned to 2 cores, `make pads` and signoff's spec, arcs and faults checks, but for the extraction's counts, which `signoff extract` printed for a scratch configuration that is not committed. The doc/manual.md sections Pad netlists and Pad characterisation describe the method.

## Characterisation

The grid is three input slews by four external loads, at the kit header's thresholds (50% delays, 20% to 80% transitions). Each entry is rise / fall, in ns.

| slew | 0.01 pF | 2 pF | 6 pF | 14 pF |
|---|---|---|---|---|
| 0.01 ns, delay | 1.784 / 1.830 | 2.463 / 2.493 | 2.910 / 3.005 | 3.494 / 3.868 |
| 0.01 ns, transition | 0.588 / 0.513 | 0.849 / 0.788 | 0.968 / 1.140 | 1.571 / 2.163 |
| 0.5 ns, delay | 1.930 / 2.071 | 2.608 / 2.733 | 3.055 / 3.245 | 3.640 / 4.108 |
| 0.5 ns, transition | 0.588 / 0.513 | 0.849 / 0.788 | 0.967 / 1.140 | 1.571 / 2.163 |
| 1.5 ns, delay | 2.038 / 2.357 | 2.716 / 3.020 | 3.163 / 3.531 | 3.747 / 4.395 |
| 1.5 ns, transition | 0.589 / 0.513 | 0.848 / 0.788 | 0.967 / 1.139 | 1.571 / 2.164 |

| pin | rise capacitance | fall capacitance |
|---|---|---|
| OUT | 11.28 fF | 11.20 fF |
| OE_N | 8.91 fF | 8.85 fF |
| PAD, driver off | 615.3 fF | 606.6 fF |

signoff's arcs check simulated the input pins again and found 11.23 fF to 11.24 fF on OUT and 8.882 fF to 8.884 fF on OE_N.

## Kit median

`pad-median` compares the 48 entries with the kit's table of the same corner and mode at the same slew and external load, the kit's load index read as external load plus its PAD capacitance of 1.117215 pF.

| tables | median relative error |
|---|---|
| all four | 29.4% |
| cell_rise | 29.5% |
| rise_transition | 36.0% |
| cell_fall | 29.4% |
| fall_transition | 21.9% |

The plain netlist is 30.8% faster than the kit on average. The arc misses the 25% bound, so the released Liberty leaves it out and signoff/pending names it. The extracted layout, the architecture's next step, could not be made: `signoff extract` refuses the kit's gpiov2 layout against its schematic, with 94 met1 resistors in the layout against 92 in the schematic and 677 nets against 675.

## Benches

| bench | figure | value | bound |
|---|---|---|---|
| pad_deviation | largest relative difference, prepared netlist on combined models against the kit's on the ngspice models | 3.04% (rise transition; rise delay 2.69%, fall delay 2.34%, fall transition 0.89%) | 6% |
| pad_readback | largest relative error of OpenSTA's delay and slew at 0.5 ns and 2 pF | 1.2e-7 | 0.5% |
| pad_checks | share of the swing by which PAD misses a pulled rail with the driver off | 4.3e-4 | 0.1 |
| pad_checks | PAD's capacitance from the pull's time constant against its charge over swing | 565 fF against 611 fF, 7.5% | 20% |
| pad_checks | largest difference of the second simulation of the rising edge at 0.5 ns and 6 pF | 0.33% (delay, 3.045 ns against 3.055 ns) | 1% |
| pad_path | worst far-end error ratio of the reduced net, 5 unseen samples, both edges | 4.9e-5 | 1.0 |

The deviation at 0.1 ns and 5 pF was 2.861 ns against 2.786 ns on the rise and 2.935 ns against 2.868 ns on the fall. In pad_path the full net's mean far-end delay was 3.40 ns rising and 3.71 ns falling, and the two nets agreed within 0.004 ps. The reduced net there is the SPMOR model of order 4 at decade points up to the band of a 0.5 ns edge, 73 states against the full ladder's 141.

| fault | caught by | figure |
|---|---|---|
| pad_rise_fall_swap | pad_readback | 7.8% against 0.5% |
| pad_output_length_doubled | pad_deviation | 80% against 6% |
