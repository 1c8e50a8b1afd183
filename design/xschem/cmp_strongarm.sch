v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 280 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 800 280 2 0 {name=p2 lab=INN}
C {devices/ipin.sym} 1500 510 0 0 {name=p3 lab=CK}
C {devices/opin.sym} 5220 300 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 5540 300 0 0 {name=p5 lab=OUTN}
C {devices/ipin.sym} 40 80 0 0 {name=p6 lab=PB}
C {devices/iopin.sym} 40 0 2 0 {name=p7 lab=AVDD}
C {devices/iopin.sym} 40 760 2 0 {name=p8 lab=VSS}
T {cmp_strongarm: continuously biased two-stage PMOS preamp (640 um2 pair, cascode, 2 mV built-in threshold),
PMOS StrongARM, NAND SR latch, CK buffer. CK high = evaluate.} 40 -160 0 0 0.5 0.5 {}
T {preamp stage 1} 300 -40 0 0 0.3 0.3 {}
T {preamp stage 2} 960 -40 0 0 0.3 0.3 {}
T {CK buffer} 1760 260 0 0 0.3 0.3 {}
T {StrongARM latch, ckb low = evaluate} 2700 -40 0 0 0.3 0.3 {}
T {set / reset inverters, NAND SR latch} 3900 -40 0 0 0.3 0.3 {}
T {output buffers} 5180 -40 0 0 0.3 0.3 {}
N 40 0 1040 0 {}
N 40 760 5440 760 {}
N 40 80 340 80 {}
N 40 280 160 280 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 80 0 0 {name=MTAIL w=10u l=2u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
N 380 0 380 50 {}
N 380 50 380 80 {}
N 380 110 380 160 {}
T {tail 40 uA = 4 x PB diode,
L 2u for Vsd tracking} 400 118 0 0 0.2 0.2 {}
N 200 160 560 160 {}
C {devices/lab_wire.sym} 300 160 0 0 {name=l1 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 200 190 0 0 {name=RTH w=2u l=0.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {threshold 2.0 mV:
20 uA x 100 Ohm} 320 172 0 0 0.2 0.2 {}
N 200 220 200 250 {}
N 200 250 200 280 {}
C {devices/lab_wire.sym} 200 232 0 0 {name=l2 sig_type=std_logic lab=sip}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 280 0 0 {name=MIP w=320u l=2u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair 640 um2: 0.18 mV/device,
bulk on own source} 220 318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 280 0 1 {name=MIN w=320u l=2u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 160 560 250 {}
N 560 250 560 280 {}
T {same as MIP,
common-centroid} 540 318 0 1 0.2 0.2 {}
N 600 280 800 280 {}
N 200 310 200 390 {}
N 200 390 200 420 {}
C {devices/lab_wire.sym} 200 360 0 0 {name=l4 sig_type=std_logic lab=cp}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 420 0 0 {name=MCP w=160u l=1u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 160 420 130 420 {}
C {devices/lab_pin.sym} 130 420 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {cascode, gate on VSS: keeps
the latch kick off the pair} 220 458 0 0 0.2 0.2 {}
N 560 310 560 390 {}
N 560 390 560 420 {}
C {devices/lab_wire.sym} 560 360 0 1 {name=l6 sig_type=std_logic lab=cn}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 420 0 1 {name=MCN w=160u l=1u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 600 420 630 420 {}
C {devices/lab_pin.sym} 630 420 2 0 {name=l7 sig_type=std_logic lab=VSS}
T {same as MCP} 540 458 0 1 0.2 0.2 {}
N 200 450 200 590 {}
N 200 650 200 760 {}
C {sg13g2_pr/rppd.sym} 200 620 0 0 {name=RLP w=2u l=138u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {load 18 kOhm: 0.36 V CM,
gain ~5.4, w 2u for matching} 215 665 0 0 0.2 0.2 {}
N 560 450 560 590 {}
N 560 650 560 760 {}
C {sg13g2_pr/rppd.sym} 560 620 0 1 {name=RLN w=2u l=138u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {same as RLP,
interdigitated} 545 665 0 1 0.2 0.2 {}
N 200 500 880 500 {}
C {devices/lab_wire.sym} 760 500 0 0 {name=l8 sig_type=std_logic lab=dp}
N 560 580 1100 580 {}
N 1100 580 1100 500 {}
N 1100 500 1120 500 {}
C {devices/lab_wire.sym} 760 580 0 0 {name=l9 sig_type=std_logic lab=dn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 360 0 0 {name=MTAIL2 w=10u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1040 0 1040 330 {}
N 1040 330 1040 360 {}
N 1000 360 970 360 {}
C {devices/lab_pin.sym} 970 360 0 0 {name=l10 sig_type=std_logic lab=PB}
T {tail 10 uA = 1 x PB diode} 1060 398 0 0 0.2 0.2 {}
N 1040 390 1040 440 {}
N 920 440 1160 440 {}
C {devices/lab_wire.sym} 1100 440 0 0 {name=l11 sig_type=std_logic lab=tail2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MJP w=80u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 440 920 470 {}
N 920 470 920 500 {}
T {stage-2 pair 320 um2:
0.25 mV/device, counts /5} 940 538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 500 0 0 {name=MJN w=80u l=4u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1160 440 1160 470 {}
N 1160 470 1160 500 {}
T {same as MJP} 1180 538 0 0 0.2 0.2 {}
N 920 530 920 620 {}
C {devices/lab_wire.sym} 920 560 0 0 {name=l12 sig_type=std_logic lab=ep}
C {sg13g2_pr/rppd.sym} 920 650 0 0 {name=RKP w=1u l=269u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 920 680 920 760 {}
T {load 70 kOhm: 0.35 V CM,
gain ~8} 935 695 0 0 0.2 0.2 {}
N 1160 530 1160 620 {}
C {sg13g2_pr/rppd.sym} 1160 650 0 0 {name=RKN w=1u l=269u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1160 680 1160 760 {}
T {same as RKP} 1175 695 0 0 0.2 0.2 {}
N 1160 580 1280 580 {}
N 1280 580 1280 240 {}
N 1280 240 2720 240 {}
C {devices/lab_wire.sym} 1500 240 0 0 {name=l13 sig_type=std_logic lab=en}
N 1500 510 1600 510 {}
N 1580 320 2060 320 {}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l14 sig_type=std_logic lab=avdd_sw}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 400 0 0 {name=MCK1P w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1660 320 1660 370 {}
N 1660 370 1660 400 {}
T {CK buffer 1: small
load on ls_up} 1680 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 620 0 0 {name=MCK1N w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1660 620 1660 650 {}
N 1660 650 1660 760 {}
T {CK buffer 1} 1680 658 0 0 0.2 0.2 {}
N 1620 400 1600 400 {}
N 1600 400 1600 620 {}
N 1600 620 1620 620 {}
N 1660 430 1660 590 {}
N 1660 510 1800 510 {}
C {devices/lab_wire.sym} 1760 510 0 0 {name=l15 sig_type=std_logic lab=ck1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 400 0 0 {name=MCK2P w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1860 320 1860 370 {}
N 1860 370 1860 400 {}
T {CK buffer 2: x2.5} 1880 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 620 0 0 {name=MCK2N w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1860 620 1860 650 {}
N 1860 650 1860 760 {}
T {CK buffer 2: x2.5} 1880 658 0 0 0.2 0.2 {}
N 1820 400 1800 400 {}
N 1800 400 1800 620 {}
N 1800 620 1820 620 {}
N 1860 430 1860 590 {}
N 1860 510 2000 510 {}
C {devices/lab_wire.sym} 1960 510 0 0 {name=l16 sig_type=std_logic lab=ck2}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 400 0 0 {name=MCK3P w=15u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2060 320 2060 370 {}
N 2060 370 2060 400 {}
T {CK buffer 3: tail and
resets, ~2 ns edges} 2080 438 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2040 620 0 0 {name=MCK3N w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2060 620 2060 650 {}
N 2060 650 2060 760 {}
T {CK buffer 3} 2080 658 0 0 0.2 0.2 {}
N 2020 400 2000 400 {}
N 2000 400 2000 620 {}
N 2000 620 2020 620 {}
N 2060 430 2060 590 {}
N 2060 510 2220 510 {}
C {devices/lab_pin.sym} 2220 510 2 0 {name=l17 sig_type=std_logic lab=ckb}
N 2300 0 5440 0 {}
C {devices/lab_wire.sym} 2360 0 0 0 {name=l18 sig_type=std_logic lab=avdd_sw}
C {sg13g2_pr/rppd.sym} 2240 -40 0 0 {name=RSW w=2u l=1.9u model=rppd body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
N 2240 -70 2240 -100 {}
C {devices/lab_pin.sym} 2240 -100 3 0 {name=l70 sig_type=std_logic lab=AVDD}
N 2240 -10 2240 0 {}
N 2240 0 2260 0 {}
N 2260 0 2300 0 {}
T {switching supply: 250 Ohm and 5 pF (1.3 ns)
keep the latch's and CK buffer's current
spikes off AVDD, which kicked VREF through
the preamp (kick_top 0.27 mV at ff_cold)} 2100 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2260 300 0 0 {name=CSW model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X text_size_5=0}
N 2260 0 2260 270 {}
N 2260 330 2260 760 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 80 0 0 {name=MLT w=4u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2940 0 2940 50 {}
N 2940 50 2940 80 {}
N 2900 80 2870 80 {}
C {devices/lab_pin.sym} 2870 80 0 0 {name=l19 sig_type=std_logic lab=ckb}
N 2940 110 2940 160 {}
T {latch tail, long: ~60 uA,
moderate overdrive} 2960 118 0 0 0.2 0.2 {}
N 2760 160 3120 160 {}
C {devices/lab_wire.sym} 2840 160 0 0 {name=l20 sig_type=std_logic lab=ss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2740 240 0 0 {name=ML1 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2760 160 2760 210 {}
N 2760 240 2860 240 {}
C {devices/lab_pin.sym} 2860 240 2 0 {name=l21 sig_type=std_logic lab=AVDD}
T {latch pair 32 um2: offset
/ preamp gain ~40} 2780 278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 240 0 1 {name=ML2 w=16u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3120 160 3120 210 {}
N 3120 240 3020 240 {}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l22 sig_type=std_logic lab=AVDD}
N 3160 240 3190 240 {}
C {devices/lab_pin.sym} 3190 240 2 0 {name=l23 sig_type=std_logic lab=ep}
T {same as ML1} 3100 278 0 1 0.2 0.2 {}
N 2760 270 2760 330 {}
N 3120 270 3120 330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 360 0 1 {name=ML3 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2760 360 2660 360 {}
C {devices/lab_pin.sym} 2660 360 0 0 {name=l24 sig_type=std_logic lab=AVDD}
T {cross-coupled PMOS,
8 um2 for matching} 2740 398 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 360 0 0 {name=ML4 w=8u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3120 360 3220 360 {}
C {devices/lab_pin.sym} 3220 360 2 0 {name=l25 sig_type=std_logic lab=AVDD}
T {same as ML3} 3140 398 0 0 0.2 0.2 {}
N 2760 390 2760 490 {}
N 3120 390 3120 490 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 520 0 1 {name=ML5 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2760 520 2760 550 {}
N 2760 550 2760 760 {}
T {cross-coupled NMOS,
4 um2 for matching} 2740 558 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 520 0 0 {name=ML6 w=4u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3120 520 3120 550 {}
N 3120 550 3120 760 {}
T {same as ML5} 3140 558 0 0 0.2 0.2 {}
N 2800 360 2800 520 {}
N 3080 360 3080 520 {}
N 2800 430 3120 430 {}
N 3080 470 2760 470 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2360 330 0 0 {name=MR1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2380 300 2760 300 {}
C {devices/lab_wire.sym} 2600 300 0 0 {name=l26 sig_type=std_logic lab=xp}
N 2380 330 2380 360 {}
N 2380 360 2380 760 {}
N 2340 330 2320 330 {}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l27 sig_type=std_logic lab=ckb}
T {reset: xp to 0
while CK low} 2400 368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 520 0 0 {name=MR3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2500 490 2500 450 {}
N 2500 450 2760 450 {}
C {devices/lab_wire.sym} 2620 450 0 0 {name=l28 sig_type=std_logic lab=lop}
N 2500 520 2500 550 {}
N 2500 550 2500 760 {}
N 2460 520 2430 520 {}
C {devices/lab_pin.sym} 2430 520 0 0 {name=l29 sig_type=std_logic lab=ckb}
T {reset: lop to 0} 2520 558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 330 0 1 {name=MR2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 300 3120 300 {}
C {devices/lab_wire.sym} 3280 300 0 1 {name=l30 sig_type=std_logic lab=xn}
N 3500 330 3500 360 {}
N 3500 360 3500 760 {}
N 3540 330 3560 330 {}
C {devices/lab_pin.sym} 3560 330 2 0 {name=l31 sig_type=std_logic lab=ckb}
T {reset: xn to 0} 3480 368 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 520 0 1 {name=MR4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3380 490 3380 450 {}
N 3380 450 3120 450 {}
C {devices/lab_wire.sym} 3260 450 0 1 {name=l32 sig_type=std_logic lab=lon}
N 3380 520 3380 550 {}
N 3380 550 3380 760 {}
N 3420 520 3450 520 {}
C {devices/lab_pin.sym} 3450 520 2 0 {name=l33 sig_type=std_logic lab=ckb}
T {reset: lon to 0} 3360 558 0 1 0.2 0.2 {}
N 3680 300 3720 300 {}
C {devices/lab_pin.sym} 3680 300 0 0 {name=l34 sig_type=std_logic lab=lop}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 100 0 0 {name=MISP w=2.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3780 0 3780 70 {}
N 3780 70 3780 100 {}
T {set inverter,
trip ~1.4 V} 3800 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 560 0 0 {name=MISN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3780 560 3780 590 {}
N 3780 590 3780 760 {}
T {same as MIR:
equal latch loads} 3800 598 0 0 0.2 0.2 {}
N 3740 100 3720 100 {}
N 3720 100 3720 560 {}
N 3720 560 3740 560 {}
N 3780 130 3780 530 {}
N 3780 300 3920 300 {}
C {devices/lab_wire.sym} 3860 300 0 0 {name=l35 sig_type=std_logic lab=spb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 100 0 0 {name=MNQPA w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3980 0 3980 70 {}
N 3980 70 3980 100 {}
T {SR NAND: q = 1 after
INP > INN - 2 mV} 4000 138 0 0 0.2 0.2 {}
N 3940 100 3920 100 {}
N 3920 100 3920 420 {}
N 3920 420 3940 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 100 0 0 {name=MNQPB w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4200 0 4200 70 {}
N 4200 70 4200 100 {}
N 4160 100 4130 100 {}
C {devices/lab_pin.sym} 4130 100 0 0 {name=l36 sig_type=std_logic lab=qb}
T {SR NAND q} 4220 138 0 0 0.2 0.2 {}
N 3980 130 3980 390 {}
N 4200 130 4200 200 {}
N 3980 200 4280 200 {}
C {devices/lab_pin.sym} 4280 200 2 0 {name=l37 sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 420 0 0 {name=MNQNA w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3980 420 4080 420 {}
C {devices/lab_pin.sym} 4080 420 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {SR NAND q} 4000 458 0 0 0.2 0.2 {}
N 3980 450 3980 530 {}
C {devices/lab_wire.sym} 3980 500 0 0 {name=l39 sig_type=std_logic lab=mnq_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 560 0 0 {name=MNQNB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3980 560 3980 590 {}
N 3980 590 3980 760 {}
N 3940 560 3900 560 {}
C {devices/lab_pin.sym} 3900 560 0 0 {name=l40 sig_type=std_logic lab=qb}
T {SR NAND q} 4000 598 0 0 0.2 0.2 {}
N 4380 300 4420 300 {}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l41 sig_type=std_logic lab=lon}
C {sg13g2_pr/sg13_hv_pmos.sym} 4460 100 0 0 {name=MIRP w=2.5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4480 0 4480 70 {}
N 4480 70 4480 100 {}
T {reset inverter,
trip ~1.4 V} 4500 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4460 560 0 0 {name=MIRN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4480 560 4480 590 {}
N 4480 590 4480 760 {}
T {reset inverter} 4500 598 0 0 0.2 0.2 {}
N 4440 100 4420 100 {}
N 4420 100 4420 560 {}
N 4420 560 4440 560 {}
N 4480 130 4480 530 {}
N 4480 300 4620 300 {}
C {devices/lab_wire.sym} 4560 300 0 0 {name=l42 sig_type=std_logic lab=rnb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4660 100 0 0 {name=MNBPA w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4680 0 4680 70 {}
N 4680 70 4680 100 {}
T {SR NAND qb} 4700 138 0 0 0.2 0.2 {}
N 4640 100 4620 100 {}
N 4620 100 4620 420 {}
N 4620 420 4640 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 100 0 0 {name=MNBPB w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4900 0 4900 70 {}
N 4900 70 4900 100 {}
N 4860 100 4830 100 {}
C {devices/lab_pin.sym} 4830 100 0 0 {name=l43 sig_type=std_logic lab=q}
T {SR NAND qb} 4920 138 0 0 0.2 0.2 {}
N 4680 130 4680 390 {}
N 4900 130 4900 200 {}
N 4680 200 5060 200 {}
C {devices/lab_wire.sym} 5020 200 0 0 {name=l44 sig_type=std_logic lab=qb}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 420 0 0 {name=MNBNA w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4680 420 4780 420 {}
C {devices/lab_pin.sym} 4780 420 2 0 {name=l45 sig_type=std_logic lab=VSS}
T {SR NAND qb} 4700 458 0 0 0.2 0.2 {}
N 4680 450 4680 530 {}
C {devices/lab_wire.sym} 4680 500 0 0 {name=l46 sig_type=std_logic lab=mnb_mid}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 560 0 0 {name=MNBNB w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 4680 560 4680 590 {}
N 4680 590 4680 760 {}
N 4640 560 4600 560 {}
C {devices/lab_pin.sym} 4600 560 0 0 {name=l47 sig_type=std_logic lab=q}
T {SR NAND qb} 4700 598 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 100 0 0 {name=MOPP w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5120 0 5120 70 {}
N 5120 70 5120 100 {}
T {OUTP buffer: drives
the ls_dn gate} 5140 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 560 0 0 {name=MOPN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5120 560 5120 590 {}
N 5120 590 5120 760 {}
T {OUTP buffer} 5140 598 0 0 0.2 0.2 {}
N 5080 100 5060 100 {}
N 5060 100 5060 560 {}
N 5060 560 5080 560 {}
N 5120 130 5120 530 {}
N 5120 300 5220 300 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5420 100 0 0 {name=MONP w=5u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5440 0 5440 70 {}
N 5440 70 5440 100 {}
T {OUTN buffer} 5460 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5420 560 0 0 {name=MONN w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5440 560 5440 590 {}
N 5440 590 5440 760 {}
T {OUTN buffer} 5460 598 0 0 0.2 0.2 {}
N 5400 100 5380 100 {}
N 5380 100 5380 560 {}
N 5380 560 5400 560 {}
N 5440 130 5440 530 {}
N 5340 300 5380 300 {}
C {devices/lab_pin.sym} 5340 300 0 0 {name=l48 sig_type=std_logic lab=q}
N 5440 300 5540 300 {}
