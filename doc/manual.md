# Elspread reference manual

## Design

A line is a chain of sections from its near port to its far port. Each section is a series resistor and inductor from its near node to its far node, with a capacitor from its far node to ground. The near port node has no capacitor. Sections are grouped into segments, numbered from the near end, and the sections of a segment are equal.

The full model is the MNA pair in affine form, with the state x = [v; i] of node voltages and branch currents.

    C(p) = [ Cn(c)   0    ]      G(p) = [  0     E    ]
           [  0     Lb(l) ]             [ -E^T   Rb(r) ]

Cn, Lb and Rb are sums over segments of the segment's parameter times a constant unit matrix, and E is the node-branch incidence. The ports are current injections at the two port nodes, and the model is the impedance Z(s) = B^T (G + sC)^-1 B. An RC line has Lb = 0.

The Krylov basis is built once at the mean parameters by block Arnoldi on A = (G + s0 C)^-1 C with the start block (G + s0 C)^-1 B, one sparse LU for each real point s0. Each new vector is orthogonalised by modified Gram-Schmidt with a second pass and deflated when its norm falls below 1e-10 of its norm before. Order r means r block iterations at each point, so a point gives at most 2r columns. The order printed is the number of columns kept.

The split takes the basis apart into the node rows of each segment, the branch rows of each segment, and the two port nodes, which stay 1x1 unit blocks. Each block is re-orthonormalised by Gram-Schmidt with column pivoting, a second pass and the same deflation rule, under the plain inner product. The reduced model is the congruence C_r(p) = V^T C(p) V and G_r(p) = V^T G(p) V, kept as one reduced unit matrix for each segment parameter, so it can be evaluated at any parameters without reducing again. Segment i's reduced capacitance, inductance and resistance are c_i, l_i and r_i times an identity on its own blocks.

The node blocks usually keep more columns than the branch blocks, so Q = V1^T E V2 leaves node directions that no reduced branch sees. Each is a pole at s = 0 that the ports neither drive nor see, and it would leave ngspice a singular DC matrix. The split removes them inside each segment's node block: it keeps only the left singular directions of that block's rows of Q whose coupling exceeds 1e-6 of the largest coupling in the model. Because the block carries c_i times an identity, a removed direction is decoupled at every parameter set, and Z is unchanged to about the square of its coupling. The removal is chosen over a 1 Tohm shunt on every reduced node because it keeps the segment structure exactly and adds no conductance that would have to be shown harmless at the bottom of the band. The rounding that the block QR keeps as directions couples near the deflation tolerance, not at exact zero, which is why the removal uses a threshold.

## Expansion points

The default point is s0 = 1/max(tau, T). tau is the Elmore constant of the mean line with the driver resistance and far-end load given by `--rs` and `--cl` (both zero by default), and T is the flight time, the sum over segments of sections times sqrt(l c). `--s0` takes a list of points, each of which adds its own Krylov blocks to one basis. The lowest of them is refused when s0 T exceeds 10, because a point far above 1/T sees only the sections near each port and a model without a lower point carries no transmission. A point at or below zero is refused, because an open line has no DC path to ground.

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
| | r, c, l | per-section resistance, capacitance and inductance; r and c required and positive; l omitted or zero on an RC line |
| | r_sigma, c_sigma, l_sigma | per-section standard deviations, not negative |
| | bound | a spread bound in percent for r, c and (on RLC lines) l |
| | r_bound, c_bound, l_bound | a bound for one parameter, in percent, instead of `bound` |
| | tnom, tc1, tc2 | the reference temperature in C and the first and second order temperature coefficients of r |
| `.end` | | closes the file |

Numbers take SPICE scale suffixes in any case (t, g, meg, k, m, u, n, p, f, a), so `1m` and `1M` are both milli. Anything after the suffix is refused, so `1pF` is an error rather than 1p. Bounds are percentages above 0 and below 100.

The reader refuses, with the file name and line number, an unknown card or key, a key without a value or given twice, a value that is not a number, a zero or negative r or c, a negative l, RC and RLC segments mixed in one line, zero or fractional sections, more than 1e7 sections in all, a bound that is not positive, a negative sigma, an inductance sigma or bound on an RC segment, a missing `.line` or `.end`, a card after `.end`, and a file without segments. Nothing is defaulted.

At a temperature T, r and r_sigma of each segment scale by 1 + tc1 (T - tnom) + tc2 (T - tnom)^2. A segment without tnom and tc1 is refused at every temperature, so a corner never takes the reference r by default. The engine reads these keys now. Their use in SPEF and decks, and coefficients from the kit's metal data, come with Release 2's corners.

## Written models

`elspread reduce` writes the split model as one `.subckt LINE_reduced near far params: ...`, and `elspread netlist` writes the full ladder as `.subckt LINE_full near far params: ...`. Both take the same parameters, r1 to rk, c1 to ck and, on an RLC line, l1 to lk, numbered from the near end and defaulting to the line's means. Only element values carry parameters, so `alterparam` and `reset` move a corner without a new netlist.

In the reduced model each reduced node is a node with a capacitor {c_i} to ground, and the port nodes are the pins themselves. Each reduced branch is a voltage source forming Q^T v, in series with {r_j}, {l_j} and a zero-volt sense source. The nodes draw Q i through current-controlled sources on those sense sources. Q^T v is summed by voltage-controlled currents into a 1 ohm resistor and buffered by a unit voltage-controlled source, so every element is linear.

Before it projects, the split turns each segment's node and branch blocks within themselves by the singular vectors of their coupling, so Q is diagonal inside every segment. The turns are orthogonal inside a block, so c_i, l_i and r_i times an identity and Z are kept. What remains of Q is one rank-one term at each boundary: the boundary node's voltage seen by the next segment's branches, and their current drawn from it, and the same at the two ports. The writer sums each boundary's voltage and current once into a 1 ohm node and feeds every branch and node from there, so the model has a few elements a state instead of one a pair of coupled states. It refuses to write when the diagonal and the boundary terms differ from Q by more than 1e-12 of its largest entry. Before it writes, `reduce` checks that each segment's reduced unit matrices are an identity on its blocks within 1e-12, and that the reduced Z matches the full Z within 1e-6 at 0.01, 0.1, 0.3 and 1 times the lowest point on the imaginary axis, Z11, Z21 and Z22 each against its own size. A file is written to a temporary name and renamed, so a failed step leaves no file.

## Commands

| command | does |
|---|---|
| `elspread moments LINE... --order R[,R...]` | prints the moment errors of the unsplit basis and of the split model, for each line and order |
| `elspread passivity LINE... --order R[,R...]` | prints semidefiniteness, poles and asymmetry of the split model, for each line and order |
| `elspread reduce LINE --order R -o MODEL.sp` | writes the reduced subcircuit and prints its order, size, time and in-band errors |
| `elspread netlist LINE -o FULL.sp` | writes the full ladder |
| `elspread response LINE --order R[,R...] --freq F[,F...]` | prints Z of the full and the reduced model and \|H\| = \|Z21 / (Z11 + Rs)\| of both at each frequency in Hz |
| `elspread band LINE --order R[,R...] [--from HZ]` | scans \|H\| from HZ (1 kHz by default) in 50 steps a decade at the mean and at the four bound corners, and prints the highest frequency before the first step where any corner misses 1% |
| `elspread playback LINE --order R --dir DIR` | writes reduced.sp, full.sp, playback.sp and playback_tran.sp into DIR from the deck templates |
| `elspread playback-check LINE --order R --dir DIR` | reads the ngspice tables and logs in DIR and prints the playback figures |
| `elspread sample LINE --count N --seed S --dir DIR` | draws the samples, prints the redraws and each parameter's realised mean and sigma, and writes DIR/samples.txt and the `alterparam` list DIR/samples.alter |
| `elspread montecarlo LINE --order R[,R...] --count N --seed S --freq F --dir DIR` | prints the Monte Carlo figures of \|H\| at F, writes one table of full and reduced \|H\| a order, and writes the full ladder and a one-sample deck for ngspice |
| `elspread montecarlo-check LINE --count N --seed S --freq F --dir DIR` | reads ngspice's \|H\| of the first sample from DIR and prints its error against the engine |
| `elspread transient LINE --order R --count N --seed S --rs OHM --cl FARAD --edge SECONDS --dir DIR` | writes the transient pair and its noise-floor deck for N samples |
| `elspread transient-check DIR...` | reads the transient logs of each folder and prints the transient figures |

| option | meaning |
|---|---|
| `--order R[,R...]` | block iterations at each point; required but for `netlist` |
| `--s0 S[,S...]` | expansion points in rad/s instead of the default point |
| `--rs OHM`, `--cl FARAD` | driver resistance and far-end load, for the Elmore constant of the default point and for H |
| `-o FILE`, `--dir DIR` | the file or folder written |
| `--template DECK`, `--tran-template DECK` | the deck templates of `playback`, decks/playback.sp and decks/playback_tran.sp by default |
| `--sample-template DECK` | the one-sample deck of `montecarlo`, decks/monte_carlo_check.sp by default |
| `--count N`, `--seed S` | the sample count and the seed of the sampler |

Every printed line is `name = value`. Lines for one run start with `LINE.orderR.`, and the last lines give the worst over all runs, with the run it came from. A missing file, a garbled input or a failed solve prints the file and line on standard error and exits with 1, with no figure printed as the worst.

| name | meaning |
|---|---|
| `unsplit_rel_err_max` | worst relative moment error of the unsplit basis over its first r block moments |
| `split_rel_err_max` | worst relative moment error of the split model over its first 2r block moments |
| `indefinite_count` | reduced C and G + G^T matrices that are not positive semidefinite, at the mean and, where the line has bounds, at all parameters low and all high |
| `unstable_poles` | finite, non-zero poles with a real part above 1e-9 of the spectral scale |
| `observable_zero_poles_error` | the sum over runs of the absolute difference between the zero poles seen from the ports and one |
| `unobservable_zero_poles` | zero poles that the ports neither drive nor see, summed over runs |
| `asymmetry_max` | largest \|Z12 - Z21\| over the largest entry of Z |
| `reduced_rel_err_max` | worst relative error of ngspice's Z of the written reduced model against the engine's, each of the four entries against its own size |
| `full_rel_err_max` | the same for the written full ladder against the engine's full Z |
| `dc_messages` | singular-matrix, gmin stepping, source stepping and transient-op messages in both ngspice logs |
| `band_1pct_mhz_orderR` | the band edge of `band` in MHz |

## Checks

The moment check computes the block moments of Z at each point directly, by sparse LU on the full system and dense LU on the reduced one, in the normalised variable s/s0. Moment j is s0^j B^T ((G + s0 C)^-1 C)^j (G + s0 C)^-1 B. Z11, Z21 and Z22 are compared entry by entry, each moment against the full model's own value of that entry, so that a far-end entry far smaller than the near-end one is still judged on its own scale. A zero or non-finite moment fails the check.

The passivity check judges the split model at the mean parameters.

| part | rule | tolerance |
|---|---|---|
| semidefiniteness | smallest eigenvalue of C_r and of G_r + G_r^T over their largest magnitude | not below -1e-12 |
| infinite poles | states with no capacitance or inductance are removed; an index-one block (the branches of an RC line) by a Schur complement, a node fed only by inductive branches (the near port of an RLC line) by holding those currents to the null space of its row, counting two infinite poles | exact structure of C_r |
| zero poles | the null space of G_r by SVD rank | singular values up to 1e-10 of the largest |
| zero poles seen from the ports | rank of the ports' rows of that null space | singular values above 1e-8 |
| remaining poles | real part over the spectral scale, the larger of the largest pole and the norm of G_r over the norm of C_r | at most 1e-9 |
| symmetry | Z_r at 0.01, 0.1, 1 and 10 times s0, real and imaginary | relative asymmetry, judged by the row |

## Sampling

The sampler draws standard normal numbers from std::mt19937_64 by its own Box-Muller transform, taking 53 bits of each draw as a uniform number in (0, 1]. std::normal_distribution is not used because standard libraries differ in it. For each sample it draws r, c and, on RLC lines, l of every segment in turn from the near end, as the mean plus the sigma times a normal number. The draws are never cut at the line's bounds, which serve the corners only; a value at or below zero (below zero for l) is drawn again and counted. A segment without a sigma for one of its parameters is refused. The sampler prints the realised mean and sigma of every parameter and fails when either lies more than four standard errors from the line's value, sigma over the square root of n for the mean and sigma over the square root of 2(n - 1) for the sigma. Under a zero sigma every draw must equal the mean.

The Monte Carlo compares |H| of the full and the reduced net sample by sample. Its figures are the worst paired relative difference, the two-sample Kolmogorov-Smirnov distance, in which equal values step both distribution functions together, and the relative differences of the mean and the sigma. scripts/histograms.py draws the two sets on 30 common bins, one PNG a table, with matplotlib.

## Playback

The playback runs one ngspice session a line. decks/playback.sp instantiates the full ladder and the reduced model twice each, fed by a 1 A AC current at the near port of one copy and at the far port of the other, so one AC run gives all four entries of Z for both nets. Every port carries a 1e9 ohm resistor to ground, which gives the open line a DC reference that ngspice can pivot on; the engine adds the same resistors to its Z before comparing. The session sets the mean, then every parameter at its low bound, at its high bound, and odd segments low with even ones high, each by `alterparam` and `reset`, and writes each AC run from 0.01 to 1 times the lowest point in 5 points a decade with `wrdata`. A second session, decks/playback_tran.sp, drives the reduced net alone from 1 V through 50 ohm into an open far end, prints its operating point and measures the far end's first 50% fall. The full ladders are kept out of that session, because their unknowns would be solved again at every time step while they stand still.

`playback-check` reads the tables and the logs strictly. A table row of the wrong width, a word that is not a number, a missing file, an ngspice error, a failed measure or any log line it does not know fails the bench. ngspice under signoff reads signoff's own .spiceinit, which adds a compatibility note to the log; the check knows that line.

## Transient pair

The transient pair is built and measured but not yet gated; the gate's rows wait on signoff/pending. `elspread transient` writes one deck, from decks/transient_pair.sp, in which the full ladder and the reduced model of a line are driven by twin ramps through the same source resistance into the same far-end load, so both nets share one time grid. The control script sets each sample by `alterparam` and `reset`, runs a rising and a falling edge, and stops each run with `stop when` once both far ends are past 85% of the swing (15% on a fall). It saves only the sources, the far ends and the two nodes the stop watches. Each run measures, for each net, the 50% delay from the source's 50% point, the 20% to 80% slew, and the crossings at 19, 21, 49, 51, 79 and 81%. The slope at each of the 20%, 50% and 80% crossings, over the mean 20% to 80% slope, must be at least 0.2, or the sample fails as a crossing on a flat part.

| setting | value |
|---|---|
| reltol | 1e-6 |
| maximum step | 1/400 of the input edge |
| ramp start | one edge after zero |
| expansion points | one a decade from the default lowest point up to 2 pi over the edge, unless `--s0` is given |
| run limit | two edges plus 20 times the longer of the Elmore constant and the flight time, if the stop does not come first |

A second deck, floor.sp, runs the first sample again at the normal step and at a quarter of it. The noise floor is the change of the full-minus-reduced delay between the two, and it is taken only when the quarter step at least doubles the accepted time points; otherwise the check fails. `elspread transient-check DIR...` reads both logs strictly and prints, per line and edge, the worst error ratio |reduced - full| / max(5% of full, 2 ps) of the delay and the slew, the difference of the delay sigmas in ps, the noise floor and the smallest slope share. `make transient-tune` runs the measured error test on three tuning samples of the paper's bus that no gate uses.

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

benches/moments and benches/passivity run every case of tests/cases at orders 4 and 8, then the paper's bus at orders 10 and 20. benches/playback plays back rc_route, rlc_far_spread and board_rlc at order 8 and the paper's bus at order 10. benches/paper_bus runs `band` on the paper's bus at orders 10 and 20 with an ideal source (Rs = 0), as the paper drives it. benches/monte_carlo draws 200 samples on paper_wire at order 20, the paper's bus at orders 10 and 20, and rlc_far_spread at order 8, with the seeds 1101, 1102 and 1103 that no other bench uses, runs ngspice's AC of the written full ladder at the first sample of each line, and draws the histograms. Each call prints its own worst, and signoff judges every value printed under a row's name.

The monte_carlo_ngspice row is the project's own, in signoff/elspread.toml. It is the second simulation of the Monte Carlo's full-net figure, held to the playback's same-model tolerance of 1e-6.

The dc_matrix row is the project's own, in signoff/elspread.toml. When the dead directions were planted back into the model at commit f448081, benches/playback gave no ngspice message, so playback_dc alone would not see the fault; the row holds the engine's count of unseen zero poles at zero instead.

| case | line |
|---|---|
| paper_bus | the single bus of the SPMOR paper, Sect. 5 Example 1, with the means and sigmas of Sect. 3.2: 10 segments of 100 sections, r = 0.027 ohm, c = 1 pF, l = 1 nH, bound 15% |
| rc_route | an on-chip RC route of 4 segments with unequal means |
| rlc_far_spread | an RLC line of 5 segments with unequal means whose far segment has the largest sigma |
| board_rlc | a low-loss board trace of 5 segments of 20 sections, about 0.5 ohm, 10 pF and 30 nH in all |
| one_segment | one segment of 100 sections at the paper's means |
| one_section | 4 segments of one section each |
| paper_wire | the whole wire of the paper's Fig. 7 as one segment of 1000 sections at the paper's means and sigmas |

## Faults

| fault | patch | caught by |
|---|---|---|
| basis_truncated | the Krylov basis stops after two block iterations while labelled with the order asked for | moments_unsplit |
| parameter_map_shifted | the reduced assembly gives segment i the parameters of segment i + 1 | moments_split, through the unequal means of rlc_far_spread and the other unequal lines |
| dead_directions_kept | the split keeps the node directions that no reduced branch sees | dc_matrix |
| parameter_map_shifted_monte_carlo | the same shifted map as parameter_map_shifted | monte_carlo_sigma, because on rlc_far_spread at 1 MHz the shift hides inside the paired row |

A copied build tree's CMake cache names the original source folder, so tests/faults/rebuild configures the patched copy in build/fault and copies its command over build/elspread.
