# montecarlo.tcl: the mismatch record of the trim, from the run folder of `make montecarlo`
#   tclsh scripts/montecarlo.tcl RUN_FOLDER OUT_MD OUT_PNG
# OUT_PNG "-" draws no histogram: for tests/montecarlo.test only, the Makefile never passes it.

package require math::special

namespace eval mc {
    variable sets {tt mc_ss mc_ff}
    # trimmed offsets: label, signed line, absolute line, limit (mV)
    variable temps {
        27  offset_27_signed_mv   offset_27_mv   1.0
        -40 offset_cold_signed_mv offset_cold_mv 1.5
        125 offset_hot_signed_mv  offset_hot_mv  1.5
    }
    variable bin 0.1
    variable conf 0.95
}

# a finite number, as the bench prints it
proc mc::number {v} {
    expr {[string is double -strict $v] && ![regexp -nocase {inf|nan} $v]}
}

# one sample: its name, number, figures, and why it has no trimmed offset ("" if it has)
proc mc::sample {dir} {
    variable temps
    set name [file tail $dir]
    regexp {_(\d+)$} $name - k
    set values [dict create]
    set log [file join $dir command.log]
    if {![file exists $log]} { return [dict create name $name k $k values $values why "no command.log"] }
    set fh [open $log]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set why ""
    if {[string trim $text] eq ""} {
        set why "command.log is empty"
    } elseif {[string index $text end] ne "\n"} {
        # a cut log: its last line may be a cut number, so it is not read
        set why "command.log is cut, no final newline"
        set lines [lrange $lines 0 end-1]
    }
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - key v] && [number $v]} {
            if {[dict exists $values $key] && $why eq ""} { set why "$key is printed twice" }
            if {![dict exists $values $key]} { dict set values $key $v }
        } elseif {[string match "*no trimmed offset is printed*" $line]} {
            if {$why eq ""} { set why "the bench printed no trimmed offset" }
        } elseif {$why eq ""} {
            set why "unparsed line: [string range [string trim $line] 0 79]"
        }
    }
    foreach key {trim_done trim_array_ok} {
        if {$why eq "" && !([dict exists $values $key] && [dict get $values $key] == 1)} {
            set why "$key is missing or not 1"
        }
    }
    foreach {t s a l} $temps {
        if {$why ne ""} break
        if {![dict exists $values $s] || ![dict exists $values $a]} {
            set why "no $s or $a line"
        } elseif {abs(abs([dict get $values $s]) - [dict get $values $a]) > 2e-4} {
            set why "$s and $a differ in magnitude"
        }
    }
    dict create name $name k $k values $values why $why
}

# a set's samples, in order; a missing set, no sample or a gap in the numbers is an error
proc mc::samples {run set} {
    set dir [file join $run $set spec trim]
    if {![file isdirectory $dir]} { error "montecarlo: no folder $dir: the set $set is missing" }
    set found {}
    foreach d [glob -nocomplain -types d -directory $dir ${set}_sample_*] {
        if {[regexp "^[string map {. \\.} $set]_sample_(\\d+)\$" [file tail $d] - k]} { lappend found [list $k $d] }
    }
    if {![llength $found]} { error "montecarlo: no sample in $dir (no folder ${set}_sample_K)" }
    set found [lsort -integer -index 0 $found]
    set prev ""
    set out {}
    foreach f $found {
        lassign $f k d
        if {$prev ne "" && $k != $prev + 1} { error "montecarlo: the samples of $set skip from $prev to $k in $dir" }
        set prev $k
        lappend out [sample $d]
    }
    return $out
}

# the value of key in each sample that has it; trimmed figures only where the sample has an offset
proc mc::values {samples key {trimmed 1}} {
    set out {}
    foreach s $samples {
        if {$trimmed && [dict get $s why] ne ""} continue
        if {[dict exists $s values $key]} { lappend out [dict get $s values $key] }
    }
    return $out
}

# n, mean, sigma (n - 1), worst (largest magnitude, signed); "" where undefined
proc mc::stats {xs} {
    set n [llength $xs]
    if {!$n} { return [list 0 "" "" ""] }
    set m 0.0
    set w [lindex $xs 0]
    foreach x $xs {
        set m [expr {$m + $x}]
        if {abs($x) > abs($w)} { set w $x }
    }
    set m [expr {$m / $n}]
    if {$n < 2} { return [list $n $m "" $w] }
    set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) ** 2}] }
    list $n $m [expr {sqrt($q / ($n - 1))}] $w
}

# samples beyond a limit: count, the samples with no offset, the samples beyond it
proc mc::beyond {samples key limit} {
    set none {}; set over {}
    foreach s $samples {
        if {[dict get $s why] ne ""} {
            lappend none [dict get $s name]
        } elseif {abs([dict get $s values $key]) > $limit} {
            lappend over [list [dict get $s name] [dict get $s values $key]]
        }
    }
    list [expr {[llength $none] + [llength $over]}] $none $over
}

# P(X <= k) for X binomial(n, p)
proc mc::binom_cdf {k n p} {
    if {$k >= $n || $p <= 0.0} { return 1.0 }
    if {$p >= 1.0} { return 0.0 }
    set sum 0.0
    set lc 0.0
    for {set i 0} {$i <= $k} {incr i} {
        if {$i > 0} { set lc [expr {$lc + log($n - $i + 1) - log($i)}] }
        set sum [expr {$sum + exp($lc + $i * log($p) + ($n - $i) * log(1.0 - $p))}]
    }
    return $sum
}

# one-sided upper bound on the fraction, k seen in n (Clopper-Pearson):
# the p at which k or fewer has probability 1 - conf
proc mc::cp_upper {k n {conf 0.95}} {
    if {$k >= $n} { return 1.0 }
    set lo 0.0; set hi 1.0
    for {set i 0} {$i < 80} {incr i} {
        set p [expr {($lo + $hi) / 2.0}]
        if {[binom_cdf $k $n $p] > 1.0 - $conf} { set lo $p } else { set hi $p }
    }
    expr {($lo + $hi) / 2.0}
}

# P(x > L) + P(x < -L) for x normal(m, s)
proc mc::beyond_normal {m s L} {
    set r [expr {sqrt(2.0) * $s}]
    expr {0.5 * [math::special::erfc [expr {($L - $m) / $r}]] + 0.5 * [math::special::erfc [expr {($L + $m) / $r}]]}
}

# two significant digits, no exponent
proc mc::sig2 {x} {
    lassign [split [format %.1e $x] e] mant e
    scan $e %d e
    format %.[expr {max(0, 1 - $e)}]f [expr {$mant * 10.0 ** $e}]
}

# a fraction, in ppm under 1%; math::special's erfc loses accuracy past x = 5
# (about 1e-12), so anything under 0.01 ppm is printed as such
proc mc::fraction {f} {
    if {$f >= 0.01} { return [sig2 $f] }
    if {$f * 1e6 < 0.01} { return "< 0.01 ppm" }
    return "[sig2 [expr {$f * 1e6}]] ppm"
}

proc mc::mv {x {signed 1}} {
    if {$x eq ""} { return - }
    format [expr {$signed ? "%+.3f" : "%.3f"}] $x
}

# path of file as seen from folder
proc mc::relative {file folder} {
    set f [file split [file normalize $file]]
    set d [file split [file normalize $folder]]
    set i 0
    while {$i < [llength $d] && [lindex $f $i] eq [lindex $d $i]} { incr i }
    file join {*}[lrepeat [expr {[llength $d] - $i}] ..] {*}[lrange $f $i end]
}

proc mc::stamp {file} {
    if {![file exists $file]} { error "montecarlo: no $file (make montecarlo writes it)" }
    set fh [open $file]; set t [string trim [read $fh]]; close $fh
    if {![string is integer -strict $t]} { error "montecarlo: $file holds '$t', not `date +%s`" }
    return $t
}

# the netlist line of signoff's printout for a set
proc mc::netlists {run set} {
    set log [file join $run $set.log]
    if {![file exists $log]} { return "not known (no $set.log)" }
    set fh [open $log]; set t [read $fh]; close $fh
    if {![regexp -line {^Not a sign-off\. (.*?);} $t - n]} { return "not known ($set.log names none)" }
    return $n
}

proc mc::tree {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} rev]} { return "an unknown commit (no git)" }
    if {[catch {exec git --no-optional-locks -C $root status --porcelain -- design benches scripts crossings signoff} st]} {
        return "commit $rev"
    }
    if {$st ne ""} { return "commit $rev with uncommitted changes to the design, benches, scripts or configurations" }
    return "commit $rev"
}

# histogram counts, one file a temperature, and the gnuplot picture of them
proc mc::histogram {run by_set png} {
    variable sets; variable temps; variable bin
    set dir [file join $run hist]
    file mkdir $dir
    set ks {}
    set lmax 0.0
    foreach {t s a l} $temps {
        set lmax [expr {max($lmax, $l)}]
        foreach set $sets {
            foreach v [values [dict get $by_set $set] $s] {
                set k [expr {int(floor($v / $bin + 1e-9))}]
                dict incr count($t) "$set $k"
                lappend ks $k
            }
        }
    }
    set k0 [expr {int(floor(-$lmax / $bin)) - 2}]
    set k1 [expr {int(ceil($lmax / $bin)) + 1}]
    if {[llength $ks]} {
        set k0 [expr {min($k0, [tcl::mathfunc::min {*}$ks] - 1)}]
        set k1 [expr {max($k1, [tcl::mathfunc::max {*}$ks] + 1)}]
    }
    set top 1
    set files {}
    foreach {t s a l} $temps {
        set f [file join $dir offset_$t.dat]
        set fh [open $f w]
        puts $fh "# signed offset at $t C, bins of $bin mV: bin centre (mV), parts in $sets"
        for {set k $k0} {$k <= $k1} {incr k} {
            set row [format %.3f [expr {($k + 0.5) * $bin}]]
            set sum 0
            foreach set $sets {
                set c [expr {[info exists count($t)] && [dict exists $count($t) "$set $k"] ? [dict get $count($t) "$set $k"] : 0}]
                append row " $c"
                incr sum $c
            }
            set top [expr {max($top, $sum)}]
            puts $fh $row
        }
        close $fh
        lappend files $t $f $l
    }
    if {$png eq "-"} { return $dir }

    # stacked boxes: each set drawn over the sum of those after it
    set colours {tt #1f4e9c mc_ss #2e8b57 mc_ff #d68910}
    set gp [file join $dir hist.gp]
    set fh [open $gp w]
    puts $fh "set terminal pngcairo size 900,1000 font ',11'"
    puts $fh "set output '[file normalize $png]'"
    puts $fh "set multiplot layout 3,1 title 'Trimmed offset at the sense input, signed (bins of $bin mV)' noenhanced"
    puts $fh "set style fill solid 0.85 border rgb 'black'"
    puts $fh "set boxwidth $bin absolute"
    puts $fh [format "set xrange \[%.2f:%.2f\]" [expr {$k0 * $bin}] [expr {($k1 + 1) * $bin}]]
    puts $fh "set yrange \[0:[expr {$top + 1}]\]"
    puts $fh "set xtics 0.5\nset mxtics 5\nset ytics [expr {max(1, int(ceil($top / 5.0)))}]"
    puts $fh "set grid xtics ytics\nset key outside right top noenhanced\nset ylabel 'parts'"
    set n 0
    foreach {t f l} $files {
        incr n
        puts $fh "set title '$t C, limit +-$l mV (dashed)' noenhanced"
        puts $fh "set arrow 1 from -$l, graph 0 to -$l, graph 1 nohead dt 2 lw 2 lc rgb '#c0392b' front"
        puts $fh "set arrow 2 from $l, graph 0 to $l, graph 1 nohead dt 2 lw 2 lc rgb '#c0392b' front"
        if {$n == 3} { puts $fh "set xlabel 'offset (mV)'" }
        set plots {}
        for {set i [llength $sets]} {$i >= 1} {incr i -1} {
            set cols [lmap j [lrange {2 3 4 5 6} 0 $i-1] {string cat \$ $j}]
            set set [lindex $sets $i-1]
            lappend plots "'$f' using 1:([join $cols +]) with boxes lc rgb '[dict get $colours $set]' title '$set'"
        }
        puts $fh "plot [join $plots {, }]"
    }
    puts $fh "unset multiplot"
    close $fh
    file delete $png
    if {[auto_execok gnuplot] eq ""} { error "montecarlo: no gnuplot (make gnuplot installs it)" }
    if {[catch {exec gnuplot $gp 2>@ stderr} msg]} { error "montecarlo: gnuplot failed on $gp: $msg" }
    if {![file exists $png] || [file size $png] == 0} { error "montecarlo: gnuplot wrote no $png" }
    set fh [open $png rb]; set magic [read $fh 4]; close $fh
    if {$magic ne "\x89PNG"} { error "montecarlo: $png is not a PNG" }
    return $dir
}

proc mc::main {argv} {
    variable sets; variable temps; variable conf
    if {[llength $argv] != 3} { error "usage: tclsh scripts/montecarlo.tcl RUN_FOLDER OUT_MD OUT_PNG" }
    lassign $argv run md png
    set root [file normalize [file join [file dirname [info script]] ..]]

    # the run
    set t0 [stamp [file join $run start]]
    set t1 [stamp [file join $run end]]
    if {$t1 < $t0} { error "montecarlo: $run/end is before $run/start" }
    set by_set [dict create]
    foreach set $sets { dict set by_set $set [samples $run $set] }
    set dir [histogram $run $by_set $png]

    set o {}
    set cmd "tclsh scripts/montecarlo.tcl $run $md $png"
    set how [expr {[info exists ::env(MAKELEVEL)] ? ", run by make" : ", run by hand"}]
    lappend o "# Mismatch record of the trim (generated)" ""
    lappend o "Generated file, do not edit: written by `$cmd`$how, on\
        [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the run folder `$run` ([tree $root])."
    lappend o "The run went from [clock format $t0 -format {%Y-%m-%d %H:%M} -gmt 1] to\
        [clock format $t1 -format {%Y-%m-%d %H:%M} -gmt 1] UTC: wall time [format %.1f [expr {($t1 - $t0) / 60.0}]] min."
    set parts {}
    set nets {}
    foreach set $sets {
        set ss [dict get $by_set $set]
        lappend parts "$set, [llength $ss] samples ([dict get [lindex $ss 0] k] to [dict get [lindex $ss end] k])"
        lappend nets "$set: [netlists $run $set]"
    }
    if {[llength [lsort -unique [lmap n $nets {regsub {^\w+: } $n {}}]]] == 1} {
        set nets [list "[regsub {^\w+: } [lindex $nets 0] {}] (every set)"]
    }
    lappend o "Each sample is one run of the trim bench (benches/trim.tcl) on one mismatch draw, read\
        from its command.log. Sets: [join $parts {; }]. Netlists, in signoff's words: [join $nets {; }]." ""

    # offsets
    lappend o "## Offsets at the sense input (mV, signed)" ""
    lappend o "| set | offset | n run | n with an offset | mean | sigma | worst |" "|---|---|---|---|---|---|---|"
    foreach set $sets {
        set ss [dict get $by_set $set]
        set rows [list "before trim, code 16, 27 C" [values $ss offset_untrimmed_mv 0]]
        foreach {t s a l} $temps { lappend rows "trimmed, $t C" [values $ss $s] }
        foreach {what xs} $rows {
            lassign [stats $xs] n m sd w
            lappend o "| $set | $what | [llength $ss] | $n | [mv $m] | [mv $sd 0] | [mv $w] |"
        }
    }
    lappend o ""

    # limits
    set pct [format %g [expr {$conf * 100}]]
    lappend o "## Trimmed offsets against their limits" ""
    lappend o "| set | offset | limit (mV) | n run | beyond, observed | $pct% upper bound on the fraction beyond (Clopper-Pearson) | normal fit: mean, sigma (mV) | fraction beyond from the fit, two-sided |"
    lappend o "|---|---|---|---|---|---|---|---|"
    set overs {}
    foreach set $sets {
        set ss [dict get $by_set $set]
        set n [llength $ss]
        foreach {t s a l} $temps {
            lassign [beyond $ss $s $l] c - over
            foreach v $over { lappend overs "[lindex $v 0] at $t C ([mv [lindex $v 1]] mV)" }
            set ub [cp_upper $c $n $conf]
            set ubs [format "%.2f%%" [expr {100.0 * $ub}]]
            if {$c == 0} { append ubs " (1 - [format %.2f [expr {1 - $conf}]]^(1/$n))" }
            lassign [stats [values $ss $s]] nf m sd
            if {$t == 27} {
                set fit "not fitted (quantisation)"; set frac -
            } elseif {$sd eq "" || $sd == 0} {
                set fit "no fit (fewer than 2 offsets)"; set frac -
            } else {
                set fit "[mv $m], [mv $sd 0]"
                set frac "[fraction [beyond_normal $m $sd $l]] (fit)"
            }
            lappend o "| $set | trimmed, $t C | [format %.1f $l] | $n | $c of $n | $ubs | $fit | $frac |"
        }
    }
    lappend o ""
    set nl {}
    foreach set $sets {
        foreach smp [dict get $by_set $set] {
            if {[dict get $smp why] ne ""} { lappend nl "[dict get $smp name] ([dict get $smp why])" }
        }
    }
    lappend o "Samples with no trimmed offset, counted beyond every limit: [expr {[llength $nl] ? [join $nl {; }] : {none}}]."
    lappend o "Samples beyond a limit with an offset: [expr {[llength $overs] ? [join $overs {; }] : {none}}]." ""

    # codes and kick
    lappend o "## Trim codes and kick" ""
    lappend o "| code | [join $sets { | }] |" "|---[string repeat |--- [llength $sets]]|"
    set codes {}
    set n_code {}
    foreach set $sets {
        foreach c [values [dict get $by_set $set] trim_code 0] {
            set c [expr {int($c)}]
            dict incr n_code "$set $c"
            if {$c ni $codes} { lappend codes $c }
        }
    }
    foreach c [lsort -integer $codes] {
        set row "| $c |"
        foreach set $sets { append row " [expr {[dict exists $n_code "$set $c"] ? [dict get $n_code "$set $c"] : 0}] |" }
        lappend o $row
    }
    set kicks {}
    foreach set $sets {
        lassign [stats [values [dict get $by_set $set] kick_mv 0]] n - - w
        lappend kicks "$set [mv $w 0] mV ($n samples)"
    }
    lappend o "" "Largest kick at the decision (kick_mv, at the sense input): [join $kicks {; }]." ""

    # histogram
    lappend o "## Histogram" ""
    if {$png eq "-"} {
        lappend o "No picture drawn (OUT_PNG given as -); the counts are in `$dir`." ""
    } else {
        lappend o "!\[signed trimmed offsets\]([relative $png [file dirname $md]])" ""
        lappend o "Counts in bins of 0.1 mV, stacked by set, in `$dir`; the dashed lines are the limits." ""
    }

    # method
    lappend o "## Method" ""
    lappend o "The offsets are at the sense input. The trimmed ones are the simulated offset with the\
        decision-noise estimate added to its magnitude, with the sign of the simulated offset. A\
        sample with no trimmed offset (bench failed, printed none, or its log is missing or cut) is\
        left out of the means and fits and counted beyond every limit. The bound is the one-sided\
        $pct% Clopper-Pearson upper bound on the fraction of parts beyond the limit: the largest\
        fraction at which as few as the observed count in n has a [format %g [expr {100 - $pct}]]% chance; for 0 of n it is\
        1 - 0.05^(1/n), about 3/n, computed here. It assumes only independent draws from the kit's\
        mismatch model at that corner. At -40 and 125 C the offset is the 27 C residual plus its\
        drift with mismatch, fitted as a normal distribution with the set's mean and sigma\
        (n - 1); the fraction beyond is P(x > L) + P(x < -L) of that fit, an extrapolation into tails\
        the samples do not reach (sigma from n samples is itself uncertain by about 1/sqrt(2(n - 1)))."
    lappend o ""
    lappend o "The 27 C residual is not fitted: it is the quantisation of the search, nearly\
        uniform over about one trim step (0.8 mV) plus a small noise term, with no normal tails;\
        only its observed counts are given, and its shape is in the histogram."
    set fh [open $md w]
    puts $fh [join $o \n]
    close $fh
    puts "montecarlo: wrote $md[expr {$png eq "-" ? "" : " and $png"}]"
}

if {[info exists argv0] && [file tail [info script]] eq [file tail $argv0]} {
    if {[catch {mc::main $argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
