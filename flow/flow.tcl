# flow: the stock ORFS flow of trim_engine into $SIGNOFF_DIR, then the routed design
# timed at the slow and at the fast corner, one corner per openroad session
proc fail {msg} { puts stderr "flow: $msg"; exit 1 }
foreach v {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
}
set here [file dirname [file normalize [info script]]]
set out  [file normalize $::env(SIGNOFF_DIR)]
set work $out/orfs
file mkdir $work
cd $work

# 1. synthesis to routed and filled layout, every output under $work
if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$here/config.mk \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 finish >& $out/orfs.log}]} {
    fail "the ORFS flow failed: see $out/orfs.log"
}
set res $work/results/ihp-sg13g2/trim_engine/base
set log $work/logs/ihp-sg13g2/trim_engine/base
foreach f [list $res/6_final.odb $res/6_final.spef $log/5_2_route.json] {
    if {![file exists $f]} { fail "missing $f" }
}

# 2. routing violations: the detailed router's DRC count and antenna-violating nets
set fh [open $log/5_2_route.json]; set json [read $fh]; close $fh
set viol 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![regexp "\"$key\"\\s*:\\s*(\\d+)" $json -> n]} { fail "no $key in 5_2_route.json" }
    incr viol $n
}

# 3. slack at each corner, with the kit's Liberty
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set ::env(STA_ODB)  $res/6_final.odb
set ::env(STA_SPEF) $res/6_final.spef
set ::env(STA_SDC)  $here/constraint.sdc
foreach {corner file} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set ::env(STA_LIB) $lib/$file
    if {[catch {exec openroad -exit -no_init -threads 1 $here/sta.tcl >& $out/sta_$corner.log}]} {
        fail "timing at $corner failed: see $out/sta_$corner.log"
    }
    set fh [open $out/sta_$corner.log]; set rpt [read $fh]; close $fh
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack = (-?\[0-9.\]+)$" $rpt -> s] || abs($s) > 1e6} {
            fail "no $check slack at $corner in sta_$corner.log"
        }
        set slack($check,$corner) $s
    }
}

puts "route_violations = $viol"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $slack(setup,$corner)"
    puts "hold_slack_${corner}_ns = $slack(hold,$corner)"
}
