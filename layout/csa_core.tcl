# csa_core: first stage of the sense op-amp (pmos pair, nmos mirror, rsil degeneration,
# 5-bit trim), drawn with the kit's generators. units um, y up.
# bottom: trim row; above it: fixed degeneration row (left), pair and mirror (right).
# run from build/layout: writes csa_core.gds and quits.

# sheet resistance, high corner of ihp-sg13g2-extract.tech (milliohm/sq 135 and 103)
set rs_m1 0.135
set rs_mx 0.103
proc par {a b} {expr {1.0 / (1.0 / $a + 1.0 / $b)}}
source [file join [file dirname [info script]] draw.tcl]

units microns
drc off
# --- device cells ---
set c_pu  [gen sg13_hv_pmos w 15 l 1 nf 5 guard 0 conn_gates 1 viagate 0 doports 0]
set c_nu  [gen sg13_hv_nmos w 15 l 1 nf 5 guard 0 conn_gates 1 viagate 0 doports 0]
set c_mt  [gen sg13_hv_pmos w 5 l 1 nf 10 guard 0 conn_gates 1 viagate 0 doports 0]
set c_rf  [gen rsil w 2 l 68.8 bar 0 guard 0 vias 0 doports 0]
set c_rt  [gen rsil w 2 l 4.8 bar 0 guard 0 vias 0 doports 0]
foreach nf {2 4 8 16 32} {
    set c_sw($nf) [gen sg13_hv_nmos w 8.4 l 0.45 nf $nf guard 0 conn_gates 1 viagate 0 doports 0]
}
cellname create csa_core
load csa_core
units microns
box values 0 0 0 0

# stripe x of source/drain k (0..nf) of a multi-finger device at xc; drain on even k
proc sdx {xc nf pitch k flip} {
    set d [expr {($k - $nf / 2.0) * $pitch}]
    if {$flip} {set d [expr {-$d}]}
    expr {$xc + $d}
}
# via2 from the source or drain stripes (kind 0 drain, 1 source) onto an m3 bus y1..y2
proc sdvia {xc nf pitch flip kind y1 y2} {
    for {set k $kind} {$k <= $nf} {incr k 2} {
        set x [sdx $xc $nf $pitch $k $flip]
        via 2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2
    }
}

# ================= trim row =================
# per column: name side bit units switch-fingers gate
set cols {
    AD A D 1 32 VSS   BD B D 1 32 AVDD
    A4 A 4 16 2 T4    B4 B 4 16 2 TB4
    A3 A 3 8 4 T3     B3 B 3 8 4 TB3
    A2 A 2 4 8 T2     B2 B 2 4 8 TB2
    A1 A 1 2 16 T1    B1 B 1 2 16 TB1
    A0 A 0 1 32 T0    B0 B 0 1 32 TB0
}
set pt 2.6          ;# trim unit pitch
set ysw 11.3        ;# switch centre
set yu 23.2         ;# trim unit centre
set hs 2.0          ;# strap height
set ru [expr {7.0 * 4.8 / 2.0 + 4.5}]   ;# rsil unit, about 21 ohm
set trk(B) {17.8 19.4}  ;# chain tracks (m5), one each side of the end pads
set trk(A) {20.0 21.6}
set swfp 0.83       ;# switch finger pitch
set x 0.0
puts "straps: L/W of metal1 ($rs_m1 ohm/sq) || metal2 ($rs_mx ohm/sq), L = unit pitch $pt, W = strap height $hs; unit [g $ru] ohm"
foreach {name side bit n nf gate} $cols {
    set cell $c_sw($nf)
    lassign $bb($cell) lx ly ux uy
    set wsw [expr {$ux - $lx}]
    if {$n == 1} {
        set xu [expr {$x + 1.18}]
        set xs [expr {$x + 2.36 + 1.2 + $wsw / 2.0}]
        set wc [expr {2.36 + 1.2 + $wsw}]
    } else {
        set span [expr {($n - 1) * $pt + 2.36}]
        set wc [expr {max($span, $wsw)}]
        set xs [expr {$x + $wc / 2.0}]
    }
    set swl [expr {$xs - $wsw / 2.0 + 0.27}]
    set swr [expr {$xs + $wsw / 2.0 - 0.27}]
    place $cell $xs $ysw
    # switch buses (m3): drain above, source below
    if {$n == 1} {
        set bl [expr {$xu - 1.0}]
        set br $swr
    } else {
        set x0 [expr {$xs - ($n - 1) * $pt / 2.0}]
        set xn [expr {$x0 + ($n - 1) * $pt}]
        set bl [expr {min($x0 - 1.0, $swl)}]
        set br [expr {max($xn + 1.0, $swr)}]
    }
    r m3 $bl [expr {$ysw+0.3}] $br [expr {$ysw+3.9}]
    r m3 $bl [expr {$ysw-3.9}] $br [expr {$ysw-0.3}]
    sdvia $xs $nf $swfp 0 0 [expr {$ysw+0.5}] [expr {$ysw+3.7}]
    sdvia $xs $nf $swfp 0 1 [expr {$ysw-3.7}] [expr {$ysw-0.5}]
    # gate: bottom gate strip down to a pin (or to the substrate tie for VSS)
    set gl [expr {$xs - $nf * $swfp / 2.0}]
    set gr [expr {$xs + $nf * $swfp / 2.0}]
    if {$gate eq "VSS"} {
        r m1 $gl [expr {$ysw-6.2}] $gr [expr {$ysw-4.315}]
    } else {
        r m1 $gl [expr {$ysw-5.45}] $gr [expr {$ysw-4.315}]
        via 1 [expr {$xs-0.6}] [expr {$ysw-5.35}] [expr {$xs+0.6}] [expr {$ysw-4.95}]
        r m2 [expr {$xs-0.5}] 0.0 [expr {$xs+0.5}] [expr {$ysw-4.95}]
        if {$gate eq "AVDD"} {
            via 2 [expr {$xs-0.4}] 2.1 [expr {$xs+0.4}] 3.3
            set xavdd $xs
        } else {
            r m2 [expr {$xs-1.0}] 0.0 [expr {$xs+1.0}] 1.6
            pin $gate m2 [expr {$xs-1.0}] 0.0 [expr {$xs+1.0}] 1.6
        }
    }
    # node lines (m4): in = drain bus, out = source bus; chain joins them on m5 tracks
    lassign $trk($side) t1 t2
    set xm $xs
    if {$n == 1} {
        # unit beside the switch: heads straight onto the buses (m3)
        place $c_rt $xu $ysw
        r m1 [expr {$xu-0.98}] [expr {$ysw+2.52}] [expr {$xu+0.98}] [expr {$ysw+3.9}]
        stack 1 2 [expr {$xu-0.85}] [expr {$ysw+2.95}] [expr {$xu+0.85}] [expr {$ysw+3.7}]
        r m1 [expr {$xu-0.98}] [expr {$ysw-3.9}] [expr {$xu+0.98}] [expr {$ysw-2.52}]
        stack 1 2 [expr {$xu-0.85}] [expr {$ysw-3.7}] [expr {$xu+0.85}] [expr {$ysw-2.95}]
        set in_l $swl; set in_r [expr {$swl + 2.0}]
        set out_l [expr {$swr - 2.0}]; set out_r $swr
        set lead_seg [expr {$rs_mx * 1.2 / 3.6}]
        set strap_n 0
    } else {
        # units in a row, straps alternate top (k even) and bottom (k odd)
        for {set k 0} {$k < $n} {incr k} {place $c_rt [expr {$x0 + $k * $pt}] $yu}
        for {set k 0} {$k < $n - 1} {incr k} {
            set xa [expr {$x0 + $k * $pt - 0.98}]
            set xb [expr {$x0 + ($k + 1) * $pt + 0.98}]
            if {$k % 2 == 0} {
                set ya [expr {$yu+2.52}]; set yb [expr {$yu+2.52+$hs}]
                set yva [expr {$yu+2.95}]; set yvb [expr {$yu+2.52+$hs-0.15}]
            } else {
                set ya [expr {$yu-2.52-$hs}]; set yb [expr {$yu-2.52}]
                set yva [expr {$yu-2.52-$hs+0.15}]; set yvb [expr {$yu-2.95}]
            }
            r m1 $xa $ya $xb $yb
            via 1 [expr {$xa+0.15}] $yva [expr {$xb-0.15}] $yvb
        }
        # end pads at the bottom heads of the first and last unit
        foreach xe [list $x0 $xn] {
            r m1 [expr {$xe-0.98}] [expr {$yu-2.52-$hs}] [expr {$xe+0.98}] [expr {$yu-2.52}]
            stack 1 3 [expr {$xe-0.85}] [expr {$yu-2.52-$hs+0.15}] [expr {$xe+0.85}] [expr {$yu-2.95}]
            r m4 [expr {$xe-1.0}] [expr {min($t1, $yu-2.52-$hs)}] [expr {$xe+1.0}] [expr {max($t2, $yu-2.52)}]
        }
        set in_l [expr {$x0-1.0}]; set in_r [expr {$x0+1.0}]
        set out_l [expr {$xn-1.0}]; set out_r [expr {$xn+1.0}]
        set xm [expr {($x0 + $xn) / 2.0}]
        set ypad [expr {$yu-2.52-$hs}]
        # lead from the end pad to the track via (m4, 2u wide)
        set lead_seg [expr {$rs_mx * abs($ypad + $hs / 2.0 - ($t1 + $t2) / 2.0) / 2.0}]
        set strap_n [expr {$n - 1}]
    }
    # lower parts of the node lines: each half of the column, down to its bus
    set ytop [expr {$n == 1 ? $t2 : $yu-2.52-$hs}]
    set lo_l [expr {min($bl, $in_l)}]
    set hi_r [expr {max($br, $out_r)}]
    r m4 $lo_l [expr {$ysw+0.3}] [expr {$xm-0.3}] $ytop
    via 3 [expr {$lo_l+0.1}] [expr {$ysw+0.5}] [expr {$xm-0.4}] [expr {$ysw+3.7}]
    r m4 [expr {$xm+0.3}] [expr {$ysw-3.9}] $hi_r $ytop
    via 3 [expr {$xm+0.4}] [expr {$ysw-3.7}] [expr {$hi_r-0.1}] [expr {$ysw-0.5}]
    if {$n == 1} {
        r m4 $in_l $ysw $in_r $t2
        r m4 $out_l $ysw $out_r $t2
    }
    # track vias (the chain node sits here)
    via 4 [expr {$in_l+0.1}] [expr {$t1+0.1}] [expr {$in_r-0.1}] [expr {$t2-0.1}]
    set node_in($name) [list $in_l $in_r]
    if {$bit eq "0"} {
        # last segment ends on VSS: the out line drops onto the tie above the switch
        stack 1 3 [expr {$out_l+0.1}] 16.7 [expr {$out_r-0.1}] 17.7
    } else {
        via 4 [expr {$out_l+0.1}] [expr {$t1+0.1}] [expr {$out_r-0.1}] [expr {$t2-0.1}]
        set node_out($name) [list $out_l $out_r]
    }
    # switch lead (n > 1): bus extension plus m4 line from bus to end pad, both ends
    set ext [expr {max(0.0, $swl - $bl) + max(0.0, $br - $swr)}]
    set lead_sw [expr {$rs_mx * $ext / 3.6 + 2.0 * $rs_mx * max(0.0, $ytop - $ysw) / max(2.0, $xm - 0.3 - $lo_l)}]
    set rstrap [expr {[par $rs_m1 $rs_mx] * $pt / $hs}]
    if {$strap_n > 0} {
        puts [format "segment %s (%2d units): %2d straps of %.3f ohm (%.2f%% of a unit; metal1 alone %.3f), sum %.2f ohm; end leads 2 x %.3f ohm; switch leads %.2f ohm (in its Ron)" \
            $name $n $strap_n $rstrap [expr {100.0 * $rstrap / $ru}] [expr {$rs_m1 * $pt / $hs}] [expr {$strap_n * $rstrap}] $lead_seg $lead_sw]
    } else {
        puts [format "segment %s (%2d unit ): no strap; head leads 2 x %.3f ohm (m3); switch sits on the buses" \
            $name $n $lead_seg]
    }
    set x [expr {$x + $wc + 2.0}]
}
set xtr [expr {$x - 2.0}]

# ================= fixed degeneration row =================
# dummy, B9 A9 B8 A8 .. B0 A0, dummy; chain S -> unit 0 .. 9 -> A5/B5
set pf 3.0
set xf0 -4.0
set yf 70.0
set hl 34.4
for {set i 0} {$i < 22} {incr i} {place $c_rf [expr {$xf0 + $i * $pf}] $yf}
proc fx {side k} {
    global xf0 pf
    set p [expr {$side eq "B" ? 19 - 2 * $k : 20 - 2 * $k}]
    expr {$xf0 + $p * $pf}
}
# tracks: A nearer the heads, B farther; m1 stubs, m2 tracks
foreach dir {1 -1} {
    set yh [expr {$yf + $dir * ($hl + 0.12)}]
    foreach side {A B} d0 {1.2 3.0} {
        set ya [expr {$yf + $dir * ($hl + $d0)}]
        set yb [expr {$yf + $dir * ($hl + $d0 + 1.2)}]
        for {set k 0} {$k < 9} {incr k} {
            # strap k..k+1 on top for even k, bottom for odd k
            if {($k % 2 == 0) != ($dir == 1)} continue
            set xa [fx $side $k]; set xb [fx $side [expr {$k+1}]]
            foreach xe [list $xa $xb] {
                r m1 [expr {$xe-0.9}] $yh [expr {$xe+0.9}] $yb
                via 1 [expr {$xe-0.8}] [expr {min($ya,$yb)+0.1}] [expr {$xe+0.8}] [expr {max($ya,$yb)-0.1}]
            }
            r m2 [expr {min($xa,$xb)-0.9}] $ya [expr {max($xa,$xb)+0.9}] $yb
        }
    }
}
# exits at the bottom heads: S (m4 up to the mirror) and A5/B5 (m5 down to the trim tracks)
set ye1 [expr {$yf - $hl - 4.2}]
set ye2 [expr {$yf - $hl - 1.0}]
foreach side {A B} {
    foreach k {0 9} {
        set xe [fx $side $k]
        r m1 [expr {$xe-0.9}] [expr {$yf-$hl-0.12}] [expr {$xe+0.9}] [expr {$ye1-0.1}]
        if {$k == 0} {
            stack 1 3 [expr {$xe-0.8}] $ye1 [expr {$xe+0.8}] $ye2
            set xs_exit($side) $xe
        } else {
            stack 1 4 [expr {$xe-0.8}] $ye1 [expr {$xe+0.8}] $ye2
            lassign $trk($side) t1 t2
            r m5 [expr {$xe-0.9}] $t1 [expr {$xe+0.9}] $ye2
            set node_out(${side}5) [list [expr {$xe-0.9}] [expr {$xe+0.9}]]
            pin ${side}5 m5 [expr {$xe-0.9}] [expr {$ye1}] [expr {$xe+0.9}] $ye2
        }
    }
}
# dummies: both heads to the ties above and below
foreach i {0 21} {
    set xe [expr {$xf0 + $i * $pf}]
    r m1 [expr {$xe-0.9}] [expr {$yf+$hl+0.12}] [expr {$xe+0.9}] [expr {$yf+$hl+5.0}]
    r m1 [expr {$xe-0.9}] [expr {$yf-$hl-6.0}] [expr {$xe+0.9}] [expr {$yf-$hl-0.12}]
}
set xfl [expr {$xf0 - 3.5}]
set xfr [expr {$xf0 + 21 * $pf + 3.5}]
tie p $xfl [expr {$yf+$hl+4.8}] $xfr [expr {$yf+$hl+6.0}]

# ================= chain tracks (m5) =================
# side A: A5 AD A4 A3 A2 A1 A0; side B likewise
foreach side {A B} {
    lassign $trk($side) t1 t2
    set prev ${side}5
    foreach b {D 4 3 2 1 0} {
        set cur $side$b
        lassign $node_out($prev) al ar
        lassign $node_in($cur) bl_ br_
        r m5 [expr {min($al,$bl_)}] $t1 [expr {max($ar,$br_)}] $t2
        set prev $cur
    }
}

# ================= mirror (nmos) and pair (pmos) rows =================
# units: dummy, A B B A B A A B, dummy (common centroid); right half mirrored
set pu 9.0
set xn0 72.5
set yn 40.0
set yp 64.5
set yt 79.0
set pat {D A B B A B A A B D}
set xc [expr {$xn0 + 4.5 * $pu}]
set fp 1.38
for {set i 0} {$i < 10} {incr i} {
    set xi [expr {$xn0 + $i * $pu}]
    set fl [expr {$i >= 5}]
    place $c_nu $xi $yn $fl
    place $c_pu $xi $yp $fl
}
set xa1 [expr {$xn0 + $pu - 3.6}]
set xa8 [expr {$xn0 + 8 * $pu + 3.6}]
# mirror buses (m3): DA, SA, SB, OUT1
r m3 $xa1 [expr {$yn+4.2}] $xa8 [expr {$yn+7.0}]
r m3 [expr {[fx A 0]-0.9}] [expr {$yn+0.6}] $xa8 [expr {$yn+3.4}]
r m3 [expr {[fx B 0]-0.9}] [expr {$yn-3.4}] $xa8 [expr {$yn-0.6}]
r m3 $xa1 [expr {$yn-7.0}] $xa8 [expr {$yn-4.2}]
# pair buses (m3): DA, TAIL, OUT1
r m3 $xa1 [expr {$yp+3.0}] $xa8 [expr {$yp+6.6}]
r m3 $xa1 [expr {$yp-1.8}] $xa8 [expr {$yp+1.8}]
r m3 $xa1 [expr {$yp-6.6}] $xa8 [expr {$yp-3.0}]
for {set i 1} {$i < 9} {incr i} {
    set xi [expr {$xn0 + $i * $pu}]
    set fl [expr {$i >= 5}]
    if {[lindex $pat $i] eq "A"} {
        # MNA: drain DA, source SA; MPA: drain DA, gate INN (top)
        sdvia $xi 5 $fp $fl 0 [expr {$yn+4.4}] [expr {$yn+6.8}]
        sdvia $xi 5 $fp $fl 1 [expr {$yn+0.8}] [expr {$yn+3.2}]
        sdvia $xi 5 $fp $fl 0 [expr {$yp+3.2}] [expr {$yp+6.4}]
        r m1 [expr {$xi-3.45}] [expr {$yp+7.615}] [expr {$xi+3.45}] [expr {$yp+8.9}]
        via 1 [expr {$xi-3.2}] [expr {$yp+8.4}] [expr {$xi+3.2}] [expr {$yp+8.8}]
    } else {
        # MNB: drain OUT1, source SB; MPB: drain OUT1, gate INP (bottom)
        sdvia $xi 5 $fp $fl 0 [expr {$yn-6.8}] [expr {$yn-4.4}]
        sdvia $xi 5 $fp $fl 1 [expr {$yn-3.2}] [expr {$yn-0.8}]
        sdvia $xi 5 $fp $fl 0 [expr {$yp-6.4}] [expr {$yp-3.2}]
        r m1 [expr {$xi-3.45}] [expr {$yp-8.9}] [expr {$xi+3.45}] [expr {$yp-7.615}]
        via 1 [expr {$xi-3.2}] [expr {$yp-8.8}] [expr {$xi+3.2}] [expr {$yp-8.4}]
    }
    # pair sources on TAIL
    sdvia $xi 5 $fp $fl 1 [expr {$yp-1.6}] [expr {$yp+1.6}]
    # mirror gates (top) on DA
    r m1 [expr {$xi-3.45}] [expr {$yn+7.615}] [expr {$xi+3.45}] [expr {$yn+8.9}]
    via 1 [expr {$xi-3.2}] [expr {$yn+8.4}] [expr {$xi+3.2}] [expr {$yn+8.8}]
    # gate bus to the DA bus, in the gap right of the unit
    if {$i < 8} {
        set xg [expr {$xi + 4.5}]
        r m3 [expr {$xg-0.5}] [expr {$yn+6.0}] [expr {$xg+0.5}] [expr {$yn+9.3}]
        via 2 [expr {$xg-0.4}] [expr {$yn+8.4}] [expr {$xg+0.4}] [expr {$yn+9.2}]
    }
}
# gate buses (m2)
r m2 $xa1 [expr {$yn+8.3}] $xa8 [expr {$yn+9.3}]
r m2 $xa1 [expr {$yp+8.3}] $xa8 [expr {$yp+9.3}]
r m2 $xa1 [expr {$yp-9.3}] $xa8 [expr {$yp-8.3}]
# dummies: all terminals on the supply, metal1 over the whole unit
foreach i {0 9} dx {-1 1} {
    set xi [expr {$xn0 + $i * $pu}]
    r m1 [expr {$xi-3.6}] [expr {$yn-7.83}] [expr {$xi+3.6}] [expr {$yn+7.83}]
    r m1 [expr {$xi-3.6}] [expr {$yp-7.83}] [expr {$xi+3.6}] [expr {$yp+7.83}]
    r m1 $xi [expr {$yn-1.5}] [expr {$xi+$dx*6.2}] [expr {$yn+1.5}]
    r m1 $xi [expr {$yp-1.5}] [expr {$xi+$dx*6.2}] [expr {$yp+1.5}]
}
# tail MT: ten fingers of 5u; drain TAIL, source AVDD, gate PB (top)
place $c_mt $xc $yt
r m3 [expr {$xc-7.0}] [expr {$yt-2.3}] [expr {$xc+7.0}] [expr {$yt-0.3}]
set xnl [expr {$xn0 - 6.2}]
set xnr [expr {$xn0 + 9 * $pu + 6.2}]
r m3 [expr {$xnl}] [expr {$yt+0.3}] [expr {$xnr}] [expr {$yt+2.3}]
sdvia $xc 10 $fp 0 0 [expr {$yt-2.1}] [expr {$yt-0.5}]
sdvia $xc 10 $fp 0 1 [expr {$yt+0.5}] [expr {$yt+2.1}]
r m1 [expr {$xc-6.9}] [expr {$yt+2.615}] [expr {$xc+6.9}] [expr {$yt+3.7}]
via 1 [expr {$xc-1.0}] [expr {$yt+3.2}] [expr {$xc+1.0}] [expr {$yt+3.6}]
r m2 [expr {$xc-1.0}] [expr {$yt+3.14}] [expr {$xc+1.0}] [expr {$yt+7.2}]
pin PB m2 [expr {$xc-1.0}] [expr {$yt+5.8}] [expr {$xc+1.0}] [expr {$yt+7.2}]
# tail to pair sources; DA and OUT1 from pair to mirror (m4)
r m4 [expr {$xc-1.0}] [expr {$yp-1.6}] [expr {$xc+1.0}] [expr {$yt-0.5}]
via 3 [expr {$xc-0.9}] [expr {$yt-2.1}] [expr {$xc+0.9}] [expr {$yt-0.5}]
via 3 [expr {$xc-0.9}] [expr {$yp-1.6}] [expr {$xc+0.9}] [expr {$yp+1.6}]
r m4 [expr {$xc-5.0}] [expr {$yn+4.4}] [expr {$xc-3.0}] [expr {$yp+6.4}]
via 3 [expr {$xc-4.9}] [expr {$yn+4.4}] [expr {$xc-3.1}] [expr {$yn+6.8}]
via 3 [expr {$xc-4.9}] [expr {$yp+3.2}] [expr {$xc-3.1}] [expr {$yp+6.4}]
r m4 [expr {$xc+3.0}] [expr {$yn-6.8}] [expr {$xc+5.0}] [expr {$yp-3.2}]
via 3 [expr {$xc+3.1}] [expr {$yn-6.8}] [expr {$xc+4.9}] [expr {$yn-4.4}]
via 3 [expr {$xc+3.1}] [expr {$yp-6.4}] [expr {$xc+4.9}] [expr {$yp-3.2}]
# S to the fixed row exits (m4)
foreach side {A B} yb [list [expr {$yn+0.8}] [expr {$yn-3.2}]] {
    set xe $xs_exit($side)
    r m4 [expr {$xe-0.9}] $ye1 [expr {$xe+0.9}] [expr {$yb+2.4}]
    via 3 [expr {$xe-0.8}] $yb [expr {$xe+0.8}] [expr {$yb+2.4}]
}
# nwell with its tie ring (AVDD); mirror tie ring (VSS)
set ypb [expr {$yp - 10.8}]
set ypt [expr {$yt + 5.0}]
r nwell [expr {$xnl-0.7}] [expr {$ypb-0.7}] [expr {$xnr+0.7}] [expr {$ypt+0.7}]
tie n $xnl $ypb $xnr [expr {$ypb+1.0}]
tie n $xnl [expr {$ypt-1.0}] $xnr $ypt
tie n $xnl $ypb [expr {$xnl+1.0}] $ypt
tie n [expr {$xnr-1.0}] $ypb $xnr $ypt
foreach xe [list [expr {$xnl+0.5}] [expr {$xnr-0.5}]] {
    stack 1 2 [expr {$xe-0.35}] [expr {$yt+0.5}] [expr {$xe+0.35}] [expr {$yt+2.1}]
}
set ynb [expr {$yn - 10.5}]
set ynt [expr {$yn + 10.8}]
tie p $xnl $ynb $xnr [expr {$ynb+1.0}]
tie p $xnl [expr {$ynt-1.0}] $xnr $ynt
tie p $xnl $ynb [expr {$xnl+1.0}] $ynt
tie p [expr {$xnr-1.0}] $ynb $xnr $ynt
# fixed row bottom tie runs into the mirror ring
tie p $xfl $ynb $xnl [expr {$ynb+1.0}]

# ================= ties of the trim row, VSS joins =================
set xtl -3.5
set xtrr [expr {$xtr + 3.5}]
tie p $xtl 4.0 $xtrr 5.2
tie p $xtl 16.6 $xtrr 17.8
r m1 $xtl 4.0 [expr {$xtl+1.0}] 17.8
r m1 [expr {$xtrr-1.0}] 4.0 $xtrr 17.8
tie p [expr {$xfl-1.0}] 16.6 $xtl 17.8
r m1 [expr {$xfl-1.0}] 16.6 $xfl [expr {$yf+$hl+6.0}]

# AVDD to the gate of MDB: m3 along the bottom, m4 up the right side to the nwell ring
set xav [expr {$xtrr + 2.0}]
r m3 [expr {$xavdd-0.5}] 2.0 [expr {$xav+1.0}] 3.4
r m4 $xav 2.0 [expr {$xav+2.0}] [expr {$yp+1.0}]
via 3 [expr {$xav+0.1}] 2.1 [expr {$xav+1.9}] 3.3
r m4 [expr {$xnr-1.0}] [expr {$yp-1.0}] [expr {$xav+2.0}] [expr {$yp+1.0}]
stack 1 3 [expr {$xnr-0.85}] [expr {$yp-0.9}] [expr {$xnr-0.15}] [expr {$yp+0.9}]

# ================= ports and inner nets =================
pin INN m2 $xa1 [expr {$yp+8.3}] [expr {$xa1+4.0}] [expr {$yp+9.3}]
pin INP m2 $xa1 [expr {$yp-9.3}] [expr {$xa1+4.0}] [expr {$yp-8.3}]
pin OUT1 m3 [expr {$xc-8.0}] [expr {$yp-6.6}] [expr {$xc-6.0}] [expr {$yp-3.0}]
pin DA m3 [expr {$xc+6.0}] [expr {$yp+3.0}] [expr {$xc+8.0}] [expr {$yp+6.6}]
pin TAIL m3 [expr {$xc+6.0}] [expr {$yp-1.8}] [expr {$xc+8.0}] [expr {$yp+1.8}]
pin SA m3 [expr {$xa8-2.0}] [expr {$yn+0.6}] $xa8 [expr {$yn+3.4}]
pin SB m3 [expr {$xa8-2.0}] [expr {$yn-3.4}] $xa8 [expr {$yn-0.6}]
pin AVDD m1 $xnl [expr {$ypt-1.0}] [expr {$xnl+4.0}] $ypt
pin VSS m1 $xtl 4.0 [expr {$xtl+4.0}] 5.2

select top cell
set b [box values]
puts [format "csa_core: %.1f x %.1f um" [expr {[lindex $b 2]-[lindex $b 0]}] [expr {[lindex $b 3]-[lindex $b 1]}]]
gds write csa_core.gds
quit -noprompt
