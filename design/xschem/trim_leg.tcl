# trim_leg.tcl: types out trim_leg.sch and trim_leg.sym, the regular array under
# each mirror device of csa_core (a resistor string with shorting switches), and
# trim_leg_hs.sch and trim_leg_hs.sym, the same array upside down over each mirror
# device of csa_core_hs.
#   tclsh design/xschem/trim_leg.tcl [OUTDIR]      (OUTDIR: design/xschem)
# Sizes are set here; the four files it writes say so and are not edited by hand.

set out [expr {$argc ? [lindex $argv 0] : [file dirname [info script]]}]

# fixed degeneration: 10 units a side (rsil 7 Ohm/sq + 2 x 2.25 Ohm heads)
set fix_n 10
# trim unit: one geometry for every segment of a side
set unit_w 2u
set sw_l 0.45u
set pitch 80

# the two sides: ground (string S down to VSS, NMOS switches) and high (string S up
# to AVDD, PMOS switches). fixed unit: 68.8u = 244 Ohm, 34.4u = 125 Ohm (half the
# ground side's drop: the high side's OUT1 - DA then drifts less with temperature);
# trim unit: 4.8u = 21.3 Ohm, 4.1u = 18.8 Ohm. switch fingers: Ron = 0.24 x its
# segment for every bit (R6); PMOS 3 x the width for the same Ron
set sides {
    trim_leg {
        dir 1 fix_l 68.8u unit_l 4.8u sw sg13_hv_nmos sw_wf 8.4 rail VSS
        fix "fixed part: 10 units of 244 Ohm, interleaved A/B in layout"
        title "trim_leg: one side of the mirror's degeneration and trim"
        bit "units of 21.3 Ohm (LSB 0.84 mV)" sw_why "Ron 0.24 x segment:" rail_why ""
    }
    trim_leg_hs {
        dir -1 fix_l 34.4u unit_l 4.1u sw sg13_hv_pmos sw_wf 25.2 rail AVDD
        fix "fixed part: 10 units of 125 Ohm"
        title "trim_leg_hs: one side of the high-side mirror's degeneration and trim"
        bit "units of 18.8 Ohm (LSB 0.87 mV)" sw_why "PMOS switches 3 x trim_leg's width for the same Ron:"
        rail_why "bodies on VSS, string to AVDD"
    }
}

proc put {line} { global sch; append sch $line \n }
proc unit {name x y l why} {
    global unit_w dir
    # upside down: turned and mirrored, so its texts stay on the right
    set rf [expr {$dir > 0 ? "0 0" : "2 1"}]
    put "C {sg13g2_pr/rsil.sym} $x $y $rf {name=$name w=$unit_w l=$l model=rsil body=VSS spiceprefix=X b=0 m=1}"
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
# node k (between units k-1 and k) is at y = pitch*k, drawn downwards (dir 1) or upwards
proc node_y {k} { global pitch dir; return [expr {$dir * $pitch * $k}] }
# unit i spans y = pitch*i + 10 .. pitch*i + 70, its lower wire in two halves
proc next_unit {name l why} {
    global i pitch dir
    set yc [expr {$dir * ($pitch * $i + 40)}]
    unit $name 0 $yc $l $why
    wire 0 [expr {$yc + $dir * 30}] 0 [expr {$yc + $dir * 40}]
    wire 0 [expr {$yc + $dir * 40}] 0 [expr {$yc + $dir * 50}]
    incr i
}
# a switch beside units a .. b-1, from node a (drain) to node b (source), gate on net g
proc switch {name a b nf g why} {
    global sw sw_wf sw_l rail dir
    set ya [node_y $a]
    set yb [node_y $b]
    set yc [expr {($ya + $yb) / 2}]
    set w [format %.3fu [expr {$sw_wf * $nf}]]
    put "C {sg13g2_pr/$sw.sym} 200 $yc 0 0 {name=$name w=$w l=$sw_l ng=$nf m=1 model=$sw spiceprefix=X}"
    wire 0 $ya 220 $ya
    wire 220 $ya 220 [expr {$yc - $dir * 30}]
    wire 0 $yb 220 $yb
    wire 220 [expr {$yc + $dir * 30}] 220 $yb
    wire 220 $yc 250 $yc
    label 250 $yc $rail 2 0
    wire 150 $yc 180 $yc
    label 150 $yc $g 0 0
    put "T {$why} 270 [expr {$yc + 10}] 0 0 0.2 0.2 {}"
}

foreach {cell side} $sides {
    dict with side {}
    set sch {}
    set nlab 0
    set i 0
    # the end away from S: header and pins above it
    set top [expr {$dir > 0 ? 0 : -$pitch * ($fix_n + 32) - 160}]
    set ports [expr {$dir > 0 ? {S G4 G3 G2 G1 G0 GD VSS} : {S G4 G3 G2 G1 G0 GD AVDD VSS}}]

    put "v {xschem version=3.4.7 file_version=1.2}"
    put "G {}"
    put "K {}"
    put "V {}"
    put "S {}"
    put "E {}"
    put "T {$title} -400 [expr {$top - 200}] 0 0 0.4 0.4 {}"
    put "T {typed out by trim_leg.tcl (a regular array): edit the script, not this file} -400 [expr {$top - 160}] 0 0 0.25 0.25 {}"
    set n 0
    set ys [expr {$top - 80}]
    set yg [expr {$top - 80}]
    foreach p $ports {
        incr n
        if {[string match G* $p]} {
            put "C {devices/ipin.sym} 300 $yg 0 0 {name=p$n lab=$p}"
            incr yg 20
        } else {
            put "C {devices/iopin.sym} -200 $ys 0 0 {name=p$n lab=$p}"
            incr ys 20
        }
    }

    # one string from S to the rail
    wire 0 [expr {$dir * -40}] 0 [expr {$dir * 10}]
    label 0 [expr {$dir * -40}] S 3 0
    # fixed part
    for {set k 0} {$k < $fix_n} {incr k} {
        next_unit RF_$k $fix_l [expr {$k == 0 ? $fix : ""}]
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
            next_unit R${k}_$u $unit_l [expr {$u == 0 ? "bit $k: $n $bit" : ""}]
        }
        if {$k} { label 0 [node_y $i] X$k 0 0 }
        set nf [expr {1 << (5 - $k)}]
        switch MS$k $a $i $nf G$k "$sw_why $nf x ${sw_wf}u"
    }
    label 0 [node_y $i] $rail 1 0
    if {$rail_why ne ""} { put "T {$rail_why} 30 [expr {[node_y $i] - 30}] 0 0 0.2 0.2 {}" }

    set fh [open [file join $out $cell.sch] w]
    puts -nonewline $fh $sch
    close $fh

    # the symbol: S and the rail at the ends of the string, gates on the left,
    # the high side's VSS (the resistor bodies) on the right
    set sym {}
    append sym "v {xschem version=3.4.7 file_version=1.2}\n"
    append sym "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append sym "L 4 -40 -120 40 -120 {}\nL 4 -40 120 40 120 {}\nL 4 -40 -120 -40 120 {}\nL 4 40 -120 40 120 {}\n"
    if {$dir > 0} {
        append sym "B 5 -2.5 -142.5 2.5 -137.5 {name=S dir=inout}\nL 7 0 -140 0 -120 {}\nT {S} 5 -118 0 0 0.2 0.2 {}\n"
    } else {
        append sym "B 5 -2.5 137.5 2.5 142.5 {name=S dir=inout}\nL 7 0 120 0 140 {}\nT {S} 5 100 0 0 0.2 0.2 {}\n"
    }
    set yy -80
    foreach p {G4 G3 G2 G1 G0 GD} {
        append sym "B 5 -62.5 [expr {$yy - 2.5}] -57.5 [expr {$yy + 2.5}] {name=$p dir=in}\n"
        append sym "L 7 -60 $yy -40 $yy {}\nT {$p} -35 [expr {$yy - 6}] 0 0 0.2 0.2 {}\n"
        incr yy 30
    }
    if {$dir > 0} {
        append sym "B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}\nL 7 0 120 0 140 {}\nT {VSS} 5 100 0 0 0.2 0.2 {}\n"
    } else {
        append sym "B 5 -2.5 -142.5 2.5 -137.5 {name=AVDD dir=inout}\nL 7 0 -140 0 -120 {}\nT {AVDD} 5 -118 0 0 0.2 0.2 {}\n"
        append sym "B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}\nL 7 40 80 60 80 {}\nT {VSS} 35 74 0 1 0.2 0.2 {}\n"
    }
    append sym "T {@symname} 45 -20 0 0 0.25 0.25 {}\nT {@name} 45 0 0 0 0.25 0.25 {}\n"
    set fh [open [file join $out $cell.sym] w]
    puts -nonewline $fh $sym
    close $fh
}
