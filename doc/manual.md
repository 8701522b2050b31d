# Elspread reference manual

## Design

A line is a chain of sections from its near port to its far port. Each section is a series resistor and inductor from its near node to its far node, with a capacitor from its far node to ground. The near port node has no capacitor. Sections are grouped into segments, numbered from the near end, and the sections of a segment are equal.

The full model is the MNA pair in affine form, with the state x = [v; i] of node voltages and branch currents.

    C(p) = [ Cn(c)   0    ]      G(p) = [  0     E    ]
           [  0     Lb(l) ]             [ -E^T   Rb(r) ]

Cn, Lb and Rb are sums over segments of the segment's parameter times a constant unit matrix, and E is the node-branch incidence. The ports are current injections at the two port nodes, and the model is the impedance Z(s) = B^T (G + sC)^-1 B. An RC line has Lb = 0.

The Krylov basis is built once at the mean parameters by block Arnoldi on A = (G + s0 C)^-1 C with the start block (G + s0 C)^-1 B, one sparse LU for each real point s0. Each new vector is orthogonalised by modified Gram-Schmidt with a second pass and deflated when its norm falls below 1e-10 of its norm before. Order r means r block iterations at each point, so a point gives at most 2r columns. `basis_columns` gives the number of columns kept.

The split takes the basis apart into the node rows of each segment, the branch rows of each segment, and the two port nodes, which stay 1x1 unit blocks. Each block is re-orthonormalised by Gram-Schmidt with column pivoting, a second pass and the same deflation rule, under the plain inner product. The reduced model is the congruence C_r(p) = V^T C(p) V and G_r(p) = V^T G(p) V, kept as one reduced unit matrix for each segment parameter, so it can be evaluated at any parameters without reducing again. Segment i's reduced capacitance, inductance and resistance are c_i, l_i and r_i times an identity on its own blocks.

The node blocks usually keep more columns than the branch blocks, so Q = V1^T E V2 leaves node directions that no reduced branch sees. Each is a pole at s = 0 that the ports neither drive nor see, and it would leave ngspice a singular DC matrix. The split removes them inside each segment's node block, keeping only the left singular directions of that block's rows of Q whose coupling exceeds 1e-6 of the largest coupling in the model. Because the block carries c_i times an identity, a removed direction is decoupled at every parameter set, and Z is unchanged to about the square of its coupling. The removal is chosen over a 1 Tohm shunt on every reduced node because it keeps the segment structure exactly and adds no conductance that would have to be shown harmless at the bottom of the band. The rounding that the block QR keeps as directions couples near the deflation tolerance, not at exact zero, which is why the removal uses a threshold.

## Expansion points

The default point is s0 = 1/max(tau, T). tau is the Elmore constant of the mean line with the driver resistance and far-end load given by `--rs` and `--cl` (both zero by default), and T is the flight time, the sum over segments of sections times sqrt(l c). `--s0` takes a list of points, each of which adds its own Krylov blocks to one basis. The lowest of them is refused when s0 T exceeds 10, because a point far above 1/T sees only the sections near each port and a model without a lower point carries no transmission. A point at or below zero is refused, because an open line has no DC path to ground.

`transient` joins one point a decade from the default lowest point until one lies at or above the band top, unless `--s0` is given, and `pad-path` and `board-core` build their board model the same way up to the default band top. The edge's band is 2 pi over the ramp's 20% to 80% time, and `--edge` gives the ramp's 0 to 100% time, so the band is 2 pi over 0.6 times `--edge`. The band top is `--band-top` times the band, 2 by default, and it is the one setting for how far up a model spans: the segment basis takes its snapshots and judges its convergence up to it, and the decade points go until one lies at or above it. The architecture puts the highest point at or above the band because, in the study behind it, a set that stopped a decade short left a package trace's slew error near its bound. Going on to the band top adds a point where the band and twice the band straddle a decade.

## Segment basis

`--basis segments` builds the second basis of the engine, for lines whose spreads move the SPMOR basis too far from its mean. Every boundary node, the near port, each junction between segments and the far port, is kept as a unit column. Each segment's interior, its nodes other than the junction at its far end and all its branches, is reduced on its own with the two boundary voltages as inputs, so its model does not depend on its neighbours.

The interior columns are snapshots of the interior's response to each boundary voltage. They are taken at the segment's mean r and at r times 0.3 and 2, with c and l at their means.

| snapshot | columns a boundary voltage and r value |
|---|---|
| the static response and its next two moments at s = 0 | 3 |
| the response at band_steps points evenly spaced up to the band top, real and imaginary parts apart | 2 band_steps |

The node rows and the branch rows are reduced apart. The columns at s = 0 are kept exactly, by Gram-Schmidt with column pivoting and the deflation rule of the Krylov basis. The rest are normalised column by column, stripped of the exact columns, and cut by an SVD at 1e-3 of the first singular value of the whole normalised set. Segments of equal section count and means share one local basis. The basis is assembled in the block order of the SPMOR split, and the same removal of dead directions, turns and writer follow, so segment i's reduced c, l and r are exactly c_i, l_i and r_i times an identity and the model is passive by construction.

The build starts at 6 band steps and is repeated with one step more until the largest change of H = Z21 / (Z11 + Rs) between the last two builds, over the largest |H|, is at most 1e-3 on 40 even points up to the band top at the mean. More than 40 steps fails. Each build's cut keeps a slightly different set of directions, so H keeps moving by a small share of the cut itself, and a rule much tighter than 1e-3 need not end. The paper's bus needs 15 steps at twice the band and 19 at the 2.5 times of its gate (`make transient-tune` at commit c65c960), because each of its segments has a resonance about every 1e9 rad/s.

Before a segment model is written, its Z is compared with the full net's at 0.01 times the default lowest point, at the mean and at each bound corner, and a miss above 1e-8 writes nothing. The exact columns at s = 0 fix Z near DC at any parameters, which is what the comparison holds.

## Line files

A line file holds SPICE-style cards. Lines starting with `*` are comments, and a line starting with `+` continues the card before it.

```
* paper single bus, example 1
.line bus1 near=in far=out
.segment s1 sections=100 r=0.027 c=1p l=1n r_sigma=0.0081 c_sigma=0.3p l_sigma=0.3n
.segment s2 sections=100 r=0.027 c=1p l=1n bound=15%
.end
```

| card | key | meaning |
|---|---|---|
| `.line NAME` | near, far | the names of the near and far port nodes (required) |
| `.segment NAME` | sections | sections in the segment, a whole number from 1 (required) |
| | r, c, l | per-section resistance, capacitance and inductance, r and c required and positive, l omitted or zero on an RC line |
| | r_sigma, c_sigma, l_sigma | per-section standard deviations, not negative |
| | bound | a spread bound in percent for r, c and (on RLC lines) l |
| | r_bound, c_bound, l_bound | a bound for one parameter, in percent, instead of `bound` |
| | r_low, r_high, c_low, c_high, l_low, l_high | unequal lower and upper bounds of one parameter, in percent, given as a pair instead of a symmetric bound |
| | tnom, tc1, tc2 | the reference temperature in C and the first and second order temperature coefficients of r |
| `.end` | | closes the file |

Numbers take SPICE scale suffixes in any case (t, g, meg, k, m, u, n, p, f, a), so `1m` and `1M` are both milli. Anything after the suffix is refused, so `1pF` is an error rather than 1p. Bounds are percentages above 0 and below 100, except an upper bound such as `r_high`, which need only be above 0. The low corner of a parameter is its mean times 1 - low and the high corner its mean times 1 + high, and a parameter given a lower bound without its upper, or the reverse, or both a symmetric and an unequal bound, is refused.

The reader refuses, with the file name and line number, an unknown card or key, a key without a value or given twice, a value that is not a number, a zero or negative r or c, a negative l, RC and RLC segments mixed in one line, zero or fractional sections, more than 1e7 sections in all, a bound that is not positive, a negative sigma, an inductance sigma or bound on an RC segment, a missing `.line` or `.end`, a card after `.end`, and a file without segments. Nothing is defaulted.

At a temperature T, r and r_sigma of each segment scale by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2. A segment without tnom and tc1 is refused at every temperature, so a corner never takes the reference r by default. The core paths take every route to the corner's temperature this way before any corner, alike in the SPEF, the engine's figures and every deck, with coefficients from the kit's metal data (Routes).

## Written models

`elspread reduce` writes the split model of either basis as one `.subckt LINE_reduced near far params: ...`, and `elspread netlist` writes the full ladder as `.subckt LINE_full near far params: ...`. Both take the same parameters, r1 to rk, c1 to ck and, on an RLC line, l1 to lk, numbered from the near end and defaulting to the line's means. Only element values carry parameters, so `alterparam` and `reset` move a corner without a new netlist.

In the reduced model each reduced node is a node with a capacitor {c_i} to ground, and the port nodes are the pins themselves. Each reduced branch is a voltage source forming Q^T v, in series with {r_j}, {l_j} and a zero-volt sense source. The nodes draw Q i through current-controlled sources on those sense sources. Q^T v is summed by voltage-controlled currents into a 1 ohm resistor and buffered by a unit voltage-controlled source, so every element is linear.

Before it projects, the split turns each segment's node and branch blocks within themselves by the singular vectors of their coupling, so Q is diagonal inside every segment. The turns are orthogonal inside a block, so c_i, l_i and r_i times an identity and Z are kept. What remains of Q is one rank-one term at each boundary: the boundary node's voltage seen by the next segment's branches, and their current drawn from it, and the same at the two ports. The writer sums each boundary's voltage and current once into a 1 ohm node and feeds every branch and node from there, so the model has a few elements a state instead of one a pair of coupled states. It refuses to write when the diagonal and the boundary terms differ from Q by more than 1e-12 of its largest entry. Before it writes, `reduce` checks that each segment's reduced unit matrices are an identity on its blocks within 1e-12. An SPMOR model must match the full Z within 1e-6 at 0.01, 0.1, 0.3 and 1 times the lowest point on the imaginary axis, Z11, Z21 and Z22 each against its own size, and a segment model must pass the comparison of the Segment basis section. A file is written to a temporary name and renamed, so a failed step leaves no file. In a transient deck, which holds both reduced models, the segment model is named LINE_segments.

## Commands

| command | does |
|---|---|
| `elspread moments LINE... --order R[,R...]` | prints the moment errors of the unsplit basis and of the split model, for each line and order |
| `elspread passivity LINE... MODEL` | prints semidefiniteness, poles and asymmetry of the split model, for each line and order |
| `elspread reduce LINE MODEL -o FILE.sp` | writes the reduced subcircuit and prints its size, time and the check made before writing |
| `elspread netlist LINE -o FULL.sp` | writes the full ladder |
| `elspread response LINE --order R[,R...] --freq F[,F...]` | prints Z of the full and the reduced model and \|H\| = \|Z21 / (Z11 + Rs)\| of both at each frequency in Hz |
| `elspread band LINE --order R[,R...] [--from HZ]` | scans \|H\| from HZ (1 kHz by default) in 50 steps a decade at the mean and at the four bound corners, and prints the highest frequency before the first step where any corner misses 1% |
| `elspread playback LINE MODEL --dir DIR` | writes reduced.sp, full.sp, playback.sp and playback_tran.sp into DIR from the deck templates |
| `elspread playback-check LINE MODEL --dir DIR` | reads the ngspice tables and logs in DIR and prints the playback figures |
| `elspread sample LINE --count N --seed S --dir DIR` | draws the samples, prints the redraws and each parameter's realised mean and sigma, and writes DIR/samples.txt and the `alterparam` list DIR/samples.alter |
| `elspread montecarlo LINE MODEL --count N --seed S --freq F --dir DIR` | prints the Monte Carlo figures of \|H\| at F, writes the table DIR/h_LINE_orderR.txt (h_LINE_segments.txt) of full and reduced \|H\|, and writes the full ladder and a one-sample deck for ngspice |
| `elspread montecarlo-check LINE --count N --seed S --freq F --dir DIR` | reads ngspice's \|H\| of the first sample from DIR and prints its error against the engine |
| `elspread transient LINE MODELS --count N --seed S --rs OHM --cl FARAD --edge SECONDS --dir DIR [--band-top FACTOR] [--floor no]` | writes the models, their error bounds and the transient decks for N samples, and the floor decks unless `--floor no` (see Transient) |
| `elspread transient-floors DIR...` | prints the samples of each folder that get a floor run: the first, the flattest crossing's and every one that crosses 50% more than once |
| `elspread transient-check DIR...` | reads the transient logs of each folder and prints the transient figures |
| `elspread pad-netlist --kit SPICE --cell NAME -o OUT.spice` | writes the pad cell's subcircuits from the kit's sky130_fd_io.spice with the edits of Pad netlists, and prints their counts |
| `elspread corners LIBERTY... [--bounds]` | prints each library's corner on one line: its name, operating conditions, process, temperature, voltage and every voltage_map supply in volts, then the count, and with `--bounds` the slowest and the fastest corner and their files (see Pad corners) |
| `elspread pad-liberty --kit LIBERTY --cell NAME --measures DIR -o OUT.lib [--pins-from CELL --area UM2]` | writes the pad cell's Liberty at the kit's corner from DIR/pins.csv and every arc of the run, DIR/ARC.csv; a pad the kit has no cell of takes the pins of the cell --pins-from names and the area --area gives |
| `elspread pad-median --kit LIBERTY --ours LIBERTY --cell NAME --arc ARC --when WHEN [--csv FILE]` | prints the median relative error of our tables of one arc against the kit's group of the same arc, timing type and `when`, over all its tables and for each, and writes every compared entry to FILE |
| `elspread pad-decks PAD --workers W --dir DIR [--arcs ARC,...] [--slews S,... --loads F,...] [--input-slews S,... --input-loads F,...] [--pins no]` | writes one arcs deck for each worker with the points of the arcs named (output, enable, disable, input; output alone by default) dealt by cost, the pins deck and DIR/settings.txt; the slews and loads go with the arcs to PAD and the input's lists with the input arc |
| `elspread pad-measures PAD --dir DIR` | reads the decks' logs and writes DIR/ARC.csv for every arc of the run and DIR/pins.csv |
| `elspread pad-release --kit LIBERTY --cell NAME --measures DIR --pending FILE -o OUT.lib [--pins-from CELL --area UM2]` | writes the released Liberty with every arc of the run that FILE does not name, and fails on an arc that misses the kit median in DIR/median_ARC.txt unnamed (see Pad characterisation) |
| `elspread pad-deviation --prepared DIR --kit DIR` | prints the relative differences of the one point of two `pad-decks` runs |
| `elspread pad-readback --measures DIR,... --logs DIR,... --arcs ARC,... --slew S --load F [--input-slew S --input-load F]` | prints OpenSTA's delays and slews of each arc of each pad at one grid point against the measures, from the logs sta_ARC.log |
| `elspread pad-between --liberty VIEW --cell NAME --slew-top S --load-top F --input-load-top F` | prints which arcs the timing view holds, and the points between its grid points as lists for `pad-decks` (see Pad characterisation) |
| `elspread pad-between-check --liberty VIEW --cell NAME --runs DIR --logs DIR [--csv FILE]` | prints each arc of the view as OpenSTA looks it up, from the logs sta_ARC_K.log of the K-th row of DIR/ARC.csv, against the runs in DIR, and writes every compared entry to FILE |
| `elspread pad-high-impedance PAD --dir DIR`, `pad-high-impedance-check --dir DIR --pins DIR` | write the high-impedance deck, and print PAD's levels and its capacitance from the pull |
| `elspread pad-second PAD --slew S --load F --in-load F --dir DIR`, `pad-second-check --dir DIR --measures DIR` | write the second simulation of one grid point of every arc, and print its differences from the characterisation |
| `elspread pad-path LINE PAD --order R --edge SECONDS --count N --seed S --workers W --dir DIR` | writes the pad to board decks of N samples (see Pad paths) |
| `elspread board-core LINE ROUTE PAD --core SPICE --core-cell NAME --order R --edge SECONDS --rs OHM --cl FARAD --count N --seed S --workers W --dir DIR` | writes the board to core decks of N samples (see Pad paths) |
| `elspread pad-path-check DIR...` | reads the logs of each path's folder and prints the path figures |
| `elspread route --name NAME --layer LAYER --width UM --lengths UM,... --sections N,... --rules-nom F --rules-min F --rules-max F --lef TLEF --models RCMODEL -o LINE` | writes an on-chip route's line file from the kit's openrcx rules, tech LEF and resistor models (see Routes) |
| `elspread spef --corner C --temperature T --net NAME LINE DRIVER_INST:PIN DRIVER_CELL LOAD_INST:PIN LOAD_CELL LOAD_PIN_CAP ... -o OUT.spef` | writes the SPEF of the nets at the wire corner and temperature, and prints each net's wire and total capacitance and far-end Elmore delay |
| `elspread spef-readback --log LOG --corner C --temperature T --net ...` | compares each net's total capacitance and Elmore delay in an OpenSTA log with the engine's |
| `elspread core-spef DATA ENABLE --kit LIBERTY --core-liberty LIBERTY --pad-liberty LIBERTY --cells LIST --corner C -o OUT.spef` | writes the SPEF of the core paths at the wire corner and the pad corner's temperature (see Core paths) |
| `elspread core-spef-readback DATA ENABLE ... --logs CORNER=LOG,...` | compares the read-back of sta/spef_readback.tcl at each wire corner with the engine's and prints the worst |
| `elspread core-path DATA ENABLE PAD --core-liberty LIBERTY --cells-dir DIR --cells LIST --slew SECONDS --order R --dir DIR` | writes the routes' models and one deck a core cell (see Core paths) |
| `elspread core-path-check DIR --sta CORNER=LOG,... --csv FILE [--ungated CELL.PIN,... --pending FILE]` | reads the decks' logs and OpenSTA's and prints the path figures |
| `elspread core-wires DATA ENABLE --kit LIBERTY --pad-liberty LIBERTY --sta CORNER=LOG,... --cells LIST --dir DIR`, `core-wires-check DIR --sta CORNER=LOG,... --csv FILE` | write the wire deck and print OpenSTA's wire delays against it |
| `elspread core-corner PADLIB CORELIB...` | prints the one core Liberty of the pad corner's process, temperature and VCCD, and fails on none or more than one |

MODEL is `--order R` for the SPMOR basis, or `--basis segments --edge SECONDS` for the segment basis. `passivity` and `montecarlo` take several orders. `transient` takes `--basis spmor,segments --order R --edge SECONDS` to put both reduced models in one deck. `moments`, `response` and `band` judge the SPMOR basis only.

| option | meaning |
|---|---|
| `--order R[,R...]` | block iterations at each point of the SPMOR basis |
| `--basis B[,B...]` | spmor (the default) or segments |
| `--edge SECONDS` | the input ramp's 0 to 100% time, whose band the segment basis and the transient's points span |
| `--band-top FACTOR` | the band top as a factor of the edge's band, 2 by default; a factor that is not a positive number is refused |
| `--s0 S[,S...]` | expansion points in rad/s instead of the default point |
| `--rs OHM`, `--cl FARAD` | driver resistance and far-end load, for the Elmore constant of the default point, for H and for the transient; in `board-core`, the board source's resistance and the load on the core cell's output |
| `--core SPICE`, `--core-cell NAME` | the kit's standard-cell SPICE and the core cell that ends the board to core path |
| `-o FILE`, `--dir DIR` | the file or folder written |
| `--template DECK`, `--tran-template DECK` | the deck templates of `playback`, decks/playback.sp and decks/playback_tran.sp by default |
| `--sample-template DECK` | the one-sample deck of `montecarlo`, decks/monte_carlo_check.sp by default |
| `--transient-template DECK` | the deck template of `transient`, decks/transient.sp by default |
| `--count N`, `--seed S` | the sample count and the seed of the sampler |
| `--parts P` | ngspice sessions the transient's samples are dealt over (1 by default) |
| `--alone N` | also writes a deck for each net alone over the first N samples, for the sweep times |
| `--kit SPICE`, `--cell NAME` | the kit's sky130_fd_io.spice and the pad cell that `pad-netlist` prepares |
| PAD | `--cell NAME --netlist FILE --ports FILE --kit LIBERTY --models LIB --section S`: the pad cell, its prepared netlist, its port list, the corner's kit Liberty, the model library and its section |
| `--ungated LINE.BASIS[,...]`, `--pending FILE` | reduced models that `transient-check` prints but keeps out of the gate, each of which must have a row release1:transient:LINE.BASIS in FILE |
| `--ungated CELL.PIN[,...]` | core paths that `core-path-check` prints but keeps out of the path_delay figure, each of which must have a row release2:core_path:CELL.PIN in FILE |

Every printed line is `name = value`. Lines for one run start with `LINE.orderR.` or `LINE.segments.`, and the last lines give the worst over all runs, with the run it came from. A missing file, a garbled input or a failed solve prints the file and line on standard error and exits with 1, with no figure printed as the worst. A failed solve in `band` or `response` names its frequency, parameter set and order.

| name | meaning |
|---|---|
| `basis_columns` | columns of the basis before the split, the Krylov vectors kept or the segment basis's columns |
| `split_order` | states of the written model |
| `dead_removed` | node directions removed because no reduced branch sees them |
| `band_steps`, `band_step_change` | band steps of the segment basis and the change of H the last step made |
| `band_top_rad_s` | the band top, or none for an SPMOR model built without `--edge`; the written model's provenance line names it too |
| `local_bases` | local bases built for the segment basis, one for each set of equal segments |
| `unsplit_rel_err_max` | worst relative moment error of the unsplit basis over its first r block moments |
| `split_rel_err_max` | worst relative moment error of the split model over its first 2r block moments |
| `static_rel_err_max` | worst relative error of the segment model's Z against the full net at 0.01 s0, over the mean and the bound corners |
| `indefinite_count` | reduced C and G + G^T matrices that are not positive semidefinite, at the mean and, where the line has bounds, at all parameters low and all high |
| `unstable_poles` | finite, non-zero poles with a real part above 1e-9 of the spectral scale |
| `observable_zero_poles_error` | the sum over runs of the absolute difference between the zero poles seen from the ports and one |
| `unobservable_zero_poles` | zero poles that the ports neither drive nor see, summed over runs |
| `asymmetry_max` | largest \|Z12 - Z21\| over the largest entry of Z |
| `reduced_rel_err_max` | worst relative error of ngspice's Z of the written reduced model against the engine's, each of the four entries against its own size |
| `full_rel_err_max` | the same for the written full ladder against the engine's full Z |
| `dc_messages` | singular-matrix, gmin stepping, source stepping and transient-op messages in both ngspice logs |
| `band_1pct_mhz_orderR` | the band edge of `band` in MHz |
| `clamps_swapped`, `resistors_wrapped`, `subcircuits` | the edits `pad-netlist` made and the subcircuits it wrote |

The figures of `transient-check` are in the Transient section.

## Checks

The moment check computes the block moments of Z at each point directly, by sparse LU on the full system and dense LU on the reduced one, in the normalised variable s/s0. Moment j is s0^j B^T ((G + s0 C)^-1 C)^j (G + s0 C)^-1 B. Z11, Z21 and Z22 are compared entry by entry, each moment against the full model's own value of that entry, so that a far-end entry far smaller than the near-end one is still judged on its own scale. A zero or non-finite moment fails the check.

The dense solves of the reduced model in `band`, `response` and the in-band checks are judged by their normwise backward error, the largest entry of the residual over the infinity norm of the pencil times the largest entry of the solution, column by column. A solve above 1e-10 fails. An absolute residual would refuse good solves where |Z| is large, as on an RC route of about 50 fF whose |Z| is near 1e9 ohm at 1 kHz (tests/cases/rc_route_50f.line).

The passivity check judges the split model at the mean parameters.

| part | rule | tolerance |
|---|---|---|
| semidefiniteness | smallest eigenvalue of C_r and of G_r + G_r^T over their largest magnitude | not below -1e-12 |
| infinite poles | states with no capacitance or inductance are removed, an index-one block (the branches of an RC line) by a Schur complement, a node fed only by inductive branches (the near port of an RLC line) by holding those currents to the null space of its row, counting two infinite poles | exact structure of C_r |
| zero poles | the null space of G_r by SVD rank | singular values up to 1e-10 of the largest |
| zero poles seen from the ports | rank of the ports' rows of that null space | singular values above 1e-8 |
| remaining poles | real part over the spectral scale, the larger of the largest pole and the norm of G_r over the norm of C_r | at most 1e-9 |
| symmetry | Z_r at 0.01, 0.1, 1 and 10 times s0, real and imaginary | relative asymmetry, judged by the row |

## Sampling

The sampler draws standard normal numbers from std::mt19937_64 by its own Box-Muller transform, taking 53 bits of each draw as a uniform number in (0, 1]. std::normal_distribution is not used because standard libraries differ in it. For each sample it draws r, c and, on RLC lines, l of every segment in turn from the near end, as the mean plus the sigma times a normal number. The draws are never cut at the line's bounds, which serve the corners only. A value at or below zero (below zero for l) is drawn again and counted. A segment without a sigma for one of its parameters is refused. The sampler prints the realised mean and sigma of every parameter and fails when either lies more than four standard errors from the line's value, sigma over the square root of n for the mean and sigma over the square root of 2(n - 1) for the sigma. Under a zero sigma every draw must equal the mean.

The Monte Carlo compares |H| of the full and the reduced net sample by sample. Its figures are the worst paired relative difference, the two-sample Kolmogorov-Smirnov distance, in which equal values step both distribution functions together, and the relative differences of the mean and the sigma. scripts/histograms.py draws the two sets on 30 common bins, one PNG a table, with matplotlib.

## Playback

The playback runs one ngspice session a line. decks/playback.sp instantiates the full ladder and the reduced model twice each, fed by a 1 A AC current at the near port of one copy and at the far port of the other, so one AC run gives all four entries of Z for both nets. Every port carries a 1e9 ohm resistor to ground, which gives the open line a DC reference that ngspice can pivot on, and the engine adds the same resistors to its Z before comparing. The session sets the mean, then every parameter at its low bound, at its high bound, and odd segments low with even ones high, each by `alterparam` and `reset`, and writes each AC run with `wrdata`, in 5 points a decade from 0.01 times the lowest point up to the highest expansion point of an SPMOR model, or up to the band top for a segment model. A second session, decks/playback_tran.sp, drives the reduced net alone from 1 V through 50 ohm into an open far end, prints its operating point and measures the far end's first 50% fall. The full ladders are kept out of that session, because their unknowns would be solved again at every time step while they stand still.

`playback-check` reads the tables and the logs strictly. A table row of the wrong width, a word that is not a number, a missing file, an ngspice error, a failed measure or any log line it does not know fails the bench. ngspice under signoff reads signoff's own .spiceinit, which adds a compatibility note to the log, and the check knows that line.

## Transient

`elspread transient` writes the full ladder and each reduced model of a line into one folder, and decks from decks/transient.sp in which every net is driven by its own ramp through the same source resistance into the same far-end load, so all nets share one time grid. The paper's bus runs its full ladder and both reduced models in one deck. Each control script sets a sample by `alterparam` and `reset` and saves only the sources, the far ends and the node the stops watch. It runs one rising edge until every far end has crossed 50%, then resumes to ten edge times past that point and on until every far end stands past 80%, and writes the sources and far ends of the run with `wrdata` into sK.txt beside the log. A reset drops the saved vectors, so each run saves its vectors again after its reset.

Only the rising edge is run. The nets are linear and the ramps start from rest at one rail, so a falling edge is the rising one mirrored about half the swing, with the same delay and slew.

| setting | value |
|---|---|
| reltol | 1e-6 |
| maximum step | 1/400 of the input edge |
| ramp start | one edge after zero |
| window | ten edge times past each far end's first 50% crossing |
| run limit | two edges plus 20 times the longer of the Elmore constant and the flight time, plus the window, if the stops do not come first |

`transient-check` reads each far end's samples and judges its rising edge.

| measure | definition |
|---|---|
| delay | from the source's 50% point to the last 50% crossing inside the window, after which the far end stays past 50% to the window's end |
| first delay | the same to the first 50% crossing |
| crossings | the 50% crossings inside the window, both ways |
| clearance | the largest excursion past 50% after the first crossing, before the far end comes back through 50%, or before the window ends when it never does |
| margin | the closest the far end comes back to 50% after its first peak past the last crossing, or its level past 50% at the window's end when it has no peak there |
| slew | from the last 20% crossing before the gated crossing to the first 80% crossing after it |
| slopes | at the 20% crossing, the gated 50% crossing and the 80% crossing, from the parabola through each sample and its neighbours, as ngspice's `deriv` takes it, interpolated to the crossing |

A far end that bumps over 50% by less than a model's error and falls back would move a first crossing by the time to its next rise, so the delay is taken at the last crossing, the time a receiver sees the new level. The slope is taken at the crossing itself, because a secant over the levels 1% either side of a crossing would miss a ledge narrower than that band. A crossing in the window's last edge time is flagged as late, and a sample whose lower margin of the full net and a model lies below that model's largest far-end voltage difference on the sample is flagged as a thin margin. Flagged samples stay in the figures.

The samples are dealt round `--parts` decks, each in a folder of its own (part1, part2 and so on) for one ngspice session. A floor deck is written for every sample (floor_s1, floor_s2 and so on), the same run at a quarter of the maximum step. scripts/transient runs the parts and the first sample's floor deck, as many sessions at once as there are cores, then asks `transient-floors` for the samples that need a floor run and runs their floor decks too. Like every ngspice session of the scripts and benches, each runs with its stdout line-buffered (`stdbuf -oL`), because ngspice writes its stop messages unbuffered to stderr and the rest to a stdout buffered in blocks, and in one log a stop message would otherwise land inside a line that the strict log reader then refuses.

Before it writes the decks, `transient` prints each model's states and band top and the bound of its far-end error under the ramp, at the mean, at the all-low and all-high bound corners and at the first sample, and writes them into settings.txt. The bound is (1/pi) times the integral of \|H(jw) - H_r(jw)\| \|V(jw)\| from 0 to the full net's highest mode, in units of the swing. H is the voltage transfer from the source to the far end with the bench's source resistance and load, H = Z21 / ((1 + Z22 Y)(Rs + Z11) - Z12 Z21 Y) with Y = s CL, and V is the spectrum of the unit ramp, whose magnitude is \|sin(w te / 2)\| / (w te / 2) / w for an edge te. The highest mode is that of the ladder without its resistance on an RLC line and with it on an RC line, found from the tridiagonal node matrix. The integral is a midpoint sum under a grading that spaces the points evenly below twice the edge's band and by a constant ratio above it, and it doubles from 2048 intervals until two sums agree within 1e-3, at most six times, or fails. The full net's H comes from one tridiagonal solve a frequency and each reduced model's from its generalized Schur form, computed once a parameter set.

`transient-check` reads every log and table strictly, and a missing or garbled log or table, an ngspice error, a missing column or a DC message fails it.

| figure | meaning |
|---|---|
| `LINE.sK.NET.share_P` | the slope at sample K's P% crossing on NET, over its mean 20% to 80% slope, for every crossing |
| `LINE.flat_crossing` | a crossing whose share is below 0.2, named by sample, net and level, whose sample stays in the figures |
| `LINE.flat_crossings`, `LINE.flattest_crossing` | the count of flat crossings and the one of least share |
| `LINE.sK.NET.delay_s`, `.first_delay_s`, `.crossings`, `.clearance`, `.margin` | the measures above for every sample and net |
| `LINE.sK.BASIS.voltage_difference` | the largest \|v(model) - v(full)\| at the far end over the run |
| `LINE.late_crossing`, `LINE.thin_margin` | a flagged sample and net, and their counts `late_crossings` and `thin_margins` |
| `LINE.repeated_crossing_samples` | samples in which some net crosses 50% more than once |
| `LINE.BASIS.states`, `.band_top_rad_s` | the model's states and band top |
| `LINE.BASIS.delay_err_ratio_max`, `.slew_err_ratio_max` | worst \|reduced - full\| / max(5% of full, 2 ps) over the samples |
| `LINE.BASIS.delay_sigma_diff_ps` | \|sigma of the reduced delays - sigma of the full delays\| |
| `LINE.BASIS.delay_err_rms_ps` | root mean square of the paired delay error |
| `LINE.BASIS.bound_mean`, `_low`, `_high`, `_s1` | the bound at the mean, the bound corners and the first sample |
| `LINE.BASIS.voltage_difference_s1`, `voltage_difference_floor_s1` | the first sample's largest voltage difference, and its change in the floor run |
| `LINE.BASIS.bound_ratio_s1` | the first sample's voltage difference over its bound plus that change |
| `LINE.BASIS.floor_sK.noise_floor_ps` | the change of the reduced-minus-full delay from the normal run of sample K to its floor run |
| `LINE.BASIS.floor_sK.slew_floor_share` | the same change of the slew, over the slew's bound max(5% of full, 2 ps) |
| `delay_err_ratio_max`, `slew_err_ratio_max`, `delay_sigma_diff_ps`, `noise_floor_ps`, `slew_floor_share_max` | the worst of each over the models in the gate |
| `bound_ratio_max` | the worst bound ratio over every model, in the gate or not |
| `samples` | the samples of the lines with a model in the gate |

The bound holds the exact responses, and the first sample's transient holds ngspice's integration error as well, so the voltage difference is held to the bound plus the change the floor run makes to it. That second simulation of the bound is held by the row transient_bound at a ratio of at most 1.

A floor is taken only where the quarter step at least doubles the accepted time points, and the check fails otherwise, because a cut that leaves the step to the error control proves nothing. It is taken on the first sample, on the sample of the flattest crossing, where model and integration errors both grow, and on every sample in which some net crosses 50% more than once, where a crossing can move by the time to the next rise. A model named by `--ungated` is printed with its figures and kept out of the gate's figures, and it must stand on the pending list under release1:transient:LINE.BASIS. A floor judges only a gated comparison, so a line whose every model is ungated may be written with `--floor no`, which writes no floor decks and prints LINE.floor_runs as none. The check fails when such a line has a gated model.

`make transient-tune` runs the measured error test, 20 samples of the paper's bus at seed 3201, which no gate uses, through the same decks and check, at the band top `BAND_TOP` (2 by default). `make transient-time` times each net of the paper's bus alone over three of those samples on one core, at the same band top.

## Pad netlists

signoff simulates with the kit's combined models, libs.tech/combined/sky130.lib.spice, under which two parts of the kit's pad netlist, libs.ref/sky130_fd_io/spice/sky130_fd_io.spice, do not load. `elspread pad-netlist` therefore writes each pad's own netlist under build/, with two edits, and nothing from the kit is committed.

- The input protection's gate-grounded clamp, XI1 of sky130_fd_io__signal_5_sym_hv_local_5term, is a sky130_fd_pr__esd_nfet_g5v0d10v5 at w = 5.4 um. The combined models bin that device only from w = 17.495 um, so ngspice stops with "could not find a valid modelname". The clamp becomes a sky130_fd_pr__nfet_g5v0d10v5 of the same size. An instance of the ESD device counts as the clamp when its w, read as a number, lies within 1e-9 of 5.4, so w=5.40 counts.
- sky130_fd_io__top_gpio_ovtv2 places metal resistors as subcircuits, X... sky130_fd_pr__res_generic_m1 and _m2, which neither model set defines as a subcircuit. Each becomes an instance of the wrapper elspread_res_generic_m1 or _m2, one R of that model with w and l passed through, written at the head of the netlist for the layers used. A wrapped instance must give w and l and nothing else.

The netlist holds only the subcircuits the cell reaches, in the kit's order, with a comment line naming the kit line of each edited instance. The edits are counted on the instance lines of those definitions, once for each definition. The command refuses a cell that its table does not hold and a count that differs from the table, and then writes nothing.

| cell | clamps swapped | metal resistors wrapped | subcircuits |
|---|---|---|---|
| sky130_fd_io__top_gpiov2 | 1 | 0 | 95 |
| sky130_fd_io__top_gpio_ovtv2 | 1 | 3 | 126 |

The three resistors are XRI26 and XRI39 (met1) and XRI49 (met2) of sky130_fd_io__gpio_ovtv2_hotswap_i2c_fix_leak_fix. The tests pad_netlist_kit_gpiov2 and pad_netlist_kit_gpio_ovtv2 prepare both pads from the kit under $PDK_ROOT into build/pads, and fail when the kit is missing. An op deck that is not committed loaded both netlists in ngspice 45 under the tt corner, with the supplies on and every other port on a named node, and each finished its op with no model or subcircuit error (run on the code of commit 5f3c2d2).

## Pad extraction

gpiov2 is characterised from its layout extracted with capacitances, because the kit's tables come from netlists with parasitics and the plain netlist misses them by about 30% (see Pad characterisation). `signoff extract` refuses the kit's gpiov2 layout against its schematic, as the architecture describes under Pad timing views, so the project extracts the layout itself with the settings signoff's extraction uses and checks the result with a device count of its own. A 'tool:' row, release2:pad_extracted:sky130_fd_io__top_gpiov2, records the refusal.

`scripts/pad-extract GDS CELL FOLDER` writes Magic's flat subcircuit FOLDER/CELL.spice. scripts/pad_flatten.py, run by $PYTHON_EXE with KLayout's module, flattens the cell from the kit's sky130_fd_io.gds into FOLDER/flat.gds and keeps only the top cell's texts, since a subcell's label would join nets that share its name. scripts/pad_extract.tcl then runs Magic with the kit's magicrc. It extracts capacitance to any size (`ext2spice cthresh 0`) and no resistance into one subcircuit with the layout's port names, and writes a zero-volt source wherever the layout joins two ports (`ext2spice short voltage`). Labels drawn twice join into one port. Magic takes 30 s to 45 s a pad.

`elspread pad-extracted` checks the extraction, counts its devices against the kit's schematic and prepares it for ngspice, and fails on any of the following.

| check | fails when |
|---|---|
| ports | a port of the schematic is missing, a port is not one of the schematic's, or a supply of decks/CELL.ports is no port |
| shorts | the extraction holds a zero-volt source, which names the two ports the layout joins (as supplies when both are) |
| empty ports | a port reaches no device or resistor |
| device count | a count differs from the schematic's and decks/CELL.differences does not list that difference with both counts, or a listed difference is not found |
| edits | an edit count of the preparation differs from decks/CELL.extraction |

The device count flattens the schematic from the kit's sky130_fd_io.spice and merges parallel fingers on each side, the devices of one model, w and l with one gate, one body and the same pair of drain and source. A device's multiplier is its m. The schematic gives many devices a mult as well, which the kit's models use only to scale mismatch and signoff's match does not multiply, so mult is checked as a whole number and multiplies nothing. Resistors with both ends on one node are dropped. Devices are counted by model, w, l and merged multiplier, and metal and local-interconnect straps by model alone, since the schematic writes them at a nominal size. The differences of gpiov2 are these, each read off the two netlists.

| key | schematic | layout | difference |
|---|---|---|---|
| esd_nfet_g5v0d10v5, w = 5.4, l = 0.6, m = 1 | 2 | 0 | the two input clamps, drawn at w = 5.57 um |
| esd_nfet_g5v0d10v5, w = 5.57, l = 0.6, m = 1 | 0 | 2 | the same clamps |
| res_generic_m1 straps | 129 | 131 | two more straps at the open ring ends on VDDIO_Q |

The architecture expected 40 pfet_g5v0d10v5 fingers of w = 1 um and l = 0.6 um fewer in the layout than in the schematic, 686 against 726. They are the two series pfets of each of the ten sky130_fd_io__hvsbt_nor, which the schematic gives m=2 and mult=2. Read as a multiplier, mult makes them 4 fingers each, while the layout draws 2. With m alone, as the models and signoff's match read it, the counts agree, so the difference is not listed.

The preparation edits the netlist as follows, and writes an option line ahead of the subcircuit, `.option klu abstol=1e-10`.

| edit | gpiov2 | ovtv2 |
|---|---|---|
| esd_nfet_g5v0d10v5 at w = 5.57 um becomes nfet_g5v0d10v5 of the same size, as in the plain netlist | 2 | 3 |
| zero-valued or shorted capacitors dropped | 7,521 | 12,248 |
| resistors with both ends on one node dropped | 12 | 6 |
| capacitors between the same two nodes summed into one | 0 | 0 |
| nodes with no DC path to a supply, each given 1 Tohm to VSSD | 243 | 369 |
| output drivers counted, nfet and pfet_g5v0d10v5 at w = 5 um and l = 0.6 um with drain or source on PAD | 112 | 0 |

A DC path runs through a MOS device's drain, source and body, and through every terminal of a resistor or other device, and never through a gate or a capacitor. Of gpiov2's 243 nodes without one, 19 are input ports that drive gates only and take the bench's sources, and 224 are inner nodes held by capacitors or by shorted straps alone. The command prints each of them. The prepared gpiov2 holds 1,844 devices, 212 resistors and 11,095 capacitors of 7.73 pF. Magic marks a capacitor on a node it found floating with an inline comment, `$ **FLOATING`, which the reader cuts.

The option line follows from the operating points. At ngspice's default abstol of 1 pA, gmin and source stepping failed after 164 s in one state, and with PAD pulled high and the driver off ngspice's transient start did not end in 25 minutes, taking steps of a fraction of a picosecond. At 100 pA dynamic gmin stepping converged in each of four states in about 4 s, and an OUT to PAD delay moved by 4e-6 of itself. KLU solved the netlist about three times faster than Sparse at the same delay. ngspice's own shunt on every node (`rshunt`) also let the operating points converge, but at 1 Tohm it moved the falling delay of the deviation's point by 0.66%, so it is not used. With the listed nodes' shunts alone, 1 Tohm and 10 Tohm gave the same delays.

`--capacitors extracted` keeps every capacitor as Magic wrote it, and `--shunt OHM` sets the shunts' value. benches/pad_deviation uses both for the preparation's second simulation (see Benches and rows). The log reader passes the lines the extraction brings, the KLU solver's line and the tref warning of the local-interconnect resistor model, as named cases.

ovtv2 was extracted once and stays on its plain netlist (DR20), because one OUT to PAD point of its extraction took 4.9 minutes of one core, about seven times a point of gpiov2's. Its figures are on the pending row release2:pad_extracted:sky130_fd_io__top_gpio_ovtv2 and in reports/pads.md. Its differences, in decks/sky130_fd_io__top_gpio_ovtv2.differences, hold its three clamps, an output stage drawn at w = 40.39 um and 15.58 um where the schematic gives 40.31 um and 15.5 um, a predriver's poly resistor 513 um long where the schematic gives 513.445 um, and 254 metal1 and 83 metal2 straps where the schematic gives 317 and 17.

The test pad_extract_kit_inverter extracts the kit's sky130_fd_sc_hd__inv_1 with the same scripts, checks that its subcircuit takes the schematic's port names and passes the device count, and draws a metal1 bar across both rails (tests/cases/extraction/draw_short.py), on which pad-extracted fails as a short between VPWR and VGND.

## Pad characterisation

Both pads are characterised on the combined models, the models that signoff simulates, from the netlist that signoff's configuration names: sky130_fd_io__top_gpiov2 from its prepared extraction (see Pad extraction) and sky130_fd_io__top_gpio_ovtv2 from its prepared plain netlist. `scripts/characterise` takes the netlist from NETLIST, extracted or plain, and writes the netlist's path and kind into netlist.txt beside the measures. Both are characterised at the corner of the kit's typical gpiov2 Liberty, sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30. The kit ships no Liberty for ovtv2, so ovtv2 takes gpiov2's header, supplies and pins. The mode is the one the paths use, the strong push-pull mode (DM = 110) with SLOW low, and for ovtv2 the slew control at 00, the CMOS input buffer and no hysteresis trim. decks/CELL.ports gives each port its role: a supply, a tie to the level of a named supply, a pin the bench drives or loads, or an open port. OUT, OE_N, PAD and IN are pins. The `bias` maps of signoff/elspread.toml give signoff the same ties, so both simulate one circuit.

The corner comes from the kit Liberty's header, never typed in (see Pad corners). The benches take the temperature, each supply's voltage and the thresholds from it, and refuse a threshold that differs between rise and fall and a header whose supplies the port list lacks.

Each arc has its own bench, as Liberty's timing types define them. Every run is one edge, a straight ramp whose 20% to 80% time is the point's slew, and every delay is measured from 50% of the driving pin's swing to 50% of the driven pin's.

| arc | timing type | run | measured at |
|---|---|---|---|
| OUT to PAD | combinational, positive unate | OE_N low, OUT ramps, PAD loaded by one capacitor | PAD: delay, 20% to 80% transition |
| OE_N to PAD, enable | three_state_enable, negative unate | OUT holds the level PAD is driven to, a 10 kohm pull holds PAD at the other rail, OE_N falls | PAD: delay, 20% to 80% transition |
| OE_N to PAD, disable | three_state_disable, positive unate | OUT holds PAD at one rail, a 1 kohm pull goes to the other, OE_N rises | PAD: delay to an excursion of a tenth of the swing from the level PAD stood at before the edge |
| PAD to IN | combinational, positive unate | OE_N high, PAD driven through 1 ohm, IN loaded by one capacitor | IN: delay, 20% to 80% transition |

The enable's pull stays on through the run, where it moves PAD's final level by about 0.3% of the swing, a figure of the pull against the driver's resistance that no run measured on its own. The disable's pull sets its delay as much as the pad does, and Liberty's rise of a disable is the edge from a low PAD, which the pull then takes up. A released output has no edge of its own, so the disable's transitions are written as Liberty's scalar zero, as the kit writes them.

| deck | runs |
|---|---|
| decks/pad_arcs.sp | every run of every arc: each sets OUT, OE_N, the source behind PAD's pull or drive, the resistance between them and the loads of PAD and IN with `alter`, and stops once the watched pin is past its target |
| decks/pad_pins.sp | OUT, then PAD (held by a source), swing with the driver off, then OE_N turns the driver on and off: each pin's rise and fall capacitance, charge over swing |

`scripts/characterise CELL CORNER FOLDER` prepares the netlist and writes one arcs deck for each worker, one worker more than there are cores, with the points of every arc dealt by cost, the costliest first to the worker with the least so far, a point costing one run and one more for every 2 pF on PAD. It runs the pins deck first and then the workers' decks, each in its own folder as one ngspice session with one thread, as many at once as there are cores, and reads the logs. Each session loads the models once. A run changes the sources and loads with `alter`, since `alterparam` needs a reset that re-loads the pad. A probe deck that is not committed, one session timing two resets and then an `alter` with a new operating point, took about 18 s a reset against 0.5 s. Runs have a 50 ps maximum step and a 200 ns limit. An output, enable or input run stops once its pin is within 5% of the rail it is driven to, and fails its point if it never got there. A disable run stops once PAD has moved 0.42 of the swing from its driven rail, and fails its point if PAD stood more than three tenths of the swing from its driven rail before the edge or never reached the excursion. The pull held a driven PAD about 1% of the swing off its rail at the typical corner and 11% at the kit's slowest, where ovtv2's driver is weakest (the disable's start levels in the release run of commit 38902f4, 0.034 V of 3.3 V for gpiov2 at the typical corner and 1.471 V of 1.65 V for ovtv2 at the slowest). A delay that is not positive fails, so an excursion or crossing reached before the edge that causes it is refused. ngspice may report a run that its stop condition halted as "Too many iterations without convergence". The log reader passes that line over only right after the line saying the condition was met. Each run folder holds the kit's spinit, beside the models, as .spiceinit, as the kit asks and as signoff's runs read it.

| grid | input slews | loads |
|---|---|---|
| OUT to PAD, enable and disable | 0.01, 0.5 and 1.5 ns | 0.01, 0.25, 0.5, 1, 2, 3, 4, 6, 10 and 14 pF external on PAD |
| PAD to IN | 0.01, 0.5 and 1.5 ns | 0.01 and 0.1 pF on IN |

The slews span the kit's index and its middle. The loads on PAD run from 0.01 pF, the kit's smallest external load, to 14 pF, the largest that board_pad presents (its 7.8 pF at the upper spread bound with the 5 pF far-end load). The loads on IN run from the kit's smallest to 0.1 pF, above the board to core path's route and buf_2. The kit's slew index of the input arc reaches 1500 ns, an edge no board presents, and the input grid stops at 1.5 ns as the others do. `make pads` in CI and `make pads-corners` both run this grid for both pads, so the timing views of gpiov2 and ovtv2 alike hold PAD loads from 0.01 pF to 14 pF external.

The loads are dense where PAD's transition bends, below 1 pF and from 2 to 14 pF. At the typical corner ovtv2's falling transition is 0.551, 0.810, 0.894, 0.953 and 0.984 ns at 0.01, 0.5, 1, 2 and 6 pF and 1.290 ns at 14 pF, and at the slowest corner it rises from 2.849 ns at 2 pF to 3.773 ns at 3 pF and 4.078 ns at 4 pF. The points come from a study over 6 slews by 10 loads (0.01, 0.1, 0.25, 0.5, 1 and 1.5 ns by 0.01, 0.1, 0.25, 0.5, 1, 2, 4, 6, 10 and 14 pF) of both pads at the typical corner and of ovtv2 at the bounding corners, and a probe from 2.25 to 3.75 pF in steps of 0.25 pF of both pads at the slowest corner, run by `scripts/characterise` on the code of commits 2e19d7f and bbf65ef. Over the study's and the probe's points that are not on the grid, bilinear lookup on the grid missed the arcs to PAD by at most 0.59 of the bound. The input arc's transitions on IN are 20 ps to 140 ps at the typical corner, where 2 ps is the larger bound, so a picosecond of bend or scatter sets its ratio, 0.79 of the bound at most over ovtv2's study.

OpenSTA adds a bidirectional driver pin's own capacitance of each edge to the load it looks the tables up at. The test sta_bidirectional_load shows it on tests/cases/sta_load: with 5 pF on the port and PAD's rise and fall capacitances at 1.0 and 1.2 pF, OpenSTA's delay tables are looked up at 6.0 pF rising and 6.2 pF falling. So the written rise tables of an arc to PAD are indexed by the external load plus PAD's rise capacitance as written, and the fall tables by the external load plus its fall capacitance, and OpenSTA's delay at each load of the grid is then ngspice's at that load. Between the grid's points OpenSTA interpolates the tables, and the row pad_between holds each timing view there within 5% or 2 ps, whichever is larger, of transistor runs (below). IN has no capacitance, and its tables are indexed by the load alone. The kit's tables are compared at equal external load under the same rule, at the external load plus the kit's PAD capacitance of 1.117215 pF.

The written Liberty takes the kit header's units, thresholds, nominal values, voltage_map and operating conditions. gpiov2 takes the kit cell's area, pg_pins and related pins, and ovtv2 takes gpiov2's pg_pins and related pins with its own area from the kit's LEF, 140 by 200 um. It holds OUT and OE_N as inputs, PAD as an inout pin with function OUT and three_state OE_N, each with its measured capacitances, and IN as an output with function PAD. Each arc has a template of its own. The Liberty carries no default_fanout_load, on which OpenSTA warns.

`make pads` characterises both pads into build/pads/tt/CELL, with every measured arc in characterised.lib, and prints the kit median of each of gpiov2's arcs, kept in median_ARC.txt with every compared entry in kit_ARC.csv. `elspread pad-median` reads the kit's group of the same arc, timing type and mode, interpolates it at the project's points and takes the median of the relative errors over every delay and transition (the delays alone for a disable, whose kit transitions are scalar zeros).

`make pads` then writes each pad's two views with `elspread pad-release`, from one set of measures. The timing view, build/lib/tt/timing/elspread_PAD_tt_tt_025C_1v80_3v30.lib, holds every arc that meets the project's rows and is the Liberty that OpenSTA times paths with. The signoff view, build/lib/tt/elspread_PAD_tt_tt_025C_1v80_3v30.lib, is the same library without the arcs that 'tool:' rows of signoff/pending name, and signoff's liberty, logic and arcs checks judge it. Both carry one library name. Pending rows are keyed release2:arc:CELL/CORNER/RELATED/PIN with the timing type after a three-state arc.

| rows that name the arc | timing view | signoff view |
|---|---|---|
| none | written | written |
| only rows whose reason starts with 'tool:' | written | left out |
| a row of the project's own | left out | left out |

An arc of gpiov2 whose kit median misses its bound must stand on the list under a row of the project's own, or pad-release fails. The bound is 10% for a pad characterised from its extraction and 25% for a plain netlist, the two gates of the architecture's table under Timing, as the kind in netlist.txt says.

| gpiov2 arc at tt_tt_025C_1v80_3v30 | kit median | views |
|---|---|---|
| OUT to PAD | 7.34% | timing |
| enable | 7.46% | timing |
| disable | 11.12% | neither, on signoff/pending |
| PAD to IN | 11.92% | neither, on signoff/pending |

These are the figures of `make pads` in the CI run of commit f89d58a on 2 cores. The row pad_kit_median holds the largest median of an arc in the timing view to 10% (see Benches and rows). signoff's arcs check cannot hold any pad arc (below), so a 'tool:' row names every arc of both pads, and both signoff views hold the pins and their capacitances only. ovtv2 has no kit tables, and its timing view holds its four arcs. The plain netlist's medians are measured by the release target as a measurement of a netlist from which nothing ships (see Pad corners).

signoff's arcs check cannot hold a pad arc, for four reasons that signoff runs showed.

| arc | what signoff does |
|---|---|
| OUT to PAD | simulates the table with index_2 as the external capacitor, where OpenSTA takes it as the external load plus PAD's own capacitance, so it fails a table written for OpenSTA at small loads |
| enable | finds no input sequence that shows it once IN is a pin of the Liberty, and would fail it on the load as above |
| disable | does not simulate the three_state_disable type |
| PAD to IN | drives only OUT and OE_N, and cannot drive the bidirectional PAD as an input |

A Liberty that holds arcs signoff can simulate none of fails its arcs check, and signoff takes no pending row for a missed delay of kind models, so the arcs stay out of the signoff view under 'tool:' reasons, and the project's read-back and second simulation of every arc of the timing view stand in.

| pad check | does |
|---|---|
| signoff's liberty | OpenSTA and Yosys read both signoff views, whose conditions, pins and senses agree with the netlists |
| pad_views_warnings (benches/pad_views) | OpenSTA and Yosys read both timing views with no warning, and each holds its pad cell |
| signoff's arcs | OUT's capacitance against ngspice, within a factor of 1.35; it finds no input sequence for OE_N's once IN is a pin of the Liberty |
| signoff's logic | judges PAD with a pull sized for a small cell, and fails a correct three-state PAD; it stands on signoff/pending as a 'tool:' row for each pad, and pad_high_impedance and pad_high_impedance_ovtv2 stand in |
| pad_high_impedance, pad_capacitance_second (benches/pad_checks, and the same rows of ovtv2) | with OE_N high, PAD follows a 10 kohm pull to each rail while OUT asks for the other, and PAD's capacitance is measured a second time from the pull's time constant |
| pad_deviation, pad_deviation_ovtv2 | the prepared netlist on the combined models against one the preparation did not touch on the libs.tech/ngspice models, at 0.1 ns and 5 pF (see Benches and rows) |
| pad_readback | the characterisation of every arc of both pads written by the Liberty writer and read by OpenSTA (`report_dcalc` at 1.5 ns and 2 pF, the input arc at 1.5 ns and 0.1 pF), against the measured values |
| pad_second, pad_second_ovtv2 (benches/pad_checks) | the rising table's edge of every arc at the grid point 1.5 ns and 2 pF (0.1 pF on IN) simulated again in a deck of its own, at a fixed 10 ps step with no stop condition and with its own measures |
| pad_oe_n_capacitance_second, pad_oe_n_capacitance_second_ovtv2 (benches/pad_checks) | OE_N's fall capacitance from the charge its source takes back over the second simulation's enable ramp, against the pins deck's charge over swing, since signoff's arcs check does not simulate OE_N's capacitance once IN is a pin of the Liberty |

The read-back and the second simulation hold each arc at a grid point, where the view holds the deck's own value. Between its grid points OpenSTA interpolates the view's tables, and the row pad_between holds it there to the specification's bound for every model written, 5% or 2 ps, whichever is larger. `scripts/pad-between CELL CORNER VIEW MEASURES FOLDER` runs it for one pad at one corner. `elspread pad-between` reads the grid of each arc that the view holds and lists the points between its grid points, the middle of every interval of the slews and of the external loads, and the top of each range the view serves where that lies past the view's last point. The tops are 1.5 ns, the end of the kit's slew index, 14 pF external on PAD and 0.1 pF on IN, the grid's largest loads. The arcs to PAD share one list, so their grids must agree. The script runs every pair of a listed slew and load with `pad-decks` on the netlist of MEASURES/netlist.txt, without the pins deck, and `pad-measures` reads the runs. OpenSTA then looks up each arc at each run's input slew and external load with sta/pad_readback.tcl, and `pad-between-check` holds each delay and transition of the view to the run's, as \|view - run\| over max(5% of the run, 2 ps). It fails on a run that lies on a grid slew or load of the view, on an arc the view does not hold, and on a missing or garbled log or table. benches/pad_between runs it on both timing views at the typical corner, and `make pads-corners` at each of its corners, where it fails on a miss.

OpenSTA reports an arc from PAD once for the port's vertex and once for the cell driver's, and the read-back takes the section at the input slew it set. signoff's reference check compares only the kit's hd and hdll tables and reports the pads' corner as not applicable. A 'tool:' row under the project's key release2:pad_tables_unserved records it.

## Pad corners

`elspread corners` takes each corner's process from the name of its operating conditions, because the kit's process attribute and nom_process are 1 at every corner. The process is the leading words of that name that are each two of the letters s, t and f, so ss_ff_1p35v_x_5p50v_n40C gives ss_ff. A name that starts otherwise is refused.

`elspread corners --bounds` prints the slowest and the fastest of the libraries given. Corners are ordered by the keys below in turn, each key deciding only where those before it tie. Values within 1e-9 of each other are equal, and corners that tie on every key go to the library name that sorts first. A library without operating conditions, VDDIO or VCCD is refused.

| key | slowest | fastest |
|---|---|---|
| process | every letter s | every letter f, with mixed and typical processes between |
| VDDIO | lowest | highest |
| VCCD | lowest | highest |
| temperature | highest | lowest |

Over the 21 gpiov2 libraries of the kit the rule gives sky130_fd_io__top_gpiov2_ss_ss_n40C_1v35_1v65 as the slowest and sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50 as the fastest (the test corners_kit_gpiov2_bounds). The fastest ties on every key with sky130_fd_io__top_gpiov2_ff_ff_n40C_1v95_5v50_nointpwr and is taken by its name.

A pad corner must be simulable with the pad's port list. Every voltage_map supply of the corner must be a supply port of the list, except a ground named VSS at 0 V, which the netlist takes as node 0. A corner that names another supply is refused with the corner, the missing supplies and the cell.

`make pads-corners` characterises both pads, sky130_fd_io__top_gpiov2 from its extraction and sky130_fd_io__top_gpio_ovtv2 from its plain netlist, at the typical corner and at the two bounding corners of the kit's gpiov2 libraries, each by `scripts/characterise CELL CORNER FOLDER` into build/pads-corners/CORNER/CELL on the grid of `make pads`. It also characterises gpiov2's plain netlist into CORNER/plain/CELL, whose kit medians are reported against the 25% of plain netlists as a measurement from which nothing ships, with no pending row (DR24). Once every pad and corner is characterised it writes both views of each beside its measures under the rule of `make pads`, so an arc of gpiov2 that misses the kit median at a bounding corner must stand on signoff/pending by name. It runs scripts/pad-between on each timing view into CORNER/CELL/between and fails when an arc misses 5% or 2 ps there, so such an arc must stand on signoff/pending by name too, which leaves it out of the view. It then draws the pad histograms from the kit comparison files kit_ARC.csv of every folder, and from signoff's report.json as well when REPORT names it. The target runs outside CI, and reports/pads.md records its run. CI draws the same histograms from the typical corner's kit comparison and its own signoff report.

scripts/pad-histograms.py draws the error histograms of the pad arcs with matplotlib, one PNG for each class and source (pad_CLASS_SOURCE.png in the output folder). It draws the core paths (`--paths FILE...`, class core_path) and the wire delays (`--wires FILE...`, class wire) as well, from the files that core-path-check and core-wires-check write with the header `cell,pin,corner,edge,ngspice_ps,sta_ps,rel_err`, as sta_ps / ngspice_ps - 1 into path_CLASS.png with the figures printed under CLASS alone, and refuses a file without rows, a pin other than out or oe_n, a corner other than mean, low or high, an edge other than rise or fall, a time that is not positive, or a rel_err more than 1e-4 from its times. For each it prints the count, the median of the absolute relative errors, the worst relative error and where it lies.

| class | arcs |
|---|---|
| output | OUT to PAD |
| three_state | OE_N to PAD, enable and disable |
| input | PAD to IN |

| source | option | entries | relative error |
|---|---|---|---|
| kit comparison files, one for each cell and corner, with the header `cell,corner,arc_class,related_pin,pin,timing_type,table,slew_ns,load_pf,ours_ns,kit_ns,rel_err` | `--kit FILE...` | every row | ours_ns / kit_ns - 1 |
| signoff's report.json | `--signoff FILE...` | each delay and slew item of the arcs check on one of the two pads | table_ps / ngspice_ps - 1 |

A kit row's arc_class must agree with its pins, and its rel_err must lie within 1e-4 of ours_ns / kit_ns - 1, which the rounding of the three written numbers allows. signoff runs an arc from several starting states and lists an ngspice value for each, and the histogram takes the one farthest from the table, so that no state's error is hidden. A signoff item names its arc as CELL/CORNER/KIND/RELATED-PIN/EDGE, with a sense after a tilde where it has one (OE_N-PAD~neg). Items of other cells are counted and left out. A missing or garbled file, an unknown header, an item without its values, or a class with no entry in any source given fails. A class drawn from one source alone is printed as such, as CLASS.drawn_from.

## Pad paths

benches/pad_path runs the two paths of the architecture that pass through a pad's PAD, at transistor level with the gpiov2 pad's prepared netlist at the kit's typical corner. Each path has its own deck, which holds two copies of the path on one time grid, one on board_pad's full ladder (141 states) and one on its SPMOR model of order 4 at decade points up to the band of a 0.5 ns edge (73 states). Each path runs 5 unseen samples, untruncated at the lines' sigmas, with a seed that no other bench uses, and each sample runs a rising and a falling edge. The samples are dealt over one session a core. A worker's first sample is written into its deck's own parameters, and each later one is `alterparam` lines and a reset, which re-loads both pads. Each run stops once the later of the two copies' ends is within 5% of its final rail, and a run whose end did not get there fails its sample.

| path | command | seed | source | nets | measured |
|---|---|---|---|---|---|
| pad to board | `pad-path` | 1301 | OUT of both pads, a ramp of 0.1 ns from 20% to 80% | board_pad from PAD at its near end, 5 pF at its far end | OUT at 50% to the far end at 50%, and the far end's transition |
| board to core | `board-core` | 1302 | a ramp from 0 to VDDIO in 0.5 ns for each copy, through 50 ohm | board_pad from the source at its far end to PAD at its near end, the pad's IN through rc_route_met2 to sky130_fd_sc_hd__buf_2's A, and 10 fF on its X | the source at 50% to X at 50% of VCCD, and X's transition |

In the board to core path each pad is in the mode of its port list with OE_N high at VCCHIB and OUT low, so its driver is off, PAD is an input and IN follows it. VDDIO and VCCD come from the kit header, 3.3 V and 1.8 V at the typical corner. The source resistance lies near the 51 ohm of trace2, the segment it meets, so the wave that the open PAD sends back ends at the source. The buffer comes from the kit's sky130_fd_sc_hd SPICE on the same combined models, with VPWR and VPB on VCCD and VGND and VNB on VSSD. Both copies take the route's full ladder. In a probe deck that is not committed (the full copy of the first sample's rise, on cores 2 and 3 at the code of commit cb93181), IN to A took 28 ps, far below the path's bound of 5% of about 1.5 ns, so the path could not see an error of a reduced route, and the transient bench holds rc_route_met2's own model to its bound. The board line draws every sample from the seed first and the route continues the same stream. In the deck the board line's parameters are p_r1 and so on and the route's are route_r1 and so on.

`pad-path-check` reads the folder of each path, prints each path's figures under its name (pad_board. and board_core.), and then the worst delay and transition ratios over both edges and both paths, with the path, sample and edge of each. path_reduced_full holds err_ratio_max, the larger of the two, to 1.0. A ratio is the error over max(5% of the full net's value, 2 ps).

| figure | pad to board | board to core |
|---|---|---|
| worst error ratio | 4.9e-5 (transition, sample 1 rising) | 5.0e-6 (transition, sample 1 falling) |
| worst delay error | 0.004 ps | below the log's 0.001 ps resolution |
| full net's mean delay, rising and falling | 3.40 ns and 3.71 ns | 1.447 ns and 1.573 ns |
| full net's mean transition, rising and falling | 1.24 ns and 1.79 ns | 61.3 ps and 37.2 ps |
| longest session | 207 s | 337 s |
| loading and resetting, both sessions | 31 s | 32 s |
| simulating, both sessions | 328 s | 532 s |

These figures come from a run of benches/pad_path at commit d25f04a on cores 2 and 3 with JOBS=2, whose time is in Budget. The pad to board figures equal, to every printed digit, those of the same bench at commit 9db7b48, and its decks are byte for byte the same. Three of the five loads and resets of the board to core sessions note dynamic gmin stepping, which the check counts under dc_messages (6, against 10 for the pad to board path) and does not gate.

## Routes

`elspread route` writes the line file of an on-chip route from three files of the kit. The tech LEF of sky130_fd_sc_hd gives the layer's place among the routing layers, which is how the openrcx rule files number them (li1 is Metal 1, met1 Metal 2 and met2 Metal 3), and the layer's width, which must equal the one width that the rule tables give and the width asked for. The rule files give the per-um values, and the resistor model file the temperature model.

| value | source |
|---|---|
| r per um | the fourth column of the row `0 0` of table `Metal N RESOVER 0`, in kohm per um |
| c per um | the third column of the row with no coupling, the widest spacing, of table `Metal N OVER 0`, in pF per um, the capacitance to substrate of a lone wire |
| means | rules.openrcx.sky130A.nom.calibre |
| lower and upper bounds | the min and the max rule files, written as r_low, r_high, c_low and c_high with ten digits |
| tnom, tc1, tc2 | the `.model sky130_fd_pr__res_generic_mK` line of sky130_fd_pr__model__r+c.model.spice for the layer (l1 for li1, m1 to m5 for met1 to met5), with its braces resolved from the file's `.param` lines |

Each length becomes one segment of the given number of equal sections. The written file opens with comments that name every value's file, table and line. A rule value at or beyond the nominal one on the wrong side, a missing layer, table, row, model or parameter, another width, and a garbled row fail with the file and line. The rule files state no temperature, so the nominal r is taken as r at the model's tnom of 30 C.

| layer | width | r per um, min, nom, max | c per um, min, nom, max | tc1 and tc2 |
|---|---|---|---|---|
| met1 | 0.14 um | 0.93671, 1.23763, 1.66468 ohm | 0.0433544, 0.0466363, 0.0489214 fF | 3.179e-3 and 3.094e-7 |
| met2 | 0.14 um | 0.93671, 1.23763, 1.66468 ohm | 0.0413109, 0.0436865, 0.0453683 fF | 3.161e-3 and -7.272e-7 |

The resistance spreads from 24.3% below to 34.5% above its mean and the capacitance from 5% to 8% either side, so the routes' bounds are unequal.

## Core paths

Each of the four core drivers, sky130_fd_sc_hd__buf_8, __clkbuf_4, __inv_2 and __nand2_1, drives the data route into gpiov2's OUT, and a second instance of it drives the enable route into the same pad's OE_N. Both instances take one input. NAND2's B is tied high. scripts/core-sta writes both routes and runs OpenSTA on them at the mean and both wire bounds of a kit corner, and scripts/core-paths runs the same paths at transistor level, both at the typical corner in benches/core_sta and benches/core_paths.

| route | layer | segments | sections | r at 25 C, mean | c, mean |
|---|---|---|---|---|---|
| data_route, into OUT | met2 at 0.14 um | 200, 350, 150 and 100 um | 10, 20, 8 and 5 | 974.4 ohm | 34.95 fF |
| enable_route, into OE_N | met1 at 0.14 um | 150, 300 and 100 um | 8, 15 and 5 | 669.9 ohm | 25.65 fF |

A wire corner is the mean or a bound of every r and c at once, after r is taken to the corner's temperature. The temperature is the pad corner's, read from the kit's gpiov2 Liberty, and the kit's hd Liberty of the corner must give the same temperature, VPWR at VCCD, the same thresholds and a slew derate of 1. `core-spef` writes one SPEF a wire corner, RC only, in the header's units of ns, fF and ohm. Section k of a route is a resistor from node k - 1 to node k with its capacitor from node k to ground. Node 0 is the driver's output pin and the last node the pad pin, and the inner nodes are NET:1 and onward, so the driver pin carries no capacitance, as in the engine. Nets, instances and pins are those of sta/paths.v, where out_CELL runs from data_CELL into pad_CELL/OUT and oe_n_CELL from enable_CELL into pad_CELL/OE_N.

OpenSTA runs twice on each SPEF, with the kit's hd Liberty of the corner and gpiov2's timing view from `make pads`, both through sta/paths_design.tcl, which reads the files, links, sets the input transition of 0.1 ns on every input and lists each route's driver pin, net and load pin.

| script | delay calculator | prints |
|---|---|---|
| sta/paths.tcl | dmp_ceff_two_pole | `arrival PIN rise NS fall NS` for each driver pin and pad pin, from the inputs at time zero, and `slew PIN rise NS fall NS` for each driver pin |
| sta/spef_readback.tcl | the default, dmp_ceff_elmore | `readback NET total_capacitance_ff FF elmore_ps PS`, the greater total capacitance of `report_net` and `sta::find_elmore` from the driver pin to the pad pin for a rise |

The two scripts run as two sessions, because OpenSTA keeps the reduced parasitics of the first delay calculator it times with: switched after a first report, the two-pole calculator gave every route a wire delay of zero, which the wire_delay row caught at a relative error of -1. find_elmore reads only the default calculator's reduced parasitics and gives zero under the two-pole one. The path delays take the two-pole calculator because its wire delays follow ngspice's ramp response of these routes, where the default calculator's run slow on a fast driver into a long route (reports/paths.md). Both give the same driver delays.

The engine's read-back figures of a net are its total capacitance, the route's plus the greater of the pad pin's rise and fall capacitance in the timing view, and its Elmore delay from the driver pin with no driver resistance, each section's r times all capacitance downstream of it with the pad pin's rise capacitance. `core-spef-readback` holds each net to OpenSTA's at each of the three corners and prints the worst. A net missing from the log or not in the list, a repeated net, a value that is not a positive number and any line with Warning or Error fail.

The wire deck, decks/core_wires.sp, holds each of the eight routes on its full ladder at the corner, driven by a straight ramp whose 20% to 80% time is OpenSTA's slew at its driver pin for that edge, and loaded by the pad pin's rise or fall capacitance from the timing view. One session runs the three corners, each with all sources rising and then falling, and measures each wire from its near end to its far end at 50%. `core-wires-check` holds each against OpenSTA's wire delay, the arrival at the pad pin less the arrival at the driver pin of the same edge.

The path decks, decks/core_pad.sp, run one session a core cell. The cell is the netlist that `signoff extract` writes from the kit's layout with capacitances (`make core-cells`, into build/core), on the combined models, and the pad is gpiov2's prepared extraction with the ports of its port list. Each deck holds the paths twice, on the routes' full ladders and on their SPMOR models of order 4, whose points run a decade apart from 1/tau at 300 ohm and 40 fF up to the default band top of the input ramp. Each copy has a pad of its own, whose PAD a 10 kohm pull holds to VSSIO while it is released. A corner's routes take `alterparam` lines and a reset, the first corner the deck's own parameters. Each corner is one run: the input rises at 0.2 ns and falls at 2 ns, each a straight ramp of 0.1 ns from 20% to 80%, so that ngspice finds one operating point a corner, with the input low. An earlier layout with a run for each edge and a reset between them found no operating point for nand2_1's falling run at the upper bound, where dynamic and true gmin stepping and source stepping failed and the transient start ran for more than 5 minutes before it was stopped. The run stops once every pin is within 5% of the rail the second edge drives it to. Each pin is measured from the input at 50% of VCCD to the pin at 50%, with its transition between 20% and 80% and, as a figure that is printed and not gated, its driver pin's delay. A pin that did not come within 5% of its rail inside its edge's window fails the run.

`core-path-check` prints the worst relative error of OpenSTA's arrival at the pad pin against the full ladders' delay over every path, edge and corner, which path_delay holds to 10%, and the worst error ratio of the reduced routes against the full ones on delay and transition, the error over max(5% of the full value, 2 ps), which core_path_reduced_full holds to 1.0. It writes every compared entry to path_errors.csv. A path named by `--ungated` is measured and written but kept out of the path_delay figure, and must stand on the pending list as release2:core_path:CELL.PIN. inv_2's and nand2_1's paths are ungated: OpenSTA's delay of either cell into its route, from the kit's table at the effective capacitance that OpenSTA takes, is 11% to 14% faster than ngspice on the rising output, while both falling outputs are within 4.3% (reports/paths.md).

| figure | value |
|---|---|
| path_delay, over the paths of buf_8 and clkbuf_4 | 9.85%, buf_8's enable route at the lower bound, rising |
| the ungated paths of inv_2 and nand2_1 | 14.2% at most, nand2_1 rising |
| core_path_reduced_full | 4.5e-6 |
| spef_readback | 7.3e-7 |
| wire_delay | 0.36%, clkbuf_4's data route at the upper bound, falling |

The path figures come from benches/core_paths on 4 cores, on the code of commit 1755895, and the read-back and wire figures from scripts/core-sta on the same code.

Both scripts take the kit corner from CORNER and gpiov2's timing view there from PAD_LIBERTY, so they run at other kit corners as they do at the typical one. `elspread core-corner PADLIB CORELIB...` picks the kit's hd Liberty of the pad corner: its process is the first letters of the pad's, and its temperature and VPWR are the pad's temperature and VCCD. The kit's two _ccsnoise files, which repeat two corners with noise data, are not offered to it. `make paths-corners` runs the paths at the typical and the bounding corners of `make pads-corners`, with gpiov2's timing view from that run, into CORNER/paths, and draws their histograms. Its first run stopped at the slowest corner, where the second edge at 2 ns comes before the slowest cells have settled (reports/paths.md), and the other kit corners that both libraries share are not run (signoff/pending).

## Benches and rows

| row | figure | bound |
|---|---|---|
| moments_unsplit | moments.unsplit_rel_err_max | at most 1e-8 |
| moments_split | moments.split_rel_err_max | at most 1e-8 |
| passivity_semidefinite | passivity.indefinite_count | at most 0 |
| passivity_poles | passivity.unstable_poles | at most 0 |
| passivity_zero_poles | passivity.observable_zero_poles_error | at most 0 |
| passivity_symmetry | passivity.asymmetry_max | at most 1e-12 |
| dc_matrix | passivity.unobservable_zero_poles | at most 0 |
| playback_reduced | playback.reduced_rel_err_max | at most 1e-6 |
| playback_full | playback.full_rel_err_max | at most 1e-6 |
| playback_dc | playback.dc_messages | at most 0 |
| paper_bus_order10 | paper_bus.band_1pct_mhz_order10 | at least 10 MHz |
| paper_bus_order20 | paper_bus.band_1pct_mhz_order20 | at least 20 MHz |
| monte_carlo_samples | monte_carlo.samples | at least 200 |
| monte_carlo_paired | monte_carlo.paired_rel_diff_max | at most 1e-3 |
| monte_carlo_ks | monte_carlo.ks_distance_max | at most 0.05 |
| monte_carlo_sigma | monte_carlo.sigma_rel_diff_max | at most 1e-3 |
| monte_carlo_ngspice | monte_carlo.ngspice_h_rel_err | at most 1e-6 |
| segment_static | segments.static_rel_err_max | at most 1e-8 |
| transient_delay | transient.delay_err_ratio_max | at most 1.0 |
| transient_slew | transient.slew_err_ratio_max | at most 1.0 |
| transient_sigma | transient.delay_sigma_diff_ps | at most 1.0 ps |
| transient_floor | transient.noise_floor_ps | at most 0.1 ps |
| transient_slew_floor | transient.slew_floor_share_max | at most 0.1 |
| transient_samples | transient.samples | at least 60 |
| transient_bound | transient.bound_ratio_max | at most 1.0 |
| path_reduced_full | pad_path.err_ratio_max | at most 1.0 |
| pad_deviation | pad_deviation.rel_diff_max | at most 0.06 |
| pad_kit_median | pad_kit_median.median_rel_err_max | at most 0.10 |
| pad_views_warnings | pad_views.warnings | at most 0 |
| pad_readback | pad_readback.rel_err_max | at most 0.005 |
| pad_high_impedance | pad_checks.rail_miss_max | at most 0.1 |
| pad_capacitance_second | pad_checks.pad_capacitance_rel_diff | at most 0.2 |
| pad_second | pad_checks.rel_diff_max | at most 0.01 |
| pad_high_impedance_ovtv2 | pad_checks_ovtv2.rail_miss_max | at most 0.1 |
| pad_capacitance_second_ovtv2 | pad_checks_ovtv2.pad_capacitance_rel_diff | at most 0.2 |
| pad_second_ovtv2 | pad_checks_ovtv2.rel_diff_max | at most 0.01 |
| pad_oe_n_capacitance_second | pad_checks.oe_n_capacitance_rel_diff | at most 0.2 |
| pad_oe_n_capacitance_second_ovtv2 | pad_checks_ovtv2.oe_n_capacitance_rel_diff | at most 0.2 |
| pad_between | pad_between.err_ratio_max | at most 1.0 |
| path_delay | core_paths.path_rel_err_max | at most 0.10 |
| core_path_reduced_full | core_paths.err_ratio_max | at most 1.0 |
| spef_readback | core_sta.spef_rel_err_max | at most 0.01 |
| wire_delay | core_sta.wire_rel_err_max | at most 0.10 |

benches/moments and benches/passivity run every case of tests/cases at orders 4 and 8, then the paper's bus at orders 10 and 20. benches/passivity then runs the segment basis of the paper's bus and of board_rlc. benches/playback plays back rc_route, rlc_far_spread and board_rlc at order 8, the paper's bus at order 10, and the segment models of the paper's bus and board_rlc. Both benches, and benches/segments, take the segment model of the paper's bus at its gate's band top of 2.5 times the band. benches/paper_bus runs `band` on the paper's bus at orders 10 and 20 with an ideal source (Rs = 0), as the paper drives it. benches/monte_carlo draws 200 samples on paper_wire at order 20, the paper's bus at orders 10 and 20, and rlc_far_spread at order 8, with the seeds 1101, 1102 and 1103 that no other bench uses, runs ngspice's AC of the written full ladder at the first sample of each line, runs the segment models of the paper's bus and rlc_far_spread on the same samples, and draws the histograms. benches/segments writes the segment model of each transient line and of rlc_far_spread. Each call prints its own worst, and signoff judges every value printed under a row's name.

benches/transient runs unseen samples of each transient line through both reduced models, with seeds that no other step uses, drawn once for this gate. The paper's bus takes a band top of 2.5 times its edge's band, chosen on the tuning seed 3201 (reports/transient.md), and the other lines the default of 2. The SPMOR model of the paper's bus is run and printed but kept out of the gate, because it misses the floor rule, and it stands on the pending list with its figures. The other two lines run 30 samples each, so that the gate holds at least 60 samples without the paper's bus.

| line | seed | samples | source | far-end load | edge | band top | SPMOR order |
|---|---|---|---|---|---|---|---|
| paper_bus | 2401 | 20 | 14 ohm | 10 pF | 1 ns | 2.5 times the band | 8 |
| rc_route_met2 | 2402 | 30 | 500 ohm | 5 fF | 50 ps | 2 times the band | 8 |
| board_rlc | 2403 | 30 | 55 ohm | 5 pF | 100 ps | 2 times the band | 8 |

The paper's bus is lossy, with 27 ohm of series resistance against a 31.6 ohm impedance, so a source of its own impedance leaves the first incident wave short of 80% of the swing. At 14 ohm the first wave passes 80% on most samples. The board trace is nearly lossless and its source matches its 55 ohm. The transient_slew_floor, transient_bound and segment_static rows are the project's own, in signoff/elspread.toml.

benches/pad_path runs the pad to board and the board to core paths, and path_reduced_full holds the worst error ratio of the reduced board line over both (see Pad paths).

benches/core_sta and benches/core_paths run the core paths at the kit's typical corner and hold path_delay, core_path_reduced_full, spef_readback and wire_delay (see Core paths).

benches/pad_deviation compares gpiov2's prepared extraction on the combined models with the extraction as Magic wrote it on the ngspice models, at one OUT to PAD point, 0.1 ns and 5 pF. The preparation's own code does not touch the second netlist. The bench's script sets its two clamps to the schematic's width of 5.4 um, the one width at which the ngspice models bin the ESD device, on the lines alone, and adds the option line and the listed nodes' shunts of the prepared netlist. `make pad-extraction-second` runs the same comparison with two more sessions, the preparation's second simulation: the prepared netlist against one with its capacitors as extracted, whose delays may differ by 0.1% at most, and against one whose shunts are 10 Tohm in place of 1 Tohm, which may differ by 0.1% at most on any figure. The same target runs benches/pad_deviation_ovtv2 and holds it to its bound of 0.3. Both left CI for its time (DR20) and stand on signoff/pending under release2:ci keys.

| gpiov2 at 0.1 ns and 5 pF | prepared, combined models | as extracted, ngspice models | difference |
|---|---|---|---|
| OUT to PAD rise delay | 4.327 ns | 4.219 ns | 2.57% |
| rise transition | 1.501 ns | 1.464 ns | 2.52% |
| fall delay | 4.556 ns | 4.450 ns | 2.38% |
| fall transition | 1.431 ns | 1.411 ns | 1.41% |

The capacitors as extracted moved the fall delay by 0.063% and the fall transition by 0.108%, and the rise not at all. The 10 Tohm shunts moved nothing. These figures come from a run of scripts/pad-deviation at commit f5dd8f2 on 4 cores. The pad_deviation bound of 0.06 was set once, at twice the difference that the bench measured on the clean plain netlist, 3.04% on the rise transition (a run at commit 83686f5). On the extraction the clean difference is 2.57%, so the bound holds twice it, and the planted length fault moved the rise transition by 54.8% (a patched copy of the same code).

benches/pad_deviation and benches/pad_deviation_ovtv2 run one script, scripts/pad-deviation, which takes the cell and compares a plain pad, one without a decks/CELL.extraction file, with the kit's unmodified netlist. Both pads run at gpiov2's typical corner, because the kit has no Liberty for ovtv2. The kit's netlist places three of ovtv2's metal resistors, XRI26, XRI39 and XRI49, as subcircuits, and the ngspice models give sky130_fd_pr__res_generic_m1 and _m2 only as resistor models, so the unmodified netlist stops there with an unknown subcircuit. The script therefore appends to the kit's netlist, for ovtv2 alone, two subcircuits of those names that call the resistor models with w and l, as the preparation's wrappers do. ovtv2's row thus holds the clamp's swap and the two model sets, and not the wrapping.

| ovtv2 at 0.1 ns and 5 pF | prepared, combined models | kit, ngspice models | difference |
|---|---|---|---|
| OUT to PAD rise delay | 2.769 ns | 2.682 ns | 3.27% |
| rise transition | 0.814 ns | 0.789 ns | 3.15% |
| fall delay | 3.075 ns | 2.931 ns | 4.91% |
| fall transition | 0.970 ns | 0.861 ns | 12.58% |

The figures come from a run of benches/pad_deviation_ovtv2 at commit 01596c4. The pad_deviation_ovtv2 bound of 0.3 was set once from that run, at twice the largest difference, rounded up. Most of the difference is that of the model sets. A probe deck that is not committed ran the prepared netlist on the ngspice models, and it came within 0.72% of the kit's netlist on every figure (on the code of commit 01596c4).

benches/pad_between runs scripts/pad-between on both pads' timing views at the typical corner (see Pad characterisation). The pad_between row is the project's own, in signoff/elspread.toml, and holds the worst error ratio of every delay and transition of both views over max(5% of the run, 2 ps) to 1.0.

The monte_carlo_ngspice row is the project's own, in signoff/elspread.toml. It is the second simulation of the Monte Carlo's full-net figure, held to the playback's same-model tolerance of 1e-6.

The dc_matrix row is the project's own, in signoff/elspread.toml. When the dead directions were planted back into the model at commit f448081, benches/playback gave no ngspice message, so playback_dc alone would not see the fault. The row holds the engine's count of unseen zero poles at zero instead.

| case | line |
|---|---|
| paper_bus | the single bus of the SPMOR paper, Sect. 5 Example 1, with the means and sigmas of Sect. 3.2: 10 segments of 100 sections, r = 0.027 ohm, c = 1 pF, l = 1 nH, bound 15% |
| rc_route | an on-chip RC route of 4 segments with unequal means |
| rc_route_met2 | an on-chip met2 route of 4 segments of 20 sections with unequal lengths, from the kit's nominal openrcx rules |
| rc_route_50f | an on-chip met1 route of about 50 fF with unequal lengths, from the same rules |
| rlc_far_spread | an RLC line of 5 segments with unequal means whose far segment has the largest sigma |
| board_rlc | a low-loss board trace of 5 segments of 20 sections, about 0.5 ohm, 10 pF and 30 nH in all |
| one_segment | one segment of 100 sections at the paper's means |
| one_section | 4 segments of one section each |
| paper_wire | the whole wire of the paper's Fig. 7 as one segment of 1000 sections at the paper's means and sigmas |
| board_pad | a pad's package (5 sections) and two board traces near 50 ohm (25 and 40 sections) into a load, about 0.43 ohm, 7.8 pF and 21 nH in all, with copper's temperature coefficients |

## Faults

| fault | patch | caught by |
|---|---|---|
| basis_truncated | the Krylov basis stops after two block iterations while labelled with the order asked for | moments_unsplit |
| parameter_map_shifted | the reduced assembly gives segment i the parameters of segment i + 1 | moments_split, through the unequal means of rlc_far_spread and the other unequal lines |
| dead_directions_kept | the split keeps the node directions that no reduced branch sees | dc_matrix |
| parameter_map_shifted_monte_carlo | the same shifted map as parameter_map_shifted | monte_carlo_sigma, because on rlc_far_spread at 1 MHz the shift hides inside the paired row |
| pad_output_length_doubled | the preparation of gpiov2's extraction doubles l of the output drivers it counts, the 112 nfet and pfet_g5v0d10v5 at w = 5 um and l = 0.6 um with drain or source on PAD (DR23) | pad_deviation, the only row that compares the prepared extraction with one the preparation did not touch |
| pad_rise_fall_swap | the Liberty writer puts the falling tables of every pad arc under the rising names and the rising ones under the falling | pad_readback, with no simulation, because rise and fall differ at its grid point by 5% or more in delay and slew on every arc |
| spef_capacitance_picofarad | the SPEF writer writes every capacitance in pF under the header's `*C_UNIT 1 FF`, so OpenSTA reads each route a thousand times too small | spef_readback, which read 49.1% on a patched copy of commit 1755895 (its routes' total capacitance then holds the pad pin's alone), where the path row would move by a few percent only (DR6) |

ovtv2's doubled output-stage length has a patch, tests/faults/pad_output_length_doubled_ovtv2.patch, and no entry. It doubles l of Xndrv_q0 of sky130_fd_io__gpio_ovtv2_pddrvr_unit and Xpdrv_q0 of sky130_fd_io__gpio_ovtv2_pudrvr_unit_2_5, an esd_nfet_g5v0d10v5 and an esd_pfet_g5v0d10v5 at l = 0.55 um that pull PAD down and up. Neither model set bins either device at l = 1.1 um. benches/pad_deviation_ovtv2 on a patched copy of commit b621b00 failed in the prepared netlist's session, where ngspice stopped on the first doubled pull-down driver with "could not find a valid modelname", and the ngspice models refused the same netlist with the same message in a probe deck that is not committed. The fault therefore stops on a missing model and not on a value, and it stands on signoff/pending by name.

The architecture planned a third entry of the shifted map on the transient rows. It is not kept, because it would run the transient bench a second time in CI, and the moment and Monte Carlo rows already catch the shift.

signoff plants each fault in a copy of the project and its build folder. tests/faults/rebuild configures the copy afresh in build-fault, beside build and at the same depth, because the copied CMake cache names the original source folder. The compiler runs through ccache with its cache in build/ccache and its base folder at the project's root, so a copy finds every unchanged object under the same relative path and compiles only the file its patch changes. The rebuilt command is copied over build/elspread.

## Budget

CI runs the unit tests and the whole sign-off on a machine of 2 cores and must end within 60 minutes. The transient bench holds most of the ngspice time, and within it the paper's bus. The pad steps hold most of the rest. The CI run of commit b2ff44f on a clean clone pinned to 2 cores with an empty HOME took 35.0 minutes (2101 s) in all, before gpiov2 moved to its extraction. Its signoff spec check took 1355 s, the faults check 177 s, the logic check 108 s and the arcs check 151 s, and the transient bench took 1172 s of it beside the other benches. The steps that run unchanged keep the times of that run or of the CI run of commit c121b08, which took 56.3 minutes on a busier machine, unless another run is named.

Every step that loads gpiov2's netlist was counted on the extraction at commit f5dd8f2, on 8 cores with nothing else running unless named.

| step that loads gpiov2 | runs | cost on the extraction | on the plain netlist |
|---|---|---|---|
| `make pads`, gpiov2 | 96 points (3 slews by 10 loads for each arc to PAD, and the input arc's 6), 2 edge runs a point, dealt by cost over one session more than there are cores, and the pins deck | 21.2 minutes on 2 cores in the CI run of commit f89d58a, and 8.9 minutes on 6 cores in `make pads-corners` at that commit | 96 points, 3.2 minutes on 6 cores in that target |
| pad_checks | the high-impedance run and the second simulation, 2 sessions | 3.8 minutes | not timed alone |
| pad_deviation | 2 sessions of one OUT to PAD point, the prepared extraction and the extraction as Magic wrote it; `make pad-extraction-second` adds the capacitors as extracted and the 10 Tohm shunts | the 4 sessions took 1.5 minutes on 4 cores, 4.1 core-minutes | 2 sessions, 48 s on 2 cores at commit 01596c4 |
| pad_readback, pad_kit_median and pad_views | no simulation | seconds | seconds |
| signoff's logic and arcs | signoff's own runs of both signoff views | 452 s and 416 s on 2 cores, beside the corners run on the other 6 | 108 s and 151 s at commit b2ff44f |
| the length fault | a rebuild and pad_deviation's 4 sessions again | not timed alone | a rebuild and 2 sessions |
| pad_path | keeps the plain netlist (DR20) | | 603.8 s alone on 2 cores at commit 9bd8629 |

| other step | runs | cost |
|---|---|---|
| build and unit tests | the whole build with an empty compiler cache, the tests' own files at -O1, then ctest | 8.2 minutes at commit c121b08 |
| `make pads`, ovtv2 | 96 points of its plain netlist on the same grid | 21.3 minutes on 2 cores in the CI run of commit f89d58a, and 6.5 minutes on 6 cores in `make pads-corners` at that commit |
| pad_between | both timing views at the middle of every interval of their grids, 36 points of gpiov2's two arcs and 56 of ovtv2's four, one session a core | 16.1 minutes on 2 cores beside the other benches in the CI run of commit f89d58a, and 6.0 minutes on 6 cores in `make pads-corners` at that commit |
| paper's bus, transient | the models' bounds at four parameter sets, then 20 rising edges of the full ladder and both reduced models in one deck to ten edges past the first crossing, dealt over 4 sessions, and the floor runs of samples 1 and 3 | 84 s for the bounds at commit b2ff44f, within the bench's 1172 s, and 398 s for the whole bench on 8 cores at commit c65c960 |
| rc_route_met2 and board_rlc, transient and floor runs | 30 samples and 2 floor runs a line | under a minute a line |
| pad_checks_ovtv2 | 2 sessions | 185.5 s alone on 2 cores at commit bd36431 |
| pad_deviation_ovtv2, in `make pad-extraction-second` since commit c494ab1 | 2 sessions | 164 s alone on 2 cores at commit 01596c4 |
| faults | 4 rebuilds of one file each through ccache for Release 1 and 2 for the pads, each followed by the one bench its row needs | 177 s at commit b2ff44f |
| core_sta | 2 route files, 3 SPEF files, 6 OpenSTA sessions and one ngspice session of the 8 routes alone | 2 s |
| core_paths | the same, then 4 ngspice sessions of one core cell each, with 2 extracted pads a session, and 3 runs of 3 ns or less a session | 3.5 minutes on 4 cores, sessions of 168 s to 197 s (27 s to load, 46 s to 55 s a corner), so about 6.5 minutes on 2 cores, at commit 1755895 |
| the SPEF unit fault | a rebuild of one file through ccache and core_sta | 15 s for the rebuild on 2 cores |

signoff runs two benches at once and its checks on the pads beside them, so a bench's time beside another is longer than alone. A run beside others on the same machine is slower too: the CI run of commit f2f5b26 on 2 cores, beside characterisation runs on the other 6, gave the transient bench no value within its 45 minutes, where the quiet run of commit b2ff44f took 1172 s. In the CI run of commit c494ab1 on a clean clone pinned to 2 cores, `make pads` took 14.5 minutes (8.1 for gpiov2's extraction and 6.4 for ovtv2) and signoff's logic and arcs checks 517 s and 450 s, beside the spec check's first benches. That run was stopped in its spec check. The preparation's second simulation and ovtv2's deviation then moved to `make pad-extraction-second`, and the CI run of commit d89e172 had still not ended after 60 minutes, with its spec check running. signoff's logic and arcs checks on the extraction, 494 s and 411 s, held the 2 cores at the start of the spec check, the transient bench started 7.8 minutes into it, and pad_path beside the transient bench ran from 9 to 33 minutes into it. The CI run of commit 8dfe06f when it landed passed in 2314 s. The clean-clone run of commit 1755895 on 2 cores of this machine, with the core paths added, took 87.5 minutes: build and tests 10 minutes, `make pads` 16 minutes, signoff's logic and arcs checks 482 s and 487 s, its spec check 3371 s and its faults check 295 s. In that spec check the transient bench took 42.5 minutes of its 45, pad_path 21.9 minutes, core_paths 11.7 minutes and core_sta 13 s. In the clean-clone run of commit befc5b8 the transient bench ran beside pad_path (17 minutes) and core_paths (15 minutes) and had not ended after its 45 minutes, so its seven rows gave no value while the other 35 spec items passed. The clean-clone runs of commits bbf65ef and f89d58a on cores 0 and 1, beside `make pads-corners` on the other 6, passed with SIGNOFF OPEN in 84.9 and 98.6 minutes, on the grid of 3 slews by 9 and by 10 loads. In the run of f89d58a the build and tests took 5 minutes, `make pads` 43 minutes, signoff's logic and arcs checks 275 s and 254 s, its spec check 2874 s and its faults check 163 s, and in that spec check the transient bench took 26.6 minutes, pad_path 12.5, core_paths 8.8 and pad_between 16.1. CI on 2 cores of this machine is therefore past its budget, which signoff/pending holds as release2:ci_budget. ovtv2's extraction, at 4.9 minutes a point, would add about 30 more, and stays out of CI (DR20).

CI keeps the typical corner on the whole grid. The release target takes 1.9 to 3.6 core-hours a corner for both pads with gpiov2's extraction and its plain netlist (reports/pads.md), and the other 18 kit corners would take about 35 to 65 more, so none of them runs in CI.
