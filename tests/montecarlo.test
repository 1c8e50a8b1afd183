# tcltest: scripts/montecarlo.tcl, the mismatch record of the trim, on the run in tests/cases/montecarlo/run
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts montecarlo.tcl]
set case [file join $root tests cases montecarlo run]
set work [file join $root build tests montecarlo]
file delete -force $work
file mkdir $work

# a copy of the case: the script writes its counts into the run folder
proc copy {name} {
    global case work
    set d [file join $work $name]
    file delete -force $d
    file copy $case $d
    return $d
}

# the script as a command; OUT_PNG "-" draws no picture, so make check needs no
# gnuplot (the Makefile never passes "-"); returns {exit output md}
proc script {run} {
    global root work
    set md [file join $work [file tail $run].md]
    file delete $md
    set rc [catch {exec tclsh [file join $root scripts montecarlo.tcl] $run $md - 2>@1} out]
    set text ""
    if {[file exists $md]} { set fh [open $md]; set text [read $fh]; close $fh }
    return [list $rc $out $text]
}

proc write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
}

proc near {a b {tol 1e-4}} { expr {abs($a - $b) <= $tol} }

# samples
test montecarlo-1.0 {a whole log: every figure read, an offset} -body {
    set s [mc::sample [file join $case tt spec trim tt_sample_10001]]
    list [dict get $s why] [dict get $s k] [dict get $s values offset_27_signed_mv] [dict get $s values offset_hot_signed_mv]
} -result {{} 10001 -0.3000 -1.6000}

test montecarlo-1.1 {no trimmed offset printed: no offset, the untrimmed one still read} -body {
    set s [mc::sample [file join $case tt spec trim tt_sample_10003]]
    list [dict get $s why] [dict get $s values offset_untrimmed_mv] [dict exists $s values offset_27_signed_mv]
} -result {{the bench printed no trimmed offset} 12.9000 0}

test montecarlo-1.2 {a cut log: no offset, and its cut last line is not read} -body {
    set s [mc::sample [file join $case mc_ss spec trim mc_ss_sample_20002]]
    list [dict get $s why] [dict exists $s values offset_hot_signed_mv] [dict get $s values offset_cold_signed_mv]
} -result {{command.log is cut, no final newline} 0 -0.4000}

test montecarlo-1.3 {a missing log: no offset} -body {
    set d [file join $work nolog mc_ff_sample_30009]
    file mkdir $d
    dict get [mc::sample $d] why
} -result {no command.log}

test montecarlo-1.4 {a line that is not 'name = number' voids the offset} -body {
    set d [file join $work failed tt_sample_10009]
    set fh [open [file join $case tt spec trim tt_sample_10001 command.log]]; set t [read $fh]; close $fh
    write [file join $d command.log] "$t\ntrim.tcl: ngspice failed on trim_points_125.sp\n"
    dict get [mc::sample $d] why
} -result {unparsed line: trim.tcl: ngspice failed on trim_points_125.sp}

test montecarlo-1.5 {a signed figure that disagrees with its absolute one voids the offset} -body {
    set d [file join $work disagree tt_sample_10009]
    set fh [open [file join $case tt spec trim tt_sample_10001 command.log]]; set t [read $fh]; close $fh
    write [file join $d command.log] [string map {"offset_cold_signed_mv = 1.2000" "offset_cold_signed_mv = 1.3000"} $t]
    dict get [mc::sample $d] why
} -result {offset_cold_signed_mv and offset_cold_mv differ in magnitude}

# counts
test montecarlo-2.0 {counts: samples run, and offsets where the sample has one} -body {
    set ss [mc::samples $case tt]
    list [llength $ss] [llength [mc::values $ss offset_27_signed_mv]] [llength [mc::values $ss offset_untrimmed_mv 0]]
} -result {4 3 4}

test montecarlo-2.1 {beyond a limit: those beyond it and the sample with no offset} -body {
    mc::beyond [mc::samples $case tt] offset_27_signed_mv 1.0
} -result {2 tt_sample_10003 {{tt_sample_10004 1.1000}}}

test montecarlo-2.2 {a sample with no offset counts beyond every limit, even where every offset is within} -body {
    set ss [mc::samples $case tt]
    list [mc::beyond $ss offset_cold_signed_mv 1.5] [lindex [mc::beyond [mc::samples $case mc_ss] offset_27_signed_mv 1.0] 0]
} -result {{1 tt_sample_10003 {}} 1}

test montecarlo-2.3 {mean, sigma (n - 1) and the signed worst} -body {
    lassign [mc::stats {-0.3 0.45 1.1 }] n m s w
    list $n [format %.4f $m] [format %.4f $s] $w [mc::stats {}]
} -result {3 0.4167 0.7006 1.1 {0 {} {} {}}}

# bounds and fits
test montecarlo-3.0 {Clopper-Pearson, 0 of n: 1 - 0.05^(1/n)} -body {
    lmap n {3 10 30 100} { near [mc::cp_upper 0 $n] [expr {1 - 0.05 ** (1.0 / $n)}] 1e-9 }
} -result {1 1 1 1}

test montecarlo-3.1 {Clopper-Pearson, 0 of 30 and of 100: 0.0950 and 0.0295} -body {
    list [format %.4f [mc::cp_upper 0 30]] [format %.4f [mc::cp_upper 0 100]]
} -result {0.0950 0.0295}

test montecarlo-3.2 {Clopper-Pearson, 1 of n: 0.3942 for 10 (published tables), 0.1486 for 30, 0.0466 for 100, 0.7514 for 4} -body {
    lmap n {10 30 100 4} { format %.4f [mc::cp_upper 1 $n] }
} -result {0.3942 0.1486 0.0466 0.7514}

test montecarlo-3.3 {Clopper-Pearson, n of n: 1} -body {
    mc::cp_upper 3 3
} -result 1.0

test montecarlo-4.0 {two-sided normal fraction: 1.96 sigma, a shifted mean, 5 sigma} -body {
    list [format %.5f [mc::beyond_normal 0 1 1.96]] [format %.5f [mc::beyond_normal 0.5 0.5 1.5]] \
        [format %.3e [mc::beyond_normal 0 0.3 1.5]]
} -result {0.05000 0.02278 5.733e-07}

test montecarlo-4.1 {fractions: two significant digits, ppm under 1%} -body {
    list [mc::fraction 0.1566] [mc::fraction 0.0024405] [mc::fraction 5.733e-7] [mc::fraction 1e-10] [mc::fraction 0.99996]
} -result {0.16 {2400 ppm} {0.57 ppm} {< 0.01 ppm} 1.0}

# the whole record
test montecarlo-5.0 {the record: generated, its run folder and wall time first} -body {
    lassign [script [copy whole]] rc out md
    set head [lrange [split $md \n] 0 3]
    list $rc [string match "*(generated)*" [lindex $head 0]] [string match "*scripts/montecarlo.tcl*whole*" [lindex $head 2]] \
        [string match "*wall time 100.0 min*" [lindex $head 3]]
} -result {0 1 1 1}

test montecarlo-5.1 {the record: offsets by set, n run and n with an offset} -body {
    lassign [script [copy whole]] rc out md
    list [string match "*| tt | trimmed, 27 C | 4 | 3 | +0.417 | 0.701 | +1.100 |*" $md] \
        [string match "*| tt | before trim, code 16, 27 C | 4 | 4 | +3.025 | 6.977 | +12.900 |*" $md] \
        [string match "*| mc_ss | trimmed, 125 C | 3 | 2 | -0.150 | 0.778 | -0.700 |*" $md]
} -result {1 1 1}

test montecarlo-5.2 {the record: counts beyond, bounds, no fit at 27 C, the fit at -40 C} -body {
    lassign [script [copy whole]] rc out md
    list [string match "*| tt | trimmed, 27 C | 1.0 | 4 | 2 of 4 | 90.24% | not fitted*" $md] \
        [string match "*| mc_ss | trimmed, -40 C | 1.5 | 3 | 1 of 3 | 86.46% |*" $md] \
        [string match "*| mc_ff | trimmed, 27 C | 1.0 | 3 | 0 of 3 | 63.16% (1 - 0.05^(1/3)) |*" $md] \
        [string match "*| mc_ff | trimmed, -40 C | 1.5 | 3 | 0 of 3 | * | +0.050, 0.492 | 2400 ppm (fit) |*" $md] \
        [string match "*| tt | trimmed, -40 C | 1.5 | 4 | 1 of 4 | 75.14% | +0.300, 1.015 | 0.16 (fit) |*" $md]
} -result {1 1 1 1 1}

test montecarlo-5.3 {the record: the samples with no offset named, the codes counted} -body {
    lassign [script [copy whole]] rc out md
    list [string match "*no trimmed offset, counted beyond every limit: tt_sample_10003 (*); mc_ss_sample_20002 (*).*" $md] \
        [string match "*| 16 | 1 | 1 | 1 |*" $md] [string match "*| 0 | 1 | 0 | 0 |*" $md] \
        [string match "*tt 0.110 mV (4 samples)*" $md]
} -result {1 1 1 1}

test montecarlo-5.4 {the histogram's counts: every offset in one bin of 0.1 mV} -body {
    set run [copy whole]
    script $run
    set fh [open [file join $run hist offset_27.dat]]; set lines [split [string trim [read $fh]] \n]; close $fh
    set sums {0 0 0}
    set at {}
    foreach l [lrange $lines 1 end] {
        lassign $l x a b c
        set sums [list [expr {[lindex $sums 0] + $a}] [expr {[lindex $sums 1] + $b}] [expr {[lindex $sums 2] + $c}]]
        if {$a} { lappend at $x }
    }
    list $sums $at
} -result {{3 2 3} {-0.250 0.450 1.150}}

# failures
test montecarlo-6.0 {a missing set fails} -body {
    set run [copy noset]
    file delete -force [file join $run mc_ff]
    lrange [script $run] 0 1
} -result {1 {montecarlo: no folder */mc_ff/spec/trim: the set mc_ff is missing*}} -match glob

test montecarlo-6.1 {a set with no sample fails} -body {
    set run [copy nosample]
    foreach d [glob [file join $run mc_ss spec trim *]] { file delete -force $d }
    lrange [script $run] 0 1
} -result {1 {montecarlo: no sample in */mc_ss/spec/trim*}} -match glob

test montecarlo-6.2 {a missing start or end fails} -body {
    set a [copy nostart]; file delete [file join $a start]
    set b [copy noend]; file delete [file join $b end]
    list [lrange [script $a] 0 1] [lrange [script $b] 0 1]
} -result {{1 {montecarlo: no */nostart/start *}} {1 {montecarlo: no */noend/end *}}} -match glob

test montecarlo-6.3 {a gap in the sample numbers fails} -body {
    set run [copy gap]
    file delete -force [file join $run tt spec trim tt_sample_10002]
    lrange [script $run] 0 1
} -result {1 {montecarlo: the samples of tt skip from 10001 to 10003*}} -match glob

test montecarlo-6.4 {a failed run writes no record} -body {
    set run [copy nomd]
    file delete -force [file join $run mc_ff]
    lindex [script $run] 2
} -result {}

cleanupTests
