v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 200 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 1080 230 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} 1520 230 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} 40 0 2 0 {name=p4 lab=VDDL}
C {devices/iopin.sym} 300 0 2 0 {name=p5 lab=AVDD}
C {devices/iopin.sym} 40 560 2 0 {name=p6 lab=VSS}
T {ls_up: VDDL to AVDD level shifter. OUT = AVDD when IN = VDDL.} 40 -100 0 0 0.4 0.4 {}
T {VDDL inverter} 100 -40 0 0 0.25 0.25 {}
T {cross-coupled hv PMOS, hv NMOS pull-downs} 420 -40 0 0 0.25 0.25 {}
T {output inverters} 900 -40 0 0 0.25 0.25 {}
N 40 0 160 0 {}
N 300 0 1400 0 {}
N 40 560 1400 560 {}
N 40 200 100 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 100 0 0 {name=MIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 0 160 70 {}
N 160 70 160 100 {}
T {VDDL inverter
makes inb} 180 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 0 {name=MIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 160 300 160 330 {}
N 160 330 160 560 {}
T {VDDL inverter} 180 338 0 0 0.2 0.2 {}
N 120 100 100 100 {}
N 100 100 100 360 {}
N 120 300 100 300 {}
N 160 130 160 270 {}
N 160 250 660 250 {}
C {devices/lab_wire.sym} 300 250 0 0 {name=l1 sig_type=std_logic lab=inb}
N 660 250 660 360 {}
N 660 360 680 360 {}
N 100 360 380 360 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 100 0 1 {name=MP1 w=0.6u l=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 0 420 70 {}
N 420 70 420 100 {}
T {weak cross-coupled
load} 400 138 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=MP2 w=0.6u l=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 720 0 720 70 {}
N 720 70 720 100 {}
T {weak cross-coupled
load} 740 138 0 0 0.2 0.2 {}
N 420 130 420 330 {}
N 720 130 720 330 {}
C {devices/lab_wire.sym} 420 300 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 720 300 0 1 {name=l3 sig_type=std_logic lab=y}
N 460 100 460 180 {}
N 460 180 720 180 {}
N 680 100 680 210 {}
N 420 210 900 210 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 360 0 0 {name=MN1 w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 360 420 390 {}
N 420 390 420 560 {}
T {pull-down 6u: gate only 1.08 V
at ss_cold, must beat MP1} 440 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 360 0 0 {name=MN2 w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 720 360 720 390 {}
N 720 390 720 560 {}
T {same as MN1} 740 398 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 100 0 0 {name=MBOP w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 960 0 960 70 {}
N 960 70 960 100 {}
T {OUT inverter: ~100 fF
of trim-switch gates} 980 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 360 0 0 {name=MBON w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 960 360 960 390 {}
N 960 390 960 560 {}
T {OUT inverter, NMOS} 980 398 0 0 0.2 0.2 {}
N 920 100 900 100 {}
N 900 100 900 360 {}
N 900 360 920 360 {}
N 960 130 960 330 {}
N 960 230 1080 230 {}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l4 sig_type=std_logic lab=y}
N 1200 230 1340 230 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 100 0 0 {name=MBBP w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1400 0 1400 70 {}
N 1400 70 1400 100 {}
T {OUTB inverter} 1420 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 360 0 0 {name=MBBN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1400 360 1400 390 {}
N 1400 390 1400 560 {}
T {OUTB inverter, NMOS} 1420 398 0 0 0.2 0.2 {}
N 1360 100 1340 100 {}
N 1340 100 1340 360 {}
N 1340 360 1360 360 {}
N 1400 130 1400 330 {}
N 1400 230 1520 230 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 480 0 0 {name=MK1 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 450 3 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 480 480 0 0 {name=l6 sig_type=std_logic lab=y}
N 520 480 520 510 {}
N 520 510 520 560 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 480 0 1 {name=MK2 w=0.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 450 3 0 {name=l7 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 700 480 2 0 {name=l8 sig_type=std_logic lab=x}
N 660 480 660 510 {}
N 660 510 660 560 {}
T {weak keepers 0.5u/4u: a full latch
with VDDL absent (no crowbar);
MN1, MN2 still win at 1.08 V} 740 465 0 0 0.2 0.2 {}
