# tcltest: the two kit rules measured on the drawn core (build/layout/csa_core.gds,
# made by `make`) by layout/rules.tcl, held to the limits of signoff/csa_core.toml's
# own rows. It stands in while signoff cannot judge that command bench (signoff/pending).
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set gds [file join $root build layout csa_core.gds]

set figs {}
test rules_core-1.0 {layout/rules.tcl reads the built core and prints every figure} -body {
    set out [exec tclsh [file join $root layout rules.tcl] $gds csa_core]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { dict set figs $k $v }
    llength [dict keys $figs]
} -result 12

# the limits as signoff/csa_core.toml's rows hold them (figure rules.NAME)
set fh [open [file join $root signoff csa_core.toml]]; set toml [read $fh]; close $fh
set rows {}
foreach blk [lrange [regexp -all -inline -indices {\[\[spec\]\]} $toml] 0 end] {
    set rest [string range $toml [lindex $blk 1] end]
    if {[regexp {^\]?\s*\n(?:[^\[]*?)figure = "rules\.(\w+)"\s*\n(min|max) = ([0-9.]+)} $rest - fig bound limit]} {
        lappend rows $fig [expr {$bound eq "max" ? "<=" : ">="}] $limit
    }
}
test rules_core-2.0 {signoff/csa_core.toml holds six rule rows} -body {
    expr {[llength $rows] / 3}
} -result 6

foreach {fig op limit} $rows {
    test rules_core-$fig "$fig $op $limit" -body {
        set v [dict get $figs $fig]
        puts "  $fig = $v"
        expr "$v $op $limit"
    } -result 1
}
cleanupTests
