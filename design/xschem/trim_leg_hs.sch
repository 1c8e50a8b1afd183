v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_leg_hs: one side of the high-side mirror's degeneration and trim} -400 -3720 0 0 0.4 0.4 {}
T {typed out by trim_leg.tcl (a regular array): edit the script, not this file} -400 -3680 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -3600 0 0 {name=p1 lab=S}
C {devices/ipin.sym} 300 -3600 0 0 {name=p2 lab=G4}
C {devices/ipin.sym} 300 -3580 0 0 {name=p3 lab=G3}
C {devices/ipin.sym} 300 -3560 0 0 {name=p4 lab=G2}
C {devices/ipin.sym} 300 -3540 0 0 {name=p5 lab=G1}
C {devices/ipin.sym} 300 -3520 0 0 {name=p6 lab=G0}
C {devices/ipin.sym} 300 -3500 0 0 {name=p7 lab=GD}
C {devices/iopin.sym} -200 -3580 0 0 {name=p8 lab=AVDD}
C {devices/iopin.sym} -200 -3560 0 0 {name=p9 lab=VSS}
N 0 40 0 -10 {}
C {devices/lab_pin.sym} 0 40 3 0 {name=l1 sig_type=std_logic lab=S}
C {sg13g2_pr/rsil.sym} 0 -40 2 1 {name=RF_0 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
T {fixed part: 10 units of 125 Ohm} -330 -50 0 0 0.2 0.2 {}
N 0 -70 0 -80 {}
N 0 -80 0 -90 {}
C {sg13g2_pr/rsil.sym} 0 -120 2 1 {name=RF_1 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -150 0 -160 {}
N 0 -160 0 -170 {}
C {sg13g2_pr/rsil.sym} 0 -200 2 1 {name=RF_2 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -230 0 -240 {}
N 0 -240 0 -250 {}
C {sg13g2_pr/rsil.sym} 0 -280 2 1 {name=RF_3 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -310 0 -320 {}
N 0 -320 0 -330 {}
C {sg13g2_pr/rsil.sym} 0 -360 2 1 {name=RF_4 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -390 0 -400 {}
N 0 -400 0 -410 {}
C {sg13g2_pr/rsil.sym} 0 -440 2 1 {name=RF_5 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -470 0 -480 {}
N 0 -480 0 -490 {}
C {sg13g2_pr/rsil.sym} 0 -520 2 1 {name=RF_6 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -550 0 -560 {}
N 0 -560 0 -570 {}
C {sg13g2_pr/rsil.sym} 0 -600 2 1 {name=RF_7 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -630 0 -640 {}
N 0 -640 0 -650 {}
C {sg13g2_pr/rsil.sym} 0 -680 2 1 {name=RF_8 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -710 0 -720 {}
N 0 -720 0 -730 {}
C {sg13g2_pr/rsil.sym} 0 -760 2 1 {name=RF_9 w=2u l=34.4u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -790 0 -800 {}
N 0 -800 0 -810 {}
C {devices/lab_pin.sym} 0 -800 0 0 {name=l2 sig_type=std_logic lab=X5}
C {sg13g2_pr/rsil.sym} 0 -840 2 1 {name=RD w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
T {dummy unit} -330 -850 0 0 0.2 0.2 {}
N 0 -870 0 -880 {}
N 0 -880 0 -890 {}
C {devices/lab_pin.sym} 0 -880 0 0 {name=l3 sig_type=std_logic lab=XD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -840 0 0 {name=MD w=806.400u l=0.45u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -800 220 -800 {}
N 220 -800 220 -810 {}
N 0 -880 220 -880 {}
N 220 -870 220 -880 {}
N 220 -840 250 -840 {}
C {devices/lab_pin.sym} 250 -840 2 0 {name=l4 sig_type=std_logic lab=AVDD}
N 150 -840 180 -840 {}
C {devices/lab_pin.sym} 150 -840 0 0 {name=l5 sig_type=std_logic lab=GD}
T {dummy switch, as bit 0} 270 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -920 2 1 {name=R4_0 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
T {bit 4: 16 units of 18.8 Ohm (LSB 0.87 mV)} -330 -930 0 0 0.2 0.2 {}
N 0 -950 0 -960 {}
N 0 -960 0 -970 {}
C {sg13g2_pr/rsil.sym} 0 -1000 2 1 {name=R4_1 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1030 0 -1040 {}
N 0 -1040 0 -1050 {}
C {sg13g2_pr/rsil.sym} 0 -1080 2 1 {name=R4_2 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1110 0 -1120 {}
N 0 -1120 0 -1130 {}
C {sg13g2_pr/rsil.sym} 0 -1160 2 1 {name=R4_3 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1190 0 -1200 {}
N 0 -1200 0 -1210 {}
C {sg13g2_pr/rsil.sym} 0 -1240 2 1 {name=R4_4 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1270 0 -1280 {}
N 0 -1280 0 -1290 {}
C {sg13g2_pr/rsil.sym} 0 -1320 2 1 {name=R4_5 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1350 0 -1360 {}
N 0 -1360 0 -1370 {}
C {sg13g2_pr/rsil.sym} 0 -1400 2 1 {name=R4_6 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1430 0 -1440 {}
N 0 -1440 0 -1450 {}
C {sg13g2_pr/rsil.sym} 0 -1480 2 1 {name=R4_7 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1510 0 -1520 {}
N 0 -1520 0 -1530 {}
C {sg13g2_pr/rsil.sym} 0 -1560 2 1 {name=R4_8 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1590 0 -1600 {}
N 0 -1600 0 -1610 {}
C {sg13g2_pr/rsil.sym} 0 -1640 2 1 {name=R4_9 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1670 0 -1680 {}
N 0 -1680 0 -1690 {}
C {sg13g2_pr/rsil.sym} 0 -1720 2 1 {name=R4_10 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1750 0 -1760 {}
N 0 -1760 0 -1770 {}
C {sg13g2_pr/rsil.sym} 0 -1800 2 1 {name=R4_11 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1830 0 -1840 {}
N 0 -1840 0 -1850 {}
C {sg13g2_pr/rsil.sym} 0 -1880 2 1 {name=R4_12 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1910 0 -1920 {}
N 0 -1920 0 -1930 {}
C {sg13g2_pr/rsil.sym} 0 -1960 2 1 {name=R4_13 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -1990 0 -2000 {}
N 0 -2000 0 -2010 {}
C {sg13g2_pr/rsil.sym} 0 -2040 2 1 {name=R4_14 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2070 0 -2080 {}
N 0 -2080 0 -2090 {}
C {sg13g2_pr/rsil.sym} 0 -2120 2 1 {name=R4_15 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2150 0 -2160 {}
N 0 -2160 0 -2170 {}
C {devices/lab_pin.sym} 0 -2160 0 0 {name=l6 sig_type=std_logic lab=X4}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1520 0 0 {name=MS4 w=50.400u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -880 220 -880 {}
N 220 -880 220 -1490 {}
N 0 -2160 220 -2160 {}
N 220 -1550 220 -2160 {}
N 220 -1520 250 -1520 {}
C {devices/lab_pin.sym} 250 -1520 2 0 {name=l7 sig_type=std_logic lab=AVDD}
N 150 -1520 180 -1520 {}
C {devices/lab_pin.sym} 150 -1520 0 0 {name=l8 sig_type=std_logic lab=G4}
T {PMOS switches 3 x trim_leg's width for the same Ron: 2 x 25.2u} 270 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -2200 2 1 {name=R3_0 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
T {bit 3: 8 units of 18.8 Ohm (LSB 0.87 mV)} -330 -2210 0 0 0.2 0.2 {}
N 0 -2230 0 -2240 {}
N 0 -2240 0 -2250 {}
C {sg13g2_pr/rsil.sym} 0 -2280 2 1 {name=R3_1 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2310 0 -2320 {}
N 0 -2320 0 -2330 {}
C {sg13g2_pr/rsil.sym} 0 -2360 2 1 {name=R3_2 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2390 0 -2400 {}
N 0 -2400 0 -2410 {}
C {sg13g2_pr/rsil.sym} 0 -2440 2 1 {name=R3_3 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2470 0 -2480 {}
N 0 -2480 0 -2490 {}
C {sg13g2_pr/rsil.sym} 0 -2520 2 1 {name=R3_4 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2550 0 -2560 {}
N 0 -2560 0 -2570 {}
C {sg13g2_pr/rsil.sym} 0 -2600 2 1 {name=R3_5 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2630 0 -2640 {}
N 0 -2640 0 -2650 {}
C {sg13g2_pr/rsil.sym} 0 -2680 2 1 {name=R3_6 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2710 0 -2720 {}
N 0 -2720 0 -2730 {}
C {sg13g2_pr/rsil.sym} 0 -2760 2 1 {name=R3_7 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2790 0 -2800 {}
N 0 -2800 0 -2810 {}
C {devices/lab_pin.sym} 0 -2800 0 0 {name=l9 sig_type=std_logic lab=X3}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -2480 0 0 {name=MS3 w=100.800u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -2160 220 -2160 {}
N 220 -2160 220 -2450 {}
N 0 -2800 220 -2800 {}
N 220 -2510 220 -2800 {}
N 220 -2480 250 -2480 {}
C {devices/lab_pin.sym} 250 -2480 2 0 {name=l10 sig_type=std_logic lab=AVDD}
N 150 -2480 180 -2480 {}
C {devices/lab_pin.sym} 150 -2480 0 0 {name=l11 sig_type=std_logic lab=G3}
T {PMOS switches 3 x trim_leg's width for the same Ron: 4 x 25.2u} 270 -2470 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -2840 2 1 {name=R2_0 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
T {bit 2: 4 units of 18.8 Ohm (LSB 0.87 mV)} -330 -2850 0 0 0.2 0.2 {}
N 0 -2870 0 -2880 {}
N 0 -2880 0 -2890 {}
C {sg13g2_pr/rsil.sym} 0 -2920 2 1 {name=R2_1 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -2950 0 -2960 {}
N 0 -2960 0 -2970 {}
C {sg13g2_pr/rsil.sym} 0 -3000 2 1 {name=R2_2 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -3030 0 -3040 {}
N 0 -3040 0 -3050 {}
C {sg13g2_pr/rsil.sym} 0 -3080 2 1 {name=R2_3 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -3110 0 -3120 {}
N 0 -3120 0 -3130 {}
C {devices/lab_pin.sym} 0 -3120 0 0 {name=l12 sig_type=std_logic lab=X2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -2960 0 0 {name=MS2 w=201.600u l=0.45u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -2800 220 -2800 {}
N 220 -2800 220 -2930 {}
N 0 -3120 220 -3120 {}
N 220 -2990 220 -3120 {}
N 220 -2960 250 -2960 {}
C {devices/lab_pin.sym} 250 -2960 2 0 {name=l13 sig_type=std_logic lab=AVDD}
N 150 -2960 180 -2960 {}
C {devices/lab_pin.sym} 150 -2960 0 0 {name=l14 sig_type=std_logic lab=G2}
T {PMOS switches 3 x trim_leg's width for the same Ron: 8 x 25.2u} 270 -2950 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -3160 2 1 {name=R1_0 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
T {bit 1: 2 units of 18.8 Ohm (LSB 0.87 mV)} -330 -3170 0 0 0.2 0.2 {}
N 0 -3190 0 -3200 {}
N 0 -3200 0 -3210 {}
C {sg13g2_pr/rsil.sym} 0 -3240 2 1 {name=R1_1 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 0 -3270 0 -3280 {}
N 0 -3280 0 -3290 {}
C {devices/lab_pin.sym} 0 -3280 0 0 {name=l15 sig_type=std_logic lab=X1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -3200 0 0 {name=MS1 w=403.200u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -3120 220 -3120 {}
N 220 -3120 220 -3170 {}
N 0 -3280 220 -3280 {}
N 220 -3230 220 -3280 {}
N 220 -3200 250 -3200 {}
C {devices/lab_pin.sym} 250 -3200 2 0 {name=l16 sig_type=std_logic lab=AVDD}
N 150 -3200 180 -3200 {}
C {devices/lab_pin.sym} 150 -3200 0 0 {name=l17 sig_type=std_logic lab=G1}
T {PMOS switches 3 x trim_leg's width for the same Ron: 16 x 25.2u} 270 -3190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 -3320 2 1 {name=R0_0 w=2u l=4.1u model=rsil body=VSS spiceprefix=X b=0 m=1}
T {bit 0: 1 units of 18.8 Ohm (LSB 0.87 mV)} -330 -3330 0 0 0.2 0.2 {}
N 0 -3350 0 -3360 {}
N 0 -3360 0 -3370 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -3320 0 0 {name=MS0 w=806.400u l=0.45u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -3280 220 -3280 {}
N 220 -3280 220 -3290 {}
N 0 -3360 220 -3360 {}
N 220 -3350 220 -3360 {}
N 220 -3320 250 -3320 {}
C {devices/lab_pin.sym} 250 -3320 2 0 {name=l18 sig_type=std_logic lab=AVDD}
N 150 -3320 180 -3320 {}
C {devices/lab_pin.sym} 150 -3320 0 0 {name=l19 sig_type=std_logic lab=G0}
T {PMOS switches 3 x trim_leg's width for the same Ron: 32 x 25.2u} 270 -3310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -3360 1 0 {name=l20 sig_type=std_logic lab=AVDD}
T {bodies on VSS, string to AVDD} 30 -3390 0 0 0.2 0.2 {}
