# flatten.tcl: one .subckt per cell, for signoff, which reads a cell's netlist as one
# subcircuit of kit devices. Instances of subcircuits defined in the same file are
# expanded in place: instance x1's net n becomes x1_n and its device XM1 becomes
# Xx1_M1 (the naming of signoff's own extraction).
#   tclsh scripts/flatten.tcl IN.spice OUT.spice CELL
# Exits non-zero on a missing file, a missing cell, an instance whose port count
# differs from its subcircuit, or a recursion.

proc fail {msg} { puts stderr "flatten.tcl: $msg"; exit 1 }

if {$argc != 3} { fail "usage: tclsh scripts/flatten.tcl IN.spice OUT.spice CELL" }
lassign $argv in out top
if {![file readable $in]} { fail "cannot read $in" }
set fh [open $in]; set text [read $fh]; close $fh

# join continuation lines, drop comments
set lines {}
foreach l [split $text \n] {
    if {[string match {+*} $l] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $l 1 end]"
    } elseif {![string match {\**} $l]} {
        lappend lines $l
    }
}

# subcircuits: name -> {ports body}
set cur ""
foreach l $lines {
    set w [regexp -all -inline {\S+} $l]
    if {![llength $w]} continue
    set key [string tolower [lindex $w 0]]
    if {$key eq ".subckt"} {
        set cur [lindex $w 1]
        set ports($cur) [lrange $w 2 end]
        set body($cur) {}
    } elseif {$key eq ".ends"} {
        set cur ""
    } elseif {$cur ne ""} {
        lappend body($cur) $w
    }
}
if {![info exists body($top)]} { fail "no .subckt $top in $in" }

# the nets and the name of an instance line: tokens before the first key=value,
# the last of them being the subcircuit or model
proc split_inst {w} {
    set n [llength $w]
    for {set i 1} {$i < $n} {incr i} {
        if {[string first = [lindex $w $i]] >= 0} break
    }
    return [list [lrange $w 1 [expr {$i - 2}]] [lindex $w [expr {$i - 1}]] [lrange $w $i end]]
}

proc expand {cell prefix map depth} {
    global ports body
    if {$depth > 20} { fail "recursion below $cell" }
    set result {}
    foreach w $body($cell) {
        set name [lindex $w 0]
        lassign [split_inst $w] nets sub params
        set mapped {}
        foreach n $nets {
            if {[dict exists $map $n]} {
                lappend mapped [dict get $map $n]
            } elseif {$n eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped "$prefix$n"
            }
        }
        if {[info exists body($sub)]} {
            if {[llength $mapped] != [llength $ports($sub)]} {
                fail "$name has [llength $mapped] nets, $sub has [llength $ports($sub)] ports"
            }
            set m [dict create]
            foreach p $ports($sub) n $mapped { dict set m $p $n }
            set inst [string tolower $name]
            lappend result {*}[expand $sub "$prefix${inst}_" $m [expr {$depth + 1}]]
        } else {
            set first [string index $name 0]
            set newname "$first$prefix[string range $name 1 end]"
            lappend result [join [concat [list $newname] $mapped [list $sub] $params]]
        }
    }
    return $result
}

set m [dict create]
foreach p $ports($top) { dict set m $p $p }
set flat [expand $top "" $m 0]
set fh [open $out w]
puts $fh "* $top, flattened from [file tail $in] by scripts/flatten.tcl"
puts $fh ".subckt $top [join $ports($top)]"
foreach l $flat { puts $fh $l }
puts $fh ".ends $top"
close $fh
