# stage2 layout: nmos common source, pmos load, Miller Cc with Rz (um, y up)

source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
# device cells
# load rows: gate contact on the channel side only
set c_pa [gen sg13_hv_pmos w 5 l 1 nf 40 guard 0 conn_gates 1 viagate 0 doports 0 topc 0]
set c_pb [gen sg13_hv_pmos w 5 l 1 nf 40 guard 0 conn_gates 1 viagate 0 doports 0 botc 0]
# common source: 16 x 10u, gates contacted at the bottom, away from the drains
set c_n  [gen sg13_hv_nmos w 10 l 0.5 nf 16 guard 0 conn_gates 1 viagate 0 doports 0 topc 0]
set c_r  [gen rppd w 1 l 6 bar 0 guard 0 vias 0 doports 0]
# Magic writes no EXTBlock for rppd: a mask hint over the whole strip
# (GatPoly and 0.18, Rppd.d) makes it write one.
load $c_r
lassign $bb($c_r) lx ly ux uy
bx [expr {$lx-0.18}] [expr {$ly-0.18}] [expr {$ux+0.18}] [expr {$uy+0.18}]
units internal
property MASKHINTS_EXTBLOCK [box values]
units microns
set c_c  [gen cap_cmim w 25 l 25 doports 0]
cellname create stage2
load stage2
units microns
box values 0 0 0 0

# source (even k) and drain (odd k) stripes of a finger array at xc
proc sdx {xc nf pitch k} {expr {$xc + ($k - $nf / 2.0) * $pitch}}

# pmos load: two rows of 40 in one nwell
set pp 1.38
set yw0 27.0
set xp 30.45
set yb [expr {$yw0 + 5.3}]
set ya [expr {$yb + 6.3}]
set ywt [expr {$ya + 5.3}]
set xwr 60.9
place $c_pa $xp $ya
place $c_pb $xp $yb
r nwell 0.0 $yw0 $xwr $ywt
ring n 0.7 [expr {$yw0+0.7}] [expr {$xwr-0.7}] [expr {$ywt-0.7}]
# sources straight onto the ring: row a up, row b down
for {set k 0} {$k <= 40} {incr k 2} {
    set x [sdx $xp 40 $pp $k]
    r m1 [expr {$x-0.15}] [expr {$ya+2.4}] [expr {$x+0.15}] [expr {$ywt-1.7}]
    r m1 [expr {$x-0.15}] [expr {$yw0+1.7}] [expr {$x+0.15}] [expr {$yb-2.4}]
}
# drains on one m3 bus a row
for {set k 1} {$k < 40} {incr k 2} {
    set x [sdx $xp 40 $pp $k]
    via 2 [expr {$x-0.1}] [expr {$ya-2.1}] [expr {$x+0.1}] [expr {$ya+2.3}]
    via 2 [expr {$x-0.1}] [expr {$yb-2.3}] [expr {$x+0.1}] [expr {$yb+2.1}]
}
set xdl [expr {$xp - 26.5}]
set xdr [expr {$xp + 26.5}]
r m3 $xdl [expr {$ya-2.2}] $xdr [expr {$ya+2.4}]
r m3 $xdl [expr {$yb-2.4}] $xwr [expr {$yb+2.2}]
foreach x [list $xdl [expr {$xp-1.0}] [expr {$xdr-2.0}]] {
    r m3 $x [expr {$yb+2.2}] [expr {$x+2.0}] [expr {$ya-2.2}]
}
# gate channel (PB): both gate strips joined on m1, out on m2 at the left
r m1 [expr {$xp-27.6}] [expr {$yb+2.545}] [expr {$xp+27.6}] [expr {$ya-2.545}]
set ypb [expr {($ya + $yb) / 2.0}]
via 1 3.0 [expr {$ypb-0.25}] 4.0 [expr {$ypb+0.25}]
r m2 0.0 [expr {$ypb-0.31}] 4.06 [expr {$ypb+0.31}]

# common source in a VSS ring
set pn 0.88
set xn 10.0
set yn 18.8
place $c_n $xn $yn
ring p 0.7 10.7 19.29 26.0
# sources: m3 strap over the lower half, onto both sides of the ring
for {set k 0} {$k <= 16} {incr k 2} {
    set x [sdx $xn 16 $pn $k]
    via 2 [expr {$x-0.1}] [expr {$yn-4.6}] [expr {$x+0.1}] [expr {$yn-0.4}]
}
r m3 0.7 [expr {$yn-4.7}] 19.29 [expr {$yn-0.3}]
stack 1 2 0.85 [expr {$yn-4.6}] 1.55 [expr {$yn-0.4}]
stack 1 2 18.44 [expr {$yn-4.6}] 19.14 [expr {$yn-0.4}]
# drains: m3 over the upper half, straight up to the load's drain bus
for {set k 1} {$k < 16} {incr k 2} {
    set x [sdx $xn 16 $pn $k]
    via 2 [expr {$x-0.1}] [expr {$yn+0.5}] [expr {$x+0.1}] [expr {$yn+4.8}]
}
r m3 3.7 [expr {$yn+0.4}] 16.3 [expr {$yb-2.4}]
# gate strip (IN) widened, onto the m2 line to the port and to Rz
r m1 [expr {$xn-7.04}] [expr {$yn-6.6}] [expr {$xn+7.04}] [expr {$yn-5.045}]
via 1 [expr {$xn-6.8}] [expr {$yn-6.5}] [expr {$xn+6.8}] [expr {$yn-5.9}]

# Rz and Cc
set xr 21.2
set yr [expr {$yn - 9.9}]
place $c_r $xr $yr
set xc 35.7
set yc 13.1
place $c_c $xc $yc
# Rz top head: IN
r m1 [expr {$xr-0.48}] [expr {$yr+3.2}] [expr {$xr+0.48}] [expr {$yr+4.0}]
via 1 [expr {$xr-0.3}] [expr {$yr+3.45}] [expr {$xr+0.3}] [expr {$yr+3.9}]
r m2 0.0 [expr {$yn-6.56}] [expr {$xr+0.36}] [expr {$yn-5.84}]
# Rz bottom head: Z, up to the top plate (TopMetal1)
set yz [expr {$yr - 3.75}]
r m1 [expr {$xr-0.48}] [expr {$yz-0.35}] [expr {$xr+0.48}] [expr {$yr-3.2}]
stack 1 4 [expr {$xr-0.25}] [expr {$yz-0.25}] [expr {$xr+0.25}] [expr {$yz+0.25}]
r m5 [expr {$xr-0.5}] [expr {$yz-0.5}] [expr {$xr+0.5}] [expr {$yz+0.5}]
via 5 [expr {$xr-0.31}] [expr {$yz-0.31}] [expr {$xr+0.31}] [expr {$yz+0.31}]
r m6 [expr {$xr-0.82}] [expr {$yz-0.82}] [expr {$xc-12.0}] [expr {$yz+0.82}]
# bottom plate (Metal5): OUT, tab up onto the load's drain bus
r m5 [expr {$xc-6.0}] [expr {$yc+13.1}] [expr {$xc+10.0}] [expr {$yb+2.0}]
stack 3 4 [expr {$xc-5.8}] [expr {$yb-2.2}] [expr {$xc+9.8}] [expr {$yb+1.9}]

# ports and boundary
pin IN m2 0.0 [expr {$yn-6.56}] 2.0 [expr {$yn-5.84}]
pin PB m2 0.0 [expr {$ypb-0.31}] 2.0 [expr {$ypb+0.31}]
pin OUT m3 [expr {$xwr-2.0}] [expr {$yb-2.4}] $xwr [expr {$yb+2.2}]
# supply pins reach the left edge
r m1 0.0 [expr {$ywt-1.7}] 0.7 [expr {$ywt-0.7}]
r m1 0.0 10.7 0.7 11.7
pin AVDD m1 0.0 [expr {$ywt-1.7}] 2.0 [expr {$ywt-0.7}]
pin VSS m1 0.0 10.7 2.0 11.7
bx 0.0 0.0 $xwr $ywt
units internal
property FIXED_BBOX [box values]
units microns
select top cell
set b [box values]
puts [format "stage2: %.1f x %.1f um" [expr {[lindex $b 2]-[lindex $b 0]}] [expr {[lindex $b 3]-[lindex $b 1]}]]
gds write stage2.gds
quit -noprompt
