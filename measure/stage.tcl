# measure/stage.tcl -- post script of the stage bench: fits of the stage delay, the Charlie slopes and predicted parity duties of both ranges, and the energy of one stage.
#   tclsh measure/stage.tcl ?DIR?    (DIR defaults to $env(SIGNOFF_DIR)); columns, fit and figures: doc/benches/stage.md

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::stage {
    variable minevents 9
    # whole q cycles in the energy window (the deck gives 11 of its 13)
    variable mincycles 6
    variable rmswarn 5.0
    variable stages 13
}

# Last element of the increasing list TIMES before AT, or "" if none.
proc ::stage::last {times at} {
    set out ""
    foreach x $times {
        if {$x >= $at} break
        set out $x
    }
    return $out
}

# Events of q as a dict rise|fall -> list of {u y}, in ps.
proc ::stage::events {path d} {
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    set x {}
    foreach sig {f r q} {
        foreach dir {rise fall} {
            dict set x $sig $dir [wave::crossings $t [dict get $d $sig] $vdd $dir]
        }
    }
    set q {}
    foreach dir {rise fall} {
        foreach tc [dict get $x q $dir] { lappend q [list $tc $dir] }
    }
    set out [dict create rise {} fall {}]
    set prev -Inf
    foreach e [lsort -real -index 0 $q] {
        lassign $e tq dir
        # a rising q follows a rising f and a falling r; a falling q the opposite
        set rdir [expr {$dir eq "rise" ? "fall" : "rise"}]
        set tf [last [dict get $x f $dir] $tq]
        set tr [last [dict get $x r $rdir] $tq]
        foreach {sig tx sdir} [list f $tf $dir r $tr $rdir] {
            if {$tx eq "" || $tx <= $prev} {
                error [format "%s: q %ss at %.3f ns with no %s of %s since the previous q crossing" \
                    $path $dir [expr {$tq * 1e9}] $sdir $sig]
            }
        }
        dict lappend out $dir [list [expr {0.5e12 * ($tf - $tr)}] [expr {1e12 * ($tq - 0.5 * ($tf + $tr))}]]
        set prev $tq
    }
    return $out
}

# Dmean and the sum of squared residuals for fixed DCH and SMEAN over EVENTS ({u y} pairs).
proc ::stage::profile {events dch smean} {
    set r {}
    foreach e $events {
        lassign $e u y
        lappend r [expr {$y - sqrt($dch * $dch + ($u - $smean) ** 2)}]
    }
    set dmean [wave::mean $r]
    set sse 0.0
    foreach x $r { set sse [expr {$sse + ($x - $dmean) ** 2}] }
    return [list $dmean $sse]
}

# Sum of squared residuals of EVENTS for the parameters P = {Dmean Dch smean}.
proc ::stage::sse {events p} {
    lassign $p dmean dch smean
    set sse 0.0
    foreach e $events {
        lassign $e u y
        set sse [expr {$sse + ($y - $dmean - sqrt($dch * $dch + ($u - $smean) ** 2)) ** 2}]
    }
    return $sse
}

# Solve the 3x3 system A x = B (A a list of rows) by elimination with partial pivoting; a
# singular system returns "".
proc ::stage::solve3 {a b} {
    set m {}
    foreach row $a bi $b { lappend m [concat $row $bi] }
    for {set c 0} {$c < 3} {incr c} {
        set piv $c
        for {set i [expr {$c + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $m $i $c]) > abs([lindex $m $piv $c])} { set piv $i }
        }
        if {abs([lindex $m $piv $c]) < 1e-300} { return "" }
        set tmp [lindex $m $c]
        lset m $c [lindex $m $piv]
        lset m $piv $tmp
        for {set i [expr {$c + 1}]} {$i < 3} {incr i} {
            set f [expr {[lindex $m $i $c] / [lindex $m $c $c]}]
            for {set j $c} {$j < 4} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $c $j]}]
            }
        }
    }
    set x {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set s [lindex $m $i 3]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set s [expr {$s - [lindex $m $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$s / [lindex $m $i $i]}]
    }
    return $x
}

# Least-squares fit of EVENTS ({u y} pairs, ps): dict dmean dch smean rms (ps).
proc ::stage::fit {events} {
    set us [lmap e $events { lindex $e 0 }]
    set umin [tcl::mathfunc::min {*}$us]
    set umax [tcl::mathfunc::max {*}$us]
    set span [expr {$umax - $umin}]
    if {!($span > 0)} { error "all events at one separation" }

    # Grid: smean over the span of u, Dch from 1/40 of the span to the span.
    set best ""
    for {set i 0} {$i <= 40} {incr i} {
        set s [expr {$umin + $i * $span / 40.0}]
        for {set j 1} {$j <= 40} {incr j} {
            set c [expr {$j * $span / 40.0}]
            lassign [profile $events $c $s] dm sse
            if {$best eq "" || $sse < [lindex $best 0]} { set best [list $sse $dm $c $s] }
        }
    }
    lassign $best sse dmean dch smean
    set p [list $dmean $dch $smean]

    # Levenberg-Marquardt on {Dmean Dch smean}, with the diagonal of J'J (floored) as damping.
    set lambda 1e-3
    for {set it 0} {$it < 500} {incr it} {
        lassign $p dmean dch smean
        set jtj {{0 0 0} {0 0 0} {0 0 0}}
        set jtr {0 0 0}
        foreach e $events {
            lassign $e u y
            set g [expr {sqrt($dch * $dch + ($u - $smean) ** 2)}]
            if {$g < 1e-9} { set g 1e-9 }
            set row [list 1.0 [expr {$dch / $g}] [expr {($smean - $u) / $g}]]
            set res [expr {$y - $dmean - $g}]
            for {set a 0} {$a < 3} {incr a} {
                lset jtr $a [expr {[lindex $jtr $a] + [lindex $row $a] * $res}]
                for {set b 0} {$b < 3} {incr b} {
                    lset jtj $a $b [expr {[lindex $jtj $a $b] + [lindex $row $a] * [lindex $row $b]}]
                }
            }
        }
        set done 0
        while {1} {
            set a $jtj
            for {set k 0} {$k < 3} {incr k} {
                lset a $k $k [expr {[lindex $jtj $k $k] + $lambda * max([lindex $jtj $k $k], 1e-6)}]
            }
            set step [solve3 $a $jtr]
            if {$step ne ""} {
                set q [lmap x $p dx $step { expr {$x + $dx} }]
                set snew [sse $events $q]
                if {$snew <= $sse} {
                    set small [expr {[tcl::mathfunc::max {*}[lmap dx $step { expr {abs($dx)} }]] < 1e-7}]
                    set p $q
                    set sse $snew
                    set lambda [expr {max($lambda / 10.0, 1e-12)}]
                    if {$small} { set done 1 }
                    break
                }
            }
            set lambda [expr {$lambda * 10.0}]
            if {$lambda > 1e12} { set done 1; break }
        }
        if {$done} break
    }
    if {!$done} { error "fit does not converge in $it steps" }
    lassign $p dmean dch smean
    foreach v $p {
        if {![string is double -strict $v] || $v != $v || abs($v) > 1e9} {
            error "fit does not converge"
        }
    }
    return [dict create dmean $dmean dch [expr {abs($dch)}] smean $smean \
        rms [expr {sqrt($sse / [llength $events])}] umin $umin umax $umax]
}

# Least-squares fit of EVENTS ({u y} pairs, ps) with the Charlie parameter held at DCH (ps): only
# Dmean and smean are fitted. For a given smean the best Dmean is the mean residual (profile), so
# the fit is a search over smean alone: a grid of 400 steps over the span of u, then golden-section
# steps inside the best grid cell and its neighbours to 1e-6 ps. Dict as stage::fit.
proc ::stage::fit_dch {events dch} {
    if {!($dch > 0)} { error "fixed Dch $dch is not positive" }
    set us [lmap e $events { lindex $e 0 }]
    set umin [tcl::mathfunc::min {*}$us]
    set umax [tcl::mathfunc::max {*}$us]
    set span [expr {$umax - $umin}]
    if {!($span > 0)} { error "all events at one separation" }
    set n 400
    set best ""
    for {set i 0} {$i <= $n} {incr i} {
        set s [expr {$umin + $i * $span / double($n)}]
        set sse [lindex [profile $events $dch $s] 1]
        if {$best eq "" || $sse < [lindex $best 0]} { set best [list $sse $s] }
    }
    set a [expr {[lindex $best 1] - $span / double($n)}]
    set b [expr {[lindex $best 1] + $span / double($n)}]
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $g * ($b - $a)}]
    set d [expr {$a + $g * ($b - $a)}]
    set fc [lindex [profile $events $dch $c] 1]
    set fd [lindex [profile $events $dch $d] 1]
    while {$b - $a > 1e-6} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $g * ($b - $a)}]
            set fc [lindex [profile $events $dch $c] 1]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $g * ($b - $a)}]
            set fd [lindex [profile $events $dch $d] 1]
        }
    }
    set smean [expr {0.5 * ($a + $b)}]
    lassign [profile $events $dch $smean] dmean sse
    return [dict create dmean $dmean dch $dch smean $smean \
        rms [expr {sqrt($sse / [llength $events])}] umin $umin umax $umax]
}

# Charlie slope S and period T (ps) of the evenly spaced mode of a ring of 13 stages with NT tokens,
# from the period equation T/4 = Dmean + sqrt(Dch^2 + x^2), x = T (NB - NT) / (4 L) - smean:
# with a = T/4 - Dmean, b = (NB - NT) / L and c = b Dmean - smean, x = b a + c and
# (1 - b^2) a^2 - 2 b c a - c^2 - Dch^2 = 0, whose root with a >= Dch is taken.
proc ::stage::slope {dff drr dch nt} {
    variable stages
    set nb [expr {$stages - $nt}]
    set b [expr {double($nb - $nt) / $stages}]
    set dmean [expr {0.5 * ($dff + $drr)}]
    set smean [expr {0.5 * ($drr - $dff)}]
    set c [expr {$b * $dmean - $smean}]
    set a [expr {($b * $c + sqrt($b * $b * $c * $c + (1.0 - $b * $b) * ($c * $c + $dch * $dch))) / (1.0 - $b * $b)}]
    set x [expr {$b * $a + $c}]
    set g [expr {sqrt($dch * $dch + $x * $x)}]
    if {!($g > 0)} { error "slope: Dch and x both zero" }
    return [list [expr {0.5 + 0.5 * $x / $g}] [expr {4.0 * ($a + $dmean)}]]
}

# Rising and falling fits of a stage data file, leaving out the first SKIP events of each polarity
# (start-up): dict rise|fall -> fit. With FIXED (a dict rise|fall -> Dch, ps) each polarity's Charlie
# parameter is held at the given value and only Dmean and smean are fitted (stage::fit_dch). Either
# way a fit is decided only when its events reach beyond smean -/+ 2 Dch.
proc ::stage::measure {path {skip 0} {fixed {}}} {
    variable minevents
    set d [wave::read $path {vdd f r q}]
    set ev [events $path $d]
    set out {}
    foreach dir {rise fall} {
        set e [lrange [dict get $ev $dir] $skip end]
        set n [llength $e]
        set what [expr {$dir eq "rise" ? "rising" : "falling"}]
        if {$n < $minevents} {
            error "$path: $n $what q events[expr {$skip ? " after the first $skip" : ""}], need at least $minevents"
        }
        if {$fixed eq ""} {
            set code [catch {fit $e} f]
        } else {
            set code [catch {fit_dch $e [dict get $fixed $dir]} f]
        }
        if {$code} {
            error "$path: $what fit: $f"
        }
        dict with f {
            if {!($umin < $smean - 2.0 * $dch && $umax > $smean + 2.0 * $dch)} {
                error [format "%s: %s fit undecided: u spans %.1f .. %.1f ps, not beyond smean %.1f ps -/+ 2 Dch (Dch %.1f ps)" \
                    $path $what $umin $umax $smean $dch]
            }
        }
        dict set out $dir $f
    }
    return $out
}

# Figures of one chain's fits M (dict rise|fall -> fit): dict dff drr dch dmean rf rfrev rms.
proc ::stage::figures {m} {
    foreach dir {rise fall} {
        set dm($dir) [dict get $m $dir dmean]
        set sm($dir) [dict get $m $dir smean]
    }
    set dmean [expr {0.5 * ($dm(rise) + $dm(fall))}]
    set smean [expr {0.5 * ($sm(rise) + $sm(fall))}]
    return [dict create \
        dff [expr {$dmean - $smean}] \
        drr [expr {$dmean + $smean}] \
        dch [expr {0.5 * ([dict get $m rise dch] + [dict get $m fall dch])}] \
        dmean $dmean \
        rf [expr {$dm(rise) - $dm(fall)}] \
        rfrev [expr {($dm(rise) + $sm(rise)) - ($dm(fall) + $sm(fall))}] \
        rms [expr {max([dict get $m rise rms], [dict get $m fall rms])}]]
}

# Energy (J) that the measured stage draws from its supply for one rise and one fall of its Q, from
# a data file with the columns vdd, q and qdd (the charge drawn through the stage's own supply
# source, integrated by the simulator). The window runs between quiet points, each the midpoint
# between a falling q and the next rising q, so it holds a whole number of q cycles (the first
# cycle, which starts from the operating point, is left out): dict energy ncycles.
proc ::stage::energy {path} {
    variable mincycles
    set d [wave::read $path {vdd q qdd}]
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    set rise [wave::crossings $t [dict get $d q] $vdd rise]
    set fall [wave::crossings $t [dict get $d q] $vdd fall]
    set bounds {}
    foreach tf $fall {
        foreach tr $rise {
            if {$tr > $tf} { lappend bounds [expr {0.5 * ($tf + $tr)}]; break }
        }
    }
    set n [expr {[llength $bounds] - 1}]
    if {$n < $mincycles} {
        error "$path: [expr {max($n, 0)}] whole q cycles for the energy, need at least $mincycles"
    }
    set a [lindex $bounds 0]
    set b [lindex $bounds end]
    # each cycle of the window holds exactly one rise and one fall of q
    set nr [llength [lmap x $rise { if {$x <= $a || $x >= $b} continue; set x }]]
    set nf [llength [lmap x $fall { if {$x <= $a || $x >= $b} continue; set x }]]
    if {$nr != $n || $nf != $n} {
        error "$path: $nr rising and $nf falling q in $n cycles of the energy window"
    }
    set qdd [dict get $d qdd]
    set dq [expr {[wave::at $t $qdd $b] - [wave::at $t $qdd $a]}]
    if {!($dq > 0)} { error [format "%s: the stage draws no charge over its window (%.4g C)" $path $dq] }
    set v [expr {0.5 * ([wave::at $t $vdd $a] + [wave::at $t $vdd $b])}]
    return [dict create energy [expr {$v * $dq / $n}] ncycles $n]
}

# The ring's parity duty (%) that a chain's fit predicts: the high/low alternation of each phase,
# hi - lo = -2 (rf + 0.2 rf_rev) / (1 - S), over the period T of that range's equation (13 stages,
# even token counts: the parity of the phases follows the rising edges, doc/notes/duty_sign.md),
# duty = 50 + 650 (hi - lo) / T. Returns {duty hi-lo}, both from FIG (stage::figures), S and T (ps).
proc ::stage::duty {fig s t} {
    variable stages
    if {!($s < 1.0)} { error [format "duty: slope %.4f leaves no alternation gain" $s] }
    set hilo [expr {-2.0 * ([dict get $fig rf] + 0.2 * [dict get $fig rfrev]) / (1.0 - $s)}]
    return [list [expr {50.0 + 100.0 * 0.5 * $stages * $hilo / $t}] $hilo]
}

wave::main [info script] {
    set dir [wave::datadir $argv]
    set fits {}
    foreach chain {fast slow} {
        dict set fits $chain [stage::measure [file join $dir stage_$chain.dat]]
    }
    set f [stage::figures [dict get $fits fast]]
    set s [stage::figures [dict get $fits slow]]
    lassign [stage::slope [dict get $f dff] [dict get $f drr] [dict get $f dch] 6] sf tf
    lassign [stage::slope [dict get $s dff] [dict get $s drr] [dict get $s dch] 4] ss ts
    wave::figure dff_ps [dict get $f dff]
    wave::figure drr_fast_ps [dict get $f drr]
    wave::figure drr_slow_ps [dict get $s drr]
    wave::figure charlie_ps [dict get $f dch]
    wave::figure charlie_slow_ps [dict get $s dch]
    wave::figure dff_slow_ps [dict get $s dff]
    wave::figure dmean_ps [dict get $f dmean]
    wave::figure charlie_ratio [expr {[dict get $f dch] / [dict get $f dmean]}]
    wave::figure drr_dff_fast [expr {[dict get $f drr] / [dict get $f dff]}]
    wave::figure drr_dff_slow [expr {[dict get $s drr] / [dict get $s dff]}]
    wave::figure risefall_ps [dict get $f rf]
    wave::figure risefall_rev_fast_ps [dict get $f rfrev]
    wave::figure risefall_rev_slow_ps [dict get $s rfrev]
    wave::figure slope_fast $sf
    wave::figure slope_slow $ss
    wave::figure period_fast_eq_ps $tf
    wave::figure period_slow_eq_ps $ts
    wave::figure fit_rms_ps [expr {max([dict get $f rms], [dict get $s rms])}]
    wave::figure risefall_slow_ps [dict get $s rf]
    lassign [stage::duty $f $sf $tf] df hf
    lassign [stage::duty $s $ss $ts] ds hs
    wave::figure hilo_pred_fast_ps $hf
    wave::figure hilo_pred_slow_ps $hs
    wave::figure parity_duty_pred_fast_pct $df
    wave::figure parity_duty_pred_slow_pct $ds
    set e [dict get [stage::energy [file join $dir stage_fast.dat]] energy]
    wave::figure energy_pj [expr {1e12 * $e}]
    wave::figure ring_power_uw [expr {1e6 * $stage::stages * $e / ($tf * 1e-12)}]
    foreach chain {fast slow} {
        foreach d {rise fall} what {rising falling} {
            set rms [dict get $fits $chain $d rms]
            if {$rms > $stage::rmswarn} {
                puts stderr [format "%s: warning: rms residual of the %s %s fit is %.2f ps, above %g ps" \
                    [file tail [info script]] $chain $what $rms $stage::rmswarn]
            }
        }
    }
}
