# crossings.tcl: the crossing corners and common modes outside CI. Runs each
# block's shortest benches once at every crossing corner with `signoff sim`, for
# the ground-side macro and for the high-side variant, the variant's benches also at
# two more common modes, and its vcm bench over the mismatch set; writes
# doc/crossings.md from what signoff printed, every row met or missed and every run
# that failed.
#   tclsh scripts/crossings.tcl [OUT.md]
# Each run has its own folder (build/crossings/PART.BENCH.CORNER); the corners of
# one bench run one after another, different benches side by side.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out [expr {$argc ? [lindex $argv 0] : "doc/crossings.md"}]
set crossing {ss_bcs_hot ss_bcs_cold ff_wcs_hot sf_cold fs_hot}
set locked {tt ss_hot ss_cold ff_cold ff_hot ff_wcs_cold}
# part: its configuration, corners ("" for a mismatch bench, which signoff runs at
# tt over the samples its rows name) and benches
set parts [list \
    ground   crossings/crossings.toml      $crossing {gain loop settle top} \
    hs       crossings/hs.toml             $crossing {gain loop settle top} \
    hs_2v0   crossings/hs_vcm_2v0.toml     $locked   {gain loop settle} \
    hs_0v3   crossings/hs_vcm_avdd_0v3.toml $locked  {gain loop settle} \
    hs_vcm   crossings/hs.toml             {""}      {vcm}]
set about {
    ground "the ground-side macro (crossings/crossings.toml: signoff/erdel_sense.toml and the five crossing corners)"
    hs     "the high-side variant at V_CM = AVDD (crossings/hs.toml: signoff/erdel_sense_hs.toml and the five crossing corners)"
    hs_2v0 "the high-side variant at V_CM = 2.0 V, the six corners of its sign-off (crossings/hs_vcm_2v0.toml)"
    hs_0v3 "the high-side variant at V_CM = AVDD - 0.3 V, the six corners of its sign-off (crossings/hs_vcm_avdd_0v3.toml)"
    hs_vcm "the high-side variant trimmed at V_CM = AVDD, its offset at 27 C at V_CM = 2.0 V and AVDD - 0.3 V, 30 mismatch samples at tt (crossings/hs.toml, bench vcm)"
}
set benches {
    gain   "amplifier (core, stage 2, gain network, bias): DC gain, pair headroom"
    loop   "amplifier: phase margin, crossover"
    settle "amplifier: 1% settling, overshoot"
    top    "whole circuit: comparator, level shifters and engine trim at the corner, then the ramp"
    vcm    "the search at V_CM = AVDD, then the trimmed code's offset at the other common modes"
}

# the tree the runs see, before anything is written
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git status --porcelain --untracked-files=no]] eq "" ? "" : " (with uncommitted changes)"}]
file delete -force build/crossings
file mkdir build/crossings
# one shell job per part and bench: its corners in turn, each run's output in its
# own log; a mismatch bench runs its samples four at a time
set jobs {}
foreach {p config corners bl} $parts {
    foreach b $bl {
        set script ""
        foreach c $corners {
            set tag [expr {$c eq "" ? "$p.$b.tt" : "$p.$b.$c"}]
            set opt [expr {$c eq "" ? "-j 4" : "--corner $c"}]
            append script "signoff sim $config $b $opt --out build/crossings/$tag > build/crossings/$tag.log 2>&1;"
            append script " echo \$? > build/crossings/$tag.rc;"
        }
        lappend jobs [open "|sh -c [list $script]" r]
    }
}
foreach j $jobs { catch {close $j} }

# stretch rows (printed, gate nothing): from every configuration file
set stretch {}
foreach f [glob signoff/*.toml signoff/*/*.toml crossings/*.toml] {
    set fh [open $f]; set t [read $fh]; close $fh
    foreach part [split [regsub -all {\n(?=\[)} $t "\x01"] "\x01"] {
        if {[string match {\[\[spec\]\]*} $part] && [regexp -line {^stretch\s*=\s*true} $part]
            && [regexp -line {^name\s*=\s*"([^"]+)"} $part - n]} { lappend stretch $n }
    }
}

set rows {}
set fails {}
foreach {p config corners bl} $parts {
    foreach b $bl {
        foreach c $corners {
            set tag [expr {$c eq "" ? "$p.$b.tt" : "$p.$b.$c"}]
            set log build/crossings/$tag.log
            set rc 1
            catch { set fh [open build/crossings/$tag.rc]; set rc [string trim [read $fh]]; close $fh }
            set text ""
            catch { set fh [open $log]; set text [read $fh]; close $fh }
            set n 0
            foreach line [split $text \n] {
                # "met: ..." on extracted netlists, "met on the schematic: ..." otherwise;
                # a stretch row with no limit is "measured"
                if {[regexp {^row (\S+), (met|missed|measured)(?: on the ([^:]+))?: (\S+) (.*?) at (tt sample \d+|\S+)(; (.*))?$} $line - row state src fig rest corner - spread]} {
                    regsub {\s*\(.*\)$} $rest {} unit
                    set bound ""
                    regexp {\((.*)\)} $rest - bound
                    set at [expr {$state eq "measured" ? "printed" : "worst"}]
                    if {$c eq ""} { set cn "tt, 30 samples ($at: $corner; $spread)" } else { set cn $c }
                    lappend rows [list $p $b $cn $row $state $fig $unit $bound]
                    incr n
                }
            }
            if {$rc != 0 || $n == 0} {
                set last [lindex [split [string trim $text] \n] end]
                lappend fails [list $p $b [expr {$c eq "" ? "tt" : $c}] $rc $last]
            }
        }
    }
}

set fh [open $out w]
puts $fh "# erdel-sense: crossing corners and common modes"
puts $fh ""
puts $fh "Generated by scripts/crossings.tcl (`make crossings`); do not edit. Written"
# the cells that signoff names as simulated without a layout ("Schematic of ...")
set plain {}
foreach f [glob -nocomplain build/crossings/*.log] {
    set fh2 [open $f]; set t [read $fh2]; close $fh2
    foreach {- l} [regexp -all -inline -line {Schematic of ([^;]+);} $t] {
        foreach c [split $l ,] { lappend plain [string trim $c] }
    }
}
set plain [lsort -unique $plain]
puts $fh "[clock format [clock seconds] -format {%Y-%m-%d} -gmt 1] from `signoff sim CONFIG BENCH --corner C`, one run"
puts $fh "a bench and corner (the vcm bench: one run a mismatch sample), on commit $commit$dirty"
puts $fh "and the netlists that `make` built, the routes between blocks estimated in the levels"
puts $fh "above. The cells with a layout are simulated **extracted**; signoff's own lines say"
puts $fh "\"on the schematic\" for a row whose deck also holds a cell with none:"
puts $fh "[expr {[llength $plain] ? [join $plain {, }] : {none here}}]. Not part of CI."
puts $fh ""
puts $fh "Crossing corners (crossings/crossings.toml, crossings/hs.toml): ss_bcs_hot and"
puts $fh "ss_bcs_cold (ss devices, bcs resistors and capacitors, 3.0 V), ff_wcs_hot (ff, wcs,"
puts $fh "3.0 V), sf_cold (slow NMOS, fast PMOS, 3.0 V, -40 C, VDDL 1.08 V) and fs_hot (fast"
puts $fh "NMOS, slow PMOS, 3.0 V, 125 C); typical passives where none is named. The sixth"
puts $fh "crossing, ff_wcs_cold (ff, wcs, 3.6 V, -40 C), failed the loop bench once"
puts $fh "(doc/failures.md item 30) and is a corner of both sign-off configurations, judged"
puts $fh "in CI. The high-side variant's common modes other than AVDD run at the six corners"
puts $fh "of its sign-off; its trim stays at V_CM = AVDD, as the tester trims."
puts $fh ""
puts $fh "| part | what it is |"
puts $fh "|---|---|"
foreach {p -} $about { puts $fh "| $p | [dict get $about $p] |" }
puts $fh ""
puts $fh "| bench | what it covers |"
puts $fh "|---|---|"
foreach {b what} $benches { puts $fh "| $b | $what |" }
puts $fh ""
puts $fh "## Rows"
puts $fh ""
puts $fh "| part | bench | corner | row | state | figure | limit |"
puts $fh "|---|---|---|---|---|---|---|"
foreach r $rows {
    lassign $r p b c row state fig unit bound
    set st [expr {$state eq "missed" ? "**missed**" : $state}]
    if {$row in $stretch} { append st " (stretch, gates nothing)" }
    puts $fh "| $p | $b | $c | $row | $st | $fig $unit | $bound |"
}
puts $fh ""
puts $fh "## Runs that failed or printed no row"
puts $fh ""
if {[llength $fails]} {
    puts $fh "| part | bench | corner | exit | last line |"
    puts $fh "|---|---|---|---|---|"
    foreach f $fails {
        lassign $f p b c rc last
        puts $fh "| $p | $b | $c | $rc | [string map {| /} $last] |"
    }
} else {
    puts $fh "None."
}
close $fh
set missed 0
foreach r $rows { if {[lindex $r 4] eq "missed" && [lindex $r 3] ni $stretch} { incr missed } }
puts "crossings: [llength $rows] rows, $missed binding rows missed, [llength $fails] runs failed; written to $out"
