# erdel-sense: design failures

Each failure met while building the design, its cause and its fix. Items 1-20 are
from the first circuit, on the schematic (xschem netlists, estimated wire loads) at
the corner named; items 21-30 from the drawn schematics, the damping of the step and
the drawn core, each naming its run and netlist. Items 1-10 and 17-20 were met in the block designers'
own decks while the cells were designed (those decks are not kept in the
repository); items 11-16 in the project's benches (benches/): items 11-14 in
single-bench runs (`signoff sim ... --corner tt`, or benches/trim.tcl on one
mismatch sample, seed 3) while the benches were written, items 15-16 in the first
full `signoff run` (commit 912fe27); "now" figures are from the CI run of record
(commit 69dc744, see the README).

## Amplifier (bias_dist, csa_core, stage2, gain_net)

1. **Trim switch fingers off by one power of two.** The first draft gave bit k
   2^(4-k) fingers instead of 2^(5-k), so Ron was no longer 0.25 of every segment.
   Found by reading the netlist before any simulation; fixed in csa_core.
2. **Floating substrate in gain_net.** The rppd bodies sat on a local `VSS` net that
   the cell does not have (gain_net's ports are SNSP SNSN VREF OUT AP AN), and
   `sub!` is not global in ngspice. Fixed: the bodies and wire-load capacitors go
   to node 0, the macro's one ground.
3. **Trim LSB 0.974 mV, 22% high (tt, 27 C).** The 25.4 Ohm rsil unit was too long.
   Fixed: unit shortened to l = 4.6 um (20.5 Ohm) and the switch fingers widened
   from 6.875 to 8.4 um to keep Ron/segment at 0.25; LSB 0.806 mV.
4. **Slow 20 ns tail, 94 ns settling at ss_hot.** With Cf = 0.15 pF the feedback
   divider was under-compensated: the op-amp's effective input capacitance is about
   0.9 pF, more than the pair's 0.71-0.76 pF of gate. Fixed: Cf = 0.18 pF, 79 ns
   worst (block decks, 0.5 pF standing for the comparator). Cf is sensitive
   (0.15 pF: 94 ns, 0.29 pF: 123 ns at ss_hot, code 16): retune it once the core is
   extracted.

## Comparator and level shifters (cmp_strongarm, ls_up, ls_dn)

5. **Threshold 0.45 mV short (-1.55 mV instead of -2.0 mV).** Both pair bulks were
   on the tail, so the 2 mV across the threshold resistor forward-biased the INP
   device's source junction. Fixed: each pair device's bulk on its own source.
6. **Preamp gain only 2.8.** The pair (80u/8u at 20 uA) was in strong inversion.
   Fixed: W/L of 160 at the same area (320u/2u).
7. **About 1 mV of kickback, moving the threshold by 1.1 mV (block bench, 50 Ohm and
   5 pF on INP, 50 Ohm on INN).** The latch tail's edge kicked the preamp outputs,
   and through the wide pair's gate-drain capacitance the inputs; INN has 50 Ohm,
   INP has 5 pF, so the common-mode kick turned differential. Fixed: a PMOS cascode
   (gate on VSS) on the pair; about 5 uV in the block bench.
8. **Pair in triode at 0.3 V input (V_SD 0.11 V).** The cascode's W/L was 4x smaller
   than the pair's, so its source sat too high. Fixed: cascode at the pair's current
   density, 18 kOhm loads.
9. **Threshold sigma 0.8 mV over 30 seeds (tt).** The latch's own offset, about 4 mV,
   counted through a preamp gain of only 5. Fixed: a second preamp stage (x8), load
   resistors widened to 2 um and the second pair at 320 um2: 0.316 mV.
10. **A level-shifter bench read 34 uA of "static" current.** The averaging window
    sat on an input edge. Fixed: windows 70-95 ns into each logic state.

## Whole circuit and benches

11. **Kickback flipped the last trim decision (top and trim benches, tt).** With the
    first comparator (single-stage preamp, no cascode) in the whole circuit, OUT - VREF
    jumped by 4 mV at the CK edge and the preamp output changed sign during the
    decision: kick_mv 5.3-6.6 mV against the 0.25 mV of R1, and the search at sample 3
    stopped at code 16 where the comparator's threshold called for 17. Cause and fix
    as in item 7; with the cascoded two-stage preamp, kick_mv is 0.10 mV at tt and the
    search lands on 17.
12. **trim_done printed as 1.2 and a file named `0.5*vddl_c` in the run folder.** In
    an ngspice `.control` line, `>` is an output redirect, not a comparison. Fixed:
    `gt` in every control expression.
13. **Decision noise estimate of 106 mV.** Integrating the input-referred noise
    (inoise) up to 1 GHz counts the output noise above the loop's bandwidth divided
    by a gain that has rolled off. Fixed: the integrated output noise at the preamp
    over the low-frequency gain from the sense input (benches/trim_sweep.sp); 0.06 mV
    rms at tt.
14. **Lost figures in control loops.** A vector made with `let` disappears from view
    once a later analysis makes a new plot, and a `let` counter in a loop would never
    advance. Fixed: the code stepped with `foreach` and `alterparam`/`reset`, per-plot
    results read back by plot name (`{ac$n}.name`).

15. **The fused word raced DONE (trim bench, 2 of 30 samples: codes 9 and 5 fused,
    4.7 and 7.9 mV left).** The search itself ended on the right codes (15 in sample
    24), but the tester's latch strobed WORD on DONE's own rising edge, and the engine
    changes both on the same clock edge: some bits were caught before they settled.
    A tester strobes after DONE; fixed in benches/trim_sequence.spice: WORD is strobed
    50 ns after DONE rises.
16. **Trim span short of +12 mV on 8 of 30 samples (11.88 mV worst, tt, 27 C).** The
    LSB was 0.81 mV nominal, so 15 steps reached 12.1 mV with no room for mismatch.
    Fixed: rsil unit 4.6 -> 4.8 um (21.3 Ohm, Ron/segment 0.24); LSB 0.82-0.85 mV,
    +12.32 mV worst over the 30 samples.

## Trim engine

17. **vlnggen library name.** vlnggen names the library after the first argument
    ending in `.v`; with `.sv` sources it wrote a hidden `./.so`. Fixed in the
    Makefile: renamed to build/cosim/trim_engine_cosim.so.
18. **Code 00000 in every operating point.** d_cosim holds its outputs at 0 until the
    first transient step, so a .op or .ac saw code 0 (-12.8 mV) instead of a blank
    part's 16. Fixed: code bit 4 is carried inverted in the d_cosim wrapper and
    inverted back by its bridge; benches that step the code without a transient
    drive the code pins themselves (benches/code_pins.spice).
19. **A second transient in one ngspice process gave wrong codes (15, then 5).** The
    Verilator model and the shim's record of past outputs persist between runs.
    Fixed: one transient a process in every deck that holds the engine.
20. **Icarus showed X in reset.** With rst_n starting at 0 there was no falling edge,
    so the outputs stayed unknown until the first clock. The throw-away test bench
    now drops rst_n at 0.5 ns; the reset test of the logic (not built yet) must hold
    to the same rule.

## Damping the step, drawn schematics, drawn core

21. **Settling set by ringing and a slow tail, and the slowest corner missing from the
    lock (ff_hot: 83.3 ns, tt: 72.8 ns, overshoot 1.3% at tt; settle bench, schematic,
    before any size change).** The loop's crossover was 8.9 MHz at ss_hot, and Cf
    (cmim) against the pair's input capacitance moves oppositely at ss and ff, so the
    feedback divider (R 10 kOhm, a pole near 18 MHz) added a code- and corner-dependent
    lag: 5.1% overshoot at ff_hot, code 0, once the tail alone was raised. Three
    attempts, in a design deck sweeping the sizes (tail 150 uA; stage 2 600 uA; R 5 kOhm
    with Cf 0.25-0.29 pF) each fixed one end and broke the other. Fixed: R = 5 kOhm
    (divider pole twice as high), stage 2 at 800 uA with a 160u/0.5u device, Cc 0.94
    pF, Rz 1.6 kOhm (zero a little below p2, a lead at ff_hot), Cf 0.29 pF judged at
    ss_hot and ff_hot together; the core untouched (its trim LSB follows the pair's
    I/gm). On the extracted core: 71.5 ns worst (ss_hot), overshoot 0.79% worst
    (ff_hot), lowest crossover 13.2 MHz (ss_hot), phase margin 71.0 deg worst.
22. **A raised tail would have shrunk the step out of its row.** 150 uA in the pair
    moves I/gm and so the LSB by about 15% (0.84 -> 0.96 mV against the 1.0 mV step
    row) and would have re-cut the trim units and the drawn array. Kept at 100 uA;
    bandwidth came from Cc and stage 2 instead (item 21).
23. **Supply current 1.56 mA at ff_hot (supply bench, schematic).** The comparator's
    NAND SR latch, held by both inputs high while the comparator resets, sat at its
    balanced point (q = qb = 1.26 V) in the operating point that starts the transient,
    and a noiseless run never leaves it: crossbar current in the latch and in ls_dn
    (163 uA of VDDL). A real latch resolves; the bench did not. Fixed in
    benches/supply.sp: `.ic` gives the latch a defined start; 1.03 mA at ff_hot.
24. **signoff dropped the trim legs.** csa_core is drawn with two instances of a
    trim_leg subcircuit; signoff reads one .subckt of kit devices per cell and left
    the two instance lines out without a word, so the amplifier ran with open legs
    (gain 3e-12 V/V). xschem's own flat netlist also lost them. Fixed: the Makefile
    flattens each leaf netlist with scripts/flatten.tcl (tcltest tests/flatten.test);
    netgen finds the flattened csa_core equal to the generated one ("Circuits match
    uniquely").
25. **xschem netlisted csa_core with "trim_leg IS MISSING" and exit 0.** Run from the
    project root, xschem does not look beside the schematic for a project symbol.
    Fixed: the Makefile appends design/xschem to XSCHEM_LIBRARY_PATH and fails on a
    missing symbol.
26. **The pair headroom row lost its probe.** The gain bench read the PSP model's
    vdss of MPA and MPB by device name; the extracted core has its devices renumbered
    (one a finger), so ngspice stopped with "no such device". Fixed: a replica of each
    pair device in the bench, its terminals held at that device's voltages from the
    amplifier's operating point; at ss_hot 327.05 mV against 327.05 mV from the
    schematic probe.
27. **The kit's MOS generator with gate vias failed M2.b on every device (layout
    script).** With `viagate 100`, the gate's Metal2 lands 0.105 um from the source
    and drain Metal2 (rule 0.21 um). Fixed: devices generated with `viagate 0`, gate
    vias drawn 1 um out from the gate strip by layout/csa_core.tcl.
28. **Netlist comparisons before the size changes.** Every leaf was netlisted from
    the generated .sch and from the drawn one, and the sorted device lines compared:
    bias_dist, stage2, cmp_strongarm, ls_up and ls_dn identical; gain_net identical
    but for its new VSS port (bodies and wire loads from node 0 to VSS); csa_core
    equal to the generated one with the fixed degeneration as ten units (netgen), the
    change simulated again for span and step before drawing (trim bench, tt, nominal
    sample: LSB 0.837 mV, span -13.39 / +12.55 mV, steps 0.826-0.840 mV).
29. **Kickback over its row at ff_cold once the core was extracted and the step
    damped (top bench, ff_cold: kick_top 0.271 mV against 0.25).** The spike came
    through the supply: the latch's and the CK buffer's current spikes at the clock
    edge bounce AVDD (1 Ohm in the bench), the comparator's large preamp pair couples
    that to its INN, and INN is VREF behind only 50 Ohm. With the bench's AVDD made
    stiff the same run read 0.048 mV. Fixed in cmp_strongarm: the CK buffer, the
    latch, the SR latch and the output buffers run from avdd_sw, fed through 250 Ohm
    rppd and held by 5 pF cmim (1.3 ns); the preamp stays on AVDD. ff_cold 0.122 mV
    (top bench, extracted core). A first cut with 1 kOhm and 2.4 pF met the row too
    (0.119 mV) but see item 30.
30. **No operating point with the comparator latched (loop bench: at ff devices, wcs
    passives, -40 C, 3.6 V in `make crossings`, then at ff_cold in the CI run of
    commit 3ad0e70).** With CK high the StrongARM and the SR latch are bistable, and
    behind the switching supply's resistor (item 29) gmin and source stepping failed
    and ngspice's transient operating point failed too: the run gave no phase margin.
    Tried: the resistor down from 1 kOhm to 250 Ohm with 5 pF (the same kick, 0.09 mV
    against 0.19 mV in a design deck at ff_cold; cured the crossing corner, not
    ff_cold); .nodeset hints of the latch states, fixed and then per case (each cured
    one corner and broke another). Fixed: `.options rshunt=1e12` in the loop bench,
    1 pA/V from every node to ground, far below the junctions' own leakage (OUT moves
    by 0.1 uV); every case converges at the six corners of the sign-off and the five
    of `make crossings`. The crossing ff_wcs_cold is now a corner of
    signoff/erdel_sense.toml.
31. **The model's first loop, a two-pole fit, settled 13 to 16% early at the cold
    corners with wcs passives (ss_cold, ff_wcs_cold) and 10% late at ff_hot (drafts of
    the model bench run by hand on the extracted netlists and headers of the CI
    run of commit 24fb906, six corners, codes 0, 16, 31; not committed).** The loop was L = K/(s (1 + s/p2)) from
    the crossover and the phase margin alone; the transistors' loop gain has a lead
    doublet (Cf across 5R against the pair's input capacitance: |T| f rises 10% above
    4 MHz at ss_cold), which leaves a slow tail of about 13 ns that the fit had not.
    A tanh slew law changed nothing (the 300 mV step is not slew-bound). Fixed: T(s) =
    (w_t/s) (1 + s tau_f)/((1 + s/p)(1 + s/p2)), with w_t from |T| f at 1 MHz, the zero
    at the feedback network's own tau_f, and p, p2 solved from the crossover and phase
    margin in closed form; the largest difference fell to 6.4% (ff_hot, code 0; the
    same figure in the CI run of commit ea8fa32).
32. **The model stopped on a loop with more than 90 degrees of margin (model bench
    run by hand on the extracted netlists of the CI run of commit 24fb906 with stage2's Cc length edited to
    52u, tt and ss_hot).** The closed form gave a b < 0 (no second
    pole within reach) and the model called $fatal, which a fault run counts as a
    crash, not a catch. Fixed: a pole out of reach is held at 0.2/DT; the model then
    tracked the faulty transistors within 1.8% (those hand runs; in CI the fault's row
    is model_settle).
33. **The model's OUT was NaN for a whole run when the engine's code was unknown at
    its first step (a draft of the logic bench, inputs at X until 1 ns, before commit 758196f).** The loop constants were
    computed when the code changed, and X !== X is false, so they were never
    computed and 0/0 entered the lead state. Fixed: the model applies the last known
    code while the engine's is unknown, starting from 16. ($isunknown misread a vector
    in Icarus 13; the reduction ^code === 1'bx is used.)
34. **A command bench's deck wrote its waveform into the project's root (model bench
    running benches/settle.sp).** signoff starts command benches in the root, and the
    deck's wrdata names a bare file. Fixed: scripts/deck.tcl runs ngspice in the run
    folder.
35. **With AVDD up and VDDL absent, ls_up held no state and drew current (drafts
    of the pwrup bench by signoff sim at six corners, extracted core, before commit
    758196f; AVDD first: 2.65 mA from AVDD at tt, 3.75 mA at ff_wcs_cold, against
    1.05 mA idle).** With both pull-downs off nothing held the latch's low side: it
    rose with AVDD to about half of it, every shifter's output inverter conducted and
    the trim switches sat half on (T at 0.73 to 1.20 V). Design review D6 had assumed
    a random code held at the rails. Fixed in ls_up: two weak hv NMOS keepers (0.5 um
    / 4 um) cross-coupled under x and y make the latch full; alone at ss_cold, VDDL
    absent, it settles at a rail with 26 pA from AVDD (178 uA before), and its delay
    at ss_cold with VDDL 1.08 V grew from 0.85 / 1.88 ns to 1.08 / 2.36 ns (rise /
    fall into 100 fF, a scratch deck of ls_up alone, not kept), within its 5 ns
    budget. Row pwrup_iavdd_vddl_absent holds the AVDD current while VDDL is late:
    1.02 to 1.08 mA in the CI run of commit ea8fa32 (extracted core).
36. **The first engine's fuse path (E5) is shown failing by the power-up bench.**
    Built from the engine before the change (a scratch copy, signoff sim at tt,
    before commit 758196f), the bench read code 30 after power-up
    AVDD first, code 6 with CK high VDDL first, and code 24 with CK high after the
    abort (code_err 13, ck_err 1). rtl/trim_engine.sv now selects the code from the
    TRIM_EN pin and clears the search asynchronously while TRIM_EN or RST_N is low.
37. **The flow wrote into $FLOW_HOME (flow/flow.tcl, first runs).** `make -C
    $FLOW_HOME` leaves its final stage's scratch file in the current folder, which is
    then the flow's own tree. Fixed: `make -f $FLOW_HOME/Makefile` from the run folder.
    A first SDC false-pathed RST_N and TRIM_EN entirely and left two ports
    unconstrained; they now have a 10 ns bound to the flops they clear.
38. **The characterisation bench did not run in CI (run of commit 758196f: "not run,
    as no row uses them: char").** signoff runs only the benches that some row reads.
    Fixed: the reported figures (PSRR, CMRR, input range, swing, idle VDDL current)
    are rows with no limit (stretch, printed and gating nothing), as offset_untrimmed
    already was.
39. **r3_cmc prints "Irb current density is greater than specified by jmax" on
    rsil units of the core (trim bench logs, extracted core; 504 lines in the 27 C
    transfer of one tt sample and 398 at -40 C, none at 125 C nor in the search,
    scratch run before the transfer became one DC sweep).** The lines come in the
    cold operating points that needed stepping (codes 24 and 28 at 27 C), from the
    model's own check of its iterates against its default jmax (100 A/um of width in
    r3_cmc; the kit's cards set none); a schematic operating point at each of the six
    corners prints none. The kit's rule is another: the process specification
    (sections Rsil, and Maximum Current Densities) limits rsil current by its
    contacts, 0.3 mA a contact (11 years at 105 C). Every unit, trim (2 x 4.8 um) and
    degeneration (2 x 68.8 um), has one row of 6 contacts at each head (counted in
    the drawn core's GDS). The worst steady current in a unit is the mirror leg's, in
    every unit whose segment is not shorted: 56.1 uA at ff_cold and ff_wcs_cold
    (53.4 uA at ss_hot, 54.5 uA at tt; schematic operating points, signoff sim on a
    scratch deck), 9.4 uA a contact shared evenly, 3.1% of the limit. The largest
    possible, the whole tail (112 uA at ff_cold) in one leg while slewing, is 18.7 uA
    a contact (6.2%), and 37% if one contact of six carried it all. No change.
40. **The settle deck took 11 minutes at sf, 3.0 V, -40 C, against about 2 at the
    other corners (signoff sim of crossings/crossings.toml, bench settle, corner
    sf_cold, in the working tree on commit 3a5548e, the leaves other than csa_core
    still schematics).** The log showed no
    rejected step: 4022 time points and 8280 iterations for code 0, as at tt, but 358
    of the 409 s went into factoring the matrix (`rusage all` in a copy of the run's
    deck). A node with next to no conductance at that corner (an off latch or
    shifter node) left the solver without a stable pivot, so it searched afresh at
    every iteration. Fixed with `.options rshunt=1e12` in benches/settle.sp, as the
    loop bench already had (item 30): 24 s for code 0, with the same iterations and
    the same settle_ns_code0 (49.331 ns) to the printed digit; KLU gave 25 s as
    well, but the project keeps one solver for every deck.
41. **With the amplifier's leaves drawn, the loop bench's operating point for code 0
    with the comparator latched needs ngspice's transient fallback at ss_cold and
    ff_wcs_cold (signoff's note "an operating point converged only by ngspice's
    transient fallback"; signoff run on the working tree after commit 28e5d90; the
    same bench on the schematic leaves of commit 3a5548e converges at ss_cold).**
    With CK high the comparator's two latches are bistable, and gmin and source
    stepping fail for that one case; the fallback's state gives pm_deg_case100 equal
    to the reset case's within 0.0005 deg at both corners (83.6214 against 83.6213,
    82.7059 against 82.7056), the other latched cases converge. Three attempts, none
    kept (scratch copies of the deck at both corners): a .nodeset of both latches one
    way (ss_cold still falls back, ff_wcs_cold clean), the other way or following the
    code's sign (ss_cold clean, ff_wcs_cold falls back once), itl1 = 400 or 100 gmin
    and source steps (no better, slower). Standing: the note stays, and the row's
    worst figure is the reset cases' anyway; not mended.
42. **The search bench at +6.0 mV does not see every stuck code shifter (signoff sim
    of benches/sar.sp at tt on scratch copies of the tree, each with one edit to
    design/spice/csa_analog.spice; leaves other than csa_core, gain_net, stage2 and
    bias_dist still schematics; the unedited part trims to code 24 and reads 0.079
    mV).** What the bench was written for holds: ls_dn's output held low (DEC tied to
    VSS through 1 Ohm) leaves code 0 and 20.00 mV; the MSB shifter's input held low
    (xls4's IN on VSS) leaves code 31 applied as 15 and 7.44 mV. But +6.0 mV needs
    code 24 (11000): bit 3's shifter held high reads 0.079 mV (the search wanted the
    bit set anyway), and held low reads 0.755 mV, under the 1.0 mV row, because the
    search makes up for it with bits 2..0 (code 31 applied as 23, one step short of
    24). Cause: one held input drives each bit one way only, and a binary search
    makes up for a missing bit with the bits below it, less about one step; a stuck
    shifter shows only where that leaves more than 1.0 mV. Not mended, since the
    rows and their +6.0 mV are the specification's. The power-up bench reads the code
    at the trim switches against the fuse code 19 (10011), so bit 3 held high is seen
    there (by its definition; not run with a stuck shifter); bit 3 held low is seen
    by no bench. The other single stuck shifters were not run. Listed in
    signoff/pending (sar_shifter_coverage) and doc/design_review.rst (L1).
43. **The real-number model left its swing at the rails and left the low rail too
    soon (the rails bench: model/rails_tb.sv against model/rails.sp, SNSP 0.8 V for
    100 ns and -0.1 V for 400 ns, each back to 50 mV; tt, the model on the
    parameters of model/blocks.sp at tt; signoff sim of the model bench on a scratch
    configuration of the working tree after commit 9a6bd99).** With the model as it
    was, its states reached 3.616 V and -0.033 V, 333 mV past V_OH (3.282 V) and
    56 mV below V_OL (0.024 V): the lead state w took the integrator's rate while the
    integrator sat clamped. It left the low rail 20% sooner than the transistors
    (49.2 against 61.5 ns to within 1% of the way from the rail), which stay pinned
    until the first stage has slewed OUT1 back from near its rail. Fixed in
    model/csa_model.sv in three attempts:
    - every state clipped to V_OL..V_OH, the lead fed the change that passes the
      rails, and the integrator let run on past a rail by SR x T_SAT, T_SAT measured
      in model/blocks.sp after 400 ns at each rail, from the input's return edge until
      OUT1 is back where OUT leaves the rail (16.7 ns high, 12.2 ns low at tt): the
      states stayed within the swing, but against a +-3 mV band the recovery still
      missed by 10.4% at ss_hot and 25.7% at ff_hot. The 25.7% was the band, not the
      model: the transistors' overshoot after the low rail peaked at 2.76 mV, the
      model's at 3.02 mV, and that 0.26 mV moved the last exit by 12 ns. The band
      became 1% of the way from the rail, the settling row's own convention (1% of
      its step);
    - against that band the model left the high rail 20 to 56% late: the transistors
      slew 86 V/us into the high rail and 129 V/us out of it at tt, where the 1 V
      step of the blocks deck (the model's one slew rate until then) gives 48 V/us.
      The model's slew became SR_RISE and SR_FALL, each the largest slope of OUT
      into and out of the high rail in the blocks deck; ff_hot then still read 11%
      late, because T_SAT counted the gain network's delay, which the model's
      tau_f adds again;
    - T_SAT is now timed from the reversal of V(AP) - V(AN), the op-amp's own
      inputs (16.1 ns high, 12.2 ns low at tt).
    After: the recovery agrees within 2.0 to 8.8% at the six corners (ff_hot worst;
    same scratch runs, every leaf extracted, the comparator before its latch wiring
    was redrawn), the settling within 1.0 to 4.9%, and no state leaves the swing.
    Held by the rows model_recovery and model_swing at every corner.
44. **The drawn comparator's threshold moved toward VREF, most at the fast corners
    (signoff sim of benches/cmp.sp in signoff/csa_leaves.toml, the working tree
    after commit 9a6bd99 with the first drawing of layout/cmp_strongarm.tcl): -0.24
    mV at tt, -0.28 ss_hot, -0.36 ss_cold, -0.16 ff_cold and -0.08 mV at ff_hot at the
    sense input, against -0.40, -0.42 (ss_cold) and -0.36 mV (ff_hot) on the
    schematic; the row cmp_threshold_budget (-0.4 +- 0.2 mV) missed at ff_cold and
    ff_hot.** The static threshold (RTH, 0.5 um of rppd in MIP's source) was drawn
    to size; the shift was dynamic: the extraction coupled the two halves of the
    StrongARM latch unequally, xp 0.97 fF to the reset clock ckb against 0.31 fF for
    xn (the buffer's ckb line ran within 8 um of xp only), lop 0.46 fF to the latch's
    tail ss against 2.37 fF for lon, the SR latch's q and qb lines over one side's
    inverter, and ep's route over MJN's gates (0.55 fF to dn against 0.03 fF).
    Fixed by drawing the latch, its clock, the SR latch and the ep/en routes as
    mirror images about the latch's axis (each pair's couplings to a clock or supply
    node now within 0.06 fF): -0.38 (tt), -0.40 (ss_hot), -0.42 (ss_cold), -0.36
    (ff_cold), -0.34 mV (ff_hot), same bench, resolution +-0.02 mV.
45. **The power-up bench stopped at tt with 'timestep too small' in its case b (VDDL
    first, AVDD ramping, 22.85 us, AVDD near 0.8 V) once every leaf was drawn
    (signoff sim of bench pwrup in signoff/erdel_sense.toml, the working tree after
    commit f621734, the comparator's first drawing).** With the comparator as its
    schematic and the shifters drawn, and with the comparator drawn and the shifters
    as schematics, the same bench passed at tt (scratch configurations); with every
    leaf drawn and the comparator's latch wiring redrawn (item 44) it passed too. The
    cause was not found: the stall is numerical (ngspice's step fell to 6e-21 s), the
    circuit is the same. Not mended beyond that; if it comes back the bench fails,
    as it should, and the case is the place to look.

## The high-side variant (gain_net_hs, csa_core_hs, stage2_hs)

Items 46-49 were met on the variant's schematics, sense inputs at V_CM = AVDD, in
`signoff sim` runs of the shared benches in scratch configurations that listed the
candidate netlists (a scratch copy of signoff/erdel_sense_hs.toml), or in operating
points of the same netlists at -40, 27 and 125 C; the figures of the design as it
now stands are the CI run of record's (README).

46. **The first cut as the plan drew it settled in 121.6 ns at tt, and 1 um of Cf
    moved it by tens of ns** (bench settle, tt: R = 39 kOhm as rppd 2u x 300u, Cf
    10u x 10u across each 5R, pair 100u/1u, mirror 300u/1u, the tail and stage 2's
    current source on one NMOS bias NB; Cf 11u gave 104.7 ns, 12u 154 ns, 8u 130 ns
    with 11% overshoot). Causes: with R eight times the ground side's, the network's
    closed-loop pole 5R Cf = R C_in (Cf balancing the input capacitance) sits near
    20 ns, and C_in held the pair's gate (0.22 pF), the 2u units' substrate
    capacitance (69 fF a unit) and the routes; and OUT's step, through the gate-drain
    capacitance of stage 2's 80 current sources, moved the shared NB and with it the
    tail (a hump of +0.8% decaying over about 80 ns at ss_hot). A capacitive divider
    across R as well (Cx = 5 units of Cf) left 11-26% overshoot: the loop lost Cf's
    lead. Fixed: units 1u x 150u (ratio sigma 0.16% in 25 draws of the kit's
    mismatch model, against 0.07% at 2u x 300u and 0.37% at 0.5u x 75u), stage 2 with
    its own NMOS bias from PB (NB feeds the tail alone), pair 90u/1u (gate 0.20 pF),
    Cf 8u x 8u: 69 ns at tt and 97 ns at ss_hot, the slowest of the six corners (same
    scratch benches, before the CI run); Cf is now 7.75u (item 50).
47. **The first trim transfer stepped 0.57 mV with +6.0 mV at code 16 and no
    mismatch** (trim bench, `--samples 0`, tt; span -9.1/+8.6 mV): stage 2's PMOS
    (480u/0.5u, V_SG 0.83 V at 800 uA) sat 0.19 V off the mirror diode's V_SG plus
    its degeneration drop, and the pair's gm made the ground side's 4.8 um unit too
    small. Fixed by sizing stage 2 to the diode (now 340u/0.5u with the degeneration
    halved, item 48) and the unit for 0.8-0.9 mV steps (7u, 3.6u, then 4.1u as the pair
    and the degeneration changed): steps 0.78-0.89 mV and spans -13.1/+12.4 mV at
    worst over 30 samples (attempt 3 of item 49).
48. **The offset at code 16 drifted +1.1 mV from 27 to 125 C with no mismatch**
    (trim bench, `--samples 0`, pair 60u/0.5u: +0.32 mV at 27 C, +1.43 at 125 C,
    -0.46 at -40 C). Cause: OUT1 - DA moved from +15 to +44 mV (stage 2's V_SG falls
    0.47 mV/K, the mirror diode's plus its rsil drop 0.17 mV/K) and stage 1's gain
    with the short pair was about 30. Fixed: pair L = 1u (gain about 70) and the fixed
    degeneration halved (10 x 125 Ohm a side; the mirror's side then falls faster,
    like stage 2's), stage 2 widened to match: the code-16 offset -0.15, +0.02 and
    +0.27 mV at -40, 27 and 125 C (operating points, no mismatch). What is left at 125
    C after trim, +0.25 mV, is mostly the sense sources' 49 Ohm difference times the
    12 uA input current, which the trim removes at 27 C and whose correction then grows
    with the drift a.
49. **offset_trimmed_hot missed in three attempts (trim bench, 30 samples at tt, the
    variant's schematics).** (1) Pair 60u/1u, the full degeneration, unit 7u: steps
    1.01-1.17 mV (trim_step_high missed, so the bench printed no trimmed offset); its
    logs give 2.23 mV at 125 C at the trimmed code (sample 18), a drift at code 16 of
    +0.68 mV and a slope of -0.24 against the untrimmed offset (sigma 1.76 mV). (2)
    The degeneration halved, stage 2 340u, unit 3.6u: drift +0.25 mV, but the
    untrimmed sigma rose to 2.47 mV (the mirror's mismatch damped less): 2.57 mV, 2 of
    30 over 1.5 mV. (3) Pair 90u/1u, Cf 8u, unit 4.1u, the design now: 1.87 mV, 1 of
    30 over (sample 22: untrimmed -3.85 mV, trimmed +0.36 mV at 27 C); the 27 and -40
    C rows met (0.71 and 0.86 mV worst). A pair of 120u/1u (Cf 8.5u, unit 4.7u) gave
    2.14 mV, 3 of 30 over, and 106 ns at ss_hot. Cause: the correction is a current
    divided by the pair's gm, and gm falls with temperature (weak inversion, 1/gm
    proportional to T), so a trimmed part keeps -a times its untrimmed offset at 125 C
    (a = +0.27); the untrimmed spread of the variant (sigma 1.8 to 2.5 mV in these draws: its
    pair, the 39 kOhm network's ratio and the mirror) is three to five times the
    ground side's, whose
    300 um2 PMOS pair the variant cannot have: R x C_in of the 39 kOhm network bounds
    the pair's gate for 120 ns settling. Open: signoff/pending row
    erdel_sense_hs:spec:offset_trimmed_hot. Not tried: a smaller R (more input current
    than the plan's 13 uA a pin) for a larger pair at the same R x C_in.
50. **The real-number model's settling was 22% (ff_cold) and 38% (ff_hot) off the
    variant's transistors, and its recovery from the rails 47% off at tt** (the whole
    `signoff run` of signoff/erdel_sense_hs.toml before commit 142805e). The variant's
    closed loop, divided by the model's form G/(1 + s tau_f) x T/(1 + T), rises 3-5%
    near the crossover (an AC run of the settle deck at ff_hot: +4.3% at 16-25 MHz):
    the two sides' input capacitances differ, so the network's signal path and its
    feedback do not share one pole, and the fast corners' step overshoots 1.0-1.6%
    with a 25 ns tail. Fixed in part: model/blocks.sp measures that rise as a doublet
    (R_D, tau_d) and the model carries it in its signal path (model/csa_model.sv;
    1.00 on the ground side, whose agreement stayed within 1.2 to 4.7% at tt, ss_cold
    and ff_hot in `signoff sim` runs). The settling row then met at every corner but
    the one whose overshoot sat on the 1% band (ff_cold 30% off with Cf 8u; ff_hot 35%
    with 8.25u: there a 0.1% error in the overshoot moves the 1% time by tens of ns);
    Cf 7.75u puts every fast corner's overshoot above 1.3%: agreement 0.3 to 4.4% at
    tt, ss_hot, ff_cold and ff_hot (scratch runs), 1% settling 62 to 97 ns. The
    recovery from the rails stays open (signoff/pending, erdel_sense_hs:spec:
    model_recovery), after three attempts (scratch runs of the model bench, Cf
    7.75u): (1) the doublet in the signal path, as the model now has it: 2.8 to 44.9%
    off (ss_hot worst: from the low rail 131 ns against the transistors' 91); (2) the
    doublet in the feedback instead, so that its state follows OUT at a rail: the
    settling 1.7 to 2.9% off, the recovery worse, 5.3 to 58% (the low rail 143 ns at
    ss_hot); (3) the model alone (rails_tb) at ss_hot with T_SAT_L set by hand: 131 ns
    with the 24.6 ns that model/blocks.sp measures, 82 ns with 10 ns and 84 ns with 0:
    the low-rail recovery moves 2.5 ns for each ns of T_SAT_L, and the measurement
    that serves the ground side's NMOS output stage (OUT1's return to where OUT leaves
    the rail) overstates it for the variant's PMOS stage about twice. Not mended.
