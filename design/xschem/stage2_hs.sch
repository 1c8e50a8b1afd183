v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -200 -340 1360 -340 {}
L 3 1360 -340 1360 520 {}
L 3 1360 520 -200 520 {}
L 3 -200 520 -200 -340 {}
T {stage2_hs} -180 -320 0 0 0.5 0.5 {}
T {PMOS common source, NMOS current-source load from its own bias, Miller Cc with Rz in series.} -180 -270 0 0 0.25 0.25 {}
N 40 -200 200 -200 {lab=AVDD}
N 200 -200 600 -200 {lab=AVDD}
N 600 -200 820 -200 {lab=AVDD}
N 600 -200 600 -180 {lab=AVDD}
N 200 -130 200 -200 {lab=AVDD}
N 200 -100 200 -130 {lab=AVDD}
N 820 -130 820 -200 {lab=AVDD}
N 820 -100 820 -130 {lab=AVDD}
N 40 -100 160 -100 {lab=PB}
N 200 -70 200 260 {lab=NB}
N 200 260 200 300 {lab=NB}
N 200 300 200 330 {lab=NB}
N 160 360 160 300 {lab=NB}
N 160 300 200 300 {lab=NB}
N 200 260 320 260 {lab=NB}
N 320 260 740 260 {lab=NB}
N 320 260 320 300 {lab=NB}
N 740 260 740 360 {lab=NB}
N 740 360 780 360 {lab=NB}
N 300 -100 400 -100 {lab=IN}
N 400 -100 600 -100 {lab=IN}
N 600 -100 780 -100 {lab=IN}
N 600 -120 600 -100 {lab=IN}
N 400 -100 400 210 {lab=IN}
N 400 210 480 210 {lab=IN}
N 480 210 480 180 {lab=IN}
N 480 120 480 60 {lab=Z}
N 820 -70 820 0 {lab=OUT}
N 820 0 820 330 {lab=OUT}
N 480 0 820 0 {lab=OUT}
N 820 0 1160 0 {lab=OUT}
N 200 360 200 390 {lab=VSS}
N 200 390 200 460 {lab=VSS}
N 320 360 320 460 {lab=VSS}
N 820 360 820 390 {lab=VSS}
N 820 390 820 460 {lab=VSS}
N 40 460 200 460 {lab=VSS}
N 200 460 320 460 {lab=VSS}
N 320 460 820 460 {lab=VSS}
C {devices/ipin.sym} 300 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 1160 0 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 40 -100 0 0 {name=p3 lab=PB}
C {devices/iopin.sym} 40 -200 0 1 {name=p4 lab=AVDD}
C {devices/iopin.sym} 40 460 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 480 90 0 0 {name=l1 sig_type=std_logic lab=Z}
C {devices/lab_pin.sym} 200 200 0 0 {name=l2 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -100 0 0 {name=MB w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 360 0 0 {name=MD w=5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {own NMOS bias: PB unit 10 uA
into a 5u/1u diode; OUT's step
through XM2's gate-drain capacitance
stays off the core's tail bias} 140 60 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 330 0 0 {name=CB model=cap_cmim w=14u l=14u m=1 spiceprefix=X text_size_5=0}
T {NB decoupling, 0.3 pF} 400 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M1 w=340u l=0.5u ng=34 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS common source at 800 uA:
V_SG = AVDD - V(DA), the mirror diode's
V_SG plus its 0.09 V of degeneration
(no systematic offset); p2 = gm2/C_L
far above the ~15 MHz crossover} 940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 360 0 0 {name=M2 w=5u l=1u ng=1 m=80 model=sg13_hv_nmos spiceprefix=X}
T {80 x the diode = 800 uA:
V_DSsat under 0.3 V at OUT's lowest} 940 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 30 2 0 {name=CC model=cap_cmim w=25u l=25u m=1 spiceprefix=X text_size_5=0}
T {Miller Cc 0.94 pF: crossover ~15 MHz
at beta 1/6; bottom plate on OUT,
the driven node} 580 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 150 2 1 {name=RZ w=1u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
T {Rz 1.6 kOhm: the zero leads,
damps the step at ff_hot} 580 135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 2 0 {name=CP model=cap_cmim w=10u l=10u m=1 spiceprefix=X text_size_5=0}
T {CP 0.15 pF, IN to AVDD: V_SG rides through the AVDD
bounce of the comparator's decision (kickback at
OUT 0.26 -> 0.18 mV, ff_cold, with Cf 8u); top plate on IN} 620 -300 0 0 0.2 0.2 {}
