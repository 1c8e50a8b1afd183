# pwrup.tcl: the power-up bench (D6, E5), pwrup.sp once a case (datasheet, section 3)
# the random start is a build parameter (ngspice's Verilator shim passes no sim_args):
# each case loads build/cosim_rand/trim_engine_cosim_rand<seed>.so (make cosim)

set root [file normalize [file join [file dirname [info script]] ..]]
set tool pwrup.tcl
source [file join $root scripts deck.tcl]
set fuse_code 19
set cases {a 1 6 b 2 3 c 3 1 r 4 0}

set code_err 0
foreach {name case seed} $cases {
    if {$seed} {
        set lib [file join $root build cosim_rand trim_engine_cosim_rand$seed.so]
    } else {
        set lib [file join $root build cosim trim_engine_cosim.so]
    }
    if {![file exists $lib]} {
        puts stderr "pwrup.tcl: $lib is missing: run make cosim"
        exit 1
    }
    set deck [make_deck benches/pwrup.sp "" [list {$CASE} $case {$LIB} $lib] pwrup_$name]
    # a failed measure or a stalled step voids the run
    set r [run_deck $deck {} {failed!|timestep too small}]
    set reads [dict get {a {code_novddl code_avdd_first} b {code_noavdd code_vddl_first}
        c {code_pwrup code_search code_aborted code_final} r {code_rst code_ref}} $name]
    foreach k $reads {
        set code($k) [expr {int([need $r $k $deck])}]
        set ck($k) [expr {int([need $r ck_$k $deck])}]
        puts "$k = $code($k)"
        puts "ck_$k = $ck($k)"
        # before VDDL comes, and during the search, the code is not the fuse code
        if {$k ni {code_novddl code_noavdd code_search}} {
            set e [expr {$code($k) < 0 ? 32 : abs($code($k) - $fuse_code)}]
            if {$e > $code_err} { set code_err $e }
        }
    }
    set err($name) [need $r out_err_mv $deck]
    puts [format "out_err_mv_$name = %.4f" $err($name)]
    puts [format "iavdd_ua_$name = %.1f" [need $r iavdd_ua $deck]]
    puts [format "ivddl_ua_$name = %.2f" [need $r ivddl_ua $deck]]
    if {$name in {a b}} {
        puts [format "iavdd_pre_ua_$name = %.1f" [need $r iavdd_pre_ua $deck]]
        puts [format "ivddl_pre_ua_$name = %.2f" [need $r ivddl_pre_ua $deck]]
    }
}
# the abort must find the search at bit 3 (tried, bit 4 kept or not) with CK high
if {$code(code_search) < 0 || ($code(code_search) & 15) != 8 || $ck(code_search) != 1} {
    puts stderr "pwrup.tcl: the search read $code(code_search) (CK $ck(code_search)) before the abort, not bit 3 tried with CK high"
    exit 1
}
# CK must be low wherever TRIM_EN is low
set ck_err 0
foreach k {code_avdd_first code_vddl_first code_pwrup code_aborted code_final code_rst code_ref} {
    if {$ck($k) != 0} { set ck_err 1 }
}
puts "ck_err = $ck_err"
set out_err 0
set out_shift 0
foreach name {a b c} {
    set out_err [expr {max($out_err, abs($err($name)))}]
    set out_shift [expr {max($out_shift, abs($err($name) - $err(r)))}]
}
puts "code_err = $code_err"
puts [format "out_err_mv = %.4f" $out_err]
puts [format "out_shift_mv = %.4f" $out_shift]
