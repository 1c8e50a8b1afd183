v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa_core: PMOS pair, NMOS mirror with rsil degeneration, 5-bit trim under each mirror device} 60 -520 0 0 0.4 0.4 {}
T {a higher code moves units from leg A to leg B: R_B up, OUT1 up, OUT down} 60 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} 100 -380 0 1 {name=p1 lab=AVDD}
N 100 -380 700 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MT w=5u l=1u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
T {tail: 10 x PB unit = 100 uA} 470 -330 0 0 0.2 0.2 {}
N 420 -380 420 -330 {}
N 420 -300 460 -300 {}
N 460 -300 460 -380 {}
C {devices/ipin.sym} 300 -300 0 0 {name=p2 lab=PB}
N 300 -300 380 -300 {}
N 420 -270 420 -200 {}
N 220 -200 420 -200 {}
N 420 -200 620 -200 {}
C {devices/lab_wire.sym} 520 -200 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=MPA w=300u l=1u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 300 um2: sigma(Vt) 0.26 mV} -40 -180 0 0 0.2 0.2 {}
T {gm 0.75 mS at 55 uA (gm/Id 14)} -40 -160 0 0 0.2 0.2 {}
N 220 -200 220 -150 {}
N 220 -120 330 -120 {}
C {devices/lab_pin.sym} 330 -120 2 0 {name=l2 sig_type=std_logic lab=AVDD}
C {devices/ipin.sym} 120 -120 0 0 {name=p3 lab=INN}
N 120 -120 180 -120 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -120 0 1 {name=MPB w=300u l=1u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same as MPA, common-centroid with it} 700 -180 0 0 0.2 0.2 {}
N 620 -200 620 -150 {}
N 620 -120 510 -120 {}
C {devices/lab_pin.sym} 510 -120 0 0 {name=l3 sig_type=std_logic lab=AVDD}
C {devices/ipin.sym} 740 -120 0 1 {name=p4 lab=INP}
N 660 -120 740 -120 {}
N 220 -90 220 0 {}
N 220 0 220 30 {}
C {devices/lab_wire.sym} 220 -40 3 0 {name=l4 sig_type=std_logic lab=DA}
N 620 -90 620 -20 {}
N 620 -20 620 30 {}
C {devices/opin.sym} 760 -20 0 0 {name=p5 lab=OUT1}
N 620 -20 760 -20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 1 {name=MNA w=300u l=1u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror 300 um2: sigma(Vt) 0.4 mV,} -160 20 0 0 0.2 0.2 {}
T {shrunk by the degeneration (gm R = 3)} -160 40 0 0 0.2 0.2 {}
N 220 60 120 60 {}
C {devices/lab_pin.sym} 120 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 260 60 300 60 {}
N 300 60 580 60 {}
N 300 60 300 0 {}
N 300 0 220 0 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MNB w=300u l=1u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same as MNA} 740 20 0 0 0.2 0.2 {}
N 620 60 720 60 {}
C {devices/lab_pin.sym} 720 60 2 0 {name=l6 sig_type=std_logic lab=VSS}
N 220 90 220 120 {}
C {devices/lab_wire.sym} 220 110 3 0 {name=l7 sig_type=std_logic lab=SA}
N 620 90 620 120 {}
C {devices/lab_wire.sym} 620 110 3 0 {name=l8 sig_type=std_logic lab=SB}
C {trim_leg.sym} 220 260 0 0 {name=xlega}
T {leg A: 2.44 kOhm + trim; I_D R = 0.15 V} -140 120 0 0 0.2 0.2 {}
T {segments in where c[k] = 0} -140 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} 100 180 0 0 {name=p6 lab=T4}
N 100 180 160 180 {}
C {devices/ipin.sym} 100 210 0 0 {name=p7 lab=T3}
N 100 210 160 210 {}
C {devices/ipin.sym} 100 240 0 0 {name=p8 lab=T2}
N 100 240 160 240 {}
C {devices/ipin.sym} 100 270 0 0 {name=p9 lab=T1}
N 100 270 160 270 {}
C {devices/ipin.sym} 100 300 0 0 {name=p10 lab=T0}
N 100 300 160 300 {}
N 130 330 160 330 {}
C {devices/lab_pin.sym} 130 330 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {dummy switch off on side A} -100 340 0 0 0.2 0.2 {}
C {trim_leg.sym} 620 260 0 1 {name=xlegb}
T {leg B: the same array} 760 120 0 0 0.2 0.2 {}
T {segments in where c[k] = 1} 760 140 0 0 0.2 0.2 {}
C {devices/ipin.sym} 740 180 0 1 {name=p11 lab=TB4}
N 680 180 740 180 {}
C {devices/ipin.sym} 740 210 0 1 {name=p12 lab=TB3}
N 680 210 740 210 {}
C {devices/ipin.sym} 740 240 0 1 {name=p13 lab=TB2}
N 680 240 740 240 {}
C {devices/ipin.sym} 740 270 0 1 {name=p14 lab=TB1}
N 680 270 740 270 {}
C {devices/ipin.sym} 740 300 0 1 {name=p15 lab=TB0}
N 680 300 740 300 {}
N 680 330 710 330 {}
C {devices/lab_pin.sym} 710 330 2 0 {name=l10 sig_type=std_logic lab=AVDD}
T {dummy switch on on side B: code 16 balances} 730 340 0 0 0.2 0.2 {}
N 220 400 220 440 {}
N 620 400 620 440 {}
N 100 440 700 440 {}
C {devices/iopin.sym} 100 440 0 1 {name=p16 lab=VSS}
