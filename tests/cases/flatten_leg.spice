* a cell with a two-device leg used twice, as xschem writes it
.subckt top A B VSS
XM1 A B mid VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
xl1 mid B VSS leg
xl2 A mid VSS leg
.ends
.subckt leg S G VSS
XR1 S n1 VSS rsil w=2u l=4.8u m=1 b=0
XM1 n1 G VSS VSS sg13_hv_nmos w=8.4u
+ l=0.45u ng=1 m=1
.ends
