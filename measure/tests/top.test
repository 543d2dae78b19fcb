# Tests of measure/top.tcl on synthetic whole-circuit waveforms with known answers.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. top.tcl]
source [file join $here .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-top-[pid]]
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

# Release at 2 ns; clk rises at 5 ns + k 10 ns, so the 200 measured edges are 35 ns .. 2025 ns.
set rel 2e-9
set edges {}
for {set j 0} {$j < 200} {incr j} { lappend edges [expr {35e-9 + $j * 10e-9}] }

# Bits of q0 .. q12 at each of the 200 edges, from a fixed-seed generator.
set seed 12345
proc rnd {} { set ::seed [expr {($::seed * 1103515245 + 12345) % 2147483648}]; expr {($::seed >> 16) & 1} }
set bits {}
for {set i 0} {$i < 13} {incr i} {
    set b {}
    for {set j 0} {$j < 200} {incr j} { lappend b [rnd] }
    lappend bits $b
}

# Level list -> transition times: a signal takes bit j at edge j + DELAY (level 0 before).
proc transitions {levels delay} {
    set out {}
    set prev 0
    foreach b $levels e $::edges {
        if {$b != $prev} { lappend out [expr {$e + $delay}] }
        set prev $b
    }
    return $out
}

# Parity of the 13 q bits at each edge.
proc parity {bits} {
    set p {}
    for {set j 0} {$j < 200} {incr j} {
        set x 0
        foreach b $bits { set x [expr {$x ^ [lindex $b $j]}] }
        lappend p $x
    }
    return $p
}

# Write DIR/top.dat. Options: -bits (q bits), -out and -x (levels; default the parity), -vdd,
# -tend (last sample), -drop COLUMN, -plant {signal edge value ...} holds a signal at value
# (fraction of vdd) from edge + 2.5 ns to edge + 3.5 ns.
proc topfile {dir args} {
    array set opt [list -bits $::bits -vdd 1.8 -tend 2030e-9 -drop {} -plant {} -range 1 \
                       -offsets $::offsets]
    array set opt $args
    set par [parity $opt(-bits)]
    if {![info exists opt(-out)]} { set opt(-out) $par }
    if {![info exists opt(-x)]} { set opt(-x) $par }
    set grid {}
    for {set k 0} {$k * 0.25e-9 <= $opt(-tend) + 1e-15} {incr k} { lappend grid [expr {$k * 0.25e-9}] }
    set n [llength $grid]
    set v $opt(-vdd)
    set clk {}
    for {set c 5e-9} {$c < $opt(-tend)} {set c [expr {$c + 5e-9}]} { lappend clk $c }
    set names {time vdd rst clk range}
    set cols [list $grid [lrepeat $n $v] [pulses $grid [list $::rel] 1 0.5e-9 0 $v] \
                  [pulses $grid $clk 0 0.5e-9 0 $v] [lrepeat $n [expr {$opt(-range) * $v}]]]
    for {set i 0} {$i < 13} {incr i} {
        lappend names q$i
        lappend cols [pulses $grid [transitions [lindex $opt(-bits) $i] 0.5e-9] 0 0.5e-9 0 $v]
    }
    lappend names x out
    lappend cols [pulses $grid [transitions $opt(-x) 1e-9] 0 0.5e-9 0 $v]
    lappend cols [pulses $grid [transitions $opt(-out) 1.5e-9] 0 0.5e-9 0 $v]
    foreach {sig j frac} $opt(-plant) {
        set c [lsearch $names $sig]
        set e [lindex $::edges $j]
        set col [lindex $cols $c]
        for {set k 0} {$k < $n} {incr k} {
            set t [lindex $grid $k]
            if {$t >= $e + 2.5e-9 - 1e-15 && $t <= $e + 3.5e-9 + 1e-15} { lset col $k [expr {$frac * $v}] }
        }
        lset cols $c $col
    }
    set i [lsearch $names $opt(-drop)]
    if {$i >= 0} { set names [lreplace $names $i $i]; set cols [lreplace $cols $i $i] }
    file mkdir $dir
    wave::write [file join $dir top.dat] $names $cols
    phasefile $dir $opt(-offsets) $opt(-tend) $v
}

# Phase edges: p_i toggles every 2 ns from offset a_i (ns); the flops' clock net ckd rises
# 0.3 ns after each clk rising edge (5.3 ns + k 10 ns, 1.3 ns modulo 2 ns). With the default
# offsets the closest phase edge is p9's (1.27 ns), 30 ps before ckd; p12 toggles every 2 ns,
# so the ring frequency is 250 MHz.
set offsets {}
for {set i 0} {$i < 13} {incr i} { lappend offsets [expr {0.1 + 0.13 * $i}] }

proc phasefile {dir offsets tend v} {
    set grid {}
    for {set k 0} {$k * 0.05e-9 <= $tend + 1e-15} {incr k} { lappend grid [expr {$k * 0.05e-9}] }
    set n [llength $grid]
    set ck {}
    for {set c 5.3e-9} {$c < $tend} {set c [expr {$c + 5e-9}]} { lappend ck $c }
    set names {time vdd ckd}
    set cols [list $grid [lrepeat $n $v] [pulses $grid $ck 0 0.1e-9 0 $v]]
    set i 0
    foreach a $offsets {
        set tr {}
        for {set c [expr {$a * 1e-9}]} {$c < $tend - 0.2e-9} {set c [expr {$c + 2e-9}]} { lappend tr $c }
        lappend names p$i
        lappend cols [pulses $grid $tr [expr {$i % 2}] 0.2e-9 0 $v]
        incr i
    }
    wave::write [file join $dir top_d.dat] $names $cols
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

# All five figures of a passing run, as "name value" with 3 decimals.
proc figs {dir} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    set out {}
    dict for {n v} $fig { lappend out $n [format %.3f $v] }
    return $out
}

proc failure {dir} {
    lassign [run $dir] status fig err
    if {$status == 0 || [string first \n $err] >= 0} { return "unexpected: exit $status, <$err>" }
    return "exit $status: $err"
}

# The first edge at which bit I of q is B.
proc edge_with {i b} { lsearch [lindex $::bits $i] $b }
set duty [format %.3f [expr {100.0 * [tcl::mathop::+ {*}[parity $bits]] / 200}]]

test top-1.1 {a clean run: settled at the rails, no errors, known out duty} -body {
    topfile $tmp/1.1
    figs $tmp/1.1
} -result [list settle_worst_pct 0.000 function_errors 0.000 out_duty_fast_pct $duty x_errors 0.000 \
              edges 200.000 d_clk_min_ps 30.000 ring_freq_mhz 250.000]

test top-1.2 {settle: 25 % off ground beats 10 % off vdd} -body {
    topfile $tmp/1.2 -plant [list q5 [edge_with 5 0] 0.25 x [lsearch [parity $bits] 1] 0.9]
    set f [figs $tmp/1.2]
    list [dict get $f settle_worst_pct] [dict get $f function_errors] [dict get $f x_errors]
} -result {25.000 0.000 0.000}

test top-1.3 {settle: 25 % off vdd beats 10 % off ground, against a 1.6 V vdd column} -body {
    topfile $tmp/1.3 -vdd 1.6 -plant [list q7 [edge_with 7 1] 0.75 out [lsearch [parity $bits] 0] 0.1]
    set f [figs $tmp/1.3]
    list [dict get $f settle_worst_pct] [dict get $f function_errors] [dict get $f x_errors]
} -result {25.000 0.000 0.000}

test top-1.4 {one planted out/parity mismatch counts once; x mismatches count in x_errors only} -body {
    set out [parity $bits]
    lset out 50 [expr {![lindex $out 50]}]
    set x [parity $bits]
    lset x 60 [expr {![lindex $x 60]}]
    lset x 61 [expr {![lindex $x 61]}]
    topfile $tmp/1.4 -out $out -x $x
    set f [figs $tmp/1.4]
    list [dict get $f function_errors] [dict get $f x_errors] \
        [expr {[dict get $f out_duty_fast_pct] == 100.0 * [tcl::mathop::+ {*}$out] / 200}]
} -result {1.000 2.000 1}

test top-1.5 {a q stuck high counts one function error} -body {
    set b $bits
    lset b 3 [lrepeat 200 1]
    topfile $tmp/1.5 -bits $b
    set f [figs $tmp/1.5]
    list [dict get $f function_errors] [dict get $f x_errors]
} -result {1.000 0.000}

test top-1.6 {x stuck low counts one function error and its parity mismatches} -body {
    set x [lrepeat 200 0]
    topfile $tmp/1.6 -x $x
    set f [figs $tmp/1.6]
    list [dict get $f function_errors] [expr {[dict get $f x_errors] == [tcl::mathop::+ {*}[parity $bits]]}]
} -result {1.000 1}

test top-1.7 {RANGE low names the duty of the slow range} -body {
    topfile $tmp/1.7 -range 0
    set f [figs $tmp/1.7]
    list [dict exists $f out_duty_fast_pct] [dict get $f out_duty_slow_pct]
} -result [list 0 $duty]

test top-1.8 {closest approach: the nearer of two planted edges, p2 nearer} -body {
    set o $offsets
    lset o 2 1.29
    lset o 11 1.315
    topfile $tmp/1.8 -offsets $o
    dict get [figs $tmp/1.8] d_clk_min_ps
} -result 10.000

test top-1.9 {closest approach: the nearer of two planted edges, p11 nearer} -body {
    set o $offsets
    lset o 2 1.315
    lset o 11 1.29
    topfile $tmp/1.9 -offsets $o
    dict get [figs $tmp/1.9] d_clk_min_ps
} -result 10.000

test top-1.10 {ring frequency from p12: a 4 ns half period gives 125 MHz} -body {
    topfile $tmp/1.10
    set ph [wave::read $tmp/1.10/top_d.dat {vdd ckd p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12}]
    set t [dict get $ph time]
    set tr {}
    for {set c 0.5e-9} {$c < 2029e-9} {set c [expr {$c + 4e-9}]} { lappend tr $c }
    dict set ph p12 [pulses $t $tr 0 0.2e-9 0 1.8]
    set names {time vdd ckd p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12}
    wave::write $tmp/1.10/top_d.dat $names [lmap k $names { dict get $ph $k }]
    set f [figs $tmp/1.10]
    list [dict get $f ring_freq_mhz] [dict get $f d_clk_min_ps]
} -result {125.000 30.000}

test top-2.6 {a RANGE pin that changes during the measured edges exits non-zero} -body {
    topfile $tmp/2.6
    set d [wave::read $tmp/2.6/top.dat {vdd rst clk range}]
    set all [wave::read $tmp/2.6/top.dat [lrange [regexp -all -inline {\S+} [lindex [split [read [set f [open $tmp/2.6/top.dat]]] \n] 0]] 1 end]]
    close $f
    set names [concat time [lrange [dict keys $all] 1 end]]
    set r [lmap x [dict get $all time] { expr {$x > 1000e-9 ? 1.8 : 0.0} }]
    dict set all range $r
    wave::write $tmp/2.6/top.dat $names [lmap k $names { dict get $all $k }]
    failure $tmp/2.6
} -match regexp -result {^exit 1: top\.tcl: .*top\.dat: range changes during the measured edges$}

test top-2.7 {a missing phase file exits non-zero} -body {
    topfile $tmp/2.7
    file delete $tmp/2.7/top_d.dat
    failure $tmp/2.7
} -match regexp -result {^exit 1: top\.tcl: missing data file .*top_d\.dat$}

test top-2.8 {a phase that never switches in the window exits non-zero} -body {
    topfile $tmp/2.8 -offsets [lreplace $offsets 4 4 5000]
    failure $tmp/2.8
} -match regexp -result {^exit 1: top\.tcl: .*top_d\.dat: p4 has fewer than two edges in the window$}

test top-2.1 {a missing file exits non-zero} -body {
    file mkdir $tmp/2.1
    failure $tmp/2.1
} -match regexp -result {^exit 1: top\.tcl: missing data file .*top\.dat$}

test top-2.2 {a missing column exits non-zero} -body {
    topfile $tmp/2.2 -drop out
    failure $tmp/2.2
} -match regexp -result {^exit 1: top\.tcl: .*top\.dat: no column 'out'$}

test top-2.3 {a garbled row exits non-zero} -body {
    topfile $tmp/2.3
    set f [open $tmp/2.3/top.dat]; set s [read $f]; close $f
    set s [string map {"\n 1.0000000e-08  1.8000000e+00" "\n 1.0000000e-08  1.8000000e+00abc"} $s]
    set f [open $tmp/2.3/top.dat w]; puts -nonewline $f $s; close $f
    failure $tmp/2.3
} -match regexp -result {^exit 1: top\.tcl: .*top\.dat: line 42: non-numeric field '1\.8000000e\+00abc'$}

test top-2.4 {fewer than 200 edges exits non-zero} -body {
    topfile $tmp/2.4 -tend 2020e-9
    failure $tmp/2.4
} -match regexp -result {^exit 1: top\.tcl: .*top\.dat: 199 rising clk edges from release \+ 30 ns, need 200$}

test top-2.5 {data that end before the last edge + 3 ns exit non-zero} -body {
    topfile $tmp/2.5 -tend 2027e-9
    failure $tmp/2.5
} -match regexp -result {^exit 1: top\.tcl: .*top\.dat: data end before the last edge \+ 3 ns$}

file delete -force $tmp
cleanupTests
