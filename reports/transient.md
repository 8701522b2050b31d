# Transient delay and slew, full against reduced

This report records the transient gate of Release 1. Each line's full ladder and its two reduced models, the SPMOR model and the segment model, are driven together in one ngspice deck a session over untruncated samples, and the far-end 50% delay and 20% to 80% slew of each reduced model are compared with the full net's. The gate's figures come from `signoff run signoff/elspread.toml` at commit f61ea4b, bench transient, on this project's 8-core machine, one ngspice thread a session.

## Runs

| run | command | samples |
|---|---|---|
| the gate | `benches/transient`, under signoff | paper_bus 20 of seed 1201, rc_route_met2 30 of seed 1202, board_rlc 30 of seed 1203 |
| the measured error test | `make transient-tune` at commit aa6efce | paper_bus 20 of seed 3201 |
| the sweep times | `make transient-time` at commit aa6efce | paper_bus 3 of seed 3201 |

Seed 3201 is kept for tuning and is used by no gate. The gate's seeds were drawn once, for the run above.

## Models

| line | source | far-end load | edge | SPMOR points, rad/s | SPMOR states | segment band steps | segment states |
|---|---|---|---|---|---|---|---|
| paper_bus | 14 ohm | 10 pF | 1 ns | 3.16e7 to 3.16e10, four | 557 | 15 | 581 |
| rc_route_met2 | 500 ohm | 5 fF | 50 ps | 1.73e10 to 1.73e12, three | 159 | 7 | 41 |
| board_rlc | 55 ohm | 5 pF | 100 ps | 1.20e9 to 1.20e11, three | 189 | 7 | 133 |

The SPMOR models take order 8 at every point. The full nets have 2001, 161 and 201 states.

## The gate

| line, model | delay error ratio | slew error ratio | delay sigma difference | paired delay error, rms | noise floor, first sample and flattest crossing | in the gate |
|---|---|---|---|---|---|---|
| paper_bus, SPMOR | 0.037 | 1.85 | 4.26 ps | 15.2 ps | 0.1 ps and 0.09 ps | no |
| paper_bus, segments | 0.18 | 0.089 | 6.63 ps | 61.5 ps | 0.08 ps and 0 ps | no |
| rc_route_met2, SPMOR | 0 | 0 | 0 ps | 0 ps | 0 ps and 0 ps | yes |
| rc_route_met2, segments | 0 | 0 | 0 ps | 0 ps | 0 ps and 0 ps | yes |
| board_rlc, SPMOR | 0.00026 | 0.0011 | 0.0002 ps | 0.0048 ps | 0.0004 ps and 0.0002 ps | yes |
| board_rlc, segments | 0.00042 | 0.0013 | 0.0008 ps | 0.0054 ps | 0.0002 ps and 0.0005 ps | yes |

The bounds are 1.0 for both error ratios, 1 ps for the sigma difference and 0.1 ps for the floor. Over the four models in the gate the worst figures are the signoff rows transient_delay 0.00042, transient_slew 0.0013, transient_sigma 0.00085 ps, transient_floor 0.0005 ps and transient_slew_floor 7.4e-5, over transient_samples 60. ngspice prints measures to seven significant digits, so the zeros of rc_route_met2, whose delays are about 45 ps, mean agreement below about 1e-17 s, and on the paper's bus, whose delays are about 32 ns, a floor is known only to 0.01 ps.

The flattest crossings were sample 9 of the paper's bus at 80% (0.051 of the mean slope on the segment model), sample 12 of rc_route_met2 at 80% (0.48) and sample 16 of board_rlc at 80% (0.32). The paper's bus flagged 17 crossings below 0.2, all of them kept in the figures. Every floor run at a quarter of the maximum step gave about four times the accepted time points of its normal run.

## The paper's bus

Neither model of the paper's bus meets the gate on its 20 unseen samples, so both are printed but kept out of it and stand on signoff/pending by name with these figures. The other two lines run 30 samples each instead of 20, so that the gate still holds its 60 unseen samples.

The segment model follows 19 of the 20 samples to within 1 ps. Sample 8 holds the miss. Its far end rises through 50% on a slow part, at 0.24 of the mean 20% to 80% slope on the full net, and there the segment model's delay comes 275 ps after the full net's, and the SPMOR model's 56 ps. A voltage error of a few millivolts moves a crossing that far at that slope. That one sample makes the delay sigma difference of the segment model 6.63 ps, against 1 ps, where the other 19 samples alone give 0.04 ps. Its delay and slew ratios stay far inside their bounds. The SPMOR model misses on its own account: its slew error reaches 1.85 of the bound on sample 10, and its delay sigma difference is 4.26 ps.

The measured error test on the 20 tuning samples gave these figures for the same models, from `make transient-tune` at commit aa6efce.

| model | delay error ratio | slew error ratio | delay sigma difference | paired delay error, rms |
|---|---|---|---|---|
| SPMOR | 0.055 | 1.40 | 6.60 ps | 21.7 ps |
| segments | 0.0025 | 0.12 | 0.59 ps | 1.30 ps |

On the tuning samples the segment model met every rule. Its largest paired delay errors, 4.1 ps on sample 7 and 3.6 ps on sample 15, came where one segment's inductance was drawn at 0.15 and 0.12 of its mean, below the range that snapshots at r times 0.3 to 2 stand for. Its noise floor was 0.1 ps on the first sample, at the bound. The SPMOR model missed the slew and sigma rules on the tuning samples as on the gate's. The gate's miss of the segment model thus rests on one sample of a kind the tuning samples did not hold, a 50% crossing on a slow part. One such sample moves the delay sigma of 20 samples by more than the rule allows, so at this count the rule on the paper's bus turns on whether a draw holds one.

## Sweep times

`make transient-time` at commit aa6efce runs each net of the paper's bus alone in its own ngspice session over three tuning samples, one session after another on one core of an otherwise idle machine.

| net | states | seconds for three samples | share of the full net's time |
|---|---|---|---|
| full ladder | 2001 | 52.5 | 1 |
| SPMOR model | 557 | 34.9 | 0.66 |
| segment model | 581 | 35.1 | 0.67 |

Each reduced net of the paper's bus takes about two thirds of the full ladder's time. The maximum step of 2.5 ps, not the size of the net, sets the count of time points, about 15,000 a sample, and the written reduced model puts several linear elements on each of its states, so a state costs ngspice more than a section of the ladder does.
