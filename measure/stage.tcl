# measure/stage.tcl -- post script of the stage bench.
#   tclsh measure/stage.tcl ?DIR?    (DIR defaults to $env(SIGNOFF_DIR))
#
# Reads DIR/stage.dat (columns time vdd f r q): f is Q of the stage before the stage under test
# (the forward input), r is Q of the stage after (the reverse event Q(i+1)), q the stage's own Q.
# All times are 50% crossings, against half of the vdd column at the same instant.
#   events    each crossing of q. A rising q takes tF = the last rising f and tR = the last falling
#             r before it, a falling q the last falling f and the last rising r; both must lie
#             after the previous crossing of q, else q moved without its inputs (an error).
#             u = (tF - tR) / 2, y = tq - (tF + tR) / 2
#   fit       for rising and for falling q apart, least squares of
#             y = Dmean + sqrt(Dch^2 + (u - smean)^2)
#             from the best point of a grid in (smean, Dch), where Dmean is the mean of
#             y - sqrt(...), refined by Levenberg-Marquardt in all three
#   figures   Dff = Dmean - smean, Drr = Dmean + smean. dff_ps, drr_ps, charlie_ps and dmean_ps
#             are the means of the rising and falling fits; charlie_ratio = charlie_ps / dmean_ps,
#             dff_drr_ratio = (dff_ps - drr_ps) / dmean_ps, risefall_ps = Dmean(rise) - Dmean(fall)
#             and risefall_pct = 100 risefall_ps / dmean_ps; beside them the values of each fit,
#             and fit_rms_ps, the larger rms residual of the two fits.
# Fewer than 9 events of a polarity is an error, and so is a fit whose u does not reach below
# smean - 2 Dch and above smean + 2 Dch (the curve is then not decided by the data). A fit with an
# rms residual above 5 ps is printed, with a warning on stderr.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::stage {
    variable minevents 9
    variable rmswarn 5.0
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

# Rising and falling fits of DIR/stage.dat: dict rise|fall -> fit.
proc ::stage::measure {path} {
    variable minevents
    set d [wave::read $path {vdd f r q}]
    set ev [events $path $d]
    set out {}
    foreach dir {rise fall} {
        set n [llength [dict get $ev $dir]]
        set what [expr {$dir eq "rise" ? "rising" : "falling"}]
        if {$n < $minevents} {
            error "$path: $n $what q events, need at least $minevents"
        }
        if {[catch {fit [dict get $ev $dir]} f]} {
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

wave::main [info script] {
    set path [file join [wave::datadir $argv] stage.dat]
    set m [stage::measure $path]
    foreach dir {rise fall} {
        set dm($dir) [dict get $m $dir dmean]
        set ch($dir) [dict get $m $dir dch]
        set sm($dir) [dict get $m $dir smean]
        set rms($dir) [dict get $m $dir rms]
    }
    set dmean [expr {0.5 * ($dm(rise) + $dm(fall))}]
    set charlie [expr {0.5 * ($ch(rise) + $ch(fall))}]
    set dff [expr {$dmean - 0.5 * ($sm(rise) + $sm(fall))}]
    set drr [expr {$dmean + 0.5 * ($sm(rise) + $sm(fall))}]
    set risefall [expr {$dm(rise) - $dm(fall)}]
    wave::figure dff_ps $dff
    wave::figure drr_ps $drr
    wave::figure charlie_ps $charlie
    wave::figure dmean_ps $dmean
    wave::figure charlie_ratio [expr {$charlie / $dmean}]
    wave::figure dff_drr_ratio [expr {($dff - $drr) / $dmean}]
    wave::figure risefall_ps $risefall
    wave::figure risefall_pct [expr {100.0 * $risefall / $dmean}]
    wave::figure dmean_rise_ps $dm(rise)
    wave::figure dmean_fall_ps $dm(fall)
    wave::figure charlie_rise_ps $ch(rise)
    wave::figure charlie_fall_ps $ch(fall)
    wave::figure smean_rise_ps $sm(rise)
    wave::figure smean_fall_ps $sm(fall)
    wave::figure fit_rms_ps [expr {max($rms(rise), $rms(fall))}]
    foreach dir {rise fall} what {rising falling} {
        if {$rms($dir) > $stage::rmswarn} {
            puts stderr [format "%s: warning: rms residual of the %s fit is %.2f ps, above %g ps" \
                [file tail [info script]] $what $rms($dir) $stage::rmswarn]
        }
    }
}
