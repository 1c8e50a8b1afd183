# gain_net: R : 5R feedback network, twelve rppd units in a row and the two Cf above.
# units um, y up; drawn about the row's centre line (y = 0), then moved to the origin.
# row, unit 0..13: D p5 p1 n4 n3 n2 Rp Rn p2 p3 p4 n1 n5 D (pk: k-th unit from AP).
# each string's centroid lies on its own R unit (p: 30/5 = 6), and the N side is the
# P side mirrored about the row's centre, so both ratios hold against a gradient.
# run from build/layout/gain_net: writes gain_net.gds and quits.

source [file join [file dirname [info script]] draw.tcl]
# substrate tie (diffusion, contacts, metal1)
proc ptie {x1 y1 x2 y2} {
    r psc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    r psd $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
}

units microns
drc off
set c_r [gen rppd w 2 l 38.4 bar 0 guard 0 doports 0]
# Magic writes no EXTBlock for rppd: a mask hint over the whole strip
# (GatPoly and 0.18, Rppd.d) makes it write one.
load $c_r
bx -1.18 -19.81 1.18 19.81
units internal
property MASKHINTS_EXTBLOCK [box values]
units microns
set c_c [gen cap_cmim w 14 l 14 doports 0]
cellname create gain_net
load gain_net
units microns
box values 0 0 0 0

set pu 3.0          ;# unit pitch
set yh 19.48        ;# head contact row, either end
set ox 5.0          ;# x of unit 0
proc ux {i} {global ox pu; expr {$ox + $i * $pu}}
set xm [ux 6.5]
for {set i 0} {$i < 14} {incr i} {place $c_r [ux $i] 0}

# m2 strap joining head i and head j (end 1 top, -1 bottom)
proc strap {i j end} {
    global yh
    set y [expr {$end * $yh}]
    r m2 [expr {[ux $i]-0.93}] [expr {$y-0.38*$end}] [expr {[ux $j]+0.93}] [expr {$y+0.53*$end}]
}
# m2 drop from head i to a track (m3) at y1..y2, via2 at the track
proc drop {i y1 y2} {
    global yh
    set x [ux $i]
    set yt [expr {$y1 > 0 ? $y2 : $y1}]
    set yhd [expr {$y1 > 0 ? $yh : -$yh}]
    r m2 [expr {$x-0.5}] $yhd [expr {$x+0.5}] $yt
    via 2 [expr {$x-0.4}] [expr {$y1+0.1}] [expr {$x+0.4}] [expr {$y2-0.1}]
}
proc track {i j y1 y2} {r m3 [expr {[ux $i]-0.5}] $y1 [expr {[ux $j]+0.5}] $y2}

# series joins: AP 2 P1 8 P2 9 P3 10 P4 1 VREF, and its mirror AN 11 N1 5 N2 4 N3 3 N4 12 OUT
strap 8 9 1
strap 4 5 1
strap 9 10 -1
strap 3 4 -1
# top tracks: AP and AN (ta), P4 (tb), N4 (tc); tb and tc span the row so AP and AN see alike
set ta {22.0 22.8}
set tb {24.4 25.2}
set tc {26.8 27.6}
track 2 6 {*}$ta
track 7 11 {*}$ta
foreach i {2 6 7 11} {drop $i {*}$ta}
track 1 12 {*}$tb
foreach i {1 10} {drop $i {*}$tb}
track 1 12 {*}$tc
foreach i {3 12} {drop $i {*}$tc}
# bottom tracks: VREF, P1, OUT (ba); N1 (bc)
set ba {-22.8 -22.0}
set bc {-25.2 -24.4}
track 2 8 {*}$ba
foreach i {2 8 1 12} {drop $i {*}$ba}
track 5 11 {*}$bc
foreach i {5 11} {drop $i {*}$bc}

# substrate tie ring, dummies' heads on it
set tl [expr {[ux 0]-2.3}]
set tr [expr {[ux 13]+2.3}]
ptie $tl 20.4 $tr 21.2
ptie $tl -21.2 $tr -20.4
ptie $tl -21.2 [expr {$tl+0.8}] 21.2
ptie [expr {$tr-0.8}] -21.2 $tr 21.2
foreach i {0 13} {
    r m1 [expr {[ux $i]-0.98}] [expr {$yh-0.2}] [expr {[ux $i]+0.98}] 20.6
    r m1 [expr {[ux $i]-0.98}] -20.6 [expr {[ux $i]+0.98}] [expr {-$yh+0.2}]
}

# caps
set ycb 31.0        ;# bottom plate, lower edge
set yc [expr {$ycb + 7.6}]
set dxc 8.6         ;# cap centre from the row centre
set xcp [expr {$xm - $dxc}]
set xcn [expr {$xm + $dxc}]
place $c_c $xcp $yc
place $c_c $xcn $yc
# top plates down to AP / AN: m4 riser from track ta, m5 pad, TopVia1, TM1 tab
foreach i {4 9} {
    set x [ux $i]
    via 3 [expr {$x-0.4}] [expr {[lindex $ta 0]+0.1}] [expr {$x+0.4}] [expr {[lindex $ta 1]-0.1}]
    r m4 [expr {$x-0.5}] [lindex $ta 0] [expr {$x+0.5}] 29.0
    via 4 [expr {$x-0.4}] 28.1 [expr {$x+0.4}] 28.9
    r m5 [expr {$x-0.8}] 27.9 [expr {$x+0.8}] 30.2
    r via5 [expr {$x-0.35}] 29.1 [expr {$x+0.35}] 29.8
    r m6 [expr {$x-1.0}] 28.7 [expr {$x+1.0}] [expr {$ycb+1.6}]
}
# top plates up to the ports (TopMetal1)
set ytop [expr {$ycb + 16.0}]
foreach x [list $xcp $xcn] {r m6 [expr {$x-1.0}] [expr {$ycb+14.0}] [expr {$x+1.0}] $ytop}

# VREF and OUT: string ends to risers at the edges, up to the bottom plates
set ybot -26.0
set xl [expr {[ux 0]-5.0}]
set xr [expr {[ux 13]+5.0}]
r m3 $xl [lindex $ba 0] [expr {[ux 1]+0.5}] [lindex $ba 1]
r m3 [expr {[ux 12]-0.5}] [lindex $ba 0] $xr [lindex $ba 1]
foreach x0 [list $xl [expr {$xr-1.0}]] xp [list $xcp $xcn] {
    via 3 [expr {$x0+0.1}] [expr {[lindex $ba 0]+0.1}] [expr {$x0+0.9}] [expr {[lindex $ba 1]-0.1}]
    r m4 $x0 $ybot [expr {$x0+1.0}] [expr {$yc+1.0}]
    via 4 [expr {$x0+0.1}] [expr {$yc-0.9}] [expr {$x0+0.9}] [expr {$yc+0.9}]
    r m5 [expr {min($x0, $xp)}] [expr {$yc-1.0}] [expr {max($x0+1.0, $xp)}] [expr {$yc+1.0}]
}

# SNSP, SNSN and VSS down to the lower edge
foreach i {6 7} {r m2 [expr {[ux $i]-0.5}] $ybot [expr {[ux $i]+0.5}] -$yh}
r m1 $tl $ybot [expr {$tl+0.8}] -20.4

# inner nets, named for the extracted netlist
proc name {net layer x y} {bx $x $y $x $y; label $net c $layer}
name P1 m3 [ux 5] [expr {[lindex $ba 0]+0.4}]
name N1 m3 [ux 8] [expr {[lindex $bc 0]+0.4}]
name P4 m3 [ux 1] [expr {[lindex $tb 0]+0.4}]
name N4 m3 [ux 12] [expr {[lindex $tc 0]+0.4}]
name P2 m2 [ux 8.5] [expr {$yh+0.3}]
name N2 m2 [ux 4.5] [expr {$yh+0.3}]
name P3 m2 [ux 9.5] [expr {-$yh-0.3}]
name N3 m2 [ux 3.5] [expr {-$yh-0.3}]

# ports
pin SNSP m2 [expr {[ux 6]-0.5}] $ybot [expr {[ux 6]+0.5}] [expr {$ybot+1.0}]
pin SNSN m2 [expr {[ux 7]-0.5}] $ybot [expr {[ux 7]+0.5}] [expr {$ybot+1.0}]
pin VREF m4 $xl $ybot [expr {$xl+1.0}] [expr {$ybot+1.0}]
pin OUT m4 [expr {$xr-1.0}] $ybot $xr [expr {$ybot+1.0}]
pin VSS m1 $tl $ybot [expr {$tl+0.8}] [expr {$ybot+1.0}]
pin AP m6 [expr {$xcp-1.0}] [expr {$ytop-1.0}] [expr {$xcp+1.0}] $ytop
pin AN m6 [expr {$xcn-1.0}] [expr {$ytop-1.0}] [expr {$xcn+1.0}] $ytop

# lower left corner to the origin, prBoundary
bx $xl $ybot $xr $ytop
select area
move n [expr {-$ybot}]
bx $xl 0 $xr [expr {$ytop-$ybot}]
units internal
property FIXED_BBOX [box values]
units microns
puts [format "gain_net: %.1f x %.1f um" [expr {$xr-$xl}] [expr {$ytop-$ybot}]]
gds write gain_net.gds
quit -noprompt
