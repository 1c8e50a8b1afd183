# deck.tcl: decks run by a command bench through signoff's corner header and cells.
# Sourced by benches/trim.tcl and model/model.tcl; needs SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR, and the caller's `root` and `tool` set.

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($v)]} { puts stderr "$tool: $v is not set"; exit 2 }
}
set dir $::env(SIGNOFF_DIR)

# the deck as run: its title line, the header at temperature temp ("" keeps the
# corner's), the cells, then the rest of the deck with $ROOT and the pairs of map
# replaced; written as NAME.sp (default: the source's name, with _TEMP)
proc make_deck {src temp {map {}} {name ""}} {
    global root dir tool
    set fh [open $::env(SIGNOFF_HEADER)]; set header [read $fh]; close $fh
    if {$temp ne "" && ![regsub -line {^\.temp .*$} $header ".temp $temp" header]} {
        error "$tool: no .temp line in the header"
    }
    set fh [open [file join $root $src]]; set body [read $fh]; close $fh
    set body [string map [concat [list {$ROOT} $root] $map] $body]
    set lines [split $body \n]
    if {$name eq ""} {
        set name [file rootname [file tail $src]]
        if {$temp ne ""} { append name _$temp }
    }
    set out [file join $dir $name.sp]
    set fh [open $out w]
    puts $fh [lindex $lines 0]
    puts $fh $header
    # the cells first: the decks' benches/levels.spice defines every leaf of both
    # macros from its xschem netlist, and ngspice keeps the first definition of a
    # subcircuit ("redefinition of .subckt NAME, ignored"), so the listed cells win
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    puts $fh [join [lrange $lines 1 end] \n]
    close $fh
    return $out
}

# runs ngspice on a deck; returns a dict of every 'name = number' it printed;
# may_fail names the measures whose failure is part of the deck (as signoff's key);
# also, a regexp of more lines that void the run
proc run_deck {deck {may_fail {}} {also {}}} {
    global tool dir
    set log [file rootname $deck].log
    set err [file rootname $deck].err
    # in the run folder, where a deck's wrdata lands; stdout alone is parsed
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2> $err} msg]
    cd $here
    if {$failed} {
        puts stderr "$tool: ngspice failed on $deck: $msg (log $log)"
        exit 1
    }
    set fh [open $log]; set text [read $fh]; close $fh
    set fh [open $err]; set errs [read $fh]; close $fh
    # a failed analysis or expression shows on either stream
    foreach line [concat [split $text \n] [split $errs \n]] {
        if {[regexp {^Error: measure\s+(\w+)\s} $line - m] && $m in $may_fail} continue
        if {[regexp -nocase {^\s*(error|fatal)} $line] || ($also ne "" && [regexp $also $line])} {
            puts stderr "$tool: $deck: $line (log $log)"
            exit 1
        }
    }
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}

proc need {d k deck} {
    global tool
    if {![dict exists $d $k]} {
        puts stderr "$tool: $deck printed no $k"
        exit 1
    }
    return [dict get $d $k]
}
