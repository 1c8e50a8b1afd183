# cmp_strongarm: two-stage pmos preamp (common-centroid pair) left, latch side on avdd_sw right.
# units um, y up; run from build/layout/cmp_strongarm: writes cmp_strongarm.gds and quits.

source [file join [file dirname [info script]] draw.tcl]
# a device cell with its channel box kept in cb
proc dev {kind args} {
    global cb
    set c [gen $kind {*}$args guard 0 viagate 0 doports 0]
    select clear
    select area hvpmos,hvnmos
    set cb($c) [select bbox]
    select clear
    return $c
}
# place a device by its channel: ref c (centre), b (bottom edge) or t (top edge) at y;
# returns the channel box
proc put {c x y {ref c}} {
    global cb
    lassign $cb($c) gx1 gy1 gx2 gy2
    set ox [expr {$x - ($gx1 + $gx2) / 2.0}]
    switch $ref {
        b {set oy [expr {$y - $gy1}]}
        t {set oy [expr {$y - $gy2}]}
        default {set oy [expr {$y - ($gy1 + $gy2) / 2.0}]}
    }
    place $c $ox $oy
    list [expr {$ox+$gx1}] [expr {$oy+$gy1}] [expr {$ox+$gx2}] [expr {$oy+$gy2}]
}
# x of source/drain stripe k of a placed channel box (stripe pitch l + 0.38)
proc sx {box l k} {expr {[lindex $box 0] - 0.19 + $k * ($l + 0.38)}}
# via2 on the stripes of one parity (0 even, 1 odd) onto an m3 bus y1..y2
proc sdvia {box l nf par y1 y2} {
    for {set k $par} {$k <= $nf} {incr k 2} {
        set x [sx $box $l $k]
        via 2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2
    }
}
# m1 from stripes of one parity to y (a tie strip)
proc sdm1 {box l nf par y} {
    lassign $box x1 y1 x2 y2
    for {set k $par} {$k <= $nf} {incr k 2} {
        set x [sx $box $l $k]
        if {$y > $y2} {r m1 [expr {$x-0.15}] [expr {$y2-0.2}] [expr {$x+0.15}] $y
        } else {r m1 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$y1+0.2}]}
    }
}
# rppd unit with the EXTBlock mask hint (Magic writes none for rppd; Rppd.d wants 0.18)
proc rdev {w l} {
    global bb
    set c [gen rppd w $w l $l bar 0 guard 0 vias 0 doports 0]
    lassign $bb($c) lx ly ux uy
    bx [expr {$lx-0.18}] [expr {$ly-0.18}] [expr {$ux+0.18}] [expr {$uy+0.18}]
    units internal
    property MASKHINTS_EXTBLOCK [box values]
    units microns
    return $c
}

units microns
drc off
# preamp cells: pair units (gate toward the channel), dummies, cascodes, tails, loads
set c_ut [dev sg13_hv_pmos w 10 l 2 nf 16 conn_gates 1 topc 0]   ;# MIP, MIN: two units each
set c_ub [dev sg13_hv_pmos w 10 l 2 nf 16 conn_gates 1 botc 0]
set c_dt [dev sg13_hv_pmos w 10 l 2 nf 1 topc 0]
set c_db [dev sg13_hv_pmos w 10 l 2 nf 1 botc 0]
set c_cas [dev sg13_hv_pmos w 10 l 1 nf 16 conn_gates 1 topc 0]  ;# MCP, MCN
set c_t1 [dev sg13_hv_pmos w 5 l 2 nf 8 conn_gates 1 topc 0]     ;# MTAIL (m=4 as 8 fingers)
set c_t2 [dev sg13_hv_pmos w 5 l 2 nf 2 conn_gates 1 topc 0]     ;# MTAIL2
set c_j [dev sg13_hv_pmos w 10 l 4 nf 8 conn_gates 1 botc 0]     ;# MJP, MJN
set c_rl [rdev 2 23]       ;# RLP, RLN: 6 x 23u = 138u
set c_rk [rdev 1 26.9]     ;# RKP, RKN: 10 x 26.9u = 269u
set c_rth [rdev 2 0.5]
set c_rsw [rdev 2 1.9]
set c_csw [gen cap_cmim w 57.7 l 57.7 doports 0]
# switching cells: no generator vias, the script puts its own on the stripes it uses
set sw {viasrc 0 viadrn 0}
set p_2 [dev sg13_hv_pmos w 2 l 0.4 nf 1 topc 0 {*}$sw]
set p_25 [dev sg13_hv_pmos w 2.5 l 0.4 nf 1 topc 0 {*}$sw]
set p_5 [dev sg13_hv_pmos w 5 l 0.4 nf 1 topc 0 {*}$sw]
set p_15 [dev sg13_hv_pmos w 7.5 l 0.4 nf 2 conn_gates 1 topc 0 {*}$sw]  ;# MCK3P 15u
set p_nd [dev sg13_hv_pmos w 2 l 0.4 nf 2 topc 0 {*}$sw]
set p_lt [dev sg13_hv_pmos w 4 l 2 nf 1 topc 0 {*}$sw]
set p_l1 [dev sg13_hv_pmos w 8 l 2 nf 2 conn_gates 1 topc 0 {*}$sw]    ;# ML1, ML2
set p_l3 [dev sg13_hv_pmos w 8 l 1 nf 1 topc 0 {*}$sw]
set n_1 [dev sg13_hv_nmos w 1 l 0.45 nf 1 botc 0 {*}$sw]
set n_2 [dev sg13_hv_nmos w 2 l 0.45 nf 1 botc 0 {*}$sw]
set n_6 [dev sg13_hv_nmos w 3 l 0.45 nf 2 conn_gates 1 botc 0 {*}$sw]    ;# MCK3N 6u
set n_nd [dev sg13_hv_nmos w 2 l 0.45 nf 2 botc 0 {*}$sw]
set n_l5 [dev sg13_hv_nmos w 4 l 1 nf 1 botc 0 {*}$sw]
cellname create cmp_strongarm
load cmp_strongarm
units microns
box values 0 0 0 0

# preamp stage 1 (axis xa)
set xa 52.0
set nets(A) {INP cp sip}
set nets(B) {INN cn tail}
# pair quad of 16-finger units (tl tr bl br), each in its own well, dummy each end
set pat {A B B A}
set yq 106.9        ;# channel centre: INP line above, INN line below
set lin(INP) {107.1 107.9}
set lin(INN) {105.9 106.7}
set col(cp) {90.2 91.0}
set col(cn) {91.4 92.2}
set top(sip) {122.4 123.2}
set top(tail) {123.8 124.6}
foreach n {cp cn sip tail} {set span($n) {}}
r m2 0.0 [lindex $lin(INP) 0] [expr {$xa+43.0}] [lindex $lin(INP) 1]
r m2 0.0 [lindex $lin(INN) 0] [expr {$xa+43.0}] [lindex $lin(INN) 1]
for {set i 0} {$i < 4} {incr i} {
    set s [expr {$i % 2 ? 1 : -1}]
    set cx [expr {$xa + $s * 24.0}]
    lassign $nets([lindex $pat $i]) g d src
    if {$i < 2} {
        # top row: gate below, tie above
        set b [put $c_ut $cx 109.5 b]
        foreach dx {-20.83 20.83} {put $c_dt [expr {$cx+$dx}] 109.5 b}
        r m1 [expr {$cx-19.04}] 108.5 [expr {$cx+19.04}] 109.36
        tie n [expr {$cx-22.17}] 120.1 [expr {$cx+22.17}] 121.1
        r nwell [expr {$cx-22.79}] 108.88 [expr {$cx+22.79}] 121.72
        sdm1 $b 2 16 0 120.1
        foreach dx {-20.83 20.83} {r m1 [expr {$cx+$dx-1.34}] 109.2 [expr {$cx+$dx+1.34}] 120.1}
        r m3 [expr {$cx-19.2}] 110.0 [expr {$cx+19.2}] 114.0
        sdvia $b 2 16 1 110.2 113.8
        # gate stubs down to the gate line
        foreach dx {-15 -5 5 15} {
            set x [expr {$cx+$dx}]
            lassign $lin($g) l1 l2
            r m1 [expr {$x-0.5}] $l1 [expr {$x+0.5}] 108.6
            via 1 [expr {$x-0.4}] [expr {$l1+0.1}] [expr {$x+0.4}] [expr {$l2-0.1}]
        }
        # drain drop (m4) to the collector line below the quad
        set xd [expr {$cx - $s * 14.0}]
        lassign $col($d) c1 c2
        r m4 [expr {$xd-0.5}] $c1 [expr {$xd+0.5}] 114.0
        via 3 [expr {$xd-0.4}] 110.2 [expr {$xd+0.4}] 113.8
        via 3 [expr {$xd-0.4}] [expr {$c1+0.1}] [expr {$xd+0.4}] [expr {$c2-0.1}]
        lappend span($d) $xd
        # tie (source) up to its line above the quad (m2)
        set xs [expr {$cx + $s * 6.0}]
        lassign $top($src) t1 t2
        via 1 [expr {$xs-0.4}] 120.2 [expr {$xs+0.4}] 121.0
        r m2 [expr {$xs-0.5}] 120.2 [expr {$xs+0.5}] $t2
        via 2 [expr {$xs-0.4}] [expr {$t1+0.1}] [expr {$xs+0.4}] [expr {$t2-0.1}]
        lappend span($src) $xs
    } else {
        # bottom row: gate above, tie below
        set b [put $c_ub $cx 104.42 t]
        foreach dx {-20.83 20.83} {put $c_db [expr {$cx+$dx}] 104.42 t}
        r m1 [expr {$cx-19.04}] 104.56 [expr {$cx+19.04}] 105.3
        tie n [expr {$cx-22.17}] 92.82 [expr {$cx+22.17}] 93.82
        r nwell [expr {$cx-22.79}] 92.2 [expr {$cx+22.79}] 105.04
        sdm1 $b 2 16 0 93.82
        foreach dx {-20.83 20.83} {r m1 [expr {$cx+$dx-1.34}] 93.82 [expr {$cx+$dx+1.34}] 104.72}
        r m3 [expr {$cx-19.2}] 100.0 [expr {$cx+19.2}] 104.0
        sdvia $b 2 16 1 100.2 103.8
        foreach dx {-10 0 10} {
            set x [expr {$cx+$dx}]
            lassign $lin($g) l1 l2
            r m1 [expr {$x-0.5}] 105.2 [expr {$x+0.5}] $l2
            via 1 [expr {$x-0.4}] [expr {$l1+0.1}] [expr {$x+0.4}] [expr {$l2-0.1}]
        }
        set xd [expr {$cx - $s * 10.0}]
        lassign $col($d) c1 c2
        r m4 [expr {$xd-0.5}] $c1 [expr {$xd+0.5}] 104.0
        via 3 [expr {$xd-0.4}] 100.2 [expr {$xd+0.4}] 103.8
        via 3 [expr {$xd-0.4}] [expr {$c1+0.1}] [expr {$xd+0.4}] [expr {$c2-0.1}]
        lappend span($d) $xd
        # tie riser (m4) over the top unit to its line above the quad
        set xs [expr {$cx - $s * 4.0}]
        lassign $top($src) t1 t2
        stack 1 3 [expr {$xs-0.4}] 92.92 [expr {$xs+0.4}] 93.72
        r m4 [expr {$xs-0.5}] 92.86 [expr {$xs+0.5}] $t2
        via 3 [expr {$xs-0.4}] [expr {$t1+0.1}] [expr {$xs+0.4}] [expr {$t2-0.1}]
        lappend span($src) $xs
    }
}

# cascodes (gate on VSS below, tie above), mirror images; drains to the loads
set ycb 77.5
foreach n {cp cn} s {-1 1} {
    set cx [expr {$xa + $s * 14.0}]
    set b [put $c_cas $cx $ycb b]
    r m1 [expr {$cx-11.04}] 76.2 [expr {$cx+11.04}] [expr {$ycb-0.14}]
    tie n [expr {$cx-11.19}] 88.1 [expr {$cx+11.19}] 89.1
    r nwell [expr {$cx-11.81}] [expr {$ycb-0.62}] [expr {$cx+11.81}] 89.72
    sdm1 $b 1 16 0 88.1
    r m3 [expr {$cx-11.2}] 78.0 [expr {$cx+11.2}] 82.0
    sdvia $b 1 16 1 78.2 81.8
    # collector line down to the tie
    set xt [expr {$xa + $s * 22.0}]
    lappend span($n) $xt
    lassign $col($n) c1 c2
    r m4 [expr {$xt-0.5}] 88.2 [expr {$xt+0.5}] $c2
    stack 1 3 [expr {$xt-0.4}] 88.2 [expr {$xt+0.4}] 89.0
    via 3 [expr {$xt-0.4}] [expr {$c1+0.1}] [expr {$xt+0.4}] [expr {$c2-0.1}]
    r m3 [expr {min([tcl::mathfunc::min {*}$span($n)]-0.5, $xt-0.5)}] $c1 \
        [expr {max([tcl::mathfunc::max {*}$span($n)]+0.5, $xt+0.5)}] $c2
}
# VSS strip under the cascodes (their gates) and over the loads
tie p [expr {$xa-49.5}] 75.2 [expr {$xa+49.5}] 76.2

# n resistor units from x0, dx apart, centred at y, joined in series by metal1
# straps of half-width hw beyond the heads, alternately below (y - d2..y - d1) and
# above (y + d1..y + d2), starting below
proc string_units {cell n x0 dx y hw d1 d2} {
    for {set i 0} {$i < $n} {incr i} {place $cell [expr {$x0 + $dx * $i}] $y}
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [expr {$x0 + $dx * $i}]
        set x2 [expr {$x1 + $dx}]
        set sg [expr {$i % 2 == 0 ? -1 : 1}]
        r m1 [expr {min($x1,$x2)-$hw}] [expr {$y+$sg*$d1}] [expr {max($x1,$x2)+$hw}] [expr {$y+$sg*$d2}]
    }
}

# loads RLP / RLN: six series units of 23u each, mirror images
# straps alternate bottom (0-1) and top; unit 0's top head is dp/dn, unit 5's is VSS
set yl 62.0
foreach n {dp dn} s {-1 1} {
    string_units $c_rl 6 [expr {$xa + $s * 4.5}] [expr {$s * 3.0}] $yl 0.98 11.7 12.36
    set x5 [expr {$xa + $s * 19.5}]
    r m1 [expr {$x5-0.98}] [expr {$yl+11.7}] [expr {$x5+0.98}] 75.2
    # dp/dn: cascode drain bus, load head, second-stage gate (m4)
    set x0 [expr {$xa + $s * 4.5}]
    r m1 [expr {$x0-0.98}] [expr {$yl+11.7}] [expr {$x0+0.98}] [expr {$yl+12.36}]
    stack 1 3 [expr {$x0-0.4}] [expr {$yl+11.76}] [expr {$x0+0.4}] [expr {$yl+12.3}]
    r m4 [expr {$x0-0.5}] 48.0 [expr {$x0+0.5}] 82.0
    via 3 [expr {$x0-0.4}] 78.2 [expr {$x0+0.4}] 81.8
    stack 1 3 [expr {$x0-0.4}] 48.1 [expr {$x0+0.4}] 48.6
}

# preamp stage 2
set y5a 40.0
set y5b 43.0
# pair MJP / MJN in one well (tail2), gate above, tie below; mirror images
set yj 37.7
foreach n {ep en} s {-1 1} {
    set cx [expr {$xa + $s * 18.2}]
    set b [put $c_j $cx $yj b]
    r m1 [expr {$cx-17.52}] [expr {$yj+10.14}] [expr {$cx+17.52}] 48.7
    sdm1 $b 4 8 0 37.1
    r m3 [expr {$cx-17.7}] 43.0 [expr {$cx+17.7}] 47.4
    sdvia $b 4 8 1 43.2 47.2
}
tie n [expr {$xa-35.8}] 36.1 [expr {$xa+35.8}] 37.1
r nwell [expr {$xa-36.5}] 35.48 [expr {$xa+36.5}] 48.32
tie p [expr {$xa-49.5}] 33.5 [expr {$xa+49.5}] 34.5
# loads RKP / RKN: ten series units of 26.9u each, mirror images
set yk 18.5
foreach n {ep en} s {-1 1} {
    string_units $c_rk 10 [expr {$xa + $s * 3.0}] [expr {$s * 2.0}] $yk 0.49 13.65 14.3
    set x9 [expr {$xa + $s * 21.0}]
    r m1 [expr {$x9-0.49}] [expr {$yk+13.65}] [expr {$x9+0.49}] 33.5
    # ep/en: drain bus to load head (m4), out to the latch on the lower m5 line
    set x0 [expr {$xa + $s * 3.0}]
    r m1 [expr {$x0-0.49}] [expr {$yk+13.65}] [expr {$x0+0.49}] [expr {$yk+14.3}]
    stack 1 3 [expr {$x0-0.35}] [expr {$yk+13.7}] [expr {$x0+0.35}] [expr {$yk+14.24}]
    r m4 [expr {$x0-0.5}] [expr {$yk+13.6}] [expr {$x0+0.5}] 47.4
    via 3 [expr {$x0-0.4}] 43.2 [expr {$x0+0.4}] 47.2
    via 4 [expr {$x0-0.4}] [expr {$y5a-0.4}] [expr {$x0+0.4}] [expr {$y5a+0.4}]
}
tie p [expr {$xa-49.5}] 1.0 [expr {$xa+49.5}] 2.0
# column VSS bars
tie p [expr {$xa-49.5}] 1.0 [expr {$xa-48.5}] 121.5
tie p [expr {$xa+48.5}] 1.0 [expr {$xa+49.5}] 121.5

# tails (AVDD well) and threshold resistor
set yt 126.8
set b1 [put $c_t1 $xa $yt b]
set b2 [put $c_t2 [expr {$xa+20.0}] $yt b]
r m1 [expr {$xa-9.52}] 125.9 [expr {$xa+22.38}] [expr {$yt-0.14}]
sdm1 $b1 2 8 0 132.4
sdm1 $b2 2 2 0 132.4
tie n [expr {$xa-9.67}] 132.4 [expr {$xa+22.53}] 133.4
r nwell [expr {$xa-10.29}] [expr {$yt-0.62}] [expr {$xa+23.15}] 134.02
# PB (m2) to the left edge
r m2 0.0 125.95 [expr {$xa+22.38}] 126.55
foreach dx {-6 0 6 20} {via 1 [expr {$xa+$dx-0.5}] 126.05 [expr {$xa+$dx+0.5}] 126.45}
# tail: MTAIL drains to the tail line
r m3 [expr {$xa-9.8}] 127.0 [expr {$xa+9.8}] 129.0
sdvia $b1 2 8 1 127.2 128.8
r m4 [expr {$xa-0.5}] [lindex $top(tail) 0] [expr {$xa+0.5}] 129.0
via 3 [expr {$xa-0.4}] 127.2 [expr {$xa+0.4}] 128.8
via 3 [expr {$xa-0.4}] [expr {[lindex $top(tail) 0]+0.1}] [expr {$xa+0.4}] [expr {[lindex $top(tail) 1]-0.1}]
lappend span(tail) $xa
# tail2: MTAIL2 drain down the right edge of the wells (m4) to the pair's tie
set xt2 [expr {$xa+47.0}]
r m3 [expr {$xa+19.0}] 127.0 [expr {$xt2+0.5}] 129.0
sdvia $b2 2 2 1 127.2 128.8
via 3 [expr {$xt2-0.4}] 127.2 [expr {$xt2+0.4}] 128.8
r m4 [expr {$xt2-0.5}] 36.2 [expr {$xt2+0.5}] 129.0
via 3 [expr {$xt2-0.4}] 36.3 [expr {$xt2+0.4}] 36.9
r m3 [expr {$xa+34.74}] 36.2 [expr {$xt2+0.5}] 37.0
stack 1 2 [expr {$xa+34.8}] 36.3 [expr {$xa+35.4}] 36.9
# RTH: bottom head sip, top head tail
set xr [expr {$xa+36.0}]
place $c_rth $xr 126.0
r m1 [expr {$xr-2.3}] 125.2 [expr {$xr+0.98}] 125.61
via 1 [expr {$xr-2.0}] 125.25 [expr {$xr-1.4}] 125.55
r m2 [expr {$xr-2.0}] [lindex $top(sip) 0] [expr {$xr-1.4}] 125.61
via 2 [expr {$xr-2.0}] [expr {[lindex $top(sip) 0]+0.1}] [expr {$xr-1.4}] [expr {[lindex $top(sip) 1]-0.1}]
lappend span(sip) [expr {$xr-1.7}]
r m1 [expr {$xr-0.98}] 126.39 [expr {$xr+2.6}] 126.8
via 1 [expr {$xr+1.9}] 126.45 [expr {$xr+2.5}] 126.75
r m2 [expr {$xr+1.9}] [lindex $top(tail) 0] [expr {$xr+2.5}] 126.8
via 2 [expr {$xr+1.9}] [expr {[lindex $top(tail) 0]+0.1}] [expr {$xr+2.5}] [expr {[lindex $top(tail) 1]-0.1}]
lappend span(tail) [expr {$xr+2.2}]
foreach n {sip tail} {
    r m3 [expr {[tcl::mathfunc::min {*}$span($n)]-0.5}] [lindex $top($n) 0] \
        [expr {[tcl::mathfunc::max {*}$span($n)]+0.5}] [lindex $top($n) 1]
}
# AVDD rail (m3) along the top
set yav 135.0
stack 1 2 [expr {$xa-5.4}] 132.5 [expr {$xa-4.6}] 133.3
r m3 [expr {$xa-5.5}] 132.4 [expr {$xa-4.5}] [expr {$yav+1.4}]

# switching side: CK buffer, latch, SR latch, outputs
# nmos row (tops at ynt) over the VSS rail, pmos row (bottoms at ypb) under the well ties;
# between them m3 tracks; gate stubs (m1) jog to a free lane for their vias
set ynt 7.0
set ypb 22.4
set xl 132.0
set xs 160.5
# track slots: the latch mirrors about xl and the SR latch about xs; a pair shares a slot
# where its halves stay apart, and two pairs that span both halves swap slots at the axes
# (lop / lon at xl and xs, q / qb at xs)
array set slot {CK 0 ckb 1 ck1 2 ck2 3 xp 2 xn 2 en 5 ep 5 ss 6 spb 8 rnb 8 OUTP 12 OUTN 13}
array set xing [list lop [list 3 4 $xl $xs] lon [list 4 3 $xl $xs] q {10 11} qb {11 10}]
lappend xing(q) $xs
lappend xing(qb) $xs
proc ty {net {x ""}} {
    global slot xing
    if {[info exists xing($net)]} {
        lassign $xing($net) k0 k1
        set k $k0
        foreach c [lrange $xing($net) 2 end] {if {$x > $c} {set k [expr {$k == $k0 ? $k1 : $k0}]}}
    } else {set k $slot($net)}
    expr {8.3 + 0.8 * $k}
}
foreach n {CK ck1 ck2 ckb xp xn lop lon ss en ep spb rnb q qb OUTP OUTN} {set tx($n) {}}
# via1 on a stripe and m2 from it to a track (or to y2 if given)
proc dline {x net kind w {y2 ""}} {
    global ynt ypb tx
    set t [ty $net $x]
    set h [expr {min($w - 0.4, 1.5)}]
    if {$kind eq "p"} {
        via 1 [expr {$x-0.1}] [expr {$ypb+0.2}] [expr {$x+0.1}] [expr {$ypb+0.2+$h}]
        set ya [expr {$y2 eq "" ? $t - 0.16 : $y2}]
        r m2 [expr {$x-0.16}] $ya [expr {$x+0.16}] [expr {$ypb+0.26}]
    } else {
        via 1 [expr {$x-0.1}] [expr {$ynt-0.2-$h}] [expr {$x+0.1}] [expr {$ynt-0.2}]
        set yb [expr {$y2 eq "" ? $t + 0.16 : $y2}]
        r m2 [expr {$x-0.16}] [expr {$ynt-0.26}] [expr {$x+0.16}] $yb
    }
    via 2 [expr {$x-0.1}] [expr {$t-0.1}] [expr {$x+0.1}] [expr {$t+0.1}]
    lappend tx($net) $x
}
# m1 gate stub from a pmos (p), nmos (n) or both (pn) gate at x1..x2 to the lane xl
proc gline {x1 x2 net kind xl} {
    global ynt ypb tx
    set t [ty $net $xl]
    set ya [expr {$kind eq "p" ? $t - 0.16 : $ynt + 0.14}]
    set yb [expr {$kind eq "n" ? $t + 0.16 : $ypb - 0.14}]
    r m1 $x1 $ya $x2 $yb
    r m1 [expr {min($x1, $xl-0.16)}] [expr {$t-0.16}] [expr {max($x2, $xl+0.16)}] [expr {$t+0.16}]
    stack 1 2 [expr {$xl-0.1}] [expr {$t-0.1}] [expr {$xl+0.1}] [expr {$t+0.1}]
    r m2 [expr {$xl-0.16}] [expr {$t-0.25}] [expr {$xl+0.16}] [expr {$t+0.25}]
    lappend tx($net) $xl
}
# sources to the rails: pmos up to the well tie, nmos down to the VSS rail
proc prail {x w} {global ypb; r m1 [expr {$x-0.15}] [expr {$ypb+$w-0.3}] [expr {$x+0.15}] 31.0}
proc nrail {x w} {global ynt; r m1 [expr {$x-0.15}] 2.0 [expr {$x+0.15}] [expr {$ynt-$w+0.3}]}
# inverter of single-finger devices: source left, drain right (drains aligned); f -1 mirrors
proc inv {cx cp wp cn wn g d {f 1}} {
    global ynt ypb
    put $cp $cx $ypb b
    set xn [expr {$cx-$f*0.025}]
    put $cn $xn $ynt t
    prail [expr {$cx-$f*0.39}] $wp
    nrail [expr {$xn-$f*0.415}] $wn
    dline [expr {$cx+$f*0.39}] $d p $wp [expr {$ynt-0.26}]
    dline [expr {$cx+$f*0.39}] $d n $wn
    set g1 [expr {$cx-$f*0.23}]
    set g2 [expr {$cx+$f*0.18}]
    gline [expr {min($g1,$g2)}] [expr {max($g1,$g2)}] $g pn [expr {$cx-$f*1.29}]
}
# nand: two pmos in parallel (source drain source), two nmos in series; gates ga (left,
# the upper nmos), gb; f -1 mirrors
proc nand {cx ga gb out {f 1}} {
    global p_nd n_nd ynt ypb
    put $p_nd $cx $ypb b
    put $n_nd $cx $ynt t
    prail [expr {$cx-0.78}] 2
    prail [expr {$cx+0.78}] 2
    nrail [expr {$cx+$f*0.83}] 2
    dline $cx $out p 2
    dline [expr {$cx-$f*0.83}] $out n 2
    gline [expr {$cx-$f*0.415-0.205}] [expr {$cx-$f*0.415+0.205}] $ga pn [expr {$cx-$f*1.73}]
    gline [expr {$cx+$f*0.415-0.205}] [expr {$cx+$f*0.415+0.205}] $gb pn [expr {$cx+$f*1.73}]
}

# CK buffer
inv 104.5 $p_2 2 $n_1 1 CK ck1
inv 107.0 $p_5 5 $n_2 2 ck1 ck2
set cx 110.0
put $p_15 $cx $ypb b
put $n_6 $cx $ynt t
prail $cx 7.5
nrail $cx 3
# drains at both ends: one m2 line over the pmos and nmos stripes of a side, down to
# the ckb feed below the VSS rail
set ckf {}
foreach sp {-0.78 0.78} sn {-0.83 0.83} {
    set xp [expr {$cx+$sp}]
    set xn [expr {$cx+$sn}]
    via 1 [expr {$xp-0.1}] [expr {$ypb+0.2}] [expr {$xp+0.1}] [expr {$ypb+1.7}]
    via 1 [expr {$xn-0.1}] [expr {$ynt-2.7}] [expr {$xn+0.1}] [expr {$ynt-0.2}]
    set x [expr {($xp + $xn) / 2.0}]
    r m2 [expr {min($xp,$xn)-0.16}] 0.3 [expr {max($xp,$xn)+0.16}] [expr {$ypb+1.76}]
    via 2 [expr {$x-0.1}] 0.4 [expr {$x+0.1}] 0.6
    lappend ckf $x
}
gline [expr {$cx-0.62}] [expr {$cx-0.21}] ck2 pn [expr {$cx-1.73}]

# latch about xl: ML1 ML3 | MLT | ML4 ML2 (pmos), MR1 ML5 | MR3 MR4 | ML6 MR2 (nmos)
foreach s {-1 1} g {en ep} x {xp xn} lo {lop lon} li {lon lop} {
    # ML1 / ML2: source ss at the ends, drain x in the middle, over MR1 / MR2
    set c1 [expr {$xl + $s * 11.5}]
    put $p_l1 $c1 $ypb b
    foreach k {-2.38 2.38} {dline [expr {$c1+$k}] ss p 8}
    dline $c1 $x p 8 [expr {$ynt-0.26}]
    gline [expr {$c1-$s*1.19-0.2}] [expr {$c1-$s*1.19+0.2}] $g p [expr {$c1-$s*3.28}]
    set cr [expr {$c1 - $s * 0.415}]
    put $n_1 $cr $ynt t
    nrail [expr {$cr - $s * 0.415}] 1
    dline $c1 $x n 1
    gline [expr {$cr-0.205}] [expr {$cr+0.205}] ckb n [expr {$c1-$s*1.73}]
    # ML3 / ML4 over ML5 / ML6: gate from the other side, drain toward the axis
    set c3 [expr {$xl + $s * 6.0}]
    put $p_l3 $c3 $ypb b
    put $n_l5 $c3 $ynt t
    dline [expr {$c3-$s*0.69}] $x p 8
    nrail [expr {$c3-$s*0.69}] 4
    dline [expr {$c3+$s*0.69}] $lo p 8 [expr {$ynt-0.26}]
    dline [expr {$c3+$s*0.69}] $lo n 4
    gline [expr {$c3-0.2}] [expr {$c3+0.2}] $li pn [expr {$c3-$s*1.59}]
    # MR3 / MR4 under MLT
    set cm [expr {$xl + $s * 1.2}]
    put $n_1 $cm $ynt t
    dline [expr {$cm+$s*0.415}] $lo n 1
    nrail [expr {$cm-$s*0.415}] 1
    # AVDD well and tie
    set wa [expr {$xl + $s * 14.65}]
    set wb [expr {$xl + $s * 4.54}]
    r nwell [expr {min($wa,$wb)}] [expr {$ypb-0.62}] [expr {max($wa,$wb)}] 32.62
    tie n [expr {min($wa,$wb)+0.62}] 31.0 [expr {max($wa,$wb)-0.62}] 32.0
    set xt [expr {$xl + $s * 9.6}]
    stack 1 2 [expr {$xt-0.3}] 31.1 [expr {$xt+0.3}] 31.9
    r m3 [expr {$xt-0.36}] 31.04 [expr {$xt+0.36}] 34.8
    # en / ep: m4 drop from the upper m5 line onto the lane
    set xg [expr {$c1-$s*3.28}]
    via 3 [expr {$xg-0.1}] [expr {[ty $g]-0.1}] [expr {$xg+0.1}] [expr {[ty $g]+0.1}]
    r m4 [expr {$xg-0.5}] [expr {[ty $g]-0.16}] [expr {$xg+0.5}] [expr {$y5b+0.5}]
    via 4 [expr {$xg-0.4}] [expr {$y5b-0.4}] [expr {$xg+0.4}] [expr {$y5b+0.4}]
}
# ep / en lines (m5 at y5a and y5b) twisted at the preamp's axis, midway and at the
# latch's axis: each line is the other's mirror image over both pairs
set xw5 [list 15.5 $xa 94.0 $xl 146.0]
for {set i 0} {$i < 4} {incr i} {
    set u [lindex $xw5 $i]
    set v [lindex $xw5 $i+1]
    set a1 [expr {$i == 0 ? $u : $u+0.7}]
    set b1 [expr {$i == 0 ? $u : $u-0.4}]
    set a2 [expr {$i == 3 ? $v : $v+0.4}]
    set b2 [expr {$i == 3 ? $v : $v-0.7}]
    r m5 $a1 [expr {$y5a-0.5}] $a2 [expr {$y5a+0.5}]
    r m5 $b1 [expr {$y5b-0.5}] $b2 [expr {$y5b+0.5}]
    if {$i == 3} continue
    r m5 [expr {$v-0.4}] [expr {$y5a-0.5}] [expr {$v+0.4}] [expr {$y5b+0.5}]
    via 4 [expr {$v-1.2}] [expr {$y5b-0.2}] [expr {$v-0.8}] [expr {$y5b+0.2}]
    via 4 [expr {$v+0.8}] [expr {$y5a-0.2}] [expr {$v+1.2}] [expr {$y5a+0.2}]
    r m4 [expr {$v-1.26}] [expr {$y5a-0.26}] [expr {$v-0.74}] [expr {$y5b+0.26}]
    r m4 [expr {$v-1.26}] [expr {$y5a-0.26}] [expr {$v+1.26}] [expr {$y5a+0.26}]
}
# MLT: source avdd_sw, drain ss, gate ckb joined to MR3 / MR4 gates
put $p_lt $xl $ypb b
prail [expr {$xl-1.19}] 4
dline [expr {$xl+1.19}] ss p 4
r m1 [expr {$xl-1.405}] [expr {$ynt+0.14}] [expr {$xl+1.405}] [expr {$ynt+0.45}]
# two gate risers at xl +- 0.7, so that lop and lon cross them alike
foreach s {-1 1} {r m1 [expr {$xl+$s*0.85}] [expr {$ynt+0.14}] [expr {$xl+$s*0.55}] [expr {$ypb-0.14}]}
r m1 [expr {$xl-0.85}] [expr {[ty ckb]-0.16}] [expr {$xl+0.85}] [expr {[ty ckb]+0.16}]
stack 1 2 [expr {$xl-0.1}] [expr {[ty ckb]-0.1}] [expr {$xl+0.1}] [expr {[ty ckb]+0.1}]
r m2 [expr {$xl-0.16}] [expr {[ty ckb]-0.25}] [expr {$xl+0.16}] [expr {[ty ckb]+0.25}]
lappend tx(ckb) $xl
# ckb feed: m3 below the VSS rail, as long on both sides of xl, up the axis (m2)
set x [expr {[tcl::mathfunc::min {*}$ckf]-0.3}]
r m3 $x 0.3 [expr {2*$xl-$x}] 0.7
via 2 [expr {$xl-0.1}] 0.4 [expr {$xl+0.1}] 0.6
r m2 [expr {$xl-0.16}] 0.3 [expr {$xl+0.16}] [expr {$ynt+0.45}]
via 1 [expr {$xl-0.1}] [expr {$ynt+0.19}] [expr {$xl+0.1}] [expr {$ynt+0.39}]
# ss stub mirroring the drain's drop
r m2 [expr {$xl-1.35}] [expr {[ty ss]-0.16}] [expr {$xl-1.03}] [expr {$ypb+0.26}]
via 2 [expr {$xl-1.29}] [expr {[ty ss]-0.1}] [expr {$xl-1.09}] [expr {[ty ss]+0.1}]

# set / reset inverters, nand latch, output inverters, mirror images about xs
inv [expr {$xs-9.5}] $p_25 2.5 $n_1 1 lop spb
nand [expr {$xs-5.5}] spb qb q
inv [expr {$xs-1.7}] $p_5 5 $n_2 2 q OUTN
inv [expr {$xs+1.7}] $p_5 5 $n_2 2 qb OUTP -1
nand [expr {$xs+5.5}] rnb q qb -1
inv [expr {$xs+9.5}] $p_25 2.5 $n_1 1 lon rnb -1
set xe 174.0
# tracks: CK passes the latch and the SR latch whole, the outputs the SR latch
foreach n {CK ck1 ck2 ckb xp xn ss en ep spb rnb OUTP OUTN} {
    if {[llength $tx($n)] == 0} continue
    set x1 [expr {[tcl::mathfunc::min {*}$tx($n)]-0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$tx($n)]+0.3}]
    if {$n in {CK OUTP OUTN}} {set x2 $xe}
    if {$n in {OUTP OUTN}} {set x1 [expr {2*$xs-$xe}]}
    r m3 $x1 [expr {[ty $n]-0.2}] $x2 [expr {[ty $n]+0.2}]
}
# crossing pairs on slots y1 (the first net's at the left end) and y2, swapping at each x
# in xc: the net coming low climbs on m3 at x, the other jumps on m4 over it
proc xtracks {y1 y2 x1 x2 xc} {
    set n [llength $xc]
    for {set i 0} {$i <= $n} {incr i} {
        set u [expr {$i == 0 ? $x1 : [lindex $xc $i-1]}]
        set v [expr {$i == $n ? $x2 : [lindex $xc $i]}]
        r m3 [expr {$i ? $u+0.5 : $u}] [expr {$y1-0.2}] [expr {$i < $n ? $v+0.2 : $v}] [expr {$y1+0.2}]
        r m3 [expr {$i ? $u-0.2 : $u}] [expr {$y2-0.2}] [expr {$i < $n ? $v-0.5 : $v}] [expr {$y2+0.2}]
    }
    foreach x $xc {
        r m3 [expr {$x-0.2}] [expr {$y1-0.2}] [expr {$x+0.2}] [expr {$y2+0.2}]
        via 3 [expr {$x-0.8}] [expr {$y2-0.1}] [expr {$x-0.6}] [expr {$y2+0.1}]
        r m4 [expr {$x-0.9}] [expr {$y2-0.2}] [expr {$x+0.9}] [expr {$y2+0.2}]
        r m4 [expr {$x+0.5}] [expr {$y1-0.2}] [expr {$x+0.9}] [expr {$y2+0.2}]
        via 3 [expr {$x+0.6}] [expr {$y1-0.1}] [expr {$x+0.8}] [expr {$y1+0.1}]
    }
}
# lop / lon from the latch's left end (xl - 15.5) to its mirror image about xs; q / qb
# across the SR latch
xtracks [ty lop 0] [ty lon 0] [expr {$xl-15.5}] [expr {2*$xs-$xl-15.5}] [list $xl $xs]
set x1 [expr {[tcl::mathfunc::min {*}$tx(q) {*}$tx(qb)]-0.3}]
set x2 [expr {[tcl::mathfunc::max {*}$tx(q) {*}$tx(qb)]+0.3}]
xtracks [ty q 0] [ty qb 0] $x1 $x2 [list $xs]
# avdd_sw wells and ties (m2 rail), VSS rail
foreach {w1 w2} {103.34 111.55  130.04 133.96  149.84 171.16} {
    r nwell $w1 [expr {$ypb-0.62}] $w2 32.62
    tie n [expr {$w1+0.62}] 31.0 [expr {$w2-0.62}] 32.0
    set xt [expr {($w1 + $w2) / 2.0}]
    via 1 [expr {$xt-0.3}] 31.1 [expr {$xt+0.3}] 31.9
    r m2 [expr {$xt-0.36}] 31.04 [expr {$xt+0.36}] 33.4
}
r m2 103.34 32.6 171.16 33.4
tie p [expr {$xa+49.5}] 1.0 [expr {$xe-0.5}] 2.0
# AVDD of the latch wells (m3) up the right side (m4) to the top rail
set xv 172.5
r m3 [expr {$xl-10.0}] 34.0 [expr {$xv+0.5}] 34.8
via 3 [expr {$xv-0.4}] 34.1 [expr {$xv+0.4}] 34.7
r m4 [expr {$xv-0.5}] 34.0 [expr {$xv+0.5}] [expr {$yav+1.4}]
via 3 [expr {$xv-0.4}] [expr {$yav+0.1}] [expr {$xv+0.4}] [expr {$yav+1.3}]
r m3 0.0 $yav [expr {$xv+0.5}] [expr {$yav+1.4}]

# CSW: bottom plate VSS (riser to this side's VSS rail), top plate avdd_sw (riser to its rail)
set xc 134.5
set yc 75.0
place $c_csw $xc $yc
set xg 103.5
r m5 [expr {$xg-0.5}] [expr {$yc-1.0}] [expr {$xc-29.0}] [expr {$yc+1.0}]
via 4 [expr {$xg-0.4}] [expr {$yc-0.8}] [expr {$xg+0.4}] [expr {$yc+0.8}]
r m4 [expr {$xg-0.5}] 1.1 [expr {$xg+0.5}] [expr {$yc+0.86}]
stack 1 3 [expr {$xg-0.3}] 1.1 [expr {$xg+0.3}] 1.9
set xw 166.0
r m6 [expr {$xc+28.0}] [expr {$yc-1.0}] [expr {$xw+0.82}] [expr {$yc+1.0}]
r via5 [expr {$xw-0.31}] [expr {$yc-0.31}] [expr {$xw+0.31}] [expr {$yc+0.31}]
r m5 [expr {$xw-0.5}] [expr {$yc-0.5}] [expr {$xw+0.5}] [expr {$yc+0.5}]
via 4 [expr {$xw-0.3}] [expr {$yc-0.3}] [expr {$xw+0.3}] [expr {$yc+0.3}]
r m4 [expr {$xw-0.5}] 32.6 [expr {$xw+0.5}] 109.0
stack 2 3 [expr {$xw-0.4}] 32.7 [expr {$xw+0.4}] 33.3
# RSW: top head AVDD, bottom head avdd_sw
set yr 110.0
place $c_rsw 169.5 $yr
r m1 168.52 [expr {$yr+1.15}] [expr {$xv+0.5}] [expr {$yr+1.6}]
stack 1 3 [expr {$xv-0.3}] [expr {$yr+1.2}] [expr {$xv+0.3}] [expr {$yr+1.55}]
r m1 [expr {$xw-0.5}] [expr {$yr-1.6}] 170.48 [expr {$yr-1.15}]
stack 1 3 [expr {$xw-0.3}] [expr {$yr-1.55}] [expr {$xw+0.3}] [expr {$yr-1.2}]

# ports, boundary
r m1 0.0 1.0 [expr {$xa-49.5}] 2.0
pin VSS m1 0.0 1.0 2.0 2.0
foreach n {INP INN} {pin $n m2 0.0 [lindex $lin($n) 0] 2.0 [lindex $lin($n) 1]}
pin PB m2 0.0 125.95 2.0 126.55
pin AVDD m3 0.0 $yav 2.0 [expr {$yav+1.4}]
foreach n {CK OUTP OUTN} {pin $n m3 [expr {$xe-2.0}] [expr {[ty $n]-0.2}] $xe [expr {[ty $n]+0.2}]}
set ye 137.0
bx 0.0 0.0 $xe $ye
units internal
property FIXED_BBOX [box values]
units microns
puts [format "cmp_strongarm: %.1f x %.1f um" $xe $ye]
gds write cmp_strongarm.gds
quit -noprompt
