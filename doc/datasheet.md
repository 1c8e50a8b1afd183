# erdel-sense: datasheet

Trimmed ground-side current-sense amplifier, hard macro, IHP SG13G2 (sg13_hv MOS on
3.3 V, rppd and rsil resistors, cap_cmim). OUT = VREF + 5 (SNSP - SNSN) for the
peak-current loop of a 1 MHz buck controller; 1% settling in 71.5 ns worst case
(settle bench, ss_hot, extracted leaves, the CI run of record named in section 5);
offset trimmed to 1.0 mV at 27 C by a 5-bit fuse code that unbalances the degeneration
resistors of the first stage's mirror load.

Section 8 is the high-side variant (erdel_sense_hs), the same amplifier for a sense
resistor at a common mode of 2.0 V to AVDD. Every figure below names the run that made
it and whether it comes from the schematic, the extracted leaves or the model. "Extracted leaves": all seven leaves
(csa_core, gain_net, stage2, bias_dist, cmp_strongarm, ls_up, ls_dn) extracted from
their drawn layouts (capacitance only), the routes between blocks estimated in the
levels above. Sizes and design values (R, Cf, Cc,
currents) are the schematics'; a simulated figure in sections 1 to 4 comes from the
CI run of record (`make check` on commit 4f4915a, extracted leaves) unless it names
another run.

## 1. Design

```
 IBIAS 10uA -->[bias_dist]--PB--------------+---------------+
                                             |               |
 SNSP --50R--+   +-----------+   AP   +------v------+  +-----v------+
             +-->| gain_net  |------->| csa_core    |  | stage2     |
 SNSN ---1R--+-->| rppd unit |   AN   | PMOS pair   |->| NMOS CS    |--+--> OUT
 VREF --50R--+-->| R : 5R    |------->| NMOS mirror | 1| Cc (cmim)  |  |   5 pF
             |   | Cf || 5R  |        | rsil degen  |  | Rz (rppd)  |  |
             |   +-----^-----+        | + 5b trim   |  +------------+  |
             |         +-----------feedback-------------------------------+
             |                        +---^---------+                  |
             |                         T/TB[4:0] (AVDD)                |
             |   [ls_up x5] <-- code c[4:0] ---+                       |
             |                                 |   +---------------+   |
             +------------------------- INN ---|-->| cmp_strongarm |<--+ INP
                  [ls_up]-[buffer] --CK(AVDD)--|-->| preamp, latch,|
                                               |   | SR latch      |
                                               |   +-------+-------+
                                               |        [ls_dn] --> DEC (VDDL)
                        +----------------------+-----------+
 TCLK RST_N TRIM_EN --> | trim_engine (SystemVerilog, VDDL)| --> WORD[4:0], DONE
 FUSE[4:0] -----------> | SAR on DEC; idle: c = FUSE^10000 |
                        +----------------------------------+
```

**Gain.** gain_net holds twelve identical rppd units of 5 kOhm (2 um x 38.4 um): one
unit R from each sense input to the op-amp inputs AP and AN, five in series (5R) from
AP to VREF and from OUT to AN. The op-amp's inputs sit at VREF/6 + 5/6 V(SNSP), 0.05
to 0.3 V, hence the PMOS input pair. Cf (cap_cmim 14 x 14 um, 0.29 pF) across each 5R
sets the closed loop to G / (1 + s 5R Cf), tau_f = 7.2 ns at tt (model bench, gain_net's
schematic alone), and gives the loop a
lead against the pair's input capacitance. The drawn network keeps the two sides
alike: every unit in one orientation in one row with dummies at both ends, each
side's 5R string centred on its own R unit, the two sides mirror images, the two Cf
side by side; extracted, its 5R/R reads 5 within 0.0001% and the capacitance at AP
and at AN agree within 0.13% (rows gain_net_ratio and gain_net_cap_match of
signoff/csa_leaves.toml, every corner).

**Op-amp.** Two stages. csa_core: PMOS pair (300 um / 1 um each) on a 10 x 5/1 um tail
from PB, NMOS mirror load (300 um / 1 um each) with rsil degeneration under each side
(ten 244 Ohm units, 2 x 68.8 um, interleaved with dummies) and the trim segments.
stage2: NMOS common source (160 um / 0.5 um) with an 800 uA PMOS source load, Miller
Cc 0.94 pF (cmim 25 x 25 um, its bottom plate on OUT, the driven node) in series with
Rz 1.6 kOhm (rppd), the zero placed to damp the step at the fast corners. bias_dist: IBIAS into an NMOS diode mirrored 1:1 to the
PMOS diode that sets PB; no self-bias, so no start-up state.

**Offset trim.** The technique of the classic bipolar op-amps balanced by their
load's emitter resistors: the code c adds binary rsil segments (unit 2 x 4.8 um, 21
Ohm) to one side's degeneration and removes them from the other, with one fixed extra
unit so that c = 16 is the zero. Each segment has a shorting switch (hv NMOS on a
3.3 V gate, from ls_up) with Ron about 0.25 of its segment for every bit, so the
switches scale the trim's step rather than bend it. correction(c) = (c - 16) x LSB at
the sense input, LSB 0.8 mV nominal (4.0 mV at OUT); codes 0..31 span -12.8 to
+12.0 mV.

**Comparator.** cmp_strongarm compares OUT with VREF during the trim only: a
continuously biased PMOS input stage holds the large matched pair (320 um / 2 um,
640 um2 each) so that neither OUT nor VREF sees switched charge, a StrongARM latch
behind it, and an SR latch that holds the decision through reset. A 0.5 um rppd in
one source leg sets the threshold 2.0 mV below VREF (half an LSB at OUT). The
switching parts (clock buffer, latch, SR latch) run from AVDD through 250 Ohm and
5 pF, which keeps their supply bounce off the input pair. Drawn in
layout/cmp_strongarm.tcl (174 x 137 um): the pair as a common-centroid quad of
16-finger units (A B / B A), each unit in its own well (the two devices' bodies
differ), a dummy finger at each end; the cascodes, the rppd loads (six 23 um units a
side) and the second stage mirror images about the pair's axis; the 5 pF cmim and the
switching parts on their own side with their own substrate ties; the StrongARM latch,
its clock, the SR latch and the routes from the preamp mirror images about the
latch's axis, since a first drawing that coupled the two halves to the clock unequally
moved the threshold by up to +0.28 mV at the sense input (doc/failures.md item 44).

**Logic.** The trim engine (rtl/trim_engine.sv, 121 cells of sg13g2_stdcell after
synthesis, 24 of them flops: the flow bench's synthesis report)
runs on VDDL: a sign-only successive approximation from bit 4 to bit 0, each bit set,
four TCLK cycles to settle, one cycle of comparator clock, the decision read a cycle
later. Level shifters: ls_up (VDDL to AVDD, cross-coupled, no static current, weak
keepers that hold a state with VDDL absent; one drawn cell, 15.35 x 12.77 um, serves
the five code bits and CK, its VSS, AVDD and VDDL rails across the cell so that copies
sit side by side) and ls_dn (the SR latch's outputs to VDDL; 9.80 x 5.80 um, its two
halves mirror images).

**Modes.** Normal (TRIM_EN low): code = FUSE xor 10000, the comparator in reset.
Trim (TRIM_EN high): the search, then WORD and DONE. The code select and the
comparator clock follow the TRIM_EN pin itself, with no clock: TRIM_EN low clears the
search state asynchronously and applies the fuse code at once (finding E5 of the
design review).

## 2. Pins

| pin | dir | domain | function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply |
| VSS | supply | 0 | the one ground, logic included |
| VDDL | supply | 1.08 to 1.32 V | trim logic: engine, level shifters' low side |
| SNSP, SNSN | in | -0.02 to 0.3 V differential | Kelvin taps of the ground-side sense resistor; each carries about 13 uA into the gain network at 0 V input (VREF/6R on SNSP, OUT/6R on SNSN) |
| VREF | in | 0.4 V | output reference |
| IBIAS | in | 10 uA into the pin | bias reference |
| OUT | out | 0.3 to 1.9 V in use | 0.4 V + 5 V(sense); drives the 5 pF PWM comparator |
| TCLK | in | VDDL | trim clock, 10 MHz at most |
| RST_N | in | VDDL | asynchronous reset, active low; low while VDDL rises |
| TRIM_EN | in | VDDL | high: search and hold; low: fuse code, comparator in reset |
| FUSE[4:0] | in | VDDL | fuse word F; applied code c = F xor 10000 (a blank part sits at code 16) |
| WORD[4:0] | out | VDDL | word to fuse, c xor 10000, valid while DONE |
| DONE | out | VDDL | search ended |

Block ports (one file each; leaves drawn in xschem, levels above in SPICE):

| block | ports | file |
|---|---|---|
| bias_dist | IBIAS PB AVDD VSS | design/xschem/bias_dist.sch, layout/bias_dist.tcl |
| csa_core | INP INN OUT1 PB T[4:0] TB[4:0] AVDD VSS | design/xschem/csa_core.sch, layout/csa_core.tcl |
| stage2 | IN OUT PB AVDD VSS | design/xschem/stage2.sch, layout/stage2.tcl |
| gain_net | SNSP SNSN VREF OUT AP AN VSS | design/xschem/gain_net.sch, layout/gain_net.tcl |
| cmp_strongarm | INP INN CK OUTP OUTN PB AVDD VSS | design/xschem/cmp_strongarm.sch, layout/cmp_strongarm.tcl |
| ls_up (6) | IN OUT OUTB VDDL AVDD VSS | design/xschem/ls_up.sch, layout/ls_up.tcl |
| ls_dn | INP INN OUT VDDL VSS | design/xschem/ls_dn.sch, layout/ls_dn.tcl |
| csa_amp, csa_analog | core + stage2; every analog pin | design/spice/ |
| trim_engine | tclk rst_n trim_en fuse[4:0] dec code[4:0] ck word[4:0] done | rtl/trim_engine.sv |

## 3. Operating conditions, power-up and reset

AVDD 3.0 to 3.6 V, VDDL 1.08 to 1.32 V, -40 to 125 C. IBIAS 10 uA, VREF 0.4 V.

**Supply order.** Either order is allowed. RST_N must be low while VDDL rises and
until VDDL is valid. While AVDD is up and VDDL is absent, the level shifters hold a
code of their own (up to +-12 mV at the sense input) until VDDL comes; OUT is valid
1 us after both supplies are valid and RST_N has risen. Figures: the pwrup bench
(benches/pwrup.tcl), both orders and an aborted search from random flop states, at
every corner (section 5).

**Reset.** RST_N low clears the engine, WORD included; the applied code is then the
fuse code. TRIM_EN low clears the search (not WORD) at once, without TCLK.

## 4. How each figure is measured

Every bench uses the same front end (benches/fixture.spice): AVDD and VDDL from
sources through 1 Ohm; IBIAS 10 uA with 10 MOhm across; SNSP from the stimulus through
50 Ohm with 2 ns edges; SNSN to ground through 1 Ohm; VREF 0.4 V through 50 Ohm; OUT
loaded by 5 pF; the comparator present. The code comes from FUSE (word 00000 = code
16) unless the bench trims. Errors are taken against the sources (0.400 V + 5 V_gen),
so the bench's own impedances count.

| bench | what it does | figures |
|---|---|---|
| settle | SNSP 20 -> 80 mV at t0 after 0.5 us at 20 mV (the operating point at 20 mV before it), back at t0 + 1 us; final value the mean of OUT over t0 + 0.9..1.0 us; last exit from final +-3.0 mV (1% of the 300 mV step) minus t0, the worst of codes 0, 16, 31 | settle_ns, settle_fall_ns, overshoot_pct |
| slew | 0 -> 200 mV at 0.5 us and back at 1.5 us, OUT 0.4 -> 1.4 V; 0.6 V over the 20-80% time, the slower edge | slew_vus |
| gain | DC at 20 and 80 mV, (OUT80 - OUT20)/60 mV; the input pair's V_SD - V_DSsat at 0 V input, through a replica of each pair device held at its operating voltages | gain_vv, pair_vsd_margin_mv |
| loop | loop broken at OUT (Tian's double injection); phase at unity loop gain, worst of codes 0, 16, 31 with the comparator in reset and latched | pm_deg, ugf_mhz (lowest), gbw_mhz, gm_db |
| supply | transient, inputs at 50 mV, trim idle, mean supply currents over 5..6 us | iavdd_ma, ivddl_ua |
| char | .noise at OUT referred to the sense input (an estimate; ngspice has no periodic noise analysis); AC from AVDD and from both sense inputs together (input-referred, 5/abs(OUT/source)); DC sweep of SNSP | noise_100k_nv, noise_1m_nv, noise_rms_uv (10 Hz to 10 MHz), psrr_*, cmrr_*, vin_min/max_mv, vout_min/max_v |
| trim | per mismatch sample (30, tt): the offset at each of 32 codes at 27 C (one DC sweep of a bench-side code source), the search through the engine at 27 C, then the offset at codes 0, 31 and the trimmed code at -40 and 125 C; the fused code's offset at each temperature plus the .noise estimate of the decision noise, absolute and signed | offset_27_mv, offset_cold_mv, offset_hot_mv (and _signed_mv), offset_untrimmed_mv, kick_mv, trim_span_*, trim_step_*, trim_drift_* |
| top | the whole circuit: the search at the corner (TRIM_EN from 1.0 to 4.5 us), the word fused through FUSE, three periods of the 1 MHz ramp from 5.5 us (0 -> 20 mV step, 20 -> 80 mV over 400 ns); error against 0.4 V + 5 V_gen(t - d) over t_edge + 120..400 ns, d in 0..30 ns minimising the peak (scripts/rampfit.tcl) | trim_done, ramp_err_pct, fit_delay_ns, kick_mv |
| model | block simulations give the model's parameters (model/blocks.sp); model and transistors each settle 20 -> 80 mV at codes 0, 16, 31; then each is driven into the high rail (SNSP 0.8 V for 100 ns) and the low rail (-0.1 V for 400 ns), each time back to 50 mV (model/rails.sp, model/rails_tb.sv): recovery = last exit, after the return, from the final value +- 1% of the way from the rail | settle_err_pct, settle_ns_model, recovery_err_pct (the larger of the two rails), swing_excess_mv (how far any state of the model that stage 2 passes on leaves V_OL..V_OH) |
| pwrup | both supply orders and an aborted search, from random flop states | see section 5 |
| cmp (csa_leaves) | the comparator alone with bias_dist, the CK copy of ls_up and ls_dn: OUT from a source through 100 Ohm (the closed loop's output impedance: 106 Ohm at 10 MHz and 4 Ohm at DC, an AC run of a scratch deck at tt, signoff sim on the working tree after commit 9a6bd99 with csa_core, gain_net, stage2 and bias_dist extracted and the trim path's leaves as schematics) into the fixture's 5 pF, VREF through 50 Ohm, a decision every 100 ns (CK high 50 ns) while OUT - VREF ramps from -6 to +2 mV and back, 0.2 mV a decision; the threshold is midway between the last edge of one decision and the first of the other, divided by 5, the mean of the two ramps | threshold_mv (+-0.02 mV), threshold_up_mv, threshold_dn_mv, hysteresis_mv |
| sar (csa_leaves) | the search deck of the trim bench (benches/search.spice) at every corner with no mismatch, SNSP held at +6.0 mV as a part's offset would be: the absolute offset at the sense input after the search, at the corner's temperature | offset_trimmed_mv, code_applied |
| netmatch (csa_leaves) | the gain network alone, extracted: 5R over R of each side from an operating point with the pins at their trim levels, and the capacitance at AP and at AN from Im(Y)/w at 1 MHz with every other pin held | ratio_err_pct (the worse side), cap_err_pct |
| logic | rtl/tb: the engine's self-checking bench around the model, and the Icarus reset test | failures, reset_unknowns |
| flow | the stock OpenROAD flow of the engine on sg13g2_stdcell, then slack at the slow and fast Liberty corners with a 5% derate | route_violations, setup/hold slack |

Offsets are at the sense input, (OUT - 0.4 V)/5; the op-amp's own offset counts 6/5 there.

## 5. Characterisation

Corners: tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 125 C, passives wcs), ss_cold (ss,
3.0 V, -40 C, wcs), ff_cold (ff, 3.6 V, -40 C, bcs), ff_hot (ff, 3.0 V, 125 C, bcs),
ff_wcs_cold (ff devices, wcs passives, 3.6 V, -40 C); VDDL 1.2 / 1.08 / 1.08 / 1.32 /
1.08 / 1.32 V. Typical is tt; for the trim rows, the median of the 30 samples.

<!-- tables: begin -->
<!-- generated by scripts/tables.tcl from the runs named below; do not edit by hand -->

### Extracted leaves

Every leaf extracted from its drawn layout (capacitance only), the routes between
blocks estimated in the levels above: `make check` (the CI run) on commit 4f4915a,
six corners (the trim rows: 30 mismatch samples at tt).

| parameter | figure | min | typical | max | limit | unit | status |
|---|---|---|---|---|---|---|---|
| 1% settling after a 20 to 80 mV input step (extracted core) | settle.settle_ns (6 values) | 40.17 | 54.11 | 71.52 | <= 120 | ns | met |
| closed-loop gain, 5.00 V/V within 1.5% (extracted core) | gain.gain_vv (6 values) | 4.987 | 4.988 | 4.989 | >= 4.925, <= 5.075 | V/V | met |
| input offset after trim at 27 C, comparator mismatch included | trim.offset_27_mv (30 values) | 0.0476 | 0.2824 | 0.631 | <= 1.0 | mV | met |
| input offset at -40 C with the code trimmed at 27 C | trim.offset_cold_mv (30 values) | 0.0431 | 0.196 | 0.5292 | <= 1.5 | mV | met |
| input offset at 125 C with the code trimmed at 27 C | trim.offset_hot_mv (30 values) | 0.0953 | 0.4476 | 0.9548 | <= 1.5 | mV | met |
| input offset before trim (reported, no limit) | trim.offset_untrimmed_mv (30 values) | -0.4051 | 0.5968 | 1.503 | none | mV | reported |
| phase margin of the gain-of-5 loop | loop.pm_deg (6 values) | 70.9 | 77.84 | 83.59 | >= 55 | deg | met |
| analog supply current with trim idle | supply.iavdd_ma (tt) | 1.046 | 1.046 | 1.046 | <= 1.4 | mA | met |
| whole circuit on transistors: the trim search completes | top.trim_done (6 values) | 1 | 1 | 1 | >= 1 |  | met |
| 1 MHz 20-80 mV ramp reproduced, error in % of the 400 mV swing, typical | top.ramp_err_pct (tt) | 0.0615 | 0.0615 | 0.0615 | <= 2.0 | % | met |
| 1 MHz 20-80 mV ramp reproduced, error in % of the 400 mV swing, every corner | top.ramp_err_pct (6 values) | 0.0507 | 0.0615 | 0.0683 | <= 3.0 | % | met |
| best-fit delay of the reproduced ramp | top.fit_delay_ns (6 values) | 12.9 | 17.9 | 19.6 | <= 30 | ns | met |
| real-number model against transistors on 1% settling time | model.settle_err_pct (6 values) | 1.008 | 1.18 | 4.734 | <= 10 | % | met |
| failed checks of the trim engine's self-checking bench | logic.failures (tt) | 0 | 0 | 0 | <= 0 |  | met |
| outputs unknown after reset, in Icarus | logic.reset_unknowns (tt) | 0 | 0 | 0 | <= 0 |  | met |
| routing violations of the trim engine in the sg13g2_stdcell flow | flow.route_violations (tt) | 0 | 0 | 0 | <= 0 |  | met |
| flow_setup_slow | flow.setup_slack_slow_ns (tt) | 8.655 | 8.655 | 8.655 | >= 0 | ns | met |
| flow_hold_slow | flow.hold_slack_slow_ns (tt) | 0.2956 | 0.2956 | 0.2956 | >= 0 | ns | met |
| flow_setup_fast | flow.setup_slack_fast_ns (tt) | 9.429 | 9.429 | 9.429 | >= 0 | ns | met |
| flow_hold_fast | flow.hold_slack_fast_ns (tt) | 0.1246 | 0.1246 | 0.1246 | >= 0 | ns | met |
| stretch: 1% settling within 80 ns | settle.settle_ns (6 values) | 40.17 | 54.11 | 71.52 | <= 80 | ns | met (stretch) |
| stretch: output slew rate | slew.slew_vus (6 values) | 28.92 | 38.68 | 51.07 | >= 20 | V/us | met (stretch) |
| R1: comparator kickback, change of OUT - VREF at the decision of bit 0, at OUT, whole circuit | top.kick_mv (6 values) | 0.1048 | 0.1381 | 0.1746 | <= 0.25 | mV | met |
| R5: input pair V_SD (V_DS on the high side) minus V_DSsat with the inputs at the common mode (0 V; V_CM = AVDD on the high side) | gain.pair_vsd_margin_mv (6 values) | 327 | 476.3 | 590.1 | >= 0 | mV | met |
| the model against the transistors on the recovery from each rail (SNSP 0.8 V for 100 ns, past V_OH; -0.1 V for 400 ns, below V_OL): time to within 1% of the way from the rail, the larger error of the two | model.recovery_err_pct (6 values) | 2.002 | 3.863 | 8.804 | <= 10 | % | met |
| how far any state of the model that stage 2 passes on leaves V_OL..V_OH in the rails run (0: none) | model.swing_excess_mv (6 values) | 0 | 0 | 0 | <= 0 | mV | met |
| the model's 1% settling, 20 to 80 mV, worst of codes 0, 16, 31, at the settling row's limit | model.settle_ns_model (6 values) | 40.25 | 54.1 | 71.65 | <= 120 | ns | met |
| D6, E5: the fuse code at the trim switches after power-up in either order and after an aborted search, from random flop states | pwrup.code_err (6 values) | 0 | 0 | 0 | <= 0 |  | met |
| E5: the comparator clock low wherever TRIM_EN is low, also after aborting with it high | pwrup.ck_err (6 values) | 0 | 0 | 0 | <= 0 |  | met |
| D6: what power-up or an abort leaves in OUT, against the same part powered from t = 0 | pwrup.out_shift_mv (6 values) | 0 | 0 | 0 | <= 0.05 | mV | met |
| D6: AVDD current while VDDL is absent, within the supply row's bound | pwrup.iavdd_pre_ua_a (6 values) | 1024 | 1046 | 1075 | <= 1400 | uA | met |
| input-referred noise density at 100 kHz, an estimate from .noise with the bench's sources (reported) | char.noise_100k_nv (6 values) | 14.2 | 17.01 | 20.9 | none | nV/rtHz | reported |
| input-referred noise density at 1 MHz, an estimate from .noise with the bench's sources (reported) | char.noise_1m_nv (6 values) | 13.8 | 16.6 | 20.44 | none | nV/rtHz | reported |
| input-referred noise integrated from 10 Hz to 10 MHz, an estimate from .noise with the bench's sources (reported) | char.noise_rms_uv (6 values) | 44.16 | 53.3 | 66.1 | none | uV | reported |
| supply rejection at 100 kHz, input-referred (reported) | char.psrr_100k_db (6 values) | 80.69 | 82.96 | 84.87 | none | dB | reported |
| supply rejection at 1 MHz, input-referred (reported) | char.psrr_1m_db (6 values) | 61.05 | 63.39 | 65.19 | none | dB | reported |
| common-mode rejection at 100 kHz with the bench's 50 Ohm / 1 Ohm sources (reported) | char.cmrr_100k_db (6 values) | 56.84 | 57.87 | 59.24 | none | dB | reported |
| common-mode rejection at 1 MHz with the bench's sources (reported) | char.cmrr_1m_db (6 values) | 56.8 | 57.82 | 59.12 | none | dB | reported |
| lowest SNSP with the incremental gain within 1% (reported) | char.vin_min_mv (6 values) | -54.96 | -51.25 | -43.46 | none | mV | reported |
| highest SNSP with the incremental gain within 1% (reported) | char.vin_max_mv (6 values) | 483.3 | 549.7 | 613.3 | none | mV | reported |
| OUT at the lowest linear input (reported) | char.vout_min_v (6 values) | 0.1283 | 0.1481 | 0.1863 | none | V | reported |
| OUT at the highest linear input (reported) | char.vout_max_v (6 values) | 2.813 | 3.145 | 3.462 | none | V | reported |
| VDDL current with the trim idle (reported) | supply.ivddl_ua (tt) | 0.000307 | 0.000307 | 0.000307 | none | uA | reported |
| R1: comparator kickback at the decision, at OUT, over the mismatch set | trim.kick_mv (30 values) | 0.1364 | 0.1381 | 0.1402 | <= 0.25 | mV | met |
| second review, case 2: correction at code 0 reaches -12 mV (sense input, 27 C) | trim.trim_span_lo_mv (30 values) | -13.93 | -13.38 | -13.14 | <= -12.0 | mV | met |
| second review, case 2: correction at code 31 reaches +12 mV (sense input, 27 C) | trim.trim_span_hi_mv (30 values) | 12.31 | 12.54 | 13.06 | >= 12.0 | mV | met |
| second review, case 2: smallest step of the 32-code transfer, 0.8 mV - 1/4 LSB | trim.trim_step_min_mv (30 values) | 0.7858 | 0.8218 | 0.8514 | >= 0.6 | mV | met |
| second review, case 2: largest step of the 32-code transfer, 0.8 mV + 1/4 LSB | trim.trim_step_max_mv (30 values) | 0.8304 | 0.8453 | 0.8753 | <= 1.0 | mV | met |

### Schematic

Every leaf as drawn in xschem (no wire loads inside the leaves: they went when the
leaves were drawn), the routes between blocks estimated in the levels above: `make
schematic` on commit c5fb820 (its netlists, benches and configuration those of 2df269c). The trim bench (30 samples) is not part of this run:
its rows read 'not run on this source'.

| parameter | figure | min | typical | max | limit | unit | status |
|---|---|---|---|---|---|---|---|
| 1% settling after a 20 to 80 mV input step (extracted core) | settle.settle_ns (6 values) | 38.77 | 53.09 | 71.15 | <= 120 | ns | met |
| closed-loop gain, 5.00 V/V within 1.5% (extracted core) | gain.gain_vv (6 values) | 4.987 | 4.988 | 4.989 | >= 4.925, <= 5.075 | V/V | met |
| input offset after trim at 27 C, comparator mismatch included | trim.offset_27_mv | | | | <= 1.0 | mV | not run on this source |
| input offset at -40 C with the code trimmed at 27 C | trim.offset_cold_mv | | | | <= 1.5 | mV | not run on this source |
| input offset at 125 C with the code trimmed at 27 C | trim.offset_hot_mv | | | | <= 1.5 | mV | not run on this source |
| input offset before trim (reported, no limit) | trim.offset_untrimmed_mv | | | | none | mV | not run on this source |
| phase margin of the gain-of-5 loop | loop.pm_deg (6 values) | 71.23 | 78.26 | 84.22 | >= 55 | deg | met |
| analog supply current with trim idle | supply.iavdd_ma (tt) | 1.046 | 1.046 | 1.046 | <= 1.4 | mA | met |
| whole circuit on transistors: the trim search completes | top.trim_done (6 values) | 1 | 1 | 1 | >= 1 |  | met |
| 1 MHz 20-80 mV ramp reproduced, error in % of the 400 mV swing, typical | top.ramp_err_pct (tt) | 0.0601 | 0.0601 | 0.0601 | <= 2.0 | % | met |
| 1 MHz 20-80 mV ramp reproduced, error in % of the 400 mV swing, every corner | top.ramp_err_pct (6 values) | 0.047 | 0.0601 | 0.0715 | <= 3.0 | % | met |
| best-fit delay of the reproduced ramp | top.fit_delay_ns (6 values) | 13 | 18 | 19.7 | <= 30 | ns | met |
| real-number model against transistors on 1% settling time | model.settle_err_pct (6 values) | 1.364 | 1.494 | 5.868 | <= 10 | % | met |
| failed checks of the trim engine's self-checking bench | logic.failures (tt) | 0 | 0 | 0 | <= 0 |  | met |
| outputs unknown after reset, in Icarus | logic.reset_unknowns (tt) | 0 | 0 | 0 | <= 0 |  | met |
| routing violations of the trim engine in the sg13g2_stdcell flow | flow.route_violations (tt) | 0 | 0 | 0 | <= 0 |  | met |
| flow_setup_slow | flow.setup_slack_slow_ns (tt) | 8.655 | 8.655 | 8.655 | >= 0 | ns | met |
| flow_hold_slow | flow.hold_slack_slow_ns (tt) | 0.2956 | 0.2956 | 0.2956 | >= 0 | ns | met |
| flow_setup_fast | flow.setup_slack_fast_ns (tt) | 9.429 | 9.429 | 9.429 | >= 0 | ns | met |
| flow_hold_fast | flow.hold_slack_fast_ns (tt) | 0.1246 | 0.1246 | 0.1246 | >= 0 | ns | met |
| stretch: 1% settling within 80 ns | settle.settle_ns (6 values) | 38.77 | 53.09 | 71.15 | <= 80 | ns | met (stretch) |
| stretch: output slew rate | slew.slew_vus (6 values) | 28.76 | 38.34 | 50.8 | >= 20 | V/us | met (stretch) |
| R1: comparator kickback, change of OUT - VREF at the decision of bit 0, at OUT, whole circuit | top.kick_mv (6 values) | 0.06381 | 0.08206 | 0.1032 | <= 0.25 | mV | met |
| R5: input pair V_SD (V_DS on the high side) minus V_DSsat with the inputs at the common mode (0 V; V_CM = AVDD on the high side) | gain.pair_vsd_margin_mv (6 values) | 327.1 | 476.2 | 590.1 | >= 0 | mV | met |
| the model against the transistors on the recovery from each rail (SNSP 0.8 V for 100 ns, past V_OH; -0.1 V for 400 ns, below V_OL): time to within 1% of the way from the rail, the larger error of the two | model.recovery_err_pct (6 values) | 1.568 | 2.725 | 9.978 | <= 10 | % | met |
| how far any state of the model that stage 2 passes on leaves V_OL..V_OH in the rails run (0: none) | model.swing_excess_mv (6 values) | 0 | 0 | 0 | <= 0 | mV | met |
| the model's 1% settling, 20 to 80 mV, worst of codes 0, 16, 31, at the settling row's limit | model.settle_ns_model (6 values) | 38.45 | 52.9 | 71.15 | <= 120 | ns | met |
| D6, E5: the fuse code at the trim switches after power-up in either order and after an aborted search, from random flop states | pwrup.code_err (6 values) | 0 | 0 | 0 | <= 0 |  | met |
| E5: the comparator clock low wherever TRIM_EN is low, also after aborting with it high | pwrup.ck_err (6 values) | 0 | 0 | 0 | <= 0 |  | met |
| D6: what power-up or an abort leaves in OUT, against the same part powered from t = 0 | pwrup.out_shift_mv (6 values) | 0 | 0 | 0 | <= 0.05 | mV | met |
| D6: AVDD current while VDDL is absent, within the supply row's bound | pwrup.iavdd_pre_ua_a (6 values) | 1024 | 1046 | 1075 | <= 1400 | uA | met |
| input-referred noise density at 100 kHz, an estimate from .noise with the bench's sources (reported) | char.noise_100k_nv (6 values) | 14.25 | 17.07 | 20.96 | none | nV/rtHz | reported |
| input-referred noise density at 1 MHz, an estimate from .noise with the bench's sources (reported) | char.noise_1m_nv (6 values) | 13.85 | 16.65 | 20.5 | none | nV/rtHz | reported |
| input-referred noise integrated from 10 Hz to 10 MHz, an estimate from .noise with the bench's sources (reported) | char.noise_rms_uv (6 values) | 44.32 | 53.47 | 66.27 | none | uV | reported |
| supply rejection at 100 kHz, input-referred (reported) | char.psrr_100k_db (6 values) | 80.44 | 82.69 | 84.53 | none | dB | reported |
| supply rejection at 1 MHz, input-referred (reported) | char.psrr_1m_db (6 values) | 60.82 | 63.12 | 64.88 | none | dB | reported |
| common-mode rejection at 100 kHz with the bench's 50 Ohm / 1 Ohm sources (reported) | char.cmrr_100k_db (6 values) | 56.84 | 57.87 | 59.24 | none | dB | reported |
| common-mode rejection at 1 MHz with the bench's sources (reported) | char.cmrr_1m_db (6 values) | 56.84 | 57.88 | 59.23 | none | dB | reported |
| lowest SNSP with the incremental gain within 1% (reported) | char.vin_min_mv (6 values) | -54.96 | -51.25 | -43.46 | none | mV | reported |
| highest SNSP with the incremental gain within 1% (reported) | char.vin_max_mv (6 values) | 483.4 | 549.8 | 613.4 | none | mV | reported |
| OUT at the lowest linear input (reported) | char.vout_min_v (6 values) | 0.1283 | 0.1481 | 0.1863 | none | V | reported |
| OUT at the highest linear input (reported) | char.vout_max_v (6 values) | 2.814 | 3.146 | 3.462 | none | V | reported |
| VDDL current with the trim idle (reported) | supply.ivddl_ua (tt) | 0.000317 | 0.000317 | 0.000317 | none | uA | reported |
| R1: comparator kickback at the decision, at OUT, over the mismatch set | trim.kick_mv | | | | <= 0.25 | mV | not run on this source |
| second review, case 2: correction at code 0 reaches -12 mV (sense input, 27 C) | trim.trim_span_lo_mv | | | | <= -12.0 | mV | not run on this source |
| second review, case 2: correction at code 31 reaches +12 mV (sense input, 27 C) | trim.trim_span_hi_mv | | | | >= 12.0 | mV | not run on this source |
| second review, case 2: smallest step of the 32-code transfer, 0.8 mV - 1/4 LSB | trim.trim_step_min_mv | | | | >= 0.6 | mV | not run on this source |
| second review, case 2: largest step of the 32-code transfer, 0.8 mV + 1/4 LSB | trim.trim_step_max_mv | | | | <= 1.0 | mV | not run on this source |

### Model

The real-number model (model/csa_model.sv) with its parameters from the block
simulations of the model bench at each corner (extracted leaves), against the
transistors' settling, worst of codes 0, 16 and 31, and their recovery from each
rail: `make check` on commit 4f4915a.

| corner | G (V/V) | F_T (MHz) | F_C (MHz) | PM (deg) | tau_f (ns) | R_D | tau_d (ns) | SR rise (V/us) | SR fall (V/us) | T_SAT low (ns) | T_SAT high (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.988 | 19.02 | 19.19 | 81.08 | 7.208 | 1 | 3.777 | 85.65 | 129 | 12.23 | 16.11 |
| ss_hot | 4.989 | 13.92 | 13.94 | 83.2 | 8.908 | 1 | 5.158 | 77.2 | 102.9 | 11.31 | 19.89 |
| ss_cold | 4.989 | 19.55 | 21.65 | 86.76 | 8.647 | 1 | 2.312 | 80.35 | 120.2 | 11.6 | 18.14 |
| ff_cold | 4.987 | 24.83 | 24.51 | 77.09 | 5.777 | 1 | 3.375 | 93.6 | 156.5 | 12.91 | 12.72 |
| ff_hot | 4.987 | 17.5 | 16.29 | 74.22 | 5.949 | 1.003 | 6.08 | 86.47 | 127.7 | 10.21 | 15.14 |
| ff_wcs_cold | 4.989 | 20.62 | 22.69 | 86.02 | 8.647 | 1 | 3.119 | 84.29 | 127.7 | 14.89 | 14.83 |

| corner | settle, model (ns) | settle, transistors (ns) | difference (%) | recovery from high, model (ns) | transistors (ns) | recovery from low, model (ns) | transistors (ns) | larger difference (%) | swing excess (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 54.1 | 54.11 | 1.18 | 64.45 | 67.04 | 60.95 | 61.55 | 3.863 | 0 |
| ss_hot | 71.65 | 71.53 | 1.008 | 84.75 | 84.45 | 78.15 | 76.62 | 2.002 | 0 |
| ss_cold | 63.35 | 63.09 | 3.104 | 75.4 | 78.75 | 69.25 | 70.32 | 4.256 | 0 |
| ff_cold | 40.25 | 40.17 | 1.371 | 48.3 | 51.67 | 46.6 | 47.61 | 6.52 | 0 |
| ff_hot | 43.7 | 43.52 | 4.734 | 55.85 | 51.33 | 49.3 | 45.85 | 8.804 | 0 |
| ff_wcs_cold | 61.45 | 61.25 | 3.562 | 69.25 | 74.63 | 70.4 | 71.26 | 7.209 | 0 |

<!-- tables: end -->

### Figures beyond the rows

From the char and supply benches of the run named in the extracted-leaves table (code
16, inputs at 50 mV DC):

<!-- char: begin -->
<!-- generated by scripts/tables.tcl -->

| corner | noise 100 kHz (nV/rtHz) | noise 1 MHz (nV/rtHz) | noise 10 Hz-10 MHz (uV rms) | PSRR 100 kHz (dB) | PSRR 1 MHz (dB) | CMRR 100 kHz (dB) | CMRR 1 MHz (dB) | input min (mV) | input max (mV) | OUT min (V) | OUT max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 17.01 | 16.6 | 53.3 | 82.96 | 63.39 | 57.87 | 57.82 | -51.25 | 549.7 | 0.1481 | 3.145 |
| ss_hot | 20.9 | 20.44 | 66.1 | 80.77 | 61.1 | 59.24 | 59.12 | -43.46 | 484.9 | 0.1863 | 2.821 |
| ss_cold | 15.3 | 14.92 | 48.01 | 84.58 | 65.19 | 58.47 | 58.4 | -54.76 | 493.5 | 0.1305 | 2.865 |
| ff_cold | 14.2 | 13.8 | 44.16 | 84.87 | 65.05 | 56.84 | 56.8 | -54.53 | 611.7 | 0.1324 | 3.454 |
| ff_hot | 19.5 | 19.04 | 61.06 | 80.69 | 61.05 | 56.99 | 56.93 | -44.38 | 483.3 | 0.1831 | 2.813 |
| ff_wcs_cold | 15.1 | 14.76 | 47.47 | 83.47 | 65.02 | 58.88 | 58.81 | -54.96 | 613.3 | 0.1283 | 3.462 |

Idle VDDL current at tt (supply bench, trim idle, engine's outputs static; the engine's own cells are not in this run): 0.000307 uA.

Noise: input-referred, an estimate from .noise (ngspice has no periodic noise analysis; the comparator is held in reset), the bench's 50 Ohm sources' own noise included.

Input range: where the incremental gain stays within 1% of its value at 50 mV (SNSP swept, SNSN at 0 V); OUT min and max are OUT at those ends.

<!-- char: end -->

CMRR is that of the macro with the bench's source impedances (50 Ohm on SNSP, 1 Ohm on
SNSN): the unequal sources unbalance the gain network by 49 Ohm in 5 kOhm, which sets
it; the network's own units are equal.

### Offset budget

At the sense input, one sigma. Measured: doc/offset_budget.md (`make offset-split` on commit 6747a8a,
benches/offset_split.sp: the schematic at tt, seeds 1 to 100, the kit's mismatch on one
group of devices at a time). Pelgrom estimates beside it from the kit's matching
constants (hv pmos 4.5 mV um, hv nmos 7 mV um, sigma of Vt per device), referred
through the design's ratios (op-amp input x 6/5; comparator at OUT / 5):

| contributor | Pelgrom estimate | measured, one group on (100 draws) |
|---|---|---|
| input pair, 2 x 300 um2 pmos: 0.26 mV each, 0.37 mV across the pair | 0.44 mV | 0.65 mV |
| mirror load, 2 x 300 um2 nmos: 0.57 mV across, over gm_pair (1 + gm_mirror R_deg)/gm_mirror, about 3 with I_D R_deg = 0.12 V | about 0.2 mV | 0.19 mV |
| degeneration units, trim segments and their switches | (rsil units of 137 um2) | 0.04 mV |
| gain network, rppd ratio | 0.1% x VREF/5 = 0.08 mV | 0.20 mV |
| tail, bias and second stage | | 0.02 mV |
| comparator, 2 x 640 um2 pmos: 0.25 mV at OUT (preamp threshold; the latch's share not in it) | 0.05 mV | 0.07 mV |
| pair and mirror, root sum square | 0.48 mV | 0.67 mV |
| every group, root sum square | | 0.70 mV |
| every device at once | | 0.84 mV |

The untrimmed spread (every device at once) reads 1.7 times the pair-and-mirror
Pelgrom estimate. The rest comes from three places: the pair itself reads 1.5 times its
threshold-only estimate (the kit draws threshold, mobility, width and length per
device; their shares were not separated); the gain
network adds 0.20 mV (its ratio mismatch moves the VREF/6 point that the two inputs
compare); and the draws with every device on spread 1.2 times the groups' root sum
square, within what 100 draws resolve for two independent sets (the kit's draws are
not the same device by device when other devices are switched off). With the leaves
extracted, the trim bench's 30 samples read 0.45 mV (run named in the table above;
0.59 mV on commit 2df269c, whose draws differ: doc/design_review.rst, R4);
the mismatch record (doc/montecarlo.md, `make montecarlo`: 100 further seeds at tt and
30 at each of the ss and ff process corners) reads 0.53 mV over its 100 tt parts.

The mean offset, +0.62 mV in every draw, is not mismatch: the gain network draws
VREF/6R = 13.3 uA out of SNSP at 0 V input, and the bench's 50 Ohm source on SNSP
(against 1 Ohm on SNSN) turns it into 0.65 mV. With 1 Ohm on both, the nominal offset
is -0.03 mV (a one-off run of benches/offset_split.sp with Rsnsp = 1 Ohm and mismatch
off, schematic, before commit 758196f; not kept or repeated). A source impedance R_s
on SNSP adds 13.3 uV per Ohm; the trim removes it when the tester's source matches the
application's.

After the trim (27 C) the residual is the quantisation (+-0.4 mV), the comparator's
mismatch, the kick at the decision and the decision noise (an estimate from .noise,
as ngspice has no periodic noise analysis), read by rows offset_trimmed_27, _cold and
_hot. Their spread and tails over 160 further parts, with observed counts beyond each
limit and their 95% bounds, and two-sided normal fits at -40 and 125 C, are in
[the mismatch record](montecarlo.md) and its histogram:

![signed trimmed offsets](montecarlo_hist.png)

## 6. Curves

Each from the run named in the extracted-leaves table; `make curves` after that run
(scripts/curves.tcl and scripts/curves/*.gp, gnuplot) wrote them.

![step response](step.png)

Step response, 20 -> 80 mV at the sense input, code 16, six corners (settle bench,
extracted leaves).

![loop gain](loop_gain.png) ![loop phase](loop_phase.png)

Loop gain and phase, code 16, comparator in reset (loop bench, extracted leaves).

![trim transfer](trim_transfer.png)

Offset at the sense input against code at 27 C, and at codes 0, 31 and the trimmed
code at -40 and 125 C, one part (trim bench, sample 1, extracted leaves).

![offset histogram](offset_hist.png)

Offset before the trim (code 16) and after it (27 C, absolute plus the decision-noise
estimate) over the 30 parts of the mismatch set (trim bench, extracted leaves).
The mismatch record over 160 further parts is doc/montecarlo.md.

![ramp](ramp.png)

The 1 MHz sense ramp at tt after the trim, third period, against the ideal 0.4 V +
5 V(gen) (top bench, extracted leaves).

## 7. The model

model/csa_model.sv, for the controller's top-level simulation (Icarus or Verilator):

    OUT(s) = [G D(s) / (1 + s tau_f)] [T(s) / (1 + T(s))] (v_s + V_OS - (c - 16) LSB) + VREF
    T(s)   = (w_t / s) (1 + s tau_f) / ((1 + s/p) (1 + s/p2))
    D(s)   = (1 + s R_D tau_d) / (1 + s tau_d)

with the integrator's rate SR tanh(w_t e / SR), SR the large-signal slew rate of the
direction (SR_RISE, SR_FALL); the trim interface through rtl/trim_engine.sv and the
comparator's threshold VTH. At the rails every state that stage 2 passes on stays
within V_OL..V_OH, while the integrator runs on past the rail by SR T_SAT, as the
first stage's output does while OUT is pinned: leaving a rail then waits until the
integrator is back, up to T_SAT after the deepest saturation. Its parameters at a
corner come from model/blocks.sp: gain and swing by a DC sweep, tau_f from the gain
network alone, the loop gain's integrator constant F_T, crossover F_C and phase
margin PM at codes 0, 16 and 31, the doublet D from the closed loop at code 16 divided
by the model's form (its rise R_D up to twice the crossover, tau_d where it is half
way in dB; 1.00 on the ground side, where the network's two sides balance, and about
1.04 on the high-side variant, section 8), SR_RISE and SR_FALL the largest slopes of OUT into
and out of the high rail, and T_SAT at each rail the time from the reversal of the
op-amp's inputs until OUT1 is back where OUT leaves the rail, after 400 ns there; p
and p2 follow from F_C and PM in closed form (comments in the model). The model's
tables in section 5 hold them per corner, with the agreement on settling and on the
recovery from each rail (doc/failures.md item 43: what the model did at the rails
before). The long records (DC transfer
over 0..300 mV, the 32-code transfer at -40, 27 and 125 C) are in model_records.md
(`make records`, the model's figures).

## 8. The high-side variant (erdel_sense_hs)

A second macro on the same 3.3 V devices for a sense resistor in the supply path of
the buck's high-side switch: SNSP and SNSN ride at a common mode V_CM from 2.0 V up to
AVDD, with the ground-side macro's differential range (-20 to +300 mV), gain (5.00
V/V), reference (VREF 0.4 V), output, trim procedure (the tester shorts the inputs,
here at V_CM = AVDD) and pins. Its sign-off is signoff/erdel_sense_hs.toml (the
locked erdel_sense_hs.limits.toml: the same rows and corners as the ground side's,
every bench with the sense inputs at V_CM = AVDD, the least headroom), on the
variant's own leaves as drawn in xschem (not drawn in layout yet) and the ground
side's drawn comparator, shifters and bias, extracted. The benches are the ground
side's decks: benches/high_side.spice sets hs = 1 and vcm = AVDD, and
benches/levels.spice then wraps csa_analog_hs, csa_amp_hs and gain_net_hs as the
decks' dut, dut_amp and dut_net. The trim engine's logic and flow rows stay with
erdel_sense: one RTL serves both.

```
 IBIAS -->[bias_dist]--PB------------------+--------------------+
                                           |                    |
 SNSP --+   +--------------+   AP   +------v---------+  +-------v--------+
 (V_CM) +-->| gain_net_hs  |------->| csa_core_hs    |  | stage2_hs      |
 SNSN --+-->| R = 39 kOhm  |   AN   | NMOS pair on an|->| PMOS CS        |--+--> OUT
 VREF --+-->| R : 5R, Cf   |------->| NMOS tail, PMOS| 1| NMOS source,   |  |
        |   +------^-------+        | mirror, rsil   |  | own NMOS bias; |  |
        |          +--------------- | degen + 5b trim|  | Cc, Rz; CP     |  |
        |                           +------^---------+  +----------------+  |
        |                     T/TB[4:0] from ls_up (as the ground side)     |
        +------ cmp_strongarm, ls_up, ls_dn, trim_engine: the ground side's |
```

| block | what it is | file |
|---|---|---|
| gain_net_hs | twelve identical rppd units 1 x 150 um (R = 38.7 kOhm), R : 5R as gain_net; Cf 7.75 x 7.75 um cmim across each 5R | design/xschem/gain_net_hs.sch |
| csa_core_hs | hv NMOS pair 90 um / 1 um on a 10 x (10/2 um) NMOS tail (100 uA, its bias NB from a PB unit into an NMOS diode, 0.6 pF on NB); PMOS mirror 150 um / 1 um with rsil degeneration to AVDD (ten 125 Ohm units a side) and the 5-bit trim at the AVDD end: rsil units 2 x 4.1 um (18.8 Ohm) shorted by hv PMOS switches (three times the ground side's width for the same Ron) | design/xschem/csa_core_hs.sch, trim_leg_hs.sch (typed out by trim_leg.tcl) |
| stage2_hs | PMOS common source 340 um / 0.5 um at 800 uA, NMOS source load 80 x (5/1 um) from its own NMOS bias (a PB unit into a diode, 0.3 pF), Miller Cc 0.94 pF with Rz 1.6 kOhm, CP 0.15 pF from its gate to AVDD | design/xschem/stage2_hs.sch |
| csa_amp_hs, csa_analog_hs | the levels above, the same ports as csa_amp and csa_analog | design/spice/ |

**Why these sizes.** With R eight times the ground side's (the input current, below),
the network's closed-loop pole 5R Cf = R C_in (Cf balancing the input capacitance)
comes near 20 ns, so the pair's gate is held to 0.20 pF and the units to 1 um wide
(2 um units' substrate capacitance slowed the step past 100 ns); stage 2 has its own
NMOS bias, since OUT's step through its 80 current sources' gate-drain capacitance
moved a bias shared with the tail (doc/failures.md item 46). Leg A, on the diode
side, keeps a unit in where c[k] = 1 (its PMOS switches take T[k]), leg B takes
TB[k]: a higher code adds degeneration on the diode side, the output side's current
rises, and OUT falls, so the ground side's engine and comparator serve as they are
(finding F2). The pair at L = 1 um and half the ground side's fixed degeneration keep
the drift of OUT1 - DA, and with it of the offset, to +0.27 mV at 125 C with no
mismatch (item 48). CP holds stage 2's gate to AVDD through the supply bounce of the
comparator's decision, which the PMOS stage, unlike the ground side's NMOS one, passes
to OUT (scratch runs of the top bench at ff_cold with Cf 8u: the kickback at OUT 0.26
mV without CP and 0.15 mV with the bench's AVDD source at 1 mOhm in place of 1 Ohm,
0.18 mV with CP; with Cf 7.75u the CI run reads 0.246 mV, limit 0.25; a CP of 0.6 pF
read 0.16 mV but put tt's overshoot on the 1% band, doc/failures.md item 50). The model needs one term more than the ground side's:
the two sides' input capacitances differ, and the closed loop rises 4% over its one
pole near the crossover; model/blocks.sp measures that doublet (R_D, tau_d) and the
model carries it (section 7).

**Pins and conditions.** The pins of section 2, with these differences: SNSP and SNSN
at V_CM = 2.0 V to AVDD; each carries (V_CM - VREF)/6R into the network, 12.7 uA
(SNSP) and 11.4 uA (SNSN, (V_CM - OUT)/6R) at V_CM = 3.3 V, OUT 0.65 V (an ngspice
operating point of the variant's schematics at tt, run by hand outside signoff before
commit 4f4915a, whose netlists differ only in two capacitors, Cf and CP); that current flows out at VREF (SNSP's side) and OUT. Sources on SNSP and
SNSN should be equal: a difference of dR Ohm adds dR x 12.7 uV at the sense input,
which the trim removes only for the tester's own sources. The VREF pin sinks 12.7 uA:
its source impedance times that, over 5, appears at the sense input.

### The input current's offset budget (F1)

At the sense input, V_CM = AVDD = 3.3 V, tt. The bench's sources are 50 Ohm on SNSP
and VREF and 1 Ohm on SNSN. I = 12.7 uA (SNSP's side, operating point above); a =
+0.27 at 125 C, the trim's drift (the trim bench prints it as trim_drift_hot for
every sample).

| term | formula | at 27 C | at 125 C, code trimmed at 27 C |
|---|---|---|---|
| VREF pin lifted by the network's current | I x 50 Ohm / 5 | +0.13 mV, not trimmed (the comparator compares OUT with the lifted pin) | +0.13 mV |
| the sources' 49 Ohm difference | 50 x 12.7 uA - 1 x 11.4 uA = 0.62 mV | trimmed | a x 0.62 = +0.17 mV |
| the network's ratio error (kit mismatch, 0.16% sigma a side: 25 seeds of the kit's mismatch model on one side's six units, run by hand, schematic) | (V_CM - VREF)/6 x sigma x sqrt 2 | 1.06 mV sigma, trimmed | a x 1.06 = 0.29 mV sigma |

Against the trim bench's figures (30 samples, the run named with the tables below):
the offset at code 16 with no mismatch moved +0.25 mV from 27 to 125 C in the fit of
the samples' hot offsets (doc/failures.md item 49), which is the 0.17 mV source term
and 0.1 mV of OUT1 - DA drift; the slope of the hot offset against each part's
untrimmed offset is -0.27, i.e. -a: every contributor whose offset holds with
temperature (the pair's thresholds, the network's ratio) leaves -a times itself at
125 C, and the variant's untrimmed spread (sigma 1.46 mV over the CI run's 30
samples and 1.8 to 2.5 mV over other draws, three to five times the ground side's
0.45 mV in the same run) makes that the largest term. Row offset_trimmed_hot is missed (1 of 30 parts
over 1.5 mV; signoff/pending); the 27 and -40 C rows are met.

<!-- tables hs: begin -->
<!-- generated by scripts/tables.tcl from the run named below; do not edit by hand -->

#### Rows

The variant's own leaves (gain_net_hs, csa_core_hs, stage2_hs) as drawn in xschem,
the ground side's comparator, shifters and bias extracted from their layouts, the
routes between blocks estimated in the levels above, sense inputs at V_CM = AVDD:
`make check` (the CI run) on commit 4f4915a, signoff/erdel_sense_hs.toml, six
corners (the trim rows: 30 mismatch samples at tt).

| parameter | figure | min | typical | max | limit | unit | status |
|---|---|---|---|---|---|---|---|
| 1% settling after a 20 to 80 mV input step (sense inputs at V_CM = AVDD) | settle.settle_ns (6 values) | 61.69 | 61.69 | 96.51 | <= 120 | ns | met |
| closed-loop gain, 5.00 V/V within 1.5% (sense inputs at V_CM = AVDD) | gain.gain_vv (6 values) | 4.991 | 4.992 | 4.994 | >= 4.925, <= 5.075 | V/V | met |
| input offset after trim at 27 C, comparator mismatch included | trim.offset_27_mv (30 values) | 0.1156 | 0.2886 | 0.6961 | <= 1.0 | mV | met |
| input offset at -40 C with the code trimmed at 27 C | trim.offset_cold_mv (30 values) | 0.1048 | 0.2091 | 0.8185 | <= 1.5 | mV | met |
| input offset at 125 C with the code trimmed at 27 C | trim.offset_hot_mv (30 values) | 0.2089 | 0.6483 | 1.569 | <= 1.5 | mV | missed (pending) |
| input offset before trim (reported, no limit) | trim.offset_untrimmed_mv (30 values) | -2.713 | 0.04405 | 2.538 | none | mV | reported |
| phase margin of the gain-of-5 loop | loop.pm_deg (6 values) | 68.91 | 75.55 | 81.22 | >= 55 | deg | met |
| analog supply current with trim idle | supply.iavdd_ma (tt) | 1.046 | 1.046 | 1.046 | <= 1.4 | mA | met |
| whole circuit on transistors: the trim search completes | top.trim_done (6 values) | 1 | 1 | 1 | >= 1 |  | met |
| 1 MHz 20-80 mV ramp reproduced, error in % of the 400 mV swing, typical | top.ramp_err_pct (tt) | 0.0573 | 0.0573 | 0.0573 | <= 2.0 | % | met |
| 1 MHz 20-80 mV ramp reproduced, error in % of the 400 mV swing, every corner | top.ramp_err_pct (6 values) | 0.0448 | 0.0573 | 0.0615 | <= 3.0 | % | met |
| best-fit delay of the reproduced ramp | top.fit_delay_ns (6 values) | 19.2 | 22.1 | 26 | <= 30 | ns | met |
| real-number model against transistors on 1% settling time | model.settle_err_pct (6 values) | 0.338 | 0.338 | 4.466 | <= 10 | % | met |
| stretch: 1% settling within 80 ns | settle.settle_ns (6 values) | 61.69 | 61.69 | 96.51 | <= 80 | ns | missed (stretch) |
| stretch: output slew rate | slew.slew_vus (6 values) | 20.02 | 26.39 | 34.16 | >= 20 | V/us | met (stretch) |
| R1: comparator kickback, change of OUT - VREF at the decision of bit 0, at OUT, whole circuit | top.kick_mv (6 values) | 0.1256 | 0.1792 | 0.246 | <= 0.25 | mV | met |
| R5: input pair V_SD (V_DS on the high side) minus V_DSsat with the inputs at the common mode (0 V; V_CM = AVDD on the high side) | gain.pair_vsd_margin_mv (6 values) | 379.5 | 510.1 | 624.8 | >= 0 | mV | met |
| the model against the transistors on the recovery from each rail (SNSP 0.8 V for 100 ns, past V_OH; -0.1 V for 400 ns, below V_OL): time to within 1% of the way from the rail, the larger error of the two | model.recovery_err_pct (6 values) | 2.766 | 10 | 44.88 | <= 10 | % | missed (pending) |
| how far any state of the model that stage 2 passes on leaves V_OL..V_OH in the rails run (0: none) | model.swing_excess_mv (6 values) | 0 | 0 | 0 | <= 0 | mV | met |
| the model's 1% settling, 20 to 80 mV, worst of codes 0, 16, 31, at the settling row's limit | model.settle_ns_model (6 values) | 61.9 | 61.9 | 92.2 | <= 120 | ns | met |
| D6, E5: the fuse code at the trim switches after power-up in either order and after an aborted search, from random flop states | pwrup.code_err (6 values) | 0 | 0 | 0 | <= 0 |  | met |
| E5: the comparator clock low wherever TRIM_EN is low, also after aborting with it high | pwrup.ck_err (6 values) | 0 | 0 | 0 | <= 0 |  | met |
| D6: what power-up or an abort leaves in OUT, against the same part powered from t = 0 | pwrup.out_shift_mv (6 values) | 0 | 0 | 0 | <= 0.05 | mV | met |
| D6: AVDD current while VDDL is absent, within the supply row's bound | pwrup.iavdd_pre_ua_a (6 values) | 1014 | 1039 | 1069 | <= 1400 | uA | met |
| input-referred noise density at 100 kHz, an estimate from .noise with the bench's sources (reported) | char.noise_100k_nv (6 values) | 34.91 | 41.86 | 51.11 | none | nV/rtHz | reported |
| input-referred noise density at 1 MHz, an estimate from .noise with the bench's sources (reported) | char.noise_1m_nv (6 values) | 33.51 | 40.26 | 49.22 | none | nV/rtHz | reported |
| input-referred noise integrated from 10 Hz to 10 MHz, an estimate from .noise with the bench's sources (reported) | char.noise_rms_uv (6 values) | 107.7 | 130.5 | 161.4 | none | uV | reported |
| supply rejection at 100 kHz, input-referred (reported) | char.psrr_100k_db (6 values) | 57.48 | 62.04 | 64.87 | none | dB | reported |
| supply rejection at 1 MHz, input-referred (reported) | char.psrr_1m_db (6 values) | 39.37 | 42.4 | 44.93 | none | dB | reported |
| common-mode rejection at 100 kHz with the bench's 50 Ohm / 1 Ohm sources (reported) | char.cmrr_100k_db (6 values) | 63.33 | 73.89 | 86.94 | none | dB | reported |
| common-mode rejection at 1 MHz with the bench's sources (reported) | char.cmrr_1m_db (6 values) | 63.63 | 74 | 83 | none | dB | reported |
| lowest SNSP with the incremental gain within 1% (reported) | char.vin_min_mv (6 values) | -47.81 | -43.35 | -36.18 | none | mV | reported |
| highest SNSP with the incremental gain within 1% (reported) | char.vin_max_mv (6 values) | 448.5 | 516.5 | 583.7 | none | mV | reported |
| OUT at the lowest linear input (reported) | char.vout_min_v (6 values) | 0.1639 | 0.185 | 0.2233 | none | V | reported |
| OUT at the highest linear input (reported) | char.vout_max_v (6 values) | 2.641 | 2.978 | 3.315 | none | V | reported |
| VDDL current with the trim idle (reported) | supply.ivddl_ua (tt) | 0.000307 | 0.000307 | 0.000307 | none | uA | reported |
| R1: comparator kickback at the decision, at OUT, over the mismatch set | trim.kick_mv (30 values) | 0.1744 | 0.1794 | 0.1821 | <= 0.25 | mV | met |
| second review, case 2: correction at code 0 reaches -12 mV (sense input, 27 C) | trim.trim_span_lo_mv (30 values) | -14.09 | -13.59 | -13.03 | <= -12.0 | mV | met |
| second review, case 2: correction at code 31 reaches +12 mV (sense input, 27 C) | trim.trim_span_hi_mv (30 values) | 12.27 | 12.8 | 13.25 | >= 12.0 | mV | met |
| second review, case 2: smallest step of the 32-code transfer, 0.8 mV - 1/4 LSB | trim.trim_step_min_mv (30 values) | 0.754 | 0.8212 | 0.8709 | >= 0.6 | mV | met |
| second review, case 2: largest step of the 32-code transfer, 0.8 mV + 1/4 LSB | trim.trim_step_max_mv (30 values) | 0.8254 | 0.8626 | 0.8979 | <= 1.0 | mV | met |

#### Model

The real-number model with its parameters from the variant's own block simulations
(model/blocks.sp at each corner), against the transistors: the same run.

| corner | G (V/V) | F_T (MHz) | F_C (MHz) | PM (deg) | tau_f (ns) | R_D | tau_d (ns) | SR rise (V/us) | SR fall (V/us) | T_SAT low (ns) | T_SAT high (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.992 | 19.21 | 15.02 | 77.36 | 14.95 | 1.041 | 22.64 | 96.38 | 74.31 | 23 | 4.011 |
| ss_hot | 4.994 | 13.96 | 11.97 | 80.23 | 18.66 | 1.034 | 27.61 | 74.33 | 57.28 | 24.64 | 4.054 |
| ss_cold | 4.992 | 18.85 | 16.11 | 82.67 | 18.11 | 1.034 | 27.37 | 82.7 | 64.06 | 27.46 | 3.198 |
| ff_cold | 4.991 | 24.86 | 17.51 | 73.49 | 11.85 | 1.051 | 18.24 | 118.5 | 86.93 | 20.09 | 3.921 |
| ff_hot | 4.992 | 17.69 | 13 | 71.02 | 12.21 | 1.052 | 18.24 | 95.23 | 71.39 | 18.05 | 4.056 |
| ff_wcs_cold | 4.992 | 20.73 | 17.17 | 82.45 | 18.11 | 1.034 | 27.25 | 96.22 | 77.71 | 23.33 | 4.41 |

| corner | settle, model (ns) | settle, transistors (ns) | difference (%) | recovery from high, model (ns) | transistors (ns) | recovery from low, model (ns) | transistors (ns) | larger difference (%) | swing excess (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 61.9 | 61.69 | 0.338 | 94.8 | 100.6 | 117.8 | 107.1 | 10 | 0 |
| ss_hot | 87.3 | 86.36 | 1.09 | 91.1 | 88.95 | 131.3 | 90.66 | 44.88 | 0 |
| ss_cold | 81.1 | 80.26 | 1.049 | 84.3 | 83.44 | 109.8 | 86.79 | 26.52 | 0 |
| ff_cold | 76.5 | 77.33 | 1.075 | 89.2 | 99.02 | 100.6 | 91.82 | 9.914 | 0 |
| ff_hot | 92.2 | 96.51 | 4.466 | 103.7 | 104.6 | 114.2 | 111.1 | 2.766 | 0 |
| ff_wcs_cold | 78.9 | 77.98 | 1.176 | 77.95 | 61.21 | 106.9 | 80.97 | 32.02 | 0 |

#### Figures beyond the rows

| corner | noise 100 kHz (nV/rtHz) | noise 1 MHz (nV/rtHz) | noise 10 Hz-10 MHz (uV rms) | PSRR 100 kHz (dB) | PSRR 1 MHz (dB) | CMRR 100 kHz (dB) | CMRR 1 MHz (dB) | input min (mV) | input max (mV) | OUT min (V) | OUT max (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 41.86 | 40.26 | 130.5 | 62.04 | 42.4 | 73.89 | 74 | -43.35 | 516.5 | 0.185 | 2.978 |
| ss_hot | 51.11 | 49.22 | 161.4 | 57.48 | 39.37 | 63.33 | 63.63 | -36.18 | 448.5 | 0.2233 | 2.644 |
| ss_cold | 38.4 | 36.94 | 120.3 | 61.66 | 42.02 | 73.12 | 73.35 | -46.59 | 454.1 | 0.1685 | 2.666 |
| ff_cold | 34.91 | 33.51 | 107.7 | 64.87 | 44.93 | 86.94 | 83 | -47.21 | 582.8 | 0.1643 | 3.307 |
| ff_hot | 46.49 | 44.72 | 144.5 | 61.34 | 42.02 | 71.7 | 71.8 | -37.12 | 449 | 0.2163 | 2.641 |
| ff_wcs_cold | 38.1 | 36.83 | 119.8 | 62.31 | 42.88 | 71.26 | 71.5 | -47.81 | 583.7 | 0.1639 | 3.315 |

Idle VDDL current at tt (supply bench, trim idle, engine's outputs static; the engine's own cells are not in this run): 0.000307 uA.

Noise: input-referred, an estimate from .noise (ngspice has no periodic noise analysis; the comparator is held in reset), the bench's 50 Ohm sources' own noise included.

Input range: where the incremental gain stays within 1% of its value at 50 mV (SNSP swept, SNSN at 0 V); OUT min and max are OUT at those ends.

<!-- tables hs: end -->

**Common mode.** doc/crossings.md (`make crossings` on commit 3f0d615, outside CI,
the variant's schematics) holds its gain, loop and settling at V_CM = 2.0 V and AVDD -
0.3 V at the six corners of its sign-off (every binding row met: settle 96.3 ns and
phase margin 68.8 deg worst), the process crossings at V_CM = AVDD, and the trimmed
offset of a part trimmed at V_CM = AVDD when it runs at the other two common modes
(30 samples, tt, 27 C): -0.81 to +1.30 mV at 2.0 V and -0.31 to +0.67 mV at AVDD - 0.3
V, at most 0.89 mV from its offset at AVDD. The budget above predicts the ratio
term's share: (3.3 - 2.0)/6 x 0.155% x sqrt 2 = 0.48 mV sigma for the move to 2.0 V.
