# tcltest: scripts/runtime.tcl, run-minutes from a run folder's own files
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts runtime.tcl]
set work [file join $root build tests runtime]
file delete -force $work

# a run folder: bench b1 with two runs (2 and 4 min), bench b2 with one (0.5 min)
proc mkrun {dir} {
    set t 1700000000
    foreach {bench run start len} {b1 tt 0 120 b1 ss_hot 60 240 b2 tt 0 30} {
        set d [file join $dir spec $bench $run]
        file mkdir $d
        foreach {f at} [list run.log.cmd [expr {$t + $start}] run.log [expr {$t + $start + $len}]] {
            set fh [open [file join $d $f] w]; close $fh
            file mtime [file join $d $f] $at
        }
    }
    # a planted fault's rerun of b2, 1 min
    set d [file join $dir faults f1 run spec b2 tt]
    file mkdir $d
    foreach {f at} [list run.log.cmd $t run.log [expr {$t + 60}]] {
        set fh [open [file join $d $f] w]; close $fh
        file mtime [file join $d $f] $at
    }
    set fh [open [file join $dir report.json] w]
    puts $fh {{"name": "demo", "verdict": "PASS", "checks": {"spec": {"seconds": 300.0}, "drc": {"seconds": 90.0}, "lock": {"seconds": 0.0}}}}
    close $fh
}
mkrun [file join $work run]

test runtime-1.0 {sums each bench's runs, the faults' reruns too, and names the longest} -body {
    set out [exec tclsh $script [file join $work run]]
    list [regexp {\| demo \| bench b1 \| 2 \| 6\.0 \| 4\.0 \| \|} $out] \
         [regexp {\| demo \| bench b2 \| 1 \| 0\.5 \| 0\.5 \| \|} $out] \
         [regexp {\| demo \| fault f1: bench b2 \| 1 \| 1\.0 \| 1\.0 \| \|} $out] \
         [regexp {\| demo \| benches in all \| \| 7\.5 \|} $out]
} -result {1 1 1 1}

test runtime-1.1 {checks give their wall time; a check under a second is left out} -body {
    set out [exec tclsh $script [file join $work run]]
    list [regexp {\| demo \| check drc \| \| \| \| 1\.5 \|} $out] [regexp {check lock} $out]
} -result {1 0}

test runtime-2.0 {a folder with no report fails} -body {
    file mkdir [file join $work empty spec]
    catch {exec tclsh $script [file join $work empty]} msg
    string match "*no *report.json*" $msg
} -result 1

cleanupTests
