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
| cmp_strongarm | design/xschem/cmp_strongarm.sch | cascoded PMOS preamp (640 um2 pair, 2.0 mV threshold below VREF), second preamp stage, StrongARM latch, NAND SR latch, CK buffer; the switching parts on a supply filtered by 250 Ohm and 5 pF |
| ls_up, ls_dn | design/xschem/ls_up.sch, ls_dn.sch | level shifters VDDL to AVDD (code bits, CK; a full latch with weak keepers, so it holds a rail state with VDDL absent) and back (decision) |
| csa_amp, csa_analog | design/spice/*.spice | hand-written levels above: the op-amp, and every analog block joined |
| trim_engine | rtl/trim_engine.sv, rtl/trim_engine_cosim.sv | the SAR (code and comparator clock follow the TRIM_EN pin), and its d_cosim wrapper (one input vector, one output vector); rtl/tb: its self-checking bench and reset test; flow/: the stock OpenROAD flow on sg13g2_stdcell |
| csa_model | model/csa_model.sv | the real-number model for the controller's top level, its parameters from model/blocks.sp at each corner |
| trim_engine_x | design/spice/trim_engine_x.spice | the engine in an ngspice run: bridges, d_cosim, kit standard-cell buffers on VDDL |

The leaves are drawn xschem schematics, the reasons for the sizes beside the
devices (doc/csa_core_schematic.png); the one regular array, the trim leg under each
mirror device, is typed out by design/xschem/trim_leg.tcl (the files say so). `make`
flattens each leaf's netlist to one subcircuit (scripts/flatten.tcl), as signoff reads
a cell. MOS junction areas and perimeters come from the kit's own formula: the kit
symbols leave as/ad/ps/pd at 0, and the kit's sg13_hv subcircuits then compute them
from w and ng; the drawn core's come from its extraction.

## Results

Every row of the specification and of the project, from the CI run of record:
`.ci/run` (`make`, then `make check`, which runs `signoff run` whole on
signoff/erdel_sense.toml and signoff/csa_core.toml) on a clean clone of commit
b8afd3b with an empty HOME, 2026-12-25 (later commits change only README.md and doc/):
`54 passed, 0 failed`, exit 0, in 48 minutes. Every figure equals that of the run before it (commit ea8fa32, `54 passed, 0
failed`) but the flow's slacks, which moved with the engine's simplification. **csa_core is extracted** from its drawn layout (layout/csa_core.tcl;
Magic, capacitance only) in every bench; the other leaves are their **schematics**
(xschem netlists with estimated wire loads); the model's figures come from the
real-number model. signoff's own lines say "on the schematic" while any cell is a
schematic. Corners: tt (3.3 V, 27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C),
ff_cold (3.6 V, -40 C), ff_hot (3.0 V, 125 C, bcs), and ff_wcs_cold (ff devices, wcs
passives, 3.6 V, -40 C; doc/failures.md item 30); mismatch rows: 30 fixed seeds at tt.
Offsets are at the sense input. The full tables (min, typical, max, per netlist
source, the schematic's too) are in doc/datasheet.md, section 5.

| row | limit | worst figure | where | state | source |
|---|---|---|---|---|---|
| settle_1pct: 1% settling, 20 -> 80 mV step, worst of codes 0/16/31 | <= 120 ns | 71.5 ns | ss_hot | met | extracted core |
| gain: closed-loop gain | 5.00 V/V +-1.5% | 4.987 V/V (4.987 to 4.989) | ff_hot | met | extracted core |
| offset_trimmed_27: after trim, comparator mismatch and the decision-noise estimate included | <= 1.0 mV | 0.626 mV | tt sample 30 | met | extracted core |
| offset_trimmed_cold: code trimmed at 27 C, at -40 C | <= 1.5 mV | 0.525 mV | tt sample 15 | met | extracted core |
| offset_trimmed_hot: code trimmed at 27 C, at 125 C | <= 1.5 mV | 0.997 mV | tt sample 30 | met | extracted core |
| offset_untrimmed (reported) | none | -0.84 to +1.68 mV | tt, 30 samples | reported | extracted core |
| phase_margin: worst of codes 0/16/31, comparator in reset and latched | >= 55 deg | 71.0 deg | ff_hot | met | extracted core |
| supply_current: AVDD, trim idle | <= 1.4 mA | 1.046 mA | tt | met | extracted core |
| trim_completes: whole circuit, search through the engine | >= 1 | 1 | every corner | met | extracted core |
| ramp_error_typical: 1 MHz 20-80 mV ramp | <= 2% | 0.058% | tt | met | extracted core |
| ramp_error: the same at every corner | <= 3% | 0.070% | ff_cold | met | extracted core |
| ramp_fit_delay: best-fit delay of the ramp | <= 30 ns | 19.7 ns | ff_wcs_cold | met | extracted core |
| model_agreement: model against transistors on 1% settling, largest of codes 0/16/31 | <= 10% | 6.4% | ff_hot | met | model and extracted core |
| logic_bench: failed checks of the engine's bench around the model | 0 | 0 of 332 | | met | RTL, model |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | | met | RTL |
| flow_routed: routing violations, sg13g2_stdcell | 0 | 0 | | met | OpenROAD flow |
| flow setup / hold slack, slow corner, 5% derate | >= 0 ns | 8.65 / 0.30 ns | | met | routed engine |
| flow setup / hold slack, fast corner, 5% derate | >= 0 ns | 9.43 / 0.12 ns | | met | routed engine |
| stretch: settle_1pct_80ns | <= 80 ns | 71.5 ns | ss_hot | met (gates nothing) | extracted core |
| stretch: slew | >= 20 V/us | 28.7 V/us | ss_hot | met (gates nothing) | extracted core |

The project's own rows (signoff/erdel_sense/common.toml, trim.toml), same run:
comparator kickback at OUT 0.117 mV worst (ff_cold; limit 0.25 mV, R1) and 0.082 mV
over the mismatch set; input-pair headroom 327 mV worst (ss_hot; R5); trim transfer
at 27 C over the mismatch set: code 0 at -13.19 mV or beyond, code 31 at +12.35 mV or
beyond, steps 0.783 to 0.865 mV; the model's own settling 71.5 ns worst (ss_hot);
power-up (D6, E5): the fuse code at the switches after power-up in either order and
after an aborted search with TCLK stopped, the comparator clock low, nothing left in
OUT against a part powered from t = 0, and 1.02 to 1.08 mA from AVDD while VDDL is
absent, at every corner. Reported with no limit: PSRR 80.7 dB at 100 kHz and 61.0 dB
at 1 MHz worst, CMRR 56.8 dB worst (with the bench's 50 Ohm / 1 Ohm sources), linear
input from -43 mV (at most, ss_hot) to +483 mV (at least, ff_hot), idle VDDL current 0.3 nA.

The drawn core alone (signoff/csa_core.toml, same run): DRC zero errors (the kit's
KLayout deck), LVS match, 331 x 110 um; core_trim_span 21.6 mV (at least 20.7 mV at
the op-amp inputs, tt, extracted). The two kit rules measured by layout/rules.tcl on
the drawn core: LU.b 9.65 um (at most 20), Metal1 wide-line space 0.80 um (at least
0.22), Metal2-5 1.74 um (at least 0.24); their rows in csa_core.toml stand in
signoff/pending on a tool limit (reason "tool:"), and tests/rules_core.test holds them
in `make check`, reading the limits from csa_core.toml. Planted faults, all four
caught in that run: a mistyped gain-network unit (row gain), a digit swap in stage2's
Miller capacitor (row model_settle, the model's settling past 120 ns at ss_hot), a
slip in the common-centroid pattern of the layout script (LVS), and the last bit's
decision dropped from WORD in the engine (row logic_bench).

signoff/erdel_sense.toml: **SIGNOFF PASS** (every check passed; faults: 3 of 3 caught). signoff/csa_core.toml: SIGNOFF OPEN, only on the
six rule rows above, which signoff cannot read from a command that measures a GDS.
It is not a sign-off of the macro while those stand. Crossing corners outside CI:
doc/crossings.md (`make crossings`, an earlier commit, named there).

## Commands

- Main job, the whole circuit at the typical corner (trim, then the 1 MHz ramp):
  `make sim BENCH=top CORNER=tt`
- Tests: `make check` (tcltest files, then `signoff run` whole on every configuration
  in signoff/; prints signoff/pending and ends with `N passed, N failed`). CI runs
  `.ci/run`, which installs what it uses, runs `make` and then `make check`.
- Outside CI: `make crossings` (the crossing corners, doc/crossings.md),
  `make plots` (the pictures of the core), `make schematic` (every row on the drawn
  schematics), `make offset-split` (doc/offset_budget.md), and after `make check`:
  `make curves` (the datasheet's curves) and `make records` (doc/model_records.md).
  `tclsh scripts/tables.tcl RUN SCHEMATIC_RUN COMMIT` writes the datasheet's tables.
- The user's documents: doc/datasheet.md and doc/trim_procedure.md.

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
rtl/             trim_engine.sv, trim_engine_cosim.sv; tb/ its logic bench and reset test
model/           csa_model.sv, its block simulations (blocks.sp) and bench (model.tcl)
flow/            the trim engine's OpenROAD configuration and flow.tcl
benches/         one ngspice deck per figure group; trim.tcl, pwrup.tcl (commands)
scripts/         rampfit.tcl, flatten.tcl, deck.tcl, crossings.tcl, check.tcl (make check),
                 plot.tcl, curves.tcl, tables.tcl, records.tcl, offset_split.tcl (doc/)
tests/           *.test (tcltest), cases/ (own inputs), faults/ (planted faults)
signoff/         *.limits.toml (locked copies), erdel_sense.toml (+ erdel_sense/), csa_core.toml, pending
crossings/       crossings.toml (corners outside the locked set), schematic.toml (make schematic)
doc/             datasheet.md, trim_procedure.md, design_review.rst, failures.md,
                 crossings.md, offset_budget.md, model_records.md (generated), pictures
```
