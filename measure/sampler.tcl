# measure/sampler.tcl -- post script of the sampler bench (steps and figures: doc/benches/sampler.md).
#   tclsh measure/sampler.tcl ?DIR?    (DIR defaults to $env(SIGNOFF_DIR))

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::sampler {
    # sweep points of each polarity that the deck writes, and the fit's limits
    variable minfiles 6
    variable fitmax 1.5e-12
    variable minfit 4
    # time Q may take from the CLK pin (s), and the ring period of the late odds (s)
    variable tallow 1.45e-9
    variable tring 1e-9
    variable rmswarn 5.0
}

# One sweep file: dict off, clk (the measured CLK edge), p (the phase edge), cap (0|1: the master
# ends on the phase's new level), q (the Q crossing that captures, or "" if Q has not crossed by the
# end). DIR is rise or fall, the phase edge's direction.
proc ::sampler::run {path dir} {
    set d [wave::read $path {vdd clk p q m mb off}]
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    set offs [lsort -real -unique [dict get $d off]]
    if {[llength $offs] != 1} { error "$path: column off is not constant" }
    set off [lindex $offs 0]
    set ck [wave::crossings $t [dict get $d clk] $vdd rise]
    if {[llength $ck] != 2} { error "$path: [llength $ck] rising CLK crossings, need 2" }
    set tclk [lindex $ck 1]
    set pe [wave::crossings $t [dict get $d p] $vdd $dir]
    if {[llength $pe] == 0} { error "$path: the phase has no $dir crossing" }
    set tp [lindex $pe end]
    set dm [expr {[lindex [dict get $d mb] end] - [lindex [dict get $d m] end]}]
    if {$dm == 0} { error "$path: the master ends balanced" }
    set cap [expr {($dm > 0) == ($dir eq "rise")}]
    set qe [wave::since [wave::crossings $t [dict get $d q] $vdd $dir] $tclk]
    set tq [expr {$cap && [llength $qe] ? [lindex $qe end] : ""}]
    return [dict create off $off clk $tclk p $tp cap $cap q $tq]
}

# Least squares y = a + b x over {x y} pairs: {a b rms}.
proc ::sampler::line {pts} {
    set n [llength $pts]
    if {$n < 2} { error "line through $n points" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach p $pts {
        lassign $p x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den <= 0} { error "line through points of one x" }
    set b [expr {($n * $sxy - $sx * $sy) / $den}]
    set a [expr {($sy - $b * $sx) / $n}]
    set sse 0.0
    foreach p $pts {
        lassign $p x y
        set sse [expr {$sse + ($y - $a - $b * $x) ** 2}]
    }
    return [list $a $b [expr {sqrt($sse / $n)}]]
}

# One polarity from the files DIR/sampler_POL_*.dat: dict balance (phase edge at the balance point
# less the CLK edge, s), tcq (clock-to-Q of the earliest phase edge, s), tau (s), t0p (s), rms (s),
# npts (points fitted).
proc ::sampler::polarity {dir pol} {
    variable minfiles
    variable fitmax
    variable minfit
    set files [lsort [glob -nocomplain -directory $dir sampler_${pol}_*.dat]]
    if {[llength $files] < $minfiles} {
        error "$dir: [llength $files] sampler_${pol}_*.dat files, need at least $minfiles"
    }
    set runs {}
    foreach f $files {
        set r [run $f $pol]
        set off [dict get $r off]
        # the deck's offsets: negative is earlier than the balance point and must capture
        if {$off < 0 && ![dict get $r cap]} {
            error [format "%s: phase %.3g s before the balance point, yet not captured" $f [expr {-$off}]]
        }
        if {$off > 0 && [dict get $r cap]} {
            error [format "%s: phase %.3g s after the balance point, yet captured" $f $off]
        }
        lappend runs $r
    }
    set cap [lmap r $runs { if {![dict get $r cap]} continue; set r }]
    if {[llength $cap] == 0} { error "$dir: no captured $pol run" }
    # balance point from the captured run nearest it; clock-to-Q from the earliest one
    set byoff [lsort -real -index 1 [lmap r $cap { list $r [dict get $r off] }]]
    set early [lindex $byoff 0 0]
    set near [lindex $byoff end 0]
    set balance [expr {[dict get $near p] - [dict get $near off] - [dict get $near clk]}]
    if {[dict get $early q] eq ""} { error "$dir: the earliest $pol run has no Q crossing" }
    set tcq [expr {[dict get $early q] - [dict get $early clk]}]
    set pts {}
    foreach r $cap {
        set off [dict get $r off]
        if {abs($off) > $fitmax || [dict get $r q] eq ""} continue
        lappend pts [list [expr {log(abs($off))}] [expr {[dict get $r q] - [dict get $r clk]}]]
    }
    if {[llength $pts] < $minfit} {
        error "$dir: [llength $pts] $pol runs within $fitmax s of the balance point with a Q crossing, need $minfit"
    }
    lassign [line $pts] a b rms
    if {!($b < 0)} {
        error [format "%s: clock-to-Q does not grow toward the balance point (%s slope %.3g s)" $dir $pol $b]
    }
    return [dict create balance $balance tcq $tcq tau [expr {-$b}] t0p $a rms $rms npts [llength $pts]]
}

# One polarity with the flop holding the phase's new level from the clock before: the two files
# DIR/sampler_POLh_*.dat, 1 ps either side of the balance point (one bisection level), the earlier
# captured and the later not. Returns the balance point (phase edge less the CLK edge, s).
proc ::sampler::held {dir pol} {
    set files [lsort [glob -nocomplain -directory $dir sampler_${pol}h_*.dat]]
    if {[llength $files] != 2} {
        error "$dir: [llength $files] sampler_${pol}h_*.dat files, need 2"
    }
    set runs [lmap f $files { run $f $pol }]
    set runs [lsort -real -index 1 [lmap r $runs { list $r [dict get $r off] }]]
    lassign [lindex $runs 0] early offe
    lassign [lindex $runs 1] late offl
    if {!($offe < 0 && $offl > 0)} {
        error "$dir: the held $pol runs are not either side of the balance point"
    }
    if {![dict get $early cap] || [dict get $late cap]} {
        error "$dir: the held $pol runs do not capture before the balance point and miss after it"
    }
    return [expr {[dict get $early p] - $offe - [dict get $early clk]}]
}

wave::main [info script] {
    set dir [wave::datadir $argv]
    foreach pol {rise fall} {
        set m($pol) [sampler::polarity $dir $pol]
        set w($pol) [expr {2.0 * exp(([dict get $m($pol) t0p] - $sampler::tallow) / [dict get $m($pol) tau])}]
    }
    # a rising phase is seen delta later than a falling one; the flop may hold either level from
    # the clock before, so delta is the largest of the four pairings, and delta_same_ps the one
    # with the old level held on both edges
    foreach pol {rise fall} {
        set b($pol,old) [dict get $m($pol) balance]
        set b($pol,new) [sampler::held $dir $pol]
    }
    set delta 0.0
    foreach hr {old new} {
        foreach hf {old new} {
            set d [expr {$b(fall,$hf) - $b(rise,$hr)}]
            if {abs($d) > abs($delta)} { set delta $d }
        }
    }
    wave::figure delta_same_ps [expr {1e12 * ($b(fall,old) - $b(rise,old))}]
    foreach pol {rise fall} {
        wave::figure balance_${pol}h_ps [expr {1e12 * $b($pol,new)}]
        wave::figure history_${pol}_ps [expr {1e12 * ($b($pol,new) - $b($pol,old))}]
    }
    set tau [expr {max([dict get $m(rise) tau], [dict get $m(fall) tau])}]
    set window [expr {max($w(rise), $w(fall))}]
    wave::figure delta_ps [expr {1e12 * $delta}]
    wave::figure tau_ps [expr {1e12 * $tau}]
    wave::figure window_fs [expr {1e15 * $window}]
    wave::figure late_odds_1ghz [expr {26.0 * $window / $sampler::tring}]
    wave::figure tcq_ps [expr {1e12 * max([dict get $m(rise) tcq], [dict get $m(fall) tcq])}]
    foreach pol {rise fall} {
        wave::figure balance_${pol}_ps [expr {1e12 * [dict get $m($pol) balance]}]
        wave::figure tau_${pol}_ps [expr {1e12 * [dict get $m($pol) tau]}]
        wave::figure window_${pol}_fs [expr {1e15 * $w($pol)}]
        wave::figure tcq_${pol}_ps [expr {1e12 * [dict get $m($pol) tcq]}]
    }
    set rms [expr {max([dict get $m(rise) rms], [dict get $m(fall) rms])}]
    wave::figure fit_rms_ps [expr {1e12 * $rms}]
    if {1e12 * $rms > $sampler::rmswarn} {
        puts stderr [format "%s: warning: rms residual of a fit is %.2f ps, above %g ps" \
            [file tail [info script]] [expr {1e12 * $rms}] $sampler::rmswarn]
    }
}
