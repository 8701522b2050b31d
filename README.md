# Elspread

Elspread re-times sky130 I/O paths at wire-spread and temperature corners that the kit's sky130_fd_io Liberty does not cover. Its engine is the structure-preserving parameterized model-order reduction (SPMOR) of the reference paper, which turns a long RC or RLC net into a small model that keeps each segment's r, c and l as parameters. A corner or a Monte Carlo sample then changes parameters on the small model instead of simulating the full net.

Release 1 is the engine, Release 2 drives the lines with sky130 pads and core cells and times them in OpenSTA, and Release 3 writes pad Liberty. Release 1 is built: the line reader, the affine MNA pair, the block Arnoldi basis, the SPMOR split, the segment basis, the moment and passivity checks, the subcircuit writers, the ngspice playback, the paper's single-bus example, the sampler, the Monte Carlo and the transient gate. The transient gate takes each far end's last 50% crossing inside a window of ten edge times. The segment model of the paper's bus stands in it, while the SPMOR model of the same bus misses its floor rule and stands on the pending list with its figures (reports/transient.md). Of Release 2, both GPIO pads are characterised in every arc class the paths use (OUT to PAD, the three-state enable and disable, and PAD to IN), at the kit's typical corner in CI and at the kit's bounding corners in `make pads-corners`, on one grid of 3 slews by 10 loads to 14 pF. Their timing views are read back in OpenSTA and held to a second simulation at a grid point, and to transistor runs between their grid points within 5% or 2 ps. sky130_fd_io__top_gpiov2 is characterised from its layout, which the project extracts with capacitances itself (KLayout and Magic) and checks with a device count against the kit's schematic, because `signoff extract` refuses that layout. sky130_fd_io__top_gpio_ovtv2 stays on its plain netlist. Each pad's Liberty is written twice from one set of measures: a timing view with every arc that meets the project's rows, which OpenSTA reads for paths, and a signoff view without the arcs that signoff's checks cannot judge. At the typical corner gpiov2's output and enable arcs meet the 10% kit median and stand in its timing view, while its disable and input arcs miss it and stand on the pending list with their figures (reports/pads.md). At transistor level a pad drives a board line, and takes one in and drives an on-chip route into sky130_fd_sc_hd__buf_2, each through the full and the reduced board line. The first paths are timed in OpenSTA: each of four core cells (buf_8, clkbuf_4, inv_2 and nand2_1) drives a route generated from the kit's openrcx rules into gpiov2's OUT, and another into its OE_N, with one SPEF a wire corner at the kit's typical corner, held to transistor-level ngspice on the full and the reduced routes. The paths of buf_8 and clkbuf_4 meet the 10% path row, while inv_2's and nand2_1's rising outputs miss it and stand on the pending list with their figures (reports/paths.md). The manual's sections Pad netlists, Pad extraction, Pad characterisation, Pad corners, Pad paths, Routes and Core paths describe these parts. What is not built yet stands in signoff/pending.

## Commands

Both commands install the Debian packages they need where any is missing (as root), configure with CMake and build.

| command | does |
|---|---|
| `make run` | reduces the paper's single bus (tests/cases/paper_bus.line) at order 10 into build/run/reduced.sp, then plays the reduced subcircuit and the full ladder back in ngspice against the engine in build/run/playback, and `LINE=` and `ORDER=` choose another line and order |
| `make test` | runs the unit tests and the command tests through ctest |

`make pads` characterises both pads at the typical corner and writes their timing views into build/lib/tt/timing and their signoff views into build/lib/tt, `make pads-corners` characterises them at the typical and the bounding corners of the kit, `make core-cells` extracts the four core drivers from the kit's layouts with `signoff extract` into build/core, `make paths-corners` times the core paths at the corners of `make pads-corners`, `make signoff` runs `make pads` and `make core-cells` and then the sign-off, `make transient-tune` the measured error test of the transient models, and `make transient-time` the sweep times of the paper's bus, both at the band top `BAND_TOP` (2 by default).

## Sign-off

The project needs tools that are installed on the project's machines and are not part of this repository: ngspice 45, the `signoff` command, and for the pad extraction Magic, OpenSTA (`sta`), Yosys and a Python with KLayout's module, which $PYTHON_EXE names. Both commands above also install ccache, through which signoff's rebuilds of planted faults reuse compiled objects. `make signoff` runs `signoff run signoff/elspread.toml`, which runs the benches in benches/, judges their figures against the rows of signoff/elspread.limits.toml, and plants each fault of tests/faults in a copy of the project. Only a last line of SIGNOFF PASS is signed off.

signoff/pending lists every figure, part, cell, corner and fault of the specification that is not met or not built yet. An accuracy row never stands there: scripts/check-pending fails when a pending key names one of the rows in signoff/accuracy. CI (.ci/run) installs the packages, runs `make test`, `make pads` and `make core-cells`, runs signoff whole, draws the error histograms of the pad arcs, the core paths and the wire delays, prints the pending list and runs that check.

## Layout

| folder | holds |
|---|---|
| src/elspread/reduction | the library's reduction: line reader, MNA pair, Arnoldi, split, segment basis, moments, passivity, response, the ramp error bound and sampling |
| src/elspread/spice | the library's SPICE side: writers, playback, transient and pad deck filling, ngspice log parsing and pad netlist preparation |
| src/elspread/timing | Liberty reader, headers and corners, table interpolation, the kit median, the pad Liberty writer and OpenSTA's log |
| src/cli | the `elspread` command, one file per group of subcommands |
| decks | the ngspice deck templates of the playback, the Monte Carlo check, the transient and the pad benches, the pads' port lists, and each extracted pad's expected edits and device differences |
| sta | the OpenSTA scripts and netlists of the pad read-back and of the core paths |
| benches | the commands signoff runs, printing `name = value` |
| scripts | the playback and transient jobs, the tuning and timing runs, the pad characterisation and extraction, the core paths' routes, SPEF and OpenSTA runs, the histograms, the pending check and the set-up |
| signoff | the signoff configuration, its limits, the pending list and the accuracy rows |
| tests/unit | GoogleTest unit tests |
| tests/cases | line files and other inputs written for the project |
| tests/fixtures | a few lines cut from the kit's gpiov2 Liberty, for the Liberty tests |
| tests/faults | planted faults as patches, and the rebuild they need |
| doc | the reference manual and the project's review table |
| reports | short reports, each naming the run that made its figures |

## Documents

| document | content |
|---|---|
| doc/manual.md | the line format, the bases, the commands, the checks and their tolerances, the benches and their budget |
| doc/design_review.rst | each finding of the design reviews, its severity and fix, and the test or run that covers it |
| reports/paper-example.md | the single-bus example of the SPMOR paper reproduced, with its figures |
| reports/monte-carlo.md | the Monte Carlo of \|H\| at 1 MHz, full against reduced, with its figures |
| reports/transient.md | the transient gate's figures for each line and model, the tuning run, and the sweep times |
| reports/pads.md | both pads at the typical and the bounding corners: their arcs, kit medians, deviation, read-back, checks and path figures, and the run counts |
| reports/paths.md | the core paths at the kit's typical corner: routes, SPEF read-back, wire delays and path delays against ngspice |
