# runtime.tcl: run-minutes of whole signoff runs, bench by bench, from the runs' own files
#   tclsh scripts/runtime.tcl RUN_FOLDER ...   (build/signoff/NAME after `make check`)
# a run's minutes: its folder's last write less the start of its command (*.cmd);
# the planted faults' reruns likewise; the checks' seconds (drc, lvs, faults, ...)
# from report.json

package require json

proc fail {msg} { puts stderr "runtime: $msg"; exit 1 }

# minutes of one run folder
proc run_minutes {dir} {
    set cmds [glob -nocomplain -directory $dir *.cmd]
    if {![llength $cmds]} { return {} }
    set t0 [tcl::mathfunc::min {*}[lmap f $cmds {file mtime $f}]]
    set t1 [tcl::mathfunc::max {*}[lmap f [glob -directory $dir *] {file mtime $f}]]
    expr {($t1 - $t0) / 60.0}
}

# bench -> {runs minutes longest} for every run folder under RUN/spec
proc benches {run} {
    set out [dict create]
    foreach b [lsort [glob -nocomplain -type d -directory [file join $run spec] *]] {
        set n 0; set sum 0.0; set top 0.0
        foreach d [glob -nocomplain -type d -directory $b *] {
            set m [run_minutes $d]
            if {$m eq ""} continue
            incr n; set sum [expr {$sum + $m}]; set top [expr {max($top, $m)}]
        }
        if {$n} { dict set out [file tail $b] [list $n $sum $top] }
    }
    return $out
}

proc checks {run} {
    set f [file join $run report.json]
    if {![file exists $f]} { fail "no $f" }
    set fh [open $f]; set r [::json::json2dict [read $fh]]; close $fh
    set out [dict create]
    dict for {name c} [dict get $r checks] {
        if {[dict exists $c seconds]} { dict set out $name [dict get $c seconds] }
    }
    list [dict get $r name] [dict get $r verdict] $out
}

if {![llength $argv]} { puts stderr "usage: tclsh scripts/runtime.tcl RUN_FOLDER ..."; exit 2 }
puts "| configuration | bench or check | runs | run-minutes | longest run (min) | wall (min) |"
puts "|---|---|---|---|---|---|"
set total 0.0
foreach run $argv {
    if {![file isdirectory [file join $run spec]] && ![file exists [file join $run report.json]]} {
        fail "$run is no signoff run folder"
    }
    lassign [checks $run] name verdict secs
    set sub 0.0
    dict for {b v} [benches $run] {
        lassign $v n sum top
        puts [format "| %s | bench %s | %d | %.1f | %.1f | |" $name $b $n $sum $top]
        set sub [expr {$sub + $sum}]
    }
    # each planted fault reruns its row's bench in RUN/faults/NAME/run
    foreach f [lsort [glob -nocomplain -type d -directory [file join $run faults] *]] {
        dict for {b v} [benches [file join $f run]] {
            lassign $v n sum top
            puts [format "| %s | fault %s: bench %s | %d | %.1f | %.1f | |" $name [file tail $f] $b $n $sum $top]
            set sub [expr {$sub + $sum}]
        }
    }
    # the checks' own times are wall times; spec holds the benches above
    dict for {c s} $secs {
        if {$s < 1} continue
        puts [format "| %s | check %s | | | | %.1f |" $name $c [expr {$s / 60.0}]]
    }
    puts [format "| %s | benches in all | | %.1f | | |" $name $sub]
    set total [expr {$total + $sub}]
}
puts [format "| all | benches in all | | %.1f | | |" $total]
