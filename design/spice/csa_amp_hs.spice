* csa_amp_hs: the high-side variant's two-stage op-amp, csa_core_hs and stage2_hs
* (the same ports as csa_amp)
.subckt csa_amp_hs INP INN OUT PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS
Xcore INP INN OUT1 PB T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 AVDD VSS csa_core_hs
Xst2  OUT1 OUT PB AVDD VSS stage2_hs
* OUT1 route, core to stage2 (estimate, as in csa_amp)
XCW1  OUT1 VSS cparasitic C=10f
.ends csa_amp_hs
