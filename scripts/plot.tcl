# plot.tcl: line and bar charts as SVG, for the datasheet's curves (scripts/curves.tcl)

namespace eval plot {
    variable colours {#1f4e9c #c0392b #2e8b57 #d68910 #7d3c98 #17202a}
}

# a round step for an axis spanning lo..hi
proc plot::step {lo hi} {
    set span [expr {$hi - $lo}]
    if {$span <= 0} { set span [expr {abs($hi) > 0 ? abs($hi) : 1.0}] }
    set raw [expr {$span / 6.0}]
    set mag [expr {pow(10, floor(log10($raw)))}]
    foreach m {1 2 5 10} {
        if {$m * $mag >= $raw} { return [expr {$m * $mag}] }
    }
}

# series: list of {label xs ys}; options -title -xlabel -ylabel -logx (0/1)
# -xlim {lo hi} -ylim {lo hi} -legend (right, left, low)
proc plot::lines {file series args} {
    variable colours
    array set o {title "" xlabel "" ylabel "" logx 0 ylim {} xlim {} legend right}
    foreach {k v} $args { set o([string trimleft $k -]) $v }
    set W 640; set H 400; set L 70; set R 20; set T 36; set B 50
    set xs {}; set ys {}
    foreach s $series {
        foreach x [lindex $s 1] { lappend xs [expr {$o(logx) ? log10($x) : $x}] }
        lappend ys {*}[lindex $s 2]
    }
    lassign [expr {[llength $o(xlim)] ? $o(xlim) : [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]}] x0 x1
    if {$o(logx) && [llength $o(xlim)]} { set x0 [expr {log10($x0)}]; set x1 [expr {log10($x1)}] }
    lassign [expr {[llength $o(ylim)] ? $o(ylim) : [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]}] y0 y1
    set ys_ [step $y0 $y1]
    set y0 [expr {floor($y0 / $ys_) * $ys_}]; set y1 [expr {ceil($y1 / $ys_) * $ys_}]
    if {$y1 == $y0} { set y1 [expr {$y0 + $ys_}] }
    set px [list apply {{x0 x1 L W R x} {expr {$L + double($x - $x0) / ($x1 - $x0) * ($W - $L - $R)}}} $x0 $x1 $L $W $R]
    set py [list apply {{y0 y1 T H B y} {expr {$H - $B - double($y - $y0) / ($y1 - $y0) * ($H - $T - $B)}}} $y0 $y1 $T $H $B]
    set out {}
    lappend out "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='sans-serif' font-size='12'>"
    lappend out "<rect width='$W' height='$H' fill='white'/>"
    # grid and ticks
    for {set y $y0} {$y <= $y1 + $ys_ / 2} {set y [expr {$y + $ys_}]} {
        set v [{*}$py $y]
        lappend out "<line x1='$L' y1='$v' x2='[expr {$W - $R}]' y2='$v' stroke='#ddd'/>"
        lappend out "<text x='[expr {$L - 6}]' y='[expr {$v + 4}]' text-anchor='end'>[format %g [expr {round($y / $ys_) * $ys_}]]</text>"
    }
    if {$o(logx)} {
        for {set d [expr {int(floor($x0))}]} {$d <= ceil($x1)} {incr d} {
            if {$d < $x0 - 1e-9 || $d > $x1 + 1e-9} continue
            set v [{*}$px $d]
            lappend out "<line x1='$v' y1='$T' x2='$v' y2='[expr {$H - $B}]' stroke='#ddd'/>"
            lappend out "<text x='$v' y='[expr {$H - $B + 16}]' text-anchor='middle'>[format %g [expr {pow(10, $d)}]]</text>"
        }
    } else {
        set xs_ [step $x0 $x1]
        for {set x [expr {ceil($x0 / $xs_) * $xs_}]} {$x <= $x1 + $xs_ / 1e6} {set x [expr {$x + $xs_}]} {
            set v [{*}$px $x]
            lappend out "<line x1='$v' y1='$T' x2='$v' y2='[expr {$H - $B}]' stroke='#ddd'/>"
            lappend out "<text x='$v' y='[expr {$H - $B + 16}]' text-anchor='middle'>[format %g [expr {round($x / $xs_) * $xs_}]]</text>"
        }
    }
    lappend out "<rect x='$L' y='$T' width='[expr {$W - $L - $R}]' height='[expr {$H - $T - $B}]' fill='none' stroke='black'/>"
    # series
    set i 0
    foreach s $series {
        lassign $s label sx sy
        set c [lindex $colours [expr {$i % [llength $colours]}]]
        set pts {}
        foreach x $sx y $sy {
            if {$o(logx)} { set x [expr {log10($x)}] }
            if {$x < $x0 || $x > $x1} continue
            lappend pts [format "%.1f,%.1f" [{*}$px $x] [{*}$py $y]]
        }
        lappend out "<polyline fill='none' stroke='$c' stroke-width='1.6' points='[join $pts { }]'/>"
        set ly [expr {($o(legend) eq "low" ? $H - $B - 10 - 16 * ([llength $series] - 1) : $T + 16) + 16 * $i}]
        set lx [expr {$o(legend) eq "left" ? $L + 10 : $W - $R - 210}]
        lappend out "<line x1='$lx' y1='[expr {$ly - 4}]' x2='[expr {$lx + 22}]' y2='[expr {$ly - 4}]' stroke='$c' stroke-width='2'/>"
        lappend out "<text x='[expr {$lx + 28}]' y='$ly'>$label</text>"
        incr i
    }
    lappend out "<text x='[expr {$W / 2}]' y='20' text-anchor='middle' font-size='14'>$o(title)</text>"
    lappend out "<text x='[expr {($W + $L - $R) / 2}]' y='[expr {$H - 12}]' text-anchor='middle'>$o(xlabel)</text>"
    lappend out "<text x='16' y='[expr {($H - $B + $T) / 2}]' text-anchor='middle' transform='rotate(-90 16 [expr {($H - $B + $T) / 2}])'>$o(ylabel)</text>"
    lappend out "</svg>"
    set fh [open $file w]; puts $fh [join $out \n]; close $fh
}

# histogram of groups {label values} over bins of width w
proc plot::hist {file groups w args} {
    set series {}
    foreach g $groups {
        lassign $g label vals
        set n [dict create]
        foreach v $vals { dict incr n [expr {int(floor($v / $w))}] }
        set xs {}; set ys {}
        set ks [lsort -integer [dict keys $n]]
        for {set k [expr {[lindex $ks 0] - 1}]} {$k <= [lindex $ks end] + 1} {incr k} {
            set c [expr {[dict exists $n $k] ? [dict get $n $k] : 0}]
            lappend xs [expr {$k * $w}] [expr {($k + 1) * $w}]
            lappend ys $c $c
        }
        lappend series [list $label $xs $ys]
    }
    lines $file $series {*}$args
}
