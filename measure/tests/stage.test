# Tests of measure/stage.tcl on synthetic stage waveforms built from the Charlie equation, both chains.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. stage.tcl]
source [file join $here .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-stage-[pid]]
file delete -force $tmp

# Samples on GRID of a signal toggling between LO and HI with its 50% points at TRANS, starting at
# level INIT (0 or 1), with linear edges TR long.
proc pulses {grid trans init tr lo hi} {
    set out {}
    set k 0
    set n [llength $trans]
    set level $init
    foreach t $grid {
        while {$k < $n && $t >= [lindex $trans $k] + $tr / 2} { set level [expr {!$level}]; incr k }
        set a [expr {$level ? $hi : $lo}]
        if {$k < $n && $t > [lindex $trans $k] - $tr / 2} {
            set b [expr {$level ? $lo : $hi}]
            lappend out [expr {$a + ($b - $a) * ($t - [lindex $trans $k] + $tr / 2) / $tr}]
        } else {
            lappend out $a
        }
    }
    return $out
}

# Half-separations u (ps) of the deck's 13 cycles: the reverse edge moved by -500 .. 500 ps.
set deck {250 150 100 60 30 15 0 -15 -30 -60 -100 -150 -250}

# Delay in ps of the equation for P = {Dmean Dch smean} at half-separation U.
proc charlie {p u} {
    lassign $p dmean dch smean
    expr {$dmean + sqrt($dch * $dch + ($u - $smean) ** 2)}
}

# Write DIR/NAME (stage_fast.dat or stage_slow.dat): cycle k (4 ns) has the rising q event at half-separation U(k) about
# 1.2 ns + 4k ns and the falling one at the same U about 3.2 ns + 4k ns, q placed by RISE and FALL
# ({Dmean Dch smean}, ps). f starts low, r high, q low; 40 ps linear edges, 5 ps samples.
# Options: -ufall LIST half-separations of the falling events; -noise LIST ps added to the q
# events in turn (rise, fall, rise, ...); -tend NS end of the data; -drop COLUMN; -nof K leaves out
# the f pulse of cycle K. The column qdd (the stage's supply charge) steps by -qrise coulombs across
# each rising q edge and -qfall across each falling one, over the edge's 40 ps, and grows by -leak
# amperes throughout.
proc stagefile {dir name rise fall us args} {
    array set opt [list -ufall $us -noise 0 -tend [expr {4 * [llength $us] + 0.5}] -drop {} -nof -1 \
        -qrise 1e-13 -qfall 2e-14 -leak 0.0]
    array set opt $args
    file mkdir $dir
    set ft {}
    set rt {}
    set qt {}
    set k 0
    foreach u $us uf $opt(-ufall) {
        set c [expr {1.2e-9 + 4e-9 * $k}]
        set cf [expr {3.2e-9 + 4e-9 * $k}]
        set nr [lindex $opt(-noise) [expr {(2 * $k) % [llength $opt(-noise)]}]]
        set nf [lindex $opt(-noise) [expr {(2 * $k + 1) % [llength $opt(-noise)]}]]
        if {$k != $opt(-nof)} {
            lappend ft [expr {$c + $u * 1e-12}] [expr {$cf + $uf * 1e-12}]
        }
        lappend rt [expr {$c - $u * 1e-12}] [expr {$cf - $uf * 1e-12}]
        lappend qt [expr {$c + ([charlie $rise $u] + $nr) * 1e-12}] \
                   [expr {$cf + ([charlie $fall $uf] + $nf) * 1e-12}]
        incr k
    }
    set grid {}
    set n [expr {round($opt(-tend) * 200)}]
    for {set j 0} {$j <= $n} {incr j} { lappend grid [expr {$j * 5e-12}] }
    set qdd {}
    foreach t $grid {
        set c [expr {$opt(-leak) * $t}]
        set k 0
        foreach tc $qt {
            set x [expr {min(1.0, max(0.0, ($t - $tc + 2e-11) / 4e-11))}]
            set c [expr {$c + $x * ($k % 2 ? $opt(-qfall) : $opt(-qrise))}]
            incr k
        }
        lappend qdd $c
    }
    set names {time vdd f r q qdd}
    set cols [list $grid [lrepeat [llength $grid] 1.8] [pulses $grid $ft 0 4e-11 0 1.8] \
                  [pulses $grid $rt 1 4e-11 0 1.8] [pulses $grid $qt 0 4e-11 0 1.8] $qdd]
    set i [lsearch $names $opt(-drop)]
    if {$i >= 0} { set names [lreplace $names $i $i]; set cols [lreplace $cols $i $i] }
    wave::write [file join $dir $name] $names $cols
}

# Half-separations of the slow chain's sweep (ps): far enough past smean + 2 Dch of the slow fits.
set slowdeck {500 420 350 300 250 200 160 120 80 40 0 -100 -250}

# Fits used when a test sets only one chain ({Dmean Dch smean}, ps).
set fastfit {{160.0 15.0 25.0} {150.0 13.0 15.0}}
set slowfit {{300.0 55.0 160.0} {290.0 45.0 150.0}}

# Write both data files of DIR: FAST and SLOW are {rise fall} fits; options go to both.
proc chains {dir fast slow args} {
    stagefile $dir stage_fast.dat {*}$fast $::deck {*}$args
    stagefile $dir stage_slow.dat {*}$slow $::slowdeck {*}$args
}

# Slope and period (ps) of the evenly spaced mode, 13 stages and NT tokens, by fixed-point
# iteration of T = 4 (Dmean + sqrt(Dch^2 + x^2)), x = T (13 - 2 NT) / 52 - smean (independent of
# the closed form in the script).
proc eqslope {dff drr dch nt} {
    set dmean [expr {0.5 * ($dff + $drr)}]
    set smean [expr {0.5 * ($drr - $dff)}]
    set k [expr {(13.0 - 2 * $nt) / 52.0}]
    set t [expr {4.0 * $dmean}]
    for {set i 0} {$i < 2000} {incr i} {
        set x [expr {$t * $k - $smean}]
        set t [expr {4.0 * ($dmean + sqrt($dch * $dch + $x * $x))}]
    }
    set x [expr {$t * $k - $smean}]
    return [list [expr {0.5 + 0.5 * $x / sqrt($dch * $dch + $x * $x)}] $t]
}

# Run the script on DIR: {exit-status figures-dict stderr}.
proc run {dir} {
    set code [catch {exec [info nameofexecutable] $::script $dir 2> [file join $dir err.txt]} out opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set f [open [file join $dir err.txt]]
    set err [string trimright [read $f]]
    close $f
    set fig {}
    if {$status == 0} {
        foreach line [split $out \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set fig $name $value }
        }
    }
    return [list $status $fig $err]
}

# The figures of one chain's fits RISE and FALL ({Dmean Dch smean}, ps): dff drr dch dmean rf rfrev.
proc chainfigs {rise fall} {
    lassign $rise dr cr sr
    lassign $fall df cf sf
    set dm [expr {0.5 * ($dr + $df)}]
    set sm [expr {0.5 * ($sr + $sf)}]
    return [dict create dff [expr {$dm - $sm}] drr [expr {$dm + $sm}] dch [expr {0.5 * ($cr + $cf)}] \
        dmean $dm rf [expr {$dr - $df}] rfrev [expr {($dr + $sr) - ($df + $sf)}]]
}

# The ring's high/low alternation (ps) and parity duty (%) that a chain with figures FIG predicts at
# slope S and period T (ps), written out here apart from the script: hi - lo = -2 (rf + 0.2 rf_rev)
# / (1 - S), duty = 50 + 650 (hi - lo) / T.
proc dutypred {fig s t} {
    set hilo [expr {-2.0 * ([dict get $fig rf] + 0.2 * [dict get $fig rfrev]) / (1.0 - $s)}]
    return [list $hilo [expr {50.0 + 650.0 * $hilo / $t}]]
}

# The figures expected for FAST and SLOW ({rise fall} fits), each with its tolerance: 0.5 ps, what
# 0.5 ps makes of a ratio, 0.01 on a slope, 2 ps on a period; a predicted hi - lo and duty within
# what the slope's and period's tolerances make of them (1%, and 1% of the distance from 50%, plus
# 0.2); the energy of one rise and one fall, ENERGY (J, default: 1.8 V times the stagefile's
# default charges), within 0.5%, and the ring's power from it and the fast period within 1%.
proc expected {fast slow {energy 2.16e-13}} {
    set f [chainfigs {*}$fast]
    set s [chainfigs {*}$slow]
    lassign [eqslope [dict get $f dff] [dict get $f drr] [dict get $f dch] 6] sf tf
    lassign [eqslope [dict get $s dff] [dict get $s drr] [dict get $s dch] 4] ss ts
    set ps 0.5
    set ratio [expr {0.5 / [dict get $f dmean]}]
    lassign [dutypred $f $sf $tf] hf df
    lassign [dutypred $s $ss $ts] hs ds
    set e [expr {1e12 * $energy}]
    set pw [expr {1e6 * 13 * $energy / ($tf * 1e-12)}]
    return [dict create \
        risefall_slow_ps [list [dict get $s rf] $ps] \
        hilo_pred_fast_ps [list $hf [expr {0.01 * abs($hf) + 0.2}]] \
        hilo_pred_slow_ps [list $hs [expr {0.01 * abs($hs) + 0.2}]] \
        parity_duty_pred_fast_pct [list $df [expr {0.01 * abs($df - 50.0) + 0.2}]] \
        parity_duty_pred_slow_pct [list $ds [expr {0.01 * abs($ds - 50.0) + 0.2}]] \
        energy_pj [list $e [expr {0.005 * $e}]] \
        ring_power_uw [list $pw [expr {0.01 * $pw}]] \
        dff_ps [list [dict get $f dff] $ps] \
        drr_fast_ps [list [dict get $f drr] $ps] \
        drr_slow_ps [list [dict get $s drr] $ps] \
        charlie_ps [list [dict get $f dch] $ps] \
        charlie_slow_ps [list [dict get $s dch] $ps] \
        dff_slow_ps [list [dict get $s dff] $ps] \
        dmean_ps [list [dict get $f dmean] $ps] \
        charlie_ratio [list [expr {[dict get $f dch] / [dict get $f dmean]}] $ratio] \
        drr_dff_fast [list [expr {[dict get $f drr] / [dict get $f dff]}] 0.01] \
        drr_dff_slow [list [expr {[dict get $s drr] / [dict get $s dff]}] 0.01] \
        risefall_ps [list [dict get $f rf] $ps] \
        risefall_rev_fast_ps [list [dict get $f rfrev] $ps] \
        risefall_rev_slow_ps [list [dict get $s rfrev] $ps] \
        slope_fast [list $sf 0.01] \
        slope_slow [list $ss 0.01] \
        period_fast_eq_ps [list $tf 2.0] \
        period_slow_eq_ps [list $ts 2.0] \
        fit_rms_ps [list 0.0 $ps]]
}

# Compare a passing run on DIR with WANT (name -> {value tolerance}): "ok", or the exit and
# message, or each figure that is missing, unexpected or out of tolerance.
proc compare {dir want} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    set bad {}
    dict for {name vt} $want {
        lassign $vt v tol
        if {![dict exists $fig $name]} {
            lappend bad "$name missing"
        } elseif {abs([dict get $fig $name] - $v) > $tol} {
            lappend bad [format "%s = %s, want %.4f" $name [dict get $fig $name] $v]
        }
    }
    foreach name [dict keys $fig] {
        if {![dict exists $want $name]} { lappend bad "$name unexpected" }
    }
    if {[llength [dict keys $fig]] != 25} { lappend bad "[llength [dict keys $fig]] figures" }
    if {$err ne ""} { lappend bad "stderr: $err" }
    return [expr {[llength $bad] ? [join $bad "; "] : "ok"}]
}

# Figures NAMES of a passing run on DIR, rounded to 1 decimal.
proc figs {dir args} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    return [lmap n $args { format %.1f [dict get $fig $n] }]
}

# Figures NAMES of a passing run on DIR, rounded to 2 decimals.
proc figs2 {dir args} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    return [lmap n $args { format %.2f [dict get $fig $n] }]
}

# Figures NAMES of a passing run on DIR, rounded to 3 decimals.
proc figs3 {dir args} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    return [lmap n $args { format %.3f [dict get $fig $n] }]
}

# A failing run: "exit N: message" when the exit is non-zero with a one-line message.
proc failure {dir} {
    lassign [run $dir] status fig err
    if {$status == 0 || [string first \n $err] >= 0} { return "unexpected: exit $status, <$err>" }
    return "exit $status: $err"
}

test stage-1.1 {both chains: every figure within its tolerance, slopes, predicted duties and energy of a hand-checked case} -body {
    chains $tmp/1.1 $fastfit $slowfit
    list [compare $tmp/1.1 [expected $fastfit $slowfit]] \
        [figs $tmp/1.1 dff_ps drr_fast_ps drr_slow_ps dff_slow_ps] [figs2 $tmp/1.1 slope_fast slope_slow] \
        [figs $tmp/1.1 risefall_slow_ps hilo_pred_fast_ps hilo_pred_slow_ps parity_duty_pred_fast_pct parity_duty_pred_slow_pct] \
        [figs3 $tmp/1.1 energy_pj] [figs $tmp/1.1 ring_power_uw]
} -result {ok {135.0 175.0 450.0 140.0} {0.28 0.31} {10.0 -38.9 -40.5 13.0 31.2} 0.216 4114.9}

test stage-1.2 {fast and slow files swapped: the slopes move far from 1.1's (6 tokens against 4)} -body {
    stagefile $tmp/1.2 stage_fast.dat {*}$slowfit $slowdeck
    stagefile $tmp/1.2 stage_slow.dat {*}$fastfit $deck
    list [compare $tmp/1.2 [expected $slowfit $fastfit]] [figs2 $tmp/1.2 slope_fast slope_slow]
} -result {ok {0.04 0.99}}

test stage-1.3 {smean < 0 in the fast chain: Dff above Drr} -body {
    set fast {{165.0 15.0 -26.0} {155.0 17.0 -18.0}}
    chains $tmp/1.3 $fast $slowfit
    list [compare $tmp/1.3 [expected $fast $slowfit]] [figs $tmp/1.3 dff_ps drr_fast_ps]
} -result {ok {182.0 138.0}}

test stage-1.4 {rise/fall figures have the sign of rise - fall, in both orders} -body {
    set a {{180.0 14.0 20.0} {150.0 14.0 30.0}}
    set b {{150.0 14.0 30.0} {180.0 14.0 20.0}}
    set sa {{300.0 50.0 170.0} {300.0 50.0 140.0}}
    set sb {{300.0 50.0 140.0} {300.0 50.0 170.0}}
    chains $tmp/1.4a $a $sa
    chains $tmp/1.4b $b $sb
    list [compare $tmp/1.4a [expected $a $sa]] [compare $tmp/1.4b [expected $b $sb]] \
        [figs $tmp/1.4a risefall_ps risefall_rev_fast_ps risefall_rev_slow_ps] \
        [figs $tmp/1.4b risefall_ps risefall_rev_fast_ps risefall_rev_slow_ps]
} -result {ok ok {30.0 20.0 30.0} {-30.0 -20.0 -30.0}}

test stage-1.5 {a sharp corner (small Dch), cycles out of order, falling events on other separations} -body {
    set rise {120.0 15.0 40.0}
    set fall {130.0 25.0 -35.0}
    set us {-200 170 -40 60 0 -120 40 120 -60 90 200 20 -20 70}
    set uf {180 -30 -180 0 60 -90 30 -60 120 -120 15 -15 90 -200}
    stagefile $tmp/1.5 stage_fast.dat $rise $fall $us -ufall $uf
    stagefile $tmp/1.5 stage_slow.dat {*}$slowfit $slowdeck
    compare $tmp/1.5 [expected [list $rise $fall] $slowfit]
} -result ok

test stage-1.6 {9 events of each polarity are enough} -body {
    set fast {{150.0 20.0 10.0} {140.0 25.0 -10.0}}
    stagefile $tmp/1.6 stage_fast.dat {*}$fast {250 150 80 30 0 -30 -80 -150 -250}
    stagefile $tmp/1.6 stage_slow.dat {*}$slowfit $slowdeck
    compare $tmp/1.6 [expected $fast $slowfit]
} -result ok

test stage-1.7 {a fit with an rms residual over 5 ps is printed, with a warning naming it} -body {
    # slow q events moved by +7 ps and -7 ps in alternate cycles: about 7 ps rms on either fit.
    stagefile $tmp/1.7 stage_fast.dat {*}$fastfit $deck
    stagefile $tmp/1.7 stage_slow.dat {*}$slowfit $slowdeck -noise {7 7 -7 -7}
    lassign [run $tmp/1.7] status fig err
    list $status [llength [dict keys $fig]] [expr {[dict get $fig fit_rms_ps] > 5.0}] $err
} -match regexp -result {^0 25 1 \{stage\.tcl: warning: rms residual of the slow rising fit is [0-9.]+ ps, above 5 ps
stage\.tcl: warning: rms residual of the slow falling fit is [0-9.]+ ps, above 5 ps\}$}

# Error exits.
test stage-2.1 {a missing file exits non-zero naming it, for either chain} -body {
    file mkdir $tmp/2.1a
    stagefile $tmp/2.1a stage_fast.dat {*}$fastfit $deck
    file mkdir $tmp/2.1b
    stagefile $tmp/2.1b stage_slow.dat {*}$slowfit $slowdeck
    list [failure $tmp/2.1a] [failure $tmp/2.1b]
} -match regexp -result {^\{exit 1: stage\.tcl: missing data file .*/2\.1a/stage_slow\.dat\} \{exit 1: stage\.tcl: missing data file .*/2\.1b/stage_fast\.dat\}$}

proc spoil {path from to} {
    set f [open $path]; set s [read $f]; close $f
    set i [string first $from $s]
    if {$i < 0} { error "spoil: '$from' not in $path" }
    set f [open $path w]; puts -nonewline $f [string replace $s $i [expr {$i + [string length $from] - 1}] $to]; close $f
}

test stage-2.2 {a garbled row exits non-zero} -body {
    chains $tmp/2.2 $fastfit $slowfit
    spoil $tmp/2.2/stage_slow.dat "\n 1.0000000e-10  1.8000000e+00" "\n 1.0000000e-10  1.8000000e+0x"
    failure $tmp/2.2
} -match regexp -result {^exit 1: stage\.tcl: .*stage_slow\.dat: line 22: non-numeric field '1\.8000000e\+0x'$}

test stage-2.3 {a missing column exits non-zero naming it} -body {
    chains $tmp/2.3 $fastfit $slowfit -drop r
    failure $tmp/2.3
} -match regexp -result {^exit 1: stage\.tcl: .*stage_fast\.dat: no column 'r'$}

test stage-2.4 {too few events: 8 rising q, and 9 rising but 8 falling} -body {
    set us {250 150 80 30 0 -30 -80 -150 -250}
    stagefile $tmp/2.4a stage_fast.dat {*}$fastfit [lrange $us 0 7]
    stagefile $tmp/2.4a stage_slow.dat {*}$slowfit $slowdeck
    # 9 cycles, the data ending at 35.5 ns: before the last falling q (35.2 + 0.2 ns).
    stagefile $tmp/2.4b stage_fast.dat {*}$fastfit $us -tend 35.5
    stagefile $tmp/2.4b stage_slow.dat {*}$slowfit $slowdeck
    list [failure $tmp/2.4a] [failure $tmp/2.4b]
} -match regexp -result {^\{exit 1: stage\.tcl: .*stage_fast\.dat: 8 rising q events, need at least 9\} \{exit 1: stage\.tcl: .*stage_fast\.dat: 8 falling q events, need at least 9\}$}

test stage-2.5 {a slow sweep all on one side of the curve leaves the fit undecided} -body {
    # smean 300 ps and Dch 50 ps, u from -250 to 250 ps: the rise of the curve is never seen.
    stagefile $tmp/2.5 stage_fast.dat {*}$fastfit $deck
    stagefile $tmp/2.5 stage_slow.dat {300.0 50.0 300.0} {290.0 50.0 300.0} $deck
    failure $tmp/2.5
} -match regexp -result {^exit 1: stage\.tcl: .*stage_slow\.dat: rising fit undecided: u spans -250\.0 \.\. 250\.0 ps, not beyond smean -?[0-9.]+ ps -/\+ 2 Dch \(Dch [0-9.]+ ps\)$}

test stage-2.6 {a sweep narrower than 4 Dch about smean leaves the fit undecided} -body {
    stagefile $tmp/2.6 stage_fast.dat {160.0 80.0 0.0} {150.0 80.0 0.0} {150 110 80 50 20 0 -20 -50 -80 -110 -150}
    stagefile $tmp/2.6 stage_slow.dat {*}$slowfit $slowdeck
    failure $tmp/2.6
} -match regexp -result {^exit 1: stage\.tcl: .*stage_fast\.dat: rising fit undecided: u spans -150\.0 \.\. 150\.0 ps, not beyond smean -?[0-9.]+ ps -/\+ 2 Dch \(Dch 80\.[0-9] ps\)$}

test stage-2.7 {q that rises without a rising f exits non-zero} -body {
    stagefile $tmp/2.7 stage_fast.dat {*}$fastfit $deck
    stagefile $tmp/2.7 stage_slow.dat {*}$slowfit $slowdeck -nof 5
    failure $tmp/2.7
} -match regexp -result {^exit 1: stage\.tcl: .*stage_slow\.dat: q rises at 21\.[0-9]+ ns with no rise of f since the previous q crossing$}

# The energy of one rise and one fall, and the predicted ring parity duty.

# Times (s) of the q events that stagefile writes for the fits RISE and FALL on the half-separations
# US, in order: {rise fall rise fall ...}.
proc qtimes {rise fall us} {
    set out {}
    set k 0
    foreach u $us {
        lappend out [expr {1.2e-9 + 4e-9 * $k + [charlie $rise $u] * 1e-12}] \
                    [expr {3.2e-9 + 4e-9 * $k + [charlie $fall $u] * 1e-12}]
        incr k
    }
    return $out
}

test stage-3.1 {energy: other charges of a rise and a fall, and a leakage current over the window} -body {
    chains $tmp/3.1a $fastfit $slowfit -qrise 3e-13 -qfall 1e-13
    chains $tmp/3.1b $fastfit $slowfit -leak 2e-6
    # the window of 3.1b: from the midpoint between the first falling q and the next rising q to
    # the last such midpoint, 11 whole cycles of the 13
    set qt [qtimes {*}$fastfit $deck]
    set mids {}
    foreach {- tf} $qt {tr -} [lrange $qt 2 end] {
        if {$tr ne ""} { lappend mids [expr {0.5 * ($tf + $tr)}] }
    }
    set n [expr {[llength $mids] - 1}]
    set e [expr {1.8 * (1e-13 + 2e-14) + 1.8 * 2e-6 * ([lindex $mids end] - [lindex $mids 0]) / $n}]
    list $n [compare $tmp/3.1a [expected $fastfit $slowfit 7.2e-13]] [figs3 $tmp/3.1a energy_pj] \
        [compare $tmp/3.1b [expected $fastfit $slowfit $e]] [format %.3f [expr {1e12 * $e}]]
} -result {11 ok 0.720 ok 0.230}

test stage-3.2 {energy: data that ends between the last rise and fall of q keeps whole cycles only} -body {
    # 13 cycles, the data ending at 50.5 ns: after the last rising q (about 49.4 ns), before the last fall
    stagefile $tmp/3.2 stage_fast.dat {*}$fastfit $deck -tend 50.5
    stagefile $tmp/3.2 stage_slow.dat {*}$slowfit $slowdeck
    compare $tmp/3.2 [expected $fastfit $slowfit]
} -result ok

test stage-3.3 {predicted parity duty: a later rising q (rf > 0) puts the duty below 50%, an earlier one above} -body {
    # doc/notes/duty_sign.md: the parity is 1 after a rising phase edge, and a rise later than a fall
    # shortens the high time, so hi - lo < 0 and the duty falls
    set a {{165.0 14.0 20.0} {150.0 14.0 20.0}}
    set b {{150.0 14.0 20.0} {165.0 14.0 20.0}}
    set sa {{305.0 50.0 160.0} {290.0 50.0 160.0}}
    set sb {{290.0 50.0 160.0} {305.0 50.0 160.0}}
    chains $tmp/3.3a $a $sa
    chains $tmp/3.3b $b $sb
    lassign [run $tmp/3.3a] sta fa
    lassign [run $tmp/3.3b] stb fb
    list [compare $tmp/3.3a [expected $a $sa]] [compare $tmp/3.3b [expected $b $sb]] \
        [expr {[dict get $fa hilo_pred_fast_ps] < 0 && [dict get $fa parity_duty_pred_fast_pct] < 50}] \
        [expr {[dict get $fa hilo_pred_slow_ps] < 0 && [dict get $fa parity_duty_pred_slow_pct] < 50}] \
        [expr {[dict get $fb hilo_pred_fast_ps] > 0 && [dict get $fb parity_duty_pred_fast_pct] > 50}] \
        [expr {[dict get $fb hilo_pred_slow_ps] > 0 && [dict get $fb parity_duty_pred_slow_pct] > 50}] \
        [format %.1f [expr {[dict get $fa parity_duty_pred_fast_pct] + [dict get $fb parity_duty_pred_fast_pct]}]]
} -result {ok ok 1 1 1 1 100.0}

test stage-3.4 {energy: a missing qdd column exits non-zero naming it} -body {
    chains $tmp/3.4 $fastfit $slowfit -drop qdd
    failure $tmp/3.4
} -match regexp -result {^exit 1: stage\.tcl: .*stage_fast\.dat: no column 'qdd'$}

test stage-3.5 {energy: a stage that draws no charge exits non-zero} -body {
    chains $tmp/3.5 $fastfit $slowfit -qrise 0 -qfall 0
    failure $tmp/3.5
} -match regexp -result {^exit 1: stage\.tcl: .*stage_fast\.dat: the stage draws no charge over its window \(0 C\)$}

test stage-3.6 {energy: fewer than 6 whole q cycles is an error (the fit's 9 events leave 7, so the proc is called alone)} -body {
    # 6 cycles: 5 midpoints between a falling q and the next rising q, 4 whole cycles between them
    stagefile $tmp/3.6 stage_fast.dat {*}$fastfit [lrange $deck 0 5]
    namespace eval ::stage {}
    source $script
    list [catch {stage::energy $tmp/3.6/stage_fast.dat} msg] $msg
} -match regexp -result {^1 {.*/3\.6/stage_fast\.dat: 4 whole q cycles for the energy, need at least 6}$}

test stage-4.1 {a fit with Dch held: Dmean and smean of a curve whose Dch is the held one come back} -body {
    namespace eval ::stage {}
    source $script
    set ev {}
    for {set u -300} {$u <= 500} {incr u 20} { lappend ev [list $u [charlie {400.0 60.0 120.0} $u]] }
    set f [stage::fit_dch $ev 60.0]
    list [format %.3f [dict get $f dmean]] [format %.3f [dict get $f smean]] [dict get $f dch] \
        [format %.3f [dict get $f rms]]
} -result {400.000 120.000 60.0 0.000}

test stage-4.2 {a fit with Dch held below the curve's own: the vertex stays, Dmean takes up the difference} -body {
    namespace eval ::stage {}
    source $script
    set ev {}
    for {set u -300} {$u <= 540} {incr u 20} { lappend ev [list $u [charlie {400.0 90.0 120.0} $u]] }
    set f [stage::fit_dch $ev 60.0]
    list [expr {abs([dict get $f smean] - 120.0) < 1.0}] [expr {[dict get $f dmean] > 400.0}] \
        [expr {[dict get $f rms] > 0.5}]
} -result {1 1 1}

test stage-4.3 {measure with Dch held: decided and undecided as with a free fit (beyond smean -/+ 2 Dch)} -body {
    namespace eval ::stage {}
    source $script
    stagefile $tmp/4.3 stage_fast.dat {*}$fastfit $deck
    set m [stage::measure $tmp/4.3/stage_fast.dat 0 {rise 15.0 fall 13.0}]
    set a [list [format %.2f [dict get $m rise smean]] [format %.2f [dict get $m fall dmean]]]
    lappend a [catch {stage::measure $tmp/4.3/stage_fast.dat 0 {rise 15.0 fall 130.0}} msg] $msg
} -match regexp -result {^25\.00 150\.00 1 {.*stage_fast\.dat: falling fit undecided: u spans -250\.0 \.\. 250\.0 ps, not beyond smean [0-9.]+ ps -/\+ 2 Dch \(Dch 130\.0 ps\)}$}

file delete -force $tmp
cleanupTests
