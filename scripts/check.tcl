# check.tcl: the project's test command (make check).
# Runs every tests/*.test (tcltest), then `signoff run` whole on every
# configuration in signoff/, prints signoff/pending, and ends with the line
# "N passed, N failed". A tcltest case counts once; a configuration counts as
# passed when signoff's verdict is SIGNOFF PASS or SIGNOFF OPEN (everything that
# failed is on the pending list), and as failed on any other verdict or exit.
# Exits non-zero when anything failed.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set passed 0
set failed 0

foreach t [lsort [glob -nocomplain tests/*.test]] {
    set rc [catch {exec tclsh $t 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out - n p s f]} {
        incr passed $p
        incr failed $f
        # a skipped case is not a pass
        incr failed $s
    } else {
        puts "check: $t printed no tcltest totals"
        incr failed
    }
}

set configs {}
foreach c [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $c]} continue
    lappend configs $c
}
if {![llength $configs]} { puts "check: no configuration in signoff/"; incr failed }
set t_all [clock seconds]
foreach c $configs {
    puts "== signoff run $c"
    file mkdir build
    set log [file join build check_[file rootname [file tail $c]].log]
    set t0 [clock seconds]
    set rc [catch {exec signoff run $c |& tee $log >@stdout} msg]
    puts [format "check: %s: wall time %.1f min" $c [expr {([clock seconds] - $t0) / 60.0}]]
    set verdict ""
    if {[file exists $log]} {
        set fh [open $log]; set txt [read $fh]; close $fh
        foreach line [split $txt \n] {
            if {[regexp {^SIGNOFF ([A-Z]+)} $line - v]} { set verdict $v }
        }
    }
    puts "check: $c: exit [expr {$rc ? "non-zero" : 0}], verdict '$verdict'"
    if {!$rc && ($verdict eq "PASS" || $verdict eq "OPEN")} {
        incr passed
    } else {
        incr failed
    }
}

puts [format "check: signoff runs, wall time %.1f min in all" [expr {([clock seconds] - $t_all) / 60.0}]]
puts "== signoff/pending (not yet met or not yet built)"
if {[file exists signoff/pending]} {
    set fh [open signoff/pending]; puts [read $fh]; close $fh
} else {
    puts "check: signoff/pending is missing"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
