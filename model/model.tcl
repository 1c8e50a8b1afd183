# model.tcl: the model bench (rows model_agreement, model_recovery, model_swing), the
# model against the transistors on 1% settling at codes 0, 16 and 31 and on the
# recovery from each rail (datasheet, section 7)

set root [file normalize [file join [file dirname [info script]] ..]]
set tool model.tcl
source [file join $root scripts deck.tcl]

# parameters from the blocks
set deck [make_deck model/blocks.sp ""]
# (no rise of the closed loop over its one pole: the doublet's frequency is not found)
set r [run_deck $deck {f_d}]
foreach k {gain_vv vol_v voh_v tau_f_ns r_d tau_d_ns sr_rise_vus sr_fall_vus t_sat_l_ns t_sat_h_ns} { set b($k) [need $r $k $deck] }
foreach k {t_sat_l_ns t_sat_h_ns} {
    if {$b($k) < 0} { puts stderr "$tool: $deck: $k = $b($k), a recovery before the reversal"; exit 1 }
}
foreach c {0 16 31} {
    foreach k {ft_mhz fc_mhz pm_deg} { set b($k,$c) [need $r ${k}_code$c $deck] }
}
set par [dict create \
    G        $b(gain_vv) \
    F_T_MHZ  $b(ft_mhz,16) \
    F_C_MHZ  $b(fc_mhz,16) \
    PM_DEG   $b(pm_deg,16) \
    FT_CODE  [expr {($b(ft_mhz,31) - $b(ft_mhz,0)) / 31.0 / $b(ft_mhz,16)}] \
    FC_CODE  [expr {($b(fc_mhz,31) - $b(fc_mhz,0)) / 31.0 / $b(fc_mhz,16)}] \
    PM_CODE  [expr {($b(pm_deg,31) - $b(pm_deg,0)) / 31.0}] \
    TAU_F_NS $b(tau_f_ns) \
    R_D      $b(r_d) \
    TAU_D_NS $b(tau_d_ns) \
    SR_RISE_VUS $b(sr_rise_vus) \
    SR_FALL_VUS $b(sr_fall_vus) \
    V_OL     $b(vol_v) \
    V_OH     $b(voh_v) \
    T_SAT_L_NS $b(t_sat_l_ns) \
    T_SAT_H_NS $b(t_sat_h_ns)]
set fh [open [file join $dir csa_model_params.txt] w]
dict for {k v} $par {
    puts [format "model_%s = %.6g" [string tolower $k] $v]
    puts $fh "$k = $v"
}
close $fh

# runs the model's bench tb (model/TB.sv) with the parameters; returns what it printed
proc run_model {tb} {
    global par dir root tool
    set args {}
    dict for {k v} $par { lappend args -P $tb.$k=$v }
    set sim [file join $dir $tb.vvp]
    if {[catch {exec iverilog -g2012 -s $tb -o $sim {*}$args \
            [file join $root model $tb.sv] [file join $root model csa_model.sv] \
            [file join $root rtl trim_engine.sv] 2>@1} msg]} {
        if {![file exists $sim]} { puts stderr "$tool: iverilog failed: $msg"; exit 1 }
    }
    if {[catch {exec vvp -n $sim} text]} { puts stderr "$tool: vvp failed: $text"; exit 1 }
    set m [dict create]
    foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] { dict set m $k $v }
    return $m
}

# the model's step
set m [run_model step_tb]

# the transistors' step
set deck [make_deck benches/settle.sp ""]
set t [run_deck $deck {t_hi_r t_lo_f}]

set err 0.0
foreach c {0 16 31} {
    set sm [need $m settle_ns_code$c step_tb]
    set st [need $t settle_ns_code$c $deck]
    set e [expr {abs($sm - $st) / $st * 100.0}]
    puts [format "settle_ns_model_code%d = %.3f" $c $sm]
    puts [format "settle_ns_tran_code%d = %.3f" $c $st]
    if {$e > $err} { set err $e }
}
puts [format "settle_ns_model = %.3f" [need $m settle_ns step_tb]]
puts [format "settle_ns_tran = %.3f" [need $t settle_ns $deck]]
puts [format "settle_err_pct = %.3f" $err]

# the rails: the model and the transistors into each rail and out again
set m [run_model rails_tb]
set deck [make_deck model/rails.sp ""]
set t [run_deck $deck {t1 t2 t3 t4}]
set err 0.0
foreach k {hi lo} {
    set rm [need $m recovery_${k}_ns rails_tb]
    set rt [need $t recovery_${k}_ns $deck]
    set e [expr {abs($rm - $rt) / $rt * 100.0}]
    puts [format "recovery_%s_ns_model = %.3f" $k $rm]
    puts [format "recovery_%s_ns_tran = %.3f" $k $rt]
    if {$e > $err} { set err $e }
}
puts [format "recovery_err_pct = %.3f" $err]
puts [format "swing_excess_mv = %.4f" [need $m swing_excess_mv rails_tb]]
