# ls_dn: hv nmos pull-downs, cross-coupled lv pmos load, output and dummy inverters.
# units um, y up; halves mirror about x = xc (MN2 MP2 and the dummy left, MN1 MP1 and the
# output right). run from build/layout/ls_dn: writes ls_dn.gds and quits.

source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
# device cells, one gate head each (on the left before a flip)
set c_mn [gen sg13_hv_nmos w 2 l 0.45 nf 1 guard 0 topc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
set c_mp [gen sg13_lv_pmos w 0.5 l 0.13 nf 1 guard 0 topc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
set c_bp [gen sg13_lv_pmos w 1 l 0.13 nf 1 guard 0 topc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
set c_bn [gen sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 0 topc 0 viagate 0 viasrc 0 viadrn 0 doports 0]
cellname create ls_dn
load ls_dn
units microns
box values 0 0 0 0

set xc 4.9
# a rectangle right of the centre line (x from xc) and its mirror
proc sym {layer x1 y1 x2 y2} {
    global xc
    r $layer [expr {$xc+$x1}] $y1 [expr {$xc+$x2}] $y2
    r $layer [expr {$xc-$x1}] $y1 [expr {$xc-$x2}] $y2
}
# a device turned a quarter clockwise: gate along x, drain stripe on top for nmos and
# below for pmos; xa is the activ edge on the gate head's side, ya the activ bottom,
# yo the generator's margin under activ (its nwell on pmos); left half flipped
proc put {cell xa ya yo} {
    global bb xc
    lassign $bb($cell) lx ly ux uy
    set wb [expr {$uy-$ly}]
    foreach s {1 -1} {
        set x [expr {$xc+$s*$xa}]
        set x0 [expr {$s > 0 ? $x-0.37 : $x+0.37-$wb}]
        bx 0 0 0 0
        getcell $cell
        clockwise 90
        move to [g $x0] [g [expr {$ya-$yo}]]
        if {$s < 0} {sideways}
        select clear
    }
}

# rows: VSS tie, nmos, nwell (pmos), VDDL tie
set yn 1.1          ;# nmos activ bottom: hv activ 0.27 + 0.27 over the thin tie's
set yp 3.2          ;# pmos activ bottom: NW.d1 0.62 over hv activ, then NW.c 0.31
set ywn 2.85        ;# nwell bottom
set yt 4.4          ;# well tie bottom; the tie is 1 um tall (NBL.a)
set ytop 5.8
set xe [expr {2*$xc}]

# devices: MN at 0.62..2.62 from xc (gate heads at the centre), MP over MN's middle,
# inverters 0.75 out from MN (poly space, Gat.b; thin activ 0.48 off the thick oxide)
put $c_mn 0.62 $yn 0
put $c_mp 1.37 $yp 0.31
put $c_bn 3.37 $yn 0
put $c_bp 3.37 $yp 0.31

# wells and ties
r nwell 0.15 $ywn [expr {$xe-0.15}] 5.65
r psc 0.37 0.17 [expr {$xe-0.37}] 0.45
r psd 0.3 0.1 [expr {$xe-0.3}] 0.52
r nsc 0.52 [expr {$yt+0.07}] [expr {$xe-0.52}] [expr {$yt+0.93}]
r nsd 0.45 $yt [expr {$xe-0.45}] [expr {$yt+1.0}]
# rails
r m1 0 0 $xe 0.62
r m1 0 $yt $xe $ytop
# sources down to VSS and up to VDDL
sym m1 0.69 0.62 2.55 [expr {$yn+0.28}]
sym m1 3.44 0.62 3.80 [expr {$yn+0.28}]
sym m1 1.44 [expr {$yp+0.53}] 1.80 $yt
sym m1 3.44 [expr {$yp+0.53}] 4.30 $yt

# latch nodes: spine from MN drain to MP drain (xb right, x left), on to the inverter
# gates; MP gate links from below, each fed across the centre on m2
sym m1 1.44 [expr {$yn+0.85}] 1.80 [expr {$yp+0.28}]
sym m1 1.44 [expr {$yn+0.85}] 3.21 2.5
sym m1 3.05 [expr {$yn+0.275}] 3.21 [expr {$yp+0.535}]
sym m1 1.05 2.41 1.21 [expr {$yp+0.535}]
set ya 2.57
set yb 3.1
via 1 [expr {$xc-1.72}] [expr {$ya-0.1}] [expr {$xc-1.52}] [expr {$ya+0.1}]
via 1 [expr {$xc+0.97}] [expr {$ya-0.1}] [expr {$xc+1.17}] [expr {$ya+0.1}]
r m2 [expr {$xc-1.78}] [expr {$ya-0.16}] [expr {$xc+1.23}] [expr {$ya+0.16}]
via 1 [expr {$xc+1.52}] [expr {$yb-0.1}] [expr {$xc+1.72}] [expr {$yb+0.1}]
via 1 [expr {$xc-1.17}] [expr {$yb-0.1}] [expr {$xc-0.97}] [expr {$yb+0.1}]
r m2 [expr {$xc-1.23}] [expr {$yb-0.16}] [expr {$xc+1.78}] [expr {$yb+0.16}]

# inverter outputs; OUT to the right edge
sym m1 3.44 [expr {$yn+0.53}] 3.80 [expr {$yp+0.28}]
r m1 [expr {$xc+3.44}] 2.4 $xe 2.7

# inputs: MN gate pads widened toward the centre, INP and INN on m2 from the left edge,
# below the drain stripes so that neither input overlaps its own drain
set yi 1.0
set yj 1.53
sym m1 0.18 0.84 0.48 1.87
via 1 [expr {$xc+0.23}] [expr {$yi-0.1}] [expr {$xc+0.43}] [expr {$yi+0.1}]
r m2 0 [expr {$yi-0.16}] [expr {$xc+0.49}] [expr {$yi+0.16}]
via 1 [expr {$xc-0.43}] [expr {$yj-0.1}] [expr {$xc-0.23}] [expr {$yj+0.1}]
r m2 0 [expr {$yj-0.16}] [expr {$xc-0.17}] [expr {$yj+0.16}]

# inner nets, named for the extracted netlist
proc name {net layer x y} {bx $x $y $x $y; label $net c $layer}
name xb m1 [expr {$xc+1.62}] 2.8
name x m1 [expr {$xc-1.62}] 2.8
name xd m1 [expr {$xc-3.62}] 2.8

# ports
pin INP m2 0 [expr {$yi-0.16}] 0.6 [expr {$yi+0.16}]
pin INN m2 0 [expr {$yj-0.16}] 0.6 [expr {$yj+0.16}]
pin OUT m1 [expr {$xe-0.6}] 2.4 $xe 2.7
pin VSS m1 0 0 0.6 0.62
pin VDDL m1 0 [expr {$ytop-0.6}] 0.6 $ytop

# cell boundary (prBoundary)
bx 0 0 $xe $ytop
units internal
property FIXED_BBOX [box values]
units microns
puts [format "ls_dn: %.2f x %.2f um" $xe $ytop]
gds write ls_dn.gds
quit -noprompt
