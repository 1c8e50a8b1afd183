# model.tcl: the model bench (row model_agreement), the model against the transistors
# on 1% settling at codes 0, 16 and 31 (datasheet, section 7)

set root [file normalize [file join [file dirname [info script]] ..]]
set tool model.tcl
source [file join $root scripts deck.tcl]

# parameters from the blocks
set deck [make_deck model/blocks.sp ""]
set r [run_deck $deck]
foreach k {gain_vv vol_v voh_v tau_f_ns sr_vus} { set b($k) [need $r $k $deck] }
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
    SR_VUS   $b(sr_vus) \
    V_OL     $b(vol_v) \
    V_OH     $b(voh_v)]
set fh [open [file join $dir csa_model_params.txt] w]
dict for {k v} $par {
    puts [format "model_%s = %.6g" [string tolower $k] $v]
    puts $fh "$k = $v"
}
close $fh

# the model's step
set args {}
dict for {k v} $par { lappend args -P step_tb.$k=$v }
set sim [file join $dir step_tb.vvp]
if {[catch {exec iverilog -g2012 -s step_tb -o $sim {*}$args \
        [file join $root model step_tb.sv] [file join $root model csa_model.sv] \
        [file join $root rtl trim_engine.sv] 2>@1} msg]} {
    if {![file exists $sim]} { puts stderr "$tool: iverilog failed: $msg"; exit 1 }
}
if {[catch {exec vvp -n $sim} text]} { puts stderr "$tool: vvp failed: $text"; exit 1 }
set m [dict create]
foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] { dict set m $k $v }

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
