* bench front end of every deck (datasheet, section 4); node gen is the stimulus
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src AVDD 1
Vvddl vddl_src 0 {vddl}
Rvddl vddl_src VDDL 1
Vibs  ibias_sup 0 {vdd}
Iibias ibias_sup IBIAS 10u
Ribias ibias_sup IBIAS 10Meg
Rsnsp gen SNSP 50
* the sense inputs ride on the common mode V_CM (vcm, from the configuration's
* ground_side.spice or high_side.spice); Vcm is the common-mode drive of char.sp
Vcm cm 0 {vcm}
Rsnsn SNSN snsn_ret 1
Vsnsn snsn_ret cm 0
Vvref vref_src 0 0.4
Rvref vref_src VREF 50
Cload OUT 0 5p
.csparam vddl_c = {vddl}
.csparam vdd_c = {vdd}
* 1 TOhm from every node to ground (1 pA/V, far below the junctions' own leakage):
* with nodes that carry next to no conductance at the cold corners (an off latch or
* shifter node; the comparator's latches with CK high) the solver found no stable
* pivot and searched afresh at every step (doc/failures.md items 30 and 40)
.options rshunt=1e12
