v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 90 80 90 {}
L 4 -80 -70 -80 90 {}
L 4 80 -70 80 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SNSP dir=in}
L 7 -100 -50 -80 -50 {}
T {SNSP} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SNSN dir=in}
L 7 -100 -30 -80 -30 {}
T {SNSN} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VREF dir=in}
L 7 -100 -10 -80 -10 {}
T {VREF} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=OUT dir=in}
L 7 -100 10 -80 10 {}
T {OUT} -75 4 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=AP dir=out}
L 7 80 30 100 30 {}
T {AP} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=AN dir=out}
L 7 80 50 100 50 {}
T {AN} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=VSS dir=inout}
L 7 80 70 100 70 {}
T {VSS} 75 64 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
