# records.tcl: the model's long records (model/records_tb.sv) with the parameters of a
# whole sign-off run at tt, written as doc/model_records.md
#   tclsh scripts/records.tcl RUN_FOLDER OUT_MD ?RUN_NAME?
# RUN_FOLDER: build/signoff/erdel_sense after `make check` (model bench at tt, trim
# bench sample 1 for the part's offset, LSB and drift).

lassign $argv run md name
if {$md eq ""} { puts stderr "usage: tclsh scripts/records.tcl RUN_FOLDER OUT_MD ?RUN_NAME?"; exit 2 }
if {$name eq ""} { set name "the run in `$run`" }
set root [file normalize [file join [file dirname [info script]] ..]]

proc figures {file} {
    if {![file exists $file]} { puts stderr "records: no $file"; exit 1 }
    set fh [open $file]; set txt [read $fh]; close $fh
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $txt] { dict set d $k $v }
    return $d
}
set par [figures [file join $run spec model tt csa_model_params.txt]]
set trim [figures [file join $run spec trim tt_sample_1 command.log]]
set args {}
foreach k {G F_T_MHZ F_C_MHZ PM_DEG TAU_F_NS SR_RISE_VUS SR_FALL_VUS V_OL V_OH} {
    if {![dict exists $par $k]} { puts stderr "records: no $k in the model's parameters"; exit 1 }
    lappend args -P records_tb.$k=[dict get $par $k]
}
foreach {k f} {VOS_MV offset_untrimmed_mv LSB_MV trim_lsb_mv A_HOT trim_drift_hot A_COLD trim_drift_cold} {
    if {![dict exists $trim $f]} { puts stderr "records: no $f in the trim bench's sample 1"; exit 1 }
    lappend args -P records_tb.$k=[dict get $trim $f]
}
file mkdir build/records
exec iverilog -g2012 -s records_tb -o build/records/records.vvp {*}$args \
    $root/model/records_tb.sv $root/model/csa_model.sv $root/rtl/trim_engine.sv 2>@1
set out [exec vvp -n build/records/records.vvp]
if {![regexp -line {^dc_error_max_mv = (\S+)} $out - emax]} { puts stderr "records: the run did not end"; exit 1 }

set fh [open $md w]
puts $fh "# Model records (generated)\n"
puts $fh "Written by `make records` (scripts/records.tcl) from the real-number model (model/csa_model.sv)"
puts $fh "with the parameters of $name: the model bench at tt (every leaf extracted) and"
puts $fh "sample 1 of the trim bench (offset [dict get $trim offset_untrimmed_mv] mV at code 16, LSB [dict get $trim trim_lsb_mv] mV,"
puts $fh "drift [dict get $trim trim_drift_cold] at -40 C and [dict get $trim trim_drift_hot] at 125 C). These are the model's figures, not"
puts $fh "a transistor run; the model's trim transfer is linear in the code by construction.\n"
puts $fh "## Trim transfer, offset at the sense input (mV)\n"
puts $fh "| code | -40 C | 27 C | 125 C |\n|---|---|---|---|"
foreach {- c a b d} [regexp -all -inline -line {^trim\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)$} $out] { puts $fh "| $c | $a | $b | $d |" }
puts $fh "\n## DC transfer at 27 C, code 16\n"
puts $fh "| sense input (mV) | OUT (V) | OUT - (0.4 V + 5 x input) (mV) |\n|---|---|---|"
foreach {- v o e} [regexp -all -inline -line {^dc\s+(\S+)\s+(\S+)\s+(\S+)$} $out] { puts $fh "| $v | $o | $e |" }
puts $fh "\nLargest error from 0.4 V + 5 x input over 0..300 mV: $emax mV at OUT (gain and the part's offset; the model is linear within its swing)."
close $fh
puts "records: wrote $md"
