* an instance with one net too few for its subcircuit
.subckt top A B VSS
xl1 A VSS leg
.ends
.subckt leg S G VSS
XR1 S G VSS rsil w=2u l=4.8u m=1 b=0
.ends
