# trim_leg.tcl: types out trim_leg.sch and trim_leg.sym, the regular array under
# each mirror device of csa_core (a resistor string with shorting switches).
#   tclsh design/xschem/trim_leg.tcl [OUTDIR]      (OUTDIR: design/xschem)
# Sizes are set here; the two files it writes say so and are not edited by hand.

set out [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]

# fixed degeneration: 10 units of 244 Ohm (rsil 7 Ohm/sq + 2 x 2.25 Ohm heads)
set fix_n 10
set fix_l 68.8u
# trim unit: 21.3 Ohm, one geometry for every segment
set unit_w 2u
set unit_l 4.8u
# switch fingers: Ron = 0.24 x its segment for every bit (R6)
set sw_wf 8.4
set sw_l 0.45u

set pitch 80
set sch {}
proc put {line} { global sch; append sch $line \n }
proc unit {name x y l why} {
    global unit_w
    put "C {sg13g2_pr/rsil.sym} $x $y 0 0 {name=$name w=$unit_w l=$l model=rsil body=VSS spiceprefix=X b=0 m=1}"
    if {$why ne ""} { put "T {$why} [expr {$x - 330}] [expr {$y - 10}] 0 0 0.2 0.2 {}" }
}
proc wire {x1 y1 x2 y2 {lab ""}} {
    if {$lab eq ""} { put "N $x1 $y1 $x2 $y2 {}" } else { put "N $x1 $y1 $x2 $y2 {lab=$lab}" }
}
proc label {x y lab {rot 0} {flip 0}} {
    global nlab
    incr nlab
    put "C {devices/lab_pin.sym} $x $y $rot $flip {name=l$nlab sig_type=std_logic lab=$lab}"
}
set nlab 0

put "v {xschem version=3.4.7 file_version=1.2}"
put "G {}"
put "K {}"
put "V {}"
put "S {}"
put "E {}"
put "T {trim_leg: one side of the mirror's degeneration and trim} -400 -200 0 0 0.4 0.4 {}"
put "T {typed out by trim_leg.tcl (a regular array): edit the script, not this file} -400 -160 0 0 0.25 0.25 {}"
put "C {devices/iopin.sym} -200 -80 0 0 {name=p1 lab=S}"
put "C {devices/ipin.sym} 300 -80 0 0 {name=p2 lab=G4}"
put "C {devices/ipin.sym} 300 -60 0 0 {name=p3 lab=G3}"
put "C {devices/ipin.sym} 300 -40 0 0 {name=p4 lab=G2}"
put "C {devices/ipin.sym} 300 -20 0 0 {name=p5 lab=G1}"
put "C {devices/ipin.sym} 300 0 0 0 {name=p6 lab=G0}"
put "C {devices/ipin.sym} 300 20 0 0 {name=p7 lab=GD}"
put "C {devices/iopin.sym} -200 -60 0 0 {name=p8 lab=VSS}"

# one string from S down to VSS: unit i spans y = pitch*i + 10 .. pitch*i + 70, and
# node i (between units i-1 and i) is at y = pitch*i, a wire in two halves
wire 0 -40 0 10
label 0 -40 S 3 0
set i 0
proc node_y {k} { global pitch; return [expr {$pitch * $k}] }
proc next_unit {name l why} {
    global i pitch
    set yc [expr {$pitch * $i + 40}]
    unit $name 0 $yc $l $why
    wire 0 [expr {$yc + 30}] 0 [expr {$yc + 40}]
    wire 0 [expr {$yc + 40}] 0 [expr {$yc + 50}]
    incr i
}
# a switch beside units a .. b-1, from node a to node b, gate on net g
proc switch {name a b nf g why} {
    global sw_wf sw_l
    set ytop [node_y $a]
    set ybot [node_y $b]
    set yc [expr {($ytop + $ybot) / 2}]
    set w [format %.3fu [expr {$sw_wf * $nf}]]
    put "C {sg13g2_pr/sg13_hv_nmos.sym} 200 $yc 0 0 {name=$name w=$w l=$sw_l ng=$nf m=1 model=sg13_hv_nmos spiceprefix=X}"
    wire 0 $ytop 220 $ytop
    wire 220 $ytop 220 [expr {$yc - 30}]
    wire 0 $ybot 220 $ybot
    wire 220 [expr {$yc + 30}] 220 $ybot
    wire 220 $yc 250 $yc
    label 250 $yc VSS 2 0
    wire 150 $yc 180 $yc
    label 150 $yc $g 0 0
    put "T {$why} 270 [expr {$yc + 10}] 0 0 0.2 0.2 {}"
}

# fixed part
for {set k 0} {$k < $fix_n} {incr k} {
    next_unit RF_$k $fix_l [expr {$k == 0 ? "fixed part: 10 units of 244 Ohm, interleaved A/B in layout" : ""}]
}
label 0 [node_y $i] X5 0 0
# dummy unit: its switch is held on (side B) or off (side A), so code 16 balances
set a $i
next_unit RD $unit_l "dummy unit"
label 0 [node_y $i] XD 0 0
switch MD $a $i 32 GD "dummy switch, as bit 0"
# segments of 16, 8, 4, 2 and 1 units, each shorted by its switch
foreach k {4 3 2 1 0} {
    set a $i
    set n [expr {1 << $k}]
    for {set u 0} {$u < $n} {incr u} {
        next_unit R${k}_$u $unit_l [expr {$u == 0 ? "bit $k: $n units of 21.3 Ohm (LSB 0.84 mV)" : ""}]
    }
    if {$k} { label 0 [node_y $i] X$k 0 0 }
    switch MS$k $a $i [expr {1 << (5 - $k)}] G$k "Ron 0.24 x segment: [expr {1 << (5 - $k)}] x 8.4u"
}
label 0 [node_y $i] VSS 1 0

set fh [open [file join $out trim_leg.sch] w]
puts -nonewline $fh $sch
close $fh

# the symbol: S on top, VSS at the bottom, gates on the left
set sym {}
append sym "v {xschem version=3.4.7 file_version=1.2}\n"
append sym "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
append sym "L 4 -40 -120 40 -120 {}\nL 4 -40 120 40 120 {}\nL 4 -40 -120 -40 120 {}\nL 4 40 -120 40 120 {}\n"
append sym "B 5 -2.5 -142.5 2.5 -137.5 {name=S dir=inout}\nL 7 0 -140 0 -120 {}\nT {S} 5 -118 0 0 0.2 0.2 {}\n"
set yy -80
foreach p {G4 G3 G2 G1 G0 GD} {
    append sym "B 5 -62.5 [expr {$yy - 2.5}] -57.5 [expr {$yy + 2.5}] {name=$p dir=in}\n"
    append sym "L 7 -60 $yy -40 $yy {}\nT {$p} -35 [expr {$yy - 6}] 0 0 0.2 0.2 {}\n"
    incr yy 30
}
append sym "B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}\nL 7 0 120 0 140 {}\nT {VSS} 5 100 0 0 0.2 0.2 {}\n"
append sym "T {@symname} 45 -20 0 0 0.25 0.25 {}\nT {@name} 45 0 0 0 0.25 0.25 {}\n"
set fh [open [file join $out trim_leg.sym] w]
puts -nonewline $fh $sym
close $fh
