* levels.spice: the macro under every deck that joins the blocks. The decks name
* three top subcircuits: dut (the analog macro), dut_amp (the op-amp) and dut_net
* (the gain network). Each wraps the ground side's level (csa_analog, csa_amp,
* gain_net) or the high-side variant's (csa_analog_hs, csa_amp_hs, gain_net_hs) by
* the parameter hs, which the configuration sets with its [spice] include
* (ground_side.spice or high_side.spice, beside the sense inputs' common mode vcm).
* ngspice expands both branches of an .if before it drops one, so every leaf of both
* macros is defined here from its xschem netlist; signoff replaces the listed cells'
* copies with its own netlists (the extraction of a drawn leaf).
.include ../design/spice/csa_amp.spice
.include ../design/spice/csa_analog.spice
.include ../design/spice/csa_amp_hs.spice
.include ../design/spice/csa_analog_hs.spice
.include ../design/spice/routes.spice
.include ../build/netlist/bias_dist.spice
.include ../build/netlist/cmp_strongarm.spice
.include ../build/netlist/ls_up.spice
.include ../build/netlist/ls_dn.spice
.include ../build/netlist/csa_core.spice
.include ../build/netlist/stage2.spice
.include ../build/netlist/gain_net.spice
.include ../build/netlist/csa_core_hs.spice
.include ../build/netlist/stage2_hs.spice
.include ../build/netlist/gain_net_hs.spice
.subckt dut AVDD VSS VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC
.if (hs == 1)
xm AVDD VSS VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC csa_analog_hs
.else
xm AVDD VSS VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC csa_analog
.endif
.ends dut
.subckt dut_amp INP INN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS
.if (hs == 1)
xm INP INN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS csa_amp_hs
.else
xm INP INN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS csa_amp
.endif
.ends dut_amp
.subckt dut_net SNSP SNSN VREF OUT AP AN VSS
.if (hs == 1)
xm SNSP SNSN VREF OUT AP AN VSS gain_net_hs
.else
xm SNSP SNSN VREF OUT AP AN VSS gain_net
.endif
.ends dut_net
