# tcltest: scripts/curves.tcl, the datasheet's curves from a run's folder
package require tcltest 2
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases curves]
set work [file join $root build tests curves]
file delete -force $work
file mkdir $work
set corners {tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold}

# a run's folder from the cases: the same step and loop at every corner
proc run_folder {name} {
    global cases work corners
    set spec [file join $work $name run spec]
    foreach c $corners {
        file mkdir $spec/settle/$c $spec/loop/$c
        file copy $cases/step16.txt $spec/settle/$c
        file copy $cases/loop16.txt $spec/loop/$c
    }
    file mkdir $spec/trim/tt_sample_1 $spec/top/tt
    # the logs are kept as .txt: the repository ignores *.log
    foreach f {trim_sweep_27 trim_points_-40 trim_points_125} { file copy $cases/$f.txt $spec/trim/tt_sample_1/$f.log }
    file copy $cases/values.csv $spec
    file copy $cases/ramp.txt $spec/top/tt
    return $spec
}

# runs curves.tcl on a case; returns {exit output}
proc curves {name} {
    global root work
    set d [file join $work $name]
    set rc [catch {exec tclsh [file join $root scripts curves.tcl] $d/run $d/doc $d/data 2>@1} out]
    return [list $rc $out]
}

# a table's header and its blocks as {name rows ...}
proc table {file} {
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set blocks {}; set name ""; set rows {}
    foreach l [lrange $lines 1 end] {
        if {[regexp {^# (.*)$} $l - n]} {
            if {$name ne "" || [llength $rows]} { lappend blocks $name $rows }
            set name $n; set rows {}
        } elseif {$l ne ""} {
            lappend rows [regexp -all -inline {\S+} $l]
        }
    }
    lappend blocks $name $rows
    return [list [lindex $lines 0] $blocks]
}

proc number_rows {rows} {
    set out {}
    foreach r $rows { set x {}; foreach v $r { lappend x [expr {double($v)}] }; lappend out $x }
    return $out
}

test curves-0.0 {gnuplot is installed (make gnuplot): the pictures need it} -body {
    expr {[auto_execok gnuplot] ne ""}
} -result 1

run_folder whole
set whole [curves whole]

test curves-1.0 {a whole run: six tables and six PNG pictures} -body {
    set png {}
    foreach n {step loop_gain loop_phase trim_transfer offset_hist ramp} {
        set fh [open $work/whole/doc/$n.png rb]; set magic [read $fh 4]; close $fh
        lappend png [expr {$magic eq "\x89PNG"}]
    }
    list [lindex $whole 0] [lsort [glob -tails -directory $work/whole/data *.dat]] $png
} -result {0 {loop_gain.dat loop_phase.dat offset_hist.dat ramp.dat step.dat trim_transfer.dat} {1 1 1 1 1 1}}

test curves-1.1 {every table's first line names its columns} -body {
    set h {}
    foreach n {step loop_gain loop_phase trim_transfer offset_hist ramp} {
        lappend h [lindex [table $work/whole/data/$n.dat] 0]
    }
    set h
} -result {{# t_ns out_v} {# f_hz gain_db} {# f_hz phase_deg} {# code offset_mv} {# offset_mv} {# t_ns out_v gen_v}}

test curves-1.2 {step: a block a corner, the samples from -10 to 150 ns after the step} -body {
    set b [lindex [table $work/whole/data/step.dat] 1]
    list [dict keys $b] [number_rows [dict get $b ff_wcs_cold]]
} -result {{tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold} {{-5.0 0.5} {10.0 0.65} {50.0 0.79} {100.0 0.8}}}

test curves-1.3 {loop: gain and phase against frequency, every sample} -body {
    set g [dict get [lindex [table $work/whole/data/loop_gain.dat] 1] ss_cold]
    set p [dict get [lindex [table $work/whole/data/loop_phase.dat] 1] ss_cold]
    list [number_rows [lrange $g 1 1]] [number_rows [lrange $p end end]] [llength $g]
} -result {{{100000.0 50.0}} {{1000000000.0 -190.0}} 4}

test curves-1.4 {trim: 32 codes at 27 C, codes 0, 17 (trimmed) and 31 at -40 and 125 C} -body {
    set b [lindex [table $work/whole/data/trim_transfer.dat] 1]
    set codes {}
    foreach t {{-40 C} {125 C}} { set c {}; foreach r [dict get $b $t] { lappend c [lindex $r 0] }; lappend codes $c }
    list [dict keys $b] [llength [dict get $b {27 C}]] [number_rows [lrange [dict get $b {27 C}] end end]] $codes
} -result {{{27 C} {-40 C} {125 C}} 32 {{31.0 -12.4}} {{0 17 31} {0 17 31}}}

test curves-1.5 {offsets: the samples values.csv holds, not a fixed count} -body {
    set b [lindex [table $work/whole/data/offset_hist.dat] 1]
    list [dict keys $b] [concat {*}[dict get $b before]] [concat {*}[dict get $b after]]
} -result {{before after} {0.61 -0.42 1.37 0.08} {0.21 0.34 0.12}}

test curves-1.6 {ramp: the third period from -100 to 450 ns, OUT and the generator} -body {
    number_rows [lindex [table $work/whole/data/ramp.dat] 1 1]
} -result {{0.0 0.4 0.02} {200.0 0.64 0.05} {400.0 0.79 0.0}}

test curves-2.0 {a missing corner's file stops it, naming the file} -body {
    set spec [run_folder nofile]
    file delete $spec/loop/ff_hot/loop16.txt
    lassign [curves nofile] rc out
    list $rc [string match "*no */loop/ff_hot/loop16.txt*" $out] [llength [glob -nocomplain $work/nofile/doc/*.png]]
} -result {1 1 0}

test curves-2.1 {a missing vector (column) stops it} -body {
    set spec [run_folder nocolumn]
    set fh [open $spec/loop/tt/loop16.txt w]; puts $fh " 1.0e+03  7.0e+01 "; close $fh
    lassign [curves nocolumn] rc out
    list $rc [string match "*loop/tt/loop16.txt line 1 has no number in column 4*" $out]
} -result {1 1}

test curves-2.2 {a drift log without code 31 stops it} -body {
    set spec [run_folder nocode]
    set fh [open $spec/trim/tt_sample_1/trim_points_125.log w]; puts $fh "off_code0 = 11.8\noff_code17 = -0.4"; close $fh
    lassign [curves nocode] rc out
    list $rc [string match "*trim_points_125.log has no off_code31*" $out]
} -result {1 1}

test curves-2.3 {values.csv with no trimmed offsets stops it} -body {
    set spec [run_folder nosamples]
    set fh [open $spec/values.csv w]; puts $fh "row,where,value,unit,netlist\noffset_untrimmed,tt_sample_1,0.61,mV,layout"; close $fh
    lassign [curves nosamples] rc out
    list $rc [string match "*values.csv has no row offset_trimmed_27*" $out]
} -result {1 1}

test curves-2.4 {a step that ends before the window stops it} -body {
    set spec [run_folder short]
    set fh [open $spec/settle/ss_cold/step16.txt w]; puts $fh " 0.0e+00  5.0e-01 \n 5.5e-07  7.9e-01 "; close $fh
    lassign [curves short] rc out
    list $rc [string match "*ss_cold/step16.txt spans 0 to 5.5e-07 s, not 4.9e-07 to 6.5e-07 s*" $out]
} -result {1 1}

cleanupTests
