# Offset budget by contributor (generated)

Written by `make offset-split` on commit 6747a8a (scripts/offset_split.tcl, benches/offset_split.sp): the
schematic of every leaf at tt, 27 C, seeds 1 to 100, with the kit's mismatch on one
group of devices at a time (mm_ok = 0 on every other device; a group's draws are not
those of the same seed in the full run). Offset: (OUT - 0.4 V)/5 at the sense input,
code 16, inputs shorted at 0 V, from an operating point. Comparator: the threshold of
a copy of cmp_strongarm in reset, where its second preamp balances (DC sweep of its
OUT-side input against VREF); the latch's own offset, divided by the preamps' gain,
is not in it. Mean and standard deviation over the 100 draws.

| group | amplifier offset, mean (mV) | sigma (mV) | comparator threshold at OUT, mean (mV) | sigma (mV) | comparator sigma at the sense input (mV) |
|---|---|---|---|---|---|
| every device | +0.617 | 0.836 | -2.629 | 0.356 | 0.071 |
| input pair (csa_core XMPA, XMPB) | +0.631 | 0.647 | -2.588 | 0.000 | 0.000 |
| mirror load (csa_core XMNA, XMNB) | +0.601 | 0.186 | -2.588 | 0.000 | 0.000 |
| degeneration, trim segments and switches (csa_core trim legs) | +0.620 | 0.040 | -2.588 | 0.000 | 0.000 |
| gain network (gain_net) | +0.622 | 0.199 | -2.588 | 0.001 | 0.000 |
| tail, bias and second stage (XMT, bias_dist, stage2) | +0.628 | 0.023 | -2.590 | 0.041 | 0.008 |
| comparator (cmp_strongarm) | +0.624 | 0.000 | -2.678 | 0.356 | 0.071 |

Root sum square of the groups' amplifier sigmas: 0.704 mV (every device at once: the first row).
