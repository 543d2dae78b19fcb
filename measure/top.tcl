# measure/top.tcl -- post script of the whole-circuit bench.
#   tclsh measure/top.tcl ?DIR?      (DIR defaults to $env(SIGNOFF_DIR))
#
# Reads DIR/top.dat (columns time vdd rst clk q0 .. q12 x out). release is the falling 50%
# crossing of rst; the edges are the first 200 rising 50% crossings of clk at or after
# release + 30 ns, and the data must reach the last edge + 3 ns. At each edge + 3 ns the 15
# signals q0 .. q12, x, out and vdd are interpolated:
#   settle_worst_pct  max of 100 x (distance of a signal to the nearer rail) / vdd
#   function_errors   edges where out differs from the XOR of the 13 q, digitised at vdd / 2,
#                     plus each of the 15 signals that never shows both levels in the 200 samples
#   out_duty_pct      share of the 200 samples where out is 1
#   x_errors          edges where x differs from the XOR of the 13 q
#   edges             200

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::top {
    variable nedges 200
    variable qs {}
    for {set k 0} {$k < 13} {incr k} { lappend qs q$k }
}

proc ::top::measure {path} {
    variable nedges
    variable qs
    set sigs [concat $qs x out]
    set d [wave::read $path [concat vdd rst clk $sigs]]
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
        out_duty_pct [expr {100.0 * $ones / $nedges}] \
        x_errors $xerr \
        edges $nedges]
}

wave::main [info script] {
    set dir [wave::datadir $argv]
    dict for {name value} [top::measure [file join $dir top.dat]] {
        wave::figure $name $value
    }
}
