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

A second macro, the high-side variant erdel_sense_hs, senses a resistor in the supply
path of the buck's high-side switch, with SNSP and SNSN at a common mode of 2.0 V to
AVDD: the same pins, gain, reference, trim and comparator, its own network (39 kOhm
units), first stage (an NMOS pair) and second stage, judged on their schematics
(Results, "High-side variant"; doc/datasheet.md, section 8).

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
| bias_dist | design/xschem/bias_dist.sch; layout/bias_dist.tcl | NMOS diode on IBIAS, 1:1 into the PMOS diode PB; drawn in Magic, the NMOS pair interdigitated ABBA with dummies, the PMOS diode between dummies, 41 x 21 um (doc/bias_dist_layout.png) |
| csa_core | design/xschem/csa_core.sch, trim_leg.sch; layout/csa_core.tcl | PMOS pair 300u/1u, NMOS mirror 300u/1u with rsil degeneration (ten 244 Ohm units a side), binary rsil trim segments with hv NMOS shorting switches (Ron = 0.24 of each segment) at the VSS end of each leg; drawn in Magic, common-centroid (doc/csa_core_layout.png) |
| stage2 | design/xschem/stage2.sch; layout/stage2.tcl | NMOS common source at 800 uA, PMOS load from PB, Cc 0.94 pF cmim (bottom plate on OUT) with Rz 1.6 kOhm rppd; drawn in Magic, the common source in 16 fingers with its sources strapped on both sides, the load as 80 fingers in two facing rows, 61 x 44 um (doc/stage2_layout.png) |
| gain_net | design/xschem/gain_net.sch; layout/gain_net.tcl | 12 identical 5 kOhm rppd units (R : 5R), Cf 0.29 pF across each 5R; drawn in Magic, the units in one row in one orientation with dummies at both ends, each side's 5R string centred on its own R unit and the two sides mirror images, the two Cf side by side, 49 x 73 um (doc/gain_net_layout.png) |
| cmp_strongarm | design/xschem/cmp_strongarm.sch; layout/cmp_strongarm.tcl | cascoded PMOS preamp (640 um2 pair, 2.0 mV threshold below VREF), second preamp stage, StrongARM latch, NAND SR latch, CK buffer; the switching parts on a supply filtered by 250 Ohm and 5 pF; drawn in Magic, the pair a common-centroid quad of 16-finger units with dummies, each unit in its own well, cascodes, loads and second stage mirror images, the latch, its clock, the SR latch and the routes from the preamp mirror images about the latch's axis, the switching side and its 5 pF cmim apart on their own ties, 174 x 137 um (doc/cmp_strongarm_layout.png) |
| ls_up, ls_dn | design/xschem/ls_up.sch, ls_dn.sch; layout/ls_up.tcl, ls_dn.tcl | level shifters VDDL to AVDD (code bits, CK; a full latch with weak keepers, so it holds a rail state with VDDL absent) and back (decision); drawn in Magic, one ls_up cell for the six copies with its supplies as rails across it, 15.35 x 12.77 um, and ls_dn with its halves mirror images, 9.80 x 5.80 um (doc/ls_up_layout.png, doc/ls_dn_layout.png) |
| gain_net_hs, csa_core_hs, stage2_hs | design/xschem/gain_net_hs.sch, csa_core_hs.sch, trim_leg_hs.sch, stage2_hs.sch | the high-side variant's own leaves (schematics; not drawn yet): 39 kOhm rppd units (R : 5R) with Cf 7.75 x 7.75 um; NMOS pair 90u/1u on an NMOS tail, PMOS mirror 150u/1u with rsil degeneration to AVDD and the 5-bit trim with hv PMOS switches (leg A on T[k], leg B on TB[k], so a higher code still lowers OUT); PMOS common source 340u/0.5u with an NMOS source load from its own bias, Cc 0.94 pF, Rz 1.6 kOhm, CP 0.15 pF gate to AVDD (doc/datasheet.md, section 8) |
| csa_amp, csa_analog | design/spice/*.spice | hand-written levels above: the op-amp, and every analog block joined; the estimated loads of the routes between blocks (OUT1 in csa_amp; AP, AN and OUT in csa_analog's csa_routes, which the decks that join blocks themselves use too; OUT and VREF to the comparator and CK in trim_routes) |
| trim_engine | rtl/trim_engine.sv, rtl/trim_engine_cosim.sv | the SAR (code and comparator clock follow the TRIM_EN pin), and its d_cosim wrapper (one input vector, one output vector); rtl/tb: its self-checking bench and reset test; flow/: the stock OpenROAD flow on sg13g2_stdcell |
| csa_model | model/csa_model.sv | the real-number model for the controller's top level, its parameters from model/blocks.sp at each corner; at the rails every state stays within the swing and leaving a rail waits for the first stage, as on the transistors (model/rails.sp against model/rails_tb.sv) |
| csa_amp_hs, csa_analog_hs | design/spice/*_hs.spice | the variant's levels above, the same ports as csa_amp and csa_analog; the routes' estimates (design/spice/routes.spice) are shared |
| trim_engine_x | design/spice/trim_engine_x.spice | the engine in an ngspice run: bridges, d_cosim, kit standard-cell buffers on VDDL |

The leaves are drawn xschem schematics, the reasons for the sizes beside the
devices (doc/csa_core_schematic.png); the one regular array, the trim leg under each
mirror device, is typed out by design/xschem/trim_leg.tcl (the files say so). `make`
flattens each leaf's netlist to one subcircuit (scripts/flatten.tcl), as signoff reads
a cell. MOS junction areas and perimeters come from the kit's own formula: the kit
symbols leave as/ad/ps/pd at 0, and the kit's sg13_hv subcircuits then compute them
from w and ng; the drawn leaves' come from their extraction. All seven leaves are
drawn in Magic Tcl, one short script a leaf (layout/NAME.tcl, `make layout`, with
the drawing steps they share in layout/draw.tcl): csa_core, gain_net, stage2,
bias_dist, cmp_strongarm, ls_up and ls_dn; every bench simulates them extracted
(capacitance only), and the wire loads inside the leaves are gone. The routes
between the leaves are not drawn yet: their loads are estimates in the levels above.

## Results

Every row of the specification and of the project, from the CI run of record:
`.ci/run` (`make`, then `make check`, which runs `signoff run` whole on
signoff/csa_core.toml, signoff/csa_leaves.toml, signoff/erdel_sense.toml and
signoff/erdel_sense_hs.toml) on a clean clone of commit 4f4915a with an empty HOME,
2026-12-26 (later commits change only README.md, doc/, signoff/pending's reasons, a
row's description in signoff/erdel_sense/common.toml and a text on
design/xschem/stage2_hs.sch, whose netlist is unchanged): `95 passed, 0 failed`, exit
0, **43 min 24 s** on this machine's 8 cores (the run's own `ci: wall time` line; the
four signoff runs 42.3 min). A second `.ci/run` on a clean clone of commit 16fbeb9
(the docs and descriptions above changed): `95 passed, 0 failed`, 42 min 22 s, every
figure of values.csv of both macros' configurations equal to the first run's; a
third on the commit that sized gain.sp's high-side pair replicas as the pair (1dae9be):
`95 passed, 0 failed`, 39 min 41 s, the figures again equal. The
high-side variant's rows are in their own table below.
**All seven leaves are extracted** from their drawn layouts (layout/NAME.tcl; Magic,
capacitance only) in every bench; the routes between blocks are estimates in the
levels above; the model's figures come from the real-number model. Corners: tt (3.3 V,
27 C), ss_hot (3.0 V, 125 C), ss_cold (3.0 V, -40 C), ff_cold (3.6 V, -40 C), ff_hot
(3.0 V, 125 C, bcs), and ff_wcs_cold (ff devices, wcs passives, 3.6 V, -40 C;
doc/failures.md item 30); mismatch rows: 30 fixed seeds at tt. Offsets are at the
sense input. The full tables (min, typical, max, per netlist source) are in
doc/datasheet.md, section 5.

| row | limit | worst figure | where | state | source |
|---|---|---|---|---|---|
| settle_1pct: 1% settling, 20 -> 80 mV step, worst of codes 0/16/31 | <= 120 ns | 71.5 ns | ss_hot | met | extracted leaves |
| gain: closed-loop gain | 5.00 V/V +-1.5% | 4.987 V/V (4.987 to 4.989) | ff_hot | met | extracted leaves |
| offset_trimmed_27: after trim, comparator mismatch and the decision-noise estimate included | <= 1.0 mV | 0.631 mV | tt sample 14 | met | extracted leaves |
| offset_trimmed_cold: code trimmed at 27 C, at -40 C | <= 1.5 mV | 0.529 mV | tt sample 8 | met | extracted leaves |
| offset_trimmed_hot: code trimmed at 27 C, at 125 C | <= 1.5 mV | 0.955 mV | tt sample 11 | met | extracted leaves |
| offset_untrimmed (reported) | none | -0.41 to +1.50 mV | tt, 30 samples | reported | extracted leaves |
| phase_margin: worst of codes 0/16/31, comparator in reset and latched | >= 55 deg | 70.9 deg | ff_hot | met | extracted leaves |
| supply_current: AVDD, trim idle | <= 1.4 mA | 1.046 mA | tt | met | extracted leaves |
| trim_completes: whole circuit, search through the engine | >= 1 | 1 | every corner | met | extracted leaves |
| ramp_error_typical: 1 MHz 20-80 mV ramp | <= 2% | 0.062% | tt | met | extracted leaves |
| ramp_error: the same at every corner | <= 3% | 0.068% | ff_cold | met | extracted leaves |
| ramp_fit_delay: best-fit delay of the ramp | <= 30 ns | 19.6 ns | ff_wcs_cold | met | extracted leaves |
| model_agreement: model against transistors on 1% settling, largest of codes 0/16/31 | <= 10% | 4.7% | ff_hot | met | model and extracted leaves |
| logic_bench: failed checks of the engine's bench around the model | 0 | 0 of 332 | | met | RTL, model |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | | met | RTL |
| flow_routed: routing violations, sg13g2_stdcell | 0 | 0 | | met | OpenROAD flow |
| flow setup / hold slack, slow corner, 5% derate | >= 0 ns | 8.65 / 0.30 ns | | met | routed engine |
| flow setup / hold slack, fast corner, 5% derate | >= 0 ns | 9.43 / 0.12 ns | | met | routed engine |
| stretch: settle_1pct_80ns | <= 80 ns | 71.5 ns | ss_hot | met (gates nothing) | extracted leaves |
| stretch: slew | >= 20 V/us | 28.9 V/us | ss_hot | met (gates nothing) | extracted leaves |
| csa_leaves: gain_net_gain (the gain row with every leaf drawn) | 5.00 V/V +-1.5% | 4.987 V/V | ff_hot | met | extracted leaves |
| csa_leaves: stage2_phase_margin | >= 55 deg | 70.9 deg | ff_hot | met | extracted leaves |
| csa_leaves: bias_supply_current | <= 1.4 mA | 1.046 mA | tt | met | extracted leaves |
| csa_leaves: cmp_threshold: OUT - VREF where the decisions change, / 5 | +-1.0 mV | -0.42 mV (-0.34 to -0.42) | ss_cold | met | extracted leaves |
| csa_leaves: ls_up_trim_offset, ls_dn_trim_offset: search with +6.0 mV held, no mismatch | <= 1.0 mV | 0.387 mV (0.006 to 0.387) | ss_hot | met | extracted leaves |

The project's own rows (signoff/erdel_sense/common.toml, trim.toml), same run:
comparator kickback at OUT 0.175 mV worst (ff_wcs_cold; limit 0.25 mV, R1) and 0.140
mV over the mismatch set (0.116 and 0.081 mV on commit a63ba87 with the comparator
and the shifters as schematics, and 0.103 mV worst in `make schematic` on the same
code as this run: the rise comes with the drawn trim path, and was not traced further);
input-pair headroom 327 mV worst (ss_hot; R5); trim transfer at 27 C over the mismatch set: code 0 at -13.14 mV
or beyond, code 31 at +12.31 mV or beyond, steps 0.786 to 0.875 mV; the model's own
settling 71.7 ns worst (ss_hot); the model at the rails (rows model_recovery and
model_swing): its recovery from each rail (SNSP 0.8 V for 100 ns, -0.1 V for 400 ns,
each back to 50 mV; time to within 1% of the way from the rail) within 2.0 to 8.8% of
the transistors' (ff_hot worst: 55.9 against 51.3 ns from the high rail), and no state
of the model past V_OL..V_OH (doc/failures.md item 43); power-up (D6, E5): the fuse
code at the switches after power-up in either order and after an aborted search with
TCLK stopped, the comparator clock low, nothing left in OUT against a part powered
from t = 0, and 1.02 to 1.07 mA from AVDD while VDDL is absent, at every corner.
Reported with no limit: input-referred noise 14.2 to 20.9 nV/rtHz at 100 kHz and 13.8
to 20.4 nV/rtHz at 1 MHz, 44 to 66 uV rms from 10 Hz to 10 MHz (estimates from .noise
with the bench's sources), PSRR 80.7 dB at 100 kHz and 61.0 dB at 1 MHz worst, CMRR
56.8 dB worst (with the bench's 50 Ohm / 1 Ohm sources), linear input from -43 mV (at
most, ss_hot) to +483 mV (at least, ff_hot), idle VDDL current 0.3 nA.

The worst trimmed offsets of the 30 fixed samples moved against the run before
(0.514 / 0.535 / 0.907 mV on commit 2df269c; 0.699 / 0.536 / 1.091 mV on a63ba87,
with cmp_strongarm, ls_up and ls_dn as schematics) with no change to the ground
side's circuit: the decks now expand both macros (ngspice expands both branches of
the .if in benches/levels.spice before it drops one), the dropped branch's devices
take mismatch draws too, and every draw after a changed device changes; the
untrimmed spread reads sigma 0.45 mV (mean +0.61 mV) against 0.59 mV (+0.74 mV)
before. The mismatch record over 160 further parts,
doc/montecarlo.md (`make montecarlo`, outside CI), is from commit 1f9d35c, when
cmp_strongarm, ls_up and ls_dn were still schematics: 100 parts at tt and 30 at each
of the ss and ff process corners, none beyond a limit: worst 0.68 mV at 27 C (ff),
0.74 mV at -40 C (tt), 1.06 mV at 125 C (ss); 95% upper bound on the fraction beyond
each limit 2.95% at tt (0 of 100) and 9.5% at ss and at ff (0 of 30 each). The normal
fits of the signed offsets at 125 C, the tightest, put 37 ppm (tt), 1000 ppm (ss) and
47 ppm (ff) beyond 1.5 mV: an extrapolation, which the 160 draws do not reach. It has
not been run again with every leaf drawn.

The drawn leaves alone (signoff/csa_core.toml and signoff/csa_leaves.toml, same run):
DRC zero errors (the kit's KLayout deck) and LVS match for all seven: csa_core (331 x
110 um), gain_net (49 x 73 um), stage2 (61 x 44 um), bias_dist (41 x 21 um),
cmp_strongarm (174 x 137 um), ls_up (15.35 x 12.77 um) and ls_dn (9.80 x 5.80 um);
core_trim_span 21.6 mV (at least 20.7 mV at the op-amp inputs, tt, extracted); the
extracted gain network's 5R/R 0.00005% off 5 (limit 0.1%) and its AP and AN
capacitance equal within 0.13% (limit 2%, worst ff_cold); the comparator's threshold
-0.34 to -0.42 mV at the sense input against the plan's -0.4 +- 0.2 mV (own row
cmp_threshold_budget; the first drawing read -0.08 mV at ff_hot, doc/failures.md item
44), every corner. The search bench with +6.0 mV held trims to codes 22 to 26 across
the corners; once, outside CI, it read 20.0 mV with ls_dn's output held low and 7.44 mV
with the MSB shifter's input held low, but under 1.0 mV with bit 3's shifter held
either way (doc/failures.md item 42; signoff/pending, sar_shifter_coverage). The two
kit rules measured by layout/rules.tcl on the drawn core: LU.b 9.65 um (at most 20),
Metal1 wide-line space 0.80 um (at least 0.22), Metal2-5 1.74 um (at least 0.24); their
rows in csa_core.toml stand in signoff/pending on a tool limit (reason "tool:"), and
tests/rules_core.test holds them in `make check`. Planted faults, all seven caught in
that run: the gain network's sense pins swapped in csa_analog (row gain), the OUT
route's estimated load typed 50p for 50f (row phase_margin, 37.9 to 47.0 deg), a slip in
the common-centroid pattern of the core's layout script (LVS), a slip in the
comparator pair's common-centroid quad, one unit typed A for B (LVS: 480 against 160
um), a gain-network unit mistyped in the schematic and not in the drawing (LVS of
csa_leaves), the R unit drawn 0.8% long, which LVS lets through (row gain_net_ratio),
and the last bit's decision dropped from WORD in the engine (row logic_bench).

signoff/erdel_sense.toml: **SIGNOFF PASS** (every check passed; faults: 3 of 3
caught). signoff/csa_leaves.toml: **SIGNOFF PASS** (every row of the six leaves met
with every leaf of each bench drawn; faults 3 of 3). signoff/csa_core.toml: SIGNOFF
OPEN, only on the six rule rows above, which signoff cannot read from a command that
measures a GDS. signoff/erdel_sense_hs.toml: SIGNOFF OPEN, on its two pending rows
(offset_trimmed_hot and model_recovery, table below). Crossings outside CI:
doc/crossings.md (`make crossings` on commit 3f0d615, whose netlists, benches and
configurations are those of 4f4915a): 163 rows, no binding row missed, no run failed.
The ground-side macro at five crossing corners with every leaf drawn (worst: settle
69.2 ns at ff_wcs_hot, phase margin 71.9 deg at ss_bcs_hot, fit delay 21.8 ns at
fs_hot, kick 0.118 mV at sf_cold); the high-side variant at the same five corners
(settle 97.6 ns at fs_hot, phase margin 69.8 deg at ss_bcs_hot, kick 0.177 mV at
sf_cold, and the ramp's fit delay at its 30 ns bound at ff_wcs_hot, where the ramp
error after that delay reads 0.073%), and at V_CM = 2.0 V and AVDD - 0.3 V at the six
corners of its sign-off (settle 96.2 and 96.3 ns at ff_hot, phase margin 68.8 deg);
the only rows missed are the stretch row settle_1pct_80ns (the variant, 88 to 98 ns at
ten of those runs).

### High-side variant (erdel_sense_hs)

The same amplifier for a sense resistor in the supply path of the buck's high-side
switch: SNSP and SNSN ride at a common mode V_CM from 2.0 V to AVDD, with the
ground-side macro's pins, differential range, gain, reference, output and trim
procedure (the tester shorts the inputs at V_CM = AVDD). What changes is its three
own leaves (doc/datasheet.md, section 8):

```
 SNSP (V_CM) -50R-+   +--------------+  AP  +-------------------+   +----------------+
                  +-->| gain_net_hs  |----->| csa_core_hs       |-->| stage2_hs      |--+--> OUT
 SNSN (V_CM) --1R-+-->| R = 39 kOhm, |  AN  | NMOS pair, PMOS   |   | PMOS CS, NMOS  |  |   5 pF
 VREF -----------50R->| R : 5R, Cf   |----->| mirror + rsil trim|   | source, Cc, Rz |  |
                      +------^-------+      +---------^---------+   +----------------+  |
                             +-------------------------------------------feedback-------+
   bias_dist, cmp_strongarm, ls_up, ls_dn, trim_engine: the ground side's (the trim reads
   OUT against VREF at 0.4 V as there)
```

Pins: as the ground-side macro's (doc/datasheet.md, section 2), with SNSP and SNSN at
V_CM = 2.0 V to AVDD. Each sense pin carries (V_CM - VREF)/6R into the network: 12.7
uA on SNSP and 11.4 uA on SNSN at V_CM = 3.3 V (R = 38.7 kOhm; an ngspice operating point of the variant's schematics at
tt, run by hand outside signoff before commit 4f4915a, whose netlists differ only in
two capacitors, Cf and CP), which leaves at VREF and OUT. The sources on SNSP and SNSN should be equal: each
Ohm of difference adds 12.7 uV at the sense input that the trim removes only for the
tester's own sources, and whose correction then drifts with the trim's a (+0.27 at
125 C).

Every row of the locked erdel_sense_hs.limits.toml and the project's rows that apply
(kickback, the pair's headroom, the trim span and steps, power-up, the model at the
rails) on the variant's schematics, the ground side's comparator, shifters and bias
extracted from their layouts, sense inputs at V_CM = AVDD; the CI run of record
(signoff/erdel_sense_hs.toml, SIGNOFF OPEN: two rows pending):

| row | limit | worst figure | where | state |
|---|---|---|---|---|
| settle_1pct: 20 -> 80 mV, worst of codes 0/16/31 | <= 120 ns | 96.5 ns | ff_hot | met |
| gain | 5.00 V/V +-1.5% | 4.991 V/V (4.991 to 4.994) | ff_cold | met |
| offset_trimmed_27 | <= 1.0 mV | 0.696 mV | tt sample 6 | met |
| offset_trimmed_cold | <= 1.5 mV | 0.819 mV | tt sample 5 | met |
| offset_trimmed_hot | <= 1.5 mV | **1.569 mV** (1 of 30 over) | tt sample 22 | **missed**, pending (design review H2; doc/failures.md item 49) |
| offset_untrimmed (reported) | none | -2.71 to +2.54 mV | tt, 30 samples | reported |
| phase_margin | >= 55 deg | 68.9 deg | ff_hot | met |
| supply_current | <= 1.4 mA | 1.046 mA | tt | met |
| trim_completes | >= 1 | 1 | every corner | met |
| ramp_error_typical / ramp_error | <= 2% / 3% | 0.057% / 0.062% | tt / ss_hot | met |
| ramp_fit_delay | <= 30 ns | 26.0 ns | ss_cold | met |
| model_agreement | <= 10% | 4.5% | ff_hot | met |
| stretch: settle_1pct_80ns | <= 80 ns | 96.5 ns | ff_hot | missed (gates nothing) |
| stretch: slew | >= 20 V/us | 20.0 V/us | ss_hot | met (gates nothing) |
| own: kick_top / kick_trim | <= 0.25 mV | 0.246 / 0.182 mV | ff_cold / tt | met |
| own: pair_headroom (inputs at V_CM = AVDD) | >= 0 mV | 380 mV | ss_hot | met |
| own: trim span low / high | <= -12 / >= 12 mV | -13.03 / +12.27 mV | tt samples | met |
| own: trim steps | 0.6 to 1.0 mV | 0.754 to 0.898 mV | tt samples | met |
| own: model_recovery | <= 10% | **44.9%** | ss_hot | **missed**, pending (doc/failures.md item 50) |
| own: model_swing, model_settle | 0 mV, <= 120 ns | 0 mV, 92.2 ns | | met |
| own: pwrup_code, pwrup_ck, pwrup_shift, pwrup_iavdd_vddl_absent | 0, 0, <= 0.05 mV, <= 1400 uA | 0, 0, 0 mV, 1069 uA | ff_wcs_cold | met |

Reported with no limit: noise 34.9 to 51.1 nV/rtHz at 100 kHz (the 39 kOhm network's
own), PSRR 57.5 dB at 100 kHz and 39.4 dB at 1 MHz worst (ss_hot), CMRR 63.3 dB worst
(ss_hot), linear input -36 mV (at most) to +449 mV (at least). At V_CM = 2.0 V and
AVDD - 0.3 V (doc/crossings.md, `make crossings`, outside CI) the variant's gain, loop
and settling rows hold at the six corners, and a part trimmed at V_CM = AVDD reads at
27 C -0.81 to +1.30 mV at V_CM = 2.0 V and -0.31 to +0.67 mV at AVDD - 0.3 V over 30
samples, at most 0.89 mV from its trimmed offset at AVDD (the network's ratio error
times the change of V_CM - VREF, and the input current's terms); the process
crossings at V_CM = AVDD are there too.

### Verification time

Run-minutes of the CI run of record, configuration by configuration and bench by
bench, from the run's own files (`tclsh scripts/runtime.tcl` on its four run
folders: a run's minutes are its folder's last write less its command's start, with
eight runs sharing the machine). Six scratch runs of the model bench (doc/failures.md
item 50, attempt 2) shared the machine during the csa_leaves run and the first
minutes of erdel_sense's, which lengthened those runs. Against 480 run-minutes (60
minutes on 8 cores); a 2-core machine needs about 150 minutes for the same.

| configuration | bench or check | runs | run-minutes | longest run (min) | wall (min) |
|---|---|---|---|---|---|
| csa_core | bench core | 1 | 0.1 | 0.1 | |
| csa_core | bench rules | 5 | 0.3 | 0.1 | |
| csa_core | check drc | | | | 0.1 |
| csa_core | check lvs | | | | 0.1 |
| csa_core | check pex | | | | 0.1 |
| csa_core | check spec | | | | 0.2 |
| csa_core | check faults | | | | 0.1 |
| csa_core | benches in all | | 0.4 | | |
| csa_leaves | bench cmp | 5 | 15.5 | 3.3 | |
| csa_leaves | bench gain | 5 | 1.3 | 0.4 | |
| csa_leaves | bench loop | 5 | 8.1 | 1.9 | |
| csa_leaves | bench netmatch | 5 | 0.0 | 0.0 | |
| csa_leaves | bench sar | 5 | 11.5 | 2.6 | |
| csa_leaves | bench supply | 1 | 0.3 | 0.3 | |
| csa_leaves | fault gain_net_unit_long: bench netmatch | 5 | 0.0 | 0.0 | |
| csa_leaves | check drc | | | | 0.2 |
| csa_leaves | check lvs | | | | 0.1 |
| csa_leaves | check pex | | | | 0.1 |
| csa_leaves | check spec | | | | 5.7 |
| csa_leaves | check faults | | | | 0.1 |
| csa_leaves | benches in all | | 36.8 | | |
| erdel_sense | bench char | 6 | 1.7 | 0.3 | |
| erdel_sense | bench flow | 1 | 4.6 | 4.6 | |
| erdel_sense | bench gain | 6 | 1.1 | 0.3 | |
| erdel_sense | bench logic | 1 | 2.1 | 2.1 | |
| erdel_sense | bench loop | 6 | 4.9 | 1.0 | |
| erdel_sense | bench model | 6 | 25.8 | 4.7 | |
| erdel_sense | bench pwrup | 6 | 28.9 | 5.1 | |
| erdel_sense | bench settle | 6 | 10.0 | 1.7 | |
| erdel_sense | bench slew | 6 | 5.7 | 1.0 | |
| erdel_sense | bench supply | 1 | 0.2 | 0.2 | |
| erdel_sense | bench top | 6 | 21.1 | 3.8 | |
| erdel_sense | bench trim | 30 | 69.6 | 2.6 | |
| erdel_sense | fault csa_analog_out_load_unit: bench loop | 6 | 5.2 | 1.0 | |
| erdel_sense | fault csa_analog_sense_swap: bench gain | 6 | 1.1 | 0.2 | |
| erdel_sense | fault trim_engine_word_last_bit: bench logic | 1 | 2.1 | 2.1 | |
| erdel_sense | check spec | | | | 23.3 |
| erdel_sense | check faults | | | | 2.8 |
| erdel_sense | benches in all | | 184.2 | | |
| erdel_sense_hs | bench char | 6 | 0.7 | 0.1 | |
| erdel_sense_hs | bench gain | 6 | 0.4 | 0.1 | |
| erdel_sense_hs | bench loop | 6 | 1.7 | 0.3 | |
| erdel_sense_hs | bench model | 6 | 8.8 | 1.6 | |
| erdel_sense_hs | bench pwrup | 6 | 13.0 | 2.4 | |
| erdel_sense_hs | bench settle | 6 | 4.1 | 0.8 | |
| erdel_sense_hs | bench slew | 6 | 1.9 | 0.3 | |
| erdel_sense_hs | bench supply | 1 | 0.1 | 0.1 | |
| erdel_sense_hs | bench top | 6 | 8.4 | 1.5 | |
| erdel_sense_hs | bench trim | 30 | 32.8 | 1.3 | |
| erdel_sense_hs | check spec | | | | 10.0 |
| erdel_sense_hs | benches in all | | 72.0 | | |
| all | benches in all | | 293.4 | | |

CI took **43 min 24 s**, inside the 60 minutes the project holds CI to. The
high-side variant's configuration added 72 run-minutes and 10.0 minutes of wall time:
its three own leaves are schematics, cheaper to simulate than extractions, and its
flow and logic benches do not run (no row of its limits names them). The ground
side's configuration took 26.2 minutes (its rows 23.3, its faults 2.8), against 25.4
(23.0 and 2.4) in the run of record before, commit 2df269c, which took 31 min 4 s with
three configurations; csa_leaves took 5.8 minutes against 4.2, lengthened by the
scratch runs named above. doc/verification_time.md, section "The high-side variant
added", has the runs before this one.

No bench was shortened by judging less: the trim bench's 27 C transfer is one DC
sweep, its -40 and 125 C figures need codes 0, 31 and the trimmed code only, and its
search deck lost its dead time and its 2 ns maximum step (doc/verification_time.md:
the profile, and the figures of 5 samples before and after, equal within 0.0001 mV);
every deck has 1 TOhm from each node to ground, which ended the cold corners' pivot
searches (the settle deck at sf, -40 C: 11 minutes for three codes, 24 s for one after,
doc/failures.md item 40; pwrup at ss_cold: 10.4 minutes in a whole signoff run of the
working tree after commit 28e5d90, 3.5 in `signoff sim` at that corner with it);
the top, slew and settle decks lost their dead time, with equal figures
(doc/verification_time.md). The benches that stay long do so because of what they
judge: the trim bench (30 samples, each a whole search through the engine), the
model bench (block simulations, a transistor settle and the rails run at each
corner), the power-up bench (three supply sequences from random flop states at each
corner) and the top bench (a whole search and three ramp periods at each corner).

## Commands

- Main job, the whole circuit at the typical corner (trim, then the 1 MHz ramp):
  `make sim BENCH=top CORNER=tt`
- Tests: `make check` (tcltest files, then `signoff run` whole on every configuration
  in signoff/; prints signoff/pending and ends with `N passed, N failed`). CI runs
  `.ci/run`, which installs what it uses, runs `make` and then `make check`.
- Outside CI: `make montecarlo` (the mismatch record, doc/montecarlo.md),
  `make crossings` (the crossing corners of both macros and the high-side variant's
  other common modes, doc/crossings.md), `make plots` (the
  pictures of the core and the drawn leaves; needs rsvg-convert from librsvg2-bin), `make schematic` (every row on the
  drawn schematics), `make offset-split` (doc/offset_budget.md), and after
  `make check`: `make curves` (the datasheet's curves, gnuplot; the target installs
  gnuplot-nox) and `make records` (doc/model_records.md).
  `tclsh scripts/tables.tcl RUN SCHEMATIC_RUN COMMIT` writes the datasheet's tables
  (`tclsh scripts/tables.tcl hs RUN COMMIT` the high-side variant's),
  `tclsh scripts/runtime.tcl RUN ...` the run-minute table below.
- The user's documents: doc/datasheet.md and doc/trim_procedure.md.

## Tools it needs

- **signoff**, the project's sign-off (`signoff help`). Only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that everything that fails stands in
  signoff/pending, which is not a sign-off.
- ngspice 45 (with XSPICE d_cosim and the kit's OSDI models), xschem, Magic, Netgen,
  KLayout, Verilator (d_cosim library through ngspice's vlnggen), Icarus Verilog,
  Yosys, Tcl with tcltest (and tcllib), GNU make, patch, gnuplot (gnuplot-nox); the
  kit ihp-sg13g2 under $PDK_ROOT.

## Layout of the repository

```
design/xschem/   leaf cells (.sch, .sym), the high-side variant's (*_hs) among them;
                 trim_leg.tcl types out the trim legs of both
design/spice/    levels above: csa_amp, csa_analog, their *_hs, routes, trim_engine_x
layout/          csa_core.tcl, gain_net.tcl, stage2.tcl, bias_dist.tcl, cmp_strongarm.tcl,
                 ls_up.tcl, ls_dn.tcl (the drawn leaves, Magic), draw.tcl (their shared
                 steps), rules.tcl + rules.drc (two kit rules), plot.rb
rtl/             trim_engine.sv, trim_engine_cosim.sv; tb/ its logic bench and reset test
model/           csa_model.sv, its block simulations (blocks.sp), its bench (model.tcl) with
                 the settling and rails decks and their testbenches (step_tb.sv, rails.sp,
                 rails_tb.sv)
flow/            the trim engine's OpenROAD configuration and flow.tcl
benches/         one ngspice deck per figure group (cmp.sp and sar.sp: the trim path's
                 leaves); search.spice, the circuit and engine that trim_sar.sp, sar.sp
                 and top.sp share; levels.spice, the macro under the decks, which
                 ground_side.spice or high_side.spice (a configuration's [spice]
                 include) picks; trim.tcl, pwrup.tcl, vcm.tcl (commands)
scripts/         rampfit.tcl, flatten.tcl, deck.tcl, crossings.tcl, check.tcl (make check),
                 curves.tcl + curves/*.gp, tables.tcl, records.tcl, offset_split.tcl,
                 montecarlo.tcl, runtime.tcl (doc/)
tests/           *.test (tcltest), cases/ (own inputs), faults/ (planted faults)
signoff/         *.limits.toml (locked copies), erdel_sense.toml (+ erdel_sense/),
                 erdel_sense_hs.toml (+ erdel_sense_hs/), csa_core.toml, csa_leaves.toml,
                 pending
crossings/       crossings.toml and hs.toml (corners outside the locked set), hs_vcm_*.toml
                 (the variant at other common modes), schematic.toml (make schematic),
                 montecarlo.toml (make montecarlo)
doc/             datasheet.md, trim_procedure.md, design_review.rst, failures.md,
                 verification_time.md, crossings.md, offset_budget.md, montecarlo.md and
                 model_records.md (generated), pictures
```
