erdel-sense: design-review table
================================

Each finding of the design reviews, the test or run that covers it, and its state
now: the plan's review (R1-R8), the second review's cases (S1-S3), the review of the
first circuit (D1-D7), the review of the changed plan (E1-E5), the review of the
plan for the drawn leaves, verification time and the high-side variant (F1-F5), and
what the work that drew the trim path's leaves found (L1-L3), and what the
high-side variant's first circuit found (H1-H2). Unless a row says
otherwise, every figure in the state column comes from the CI run of record named in
the README (`.ci/run` on a clean clone, which runs `signoff run` whole on
signoff/csa_core.toml, signoff/csa_leaves.toml, signoff/erdel_sense.toml and
signoff/erdel_sense_hs.toml), with all seven leaves **extracted** from their drawn
layouts (the high-side variant's rows, F1, F2 and H1-H2: its own three leaves as
their schematics, the four it shares extracted), the routes between blocks
estimated in the levels above, at the six corners of signoff/erdel_sense.toml (tt,
ss_hot, ss_cold, ff_cold, ff_hot, and the crossing ff_wcs_cold; csa_leaves.toml has
the first five); mismatch rows over 30 fixed seeds at tt. Figures that come from
bench output rather than a row (overshoot, crossover) are from the same run's logs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - id
     - finding, in short
     - covered by
     - state
   * - R1
     - The comparator's switched input pair kicks charge onto OUT (5 pF, slow to
       recover) but not onto VREF (50 Ohm): mV-sized error at the decision
     - cmp_strongarm holds its large pair in a continuously biased, cascoded preamp
       ahead of the StrongARM latch, and runs its switching parts from a filtered
       supply (avdd_sw); the trim and top benches print kick_mv (change of OUT - VREF
       during the decision of bit 0); rows kick_top, kick_trim
     - met: kick_top 0.175 mV worst (ff_wcs_cold); kick_trim 0.140 mV worst over 30
       samples; limit 0.25 mV (0.116 and 0.081 mV on commit a63ba87, with the comparator
       and the shifters as schematics; 0.103 mV worst with every leaf as its schematic,
       `make schematic` on the same code: the rise comes with the drawn trim path, not
       traced further). Once missed on the
       extracted core (0.271 mV at ff_cold, AVDD bounce; doc/failures.md item 29)
   * - R2
     - Phase margin does not close at ff_cold with the plan's minima
     - loop bench: Tian double injection broken at OUT, worst of codes 0/16/31 with
       the comparator in reset and latched, every corner; Rz above (1 + C_L/Cc)/gm2;
       Cf across each 5R
     - met: phase_margin 70.9 deg (ff_hot) worst; limit 55 deg
   * - R3
     - Offsets must be referred to the sense input, and the LSB set there (0.8 mV = 4.0
       mV at OUT = 0.667 mV at the op-amp inputs)
     - trim bench prints trim_lsb_mv, trim_span_lo_mv, trim_span_hi_mv beside
       offset_27_mv, all at the sense input; core bench prints the span at the op-amp
       inputs
     - met: span -13.14 / +12.31 mV or beyond over 30 samples (27 C); core_trim_span 21.6 mV (tt,
       extracted core) against 20.7 mV
   * - R4
     - Hot drift budget must carry the 27 C residual: (1 + a) r + a V0
     - trim bench: offset_hot_mv and offset_cold_mv over 30 samples with the code
       trimmed at 27 C (same draws); pair and mirror 300 um2; trim_drift_hot and
       trim_drift_cold print a
     - met: 0.955 mV at 125 C, 0.529 mV at -40 C worst over 30 samples (0.631 mV at
       27 C). The worst of 30 moves whenever the netlists change, because every draw
       after a changed device changes (here the decks' second macro, expanded and
       dropped by the .if of benches/levels.spice): 0.907 and 0.535 mV on commit
       2df269c, 0.818 and 0.479 mV in the
       CI run of commit 24fb906, 0.997 and 0.525 mV in that of commit b8afd3b, 1.091
       and 0.536 mV in that of commit a63ba87 (four leaves drawn), these with all
       seven. The mismatch record over 160 further seeds (doc/montecarlo.md, F5, four
       leaves drawn) gives the spread and the tails
   * - R5
     - Headroom at the wrong end: I_D R_deg grows 43% from ss_cold to ss_hot
     - gain bench prints pair_vsd_margin_mv (V_SD of each pair device minus the vdss of
       a replica biased as that device, at 0 V input) at every corner
     - met: pair_headroom 327 mV worst (ss_hot), extracted leaves
   * - R6
     - Trim switches sized to 2% of a segment would put a code-dependent pole at
       crossover
     - one rule Ron = 0.24 x segment for every bit, array at the VSS end; settle and
       loop benches take the worst of codes 0, 16, 31
     - met: settle_1pct and phase_margin at every corner, worst code included
   * - R7
     - Minor: CK buffer, SR latch, one fixed unit for the c = 16 null, GBW target, input
       range, may_fail guards
     - buffer and SR latch inside cmp_strongarm; a dummy unit on each leg puts the
       null at c = 16; settle's may_fail; top bench prints ls_up_delay_ns and
       cmp_delay_ns
     - built; delays printed by the top bench at every corner
   * - R8
     - A blank part (fuse 00000) would sit at code 0
     - applied code = FUSE xor 10000 in rtl/trim_engine.sv; the top and trim benches
       apply the word through FUSE as a tester fuses it
     - met: the top bench shows code_applied after fusing; the logic bench
       (rtl/tb/logic_tb.sv) checks the idle code FUSE xor 10000 for all 32 words,
       with and without TCLK: row logic_bench, 0 failures of 332 checks
   * - S1
     - Settling and gain must be measured on the extracted core, not the schematic
     - csa_core's [[cell]] in signoff/erdel_sense.toml has its layout: every bench
       simulates the extracted core inside the whole amplifier at every corner
     - met: settle_1pct 71.5 ns (ss_hot) worst, gain 4.987-4.989 V/V, with the core and the amplifier's other leaves extracted
   * - S2
     - No bench measured the trim span and step, so a short array passed every offset
       row
     - trim bench sweeps all 32 codes at 27 C on each sample (one DC sweep) and reads
       codes 0, 31 and the trimmed code at -40 and 125 C, prints no trimmed offset
       unless the 27 C ends reach -12/+12 mV and every step is 0.8 +- 0.2 mV; rows
       trim_span_low/high, trim_step_low/high
     - met: steps 0.795-0.873 mV over 30 samples
   * - S3
     - The hot budget dropped the trim noise, which the fused code keeps
     - the .noise estimate of the decision noise is added to all three trimmed
       offsets, scaled by 1 + a(T) at -40 and 125 C
     - built: 0.05 mV rms at tt (noise_mv 0.048-0.049 over 30 samples), in the three trimmed-offset rows
   * - D1
     - The slowest settling was at ff_hot (84 ns, 3.7% overshoot), a corner the lock
       missed
     - fifth corner ff_hot in the lock; settle bench prints overshoot_pct; the step
       damped (gain network 5 kOhm, Cf 0.29 pF, stage 2 800 uA, Cc 0.94 pF, Rz 1.6
       kOhm; doc/failures.md item 21)
     - met: settle_1pct_80ns at every corner, 71.5 ns (ss_hot) worst; overshoot 0.91% (ff_hot)
       worst (settle bench at six corners)
   * - D2
     - Thin margins before extraction: fit delay 27.0 ns, phase margin 64.9 deg
     - top and loop benches on the extracted core at five corners
     - met: ramp_fit_delay 19.6 ns (ff_wcs_cold; ss_hot 18.1) worst (limit 30, aim 25); phase_margin 70.9 deg (ff_hot)
       worst (aim 60); lowest crossover 13.1 MHz (ss_hot)
   * - D3
     - Leaf schematics were rows of devices with a label on every pin, written by a
       Python generator
     - every leaf drawn in xschem; the trim legs typed out by
       design/xschem/trim_leg.tcl (tests/trim_leg.test checks the committed output);
       netlists compared before any size change (doc/failures.md item 28);
       doc/csa_core_schematic.png
     - done; no Python in the project
   * - D4
     - gain_net had no VSS port
     - VSS port; bodies and wire loads on it
     - done: gain and settle benches at five corners
   * - D5
     - The loop bench reused measure names and printed the highest crossover
     - every measure preset per case; ugf_mhz is the lowest crossover of the six cases
     - done: loop bench at five corners
   * - D6
     - Power-up: with VDDL absent, ls_up holds a random code
     - pwrup bench (benches/pwrup.tcl): AVDD first with VDDL 20 us later, the
       reverse, and an aborted search, from random flop states, at every corner; rows
       pwrup_code, pwrup_ck, pwrup_shift, pwrup_iavdd_vddl_absent; the datasheet
       (section 3) states the order and the reset
     - met after a fix: the bench found that ls_up held no state with VDDL absent
       (its low side floated, 2.65 mA from AVDD at tt; doc/failures.md item 35);
       with weak NMOS keepers it is a full latch: AVDD current with VDDL absent
       1.02 to 1.08 mA (limit 1.4 mA, row pwrup_iavdd_vddl_absent), code after power-up 19 (the fuse code) in both orders at every corner
   * - D7
     - Review table and pending list named issues and an order of work
     - this file; signoff/pending in the project's own terms
     - done (reading)
   * - E1
     - A core row at 20 mV is below what +-12 mV needs
     - core bench in signoff/csa_core.toml: the amplifier path as in the trim, offset
       (OUT - VREF)/6, row core_trim_span at 20.7 mV
     - met: 21.6 mV (tt, extracted core)
   * - E2
     - Strap resistance in the trim array is never extracted
     - layout/csa_core.tcl prints each segment's strap resistance from its geometry
       and the kit's sheet resistance (metal1 0.135, metal2 0.103 Ohm/sq)
     - met: 0.076 Ohm per strap (limit 0.2); switch leads 0.24-1.21 Ohm counted in Ron
       (`make layout` output)
   * - E3
     - The fixed degeneration was one 700 um bar that cannot be interleaved
     - ten units of 244 Ohm per side (rsil 2u x 68.8u), interleaved A/B with dummies;
       span and step simulated again before drawing
     - met: before drawing (trim bench, tt, nominal sample, schematic) LSB 0.837 mV,
       span -13.39/+12.55 mV; drawn: steps 0.795-0.873 mV over 30 samples
   * - E4
     - No single cmim Cf balances the pair's gate capacitance at ss and ff
     - lower R (5 kOhm), Cf 0.29 pF chosen at ss_hot and ff_hot together in one run
     - met: settle 71.5 ns at ss_hot and 43.5 ns at ff_hot with one Cf
   * - E5
     - The engine chooses the fuse path from its clocked state
     - fuse path and comparator clock from the TRIM_EN pin; power-up and abort bench
       from random flop states
     - met: rtl/trim_engine.sv selects the code from the TRIM_EN pin and clears
       the search asynchronously while TRIM_EN or RST_N is low; the comparator clock
       is gated by the pin. pwrup bench: code 19 20 ns after TRIM_EN falls with TCLK
       stopped (code 24 and CK high before), CK low throughout, at every corner; the
       engine before the change fails it (code_err 13, ck_err 1; doc/failures.md item
       36). Logic bench: aborts with TCLK running and stopped
   * - F1
     - The high-side variant's network would draw 97 uA at V_CM = 3.3 V with R = 5
       kOhm: the VREF pin lifts 4.8 mV, the sources' 49 Ohm difference drifts, the
       ratio error scales with V_CM - VREF
     - gain_net_hs with R = 39 kOhm (12 uA a pin at 3.3 V) and its own Cf; the
       variant's trim bench at V_CM = AVDD (signoff/erdel_sense_hs.toml); the budget
       lines in the datasheet's section 8; crossings at V_CM = 2.0 V and AVDD - 0.3 V
       (`make crossings`, doc/crossings.md)
     - partly met: R = 38.7 kOhm, 12.7 uA on SNSP at 3.3 V; offset_trimmed_27 and
       _cold met (0.696, 0.819 mV), offset_trimmed_hot missed (1.569 mV, H2,
       signoff/pending); the budget lines in the datasheet's section 8, the
       crossings at the two other common modes in doc/crossings.md
   * - F2
     - With a PMOS mirror and a PMOS second stage, moving units to leg B would raise
       OUT: the reused engine would run parts to the wrong end of the code
     - a higher code adds units on the diode side (leg A's PMOS switches on T[k], leg
       B's on TB[k]); the variant's first schematic run prints offset(0) above
       offset(31); the trim bench's span rows and the search's trimmed offsets
     - met: the first trim run (doc/failures.md item 47, no mismatch) read +15.1 mV at
       code 0 and -2.6 mV at code 31; in the CI run of record the search trims every
       one of the 30 samples to within 0.70 mV at 27 C (row offset_trimmed_27)
   * - F3
     - Four of the six leaf rows could not fail on a bad drawing: DONE rises whatever
       DEC says; DC gain and supply current do not see interleaving, Cf placement or
       route symmetry (a 5R unit 1% long passes LVS)
     - signoff/csa_leaves.toml: the gain network's own rows gain_net_ratio (extracted
       5R/R within 0.1% of 5) and gain_net_cap_match (AP and AN capacitance of the
       extracted network, Cf included, equal within 2%) from benches/net_match.sp on
       the extracted network at every corner; the planted fault gain_net_unit_long
       (the R unit drawn 0.8% long: LVS passes, the gain moves inside its window) fails
       gain_net_ratio; the shifters' rows read the trimmed offset of a search that must
       null +6.0 mV (bench sar) and the comparator's own row its threshold (bench cmp)
     - met, every leaf drawn and extracted: gain_net_gain 4.9865 V/V worst (ff_hot),
       stage2_phase_margin 70.9 deg (ff_hot), bias_supply_current 1.046 mA (tt),
       cmp_threshold -0.42 mV worst (ss_cold; limit +-1.0), ls_up_trim_offset and
       ls_dn_trim_offset 0.387 mV worst (ss_hot; limit 1.0); own rows gain_net_ratio
       0.00005%, gain_net_cap_match -0.13% (ff_cold), cmp_threshold_budget -0.34 to
       -0.42 mV (limit -0.4 +- 0.2); faults gain_net_unit_typo, gain_net_unit_long and
       cmp_strongarm_pair_slip caught. Once, outside CI, the sar bench read 20.0 mV
       with ls_dn's output held low and 7.44 mV with the MSB shifter's input held low;
       it reads under 1.0 mV with bit 3's shifter stuck either way (L1)
   * - F4
     - The DC sweep alone saves 4.5 of 7 minutes a trim sample: CI would stay near
       twice its 240 run-minutes
     - the 27 C transfer as one DC sweep, -40 and 125 C at three codes each; the search
       deck profiled and cut; rshunt against the cold corners' pivot searches; dead
       time cut from top and slew; the run-minute table (README) from the CI run's
       files (scripts/runtime.tcl)
     - met for the four leaves drawn before (26 min 44 s on commit a63ba87, 157
       run-minutes); with all seven drawn and the trim path's rows added (cmp, sar, the
       model's rails run): 31 min 4 s on 8 cores, 206 run-minutes (commit 2df269c);
       with the high-side variant's configuration: 43 min 24 s, 293 run-minutes, 72 of
       them the variant's (`ci: wall time` of the run of record, commit 4f4915a;
       README, verification time), inside the project's 60 minutes
   * - F5
     - A normal fit to absolute offsets understates the tails; the 27 C residual is a
       uniform quantisation; a sample with no offset would drop out
     - the trim bench prints signed offsets; `make montecarlo` (outside CI) runs 100
       further seeds at tt and 30 at each of the ss and ff process corners and writes
       doc/montecarlo.md (scripts/montecarlo.tcl, tests/montecarlo.test): two-sided
       fits at -40 and 125 C, observed counts with their 95% bounds, no fit at 27 C, a
       sample with no offset counted beyond every limit
     - done: doc/montecarlo.md, `make montecarlo` on commit 1f9d35c, 44 min on 8
       cores, extracted leaves: 160 parts, none beyond a limit (0 of 100 at tt, 95%
       bound 2.95%; 0 of 30 at ss and ff, 9.5%); worst 0.68 mV at 27 C, 0.74 mV at -40 C,
       1.06 mV at 125 C; fits at 125 C: 37 ppm (tt), 1000 ppm (ss), 47 ppm (ff) beyond
       1.5 mV
   * - L1
     - The search bench holds one input (+6.0 mV, code 24): a code shifter stuck at
       the value that code needs is not seen, and bit 3 stuck low is made up by bits
       2..0 (code 23, 0.755 mV), under the 1.0 mV of the shifters' rows
     - runs outside CI on scratch copies (doc/failures.md item 42): ls_dn held, bit 4
       held low, bit 3 held high and low; the power-up bench reads the code at the
       switches against the fuse code 19 (10011)
     - open: bit 3 held low is seen by no bench; the other single stuck shifters were
       not run; listed in signoff/pending (sar_shifter_coverage). The rows and their
       +6.0 mV are the specification's
   * - L2
     - The first drawing of the comparator coupled the two halves of its latch to the
       clock unequally: the threshold moved from -0.36..-0.42 mV (schematic) to
       -0.08 mV at ff_hot, outside the plan's -0.4 +- 0.2 mV
     - own row cmp_threshold_budget (bench cmp) at every corner, signoff/csa_leaves.toml
     - met: the latch, its clock, the SR latch and the ep/en routes drawn as mirror
       images; -0.34 to -0.42 mV (doc/failures.md item 44)
   * - L3
     - The real-number model's states passed V_OL and V_OH at the rails, and it left
       the low rail 20% sooner than the transistors, which stay pinned until the first
       stage has slewed OUT1 back
     - model bench: the rails run (model/rails.sp against model/rails_tb.sv), rows
       model_recovery (within 10%) and model_swing (no state past the swing) at every
       corner, signoff/erdel_sense.toml
     - met: the recovery within 2.0 to 8.8% of the transistors' (ff_hot worst; limit
       10%), no state past V_OL..V_OH at any corner, the settling agreement 1.0 to 4.9%
       (doc/failures.md item 43)
   * - H1
     - The variant's 39 kOhm network (F1) puts a closed-loop pole at 5R Cf = R C_in:
       with the ground side's sizes the step settled in 121.6 ns at tt, and OUT's
       step moved a bias shared by the tail and stage 2's current source
     - rppd units 1u x 150u, the pair's gate held to 0.20 pF (90u/1u), Cf 7.75u x
       7.75u, stage 2 with its own NMOS bias; row settle_1pct of signoff/erdel_sense_hs.toml
       at every corner (doc/failures.md item 46)
     - met on the variant's schematics: 1% settling 61.7 to 96.5 ns (ff_hot worst;
       limit 120 ns), phase margin 68.9 deg worst (ff_hot); the stretch row's 80 ns
       missed at four corners
   * - H2
     - The variant's trimmed offset at 125 C keeps -a times each part's untrimmed
       offset (a = +0.27, the pair's 1/gm rising with temperature), and its untrimmed
       spread (sigma 1.46 mV in the CI run, up to 2.5 mV in other draws) is three to
       five times the ground side's (0.45 mV)
     - trim bench, 30 samples, row offset_trimmed_hot; three attempts (doc/failures.md
       item 49)
     - open: 1.569 mV worst, 1 of 30 over 1.5 mV, on the variant's schematics
       (signoff/pending, erdel_sense_hs:spec:offset_trimmed_hot); the 27 and -40 C
       rows met (0.696 and 0.819 mV)