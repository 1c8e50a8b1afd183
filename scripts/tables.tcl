# tables.tcl: the datasheet's characterisation tables, written between the markers
# "<!-- tables: begin -->" and "<!-- tables: end -->" of doc/datasheet.md
#   tclsh scripts/tables.tcl EXTRACTED_RUN SCHEMATIC_RUN COMMIT ?SCHEMATIC_COMMIT?
# EXTRACTED_RUN: build/signoff/erdel_sense after `make check`; SCHEMATIC_RUN:
# build/signoff/erdel_sense_schematic after `make schematic`; COMMIT names the runs
# (SCHEMATIC_COMMIT the schematic run, where it is another).

#   tclsh scripts/tables.tcl hs HS_RUN COMMIT
# the high-side variant's tables, between "<!-- tables hs: begin -->" and
# "<!-- tables hs: end -->": HS_RUN is build/signoff/erdel_sense_hs after `make check`.

set hs [expr {[lindex $argv 0] eq "hs"}]
if {$hs} {
    lassign [lrange $argv 1 end] xrun commit
    set srun ""; set scommit ""
    if {$commit eq ""} { puts stderr "usage: tclsh scripts/tables.tcl hs HS_RUN COMMIT"; exit 2 }
} else {
    lassign $argv xrun srun commit scommit
    if {$commit eq ""} { puts stderr "usage: tclsh scripts/tables.tcl EXTRACTED_RUN SCHEMATIC_RUN COMMIT ?SCHEMATIC_COMMIT?"; exit 2 }
    if {$scommit eq ""} { set scommit $commit }
}
set cfg [expr {$hs ? "erdel_sense_hs" : "erdel_sense"}]
set corners {tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold}

proc slurp {f} {
    if {![file exists $f]} { puts stderr "tables: no $f"; exit 1 }
    set fh [open $f]; set t [read $fh]; close $fh; return $t
}

# rows of the limits and the configuration, in their order
set rows {}
foreach f [list signoff/$cfg.limits.toml signoff/erdel_sense/common.toml signoff/erdel_sense/trim.toml] {
    set txt [slurp $f]
    foreach part [split [regsub -all {\n(?=\[)} $txt "\x01"] "\x01"] {
        if {![string match {\[\[spec\]\]*} $part]} continue
        set r [dict create min "" max "" unit "" about "" stretch 0 samples 0 corners ""]
        foreach line [split $part \n] {
            if {[regexp {^(\w+)\s*=\s*"(.*)"} $line - k v]} { dict set r $k $v
            } elseif {[regexp {^(\w+)\s*=\s*(\[.*\])} $line - k v]} { dict set r $k $v
            } elseif {[regexp {^(\w+)\s*=\s*(\S+)} $line - k v]} { dict set r $k $v }
        }
        lappend rows $r
    }
}

# values.csv: row -> list of {where value}
proc values {run} {
    set d [dict create]
    foreach line [lrange [split [string trim [slurp [file join $run spec values.csv]]] \n] 1 end] {
        lassign [split $line ,] row where value
        dict lappend d $row [list $where $value]
    }
    return $d
}

proc median {l} {
    set l [lsort -real $l]; set n [llength $l]
    if {$n % 2} { return [lindex $l [expr {$n / 2}]] }
    return [expr {([lindex $l [expr {$n / 2 - 1}]] + [lindex $l [expr {$n / 2}]]) / 2.0}]
}
proc fmt {v} { return [format %.4g $v] }

# pending rows (signoff/pending) name erdel_sense:spec:ROW or erdel_sense_hs:spec:ROW
set pending {}
foreach line [split [slurp signoff/pending] \n] {
    if {[regexp "^$cfg:spec:(\\w+)" $line - r]} { lappend pending $r }
}

proc table {run source} {
    global rows pending
    set vals [values $run]
    set out [list "| parameter | figure | min | typical | max | limit | unit | status |" "|---|---|---|---|---|---|---|---|"]
    foreach r $rows {
        set name [dict get $r name]
        set lim {}
        if {[dict get $r min] ne ""} { lappend lim ">= [dict get $r min]" }
        if {[dict get $r max] ne ""} { lappend lim "<= [dict get $r max]" }
        set lim [expr {[llength $lim] ? [join $lim ", "] : "none"}]
        set about [expr {[dict get $r about] ne "" ? [dict get $r about] : $name}]
        if {![dict exists $vals $name]} {
            lappend out "| $about | [dict get $r figure] | | | | $lim | [dict get $r unit] | not run on this source |"
            continue
        }
        set vs {}; set typ ""
        foreach wv [dict get $vals $name] {
            lassign $wv where v
            lappend vs $v
            if {$where eq "tt"} { set typ $v }
        }
        if {$typ eq "" || [dict get $r samples] > 0} { set typ [median $vs] }
        set lo [tcl::mathfunc::min {*}$vs]; set hi [tcl::mathfunc::max {*}$vs]
        set ok 1
        if {[dict get $r min] ne "" && $lo < [dict get $r min]} { set ok 0 }
        if {[dict get $r max] ne "" && $hi > [dict get $r max]} { set ok 0 }
        set st [expr {$ok ? "met" : "missed"}]
        if {$lim eq "none"} {
            set st reported
        } elseif {[dict get $r stretch]} { append st " (stretch)" }
        if {!$ok && $name in $pending} { append st " (pending)" }
        set where [expr {[llength $vs] > 1 ? "[llength $vs] values" : [lindex [lindex [dict get $vals $name] 0] 0]}]
        lappend out "| $about | [dict get $r figure] ($where) | [fmt $lo] | [fmt $typ] | [fmt $hi] | $lim | [dict get $r unit] | $st |"
    }
    return [join $out \n]
}

# the model's parameters and the model against the transistors, per corner (model
# bench logs): two tables
proc model_table {run} {
    global corners
    set cols {
        {corner {G (V/V)} {F_T (MHz)} {F_C (MHz)} {PM (deg)} {tau_f (ns)} {R_D} {tau_d (ns)} {SR rise (V/us)} {SR fall (V/us)} {T_SAT low (ns)} {T_SAT high (ns)}}
        {model_g model_f_t_mhz model_f_c_mhz model_pm_deg model_tau_f_ns model_r_d model_tau_d_ns model_sr_rise_vus model_sr_fall_vus model_t_sat_l_ns model_t_sat_h_ns}
        {corner {settle, model (ns)} {settle, transistors (ns)} {difference (%)} {recovery from high, model (ns)} {transistors (ns)} {recovery from low, model (ns)} {transistors (ns)} {larger difference (%)} {swing excess (mV)}}
        {settle_ns_model settle_ns_tran settle_err_pct recovery_hi_ns_model recovery_hi_ns_tran recovery_lo_ns_model recovery_lo_ns_tran recovery_err_pct swing_excess_mv}
    }
    set out {}
    foreach {head keys} $cols {
        lappend out "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"
        foreach c $corners {
            set t [slurp [file join $run spec model $c command.log]]
            set d [dict create]
            foreach {- k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $t] { dict set d $k $v }
            set l "| $c"
            foreach k $keys {
                if {![dict exists $d $k]} { puts stderr "tables: no $k in the model bench at $c"; exit 1 }
                append l " | [fmt [dict get $d $k]]"
            }
            lappend out "$l |"
        }
        lappend out ""
    }
    return [join [lrange $out 0 end-1] \n]
}

if {!$hs} {
set text "<!-- tables: begin -->
<!-- generated by scripts/tables.tcl from the runs named below; do not edit by hand -->

### Extracted leaves

Every leaf extracted from its drawn layout (capacitance only), the routes between
blocks estimated in the levels above: `make check` (the CI run) on commit $commit,
six corners (the trim rows: 30 mismatch samples at tt).

[table $xrun extracted]

### Schematic

Every leaf as drawn in xschem (no wire loads inside the leaves: they went when the
leaves were drawn), the routes between blocks estimated in the levels above: `make
schematic` on commit $scommit. The trim bench (30 samples) is not part of this run:
its rows read 'not run on this source'.

[table $srun schematic]

### Model

The real-number model (model/csa_model.sv) with its parameters from the block
simulations of the model bench at each corner (extracted leaves), against the
transistors' settling, worst of codes 0, 16 and 31, and their recovery from each
rail: `make check` on commit $commit.

[model_table $xrun]

<!-- tables: end -->"
}

# figures beyond the rows: char bench per corner, idle VDDL current at tt
proc char_table {run} {
    global corners
    set keys {noise_100k_nv noise_1m_nv noise_rms_uv psrr_100k_db psrr_1m_db cmrr_100k_db cmrr_1m_db vin_min_mv vin_max_mv vout_min_v vout_max_v}
    set out [list "| corner | noise 100 kHz (nV/rtHz) | noise 1 MHz (nV/rtHz) | noise 10 Hz-10 MHz (uV rms) | PSRR 100 kHz (dB) | PSRR 1 MHz (dB) | CMRR 100 kHz (dB) | CMRR 1 MHz (dB) | input min (mV) | input max (mV) | OUT min (V) | OUT max (V) |" "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach c $corners {
        set t [slurp [file join $run spec char $c run.log]]
        set l "| $c"
        foreach k $keys {
            if {![regexp -line "^$k = (\\S+)$" $t - v]} { puts stderr "tables: no $k in the char bench at $c"; exit 1 }
            append l " | [fmt $v]"
        }
        lappend out "$l |"
    }
    set t [slurp [file join $run spec supply tt run.log]]
    if {![regexp -line {^ivddl_ua = (\S+)$} $t - iv]} { puts stderr "tables: no ivddl_ua in the supply bench"; exit 1 }
    lappend out "" "Idle VDDL current at tt (supply bench, trim idle, engine's outputs static; the engine's own cells are not in this run): [fmt $iv] uA."
    lappend out "" "Noise: input-referred, an estimate from .noise (ngspice has no periodic noise analysis; the comparator is held in reset), the bench's 50 Ohm sources' own noise included."
    lappend out "" "Input range: where the incremental gain stays within 1% of its value at 50 mV (SNSP swept, SNSN at 0 V); OUT min and max are OUT at those ends."
    return [join $out \n]
}

# doc/datasheet.md with the part between the markers <!-- NAME: begin --> and
# <!-- NAME: end --> (the markers included) replaced by text
proc splice {name text} {
    set ds [slurp doc/datasheet.md]
    set a [string first "<!-- $name: begin -->" $ds]
    set end "<!-- $name: end -->"
    set b [string first $end $ds]
    if {$a < 0 || $b < 0} { puts stderr "tables: doc/datasheet.md has no $name markers"; exit 1 }
    set ds "[string range $ds 0 [expr {$a - 1}]]$text[string range $ds [expr {$b + [string length $end]}] end]"
    set fh [open doc/datasheet.md w]; puts -nonewline $fh $ds; close $fh
}

if {$hs} {
    set text "<!-- tables hs: begin -->
<!-- generated by scripts/tables.tcl from the run named below; do not edit by hand -->

#### Rows

The variant's own leaves (gain_net_hs, csa_core_hs, stage2_hs) as drawn in xschem,
the ground side's comparator, shifters and bias extracted from their layouts, the
routes between blocks estimated in the levels above, sense inputs at V_CM = AVDD:
`make check` (the CI run) on commit $commit, signoff/erdel_sense_hs.toml, six
corners (the trim rows: 30 mismatch samples at tt).

[table $xrun mixed]

#### Model

The real-number model with its parameters from the variant's own block simulations
(model/blocks.sp at each corner), against the transistors: the same run.

[model_table $xrun]

#### Figures beyond the rows

[char_table $xrun]

<!-- tables hs: end -->"
    splice "tables hs" $text
    puts "tables: doc/datasheet.md updated (high-side variant)"
    exit 0
}

splice char "<!-- char: begin -->\n<!-- generated by scripts/tables.tcl -->\n\n[char_table $xrun]\n\n<!-- char: end -->"
splice tables $text
puts "tables: doc/datasheet.md updated"
