# Mismatch record of the trim (generated)

Generated file, do not edit: written by `tclsh scripts/montecarlo.tcl build/montecarlo doc/montecarlo.md doc/montecarlo_hist.png`, run by make, on 2026-12-26 from the run folder `build/montecarlo` (commit 1f9d35c).
The run went from 2026-12-26 02:56 to 2026-12-26 03:40 UTC: wall time 44.0 min.
Each sample is one run of the trim bench (benches/trim.tcl) on one mismatch draw, read from its command.log. Sets: tt, 100 samples (1010001 to 1010100); mc_ss, 30 samples (1020001 to 1020030); mc_ff, 30 samples (1030001 to 1030030). Netlists, in signoff's words: Schematic of cmp_strongarm, ls_up, ls_dn (every set).

## Offsets at the sense input (mV, signed)

| set | offset | n run | n with an offset | mean | sigma | worst |
|---|---|---|---|---|---|---|
| tt | before trim, code 16, 27 C | 100 | 100 | +0.735 | 0.527 | +2.160 |
| tt | trimmed, 27 C | 100 | 100 | -0.070 | 0.256 | -0.613 |
| tt | trimmed, -40 C | 100 | 100 | +0.130 | 0.237 | +0.736 |
| tt | trimmed, 125 C | 100 | 100 | -0.295 | 0.304 | -1.015 |
| mc_ss | before trim, code 16, 27 C | 30 | 30 | +0.727 | 0.579 | +1.972 |
| mc_ss | trimmed, 27 C | 30 | 30 | -0.227 | 0.292 | -0.647 |
| mc_ss | trimmed, -40 C | 30 | 30 | -0.016 | 0.286 | +0.558 |
| mc_ss | trimmed, 125 C | 30 | 30 | -0.452 | 0.340 | -1.058 |
| mc_ff | before trim, code 16, 27 C | 30 | 30 | +0.554 | 0.458 | +1.875 |
| mc_ff | trimmed, 27 C | 30 | 30 | -0.054 | 0.283 | -0.681 |
| mc_ff | trimmed, -40 C | 30 | 30 | +0.126 | 0.265 | +0.518 |
| mc_ff | trimmed, 125 C | 30 | 30 | -0.251 | 0.320 | -0.893 |

## Trimmed offsets against their limits

| set | offset | limit (mV) | n run | beyond, observed | 95% upper bound on the fraction beyond (Clopper-Pearson) | normal fit: mean, sigma (mV) | fraction beyond from the fit, two-sided |
|---|---|---|---|---|---|---|---|
| tt | trimmed, 27 C | 1.0 | 100 | 0 of 100 | 2.95% (1 - 0.05^(1/100)) | not fitted (quantisation) | - |
| tt | trimmed, -40 C | 1.5 | 100 | 0 of 100 | 2.95% (1 - 0.05^(1/100)) | +0.130, 0.237 | < 0.01 ppm (fit) |
| tt | trimmed, 125 C | 1.5 | 100 | 0 of 100 | 2.95% (1 - 0.05^(1/100)) | -0.295, 0.304 | 37 ppm (fit) |
| mc_ss | trimmed, 27 C | 1.0 | 30 | 0 of 30 | 9.50% (1 - 0.05^(1/30)) | not fitted (quantisation) | - |
| mc_ss | trimmed, -40 C | 1.5 | 30 | 0 of 30 | 9.50% (1 - 0.05^(1/30)) | -0.016, 0.286 | 0.17 ppm (fit) |
| mc_ss | trimmed, 125 C | 1.5 | 30 | 0 of 30 | 9.50% (1 - 0.05^(1/30)) | -0.452, 0.340 | 1000 ppm (fit) |
| mc_ff | trimmed, 27 C | 1.0 | 30 | 0 of 30 | 9.50% (1 - 0.05^(1/30)) | not fitted (quantisation) | - |
| mc_ff | trimmed, -40 C | 1.5 | 30 | 0 of 30 | 9.50% (1 - 0.05^(1/30)) | +0.126, 0.265 | 0.11 ppm (fit) |
| mc_ff | trimmed, 125 C | 1.5 | 30 | 0 of 30 | 9.50% (1 - 0.05^(1/30)) | -0.251, 0.320 | 47 ppm (fit) |

Samples with no trimmed offset, counted beyond every limit: none.
Samples beyond a limit with an offset: none.

## Trim codes and kick

| code | tt | mc_ss | mc_ff |
|---|---|---|---|
| 15 | 1 | 0 | 0 |
| 16 | 20 | 5 | 10 |
| 17 | 63 | 17 | 19 |
| 18 | 15 | 7 | 1 |
| 19 | 1 | 1 | 0 |

Largest kick at the decision (kick_mv, at the sense input): tt 0.081 mV (100 samples); mc_ss 0.064 mV (30 samples); mc_ff 0.102 mV (30 samples).

## Histogram

![signed trimmed offsets](montecarlo_hist.png)

Counts in bins of 0.1 mV, stacked by set, in `build/montecarlo/hist`; the dashed lines are the limits.

## Method

The offsets are at the sense input. The trimmed ones are the simulated offset with the decision-noise estimate added to its magnitude, with the sign of the simulated offset. A sample with no trimmed offset (bench failed, printed none, or its log is missing or cut) is left out of the means and fits and counted beyond every limit. The bound is the one-sided 95% Clopper-Pearson upper bound on the fraction of parts beyond the limit: the largest fraction at which as few as the observed count in n has a 5% chance; for 0 of n it is 1 - 0.05^(1/n), about 3/n, computed here. It assumes only independent draws from the kit's mismatch model at that corner. At -40 and 125 C the offset is the 27 C residual plus its drift with mismatch, fitted as a normal distribution with the set's mean and sigma (n - 1); the fraction beyond is P(x > L) + P(x < -L) of that fit, an extrapolation into tails the samples do not reach (sigma from n samples is itself uncertain by about 1/sqrt(2(n - 1))).

The 27 C residual is not fitted: it is the quantisation of the search, nearly uniform over about one trim step (0.8 mV) plus a small noise term, with no normal tails; only its observed counts are given, and its shape is in the histogram.
