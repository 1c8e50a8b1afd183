# trim.tcl: the trim bench, one mismatch sample a run (datasheet, section 4)
# every deck gets the same header, so every deck sees the same draws; trimmed offsets
# are absolute plus the .noise estimate of the decision noise, scaled by 1 + a(T)

set root [file normalize [file join [file dirname [info script]] ..]]
set tool trim.tcl
source [file join $root scripts deck.tcl]

# 1. transfer at 27 C: one DC sweep of the code
set deck [make_deck benches/trim_sweep.sp 27]
set r [run_deck $deck]
for {set c 0} {$c < 32} {incr c} {
    set off(27,$c) [need $r off_code$c $deck]
}
set noise [need $r noise_mv $deck]
set lo [expr {$off(27,16) - $off(27,0)}]
set hi [expr {$off(27,16) - $off(27,31)}]
set smin Inf; set smax -Inf
for {set c 0} {$c < 31} {incr c} {
    set s [expr {$off(27,$c) - $off(27,[expr {$c + 1}])}]
    if {$s < $smin} { set smin $s }
    if {$s > $smax} { set smax $s }
}

# 2. the search at 27 C
set deck [make_deck benches/trim_sar.sp 27]
set r [run_deck $deck]
set untrim [need $r off_untrim_mv $deck]
set trimmed [need $r off_trim_mv $deck]
set code [expr {int([need $r code_applied $deck])}]
set done [need $r trim_done $deck]
set kick [need $r kick_mv $deck]
# the sweep and the search are one part: same draws, same offset at code 16
if {abs($untrim - $off(27,16)) > 0.02} {
    puts stderr [format "trim.tcl: code 16 reads %.4f mV in the search and %.4f mV in the sweep: not the same draws" $untrim $off(27,16)]
    exit 1
}
if {!$done} { puts stderr "trim.tcl: the search did not complete"; exit 1 }

# 3. drift: codes 0, 31 and the trimmed code at -40 and 125 C
foreach temp {-40 125} {
    set deck [make_deck benches/trim_points.sp $temp [list {$TRIMMED} $code]]
    set r [run_deck $deck]
    foreach c [list 0 31 $code] {
        set off($temp,$c) [need $r off_code$c $deck]
    }
}
# correction(c) = offset(16) - offset(c): a higher code lowers OUT
foreach temp {27 -40 125} {
    set lsb($temp) [expr {($off($temp,0) - $off($temp,31)) / 31.0}]
}
puts [format "trim_lsb_mv = %.4f" $lsb(27)]
puts [format "trim_span_lo_mv = %.3f" $lo]
puts [format "trim_span_hi_mv = %.3f" $hi]
puts [format "trim_step_min_mv = %.4f" $smin]
puts [format "trim_step_max_mv = %.4f" $smax]
set a_cold [expr {$lsb(-40) / $lsb(27) - 1.0}]
set a_hot  [expr {$lsb(125) / $lsb(27) - 1.0}]
puts [format "trim_drift_cold = %.4f" $a_cold]
puts [format "trim_drift_hot = %.4f" $a_hot]
puts [format "noise_mv = %.4f" $noise]
set array_ok [expr {$lo <= -12.0 && $hi >= 12.0 && $smin >= 0.6 && $smax <= 1.0}]
puts "trim_array_ok = $array_ok"
puts [format "offset_untrimmed_mv = %.4f" $untrim]
puts "trim_code = $code"
puts "trim_done = $done"
puts [format "kick_mv = %.4f" $kick]

# 4. trimmed offsets, with the decision noise; the signed ones carry the sign of
# the simulated offset and the same magnitude
proc signed {x n} { expr {($x < 0 ? -1.0 : 1.0) * (abs($x) + $n)} }
if {$array_ok} {
    set o27 [signed $trimmed $noise]
    set ocold [signed $off(-40,$code) [expr {$noise * (1.0 + $a_cold)}]]
    set ohot [signed $off(125,$code) [expr {$noise * (1.0 + $a_hot)}]]
    puts [format "offset_27_mv = %.4f" [expr {abs($o27)}]]
    puts [format "offset_cold_mv = %.4f" [expr {abs($ocold)}]]
    puts [format "offset_hot_mv = %.4f" [expr {abs($ohot)}]]
    puts [format "offset_27_signed_mv = %.4f" $o27]
    puts [format "offset_cold_signed_mv = %.4f" $ocold]
    puts [format "offset_hot_signed_mv = %.4f" $ohot]
} else {
    puts "trim.tcl: the trim transfer misses +-12 mV or 0.8 +- 0.2 mV steps: no trimmed offset is printed"
}
