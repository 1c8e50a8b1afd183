v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -200 -420 880 -420 {}
L 3 880 -420 880 320 {}
L 3 880 320 -200 320 {}
L 3 -200 320 -200 -420 {}
T {bias_dist} -180 -400 0 0 0.5 0.5 {}
T {10 uA into IBIAS, NMOS diode M1, 1:1 (M2) into the PMOS diode M3 whose gate is PB.
AVDD current 10 uA (M3); no self-bias, so no start-up state.} -180 -350 0 0 0.25 0.25 {}
N 40 -240 360 -240 {lab=AVDD}
N 360 -240 540 -240 {lab=AVDD}
N 360 -150 360 -240 {lab=AVDD}
N 360 -120 360 -150 {lab=AVDD}
N 540 -150 540 -240 {lab=AVDD}
N 320 -120 280 -120 {lab=PB}
N 280 -120 280 -40 {lab=PB}
N 280 -40 360 -40 {lab=PB}
N 360 -90 360 -40 {lab=PB}
N 360 -40 360 20 {lab=PB}
N 360 20 360 90 {lab=PB}
N 360 20 540 20 {lab=PB}
N 540 20 640 20 {lab=PB}
N 540 -90 540 20 {lab=PB}
N 40 60 160 60 {lab=IBIAS}
N 160 60 240 60 {lab=IBIAS}
N 160 90 160 60 {lab=IBIAS}
N 240 60 240 120 {lab=IBIAS}
N 200 120 240 120 {lab=IBIAS}
N 240 120 320 120 {lab=IBIAS}
N 160 120 160 150 {lab=VSS}
N 160 150 160 260 {lab=VSS}
N 360 120 360 150 {lab=VSS}
N 360 150 360 260 {lab=VSS}
N 40 260 160 260 {lab=VSS}
N 160 260 360 260 {lab=VSS}
C {devices/iopin.sym} 40 60 0 1 {name=p1 lab=IBIAS}
C {devices/iopin.sym} 640 20 0 0 {name=p2 lab=PB}
C {devices/iopin.sym} 40 -240 0 1 {name=p3 lab=AVDD}
C {devices/iopin.sym} 40 260 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 120 0 1 {name=M1 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode at 10 uA; 20 um2,
L=2u for mirror accuracy} 50 100 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 120 0 0 {name=M2 w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 with M1: 10 uA into M3} 480 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -120 0 0 {name=M3 w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PB unit at 10 uA: tail m=10 100 uA,
stage-2 load m=80 800 uA} 260 -180 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 -120 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X text_size_5=0}
T {0.6 pF: holds VSG of the
PB family on AVDD steps} 640 -140 0 0 0.2 0.2 {}
