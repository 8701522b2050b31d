# Transient delay and slew, full against reduced

This report records the transient gate of Release 1. Each line's full ladder and its two reduced models, the SPMOR model and the segment model, are driven together in one ngspice deck a session over untruncated samples. The far-end delay, taken at the last 50% crossing inside a window of ten edge times past the first, and the 20% to 80% slew of each reduced model are compared with the full net's. The gate's figures come from benches/transient at commit c65c960 on this project's 8-core machine, one ngspice thread a session, in 398 s.

## Runs

| run | command | samples |
|---|---|---|
| the gate | `benches/transient` at commit c65c960 | paper_bus 20 of seed 2401, rc_route_met2 30 of seed 2402, board_rlc 30 of seed 2403 |
| the measured error test | `make transient-tune BAND_TOP=2` and `BAND_TOP=2.5` at commit c65c960 | paper_bus 20 of seed 3201 at each band top |
| the sweep times | `make transient-time BAND_TOP=2` and `BAND_TOP=2.5` at commit c65c960 | paper_bus 3 of seed 3201 at each band top |

Seed 3201 is kept for tuning and is used by no gate. The gate's seeds were fixed before the gate's first run and serve no other step. The earlier gate seeds 1201, 1202 and 1203 serve no gate any longer, because sample 8 of seed 1201 was studied to change the delay's definition.

## Models

| line | source | far-end load | edge | band top, rad/s | SPMOR points, rad/s | SPMOR states | segment band steps | segment states | full states |
|---|---|---|---|---|---|---|---|---|---|
| paper_bus | 14 ohm | 10 pF | 1 ns | 2.62e10, 2.5 times the band | 3.16e7 to 3.16e10, four | 557 | 19 | 681 | 2001 |
| rc_route_met2 | 500 ohm | 5 fF | 50 ps | 4.19e11, twice the band | 1.73e10 to 1.73e12, three | 159 | 7 | 41 | 161 |
| board_rlc | 55 ohm | 5 pF | 100 ps | 2.09e11, twice the band | 1.20e9 to 1.20e12, four | 201 | 7 | 133 | 201 |

The SPMOR models take order 8 at every point. board_rlc's SPMOR model gained its fourth point at 1.2e12 rad/s when the decade points came to run up to the band top instead of the band.

Each model's bound on its far-end error under the ramp, (1/pi) times the integral of \|H - H_r\| \|V\| up to the full net's highest mode, is printed by `elspread transient` in units of the swing. The first sample's largest far-end voltage difference in ngspice stands beside it as its second simulation.

| line, model | bound at the mean | all low | all high | first sample | voltage difference, first sample | bound ratio |
|---|---|---|---|---|---|---|
| paper_bus, SPMOR | 1.12e-2 | 9.63e-3 | 1.15e-2 | 1.28e-2 | 9.15e-3 | 0.71 |
| paper_bus, segments | 5.71e-4 | 4.59e-4 | 6.25e-4 | 8.10e-4 | 2.94e-4 | 0.36 |
| rc_route_met2, SPMOR | 4.1e-12 | 2.6e-12 | 2.8e-13 | 3.4e-12 | 1.1e-13 | 1.1e-7 |
| rc_route_met2, segments | 5.9e-9 | 3.5e-9 | 9.2e-9 | 5.6e-9 | 3.8e-9 | 0.0038 |
| board_rlc, SPMOR | 2.2e-12 | 1.1e-12 | 1.3e-12 | 2.9e-12 | 3.6e-11 | 3.6e-5 |
| board_rlc, segments | 4.80e-5 | 3.53e-5 | 7.64e-5 | 4.96e-5 | 3.16e-5 | 0.62 |

The bound ratio is the voltage difference over the bound plus what the simulation adds, the change the floor run makes to the difference or ngspice's default vntol of 1e-6 of the swing, whichever is larger. A difference far below 1e-6 of the swing is rounding, as on board_rlc's SPMOR model, whose difference of 3.6e-11 exceeds its bound of 2.9e-12 and changes by 2.3e-11 in its floor run. The full nets' highest modes at the mean are 6.32e10 rad/s on the paper's bus, 2.94e15 on rc_route_met2 and 3.84e11 on board_rlc.

## The gate

| line, model | delay error ratio | slew error ratio | delay sigma difference | paired delay error, rms | noise floor, worst floor run | in the gate |
|---|---|---|---|---|---|---|
| paper_bus, SPMOR | 0.0078 | 0.71 | 0.66 ps | 7.0 ps | 0.124 ps | no |
| paper_bus, segments | 0.00045 | 0.13 | 0.029 ps | 0.24 ps | 0.035 ps | yes |
| rc_route_met2, SPMOR | 1.0e-11 | 3.8e-11 | 1.8e-13 ps | 1.0e-11 ps | 1.9e-11 ps | yes |
| rc_route_met2, segments | 3.8e-9 | 7.8e-10 | 1.1e-9 ps | 5.9e-9 ps | 1.5e-11 ps | yes |
| board_rlc, SPMOR | 3.8e-10 | 3.2e-9 | 7.5e-10 ps | 5.9e-9 ps | 1.1e-9 ps | yes |
| board_rlc, segments | 0.00053 | 0.0015 | 0.00024 ps | 0.0066 ps | 5.3e-5 ps | yes |

The bounds are 1.0 for both error ratios, 1 ps for the sigma difference, 0.1 ps for the floor and 1.0 for the bound ratio. Over the five models in the gate the worst figures are the signoff rows transient_delay 0.00053 (board_rlc's segment model), transient_slew 0.13 (the paper's bus, segments, sample 18), transient_sigma 0.029 ps, transient_floor 0.035 ps and transient_slew_floor 0.024, over transient_samples 80. transient_bound, which takes every model, is 0.71. The delays are read from the far ends' samples, which wrdata writes to 16 digits, so the figures of rc_route_met2 and board_rlc's SPMOR model lie at the rounding of the solution and not of a printed measure.

No sample of any line crossed 50% more than once, so no crossing was late and no margin thin, and the floor runs were those of the first sample and the flattest crossing: samples 1 and 3 of the paper's bus, 1 and 13 of rc_route_met2, and 1 of board_rlc. The far end of the paper's bus came back to no less than 0.067 of the swing above 50% after its last crossing, against voltage differences of 2.9e-4 (segments) and 9.2e-3 (SPMOR) on the first sample. The flattest crossings were sample 3 of the paper's bus at 80% (0.039 of the mean slope on the segment model), sample 13 of rc_route_met2 at 80% (0.48) and sample 1 of board_rlc at 80% (0.29). The paper's bus flagged 19 crossings below 0.2, all kept in the figures. Every floor run at a quarter of the maximum step gave about four times the accepted time points of its normal run.

## The paper's bus

The segment model of the paper's bus meets every rule on its 20 unseen samples and stands in the gate. The SPMOR model meets the delay, slew and sigma rules there, with a slew ratio of 0.71 on sample 3, but its delay difference from the full net changes by 0.124 ps between the first sample's normal run and its floor run at a quarter of the maximum step, past the floor rule's 0.1 ps. Its comparison is thus not resolved to the tenth of a picosecond that the sigma rule needs, and the model stays out of the gate and stands on signoff/pending with these figures.

The band top of the paper's bus was chosen on the tuning seed 3201 alone, from the measured error test at twice and 2.5 times the edge's band.

| band top | model | states | delay error ratio | slew error ratio | delay sigma difference | paired delay error, rms | noise floor, worst floor run | bound at the mean |
|---|---|---|---|---|---|---|---|---|
| 2 | SPMOR | 557 | 0.055 | 1.40 | 6.60 ps | 21.7 ps | 0.104 ps | 1.12e-2 |
| 2 | segments | 581 | 0.0025 | 0.12 | 0.59 ps | 1.30 ps | 0.091 ps | 1.14e-3 |
| 2.5 | SPMOR | 557 | 0.055 | 1.40 | 6.60 ps | 21.7 ps | 0.128 ps | 1.12e-2 |
| 2.5 | segments | 681 | 0.0012 | 0.083 | 0.18 ps | 0.64 ps | 0.022 ps | 5.71e-4 |

The SPMOR model is the same at either band top, because its decade points end at 3.16e10 rad/s in both, and it misses the slew, sigma and floor rules on the tuning seed. Its floor runs differ only in the flattest crossing's sample, 9 at twice the band and 11 at 2.5 times, which the segment model's crossings choose. At twice the band the segment model met every rule on the tuning seed, but with a delay sigma difference of 0.59 ps, more than half the 1 ps rule, and a floor of 0.091 ps on the first sample, near the 0.1 ps rule. Its largest errors came on samples 7 and 15, where one segment's inductance was drawn at 0.15 and 0.12 of its mean. At 2.5 times the band it met them with a sigma difference of 0.18 ps, a worst floor of 0.022 ps and half the bound at the mean, for 100 more states, so the bench takes 2.5 times the band for the paper's bus.

## Sweep times

`make transient-time` runs each net of the paper's bus alone in its own ngspice session over three tuning samples, one session after another on one core, at both band tops.

| band top | net | states | seconds for three samples | share of the full net's time |
|---|---|---|---|---|
| 2 | full ladder | 2001 | 23.9 | 1 |
| 2 | SPMOR model | 557 | 18.4 | 0.77 |
| 2 | segment model | 581 | 18.5 | 0.78 |
| 2.5 | full ladder | 2001 | 27.4 | 1 |
| 2.5 | SPMOR model | 557 | 20.7 | 0.76 |
| 2.5 | segment model | 681 | 23.2 | 0.85 |

Both runs had core 6 to themselves while a CI run held cores 0 and 1, and the full ladder, the same net on the same samples in both, took 23.9 s in one and 27.4 s in the other, so a share is known to about a tenth. Each reduced net of the paper's bus takes about four fifths of the full ladder's time, and the 100 states that the higher band top adds to the segment model cost it about a tenth of the full net's time.

Each run saves only its sources and far ends. Before commit c65c960 a reset dropped the deck's save, so ngspice kept every node of every net (the review table's R10), and the full ladder alone took 52.5 s for the same three samples, then run to 85% of the swing without the window (`make transient-time` at commit aa6efce). The maximum step of 2.5 ps, not the size of the net, sets the count of time points, about 17,000 a sample with the window, and the written reduced model puts several linear elements on each of its states, so a state costs ngspice more than a section of the ladder does.
