v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -120 40 -120 {}
L 4 -40 120 40 120 {}
L 4 -40 -120 -40 120 {}
L 4 40 -120 40 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=S dir=inout}
L 7 0 120 0 140 {}
T {S} 5 100 0 0 0.2 0.2 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=G4 dir=in}
L 7 -60 -80 -40 -80 {}
T {G4} -35 -86 0 0 0.2 0.2 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=G3 dir=in}
L 7 -60 -50 -40 -50 {}
T {G3} -35 -56 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=G2 dir=in}
L 7 -60 -20 -40 -20 {}
T {G2} -35 -26 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=G1 dir=in}
L 7 -60 10 -40 10 {}
T {G1} -35 4 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=G0 dir=in}
L 7 -60 40 -40 40 {}
T {G0} -35 34 0 0 0.2 0.2 {}
B 5 -62.5 67.5 -57.5 72.5 {name=GD dir=in}
L 7 -60 70 -40 70 {}
T {GD} -35 64 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=AVDD dir=inout}
L 7 0 -140 0 -120 {}
T {AVDD} 5 -118 0 0 0.2 0.2 {}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}
L 7 40 80 60 80 {}
T {VSS} 35 74 0 1 0.2 0.2 {}
T {@symname} 45 -20 0 0 0.25 0.25 {}
T {@name} 45 0 0 0 0.25 0.25 {}
