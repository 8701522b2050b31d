# The SPMOR paper's single bus

This report reproduces Example 1 of Sect. 5 of the SPMOR paper with the project's engine. Its figures come from `signoff run signoff/elspread.toml` at commit f448081, benches paper_bus and playback, on this project's 8-core machine.

## The line

The paper's Table 1, which gives the electrical parameters of Example 1, is not in the reference copy. The case tests/cases/paper_bus.line therefore takes the means and sigmas that Sect. 3.2 gives for the single bus (r = 0.027 ohm, c = 1 pF and l = 1 nH per section, sigmas 0.0081 ohm, 0.3 pF and 0.3 nH) and the ±15% bound and the division into 10 segments of 100 sections that Example 1 states. The full MNA model has 1001 nodes and 1000 branches, 2001 states, one more than the paper's 2000 because the near port node is kept as a state.

The paper drives the near end from a voltage source and takes the far-end voltage across the last capacitor. The bench does the same, with H = Z21 / Z11 (Rs = 0 and an open far end). It evaluates the model reduced once at the mean at five parameter sets: the mean, every parameter 15% low, every parameter 15% high, odd segments low with even ones high, and the reverse. The band is the highest frequency of a scan from 1 kHz in 50 steps a decade before the first step at which |H| of any of the five sets misses the full net by more than 1%.

## Figures

| figure | order 10 | order 20 |
|---|---|---|
| expansion point s0 (1/T, T = 31.6 ns) | 3.16e7 rad/s | 3.16e7 rad/s |
| basis columns kept | 20 | 40 |
| states of the split model | 181 | 237 |
| band within 1% at all five sets | 436.5 MHz | 631.0 MHz |
| bound of the specification | at least 10 MHz | at least 20 MHz |
| worst \|H\| error below the band edge | 0.81% | 0.88% |
| reduction time | 0.047 s | 0.073 s |
| one full sparse solve at one frequency | 3.7 ms | 3.8 ms |

The written order-10 subcircuit of the same bus, played back in ngspice at the mean and three spread corners from 50 kHz to 5 MHz, matched the engine's reduced Z within 3.6e-11, and the written full ladder matched the engine's full Z within 1.2e-8 (bench playback, same run). Its operating point and falling-edge transient gave no singular-matrix or stepping message.

## Against the paper

The paper shows in Fig. 6 that the order-10 SPMOR model overlaps the original transfer function; the figure is not in the reference copy, so its frequency range and error cannot be compared here. The engine's order-10 model stays within 1% of the full net up to 436.5 MHz at the mean and at the four corners, far beyond the specification's 10 MHz.

Table 2 of the paper compares the order and the CPU time of classic structure-preserving reduction with SPMOR. Its body is not in the reference copy either, so no number can be set beside ours. The paper's claim that the cost of SPMOR is close to that of single-parameter reduction fits what was measured: the reduction, which is one sparse LU, the block Arnoldi and the split, took 0.047 s at order 10 and 0.073 s at order 20, about as long as 13 to 20 full sparse solves at a single frequency. No single-parameter reduction was timed for a direct comparison.

The order here counts block iterations, as the architecture defines it. The split model has 181 states at order 10, because each of the 22 blocks keeps its own columns; the paper does not say how many states its order-10 model has.
