# vcm.tcl: the high-side variant's trimmed offset at other common modes, one
# mismatch sample a run (crossings, outside CI). The search runs at the
# configuration's V_CM (AVDD, as the tester trims); the trimmed code's offset is
# then read at 27 C with the sense inputs at V_CM = 2.0 V and at AVDD - 0.3 V.

set root [file normalize [file join [file dirname [info script]] ..]]
set tool vcm.tcl
source [file join $root scripts deck.tcl]

set deck [make_deck benches/trim_sar.sp 27]
set r [run_deck $deck]
set code [expr {int([need $r code_applied $deck])}]
set at_avdd [need $r off_trim_mv $deck]
if {![need $r trim_done $deck]} { puts stderr "vcm.tcl: the search did not complete"; exit 1 }
puts "trim_code = $code"
puts [format "offset_avdd_mv = %.4f" $at_avdd]

set worst 0.0
foreach {name vcm} {2v0 2.0 avdd_0v3 {vdd - 0.3}} {
    set deck [make_deck benches/trim_points.sp 27 [list {$TRIMMED} $code] vcm_$name]
    # the common mode: a .param after the header's high_side.spice wins
    set fh [open $deck]; set text [read $fh]; close $fh
    set inc ".include $::env(SIGNOFF_NETLIST)"
    if {[string first $inc $text] < 0} { puts stderr "vcm.tcl: $deck has no cells line"; exit 1 }
    set text [string map [list $inc ".param vcm = {$vcm}\n$inc"] $text]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    set r [run_deck $deck]
    set off [need $r off_code$code $deck]
    set change [expr {$off - $at_avdd}]
    puts [format "offset_vcm_%s_mv = %.4f" $name $off]
    puts [format "change_vcm_%s_mv = %.4f" $name $change]
    if {abs($change) > abs($worst)} { set worst $change }
}
puts [format "change_vcm_mv = %.4f" [expr {abs($worst)}]]
