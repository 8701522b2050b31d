# Core paths at the kit's typical corner

Each of sky130_fd_sc_hd__buf_8, __clkbuf_4, __inv_2 and __nand2_1 drives the data route into gpiov2's OUT and, as a second instance, the enable route into its OE_N. OpenSTA times the paths with the kit's hd Liberty tt_025C_1v80, gpiov2's timing view at tt_tt_025C_1v80_3v30 and one SPEF a wire corner, and ngspice runs them at transistor level on the cells that `signoff extract` writes and the pad's prepared extraction. The reference manual's sections Routes and Core paths describe the method.

The figures below come from one run of benches/core_paths on 4 cores, on the code of commit 1755895, and from scripts/core-sta on the same code. The comparison of OpenSTA's delay calculators ran sta/paths.tcl with its calculator line changed or taken out, on the same SPEF files and against the same ngspice decks, and those scripts are not committed.

## Routes

The data route runs on met2 and the enable route on met1, both at 0.14 um, in unequal segments.

| route | length | total r at 25 C, low, mean, high | total c, low, mean, high |
|---|---|---|---|
| data_route | 800 um | 737.5, 974.4, 1310.7 ohm | 33.05, 34.95, 36.29 fF |
| enable_route | 550 um | 507.0, 669.9, 901.0 ohm | 23.84, 25.65, 26.91 fF |

## Read-back and wire delays

Each net's total capacitance and far-end Elmore delay came back from OpenSTA within 7.3e-7 of the engine's over both routes, the four cells and the three wire corners. On the mean corner the data route's net reads 77.72 fF and 58.96 ps, and the enable route's 53.49 fF and 27.51 ps.

The wire delays are OpenSTA's arrival at the pad pin less its arrival at the driver pin, against ngspice's full ladder driven by a ramp at OpenSTA's driver-pin slew, over 48 entries (8 routes, 2 edges, 3 corners).

| delay calculator | median error | worst error | where |
|---|---|---|---|
| dmp_ceff_two_pole, which sta/paths.tcl takes | 0.06% | 0.36% | clkbuf_4's data route, upper bound, falling |
| dmp_ceff_elmore, OpenSTA's default | 2.91% | 10.54% | buf_8's data route, upper bound, falling |
| arnoldi | 8.49% | 25.35% | inv_2's data route, upper bound, falling |

The default calculator's worst entry is the fastest driver edge into the longest route, buf_8 falling with a slew of 43.6 ps at its pin into the data route at 80.2 ps of Elmore delay: OpenSTA gave 67.5 ps where the ramp gave 61.1 ps. The two-pole and the default calculator give the same driver delays.

## Path delays

The delay runs from the cell's input at 50% to the pad pin at 50% under an input transition of 0.1 ns, and the pin's edge names the row. OpenSTA's figure is against the full routes.

| cell | pin | edge | ngspice, mean | OpenSTA, mean | error at low, mean, high |
|---|---|---|---|---|---|
| buf_8 | OUT | rise | 189.5 ps | 204.3 ps | 9.4%, 7.8%, 5.5% |
| buf_8 | OUT | fall | 199.2 ps | 207.1 ps | 5.8%, 4.0%, 2.2% |
| buf_8 | OE_N | rise | 153.1 ps | 167.8 ps | 9.8%, 9.5%, 8.7% |
| buf_8 | OE_N | fall | 173.9 ps | 183.9 ps | 6.1%, 5.8%, 5.0% |
| clkbuf_4 | OUT | rise | 296.9 ps | 316.4 ps | 7.2%, 6.6%, 5.6% |
| clkbuf_4 | OUT | fall | 291.5 ps | 290.9 ps | -0.0%, -0.2%, -0.6% |
| clkbuf_4 | OE_N | rise | 239.5 ps | 257.0 ps | 7.5%, 7.3%, 7.2% |
| clkbuf_4 | OE_N | fall | 249.4 ps | 247.4 ps | -0.9%, -0.8%, -0.9% |
| inv_2 | OUT | rise | 366.5 ps | 320.3 ps | -12.5%, -12.6%, -12.9% |
| inv_2 | OUT | fall | 183.4 ps | 187.7 ps | 3.1%, 2.3%, 1.1% |
| inv_2 | OE_N | rise | 264.6 ps | 234.8 ps | -11.2%, -11.2%, -11.3% |
| inv_2 | OE_N | fall | 135.6 ps | 141.3 ps | 4.3%, 4.2%, 3.7% |
| nand2_1 | OUT | rise | 652.5 ps | 561.6 ps | -14.2%, -13.9%, -13.4% |
| nand2_1 | OUT | fall | 469.8 ps | 460.7 ps | -2.0%, -1.9%, -2.1% |
| nand2_1 | OE_N | rise | 468.2 ps | 402.1 ps | -14.2%, -14.1%, -14.0% |
| nand2_1 | OE_N | fall | 333.3 ps | 329.1 ps | -1.2%, -1.3%, -1.3% |

The paths of buf_8 and clkbuf_4 give path_delay 9.85% at worst, buf_8's enable route at the lower bound, rising. Under the default calculator the same paths gave 9.34%. inv_2's and nand2_1's rising outputs miss 10% on both routes and at every corner, and their four paths stand on the pending list and out of the row.

The error sits in the cells and not in the wires. At the driver pin OpenSTA gave inv_2's rising output 261.4 ps into the data route at the mean, from its effective capacitance of 65.6 fF of the net's 77.7 fF, where ngspice gave 305.6 ps. The kit's table at the whole 77.7 fF lumped gives 300 ps, within 2% of ngspice, so the shortfall is OpenSTA's effective capacitance on a slow rising edge into this route. buf_8 errs the other way: its rising output at the driver pin is 148.2 ps in OpenSTA and 127.3 ps in ngspice, and the kit's buf_8 tables are slower than ngspice on this netlist (DR17 saw 117 ps against 89 ps on another route). OpenSTA's driver delays differ from ngspice's by 17.7% at most over all paths, a figure the check prints and does not gate.

## Reduced routes

The SPMOR models of order 4 agreed with the full ladders within 4.5e-6 of the bound max(5% of the full value, 2 ps) over every pin, edge and corner, on delay and transition alike.

## Cost

| step | time |
|---|---|
| scripts/core-sta, three corners | 2 s |
| benches/core_paths, 4 sessions on 4 cores | 207 s wall, 12 core-minutes |
| a session | 27 s to load both pads and the cell, 46 s to 55 s a corner, 6 s to 9 s a reset |

## Other corners

`make paths-corners` ran at commit cf24437 after gpiov2's extraction had been characterised at the typical and both bounding corners on the grid `make pads-corners` then ran, 3 slews by 4 loads (401 s, 704 s and 467 s on 6 cores, kit medians at the slowest corner of 5.62%, 4.61%, 11.14% and 5.63% for the output, enable, disable and input arcs). At the typical corner it gave the figures above to every printed digit. At the slowest corner, ss_ss_n40C_1v35_1v65 with the hd corner ss_n40C_1v35, the path decks failed their own check: the input's second edge at 2 ns came before the first had settled, with clkbuf_4's OUT at 1.230 V of 1.35 V and nand2_1's OUT still at 0.139 V at the end of the first edge's window. The fastest corner did not run. The second edge has to follow the corner's slowest cell before the target can time other corners, and signoff/pending holds the target under release2:core_paths:kit_corners.
