# tcltest of layout/rules.tcl (kit rules LU.b, M1.e, M1.f, Mn.e, Mn.f, TM2.bR), on the
# box lists tests/cases/rules_*.txt, each written as a GDS into a temporary folder.
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set rules [file join $here .. layout rules.tcl]
set cases [file join $here cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rules_test_[pid]]
file mkdir $tmp

# kit layer numbers (libs.tech/klayout/tech/sg13g2.lyp)
array set layer {
    Activ {1 0} pSD {14 0} NWell {31 0} Metal1 {8 0} Metal2 {10 0} Metal3 {30 0}
    Metal4 {50 0} Metal5 {67 0} TopMetal2 {134 0}
}

# GDS real: sign, excess-64 power of 16, 56-bit fraction
proc gds_real8 {x} {
    set e 64
    while {$x >= 1.0} { set x [expr {$x / 16.0}]; incr e }
    while {$x < 0.0625} { set x [expr {$x * 16.0}]; incr e -1 }
    return [binary format W [expr {($e << 56) | wide(round($x * 2.0**56))}]]
}
proc gds_rec {type {data ""}} {
    return [binary format SuSu [expr {4 + [string length $data]}] $type]$data
}
proc gds_str {s} {
    if {[string length $s] % 2} { append s \0 }
    return $s
}

# one cell TOP holding the case's boxes, 1 nm units
proc case_gds {name} {
    global cases tmp layer
    set date [binary format Su12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set b [gds_rec 0x0002 [binary format Su 600]]
    append b [gds_rec 0x0102 $date] [gds_rec 0x0206 [gds_str CASES]]
    append b [gds_rec 0x0305 [gds_real8 0.001][gds_real8 1e-9]]
    append b [gds_rec 0x0502 $date] [gds_rec 0x0606 [gds_str TOP]]
    set fh [open [file join $cases $name.txt]]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lassign $line lay x1 y1 x2 y2
        lassign $layer($lay) l d
        set xy {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append b [gds_rec 0x0800] [gds_rec 0x0D02 [binary format S $l]]
        append b [gds_rec 0x0E02 [binary format S $d]] [gds_rec 0x1003 [binary format I* $xy]]
        append b [gds_rec 0x1100]
    }
    close $fh
    append b [gds_rec 0x0700] [gds_rec 0x0400]
    set gds [file join $tmp $name.gds]
    set fh [open $gds wb]
    puts -nonewline $fh $b
    close $fh
    return $gds
}

# the figures rules.tcl prints for a case, as a dict
proc measure {name} {
    global rules
    set out [exec [info nameofexecutable] $rules [case_gds $name] TOP]
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - n v]} { dict set d $n $v }
    }
    return $d
}

# figure, and whether it meets the row (min or max)
proc judged {name figure bound limit} {
    set v [dict get [measure $name] $figure]
    set ok [expr {$bound eq "min" ? $v >= $limit : $v <= $limit}]
    return [list [format %.2f $v] [expr {$ok ? "holds" : "breaks"}]]
}

test rules-1.1 {LU.b: N+ 19 um from its tie holds; a ring's N+ and an NWell tap do not count} -body {
    judged rules_lub_holds lu_b_max_um max 20
} -result {19.00 holds}

test rules-1.2 {LU.b: N+ 21.2 um away across the diagonal breaks} -body {
    judged rules_lub_breaks lu_b_max_um max 20
} -result {21.21 breaks}

test rules-2.1 {M1.e: 0.25 um beside a 0.5 um line holds; short run and 0.30 um line exempt} -body {
    judged rules_m1_holds m1_wide_space_um min 0.22
} -result {0.25 holds}

test rules-2.2 {M1.e: 0.20 um beside a 0.5 um line breaks} -body {
    judged rules_m1_breaks m1_wide_space_um min 0.22
} -result {0.20 breaks}

test rules-3.1 {M1.f: 0.65 um beside a 12 um plate holds} -body {
    judged rules_m1w10_holds m1_wide10_space_um min 0.6
} -result {0.65 holds}

test rules-3.2 {M1.f: 0.50 um beside a 12 um plate breaks} -body {
    judged rules_m1w10_breaks m1_wide10_space_um min 0.6
} -result {0.50 breaks}

test rules-4.1 {Mn.e: 0.26 um on Metal3 holds; a 0.39 um Metal2 line is exempt} -body {
    judged rules_mx_holds mx_wide_space_um min 0.24
} -result {0.26 holds}

test rules-4.2 {Mn.e: 0.22 um on Metal5 breaks} -body {
    judged rules_mx_breaks mx_wide_space_um min 0.24
} -result {0.22 breaks}

test rules-5.1 {Mn.f: 0.65 um beside a 12 um Metal2 plate holds} -body {
    judged rules_mx10_holds mx_wide10_space_um min 0.6
} -result {0.65 holds}

test rules-5.2 {Mn.f: 0.50 um beside a 12 um Metal4 plate breaks} -body {
    judged rules_mx10_breaks mx_wide10_space_um min 0.6
} -result {0.50 breaks}

test rules-6.1 {TM2.bR: 5.5 um beside 6 um TopMetal2 over 60 um holds} -body {
    judged rules_tm2_holds tm2_wide_space_um min 5.0
} -result {5.50 holds}

test rules-6.2 {TM2.bR: 4.0 um beside 6 um TopMetal2 over 60 um breaks} -body {
    judged rules_tm2_breaks tm2_wide_space_um min 5.0
} -result {4.00 breaks}

test rules-7.1 {no wide line: search distance + 1 and a count of 0, never 0 um} -body {
    set d [measure rules_lub_holds]
    lmap n {m1_wide m1_wide10 mx_wide mx_wide10 tm2_wide} {
        list [dict get $d ${n}_space_um] [dict get $d ${n}_lines]
    }
} -result {{3.000 0} {4.000 0} {3.000 0} {4.000 0} {21.000 0}}

test rules-7.2 {no N+ in the substrate: LU.b reads 0 over 0 areas} -body {
    set d [measure rules_tm2_holds]
    list [dict get $d lu_b_max_um] [dict get $d lu_b_nplus_areas]
} -result {0.000 0}

test rules-8.1 {a missing input fails} -body {
    exec [info nameofexecutable] $rules [file join $tmp no_such.gds] TOP
} -returnCodes error -match glob -result {*cannot read*}

test rules-8.2 {a text file given as the GDS fails} -body {
    exec [info nameofexecutable] $rules [file join $cases rules_garbled.txt] TOP
} -returnCodes error -match glob -result {*not a GDS stream*}

test rules-8.3 {a GDS cut short fails in KLayout's reader} -body {
    set fh [open [case_gds rules_m1_breaks] rb]
    set b [read $fh]
    close $fh
    set cut [file join $tmp cut.gds]
    set fh [open $cut wb]
    puts -nonewline $fh [string range $b 0 end-40]
    close $fh
    exec [info nameofexecutable] $rules $cut TOP
} -returnCodes error -match glob -result {*klayout failed*}

test rules-8.4 {a top cell that is not in the GDS fails} -body {
    exec [info nameofexecutable] $rules [case_gds rules_m1_breaks] CORE
} -returnCodes error -match glob -result {*klayout failed*}

file delete -force $tmp
cleanupTests
