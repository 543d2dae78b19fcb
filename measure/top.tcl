# measure/top.tcl -- post script of the whole-circuit benches (top, top_slow); doc/benches/top.md.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::top {
    variable nedges 200
    variable qs {}
    variable ps {}
    for {set k 0} {$k < 13} {incr k} { lappend qs q$k; lappend ps p$k }
}

# Settling, function and duty over the 200 clock edges of DIR/top.dat.
proc ::top::samples {path} {
    variable nedges
    variable qs
    set sigs [concat $qs x out]
    set d [wave::read $path [concat vdd rst clk range $sigs]]
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    set rel [wave::release $t [dict get $d rst] $vdd]
    set edges [wave::since [wave::crossings $t [dict get $d clk] $vdd rise] [expr {$rel + 30e-9}]]
    if {[llength $edges] < $nedges} {
        error "$path: [llength $edges] rising clk edges from release + 30 ns, need $nedges"
    }
    set edges [lrange $edges 0 $nedges-1]
    if {[lindex $t end] < [lindex $edges end] + 3e-9} {
        error "$path: data end before the last edge + 3 ns"
    }
    # The range is the RANGE pin's level over the measured edges; it must not change.
    set levels [lsort -unique [lmap e $edges {
        expr {[wave::at $t [dict get $d range] $e] > 0.5 * [wave::at $t $vdd $e]}
    }]]
    if {[llength $levels] != 1} { error "$path: range changes during the measured edges" }
    set name [expr {$levels ? "fast" : "slow"}]

    set settle 0.0
    set outerr 0
    set xerr 0
    set ones 0
    foreach s $sigs { set seen($s) {} }
    foreach e $edges {
        set ts [expr {$e + 3e-9}]
        set v0 [wave::at $t $vdd $ts]
        set parity 0
        foreach s $sigs {
            set v [wave::at $t [dict get $d $s] $ts]
            set settle [expr {max($settle, 100.0 * min(abs($v), abs($v0 - $v)) / $v0)}]
            set b($s) [expr {$v > 0.5 * $v0}]
            if {$b($s) ni $seen($s)} { lappend seen($s) $b($s) }
            if {$s in $qs} { set parity [expr {$parity ^ $b($s)}] }
        }
        incr outerr [expr {$b(out) != $parity}]
        incr xerr [expr {$b(x) != $parity}]
        incr ones $b(out)
    }
    set stuck 0
    foreach s $sigs { incr stuck [expr {[llength $seen($s)] < 2}] }

    return [dict create \
        settle_worst_pct $settle \
        function_errors [expr {$outerr + $stuck}] \
        out_duty_${name}_pct [expr {100.0 * $ones / $nedges}] \
        x_errors $xerr \
        edges $nedges \
        window [list [lindex $edges 0] [lindex $edges end]]]
}

# Closest approach of a phase edge to a rising edge of the flops' clock net, and the ring
# frequency, from DIR/top_d.dat over the window (first edge - 5 ns .. last edge).
proc ::top::phases {path window} {
    variable ps
    set d [wave::read $path [concat vdd ckd $ps]]
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    lassign $window from to
    set from [expr {$from - 5e-9}]
    set ck [lmap c [wave::crossings $t [dict get $d ckd] $vdd rise] {
        if {$c < $from - 10e-9 || $c > $to + 10e-9} continue; set c
    }]
    if {[llength $ck] < 2} { error "$path: fewer than two rising ckd edges in the window" }
    set closest inf
    foreach p $ps {
        set ev [lmap c [wave::crossings $t [dict get $d $p] $vdd both] {
            if {$c < $from || $c > $to} continue; set c
        }]
        if {[llength $ev] < 2} { error "$path: $p has fewer than two edges in the window" }
        # Both lists are in time order: walk the clock edges along with the phase edges.
        set j 0
        set last [expr {[llength $ck] - 1}]
        foreach c $ev {
            while {$j < $last && [lindex $ck $j+1] <= $c} { incr j }
            set closest [expr {min($closest, abs($c - [lindex $ck $j]))}]
            if {$j < $last} { set closest [expr {min($closest, abs([lindex $ck $j+1] - $c))}] }
        }
        if {$p eq "p12"} { set iv [wave::diffs $ev] }
    }
    return [dict create \
        d_clk_min_ps [expr {$closest * 1e12}] \
        ring_freq_mhz [expr {1e-6 / (2.0 * [wave::mean $iv])}]]
}

proc ::top::measure {dir} {
    set s [samples [file join $dir top.dat]]
    set p [phases [file join $dir top_d.dat] [dict get $s window]]
    return [dict merge [dict remove $s window] $p]
}

wave::main [info script] {
    dict for {name value} [top::measure [wave::datadir $argv]] {
        wave::figure $name $value
    }
}
