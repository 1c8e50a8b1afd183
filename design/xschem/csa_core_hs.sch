v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_core_hs: NMOS pair, PMOS mirror with rsil degeneration, 5-bit trim over each mirror device} -520 -880 0 0 0.4 0.4 {}
T {a higher code moves units from leg B to leg A: R_A up, OUT1 up, OUT down} -520 -840 0 0 0.25 0.25 {}
C {devices/iopin.sym} -520 -700 0 1 {name=p1 lab=AVDD}
N -520 -700 760 -700 {}
C {trim_leg_hs.sym} 220 -540 0 0 {name=xlega}
T {leg A (diode side): switches on T[k],} -300 -660 0 0 0.2 0.2 {}
T {a unit stays in where c[k] = 1: a higher code} -300 -640 0 0 0.2 0.2 {}
T {adds units on the diode side and lowers OUT} -300 -620 0 0 0.2 0.2 {}
N 220 -700 220 -680 {}
C {devices/ipin.sym} 100 -620 0 0 {name=p2 lab=T4}
N 100 -620 160 -620 {}
C {devices/ipin.sym} 100 -590 0 0 {name=p3 lab=T3}
N 100 -590 160 -590 {}
C {devices/ipin.sym} 100 -560 0 0 {name=p4 lab=T2}
N 100 -560 160 -560 {}
C {devices/ipin.sym} 100 -530 0 0 {name=p5 lab=T1}
N 100 -530 160 -530 {}
C {devices/ipin.sym} 100 -500 0 0 {name=p6 lab=T0}
N 100 -500 160 -500 {}
N 130 -470 160 -470 {}
C {devices/lab_pin.sym} 130 -470 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {leg A's dummy switch on (GD = VSS)} -60 -445 0 0 0.2 0.2 {}
N 280 -460 310 -460 {}
C {devices/lab_pin.sym} 310 -460 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {trim_leg_hs.sym} 620 -540 0 1 {name=xlegb}
T {leg B: switches on TB[k]; its dummy switch off} 800 -680 0 0 0.2 0.2 {}
T {(GD = AVDD) keeps the dummy unit in, so code 16 balances} 800 -660 0 0 0.2 0.2 {}
N 620 -700 620 -680 {}
C {devices/ipin.sym} 740 -620 0 1 {name=p7 lab=TB4}
N 680 -620 740 -620 {}
C {devices/ipin.sym} 740 -590 0 1 {name=p8 lab=TB3}
N 680 -590 740 -590 {}
C {devices/ipin.sym} 740 -560 0 1 {name=p9 lab=TB2}
N 680 -560 740 -560 {}
C {devices/ipin.sym} 740 -530 0 1 {name=p10 lab=TB1}
N 680 -530 740 -530 {}
C {devices/ipin.sym} 740 -500 0 1 {name=p11 lab=TB0}
N 680 -500 740 -500 {}
N 680 -470 710 -470 {}
C {devices/lab_pin.sym} 710 -470 2 0 {name=l3 sig_type=std_logic lab=AVDD}
N 530 -460 560 -460 {}
C {devices/lab_pin.sym} 530 -460 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 220 -400 220 -320 {}
C {devices/lab_wire.sym} 220 -350 3 0 {name=l5 sig_type=std_logic lab=SA}
N 620 -400 620 -320 {}
C {devices/lab_wire.sym} 620 -350 3 0 {name=l6 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -290 0 1 {name=MPA w=150u l=1u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -290 120 -290 {}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l7 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -290 0 0 {name=MPB w=150u l=1u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS mirror 150u/1u with 0.09 V of} 860 -320 0 0 0.2 0.2 {}
T {degeneration: its pole above 50 MHz} 860 -300 0 0 0.2 0.2 {}
N 620 -290 720 -290 {}
C {devices/lab_pin.sym} 720 -290 2 0 {name=l8 sig_type=std_logic lab=AVDD}
N 260 -290 300 -290 {}
N 300 -290 580 -290 {}
N 300 -290 300 -230 {}
N 300 -230 220 -230 {}
N 220 -260 220 -230 {}
N 220 -230 220 -150 {}
C {devices/lab_wire.sym} 220 -195 3 0 {name=l9 sig_type=std_logic lab=DA}
N 620 -260 620 -200 {}
N 620 -200 620 -150 {}
C {devices/opin.sym} 760 -200 0 0 {name=p12 lab=OUT1}
N 620 -200 760 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -120 0 0 {name=MNA w=90u l=1u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/ipin.sym} 100 -120 0 0 {name=p13 lab=INN}
N 100 -120 180 -120 {}
N 220 -120 330 -120 {}
C {devices/lab_pin.sym} 330 -120 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -120 0 1 {name=MNB w=90u l=1u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv NMOS pair 90u/1u, 57 uA each: gm 0.81 mS;} 860 -150 0 0 0.2 0.2 {}
T {gate 0.20 pF keeps R x C_in of the 39 kOhm} 860 -130 0 0 0.2 0.2 {}
T {network near 10 ns; body on VSS; L = 1u:
stage 1's gain holds the OUT1 - DA drift
(L = 0.5u: 1.1 mV of drift at 125 C)} 860 -110 0 0 0.2 0.2 {}
C {devices/ipin.sym} 740 -120 0 1 {name=p14 lab=INP}
N 660 -120 740 -120 {}
N 620 -120 510 -120 {}
C {devices/lab_pin.sym} 510 -120 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 220 -90 220 -40 {}
N 620 -90 620 -40 {}
N 220 -40 420 -40 {}
N 420 -40 620 -40 {}
C {devices/lab_wire.sym} 520 -40 0 0 {name=l12 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MT w=10u l=2u ng=2 m=10 model=sg13_hv_nmos spiceprefix=X}
T {tail 10 x the NB unit = 100 uA; L = 2u} 480 10 0 0 0.2 0.2 {}
N 420 -40 420 10 {}
N 420 40 460 40 {}
N 460 40 460 140 {}
N 420 70 420 140 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -120 0 0 {name=MBP w=5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PB unit 10 uA into the NB diode (10u/2u)} -330 -170 0 0 0.2 0.2 {}
C {devices/ipin.sym} -520 -120 0 0 {name=p15 lab=PB}
N -520 -120 -440 -120 {}
N -400 -150 -400 -700 {}
N -400 -120 -340 -120 {}
N -340 -120 -340 -700 {}
N -400 -90 -400 10 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 40 0 1 {name=MBN w=10u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N -400 40 -440 40 {}
N -440 40 -440 140 {}
N -400 70 -400 140 {}
N -360 40 -320 40 {}
N -320 40 380 40 {}
N -320 40 -320 -20 {}
N -320 -20 -400 -20 {}
C {devices/lab_wire.sym} 100 40 0 0 {name=l13 sig_type=std_logic lab=NB}
C {sg13g2_pr/cap_cmim.sym} -240 90 0 0 {name=CB w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
T {XCB 0.6 pF decouples NB} -130 80 0 0 0.2 0.2 {}
N -240 40 -240 60 {}
N -240 120 -240 140 {}
N -520 140 760 140 {}
C {devices/iopin.sym} -520 140 0 1 {name=p16 lab=VSS}
