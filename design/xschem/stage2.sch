v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -200 -340 1100 -340 {}
L 3 1100 -340 1100 420 {}
L 3 1100 420 -200 420 {}
L 3 -200 420 -200 -340 {}
T {stage2} -180 -320 0 0 0.5 0.5 {}
T {NMOS common source, PMOS source load from PB, Miller Cc with Rz in series.} -180 -270 0 0 0.25 0.25 {}
N 40 -200 360 -200 {lab=AVDD}
N 360 -130 360 -200 {lab=AVDD}
N 360 -100 360 -130 {lab=AVDD}
N 40 -100 320 -100 {lab=PB}
N 360 -70 360 0 {lab=OUT}
N 360 0 360 30 {lab=OUT}
N 360 30 360 230 {lab=OUT}
N 360 0 800 0 {lab=OUT}
N 800 0 960 0 {lab=OUT}
N 360 30 200 30 {lab=OUT}
N 200 30 200 60 {lab=OUT}
N 200 120 200 150 {lab=Z}
N 200 210 200 260 {lab=IN}
N 40 260 200 260 {lab=IN}
N 200 260 320 260 {lab=IN}
N 360 260 360 290 {lab=VSS}
N 360 290 360 360 {lab=VSS}
N 40 360 360 360 {lab=VSS}
C {devices/ipin.sym} 40 260 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 960 0 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 40 -100 0 0 {name=p3 lab=PB}
C {devices/iopin.sym} 40 -200 0 1 {name=p4 lab=AVDD}
C {devices/iopin.sym} 40 360 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 200 135 0 0 {name=l1 sig_type=std_logic lab=Z}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 260 0 0 {name=M1 w=160u l=0.5u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {common source at 800 uA, V_GS = V(DA):
p2 = gm2/C_L far above the 25 MHz crossover} 490 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -100 0 0 {name=M2 w=5u l=1u ng=1 m=80 model=sg13_hv_pmos spiceprefix=X}
T {load: 80 x PB unit = 800 uA:
pull-up 140 V/us into 5.6 pF} 490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 180 2 1 {name=RZ w=1u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
T {Rz 1.6 kOhm, above (1 + C_L/Cc)/gm2:
the zero leads, damps the step at ff_hot} 170 165 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 90 2 0 {name=CC model=cap_cmim w=25u l=25u m=1 spiceprefix=X text_size_5=0}
T {Miller Cc 0.94 pF: GBW = gm1/(2 pi Cc),
crossover 15-25 MHz at beta 1/6;
bottom plate on OUT, the driven node} 170 65 0 1 0.2 0.2 {}
