* csa_analog_hs: every analog block of the high-side variant, joined; the pins,
* the comparator, the level shifters and the bias are the ground side's
.subckt csa_analog_hs AVDD VSS VDDL IBIAS SNSP SNSN VREF OUT C4 C3 C2 C1 C0 CKL DEC
xbias IBIAS PB AVDD VSS bias_dist
xnet  SNSP SNSN VREF OUT AP AN VSS gain_net_hs
xamp  AP AN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS csa_amp_hs
xrt   AP AN OUT VSS csa_routes
* code bits and the comparator clock to AVDD level
xls4  C4 T4 TB4 VDDL AVDD VSS ls_up
xls3  C3 T3 TB3 VDDL AVDD VSS ls_up
xls2  C2 T2 TB2 VDDL AVDD VSS ls_up
xls1  C1 T1 TB1 VDDL AVDD VSS ls_up
xls0  C0 T0 TB0 VDDL AVDD VSS ls_up
xlsck CKL CK CKB VDDL AVDD VSS ls_up
xcmp  OUT VREF CK DP DN PB AVDD VSS cmp_strongarm
xrtt  OUT VREF CK VSS trim_routes
xlsd  DP DN DEC VDDL VSS ls_dn
.ends csa_analog_hs
