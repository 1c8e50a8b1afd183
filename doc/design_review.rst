# erdel-sense: design-review table

Each finding of the plan's review (the design review of the plan, R1-R8) and of the
second review (issue 4, cases 1-3), the test or run that covers it, and its state
now. "Schematic" means the xschem netlists of the leaves with estimated wire loads;
nothing is drawn yet. Every figure in the state column comes from one run: CI's
`.ci/run` (`make check`, which runs `signoff run signoff/erdel_sense.toml`) on a clean
clone of commit 69dc744 with an empty HOME, on the schematic, as in the README's
results table; the two figures of the first full run are named where they stand.

| id | finding, in short | covered by | state |
|---|---|---|---|
| R1 | The comparator's switched input pair kicks charge onto OUT (6 pF, recovering slowly) but not onto VREF (50 Ohm): mV-sized error at the decision | cmp_strongarm has a continuously biased preamp ahead of the StrongARM latch; trim and top benches print kick_mv (change of OUT - VREF during the decision of bit 0) | met on the schematic: row kick_top 0.161 mV worst (ff_cold), row kick_trim 0.103 mV worst over 30 samples; limit 0.25 mV |
| R2 | Phase margin does not close at ff_cold with the plan's minima | loop bench: Tian double injection broken at OUT, worst of codes 0/16/31 with the comparator in reset and latched, every corner; Rz sized for the real OUT load; Cf across each 5R | met on the schematic at every corner (row phase_margin) |
| R3 | Offsets must be referred to the sense input, and the trim LSB set there (0.8 mV = 4.0 mV at OUT = 0.667 mV at the op-amp inputs) | trim bench prints trim_lsb_mv, trim_span_lo_mv, trim_span_hi_mv beside offset_27_mv, all at the sense input | met on the schematic: LSB 0.82-0.85 mV at tt, 27 C over 30 samples |
| R4 | Hot drift budget must carry the 27 C residual: (1 + a) r + a V0 | trim bench: offset_hot_mv and offset_cold_mv over 30 samples with the code trimmed at 27 C (same draws); pair 300 um2, mirror 300 um2; trim_drift_hot and trim_drift_cold print a | met on the schematic over 30 samples: 0.849 mV at 125 C, 0.545 mV at -40 C; a = +0.21 hot, -0.15 cold (LSB drift); held-out seeds not run |
| R5 | Headroom at the wrong end: I_D R_deg grows 43% from ss_cold to ss_hot | gain bench prints pair_vsd_margin_mv (pair V_SD minus the model's V_DSsat at 0 V input) at every corner | met on the schematic, row pair_headroom: 327 mV worst (ss_hot) |
| R6 | Trim switches sized to 2% of a segment would put a code-dependent pole at crossover | one rule Ron = 0.25 x segment for every bit, array at the VSS end; settle and loop benches take the worst of codes 0, 16, 31 | met on the schematic (settle_1pct, phase_margin) |
| R7 | Minor: CK buffer, SR latch, one fixed unit for the c = 16 null, GBW target, input range, may_fail guards | buffer and SR latch inside cmp_strongarm; a dummy unit on each leg (held shorted on one side, open on the other) puts the null at c = 16; settle's may_fail; top bench prints ls_up_delay_ns | built; delays printed by the top bench |
| R8 | A blank part (fuse 00000) would sit at code 0 | applied code = FUSE xor 10000 in rtl/trim_engine.sv; the top and trim benches apply the word through FUSE as a tester fuses it; the benches without the engine start from word 00000 = code 16 | built; top bench shows code_applied after fusing |
| I4.1 | Settling and gain must be measured on the extracted core, not the schematic | not possible before the core is drawn: rows settle_1pct and gain stay in signoff/pending until the settle and gain decks run on the extracted csa_core inside the full amplifier at every corner | open, pending (csa_core not drawn) |
| I4.2 | No bench measures the trim span and step, so a short array passes every offset row | trim bench sweeps all 32 codes at 27, -40 and 125 C on each sample; it prints no trimmed offset unless the 27 C ends reach -12 and +12 mV and every step is 0.8 +- 0.2 mV | fixed: rows trim_span_low, trim_span_high, trim_step_low, trim_step_high, met on the schematic over 30 samples; the first full `signoff run` (commit 912fe27, schematic) missed +12 mV on 8 samples (11.88 mV worst), fixed by a longer rsil unit (docs/failures.md) |
| I4.3 | The hot budget drops the trim noise, which the fused code keeps | the .noise estimate of the decision noise (preamp output noise over its gain from the sense input) is added to all three trimmed offsets, scaled by 1 + a(T) at -40 and 125 C; a is printed per sample | fixed: 0.06 mV rms at tt, in the three trimmed-offset rows; a = +0.21 at 125 C, under the 0.28 the case asks for |
