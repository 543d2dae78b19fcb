# Tests of measure/ring.tcl on synthetic ring waveforms with known answers.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. ring.tcl]
source [file join $here .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-ring-[pid]]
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

# Timing of every synthetic ring: release at 2 ns, data to release + 70 ns, 10 ps samples.
set rel 2e-9
set tend 72e-9
set grid {}
for {set k 0} {$k <= 7200} {incr k} { lappend grid [expr {$k * 1e-11}] }
set clk {}
for {set c 5e-9} {$c < $tend} {set c [expr {$c + 5e-9}]} { lappend clk $c }

# p12 event times: the first at release + FIRST, then INTERVALS (cycled) before STOP.
proc events {intervals {first 0.3e-9} {stop 71.9e-9}} {
    set e [expr {$::rel + $first}]
    set out {}
    while {$e < $stop} {
        foreach i $intervals {
            if {$e >= $stop} break
            lappend out $e
            set e [expr {$e + $i}]
        }
    }
    return $out
}

# Write DIR/NAME for p12 events EVENTS: p0 is p12 delayed by 50 ps, p1 is held high, the other
# phases low. Options: -drop COLUMN leaves a column out, -clk TIMES sets the clk edges.
proc ringfile {dir name events args} {
    array set opt [list -drop {} -clk $::clk]
    array set opt $args
    file mkdir $dir
    set n [llength $::grid]
    set names {time vdd rst clk}
    set cols [list $::grid [lrepeat $n 1.8] [pulses $::grid [list $::rel] 1 4e-11 0 1.8] \
                  [pulses $::grid $opt(-clk) 0 1e-10 0 1.8]]
    for {set k 0} {$k < 13} {incr k} {
        lappend names p$k
        switch $k {
            0 { lappend cols [pulses $::grid [lmap e $events {expr {$e + 5e-11}}] 0 4e-11 0 1.8] }
            1 { lappend cols [lrepeat $n 1.8] }
            12 { lappend cols [pulses $::grid $events 0 4e-11 0 1.8] }
            default { lappend cols [lrepeat $n 0.0] }
        }
    }
    set i [lsearch $names $opt(-drop)]
    if {$i >= 0} { set names [lreplace $names $i $i]; set cols [lreplace $cols $i $i] }
    wave::write [file join $dir $name] $names $cols
}

# Run the script on DIR, after the options OPTS: {exit-status figures-dict stderr}.
proc run {dir {opts {}}} {
    set code [catch {exec [info nameofexecutable] $::script {*}$opts $dir 2> [file join $dir err.txt]} out opts]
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

# Figures NAMES of a passing run, rounded to 3 decimals.
proc figs {dir args} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    return [lmap n $args { format %.3f [dict get $fig $n] }]
}

# A failing run: "exit N: message" when the exit is non-zero with a one-line message.
proc failure {dir {opts {}}} {
    lassign [run $dir $opts] status fig err
    if {$status == 0 || [string first \n $err] >= 0} { return "unexpected: exit $status, <$err>" }
    return "exit $status: $err"
}

# Independent expectations from event times: window intervals, mean, spread, lock, parity.
proc expect {events} {
    set from [expr {$::rel + 30e-9}]
    set win {}
    set lock 0.0
    foreach a [lrange $events 0 end-1] b [lrange $events 1 end] {
        if {$a >= $from} { lappend win [expr {$b - $a}] }
    }
    set m [expr {[tcl::mathop::+ {*}$win] / [llength $win]}]
    set dev 0.0
    foreach i $win { set dev [expr {max($dev, abs($i - $m))}] }
    foreach a [lrange $events 0 end-1] b [lrange $events 1 end] {
        if {abs($b - $a - $m) > 0.1 * $m} { set lock [expr {($b - $::rel) * 1e9}] }
    }
    # p0 lags p12 by 50 ps and p1 is high: the XOR is 0 for 50 ps after each event, else 1.
    set off 0.0
    foreach e $events {
        set off [expr {$off + max(0.0, min($e + 5e-11, $::tend) - max($e, $from))}]
    }
    set parity [expr {100.0 * (1.0 - $off / ($::tend - $from))}]
    return [lmap v [list [expr {2e12 * $m}] [expr {100.0 * $dev / $m}] $lock $parity] {
        format %.3f $v
    }]
}

test ring-1.1 {square waves of unequal high and low: period, high, low, ratio, lock, parity} -body {
    ringfile $tmp/1.1 ring_fast.dat [events {300e-12 200e-12} 0.15e-9]
    ringfile $tmp/1.1 ring_slow.dat [events {700e-12 500e-12} 0.1e-9]
    figs $tmp/1.1 freq_fast_mhz period_fast_ps period_slow_ps period_ratio \
        high_fast_ps low_fast_ps high_slow_ps low_slow_ps spread_fast_pct spread_slow_pct \
        lock_fast_ns lock_slow_ns parity_duty_fast_pct parity_duty_slow_pct
} -result {2000.000 500.000 1200.000 2.400 300.000 200.000 700.000 500.000 20.000 16.667 69.650 69.700 80.125 91.625}

test ring-1.2 {the independent expectation agrees with ring-1.1} -body {
    list [expect [events {300e-12 200e-12} 0.15e-9]] [expect [events {700e-12 500e-12} 0.1e-9]]
} -result {{500.000 20.000 69.650 80.125} {1200.000 16.667 69.700 91.625}}

test ring-1.6 {hilo is (high - low) / period with its sign: negative fast, positive slow} -body {
    ringfile $tmp/1.6 ring_fast.dat [events {200e-12 300e-12} 0.15e-9]
    ringfile $tmp/1.6 ring_slow.dat [events {700e-12 500e-12} 0.1e-9]
    set got [figs $tmp/1.6 hilo_fast_pct hilo_slow_pct high_fast_ps low_fast_ps]
    # the period of the expectation: the window of the fast ring holds one more 200 ps interval
    set want [lmap e [list [events {200e-12 300e-12} 0.15e-9] [events {700e-12 500e-12} 0.1e-9]] hl {-100 200} {
        format %.3f [expr {100.0 * $hl / [lindex [expect $e] 0]}]
    }]
    list $got [expr {[lrange $got 0 1] eq $want}]
} -result {{-20.025 16.667 200.000 300.000} 1}

# Intervals with a start-up, a late large deviation and a smaller one of the other sign, and
# a later one under 10 %: fast has the large one positive, slow has it negative.
proc disturbed {base start big small late} {
    set iv $start
    set t [expr {$::rel + 0.3e-9 + [tcl::mathop::+ {*}$start]}]
    foreach {at dev} [list 45e-9 $big 52e-9 $small 60e-9 $late] {
        while {$t < $at} { lappend iv $base; set t [expr {$t + $base}] }
        lappend iv [expr {$base + $dev}]
        set t [expr {$t + $base + $dev}]
    }
    while {$t < 71.9e-9} { lappend iv $base; set t [expr {$t + $base}] }
    set e [expr {$::rel + 0.3e-9}]
    set out {}
    foreach i $iv { lappend out $e; set e [expr {$e + $i}] }
    return $out
}

test ring-1.3 {spread picks the worst deviation in both orders; lock ends at the late disturbance} -body {
    set fast [disturbed 250e-12 {600e-12 500e-12 400e-12} 70e-12 -40e-12 20e-12]
    set slow [disturbed 600e-12 {1500e-12 1250e-12} -100e-12 70e-12 40e-12]
    ringfile $tmp/1.3 ring_fast.dat $fast
    ringfile $tmp/1.3 ring_slow.dat $slow
    set f [figs $tmp/1.3 period_fast_ps spread_fast_pct lock_fast_ns parity_duty_fast_pct]
    set s [figs $tmp/1.3 period_slow_ps spread_slow_pct lock_slow_ns parity_duty_slow_pct]
    # fast: (320 ps - mean) / mean with mean just over 250 ps; slow: (mean - 500 ps) / mean.
    list $f $s [expr {$f eq [expect $fast] && $s eq [expect $slow]}]
} -match glob -result {{500.6* 27.8* 50.* *} {1200.3* 16.6* 51.* *} 1}

test ring-1.4 {lock counts start-up intervals before the window; a steady ring locks at 0} -body {
    # fast: events at release + 0.3, 1.2, 1.9, 2.4, 2.8 ns, then every 250 ps: lock 2.8 ns.
    set fast [concat [lmap x {0.3 1.2 1.9 2.4} {expr {$rel + $x * 1e-9}}] [events {250e-12} 2.8e-9]]
    ringfile $tmp/1.4 ring_fast.dat $fast
    ringfile $tmp/1.4 ring_slow.dat [events {600e-12}]
    figs $tmp/1.4 lock_fast_ns lock_slow_ns spread_slow_pct
} -result {2.800 0.000 0.000}

# Events whose interval is HI long when clk (rising at 5 ns + k 10 ns) is high (HI + LO) / 4 after
# the event, LO otherwise; returns {events expected-clkstep}.
proc clkstep {hi lo} {
    set e [expr {$::rel + 0.3e-9}]
    set out {}
    while {$e < 71.9e-9} {
        lappend out $e
        set e [expr {$e + ([clkhigh [expr {$e + ($hi + $lo) / 4}]] ? $hi : $lo)}]
    }
    set from [expr {$::rel + 30e-9}]
    set h {}
    set l {}
    foreach a [lrange $out 0 end-1] b [lrange $out 1 end] {
        if {$a < $from} continue
        if {[clkhigh [expr {($a + $b) / 2}]]} { lappend h [expr {$b - $a}] } else { lappend l [expr {$b - $a}] }
    }
    set m [expr {([tcl::mathop::+ {*}$h] + [tcl::mathop::+ {*}$l]) / ([llength $h] + [llength $l])}]
    set step [expr {100.0 * ([tcl::mathop::+ {*}$h] / [llength $h] - [tcl::mathop::+ {*}$l] / [llength $l]) / $m}]
    return [list $out [format %.3f $step]]
}
proc clkhigh {t} { expr {fmod($t - 5e-9, 10e-9) < 5e-9} }

test ring-1.5 {clkstep has the sign of the clk-correlated step: positive fast, negative slow} -body {
    lassign [clkstep 260e-12 240e-12] fast xfast
    lassign [clkstep 580e-12 620e-12] slow xslow
    ringfile $tmp/1.5 ring_fast.dat $fast
    ringfile $tmp/1.5 ring_slow.dat $slow
    set got [figs $tmp/1.5 clkstep_fast_pct clkstep_slow_pct]
    list $got [expr {$got eq [list $xfast $xslow]}]
} -match glob -result {{7.9* -6.6*} 1}

# Error exits.
test ring-2.1 {a missing file exits non-zero naming it} -body {
    ringfile $tmp/2.1 ring_fast.dat [events {250e-12}]
    failure $tmp/2.1
} -match regexp -result {^exit 1: ring\.tcl: missing data file .*ring_slow\.dat$}

proc spoil {path from to} {
    set f [open $path]; set s [read $f]; close $f
    set i [string first $from $s]
    if {$i < 0} { error "spoil: '$from' not in $path" }
    set f [open $path w]; puts -nonewline $f [string replace $s $i [expr {$i + [string length $from] - 1}] $to]; close $f
}

test ring-2.2 {a garbled row exits non-zero} -body {
    ringfile $tmp/2.2 ring_fast.dat [events {250e-12}]
    ringfile $tmp/2.2 ring_slow.dat [events {600e-12}]
    spoil $tmp/2.2/ring_slow.dat "\n 2.0000000e-10  1.8000000e+00" "\n 2.0000000e-10  1.8000000e+0x"
    failure $tmp/2.2
} -match regexp -result {^exit 1: ring\.tcl: .*ring_slow\.dat: line 22: non-numeric field '1\.8000000e\+0x'$}

test ring-2.3 {a short row exits non-zero} -body {
    ringfile $tmp/2.3 ring_fast.dat [events {250e-12}]
    ringfile $tmp/2.3 ring_slow.dat [events {600e-12}]
    spoil $tmp/2.3/ring_fast.dat "\n 2.0000000e-10  1.8000000e+00" "\n 2.0000000e-10"
    failure $tmp/2.3
} -match regexp -result {^exit 1: ring\.tcl: .*ring_fast\.dat: line 22 has 16 fields, header has 17$}

test ring-2.4 {a missing column exits non-zero naming it} -body {
    ringfile $tmp/2.4 ring_fast.dat [events {250e-12}] -drop p7
    ringfile $tmp/2.4 ring_slow.dat [events {600e-12}]
    failure $tmp/2.4
} -match regexp -result {^exit 1: ring\.tcl: .*ring_fast\.dat: no column 'p7'$}

test ring-2.5 {time that does not increase exits non-zero} -body {
    ringfile $tmp/2.5 ring_fast.dat [events {250e-12}]
    ringfile $tmp/2.5 ring_slow.dat [events {600e-12}]
    spoil $tmp/2.5/ring_fast.dat "\n 2.0000000e-10" "\n 1.9000000e-10"
    failure $tmp/2.5
} -match regexp -result {^exit 1: ring\.tcl: .*ring_fast\.dat: line 22: time .* does not increase$}

test ring-2.6 {a ring that stops 35 ns after release has too few events} -body {
    ringfile $tmp/2.6 ring_fast.dat [events {250e-12}]
    ringfile $tmp/2.6 ring_slow.dat [events {600e-12} 0.3e-9 37e-9]
    failure $tmp/2.6
} -match regexp -result {^exit 1: ring\.tcl: .*ring_slow\.dat: [0-9] intervals of p12 from release \+ 30 ns, need at least 20$}

test ring-2.7 {a ring that stops 60 ns after release exits non-zero} -body {
    ringfile $tmp/2.7 ring_fast.dat [events {250e-12} 0.3e-9 62e-9]
    ringfile $tmp/2.7 ring_slow.dat [events {600e-12}]
    failure $tmp/2.7
} -match regexp -result {^exit 1: ring\.tcl: .*ring_fast\.dat: p12 stops: no event in the last 10\.[0-9]+ ns$}

test ring-2.8 {clk that never changes leaves a clkstep class empty} -body {
    ringfile $tmp/2.8 ring_fast.dat [events {250e-12}]
    ringfile $tmp/2.8 ring_slow.dat [events {600e-12}] -clk {}
    failure $tmp/2.8
} -match regexp -result {^exit 1: ring\.tcl: .*ring_slow\.dat: no window interval with clk high at its midpoint$}

# The fast range alone (-fast, benches/ring_fast.sp): ring_fast.dat only, the fast figures only.
test ring-3.1 {-fast prints the nine fast figures of ring-1.1's fast ring, and no slow figure} -body {
    ringfile $tmp/3.1 ring_fast.dat [events {300e-12 200e-12} 0.15e-9]
    lassign [run $tmp/3.1 -fast] status fig err
    list $status [lsort [dict keys $fig]] [lmap n {freq_fast_mhz period_fast_ps high_fast_ps low_fast_ps \
        spread_fast_pct lock_fast_ns parity_duty_fast_pct} { format %.3f [dict get $fig $n] }]
} -result {0 {clkstep_fast_pct freq_fast_mhz high_fast_ps hilo_fast_pct lock_fast_ns low_fast_ps parity_duty_fast_pct period_fast_ps spread_fast_pct} {2000.000 500.000 300.000 200.000 20.000 69.650 80.125}}

test ring-3.2 {-fast gives the same fast figures as the run of both ranges} -body {
    set fast [disturbed 250e-12 {600e-12 500e-12 400e-12} 70e-12 -40e-12 20e-12]
    ringfile $tmp/3.2 ring_fast.dat $fast
    ringfile $tmp/3.2 ring_slow.dat [events {600e-12}]
    lassign [run $tmp/3.2] s2 both
    lassign [run $tmp/3.2 -fast] s1 one
    list $s2 $s1 [expr {[dict size $one] == 9 && [dict filter $both key *_fast_*] eq $one}]
} -result {0 0 1}

test ring-3.3 {-fast with ring_fast.dat missing exits non-zero naming it} -body {
    ringfile $tmp/3.3 ring_slow.dat [events {600e-12}]
    failure $tmp/3.3 -fast
} -match regexp -result {^exit 1: ring\.tcl: missing data file .*ring_fast\.dat$}

test ring-3.4 {-fast on a fast ring that stops 60 ns after release exits non-zero} -body {
    ringfile $tmp/3.4 ring_fast.dat [events {250e-12} 0.3e-9 62e-9]
    failure $tmp/3.4 -fast
} -match regexp -result {^exit 1: ring\.tcl: .*ring_fast\.dat: p12 stops: no event in the last 10\.[0-9]+ ns$}

test ring-3.5 {an unknown option exits non-zero} -body {
    ringfile $tmp/3.5 ring_fast.dat [events {250e-12}]
    ringfile $tmp/3.5 ring_slow.dat [events {600e-12}]
    failure $tmp/3.5 -slow
} -match regexp -result {^exit 1: ring\.tcl: unknown option '-slow'; usage: .*$}

file delete -force $tmp
cleanupTests
