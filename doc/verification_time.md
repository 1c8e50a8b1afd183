# erdel-sense: verification time

CI must end inside 30 minutes on this machine's 8 cores (240 run-minutes), with
nothing judged less. Before the changes below, the CI run of record (commit b8afd3b)
took 48 minutes, most of it in the trim bench: 30 mismatch samples of about 7 to 8
minutes each.

## The trim bench, profiled

One sample (tt, seed 1, sample 10001; `signoff sim signoff/erdel_sense.toml trim`
on the tree of commit 3a5548e, two samples sharing the machine with other runs), from
the times of the run's own files:

| step (benches/trim.tcl before the change) | minutes |
|---|---|
| 27 C transfer, 32 operating points, each from a cold start with gmin stepping | 1.5 |
| -40 C transfer, 32 cold operating points | 2.7 |
| 125 C transfer, 32 cold operating points | 1.2 |
| the search at 27 C, 7 us of transient with the engine in d_cosim | 2.0 |

The search deck alone, run by hand with `rusage all` on one core (same sample): 136 s,
9942 time points of which 1584 rejected, 83 s in loading the devices and 41 s in
factoring the matrix. Its maximum step of 2 ns set a floor of 3500 points over 7 us
(155 points in every quiet 0.25 us); the rest were near the five comparator
decisions (300 to 900 points in each 0.25 us that holds a CK edge, where the latch
regenerates and the trim code steps). Maximum steps of 10, 20 and 50 ns gave 6172,
6038 and 6031 accepted points and 87 to 88 s, with the same figures to the printed
digit (off_untrim_mv 0.38366, off_trim_mv -0.47496, code 17, kick_mv 0.08005 to
0.08006); with no maximum step ngspice takes the print step (0.5 ns) as its bound,
18528 points and 175 s. Starting the search 0.5 us earlier and releasing TRIM_EN
0.27 us after DONE (4.5 us, not 6.0 us) cut 1.5 us of quiet time: 5748 points, 89 to
93 s on a loaded machine. The decisions themselves were left as they are: they are
what the deck measures. Last, 1 TOhm from every node to ground (`.options
rshunt=1e12`, now in benches/fixture.spice for every deck, as in the loop bench
before): the matrix factorisation fell from 40 to 9.5 s and the deck took 72 s, the
offsets moving by 0.00005 mV.

Changes (commit 28e5d90 and the commit after it: benches/trim.tcl, trim_sweep.sp,
trim_points.sp, code_sweep.spice, trim_sar.sp, trim_sequence.spice, fixture.spice):
- 27 C transfer: one DC sweep of a bench-side code source (benches/code_sweep.spice:
  V(code) = 0..31 decoded to the five code pins through 1 kOhm), each code starting
  from the last.
- -40 and 125 C: operating points at codes 0, 31 and the trimmed code only (the drift
  and the trimmed offsets need no more), after the search.
- the search: maximum step 10 ns, RST_N at 0.2 us, TRIM_EN from 1.0 to 4.5 us, the
  averages over 0.5-0.95 us (code 16) and 5.0-5.5 us (the fused code).
- rshunt 1 TOhm in every deck.

## Before and after, on the same netlists

Both runs on the netlists of commit 3a5548e (a clean worktree, `make`), 5 samples,
`signoff sim signoff/erdel_sense.toml trim --corner tt --samples 5 --seed 1 -j 5`:
before with the bench of commit 3a5548e (9.6 min wall, 40.7 CPU-minutes), after with
the changed bench files and fixture copied in (1.6 min wall, 7.1 CPU-minutes). A cell
shows one figure where both runs printed the same, else before / after.

| sample | code | untrimmed (mV) | trimmed 27 C | -40 C | 125 C | step min | step max | kick (mV) |
|---|---|---|---|---|---|---|---|---|
| 10001 | 17 | 0.3837 / 0.3836 | 0.5232 / 0.5233 | 0.3051 / 0.3052 | 0.7708 | 0.8309 | 0.8693 | 0.0806 |
| 10002 | 17 | 0.8924 / 0.8923 | 0.1122 / 0.1121 | 0.2536 | 0.1645 / 0.1646 | 0.8180 | 0.8321 | 0.0807 |
| 10003 | 17 | 0.4964 / 0.4963 | 0.3925 | 0.2307 / 0.2308 | 0.5789 / 0.5790 | 0.8343 | 0.8453 | 0.0810 |
| 10004 | 17 | 0.9238 | 0.1421 | 0.2904 | 0.1501 / 0.1502 | 0.7901 | 0.8340 / 0.8337 | 0.0813 / 0.0812 |
| 10005 | 17 | 0.5820 / 0.5819 | 0.2988 | 0.1161 / 0.1162 | 0.5151 | 0.8318 / 0.8320 | 0.8421 | 0.0812 |

Codes equal; every offset within 0.0001 mV (0.01 mV asked); the transfer's steps
moved by at most 0.0003 mV (a DC sweep against cold points), the span by 0.001 mV,
the drift by 0.0001, the kick by 0.0001 mV, the LSB and noise not at all. An
intermediate run without the rshunt (2.8 min wall, 12.3 CPU-minutes) gave the
offsets to the printed digit. All five samples trimmed to code 17, so the figures at
the trimmed code are the same points before and after.

## The settle deck at sf, 3.0 V, -40 C

11 minutes against about 2 at the other corners: doc/failures.md item 40 (a pivot
search at every factorisation; `.options rshunt=1e12`, 24 s a code, same figures).

## The settle deck and the model's block deck

A CI run on commit a4235e6 took 30.7 minutes (27.0 on commit 82797bd, the same
benches: the machine's speed varies by some 13%), 8.6 of them in the planted faults,
where signoff reran the model bench two corners at a time. Two thirds of the model
bench is its transistor settle (benches/settle.sp), whose decks waited 2 us at 20 mV
before each step from an operating point already at 20 mV. The step now comes at
0.5 us and the fall at 1.5 us (2.5 us a code, not 4), and the slew step of
model/blocks.sp at 0.3 us (not 1 us). The figures, on the netlists of commit a4235e6
(`signoff sim`, one corner each): settle at tt 48.175 / 51.209 / 54.119 ns at codes
0 / 16 / 31 (48.176 / 51.209 / 54.119 before), at ff_hot 33.535 / 38.182 / 43.529 ns
and overshoot 0.914% (the same before); the model bench at ss_hot SR 36.801 V/us
(36.8008), settle 71.8 ns model and 71.534 ns transistors, agreement 0.86% (the same
before).

## Every leaf drawn

Three CI runs on this machine's 8 cores, each `.ci/run` on a clean clone with an empty
HOME, each `92 passed, 0 failed`:

| commit | what changed before it | ci: wall time | erdel_sense spec / faults (min) |
|---|---|---|---|
| 0837e72 | cmp_strongarm, ls_up and ls_dn drawn; benches cmp and sar in csa_leaves; the rails run in the model bench; the OUT-load fault on the model bench | 39 min 21 s | 21.6 / 12.0 |
| fe42928 | the model's blocks deck runs the rails transient in place of the 1 V slew step (no longer used by the model), the rails deck without dead time; the OUT-load fault on the settle bench; cmp a decision every 100 ns | 31 min 52 s | 21.9 / 4.8 |
| 2df269c | the OUT-load fault on the loop bench, the shortest whose row catches it; benches listed longest first | 31 min 4 s | 23.0 / 2.4 |

The last two runs' figures are equal (their values.csv files compared line by line;
the first run's were not compared, and its comparator wiring was redrawn after it). The shortened decks gave
the same figures before and after at the corners run one at a time (`signoff sim` on
the working tree before commit fe42928, every leaf extracted; the model bench at tt,
ss_hot and ff_hot: recovery 64.45 / 67.04, 84.75 / 84.45, 55.85 / 51.33 ns model /
transistors; the cmp bench at tt, ss_cold and ff_hot: -0.38, -0.42, -0.34 mV).
2df269c's benches ran about 12% slower than fe42928's (the trim bench 72.7 against
61.6 run-minutes), which is the machine, as in the section above. The run files show
that signoff starts the benches in the order their rows first name them (settle,
gain, trim, loop, supply, top, model, logic, flow, slew, pwrup, char), whatever order
the configuration lists them in; a list schedule of fe42928's measured run times on
eight slots gives 21.6 minutes for that order (the run took 21.9) against 20.2 for a
perfect packing, so the order costs little. The 30 minutes aimed at are missed by a minute; the project's
bound is 60.

## The high-side variant added

The CI run of record on commit 4f4915a (`.ci/run` on a clean clone with an empty
HOME, four configurations, erdel_sense_hs.toml added): `95 passed, 0 failed`, **43 min
24 s** (`ci: wall time`; the four signoff runs 42.3 min: csa_core 0.2, csa_leaves
5.8, erdel_sense 26.2, erdel_sense_hs 10.0). Run-minutes by bench in the README
(`tclsh scripts/runtime.tcl` on the run's four folders): 293 in all, 72 of them the
variant's (its trim bench 32.8 for 30 samples, pwrup 13.0, model 8.8, top 8.4), against
206 in the run before (commit 2df269c, 31 min 4 s). The variant's benches are the
ground side's decks with its own three leaves as schematics, which simulate in about
half the time of the extractions (trim 1.3 against 2.6 minutes a sample); its flow
and logic benches do not run, as no row of its limits names them. Six scratch runs of
the model bench shared the machine during the csa_leaves run and the first minutes of
erdel_sense's (csa_leaves 5.8 minutes of wall time against 4.2 before, its cmp bench
15.5 run-minutes against 10.0). Before the variant's benches were settled, one whole
`signoff run signoff/erdel_sense_hs.toml` on the working tree took 9.9 minutes of
spec check alone (594 s), with the same figures as the CI run's. A second `.ci/run`, on a clean clone of commit 16fbeb9 (docs,
pending's reasons and one row's description changed), with nothing else on the
machine: `95 passed, 0 failed`, 42 min 22 s (csa_leaves 4.5, erdel_sense 26.7,
erdel_sense_hs 9.8 minutes), the values.csv of erdel_sense and erdel_sense_hs equal
line by line to the first run's.
