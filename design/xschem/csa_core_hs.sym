v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 -80 170 80 170 {}
L 4 -80 -170 -80 170 {}
L 4 80 -170 80 170 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=INP dir=in}
L 7 -100 -150 -80 -150 {}
T {INP} -75 -156 0 0 0.2 0.2 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=INN dir=in}
L 7 -100 -130 -80 -130 {}
T {INN} -75 -136 0 0 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=OUT1 dir=out}
L 7 80 -110 100 -110 {}
T {OUT1} 75 -116 0 1 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=PB dir=in}
L 7 -100 -90 -80 -90 {}
T {PB} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=T4 dir=in}
L 7 -100 -70 -80 -70 {}
T {T4} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=T3 dir=in}
L 7 -100 -50 -80 -50 {}
T {T3} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=T2 dir=in}
L 7 -100 -30 -80 -30 {}
T {T2} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=T1 dir=in}
L 7 -100 -10 -80 -10 {}
T {T1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=T0 dir=in}
L 7 -100 10 -80 10 {}
T {T0} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TB4 dir=in}
L 7 -100 30 -80 30 {}
T {TB4} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TB3 dir=in}
L 7 -100 50 -80 50 {}
T {TB3} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TB2 dir=in}
L 7 -100 70 -80 70 {}
T {TB2} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=TB1 dir=in}
L 7 -100 90 -80 90 {}
T {TB1} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=TB0 dir=in}
L 7 -100 110 -80 110 {}
T {TB0} -75 104 0 0 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=AVDD dir=inout}
L 7 80 130 100 130 {}
T {AVDD} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=VSS dir=inout}
L 7 80 150 100 150 {}
T {VSS} 75 144 0 1 0.2 0.2 {}
T {@symname} 0 -200 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 175 0 0 0.25 0.25 {hcenter=true}
