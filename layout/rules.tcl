# Two kit layout rules measured on a GDS of the drawn core (geometry in rules.drc):
#   lu_b_max_um          LU.b: largest distance from any N+ Activ in the substrate to a substrate tie
#   m1_wide_space_um     M1.e: Metal1 space beside a line wider than 0.3 um, run above 1 um
#   m1_wide10_space_um   M1.f: the same beside Metal1 wider than 10 um, run above 10 um
#   mx_wide_space_um     Mn.e: Metal2 to Metal5, wider than 0.39 um, run above 1 um
#   mx_wide10_space_um   Mn.f: Metal2 to Metal5, wider than 10 um, run above 10 um
#   tm2_wide_space_um    TM2.bR: TopMetal2 wider than 5 um, run above 50 um
# A space rule that finds no wide line with a neighbour within its search distance
# (2, 3, 3, 3 and 20 um) prints that distance + 1, never 0; *_lines counts its wide lines.
# LU.b prints 0 with no N+ in the substrate, and 101 for N+ beyond 100 um of every tie.
#
# Usage: tclsh layout/rules.tcl GDSFILE TOPCELL
# Exits non-zero on a missing, unreadable or garbled input, or when KLayout fails.

set names {
    lu_b_max_um lu_b_nplus_areas
    m1_wide_space_um m1_wide_lines m1_wide10_space_um m1_wide10_lines
    mx_wide_space_um mx_wide_lines mx_wide10_space_um mx_wide10_lines
    tm2_wide_space_um tm2_wide_lines
}

proc fail {msg} {
    puts stderr "rules: $msg"
    exit 1
}

if {[llength $argv] != 2} { fail "usage: tclsh layout/rules.tcl GDSFILE TOPCELL" }
lassign $argv gds top
if {![file isfile $gds] || ![file readable $gds]} { fail "cannot read $gds" }

# a GDS stream opens with its HEADER record: length 6, type 0x0002
set fh [open $gds rb]
set head [read $fh 4]
close $fh
if {[binary scan $head SuSu len type] != 2 || $len != 6 || $type != 2} {
    fail "$gds is not a GDS stream"
}

set drc [file join [file dirname [file normalize [info script]]] rules.drc]
if {[catch {exec klayout -b -r $drc -rd gds=[file normalize $gds] -rd top=$top 2>@1} out]} {
    fail "klayout failed on $gds:\n$out"
}

foreach line [split $out \n] {
    if {[regexp {^(\w+) = (-?[0-9]+(?:\.[0-9]+)?)$} $line - n v]} { set val($n) $v }
}
foreach n $names {
    if {![info exists val($n)]} { fail "the geometry step printed no $n:\n$out" }
}
foreach n $names { puts "$n = $val($n)" }
