# erdel-sense

A trimmed, fast current-sense amplifier hard macro for the peak-current loop of a
1 MHz buck controller, on IHP SG13G2 (sg13_hv MOS on a 3.0-3.6 V analog supply, rppd
and rsil resistors, cap_cmim; trim logic on 1.08-1.32 V; -40 to 125 C).

    OUT = VREF + 5 (SNSP - SNSN),   VREF = 0.4 V (bench-supplied)

It amplifies the voltage across a ground-side sense resistor by 5.00 V/V and settles
to 1% within 120 ns. Its offset is nulled the way the classic bipolar op-amps were
balanced: by unbalancing the source-degeneration resistors of the first stage's
current-mirror load, with a 5-bit rsil segment array (+-12 mV at the sense input in
0.8 mV steps). In production the tester shorts the inputs and a SystemVerilog SAR
engine searches the code on a StrongARM comparator's decisions against VREF, then
presents the word to fuse.

## Block diagram

```
 IBIAS 10uA -->[bias_dist]--PB-----------------+----------------+-------------+
                                               |                |             |
 SNSP --+   +-----------+   AP   +-------------v--+  +----------v--+          |
        +-->| gain_net  |------->| csa_core       |  | stage2      |          |
 SNSN --+-->| rppd R:5R |   AN   | PMOS pair      |->| NMOS CS     |--+--> OUT (5 pF)
 VREF --+-->| Cf || 5R  |------->| NMOS mirror,   |  | Cc + Rz     |  |
        |   +-----^-----+        | rsil degen.    |  +-------------+  |
        |         +------------- | + 5-bit trim --|------feedback----+
        |                        +-------^--------+                   |
        |                        T/TB[4:0] (AVDD)                     |
        |        [ls_up x5] <--- C[4:0] ---+                          |
        |                                  |     +----------------+   |
        +----------------------------- INN |---->| cmp_strongarm  |<--+ INP
                 [ls_up] -- CK (AVDD) -----|---->| 2-stage preamp,|
                                           |     | latch, SR latch|
                                           |     +-------+--------+
                                           |          [ls_dn] --> DEC (VDDL)
                   +-----------------------+--------------+
 TCLK RST_N TRIM_EN| trim_engine (SystemVerilog, VDDL)    |--> WORD[4:0], DONE
 FUSE[4:0] ------->| SAR on DEC; idle code = FUSE ^ 10000 |
                   +--------------------------------------+
```

| block | file | what it is |
|---|---|---|
| bias_dist | design/xschem/bias_dist.sch | NMOS diode on IBIAS, 1:1 into the PMOS diode PB |
| csa_core | design/xschem/csa_core.sch, trim_leg.sch; layout/csa_core.tcl | PMOS pair 300u/1u, NMOS mirror 300u/1u with rsil degeneration (ten 244 Ohm units a side), binary rsil trim segments with hv NMOS shorting switches (Ron = 0.24 of each segment) at the VSS end of each leg; drawn in Magic, common-centroid (doc/csa_core_layout.png) |
| stage2 | design/xschem/stage2.sch | NMOS common source at 800 uA, PMOS load from PB, Cc 0.94 pF cmim with Rz 1.6 kOhm rppd |
| gain_net | design/xschem/gain_net.sch | 12 identical 5 kOhm rppd units (R : 5R), Cf 0.29 pF across each 5R |
| cmp_strongarm | design/xschem/cmp_strongarm.sch | cascoded PMOS preamp (640 um2 pair, 2.0 mV threshold below VREF), second preamp stage, StrongARM latch, NAND SR latch, CK buffer; the switching parts on a supply filtered by 1 kOhm and 2.4 pF |
| ls_up, ls_dn | design/xschem/ls_up.sch, ls_dn.sch | level shifters VDDL to AVDD (code bits, CK) and back (decision) |
| csa_amp, csa_analog | design/spice/*.spice | hand-written levels above: the op-amp, and every analog block joined |
| trim_engine | rtl/trim_engine.sv, rtl/trim_engine_cosim.sv | the SAR, and its d_cosim wrapper (one input vector, one output vector) |
| trim_engine_x | design/spice/trim_engine_x.spice | the engine in an ngspice run: bridges, d_cosim, kit standard-cell buffers on VDDL |

The leaves are drawn xschem schematics, the reasons for the sizes beside the
devices (doc/csa_core_schematic.png); the one regular array, the trim leg under each
mirror device, is typed out by design/xschem/trim_leg.tcl (the files say so). `make`
flattens each leaf's netlist to one subcircuit (scripts/flatten.tcl), as signoff reads
a cell. MOS junction areas and perimeters come from the kit's own formula: the kit
symbols leave as/ad/ps/pd at 0, and the kit's sg13_hv subcircuits then compute them
from w and ng; the drawn core's come from its extraction.

## Results

Every binding row of the specification, from one `signoff run signoff/erdel_sense.toml`
(`make check`, CI's `.ci/run` on a clean clone of commit 69dc744 with an empty HOME, 2026-12-25: 8 passed, 0 failed; later commits change only this README). All figures are from the **schematic**: the xschem
netlists of the leaves with estimated wire loads (cap_cpara) and the kit's junction
areas; nothing is drawn or extracted yet. Corners: tt (3.3 V, 27 C), ss_hot (3.0 V,
125 C), ss_cold (3.0 V, -40 C), ff_cold (3.6 V, -40 C); mismatch rows: 30 fixed seeds
at tt. Offsets are at the sense input.

| row | limit | worst figure | where | state | source |
|---|---|---|---|---|---|
| settle_1pct: 1% settling, 20 -> 80 mV step, worst of codes 0/16/31 | <= 120 ns | 77.6 ns | ss_hot | met on the schematic; binds on the extracted core: open (pending, settle_gain_extracted) | schematic |
| gain: closed-loop gain | 5.00 V/V +-1.5% | 4.991 V/V | ff_cold | met on the schematic; binds on the extracted core: open (pending, settle_gain_extracted) | schematic |
| offset_trimmed_27: after trim, comparator mismatch and the decision-noise estimate (0.06 mV rms) included | <= 1.0 mV | 0.465 mV | tt, sample 6 | met | schematic |
| offset_trimmed_cold: code trimmed at 27 C, at -40 C | <= 1.5 mV | 0.545 mV | tt, sample 11 | met | schematic |
| offset_trimmed_hot: code trimmed at 27 C, at 125 C | <= 1.5 mV | 0.849 mV | tt, sample 25 | met | schematic |
| offset_untrimmed (reported) | none | -1.16 to +2.50 mV | tt, 30 samples | reported | schematic |
| phase_margin: gain-of-5 loop, worst of codes 0/16/31, comparator in reset and latched | >= 55 deg | 64.9 deg | ff_cold | met | schematic |
| supply_current: AVDD, trim idle | <= 1.4 mA | 0.607 mA | tt | met | schematic |
| trim_completes: whole circuit, search through the engine | >= 1 | 1 | every corner | met | schematic |
| ramp_error_typical: 1 MHz 20-80 mV ramp | <= 2% | 0.034% | tt | met | schematic |
| ramp_error: the same at every corner | <= 3% | 0.050% | ff_cold | met | schematic |
| ramp_fit_delay: best-fit delay of the ramp | <= 30 ns | 27.0 ns | ss_hot | met | schematic |
| model_agreement | <= 10% | not built | | open (pending) | |
| logic_bench, logic_reset | 0 | not built | | open (pending) | |
| flow_routed, flow setup/hold slack at slow and fast | 0 violations, >= 0 ns | not built | | open (pending) | |
| stretch: settle_1pct_80ns | <= 80 ns | 77.6 ns | ss_hot | met (gates nothing) | schematic |
| stretch: slew | >= 20 V/us | 22.3 V/us | ss_hot | met (gates nothing) | schematic |

The project's own rows (signoff/erdel_sense.toml), for the design reviews' findings:
comparator kickback at OUT 0.161 mV worst (ff_cold, whole circuit; limit 0.25 mV, R1)
and 0.103 mV worst over the mismatch set; input-pair headroom 327 mV worst (ss_hot, R5);
trim transfer at 27 C over the mismatch set: code 0 at -13.15 mV or beyond, code 31 at
+12.32 mV or beyond, steps 0.781 to 0.869 mV (second review, case 2). All met on the
schematic in the same run.

The verdict of that run is SIGNOFF OPEN: every row that is met is met on the
schematic, and the rows of the parts not built yet (model, logic bench, reset test,
flow) stand in signoff/pending with the core's layout and the planted faults. It is
not a sign-off.

## Commands

- Main job, the whole circuit at the typical corner (trim, then the 1 MHz ramp):
  `make sim BENCH=top CORNER=tt`
- Tests: `make check` (tcltest files, then `signoff run` whole on every configuration
  in signoff/; prints signoff/pending and ends with `N passed, N failed`). CI runs
  `.ci/run`, which installs what it uses, runs `make` and then `make check`.
- Outside CI: `make crossings` (the crossing corners, doc/crossings.md) and
  `make plots` (the pictures of the core in doc/).

## Tools it needs

- **signoff**, the project's sign-off (`signoff help`). Only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that everything that fails stands in
  signoff/pending, which is not a sign-off.
- ngspice 45 (with XSPICE d_cosim and the kit's OSDI models), xschem, Magic, Netgen,
  KLayout, Verilator (d_cosim library through ngspice's vlnggen), Icarus Verilog,
  Yosys, Tcl with tcltest, GNU make, patch; the kit ihp-sg13g2 under $PDK_ROOT.

## Layout of the repository

```
design/xschem/   leaf cells (.sch, .sym); trim_leg.tcl types out the trim leg
design/spice/    levels above: csa_amp, csa_analog, trim_engine_x
layout/          csa_core.tcl (the drawn core, Magic), rules.tcl + rules.drc (two kit rules), plot.rb
rtl/             trim_engine.sv, trim_engine_cosim.sv
benches/         one ngspice deck per figure group; trim.tcl (the trim bench's command)
scripts/         rampfit.tcl, flatten.tcl, crossings.tcl, check.tcl (make check)
tests/           *.test (tcltest), cases/ (own inputs), faults/ (planted faults)
signoff/         *.limits.toml (locked copies), erdel_sense.toml, csa_core.toml, pending
crossings/       crossings.toml: corners outside the locked set, for make crossings
doc/             design_review.rst, failures.md, crossings.md (generated), core pictures
```
