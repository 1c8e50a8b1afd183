# tcltest of scripts/flatten.tcl (one .subckt per cell for signoff)
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts flatten.tcl]
set cases [file join $here cases]
set tmp [makeDirectory flatten_tmp]

proc flat {case cell} {
    global script cases tmp
    set out [file join $tmp out.spice]
    file delete $out
    set rc [catch {exec tclsh $script [file join $cases $case] $out $cell 2>@1} msg]
    if {$rc} { return [list fail $msg] }
    set fh [open $out]; set t [read $fh]; close $fh
    set devs {}
    foreach l [split $t \n] { if {[string match X* $l]} { lappend devs [lrange $l 0 end] } }
    return $devs
}

test flatten-1.1 {a leg used twice: devices renamed per instance, inner nets prefixed, ports mapped} -body {
    flat flatten_leg.spice top
} -result {{XM1 A B mid VSS sg13_hv_nmos w=1u l=1u ng=1 m=1} {Xxl1_R1 mid xl1_n1 VSS rsil w=2u l=4.8u m=1 b=0} {Xxl1_M1 xl1_n1 B VSS VSS sg13_hv_nmos w=8.4u l=0.45u ng=1 m=1} {Xxl2_R1 A xl2_n1 VSS rsil w=2u l=4.8u m=1 b=0} {Xxl2_M1 xl2_n1 mid VSS VSS sg13_hv_nmos w=8.4u l=0.45u ng=1 m=1}}

test flatten-1.2 {an instance whose net count differs from its subcircuit fails} -body {
    lindex [flat flatten_badports.spice top] 0
} -result fail

test flatten-1.3 {a cell that is not in the file fails} -body {
    lindex [flat flatten_leg.spice nosuch] 0
} -result fail

test flatten-1.4 {a missing input fails} -body {
    lindex [flat no_such_file.spice top] 0
} -result fail

removeDirectory flatten_tmp
cleanupTests
