# curves.tcl: the datasheet's curves (doc/*.png) from a whole sign-off run's folder
#   tclsh scripts/curves.tcl RUN_FOLDER DOC_FOLDER
# RUN_FOLDER is build/signoff/erdel_sense after `make check` (every corner, the
# trim bench's 30 samples); SVG goes to build/curves, PNG (rsvg-convert) to DOC_FOLDER.

source [file join [file dirname [info script]] plot.tcl]
lassign $argv run doc
if {$doc eq ""} { puts stderr "usage: tclsh scripts/curves.tcl RUN_FOLDER DOC_FOLDER"; exit 2 }
set spec [file join $run spec]
set svgdir build/curves
file mkdir $svgdir $doc
set corners {tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold}

proc columns {file args} {
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    set cols {}
    foreach i $args { lappend cols {} }
    foreach line $lines {
        set f [regexp -all -inline {\S+} $line]
        set k 0
        foreach i $args { lset cols $k [concat [lindex $cols $k] [list [lindex $f $i]]]; incr k }
    }
    return $cols
}

proc png {name} {
    global svgdir doc
    exec rsvg-convert -b white [file join $svgdir $name.svg] -o [file join $doc $name.png]
}

# step response, code 16, every corner
set series {}
foreach c $corners {
    lassign [columns [file join $spec settle $c step16.txt] 0 1] t v
    set xs {}; set ys {}
    foreach ti $t vi $v {
        if {$ti < 1.99e-6 || $ti > 2.15e-6} continue
        lappend xs [expr {($ti - 2e-6) * 1e9}]; lappend ys $vi
    }
    lappend series [list $c $xs $ys]
}
plot::lines $svgdir/step.svg $series -title "OUT, 20 -> 80 mV sense step, code 16" \
    -xlabel "time after the step (ns)" -ylabel "OUT (V)" -xlim {-10 150} -legend low
png step

# loop gain and phase, code 16, comparator in reset
set gs {}; set ps {}
foreach c $corners {
    lassign [columns [file join $spec loop $c loop16.txt] 0 1 3] f g p
    lappend gs [list $c $f $g]; lappend ps [list $c $f $p]
}
plot::lines $svgdir/loop_gain.svg $gs -title "loop gain |T|, code 16" -logx 1 \
    -xlabel "frequency (Hz)" -ylabel "|T| (dB)" -xlim {1e4 1e9} -ylim {-40 80}
plot::lines $svgdir/loop_phase.svg $ps -title "loop phase, code 16" -logx 1 \
    -xlabel "frequency (Hz)" -ylabel "phase of T (deg)" -xlim {1e4 1e9} -ylim {-200 0} -legend low
png loop_gain; png loop_phase

# trim transfer of one part (sample 1) at -40, 27 and 125 C
set series {}
foreach temp {-40 27 125} {
    set fh [open [file join $spec trim tt_sample_1 trim_sweep_$temp.log]]; set txt [read $fh]; close $fh
    set xs {}; set ys {}
    for {set k 0} {$k < 32} {incr k} {
        if {![regexp -line "^off_code$k = (\\S+)" $txt - v]} { puts stderr "curves: no off_code$k at $temp C"; exit 1 }
        lappend xs $k; lappend ys $v
    }
    lappend series [list "$temp C" $xs $ys]
}
plot::lines $svgdir/trim_transfer.svg $series -title "offset against code, one part (sample 1)" \
    -xlabel "code" -ylabel "offset at the sense input (mV)" -legend right
png trim_transfer

# offset over the mismatch set, before and after the trim
set fh [open [file join $spec values.csv]]; set rows [split [read $fh] \n]; close $fh
set before {}; set after {}
foreach r $rows {
    set f [split $r ,]
    if {[lindex $f 0] eq "offset_untrimmed"} { lappend before [lindex $f 2] }
    if {[lindex $f 0] eq "offset_trimmed_27"} { lappend after [lindex $f 2] }
}
if {[llength $before] != 30 || [llength $after] != 30} { puts stderr "curves: expected 30 samples each"; exit 1 }
plot::hist $svgdir/offset_hist.svg [list [list "before trim (code 16)" $before] [list "after trim, 27 C (abs + noise)" $after]] 0.25 \
    -title "input offset, 30 parts" -legend left -xlabel "offset at the sense input (mV)" -ylabel "parts"
png offset_hist

# the ramp at tt, third period
lassign [columns [file join $spec top tt ramp.txt] 0 1 2] t v g
set xs {}; set ys {}; set is {}
foreach ti $t vi $v gi $g {
    if {$ti < 8.9e-6 || $ti > 9.45e-6} continue
    lappend xs [expr {($ti - 9e-6) * 1e9}]; lappend ys $vi; lappend is [expr {0.4 + 5.0 * $gi}]
}
plot::lines $svgdir/ramp.svg [list [list "OUT" $xs $ys] [list "0.4 V + 5 V(gen)" $xs $is]] \
    -title "1 MHz sense ramp 20 -> 80 mV, tt" -legend left -xlabel "time in the period (ns)" -ylabel "V"
png ramp
