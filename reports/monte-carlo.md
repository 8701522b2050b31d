# Monte Carlo of |H| at 1 MHz

This report compares |H| of the full net and of the SPMOR model reduced once at the mean, over untruncated Gaussian samples. Its figures come from `signoff run signoff/elspread.toml` at commit fb00cf3, bench monte_carlo, which runs `benches/monte_carlo`.

## Set-up

Each line draws 200 samples of every segment's r, c and l from its own fixed seed, with sigmas of 30% of the means: r 0.027 ohm and 0.0081 ohm, c 1 pF and 0.3 pF, l 1 nH and 0.3 nH, from Sect. 3.2 of the SPMOR paper. The draws are never cut at the lines' 15% bounds; a draw at or below zero (below zero for l) is drawn again and counted. H = Z21 / Z11 is the transfer from an ideal source at the near end to the open far end, at 1 MHz. The full net is solved by sparse complex LU at each sample, and the reduced model is evaluated at each sample from its affine matrices without reducing again.

| line | segments | parameters | orders | seed |
|---|---|---|---|---|
| paper_wire, the whole wire of Fig. 7 as one segment of 1000 sections | 1 | 3 | 20 | 1101 |
| paper_bus, the bus of Example 1 | 10 | 30 | 10 and 20 | 1102 |
| rlc_far_spread, unequal means, far segment spreading most | 5 | 15 | 8 | 1103 |

## Figures

| figure | paper_wire, 20 | paper_bus, 10 | paper_bus, 20 | rlc_far_spread, 8 |
|---|---|---|---|---|
| samples | 200 | 200 | 200 | 200 |
| redraws | 0 | 0 | 0 | 5 |
| worst realised mean or sigma, in standard errors | 1.98 | 2.73 | 2.73 | 2.07 |
| worst paired relative difference of \|H\| | 4.4e-15 | 6.1e-15 | 7.0e-15 | 3.6e-15 |
| Kolmogorov-Smirnov distance | 0.005 | 0.005 | 0.005 | 0.005 |
| relative difference of the mean of \|H\| | 0 | 4.4e-16 | 1.3e-15 | 0 |
| relative difference of the sigma of \|H\| | 1.0e-14 | 9.5e-14 | 3.5e-14 | 3.0e-12 |
| ngspice's \|H\| of the full ladder at the first sample against the engine's | 4.3e-12 | 1.1e-12 | 1.1e-12 | 4.1e-14 |

The Kolmogorov-Smirnov distance of 0.005 is one step of 1/200: the two sets agree to about 1e-14 in each pair, so one pair of nearly equal samples changes places when both sets are sorted.

The histograms of every line and order are drawn by scripts/histograms.py into build/histograms on each run. reports/monte-carlo-paper-bus-order20.png is the paper's bus at order 20, copied from that signoff run's histograms/h_paper_bus_order20.png.

## The segment basis

The segment models of the paper's bus and of rlc_far_spread, built for a 1 ns edge, were run on the same 200 samples of each line's seed by the same bench. Their figures come from `signoff run signoff/elspread.toml` at commit f61ea4b, bench monte_carlo.

| figure | paper_bus, segments | rlc_far_spread, segments |
|---|---|---|
| states of the model | 581 | 105 |
| worst paired relative difference of \|H\| | 8.7e-15 | 3.8e-15 |
| Kolmogorov-Smirnov distance | 0.005 | 0.005 |
| relative difference of the mean of \|H\| | 4.8e-15 | 2.2e-15 |
| relative difference of the sigma of \|H\| | 1.2e-13 | 5.8e-12 |

At 1 MHz both lines lie far below the band of a 1 ns edge, where the segment basis keeps every segment's static response and its first two moments exactly, so the segment models meet the rows as closely as the SPMOR models do.

## Against the paper

Fig. 7 of the paper compares the probability densities of |H| at 1 MHz of the original wire, taken as one segment with three parameters, and of its model reduced to order 20, and calls them similar. The figure is not in the reference copy, so only that statement can be compared. The engine's order-20 model of the same wire reproduces every sample's |H| to 4.4e-15, and so the two densities are the same to plotting accuracy.

At 1 MHz the bus is electrically short (its flight time is 31.6 ns), so |H| lies near 1 with a sigma of 0.27% on paper_bus and 0.84% on paper_wire; the spread of the densities comes from the segment parameters through the low-frequency response. The reduced sweep was not faster than the full one on these ladders: the sparse LU of a tridiagonal full net at one frequency costs about as much as the dense LU of a reduced model of 181 to 237 states.

## The shifted parameter map

With the segment-to-parameter map shifted by one in the reduced assembly (tests/faults/parameter_map_shifted.patch), the montecarlo command on a copy of commit fb00cf3 with the patch applied, at the bench's seeds, gave these figures.

| line | paired | Kolmogorov-Smirnov | sigma |
|---|---|---|---|
| rlc_far_spread, order 8 | 3.4e-5 | 0.08 | 6.4% |
| paper_bus, order 10 | 3.7e-3 | 0.055 | 4.5% |

On rlc_far_spread the paired row is nearly blind to the shift at 1 MHz, while the sigma row sees it at 64 times its bound, so the fault's Monte Carlo entry names the sigma row.
