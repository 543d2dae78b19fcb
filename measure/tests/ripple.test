# Tests of measure/ripple.tcl on synthetic ring waveforms with known periods.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. ripple.tcl]
source [file join $here .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-ripple-[pid]]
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

# Release at 2 ns, 10 ps samples to TEND. Square waves from period lists: each period starts with
# a rising 50% point and falls half way.
set rel 2e-9
proc square {first periods} {
    set t $first
    set out {}
    foreach p $periods {
        lappend out $t [expr {$t + $p / 2}]
        set t [expr {$t + $p}]
    }
    return $out
}

# PERIODS: BASE repeated from release + 0.5 ns to TEND, with BASE + DEV at the n-th period of each
# {n dev} in DEVS.
proc periods {base devs tend} {
    set out {}
    set t [expr {$::rel + 0.5e-9}]
    set n 0
    while {$t + $base < $tend - 0.1e-9} {
        set p $base
        foreach {m dev} $devs { if {$m == $n} { set p [expr {$base + $dev}] } }
        lappend out $p
        set t [expr {$t + $p}]
        incr n
    }
    return $out
}

# Write DIR/ripple.dat: p12 from STR (periods, swing 0 .. vstr = 1.8 V) and y from IRO (periods,
# swing 0 .. viro = 0.8 V). Options: -tend, -drop COLUMN.
proc ripplefile {dir str iro args} {
    array set opt [list -tend 62e-9 -drop {}]
    array set opt $args
    set grid {}
    for {set k 0} {$k * 1e-11 <= $opt(-tend) + 1e-15} {incr k} { lappend grid [expr {$k * 1e-11}] }
    set n [llength $grid]
    set first [expr {$::rel + 0.5e-9}]
    set names {time rst vstr viro p12 y}
    set cols [list $grid [pulses $grid [list $::rel] 1 4e-11 0 1.8] [lrepeat $n 1.8] [lrepeat $n 0.8] \
                  [pulses $grid [square $first $str] 0 4e-11 0 1.8] \
                  [pulses $grid [square $first $iro] 0 4e-11 0 0.8]]
    set i [lsearch $names $opt(-drop)]
    if {$i >= 0} { set names [lreplace $names $i $i]; set cols [lreplace $cols $i $i] }
    file mkdir $dir
    wave::write [file join $dir ripple.dat] $names $cols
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

# Independent expectation: the periods whose rising edge is at or after release + 30 ns.
proc expect {periods} {
    set t [expr {$::rel + 0.5e-9}]
    set w {}
    foreach p $periods {
        if {$t >= $::rel + 30e-9} { lappend w $p }
        set t [expr {$t + $p}]
    }
    set w [lrange $w 0 end-1] ;# the last rising edge in the data closes the period before it
    set m [expr {[tcl::mathop::+ {*}$w] / [llength $w]}]
    set d 0.0
    foreach p $w { set d [expr {max($d, abs($p - $m))}] }
    return [list [expr {100 * $d / $m}] [expr {1e-6 / $m}]]
}

# 28 str periods in the window: mean 1000 ps +- 20/28 ps; 73 iro periods: mean 400 ps -+ 4/73 ps.
test ripple-1.1 {worst deviation +50 / -30 on the str, -10 / +6 on the iro} -body {
    set str [periods 1000e-12 {33 50e-12 40 -30e-12} 62e-9]
    set iro [periods 400e-12 {80 -10e-12 100 6e-12} 62e-9]
    ripplefile $tmp/1.1 $str $iro
    lassign [expect $str] s fs
    lassign [expect $iro] i fi
    list [figs $tmp/1.1] [lmap v [list $s $i $fs $fi [expr {$s / $i}]] { format %.3f $v }]
} -result {{spread_str_pct 4.925 spread_iro_pct 2.487 freq_str_mhz 999.286 freq_iro_mhz 2500.343 spread_ratio 1.981} {4.925 2.487 999.286 2500.343 1.981}}

test ripple-1.2 {the reverse order: +30 / -50 on the str, +10 / -6 on the iro} -body {
    set str [periods 1000e-12 {33 30e-12 40 -50e-12} 62e-9]
    set iro [periods 400e-12 {80 10e-12 100 -6e-12} 62e-9]
    ripplefile $tmp/1.2 $str $iro
    lassign [expect $str] s fs
    lassign [expect $iro] i fi
    list [figs $tmp/1.2] [lmap v [list $s $i $fs $fi [expr {$s / $i}]] { format %.3f $v }]
} -result {{spread_str_pct 4.932 spread_iro_pct 2.486 freq_str_mhz 1000.715 freq_iro_mhz 2499.658 spread_ratio 1.984} {4.932 2.486 1000.715 2499.658 1.984}}

test ripple-2.1 {an iro spread of zero exits non-zero} -body {
    ripplefile $tmp/2.1 [periods 1000e-12 {29 50e-12} 62e-9] [periods 400e-12 {} 62e-9]
    failure $tmp/2.1
} -match regexp -result {^exit 1: ripple\.tcl: .*ripple\.dat: spread of y is zero, no ratio$}

test ripple-2.2 {fewer than 10 periods exits non-zero} -body {
    ripplefile $tmp/2.2 [periods 1000e-12 {} 41e-9] [periods 400e-12 {3 5e-12} 41e-9] -tend 41e-9
    failure $tmp/2.2
} -match regexp -result {^exit 1: ripple\.tcl: .*ripple\.dat: [0-9] periods of p12 from release \+ 30 ns, need at least 10$}

test ripple-2.3 {a missing column exits non-zero} -body {
    ripplefile $tmp/2.3 [periods 1000e-12 {29 50e-12} 62e-9] [periods 400e-12 {80 5e-12} 62e-9] -drop viro
    failure $tmp/2.3
} -match regexp -result {^exit 1: ripple\.tcl: .*ripple\.dat: no column 'viro'$}

test ripple-2.4 {a missing file exits non-zero} -body {
    file mkdir $tmp/2.4
    failure $tmp/2.4
} -match regexp -result {^exit 1: ripple\.tcl: missing data file .*ripple\.dat$}

test ripple-2.5 {a garbled row exits non-zero} -body {
    ripplefile $tmp/2.5 [periods 1000e-12 {29 50e-12} 62e-9] [periods 400e-12 {80 5e-12} 62e-9]
    set f [open $tmp/2.5/ripple.dat]; set s [read $f]; close $f
    set s [string map {"\n 1.0000000e-10  1.8000000e+00" "\n 1.0000000e-10  --1.8"} $s]
    set f [open $tmp/2.5/ripple.dat w]; puts -nonewline $f $s; close $f
    failure $tmp/2.5
} -match regexp -result {^exit 1: ripple\.tcl: .*ripple\.dat: line 12: non-numeric field '--1\.8'$}

test ripple-2.6 {y swings only to viro: its threshold is viro / 2, not vstr / 2} -body {
    # y never reaches vstr / 2 = 0.9 V; ripple-1.1 measured it, so viro set its threshold.
    dict get [figs $tmp/1.1] freq_iro_mhz
} -result 2500.343

file delete -force $tmp
cleanupTests
