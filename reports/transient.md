# Transient delay and slew, full against reduced

This report records where the transient gate of Release 1 stands. The transient pair, its measures, the flat-crossing check and the noise floor are built; the gate is not yet in the signoff configuration, because the paper's bus misses its delay sigma rule. Every figure below comes from runs at commit 3ef1136 on this project's 8-core machine, one ngspice thread a run.

## Runs

| run | command |
|---|---|
| tuning of the paper's bus | `make transient-tune`, three samples of seed 3201 at orders 4, 6 and 8 |
| the other two lines | `sh scripts/transient tests/cases/rc_route_met2.line 8 500 5f 50p 3 3201 DIR` and `sh scripts/transient tests/cases/board_rlc.line 8 55 5p 100p 3 3201 DIR`, then `build/elspread transient-check DIR` |

Seed 3201 is kept for tuning and is used by no bench. The gate's own samples were not drawn.

| line | source | far-end load | input edge | expansion points, rad/s |
|---|---|---|---|---|
| paper_bus | 14 ohm | 10 pF | 1 ns | 3.16e7, 3.16e8, 3.16e9 |
| rc_route_met2 | 500 ohm | 5 fF | 50 ps | 1.73e10 |
| board_rlc | 55 ohm | 5 pF | 100 ps | 1.20e9, 1.20e10 |

The paper's bus is lossy: its 27 ohm of series resistance against a 31.6 ohm impedance leaves the first incident wave at a source of its own impedance short of 80% of the swing, so the 80% crossing fell on the slow tail. With 14 ohm the first wave passes 85%, and every crossing lies on its steep part (smallest slope share 0.61 against the 0.2 limit). The board trace is nearly lossless, and its source matches its 55 ohm.

## Figures

| line, order | states | delay error ratio | slew error ratio | delay sigma difference | noise floor |
|---|---|---|---|---|---|
| paper_bus, 4 | 203 | 0.029 | 0.063 | 19.7 ps | 0.01 ps |
| paper_bus, 6 | 243 | 0.014 | 0.084 | 13.0 ps | 0.02 ps |
| paper_bus, 8 | 279 | 0.012 | 0.005 | 11.5 ps | 0.04 ps |
| rc_route_met2, 8 | 103 | 0 | 0 | 0 ps | 0 ps |
| board_rlc, 8 | 141 | 0.0013 | 0.0017 | 0.002 ps | 0.0008 ps |

The bounds are 1.0 for both ratios, 1 ps for the sigma difference and 0.1 ps for the floor. ngspice prints measures to seven significant digits, so the zeros of rc_route_met2 mean agreement below about 1e-17 s. The floor run cut the maximum step from 2.5 ps to 0.625 ps on the paper's bus and took 64,103 accepted points against 16,036, more than double.

## What misses

On the paper's bus the delay sigma of the full net is 2.17 ns over the three tuning samples, and the reduced model follows each sample to within 17 ps, well inside the 5% delay rule. The 1 ps sigma rule asks for that paired error to stay steady across samples to within about a picosecond, about 5e-4 of the sigma. The error changes with the sample by some ten picoseconds, and raising the order from 4 to 8 at the three points brings the sigma difference down only from 19.7 ps to 11.5 ps. The basis is built at the mean; the samples move each of the 30 parameters by a 30% sigma, untruncated, and the model's error grows away from the mean. More band, which was the design review's fix, does not close this gap. The two other lines meet every bound with a wide margin.

## Cost

The sparse reduced model writes a few elements a state, so ngspice solves it faster than the full ladder. One rising edge of one paper-bus sample, timed at commit 775a793 in copies of the pair deck with the other net removed, took 23.7 s for the full ladder alone and 3.6 s for the order-10 reduced model alone, and 34 s for the pair. The tuning runs averaged 14,600 accepted points an edge. At that rate the paper's bus alone would need about half an hour of one core for 20 samples, two edges each and the floor run, so a gate within the 20 minutes on 2 cores would split the bus's samples over both cores. The sweep times are not yet recorded from a committed run of their own.
