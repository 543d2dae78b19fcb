# measure/ring.tcl -- post script of the ring and lock benches: period, spread, lock, high/low times, CLK step and parity of each range.
#   tclsh measure/ring.tcl ?-fast? ?DIR?     (DIR defaults to $env(SIGNOFF_DIR)); definitions: doc/benches/ring.md
# Both ranges read ring_fast.dat and ring_slow.dat (benches/ring.sp); -fast reads ring_fast.dat alone
# (benches/ring_fast.sp) and prints the fast range's figures only.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::ring {
    variable phases {}
    for {set k 0} {$k < 13} {incr k} { lappend phases p$k }
}

proc ::ring::measure {path} {
    variable phases
    set d [wave::read $path [concat vdd rst clk $phases]]
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    set clk [dict get $d clk]
    set tend [lindex $t end]
    set rel [wave::release $t [dict get $d rst] $vdd]
    set from [expr {$rel + 30e-9}]

    # Events of p12 after release, each as {time rising?}.
    set p12 [dict get $d p12]
    set events {}
    foreach tc [wave::crossings $t $p12 $vdd rise] { if {$tc > $rel} { lappend events [list $tc 1] } }
    foreach tc [wave::crossings $t $p12 $vdd fall] { if {$tc > $rel} { lappend events [list $tc 0] } }
    set events [lsort -real -index 0 $events]

    # Intervals as {start end rising-start}.
    set all {}
    foreach a [lrange $events 0 end-1] b [lrange $events 1 end] {
        lappend all [list [lindex $a 0] [lindex $b 0] [lindex $a 1]]
    }
    set win [lmap i $all { if {[lindex $i 0] < $from} continue; set i }]
    if {[llength $win] < 20} {
        error "$path: [llength $win] intervals of p12 from release + 30 ns, need at least 20"
    }
    set len [lmap i $win { expr {[lindex $i 1] - [lindex $i 0]} }]
    set mean [wave::mean $len]
    wave::running "$path: p12" [lmap e $events { lindex $e 0 }] $tend $mean

    set lock 0
    foreach i $all {
        lassign $i a b
        if {abs($b - $a - $mean) > 0.1 * $mean} { set lock [expr {($b - $rel) * 1e9}] }
    }

    set high {}
    set low {}
    set clkhi {}
    set clklo {}
    foreach i $win l $len {
        lassign $i a b rising
        if {$rising} { lappend high $l } else { lappend low $l }
        set mid [expr {0.5 * ($a + $b)}]
        if {[wave::at $t $clk $mid] > 0.5 * [wave::at $t $vdd $mid]} {
            lappend clkhi $l
        } else {
            lappend clklo $l
        }
    }
    if {[llength $high] == 0 || [llength $low] == 0} {
        error "$path: window lacks intervals starting at a rising or at a falling crossing"
    }
    if {[llength $clkhi] == 0 || [llength $clklo] == 0} {
        error "$path: no window interval with clk [expr {[llength $clkhi] ? {low} : {high}}] at its midpoint"
    }

    return [dict create \
        period [expr {2.0 * $mean}] \
        spread [expr {100.0 * [wave::maxdev $len $mean] / $mean}] \
        lock $lock \
        high [wave::mean $high] \
        low [wave::mean $low] \
        clkstep [expr {100.0 * ([wave::mean $clkhi] - [wave::mean $clklo]) / $mean}] \
        parity [parity $d $from $tend]]
}

# Percent of [FROM, TEND] for which the XOR of the digitised phases is 1. Each phase starts at its
# digitised level at the first sample and toggles at each of its crossings.
proc ::ring::parity {d from tend} {
    variable phases
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    set bit 0
    set toggles {}
    foreach p $phases {
        set v [dict get $d $p]
        set bit [expr {$bit ^ ([lindex $v 0] > 0.5 * [lindex $vdd 0])}]
        lappend toggles {*}[wave::crossings $t $v $vdd both]
    }
    set on 0.0
    set now [lindex $t 0]
    foreach tc [concat [lsort -real $toggles] $tend] {
        if {$bit} {
            set on [expr {$on + max(0.0, min($tc, $tend) - max($now, $from))}]
        }
        set bit [expr {!$bit}]
        set now $tc
    }
    return [expr {100.0 * $on / ($tend - $from)}]
}

wave::main [info script] {
    set ranges {fast slow}
    if {[lindex $argv 0] eq "-fast"} {
        set ranges {fast}
        set argv [lrange $argv 1 end]
    } elseif {[string match -* [lindex $argv 0]]} {
        error "unknown option '[lindex $argv 0]'; usage: tclsh ring.tcl ?-fast? ?DIR?"
    }
    set dir [wave::datadir $argv]
    # every range's file is measured before any figure is printed
    foreach r $ranges { set m($r) [ring::measure [file join $dir ring_$r.dat]] }
    set pf [dict get $m(fast) period]
    wave::figure freq_fast_mhz [expr {1e-6 / $pf}]
    wave::figure period_fast_ps [expr {$pf * 1e12}]
    if {"slow" in $ranges} {
        set ps [dict get $m(slow) period]
        wave::figure period_slow_ps [expr {$ps * 1e12}]
        wave::figure period_ratio [expr {$ps / $pf}]
    }
    foreach {name key scale} {spread spread 1 lock lock 1 high high 1e12 low low 1e12 \
                              clkstep clkstep 1 parity_duty parity 1} {
        set unit [dict get {spread _pct lock _ns high _ps low _ps clkstep _pct parity_duty _pct} $name]
        foreach r $ranges {
            wave::figure ${name}_$r$unit [expr {[dict get $m($r) $key] * $scale}]
        }
    }
    # the phase's high/low alternation in % of the period: spread = |hilo| where it dominates
    foreach r $ranges {
        wave::figure hilo_${r}_pct [expr {100.0 * ([dict get $m($r) high] - [dict get $m($r) low]) / [dict get $m($r) period]}]
    }
}
