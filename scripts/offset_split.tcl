# offset_split.tcl: the offset budget by contributor, on the schematic at tt
# (benches/offset_split.sp, seeds 1..100: the mismatch set's 30 and 70 more), with
# mismatch on one group of devices at a time (the kit's mm_ok = 0 on every other
# device); written as
#   tclsh scripts/offset_split.tcl OUT_MD
# Runs outside sign-off, with its own tt header in the form signoff writes for a
# sample (the kit's *_mismatch sections, .option seed=N). SIDE picks the macro:
# ground (default, benches/ground_side.spice) or high (the high-side variant,
# benches/high_side.spice, sense inputs at V_CM = AVDD).
#   tclsh scripts/offset_split.tcl OUT_MD ?SEEDS? ?SIDE?

set root [file normalize [file join [file dirname [info script]] ..]]
set md [lindex $argv 0]
if {$md eq ""} { puts stderr "usage: tclsh scripts/offset_split.tcl OUT_MD"; exit 2 }
set pdk $::env(PDK_ROOT)/ihp-sg13g2
set work [file join $root build offset_split]
file delete -force $work
file mkdir $work
set seeds [expr {[llength $argv] > 1 ? [lindex $argv 1] : 100}]
set side [expr {[llength $argv] > 2 ? [lindex $argv 2] : "ground"}]
if {$side ni {ground high}} { puts stderr "offset_split: SIDE is ground or high"; exit 2 }

# groups: cell and device names (regexp) whose mismatch stays on
if {$side eq "ground"} {
    set groups {
        all       {.* .*}
        pair      {csa_core {^XMP[AB]$}}
        mirror    {csa_core {^XMN[AB]$}}
        degen     {csa_core {^Xxleg}}
        network   {gain_net .*}
        bias      {{bias_dist|stage2} .* csa_core {^XMT$}}
        comp      {cmp_strongarm .*}
    }
    set about {
        all     "every device"
        pair    "input pair (csa_core XMPA, XMPB)"
        mirror  "mirror load (csa_core XMNA, XMNB)"
        degen   "degeneration, trim segments and switches (csa_core trim legs)"
        network "gain network (gain_net)"
        bias    "tail, bias and second stage (XMT, bias_dist, stage2)"
        comp    "comparator (cmp_strongarm)"
    }
    set cells {bias_dist csa_core stage2 gain_net cmp_strongarm ls_up ls_dn}
} else {
    set groups {
        all       {.* .*}
        pair      {csa_core_hs {^XMN[AB]$}}
        mirror    {csa_core_hs {^XMP[AB]$}}
        degen     {csa_core_hs {^Xxleg}}
        network   {gain_net_hs .*}
        bias      {{bias_dist|stage2_hs} .* csa_core_hs {^X(MT|MBP|MBN)$}}
        comp      {cmp_strongarm .*}
    }
    set about {
        all     "every device"
        pair    "input pair (csa_core_hs XMNA, XMNB)"
        mirror  "mirror load (csa_core_hs XMPA, XMPB)"
        degen   "degeneration, trim segments and switches (csa_core_hs trim legs)"
        network "gain network (gain_net_hs)"
        bias    "tail, bias and second stage (XMT and its bias, bias_dist, stage2_hs)"
        comp    "comparator (cmp_strongarm)"
    }
    set cells {bias_dist csa_core_hs stage2_hs gain_net_hs cmp_strongarm ls_up ls_dn}
}
set kinds {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos rsil rppd rhigh cap_cmim}

# the cells with mm_ok = 0 on every device outside the group
proc cells_for {group} {
    global root cells kinds groups
    set keep [dict get $groups $group]
    set out {}
    foreach c $cells {
        set fh [open [file join $root build netlist $c.spice]]; set lines [split [read $fh] \n]; close $fh
        foreach line $lines {
            set f [regexp -all -inline {\S+} $line]
            set on 0
            foreach {cre dre} $keep {
                if {[regexp "^($cre)\$" $c] && [regexp $dre [lindex $f 0]]} { set on 1 }
            }
            set kind ""
            foreach w $f { if {$w in $kinds} { set kind $w } }
            if {[string match X* $line] && $kind ne "" && !$on} { append line " mm_ok=0" }
            lappend out $line
        }
    }
    return [join $out \n]
}

set fh [open [file join $root benches offset_split.sp]]; set body [read $fh]; close $fh
set body [string map [list {$ROOT} $root] $body]
set title [lindex [split $body \n] 0]
set rest [join [lrange [split $body \n] 1 end] \n]
set fh [open [file join $work .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
foreach o {mosvar psp103 psp103_nqs r3_cmc} { puts $fh "osdi $pdk/libs.tech/ngspice/osdi/$o.osdi" }
close $fh
set decks {}
dict for {g -} $groups {
    set fh [open [file join $work cells_$g.spice] w]; puts $fh [cells_for $g]; close $fh
    for {set s 1} {$s <= $seeds} {incr s} {
        set d [file join $work ${g}_$s.sp]
        set fh [open $d w]
        puts $fh $title
        foreach {lib sec} {cornerMOSlv mos_tt_mismatch cornerMOShv mos_tt_mismatch cornerRES res_typ_mismatch cornerCAP cap_typ_mismatch cornerHBT hbt_typ_mismatch cornerDIO dio_tt} {
            puts $fh ".lib $pdk/libs.tech/ngspice/models/$lib.lib $sec"
        }
        puts $fh ".option seed=$s\n.temp 27\n.param vdd=3.3\n.param vddl=1.2"
        puts $fh ".include [file join $root benches ${side}_side.spice]"
        puts $fh ".include [file join $work cells_$g.spice]"
        puts $fh $rest
        close $fh
        lappend decks [file tail $d]
    }
}
# four runs at a time, one thread each
cd $work
if {[catch {exec sh -c "printf '%s\\n' $decks | xargs -P 4 -I{} sh -c 'ngspice -b {} > {}.log 2> {}.err'"} msg]} {
    puts stderr "offset_split: a run failed: $msg"; exit 1
}
proc stats {l} {
    set n [llength $l]; set m 0.0
    foreach v $l { set m [expr {$m + $v}] }
    set m [expr {$m / $n}]; set q 0.0
    foreach v $l { set q [expr {$q + ($v - $m) ** 2}] }
    return [list $m [expr {sqrt($q / ($n - 1))}]]
}
dict for {g -} $groups {
    set off($g) {}; set thr($g) {}
    for {set s 1} {$s <= $seeds} {incr s} {
        set fh [open ${g}_$s.sp.log]; set t [read $fh]; close $fh
        if {![regexp -line {^off_mv = (\S+)$} $t - o] || ![regexp -line {^thr_mv = (\S+)$} $t - h]
            || ![string is double -strict $o] || ![string is double -strict $h]} {
            puts stderr "offset_split: ${g}_$s printed no off_mv or thr_mv"; exit 1
        }
        lappend off($g) $o; lappend thr($g) $h
    }
}
set rev [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain -- design benches scripts] ne ""} { append rev " with uncommitted changes to the design, benches or scripts" }
set fh [open [file join $root $md] w]
puts $fh "# Offset budget by contributor (generated)\n"
puts $fh "Written by `make offset-split` on commit $rev (scripts/offset_split.tcl, benches/offset_split.sp): the"
puts $fh "schematic of every leaf of the [expr {$side eq "ground" ? "ground-side macro" : "high-side variant (sense inputs at V_CM = AVDD)"}] at tt, 27 C, seeds 1 to $seeds, with the kit's mismatch on one"
puts $fh "group of devices at a time (mm_ok = 0 on every other device; a group's draws are not"
puts $fh "those of the same seed in the full run). Offset: (OUT - 0.4 V)/5 at the sense input,"
puts $fh "code 16, inputs shorted at the common mode, from an operating point. Comparator: the threshold of"
puts $fh "a copy of cmp_strongarm in reset, where its second preamp balances (DC sweep of its"
puts $fh "OUT-side input against VREF); the latch's own offset, divided by the preamps' gain,"
puts $fh "is not in it. Mean and standard deviation over the $seeds draws.\n"
puts $fh "| group | amplifier offset, mean (mV) | sigma (mV) | comparator threshold at OUT, mean (mV) | sigma (mV) | comparator sigma at the sense input (mV) |"
puts $fh "|---|---|---|---|---|---|"
set rss 0.0
dict for {g -} $groups {
    lassign [stats $off($g)] om os
    lassign [stats $thr($g)] tm ts
    puts $fh [format "| %s | %+.3f | %.3f | %+.3f | %.3f | %.3f |" [dict get $about $g] $om $os $tm $ts [expr {$ts / 5.0}]]
    if {$g ne "all"} { set rss [expr {$rss + $os ** 2}] }
}
puts $fh [format "\nRoot sum square of the groups' amplifier sigmas: %.3f mV (every device at once: the first row)." [expr {sqrt($rss)}]]
close $fh
puts "offset_split: wrote $md"
