# tcltest: scripts/plot.tcl, the SVG charts of the datasheet's curves
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts plot.tcl]
set work [file join $root build tests plot]
file mkdir $work

proc points {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    regexp {points='([^']*)'} $t - p
    return [split $p " "]
}

test plot-1.0 {integer data spans the plot area from left to right} -body {
    plot::lines $work/int.svg [list [list a {0 1 2 3} {0 1 2 3}]]
    set xs {}
    foreach p [points $work/int.svg] { lappend xs [lindex [split $p ,] 0] }
    set xs
} -result {70.0 253.3 436.7 620.0}

test plot-1.1 {a larger value is drawn higher} -body {
    plot::lines $work/y.svg [list [list a {0 1} {1 5}]]
    lassign [points $work/y.svg] p0 p1
    expr {[lindex [split $p1 ,] 1] < [lindex [split $p0 ,] 1]}
} -result 1

test plot-1.2 {log x: decades land evenly} -body {
    plot::lines $work/log.svg [list [list a {1e4 1e5 1e6} {0 1 2}]] -logx 1
    set xs {}
    foreach p [points $work/log.svg] { lappend xs [lindex [split $p ,] 0] }
    expr {abs(([lindex $xs 1] - [lindex $xs 0]) - ([lindex $xs 2] - [lindex $xs 1])) < 0.2}
} -result 1

test plot-2.0 {axis steps are 1, 2 or 5 times a power of ten} -body {
    list [plot::step 0 31] [plot::step -12.4 13.7] [plot::step 0 0.9]
} -result {10.0 5.0 0.2}

test plot-2.1 {histogram: counts per bin} -body {
    plot::hist $work/h.svg [list [list a {0.1 0.2 0.6}]] 0.5
    set ys {}
    foreach p [points $work/h.svg] { lappend ys [lindex [split $p ,] 1] }
    llength [lsort -unique $ys]
} -result 3

cleanupTests
