# ls_up: thin-oxide input inverter, hv latch with weak keepers, two hv output inverters.
# units um, y up; run from build/layout/ls_up: writes ls_up.gds and quits.

source [file join [file dirname [info script]] draw.tcl]
# thin-oxide tie (diffusion, contacts, metal1)
proc lvtie {kind x1 y1 x2 y2} {
    r ${kind}sc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    r ${kind}sd $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
}
# a rotated cell (orient 90: gate contact right, 270: left) centred at x y
proc placer {cell x y orient} {
    global bb
    lassign $bb($cell) lx ly ux uy
    bx [expr {$x-($uy-$ly)/2.0}] [expr {$y-($ux-$lx)/2.0}] $x $y
    getcell $cell $orient
    select clear
}
# a via at x y (magic cuts one only from a 0.2 square); at a drain stripe, via1 and
# via2 stacked with their metal2 stretched to its minimum area (M2.d)
proc tv {n x y} {via $n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]}
proc dvia {x y} {
    tv 1 $x $y
    tv 2 $x $y
    r m2 [expr {$x-0.16}] [expr {$y-0.24}] [expr {$x+0.16}] [expr {$y+0.24}]
}
proc riser {layer x y1 y2 {hw 0.1}} {r $layer [expr {$x-$hw}] $y1 [expr {$x+$hw}] $y2}

units microns
drc off
# device cells: w is per finger; no vias on the stripes, the channel takes the routing
set o {guard 0 viagate 0 viasrc 0 viadrn 0 doports 0}
set c_in [gen sg13_lv_nmos w 0.5 l 0.13 nf 1 {*}$o topc 1 botc 0]
set c_ip [gen sg13_lv_pmos w 1 l 0.13 nf 1 {*}$o topc 0 botc 1]
set c_n  [gen sg13_hv_nmos w 3 l 0.45 nf 2 conn_gates 1 {*}$o topc 1 botc 0]
set c_k  [gen sg13_hv_nmos w 0.5 l 4 nf 1 {*}$o topc 1 botc 0]
set c_p  [gen sg13_hv_pmos w 0.6 l 0.6 nf 1 {*}$o topc 0 botc 1]
set c_bn [gen sg13_hv_nmos w 2 l 0.45 nf 1 {*}$o topc 1 botc 0]
set c_bp [gen sg13_hv_pmos w 2.5 l 0.4 nf 2 conn_gates 1 {*}$o topc 0 botc 1]
cellname create ls_up
load ls_up
units microns
box values 0 0 0 0

# columns, mirrored about xc in the latch
# nmos row: MIN | MN1 MK1 : MK2 MN2 | MBON MBBN
# pmos row: MIP | MP1 : MP2 | MBOP MBBP
set xl 1.65         ;# thin-oxide inverter
set a1 4.05         ;# MN1; MN2 mirrored about xc
set k1 5.73         ;# MK1, turned on its side
set xc 6.53
set p1 5.5          ;# MP1
set b1 11.0         ;# MBON, drain left; MBOP centred on it
set b2 12.47        ;# MBBN, drain right; MBBP centred on it
set a2 [expr {2*$xc-$a1}]
set k2 [expr {2*$xc-$k1}]
set p2 [expr {2*$xc-$p1}]
# rows: nmos diffusion starts at yd, pmos gate contacts at yg
set yd 1.3
set yg 7.85
set ymin [expr {$yd+0.345}]
set ymn [expr {$yd+1.595}]
set ymk [expr {$yd+2.34}]
set ybn [expr {$yd+1.095}]
set ymip [expr {$yg+0.705}]
set ymp [expr {$yg+0.505}]
set ybp [expr {$yg+1.455}]
# channel tracks (m2), bottom up: IN; x and OUTB; y; inb and OUT.
# IN, OUT and OUTB sit on three tracks, so abutted copies never join them.
set t1 5.6
set t2 6.45
set t3 7.0
set t4 7.55
proc track {x1 x2 y} {r m2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]}
# top rail band
set ya [expr {$yg+3.3}]
set H [expr {$ya+1.62}]

place $c_in $xl $ymin
place $c_ip $xl $ymip
place $c_n $a1 $ymn
place $c_n $a2 $ymn
placer $c_k $k1 $ymk 90
placer $c_k $k2 $ymk 270
place $c_p $p1 $ymp
place $c_p $p2 $ymp
place $c_bn $b1 $ybn
place $c_bn $b2 $ybn
place $c_bp [expr {$b1-0.415}] $ybp
place $c_bp [expr {$b2+0.415}] $ybp

# wells: VDDL well 1.8 from the AVDD well (NW.b1) and 0.9 in from the left edge,
# AVDD well 0.9 in from the right edge, so abutted copies keep 1.8 too
r nwell [expr {$xl-0.75}] [expr {$ymip-0.715}] [expr {$xl+0.75}] [expr {$ymip+2.24}]
set xw [expr {$p1-1.26}]
set xe [expr {$b2+0.415+1.55}]
set W [expr {$xe+0.915}]
r nwell $xw [expr {$yg-0.32}] $xe $H
# rails and ties; hv substrate tie kept 1 um off the thin-oxide nmos (TGO.b)
# and 0.3 up from the lower edge, which holds its thick oxide
r m1 0 0 $W 0.8
lvtie p 0.4 0.3 2.2 0.8
tie p 3.0 0.3 [expr {$W-0.9}] 0.8
r m1 0 $ya $W [expr {$ya+1.0}]
tie n [expr {$xw+0.62}] $ya [expr {$xe-0.62}] [expr {$ya+1.0}]
r m2 0 [expr {$ya+0.15}] $W [expr {$ya+0.85}]
# VDDL well tie above MIP, up to the m2 rail
lvtie n [expr {$xl-0.5}] [expr {$ymip+1.0}] [expr {$xl+0.5}] [expr {$ymip+2.0}]
tv 1 $xl [expr {$ymip+1.8}]
r m2 [expr {$xl-0.155}] [expr {$ymip+1.6}] [expr {$xl+0.155}] [expr {$ya+0.5}]

# sources onto the rails
riser m1 [expr {$xl-0.255}] 0.8 $ymin 0.13
riser m1 [expr {$xl-0.255}] $ymip [expr {$ymip+1.0}] 0.13
foreach x [list $a1 $a2] {
    foreach s {-1 1} {riser m1 [expr {$x+$s*0.83}] 0.8 $ymn 0.13}
}
riser m1 [expr {$k1-0.095}] 0.8 [expr {$ymk-2.1}] 0.18
riser m1 [expr {$k2+0.095}] 0.8 [expr {$ymk-2.1}] 0.18
riser m1 [expr {$b1+0.415}] 0.8 $ybn 0.13
riser m1 [expr {$b2-0.415}] 0.8 $ybn 0.13
riser m1 [expr {$p1-0.49}] $ymp $ya 0.13
riser m1 [expr {$p2+0.49}] $ymp $ya 0.13
foreach x [list [expr {$b1-0.415}] [expr {$b2+0.415}]] {
    foreach s {-1 1} {riser m1 [expr {$x+$s*0.78}] $ybp $ya 0.13}
}

# input inverter: gates joined (IN), drains joined on m3 (inb)
riser m1 $xl [expr {$ymin+0.295}] [expr {$yg+0.16}]
tv 1 $xl $t1
set xd [expr {$xl+0.255}]
dvia $xd [expr {$ymin-0.095}]
dvia $xd [expr {$ymip+0.095}]
riser m3 $xd [expr {$ymin-0.095}] [expr {$ymip+0.095}]
tv 2 $xd $t4
track 0 [expr {$a1-0.495}] $t1
track [expr {$xd-0.155}] [expr {$a2+0.66}] $t4

# latch, left half: MN1 gate (IN), drains of MN1, MK1, MP1 (x), gates of MK1, MP1 (y)
riser m1 [expr {$a1-0.65}] [expr {$ymn+1.545}] [expr {$t1+0.155}]
tv 1 [expr {$a1-0.65}] $t1
dvia $a1 [expr {$ymn+1.0}]
riser m3 $a1 [expr {$ymn+1.0}] $t2
tv 2 $a1 $t2
dvia [expr {$k1-0.095}] [expr {$ymk+2.19}]
dvia [expr {$p1+0.49}] [expr {$ymp+0.095}]
riser m3 [expr {$p1+0.49}] $t2 [expr {$ymp+0.095}]
riser m3 [expr {$k1-0.095}] [expr {$ymk+2.19}] [expr {$t2+0.155}]
r m3 [expr {$k1-0.195}] [expr {$t2-0.16}] [expr {$p1+0.65}] [expr {$t2+0.16}]
tv 2 [expr {$p1+0.49}] $t2
riser m1 [expr {$k1+0.375}] [expr {$ymk+1.8}] [expr {$t3+0.155}] 0.08
tv 1 [expr {$k1+0.375}] $t3
riser m1 $p1 [expr {$t3-0.155}] [expr {$yg+0.16}]
tv 1 $p1 $t3
# right half, mirrored: MN2 gate (inb), drains (y), gates of MK2, MP2 (x)
riser m1 [expr {$a2+0.5}] [expr {$ymn+1.545}] [expr {$t4+0.155}]
tv 1 [expr {$a2+0.5}] $t4
dvia $a2 [expr {$ymn+1.0}]
riser m3 $a2 [expr {$ymn+1.0}] $t3
tv 2 $a2 $t3
dvia [expr {$k2+0.095}] [expr {$ymk+2.19}]
dvia [expr {$p2-0.49}] [expr {$ymp+0.095}]
riser m3 [expr {$p2-0.49}] $t3 [expr {$ymp+0.095}]
riser m3 [expr {$k2+0.095}] [expr {$ymk+2.19}] [expr {$t3+0.155}]
r m3 [expr {$p2-0.65}] [expr {$t3-0.16}] [expr {$k2+0.195}] [expr {$t3+0.16}]
tv 2 [expr {$p2-0.49}] $t3
riser m1 [expr {$k2-0.375}] [expr {$ymk+1.8}] [expr {$t2+0.155}] 0.08
tv 1 [expr {$k2-0.375}] $t2
riser m1 $p2 [expr {$t2-0.155}] [expr {$yg+0.16}]
tv 1 $p2 $t2
track [expr {$a1-0.155}] [expr {$b1+0.155}] $t2
track [expr {$p1-0.155}] [expr {$b2+0.155}] $t3

# output inverters: gate riser through the channel, drain riser on m3 out to a track
foreach x [list $b1 $b2] t [list $t2 $t3] {
    riser m1 $x [expr {$ybn+1.045}] [expr {$yg+0.16}]
    tv 1 $x $t
}
foreach xo [list [expr {$b1-0.415}] [expr {$b2+0.415}]] t [list $t4 $t2] {
    dvia $xo [expr {$ybn+0.4}]
    dvia $xo [expr {$ybp+0.05}]
    riser m3 $xo [expr {$ybn+0.4}] [expr {$ybp+0.05}]
    tv 2 $xo $t
    track [expr {$xo-0.155}] $W $t
}

# ports
pin IN m2 0 [expr {$t1-0.15}] 0.5 [expr {$t1+0.15}]
pin OUT m2 [expr {$W-0.5}] [expr {$t4-0.15}] $W [expr {$t4+0.15}]
pin OUTB m2 [expr {$W-0.5}] [expr {$t2-0.15}] $W [expr {$t2+0.15}]
pin VSS m1 0 0 $W 0.8
pin AVDD m1 0 $ya $W [expr {$ya+1.0}]
pin VDDL m2 0 [expr {$ya+0.15}] $W [expr {$ya+0.85}]

# cell boundary (prBoundary)
bx 0 0 $W $H
units internal
property FIXED_BBOX [box values]
units microns
puts [format "ls_up: %.2f x %.2f um" $W $H]
gds write ls_up.gds
quit -noprompt
