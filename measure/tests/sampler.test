# Tests of measure/sampler.tcl on synthetic sweep files with known balance points and clock-to-Q.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. sampler.tcl]
source [file join $here .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-sampler-[pid]]
file delete -force $tmp

# Level on GRID of a signal that steps from A to B with its 50% point at T50, linear over TR.
proc edge {grid t50 tr a b} {
    lmap t $grid {
        if {$t <= $t50 - $tr / 2} { set a } elseif {$t >= $t50 + $tr / 2} { set b } else {
            expr {$a + ($b - $a) * ($t - $t50 + $tr / 2) / $tr}
        }
    }
}

# The deck's sweep offsets (s) and measured CLK edge (s).
set offsets {-1e-10 -1e-12 -1e-13 -1e-14 -1e-15 -1e-16 1e-14 1e-12}
set tclk 2.5e-9

# Clock-to-Q (s) of a run OFF from the balance point: TAU and TCQ12 (clock-to-Q 1 ps before the
# balance point) define the line; 1e-10 before it the flop gives NOMINAL.
proc tcq {off tau tcq12 nominal} {
    if {$off <= -1e-11} { return $nominal }
    expr {$tcq12 - $tau * log(abs($off) / 1e-12)}
}

# Write DIR/sampler_POL_NN.dat for every offset: phase edge at tclk + BAL + off, Q crossing at
# tclk + tcq when captured; and the two held runs DIR/sampler_POLh_NN.dat (the new level held
# from the first CLK edge), phase edge at tclk + HBAL -/+ 1 ps. Options: -noq LIST offsets whose
# Q never crosses; -flip LIST offsets whose capture is the wrong way round; -skip N files left
# out; -clk2 0 drops the first CLK edge; -hbal S the held balance point (default BAL); -hflip 1
# the held runs captured the wrong way round; -hskip 1 the later held run left out.
proc sweep {dir pol bal tau tcq12 nominal args} {
    global offsets tclk
    array set opt [list -noq {} -flip {} -skip 0 -clk2 1 -hbal $bal -hflip 0 -hskip 0]
    array set opt $args
    file mkdir $dir
    set vdd 1.8
    set grid {}
    for {set k 0} {$k <= 1300} {incr k} { lappend grid [expr {$k * 5e-12}] }
    set ones [lrepeat [llength $grid] $vdd]
    set clk [edge $grid $tclk 100e-12 0 $vdd]
    if {$opt(-clk2)} {
        set c1 [edge $grid 1e-9 100e-12 0 $vdd]
        set c2 [edge $grid 1.5e-9 100e-12 $vdd 0]
        set clk [lmap a $c1 b $c2 c $clk { expr {min($a, $b) + $c} }]
    }
    set rise [expr {$pol eq "rise"}]
    set lo [expr {$rise ? 0.0 : $vdd}]
    set hi [expr {$rise ? $vdd : 0.0}]
    set n 0
    foreach off [lrange $offsets $opt(-skip) end] {
        set tp [expr {$tclk + $bal + $off}]
        set p [edge $grid $tp 100e-12 $lo $hi]
        if {!$rise} {
            set p0 [edge $grid 0.4e-9 100e-12 0 $vdd]
            set p [lmap a $p0 b $p { expr {min($a, $b)} }]
        }
        set cap [expr {($off < 0) != ($off in $opt(-flip))}]
        if {$cap && $off ni $opt(-noq)} {
            set q [edge $grid [expr {$tclk + [tcq $off $tau $tcq12 $nominal]}] 50e-12 $lo $hi]
        } else {
            set q [lrepeat [llength $grid] $lo]
        }
        # the master ends on the new level (mb above m for a rising phase) when it captured
        set mbhi [expr {$cap == $rise}]
        set m [lrepeat [llength $grid] [expr {$mbhi ? 0.0 : $vdd}]]
        set mb [lrepeat [llength $grid] [expr {$mbhi ? $vdd : 0.0}]]
        set offc [lrepeat [llength $grid] $off]
        wave::write [file join $dir [format sampler_%s_%02d.dat $pol $n]] \
            {time vdd clk p q m mb off} [list $grid $ones $clk $p $q $m $mb $offc]
        incr n
    }
    # held runs: the new level from 0.4 ns, the old one from 1.7 ns, the swept edge back
    set n 0
    foreach off [lrange {-1e-12 1e-12} 0 [expr {1 - $opt(-hskip)}]] {
        set tp [expr {$tclk + $opt(-hbal) + $off}]
        set p [lmap a [edge $grid 0.4e-9 100e-12 $lo $hi] b [edge $grid 1.7e-9 100e-12 $hi $lo] \
            c [edge $grid $tp 100e-12 $lo $hi] { expr {$rise ? min($a, $b) + $c : max($a, $b) + $c - $vdd} }]
        set cap [expr {($off < 0) != $opt(-hflip)}]
        # Q holds the new level when the flop captures it, and falls back to the old one if not
        set q [expr {$cap ? [lrepeat [llength $grid] $hi] : [edge $grid [expr {$tclk + 300e-12}] 50e-12 $hi $lo]}]
        set mbhi [expr {$cap == $rise}]
        set m [lrepeat [llength $grid] [expr {$mbhi ? 0.0 : $vdd}]]
        set mb [lrepeat [llength $grid] [expr {$mbhi ? $vdd : 0.0}]]
        set offc [lrepeat [llength $grid] $off]
        wave::write [file join $dir [format sampler_%sh_%02d.dat $pol $n]] \
            {time vdd clk p q m mb off} [list $grid $ones $clk $p $q $m $mb $offc]
        incr n
    }
}

# Run the script on DIR: {exit-code figures-dict stderr}.
proc measure {dir} {
    global script
    set code [catch {exec [info nameofexecutable] $script $dir 2>@1} out]
    set figs {}
    foreach line [split $out "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    return [list $code $figs $out]
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# Expected window (fs) for a line through TCQ12 at 1 ps with slope TAU, at 1.45 ns.
proc window {tau tcq12} { expr {1e15 * 2.0 * 1e-12 * exp(($tcq12 - 1.45e-9) / $tau)} }

test known-1 {rise tau 40 ps, fall tau 60 ps; rising balance 30 ps, falling 45 ps} -body {
    set d [file join $tmp known1]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12
    sweep $d fall 45e-12 60e-12 420e-12 280e-12
    lassign [measure $d] code f out
    list $code \
        [near [dict get $f delta_ps] 15.0 0.01] \
        [near [dict get $f tau_ps] 60.0 0.01] \
        [near [dict get $f tau_rise_ps] 40.0 0.01] \
        [near [dict get $f balance_rise_ps] 30.0 0.01] \
        [near [dict get $f tcq_ps] 300.0 0.1] \
        [near [expr {[dict get $f window_fs] / [window 60e-12 420e-12]}] 1.0 0.01] \
        [near [expr {[dict get $f late_odds_1ghz] / (26e-6 * [window 60e-12 420e-12])}] 1.0 0.01] \
        [near [dict get $f fit_rms_ps] 0.0 0.01]
} -result {0 1 1 1 1 1 1 1 1}

test known-2 {the same edges swapped: delta changes sign, the worst tau and clock-to-Q are picked from the other edge} -body {
    set d [file join $tmp known2]
    sweep $d rise 45e-12 60e-12 420e-12 280e-12
    sweep $d fall 30e-12 40e-12 400e-12 300e-12
    lassign [measure $d] code f out
    list $code \
        [near [dict get $f delta_ps] -15.0 0.01] \
        [near [dict get $f tau_ps] 60.0 0.01] \
        [near [dict get $f tau_fall_ps] 40.0 0.01] \
        [near [dict get $f tcq_ps] 300.0 0.1] \
        [near [expr {[dict get $f window_fs] / [window 60e-12 420e-12]}] 1.0 0.01]
} -result {0 1 1 1 1 1}

test history-1 {the new level held moves the rising balance 50 ps later, the falling 10 ps: delta is the worst pairing} -body {
    set d [file join $tmp hist1]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12 -hbal 80e-12
    sweep $d fall 45e-12 60e-12 420e-12 280e-12 -hbal 55e-12
    lassign [measure $d] code f out
    list $code \
        [near [dict get $f delta_ps] -35.0 0.01] \
        [near [dict get $f delta_same_ps] 15.0 0.01] \
        [near [dict get $f history_rise_ps] 50.0 0.01] \
        [near [dict get $f history_fall_ps] 10.0 0.01] \
        [near [dict get $f balance_riseh_ps] 80.0 0.01]
} -result {0 1 1 1 1 1}

test history-2 {the new level held moves the falling balance 40 ps earlier: delta is -25 ps} -body {
    set d [file join $tmp hist2]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12
    sweep $d fall 45e-12 60e-12 420e-12 280e-12 -hbal 5e-12
    lassign [measure $d] code f out
    list $code [near [dict get $f delta_ps] -25.0 0.01] [near [dict get $f history_fall_ps] -40.0 0.01]
} -result {0 1 1}

test history-wrong-side {a held run captured after the balance point: error} -body {
    set d [file join $tmp histflip]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12 -hflip 1
    sweep $d fall 45e-12 60e-12 420e-12 280e-12
    lindex [measure $d] 0
} -result 1

test history-missing {one held falling run missing: error} -body {
    set d [file join $tmp histmiss]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12
    sweep $d fall 45e-12 60e-12 420e-12 280e-12 -hskip 1
    lindex [measure $d] 0
} -result 1

test unresolved-point {a run whose Q has not crossed by the end is left out of the fit} -body {
    set d [file join $tmp unres]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12 -noq {-1e-16}
    sweep $d fall 45e-12 60e-12 420e-12 280e-12
    lassign [measure $d] code f out
    list $code [near [dict get $f tau_rise_ps] 40.0 0.01]
} -result {0 1}

test too-few-fit-points {two runs without a Q crossing leave 3 fit points: error} -body {
    set d [file join $tmp few]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12 -noq {-1e-15 -1e-16}
    sweep $d fall 45e-12 60e-12 420e-12 280e-12
    lindex [measure $d] 0
} -result 1

test wrong-side {a run after the balance point that captured (a failed bisection): error} -body {
    set d [file join $tmp flip]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12
    sweep $d fall 45e-12 60e-12 420e-12 280e-12 -flip {1e-14}
    lindex [measure $d] 0
} -result 1

test missing-files {the falling sweep missing: error} -body {
    set d [file join $tmp missing]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12
    lindex [measure $d] 0
} -result 1

test too-few-files {three of the falling sweep's files missing: error} -body {
    set d [file join $tmp fewfiles]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12
    sweep $d fall 45e-12 60e-12 420e-12 280e-12 -skip 3
    lindex [measure $d] 0
} -result 1

test one-clock-edge {the preloading CLK edge missing: error} -body {
    set d [file join $tmp oneclk]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12 -clk2 0
    sweep $d fall 45e-12 60e-12 420e-12 280e-12 -clk2 0
    lindex [measure $d] 0
} -result 1

test garbled {a non-numeric field in one file: error} -body {
    set d [file join $tmp garbled]
    sweep $d rise 30e-12 40e-12 400e-12 300e-12
    sweep $d fall 45e-12 60e-12 420e-12 280e-12
    set f [open [file join $d sampler_fall_02.dat] a]
    puts $f " 6.6e-09 1.8 x 0 0 0 0 0"
    close $f
    lindex [measure $d] 0
} -result 1

test no-dir {no data directory: error} -body {
    lindex [measure [file join $tmp nothing]] 0
} -result 1

file delete -force $tmp
cleanupTests
