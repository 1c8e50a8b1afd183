# tcltest: the committed trim_leg.sch and .sym, and trim_leg_hs.sch and .sym, are what
# design/xschem/trim_leg.tcl writes
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set xs [file join $here .. design xschem]
set tmp [makeDirectory trim_leg_tmp]

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

test trim_leg-1.1 {the generator writes all four files} -body {
    exec tclsh [file join $xs trim_leg.tcl] $tmp
    lmap f {trim_leg.sch trim_leg.sym trim_leg_hs.sch trim_leg_hs.sym} { file exists [file join $tmp $f] }
} -result {1 1 1 1}

foreach f {trim_leg.sch trim_leg.sym trim_leg_hs.sch trim_leg_hs.sym} {
    test trim_leg-1.2.$f "the committed $f equals the generator's output" -body {
        expr {[slurp [file join $xs $f]] eq [slurp [file join $tmp $f]]}
    } -result 1
}

removeDirectory trim_leg_tmp
cleanupTests
