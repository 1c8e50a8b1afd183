* csa_amp: the two-stage op-amp, csa_core and stage2
.subckt csa_amp INP INN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS
Xcore INP INN OUT1 PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS csa_core
Xst2  OUT1 OUT PB AVDD VSS stage2
* OUT1 route, core to stage2 (estimate until the macro is assembled)
XCW1  OUT1 VSS cparasitic C=10f
.ends csa_amp
