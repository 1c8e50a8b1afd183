v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 3 -200 -260 1000 -260 {}
L 3 1000 -260 1000 1260 {}
L 3 1000 1260 -200 1260 {}
L 3 -200 1260 -200 -260 {}
T {gain_net_hs} -180 -240 0 0 0.5 0.5 {}
T {High-side variant's R : 5R network, 8 x the ground side's R. 12 identical rppd units.
OUT = VREF + 5 (SNSP - SNSN). AP = (5 SNSP + VREF)/6 -> csa_amp INP; AN -> csa_amp INN.} -180 -190 0 0 0.25 0.25 {}
N 40 -60 300 -60 {lab=SNSP}
N 300 -60 300 -30 {lab=SNSP}
N 300 30 300 50 {lab=AP}
N 300 50 300 70 {lab=AP}
N 300 50 480 50 {lab=AP}
N 480 50 660 50 {lab=AP}
N 660 50 820 50 {lab=AP}
N 480 50 480 230 {lab=AP}
N 300 130 300 150 {lab=P1}
N 300 210 300 230 {lab=P2}
N 300 290 300 310 {lab=P3}
N 300 370 300 390 {lab=P4}
N 300 450 300 480 {lab=VREF}
N 40 480 300 480 {lab=VREF}
N 300 480 480 480 {lab=VREF}
N 480 290 480 480 {lab=VREF}
N 40 580 300 580 {lab=SNSN}
N 300 580 300 610 {lab=SNSN}
N 300 670 300 690 {lab=AN}
N 300 690 300 710 {lab=AN}
N 300 690 480 690 {lab=AN}
N 480 690 660 690 {lab=AN}
N 660 690 820 690 {lab=AN}
N 480 690 480 870 {lab=AN}
N 300 770 300 790 {lab=N1}
N 300 850 300 870 {lab=N2}
N 300 930 300 950 {lab=N3}
N 300 1010 300 1030 {lab=N4}
N 300 1090 300 1120 {lab=OUT}
N 40 1120 300 1120 {lab=OUT}
N 300 1120 480 1120 {lab=OUT}
N 480 930 480 1120 {lab=OUT}
N 40 1200 160 1200 {lab=VSS}
T {VSS: the rppd units' bodies} 180 1190 0 0 0.2 0.2 {}
C {devices/ipin.sym} 40 -60 0 0 {name=p1 lab=SNSP}
C {devices/ipin.sym} 40 580 0 0 {name=p2 lab=SNSN}
C {devices/ipin.sym} 40 480 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 40 1120 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} 820 50 0 0 {name=p5 lab=AP}
C {devices/opin.sym} 820 690 0 0 {name=p6 lab=AN}
C {devices/iopin.sym} 40 1200 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 300 140 0 0 {name=l1 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 300 220 0 0 {name=l2 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 300 300 0 0 {name=l3 sig_type=std_logic lab=P3}
C {devices/lab_pin.sym} 300 380 0 0 {name=l4 sig_type=std_logic lab=P4}
C {devices/lab_pin.sym} 300 780 0 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 300 860 0 0 {name=l7 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 300 940 0 0 {name=l8 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l9 sig_type=std_logic lab=N4}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
T {R = 39 kOhm (1u x 150u rppd):
(V_CM - VREF)/6R = 12 uA per pin
at V_CM = 3.3 V} 260 -10 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R2 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
T {5R: five units of R, identical for the ratio;
w = 1u: ratio sigma 0.16% (0.37% at 0.5u);
2u's substrate capacitance slows the step} 260 230 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 180 0 0 {name=R3 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 300 260 0 0 {name=R4 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 300 340 0 0 {name=R5 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 300 420 0 0 {name=R6 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 300 640 0 0 {name=R7 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
T {R = 39 kOhm, same unit as R1:
12 uA per pin at V_CM = 3.3 V} 260 630 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 740 0 0 {name=R8 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
T {5R from OUT: five units, same as R2..R6} 260 890 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 820 0 0 {name=R9 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=R10 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 300 980 0 0 {name=R11 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rppd.sym} 300 1060 0 0 {name=R12 w=1u l=150u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 480 260 0 0 {name=CFP model=cap_cmim w=7.75u l=7.75u m=1 spiceprefix=X text_size_5=0}
T {Cf 7.75u x 7.75u cmim: 5R Cf balances the
pair's input capacitance; with R this large,
a closed-loop pole near 20 ns; at 7.75u the fast
corners overshoot over 1.3%, not on the 1% band
(8u and 8.25u put ff_cold, ff_hot on it)} 500 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 900 0 0 {name=CFN model=cap_cmim w=7.75u l=7.75u m=1 spiceprefix=X text_size_5=0}
T {Cf, same as CFP} 500 990 0 0 0.2 0.2 {}
