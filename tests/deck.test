# tcltest: scripts/deck.tcl, the decks of the command benches (trim, model, pwrup)
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests deck]
file delete -force $work
file mkdir $work

# runs a short script with deck.tcl sourced, in a child tclsh; returns {exit stdout+stderr}
proc child {body {header deck_header.spice}} {
    global root work
    set f [file join $work child.tcl]
    set fh [open $f w]
    puts $fh "set root [list $root]; set tool decktest"
    puts $fh "set ::env(SIGNOFF_HEADER) [list [file join $root tests cases $header]]"
    puts $fh "set ::env(SIGNOFF_NETLIST) [list [file join $work cells.spice]]"
    puts $fh "set ::env(SIGNOFF_DIR) [list $work]"
    puts $fh "source [list [file join $root scripts deck.tcl]]"
    puts $fh $body
    close $fh
    set rc [catch {exec tclsh $f 2>@1} out]
    return [list $rc $out]
}
set fh [open [file join $work cells.spice] w]; puts $fh "* no cells"; close $fh

test deck-1.0 {make_deck: title first, then the header, the cells and the body with placeholders set} -body {
    lassign [child {puts [make_deck tests/cases/deck_divider.sp "" {{$VIN} 2}]}] rc out
    set fh [open [lindex [split [string trim $out] \n] end]]; set lines [split [read $fh] \n]; close $fh
    list $rc [lindex $lines 0] [lindex $lines 1] [expr {[lsearch -glob $lines ".include *cells.spice"] > 0}] \
        [expr {[lsearch $lines "V1 in 0 2"] > 0}]
} -result {0 {deck test: a divider with one measure that finds nothing} {* test header} 1 1}

test deck-1.1 {make_deck: a temperature replaces the header's .temp and names the deck} -body {
    lassign [child {puts [make_deck tests/cases/deck_divider.sp 125 {{$VIN} 2}]}] rc out
    set f [lindex [split [string trim $out] \n] end]
    set fh [open $f]; set txt [read $fh]; close $fh
    list $rc [file tail $f] [regexp -line {^\.temp 125$} $txt]
} -result {0 deck_divider_125.sp 1}

test deck-1.2 {make_deck: a header with no .temp line cannot take a temperature} -body {
    set fh [open [file join $work notemp.spice] w]; puts $fh "* no temp"; close $fh
    set body "set ::env(SIGNOFF_HEADER) [list [file join $work notemp.spice]]\n"
    append body {catch {make_deck tests/cases/deck_divider.sp 125} m; puts $m}
    lassign [child $body] rc out
    string match "*no .temp line*" $out
} -result 1

test deck-2.0 {run_deck: a measure that fails voids the run} -body {
    lassign [child {run_deck [make_deck tests/cases/deck_divider.sp "" {{$VIN} 2}]; puts reached}] rc out
    list $rc [string match "*never*" $out] [string match "*reached*" $out]
} -result {1 1 0}

test deck-2.1 {run_deck: a measure listed in may_fail does not, and the figures are read} -body {
    lassign [child {set d [run_deck [make_deck tests/cases/deck_divider.sp "" {{$VIN} 2}] {never}]; puts "got [need $d half_v x]"}] rc out
    list $rc [regexp {got 1(\.0+)?\M} $out]
} -result {0 1}

test deck-2.2 {need: a figure the deck did not print stops the bench} -body {
    lassign [child {set d [run_deck [make_deck tests/cases/deck_divider.sp "" {{$VIN} 2}] {never}]; need $d missing_v deck; puts reached}] rc out
    list $rc [string match "*printed no missing_v*" $out] [string match "*reached*" $out]
} -result {1 1 0}

test deck-2.3 {run_deck: an extra pattern voids the run} -body {
    lassign [child {run_deck [make_deck tests/cases/deck_divider.sp "" {{$VIN} 2}] {never} {half_v}; puts reached}] rc out
    list $rc [string match "*reached*" $out]
} -result {1 0}

cleanupTests
