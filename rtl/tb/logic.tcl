proc fail {msg} { puts stderr "logic: $msg"; exit 1 }

set root [file normalize [file join [file dirname [info script]] .. ..]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set temp 0
} else {
    set dir [file join $root build logic.[pid]]
    set temp 1
}
file mkdir $dir

# compile and run one bench; its output, with the lines naming failures echoed to stderr
proc bench {top srcs} {
    global root dir
    set sim [file join $dir $top.vvp]
    set log [file join $dir $top.log]
    file delete $sim
    set files {}
    foreach f $srcs { lappend files [file join $root $f] }
    if {[catch {exec iverilog -g2012 -s $top -o $sim {*}$files 2> $dir/$top.cmp.log}] ||
            ![file exists $sim]} {
        fail "iverilog failed on $top: see $dir/$top.cmp.log"
    }
    if {[catch {exec vvp -n $sim > $log 2>@1}]} { fail "vvp failed on $top: see $log" }
    set fh [open $log]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|X) } $line]} { puts stderr $line }
    }
    return $text
}

# the one 'key = N' line of a bench, printed at its end
proc figure {text key top} {
    set m [regexp -all -inline -line "^$key = (\\d+)\$" $text]
    if {[llength $m] != 2} { fail "$top did not run to its end: no single '$key = N' line" }
    return [lindex $m 1]
}

set t [bench logic_tb {rtl/tb/logic_tb.sv model/csa_model.sv rtl/trim_engine.sv}]
set failures [figure $t failures logic_tb]
set checks   [figure $t checks logic_tb]
set r [bench reset_tb {rtl/tb/reset_tb.sv rtl/trim_engine.sv}]
set rchecks  [figure $r reset_checks reset_tb]
set unknowns [figure $r reset_unknowns reset_tb]
set follows  [figure $r reset_fuse_follows reset_tb]
if {$checks == 0 || $rchecks == 0} { fail "a bench ran no checks" }

puts "failures = $failures"
puts "checks = $checks"
puts "reset_unknowns = $unknowns"
puts "reset_fuse_follows = $follows"
if {$temp} { file delete -force $dir }
