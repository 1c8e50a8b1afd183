v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
L 7 -100 -40 -80 -40 {}
T {IN} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
L 7 80 -20 100 -20 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=PB dir=in}
L 7 -100 0 -80 0 {}
T {PB} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=AVDD dir=inout}
L 7 80 20 100 20 {}
T {AVDD} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
L 7 80 40 100 40 {}
T {VSS} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
