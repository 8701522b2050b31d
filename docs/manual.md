# Elspread reference manual

## Design

A line is a chain of sections from its near port to its far port. Each section is a series resistor and inductor from its near node to its far node, with a capacitor from its far node to ground. The near port node has no capacitor. Sections are grouped into segments, numbered from the near end, and the sections of a segment are equal.

The full model is the MNA pair in affine form, with the state x = [v; i] of node voltages and branch currents.

    C(p) = [ Cn(c)   0    ]      G(p) = [  0     E    ]
           [  0     Lb(l) ]             [ -E^T   Rb(r) ]

Cn, Lb and Rb are sums over segments of the segment's parameter times a constant unit matrix, and E is the node-branch incidence. The ports are current injections at the two port nodes, and the model is the impedance Z(s) = B^T (G + sC)^-1 B. An RC line has Lb = 0.

The Krylov basis is built once at the mean parameters by block Arnoldi on A = (G + s0 C)^-1 C with the start block (G + s0 C)^-1 B, one sparse LU for each real point s0. Each new vector is orthogonalised by modified Gram-Schmidt with a second pass and deflated when its norm falls below 1e-10 of its norm before. Order r means r block iterations at each point, so a point gives at most 2r columns. The order printed is the number of columns kept.

The split takes the basis apart into the node rows of each segment, the branch rows of each segment, and the two port nodes, which stay 1x1 unit blocks. Each block is re-orthonormalised by Gram-Schmidt with column pivoting, a second pass and the same deflation rule, under the plain inner product. The reduced model is the congruence C_r(p) = V^T C(p) V and G_r(p) = V^T G(p) V, kept as one reduced unit matrix for each segment parameter, so it can be evaluated at any parameters without reducing again. Segment i's reduced capacitance, inductance and resistance are c_i, l_i and r_i times an identity on its own blocks.

## Expansion points

The default point is s0 = 1/max(tau, T). tau is the Elmore constant of the mean line with the driver resistance and far-end load given by `--rs` and `--cl` (both zero by default), and T is the flight time, the sum over segments of sections times sqrt(l c). A point given with `--s0` is refused when s0 T exceeds 10, because a point far above 1/T sees only the sections near each port and the model carries no transmission. A point at or below zero is refused, because an open line has no DC path to ground.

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

## Commands

| command | prints |
|---|---|
| `elspread moments LINE... --order R[,R...]` | the moment errors of the unsplit basis and of the split model, for each line and order |
| `elspread passivity LINE... --order R[,R...]` | semidefiniteness, poles and asymmetry of the split model, for each line and order |

| option | meaning |
|---|---|
| `--order R[,R...]` | block iterations at each point; required |
| `--s0 S[,S...]` | expansion points in rad/s instead of the default point |
| `--rs OHM`, `--cl FARAD` | driver resistance and far-end load for the Elmore constant of the default point |

Every printed line is `name = value`. Lines for one run start with `LINE.orderR.`, and the last lines give the worst over all runs, with the run it came from. A missing file, a garbled input or a failed solve prints the file and line on standard error and exits with 1, with no figure printed as the worst.

| name | meaning |
|---|---|
| `unsplit_rel_err_max` | worst relative moment error of the unsplit basis over its first r block moments |
| `split_rel_err_max` | worst relative moment error of the split model over its first 2r block moments |
| `indefinite_count` | reduced C and G + G^T matrices that are not positive semidefinite, at the mean and, where the line has bounds, at all parameters low and all high |
| `unstable_poles` | finite, non-zero poles with a real part above 1e-9 of the spectral scale |
| `observable_zero_poles_error` | the sum over runs of the absolute difference between the zero poles seen from the ports and one |
| `asymmetry_max` | largest \|Z12 - Z21\| over the largest entry of Z |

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

## Benches and rows

| row | figure | bound |
|---|---|---|
| moments_unsplit | moments.unsplit_rel_err_max | at most 1e-8 |
| moments_split | moments.split_rel_err_max | at most 1e-8 |
| passivity_semidefinite | passivity.indefinite_count | at most 0 |
| passivity_poles | passivity.unstable_poles | at most 0 |
| passivity_zero_poles | passivity.observable_zero_poles_error | at most 0 |
| passivity_symmetry | passivity.asymmetry_max | at most 1e-12 |

benches/moments and benches/passivity run every case of tests/cases at orders 4 and 8, then the paper's bus at orders 10 and 20. Each call prints its own worst, and signoff judges every value printed under a row's name.

| case | line |
|---|---|
| paper_bus | the single bus of the SPMOR paper, Sect. 5 Example 1, with the means and sigmas of Sect. 3.2: 10 segments of 100 sections, r = 0.027 ohm, c = 1 pF, l = 1 nH, bound 15% |
| rc_route | an on-chip RC route of 4 segments with unequal means |
| rlc_far_spread | an RLC line of 5 segments with unequal means whose far segment has the largest sigma |
| board_rlc | a low-loss board trace of 5 segments of 20 sections, about 0.5 ohm, 10 pF and 30 nH in all |
| one_segment | one segment of 100 sections at the paper's means |
| one_section | 4 segments of one section each |

## Faults

| fault | patch | caught by |
|---|---|---|
| basis_truncated | the Krylov basis stops after two block iterations while labelled with the order asked for | moments_unsplit |
| parameter_map_shifted | the reduced assembly gives segment i the parameters of segment i + 1 | moments_split, through the unequal means of rlc_far_spread and the other unequal lines |

A copied build tree's CMake cache names the original source folder, so tests/faults/rebuild configures the patched copy in build/fault and copies its command over build/elspread.
