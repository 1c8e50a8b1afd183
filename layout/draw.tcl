# draw.tcl: the drawing steps every layout script shares (units um, y up), with the
# kit's device generators; sourced by layout/NAME.tcl

proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc bx {x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
}
proc r {layer x1 y1 x2 y2} {bx $x1 $y1 $x2 $y2; paint $layer}
# via level n (1: m1-m2 .. 4: m4-m5) with 0.06 metal overlap
proc via {n x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    paint via$n
    bx [expr {$x1-0.06}] [expr {$y1-0.06}] [expr {$x2+0.06}] [expr {$y2+0.06}]
    paint m$n
    paint m[expr {$n+1}]
}
proc stack {n1 n2 x1 y1 x2 y2} {for {set n $n1} {$n <= $n2} {incr n} {via $n $x1 $y1 $x2 $y2}}
# substrate and well ties (thick-oxide diffusion, contacts, metal1)
proc tie {kind x1 y1 x2 y2} {
    r hv${kind}sc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
    r hv${kind}sd $x1 $y1 $x2 $y2
    r m1 $x1 $y1 $x2 $y2
}
# a ring of ties around x1 y1 x2 y2, 1 um wide
proc ring {kind x1 y1 x2 y2} {
    tie $kind $x1 $y1 $x2 [expr {$y1+1.0}]
    tie $kind $x1 [expr {$y2-1.0}] $x2 $y2
    tie $kind $x1 $y1 [expr {$x1+1.0}] $y2
    tie $kind [expr {$x2-1.0}] $y1 $x2 $y2
}
proc pin {name layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
# place a generated cell with its centre at x y (flip: mirror left-right)
proc place {cell x y {flip 0}} {
    global bb
    lassign $bb($cell) lx ly ux uy
    bx [expr {$x+$lx}] [expr {$y+$ly}] [expr {$x+$ux}] [expr {$y+$uy}]
    getcell $cell
    if {$flip} {sideways}
    select clear
}
# a kit device cell, its bounding box kept in bb
proc gen {dev args} {
    global bb
    set c [magic::gencell_makecell sg13g2::$dev {*}$args]
    load $c
    select top cell
    set bb($c) [box values]
    return $c
}
