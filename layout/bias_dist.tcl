# bias_dist: nmos diode and mirror (A B B A, dummies), pmos diode with dummies, pb cap.
# units um, y up; run from build/layout/bias_dist: writes bias_dist.gds and quits.

source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
# device cells: w is per finger
set c_n4 [gen sg13_hv_nmos w 5 l 2 nf 4 guard 0 conn_gates 1 viagate 0 doports 0]
set c_n1 [gen sg13_hv_nmos w 5 l 2 nf 1 guard 0 viagate 0 doports 0]
set c_p1 [gen sg13_hv_pmos w 5 l 1 nf 1 guard 0 topc 0 viagate 0 doports 0]
set c_c1 [gen cap_cmim w 20 l 20 doports 0]
cellname create bias_dist
load bias_dist
units microns
box values 0 0 0 0

# nmos row: dummy, M1 M2 M2 M1 (stripes IBIAS VSS PB VSS IBIAS), dummy
# a dummy beside a drain stripe would not be shorted, so dummies are islands 0.3 off
# the ring sits 0.3 in from the boundary, which holds its implant and thick oxide
set e 0.3
set xn [expr {$e+9.39}]
set yn [expr {$e+4.3}]
set sp 2.38         ;# stripe pitch of the four-finger cell
set xd 6.55         ;# dummy offset: 4.91 + 0.3 + 1.34
place $c_n4 $xn $yn
place $c_n1 [expr {$xn-$xd}] $yn
place $c_n1 [expr {$xn+$xd}] $yn
# substrate ring (VSS)
set xl $e
set xr [expr {$xn+$xd+1.34+1.5}]
tie p $xl $e $xr [expr {$e+1.0}]
tie p $xl [expr {$yn+3.6}] $xr [expr {$yn+4.6}]
tie p $xl $e [expr {$xl+1.0}] [expr {$yn+4.6}]
tie p [expr {$xr-1.0}] $e $xr [expr {$yn+4.6}]
r m1 $xl 0.0 $xr $e  ;# VSS pin strip to the edge
# dummies: metal1 over the whole device, down to the ring
foreach s {-1 1} {
    set x [expr {$xn+$s*$xd}]
    r m1 [expr {$x-1.34}] [expr {$e+0.5}] [expr {$x+1.34}] [expr {$yn+2.8}]
}
# sources down to the ring
foreach k {-1 1} {
    set x [expr {$xn+$k*$sp}]
    r m2 [expr {$x-0.1}] [expr {$e+0.5}] [expr {$x+0.1}] [expr {$yn-2.4}]
    via 1 [expr {$x-0.1}] [expr {$e+0.2}] [expr {$x+0.1}] [expr {$e+0.8}]
}
# gate bar and M1 drains on the IBIAS bus (m2)
r m1 [expr {$xn-4.76}] [expr {$yn+2.615}] [expr {$xn+4.76}] [expr {$yn+3.3}]
via 1 [expr {$xn-4.5}] [expr {$yn+3.0}] [expr {$xn+4.5}] [expr {$yn+3.2}]
r m2 0.0 [expr {$yn+2.9}] [expr {$xn+4.9}] [expr {$yn+3.5}]
foreach k {-2 2} {
    set x [expr {$xn+$k*$sp}]
    r m2 [expr {$x-0.1}] [expr {$yn+2.4}] [expr {$x+0.1}] [expr {$yn+2.9}]
}

# pmos row: dummy, M3 (source left, drain right at xn), dummy; gate contact below
# dummies are islands too (M3's drain is PB), metal1 over each up to the well tie
set xp [expr {$xn-0.69}]
set yp [expr {$yn+8.5}]
set xq 1.98         ;# dummy offset: 0.84 + 0.3 + 0.84
foreach s {-1 0 1} {place $c_p1 [expr {$xp+$s*$xq}] $yp}
set ytn [expr {$yp+3.1}]
r nwell [expr {$xp-$xq-1.46}] [expr {$yp-3.025}] [expr {$xp+$xq+1.46}] [expr {$ytn+1.62}]
tie n [expr {$xp-$xq-0.84}] $ytn [expr {$xp+$xq+0.84}] [expr {$ytn+1.0}]
foreach s {-1 1} {
    set x [expr {$xp+$s*$xq}]
    r m1 [expr {$x-0.84}] [expr {$yp-2.705}] [expr {$x+0.84}] $ytn
}
# M3 source to the well tie
r m1 [expr {$xp-0.84}] [expr {$yp+2.4}] [expr {$xp-0.54}] $ytn
# gate to drain
r m1 $xp [expr {$yp-2.705}] [expr {$xp+0.84}] [expr {$yp-2.3}]

# PB line (m3): mirror drain, pmos drain, cap tab, top edge
set ytop 21.2
r m3 [expr {$xn-0.2}] [expr {$yn-0.6}] [expr {$xn+0.2}] $ytop
via 2 [expr {$xn-0.1}] [expr {$yn-0.5}] [expr {$xn+0.1}] [expr {$yn+0.5}]
via 2 [expr {$xn-0.1}] [expr {$yp-1.0}] [expr {$xn+0.1}] [expr {$yp+1.0}]

# C1: bottom plate PB (m5), top plate AVDD (m6)
set xc [expr {$xr+0.5+10.6}]
set yc 10.6
place $c_c1 $xc $yc
set ym [expr {$yn+4.9}]
via 3 [expr {$xn-0.2}] [expr {$ym-0.2}] [expr {$xn+0.2}] [expr {$ym+0.2}]
via 4 [expr {$xn-0.2}] [expr {$ym-0.2}] [expr {$xn+0.2}] [expr {$ym+0.2}]
r m5 [expr {$xn-0.5}] [expr {$ym-0.5}] [expr {$xc-10.6}] [expr {$ym+0.5}]
# AVDD: stack from the well tie to the top plate lead
set xa [expr {$xp-$xq-0.2}]
set ya [expr {$ytn+0.5}]
for {set n 1} {$n <= 4} {incr n} {
    via $n [expr {$xa-0.3}] [expr {$ya-0.3}] [expr {$xa+0.3}] [expr {$ya+0.3}]
}
# magic cuts a 0.42 topvia1 only from an area 0.1 larger each side
r via5 [expr {$xa-0.31}] [expr {$ya-0.31}] [expr {$xa+0.31}] [expr {$ya+0.31}]
r m5 [expr {$xa-0.36}] [expr {$ya-0.36}] [expr {$xa+0.36}] [expr {$ya+0.36}]
r m6 [expr {$xa-0.82}] [expr {$ya-0.82}] [expr {$xc-9.8}] [expr {$ya+0.82}]
r m6 [expr {$xa-0.82}] [expr {$ya-0.82}] [expr {$xa+0.82}] $ytop

# ports
pin VSS m1 $xl 0.0 $xr $e
pin IBIAS m2 0.0 [expr {$yn+2.9}] 1.0 [expr {$yn+3.5}]
pin PB m3 [expr {$xn-0.2}] [expr {$ytop-1.0}] [expr {$xn+0.2}] $ytop
pin AVDD m6 [expr {$xa-0.82}] [expr {$ytop-1.64}] [expr {$xa+0.82}] $ytop

# cell boundary (prBoundary); magic takes it in the current units
set xe [expr {$xc+10.6}]
property FIXED_BBOX "0 0 $xe $ytop"
puts [format "bias_dist: %.2f x %.2f um" $xe $ytop]
gds write bias_dist.gds
quit -noprompt
