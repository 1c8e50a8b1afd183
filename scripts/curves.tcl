# curves.tcl: the datasheet's curves (doc/*.png) from a whole sign-off run's folder
#   tclsh scripts/curves.tcl RUN_FOLDER DOC_FOLDER ?DATA_FOLDER?
# RUN_FOLDER is build/signoff/erdel_sense after `make check` (every corner, the trim
# bench's samples); one table a curve goes to DATA_FOLDER (default build/curves),
# then gnuplot draws DOC_FOLDER/NAME.png from scripts/curves/NAME.gp.

set root [file normalize [file join [file dirname [info script]] ..]]
lassign $argv run doc data
if {$doc eq "" || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/curves.tcl RUN_FOLDER DOC_FOLDER ?DATA_FOLDER?"
    exit 2
}
if {$data eq ""} { set data [file join $root build curves] }
set spec [file join $run spec]
set corners {tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold}
set curves {step loop_gain loop_phase trim_transfer offset_hist ramp}

proc fail {msg} {
    puts stderr "curves: $msg"
    exit 1
}

proc slurp {file} {
    if {![file isfile $file]} { fail "no $file" }
    set fh [open $file]; set txt [read $fh]; close $fh
    return $txt
}

# the columns asked for of a wrdata file, one list each
proc columns {file args} {
    set cols [lrepeat [llength $args] {}]
    set n 0
    foreach line [split [slurp $file] \n] {
        incr n
        set f [regexp -all -inline {\S+} $line]
        if {![llength $f]} continue
        set k 0
        foreach i $args {
            set v [lindex $f $i]
            if {![string is double -strict $v]} { fail "$file line $n has no number in column [expr {$i + 1}]" }
            lset cols $k end+1 $v
            incr k
        }
    }
    if {![llength [lindex $cols 0]]} { fail "$file holds no samples" }
    return $cols
}

# rows {ns after t0, y...} from lo to hi s; the waveform must span them
proc window {file t0 lo hi t args} {
    if {[lindex $t 0] > $lo || [lindex $t end] < $hi} {
        fail [format "%s spans %g to %g s, not %g to %g s" $file [lindex $t 0] [lindex $t end] $lo $hi]
    }
    set rows {}
    for {set i 0} {$i < [llength $t]} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $lo || $ti > $hi} continue
        set r [list [format %.7g [expr {($ti - $t0) * 1e9}]]]
        foreach c $args { lappend r [lindex $c $i] }
        lappend rows $r
    }
    return $rows
}

# data/NAME.dat: the header names the columns, blocks {name rows} are set apart by two
# blank lines and named by a comment for gnuplot's index "name"
proc table {name header blocks} {
    global data
    set fh [open [file join $data $name.dat] w]
    puts $fh "# $header"
    set gap ""
    foreach {block rows} $blocks {
        puts -nonewline $fh $gap
        if {$block ne ""} { puts $fh "# $block" }
        foreach r $rows { puts $fh [join $r " "] }
        set gap \n\n
    }
    close $fh
}

# off_codeK = V lines of a trim log, as a dict code -> mV
proc offsets {log want} {
    set d [dict create]
    set n 0
    foreach {- k v} [regexp -all -inline -line {^\s*off_code(\d+)\s*=\s*(\S+)\s*$} [slurp $log]] {
        if {![string is double -strict $v]} { fail "$log: off_code$k is $v" }
        dict set d $k $v
        incr n
    }
    foreach k $want {
        if {![dict exists $d $k]} { fail "$log has no off_code$k" }
    }
    return [list $n $d]
}

file mkdir $data $doc

# step response, code 16, every corner
set blocks {}
foreach c $corners {
    set f [file join $spec settle $c step16.txt]
    lassign [columns $f 0 1] t v
    lappend blocks $c [window $f 0.5e-6 0.49e-6 0.65e-6 $t $v]
}
table step "t_ns out_v" $blocks

# loop gain and phase, code 16, comparator in reset
set gains {}; set phases {}
foreach c $corners {
    set file [file join $spec loop $c loop16.txt]
    lassign [columns $file 0 1 3] f g p
    if {[lindex $f 0] > 1e4 || [lindex $f end] < 1e9} {
        fail [format "%s spans %g to %g Hz, not 1e4 to 1e9 Hz" $file [lindex $f 0] [lindex $f end]]
    }
    set gr {}; set pr {}
    foreach fi $f gi $g pi $p { lappend gr [list $fi $gi]; lappend pr [list $fi $pi] }
    lappend gains $c $gr; lappend phases $c $pr
}
table loop_gain "f_hz gain_db" $gains
table loop_phase "f_hz phase_deg" $phases

# trim transfer of one part (sample 1): every code at 27 C, codes 0, 31 and the
# trimmed code at -40 and 125 C
set trim [file join $spec trim tt_sample_1]
set codes {}
for {set k 0} {$k < 32} {incr k} { lappend codes $k }
lassign [offsets [file join $trim trim_sweep_27.log] $codes] - d
set blocks {}
set rows {}
foreach k $codes { lappend rows [list $k [dict get $d $k]] }
lappend blocks "27 C" $rows
foreach temp {-40 125} {
    set log [file join $trim trim_points_$temp.log]
    lassign [offsets $log {0 31}] n d
    # the trimmed code may be 0 or 31 itself: three lines, two or three codes
    if {$n != 3} { fail "$log has $n off_code lines, not 3 (codes 0, 31 and the trimmed code)" }
    set rows {}
    foreach k [lsort -integer [dict keys $d]] { lappend rows [list $k [dict get $d $k]] }
    lappend blocks "$temp C" $rows
}
table trim_transfer "code offset_mv" $blocks

# offset over the mismatch set, before and after the trim
set csv [file join $spec values.csv]
set before {}; set after {}
set n 0
foreach r [split [slurp $csv] \n] {
    incr n
    set f [split $r ,]
    set row [lindex $f 0]
    if {$row ni {offset_untrimmed offset_trimmed_27}} continue
    set v [lindex $f 2]
    if {![string is double -strict $v]} { fail "$csv line $n: $row is '$v', not a number" }
    if {$row eq "offset_untrimmed"} { lappend before [list $v] } else { lappend after [list $v] }
}
if {![llength $before]} { fail "$csv has no row offset_untrimmed" }
if {![llength $after]} { fail "$csv has no row offset_trimmed_27" }
table offset_hist "offset_mv" [list before $before after $after]

# the ramp at tt, third period
set f [file join $spec top tt ramp.txt]
lassign [columns $f 0 1 2] t v g
table ramp "t_ns out_v gen_v" [list "" [window $f 7.5e-6 7.4e-6 7.95e-6 $t $v $g]]

# the pictures; gnuplot's warnings (a block it did not find) count as failures
if {[auto_execok gnuplot] eq ""} { fail "gnuplot is not installed (make gnuplot)" }
foreach name $curves {
    set gp [file join $root scripts curves $name.gp]
    set png [file join $doc $name.png]
    file delete $png
    if {[catch {exec gnuplot -e "dir='$data'; out='$png'" $gp} msg]} {
        fail "gnuplot on $gp: $msg"
    }
    if {![file isfile $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
    puts "curves: $png"
}
