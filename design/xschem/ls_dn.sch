v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 360 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 40 450 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 900 230 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 40 0 2 0 {name=p4 lab=VDDL}
C {devices/iopin.sym} 40 480 2 0 {name=p5 lab=VSS}
T {ls_dn: AVDD to VDDL level shifter, hv NMOS inputs, cross-coupled lv PMOS.
OUT = VDDL when INP high.} 40 -130 0 0 0.4 0.4 {}
T {cross-coupled lv PMOS, hv NMOS pull-downs} 240 -40 0 0 0.25 0.25 {}
T {output inverter and its dummy} 720 -40 0 0 0.25 0.25 {}
N 40 0 1220 0 {}
N 40 480 1220 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 100 0 1 {name=MP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 240 0 240 70 {}
N 240 70 240 100 {}
T {cross-coupled lv PMOS
load on VDDL} 220 138 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 540 0 540 70 {}
N 540 70 540 100 {}
T {cross-coupled lv PMOS
load on VDDL} 560 138 0 0 0.2 0.2 {}
N 240 130 240 330 {}
N 540 130 540 330 {}
C {devices/lab_wire.sym} 240 300 0 0 {name=l1 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} 540 300 0 1 {name=l2 sig_type=std_logic lab=x}
N 280 100 280 180 {}
N 280 180 540 180 {}
N 500 100 500 210 {}
N 240 210 720 210 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 360 0 0 {name=MN1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 360 200 360 {}
N 240 360 240 390 {}
N 240 390 240 480 {}
T {pull-down, gate at
AVDD level} 260 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 360 0 0 {name=MN2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 40 450 480 450 {}
N 480 450 480 360 {}
N 480 360 500 360 {}
N 540 360 540 390 {}
N 540 390 540 480 {}
T {same as MN1} 560 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=MBOP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 780 0 780 70 {}
N 780 70 780 100 {}
T {lv output inverter:
OUT = VDDL when INP high} 800 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=MBON w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 360 780 390 {}
N 780 390 780 480 {}
T {lv output inverter} 800 398 0 0 0.2 0.2 {}
N 740 100 720 100 {}
N 720 100 720 360 {}
N 720 360 740 360 {}
N 780 130 780 330 {}
N 780 230 900 230 {}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l3 sig_type=std_logic lab=x}
N 1020 230 1160 230 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MBDP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 0 1220 70 {}
N 1220 70 1220 100 {}
T {dummy lv inverter:
equal load on x and xb} 1240 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MBDN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1220 360 1220 390 {}
N 1220 390 1220 480 {}
T {dummy lv inverter} 1240 398 0 0 0.2 0.2 {}
N 1180 100 1160 100 {}
N 1160 100 1160 360 {}
N 1160 360 1180 360 {}
N 1220 130 1220 330 {}
N 1220 230 1280 230 {}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l4 sig_type=std_logic lab=xd}
