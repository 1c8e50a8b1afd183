# rampfit.tcl: error of the reproduced 1 MHz sense ramp (top bench, row ramp_error).
#
# Reads an ngspice wrdata file written with wr_singlescale, columns
#     time  v(out)  v(gen) - v(cm)
# where gen is the stimulus source's own node (before its 50 Ohm) and cm the sense
# inputs' common mode.  For each delay d in [0, dmax] (step dstep) it forms
#     e(t) = OUT(t) - (VREF + 5 gen(t - d))
# over every window [t_edge + 120 ns, t_edge + 400 ns] and keeps the d with the
# smallest peak |e|.  Prints, as the bench's figures,
#     ramp_err_pct = peak / 0.4 V x 100      (0.4 V is the 20 -> 80 mV swing at OUT)
#     fit_delay_ns = d
#
# Usage: tclsh scripts/rampfit.tcl FILE EDGES_NS ?VREF? ?DMAX_NS?
#   EDGES_NS: the times of the 0 -> 20 mV steps, in ns, comma separated.

namespace eval rampfit {
    variable gain 5.0
    variable swing 0.4
    variable win_from 120e-9
    variable win_to 400e-9
    variable dstep 0.1e-9
    variable grid 0.5e-9
}

# Read the three columns; any line that is not three numbers is an error.
proc rampfit::read_data {file} {
    set fh [open $file r]
    set t {}; set out {}; set gen {}
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 3} {
            close $fh
            error "rampfit: line $n of $file has [llength $f] fields, not 3"
        }
        foreach x $f {
            if {![string is double -strict $x]} {
                close $fh
                error "rampfit: line $n of $file: '$x' is not a number"
            }
        }
        lassign $f a b c
        if {[llength $t] && $a <= [lindex $t end]} {
            # ngspice may repeat a time point at a breakpoint: keep the last value
            if {$a == [lindex $t end]} {
                set out [lreplace $out end end $b]
                set gen [lreplace $gen end end $c]
                continue
            }
            close $fh
            error "rampfit: line $n of $file: time goes backwards"
        }
        lappend t $a; lappend out $b; lappend gen $c
    }
    close $fh
    if {[llength $t] < 10} { error "rampfit: $file holds [llength $t] points, too few" }
    return [list $t $out $gen]
}

# Linear interpolation of ys over ts at time x (ts ascending); x outside is an error.
proc rampfit::interp {ts ys x hintVar} {
    upvar $hintVar i
    set n [llength $ts]
    if {$x < [lindex $ts 0] || $x > [lindex $ts end]} {
        error "rampfit: time $x outside the data"
    }
    if {$i < 0} { set i 0 }
    while {$i > 0 && [lindex $ts $i] > $x} { incr i -1 }
    while {$i < $n - 2 && [lindex $ts [expr {$i + 1}]] < $x} { incr i }
    set t0 [lindex $ts $i]; set t1 [lindex $ts [expr {$i + 1}]]
    set y0 [lindex $ys $i]; set y1 [lindex $ys [expr {$i + 1}]]
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}

# Returns {err_pct delay_ns}.
proc rampfit::fit {data edges_ns vref dmax_ns} {
    variable gain; variable swing; variable win_from; variable win_to
    variable dstep; variable grid
    lassign $data ts outs gens
    if {[llength $edges_ns] == 0} { error "rampfit: no edges given" }
    # sample OUT once on a uniform grid in every window
    set samples {}
    set h 0
    foreach e $edges_ns {
        set te [expr {$e * 1e-9}]
        set a [expr {$te + $win_from}]
        set b [expr {$te + $win_to}]
        if {$a - $dmax_ns * 1e-9 < [lindex $ts 0] || $b > [lindex $ts end]} {
            error "rampfit: window of the edge at $e ns lies outside the data"
        }
        for {set x $a} {$x <= $b + 1e-15} {set x [expr {$x + $grid}]} {
            lappend samples $x [interp $ts $outs $x h]
        }
    }
    set best_peak Inf; set best_d 0.0
    set nd [expr {int(round($dmax_ns * 1e-9 / $dstep))}]
    for {set k 0} {$k <= $nd} {incr k} {
        set d [expr {$k * $dstep}]
        set peak 0.0
        set h 0
        foreach {x o} $samples {
            set g [interp $ts $gens [expr {$x - $d}] h]
            set err [expr {abs($o - ($vref + $gain * $g))}]
            if {$err > $peak} { set peak $err }
        }
        if {$peak < $best_peak} { set best_peak $peak; set best_d $d }
    }
    return [list [expr {$best_peak / $swing * 100.0}] [expr {$best_d * 1e9}]]
}

proc rampfit::main {argv} {
    if {[llength $argv] < 2 || [llength $argv] > 4} {
        error "usage: tclsh rampfit.tcl FILE EDGES_NS ?VREF? ?DMAX_NS?"
    }
    lassign $argv file edges vref dmax
    if {$vref eq ""} { set vref 0.4 }
    if {$dmax eq ""} { set dmax 30 }
    set edges [split $edges ,]
    lassign [fit [read_data $file] $edges $vref $dmax] pct d
    puts [format "ramp_err_pct = %.4f" $pct]
    puts [format "fit_delay_ns = %.2f" $d]
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    if {[catch {rampfit::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
