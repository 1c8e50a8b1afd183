* csa_analog: every analog block of erdel-sense, joined as in the architecture's
* block diagram. Hand-written level above the xschem leaves; the leaves' netlists
* (build/netlist/*.spice) and csa_amp.spice are included by the deck.
*
*   gain_net   SNSP, SNSN, VREF, OUT -> AP, AN (R : 5R, Cf across each 5R)
*   csa_amp    AP, AN -> OUT (csa_core with the trimmed mirror load, stage2)
*   bias_dist  IBIAS -> PB (tail, stage-2 load, comparator preamp)
*   ls_up x5   code C[4:0] (VDDL) -> T[4:0], TB[4:0] (AVDD) on the trim switches
*   ls_up x1   comparator clock CKL (VDDL) -> CK (AVDD); the comparator buffers it
*   cmp_strongarm  OUT against VREF, decision held in its SR latch
*   ls_dn      decision back to VDDL on DEC
*
* Pins: AVDD VSS analog supply and the one ground; VDDL trim-logic supply;
* C4..C0, CKL logic inputs from the trim engine; DEC logic output to it.
.subckt csa_analog AVDD VSS VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC
xbias IBIAS PB AVDD VSS bias_dist
xnet  SNSP SNSN VREF OUT AP AN VSS gain_net
xamp  AP AN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS csa_amp
xls4  C4 T4 TB4 VDDL AVDD VSS ls_up
xls3  C3 T3 TB3 VDDL AVDD VSS ls_up
xls2  C2 T2 TB2 VDDL AVDD VSS ls_up
xls1  C1 T1 TB1 VDDL AVDD VSS ls_up
xls0  C0 T0 TB0 VDDL AVDD VSS ls_up
xlsck CKL CK CKB VDDL AVDD VSS ls_up
xcmp  OUT VREF CK DP DN PB AVDD VSS cmp_strongarm
xlsd  DP DN DEC VDDL VSS ls_dn
.ends csa_analog
