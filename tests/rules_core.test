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

foreach {fig op limit} {
    lu_b_max_um        <= 20
    m1_wide_space_um   >= 0.22
    m1_wide10_space_um >= 0.6
    mx_wide_space_um   >= 0.24
    mx_wide10_space_um >= 0.6
    tm2_wide_space_um  >= 5
} {
    test rules_core-$fig "$fig $op $limit" -body {
        set v [dict get $figs $fig]
        puts "  $fig = $v"
        expr "$v $op $limit"
    } -result 1
}
cleanupTests
