# Tests of measure/cputime.tcl on run folders built from a recorded ngspice log (tests/cases/cputime_run.log).

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. cputime.tcl]
set case [file join $here .. .. tests cases cputime_run.log]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-cputime-[pid]]
file delete -force $tmp
set tick [exec getconf CLK_TCK]

# The case file's log with its stat line's user and system ticks set to UT and ST.
proc logtext {ut st} {
    set f [open $::case]
    set s [read $f]
    close $f
    if {![regexp -lineanchor {^([0-9]+ \(ngspice\) (?:\S+ ){11})([0-9]+) ([0-9]+) } $s -> head u s0]} {
        error "the case file has no stat line"
    }
    return [regsub -lineanchor {^([0-9]+ \(ngspice\) (?:\S+ ){11})[0-9]+ [0-9]+ } $s "\\1$ut $st "]
}

# Write the run log at RUN/PATH/run.log: the case with UT and ST ticks, or TEXT with -text.
proc runlog {run path args} {
    file mkdir [file join $run $path]
    set f [open [file join $run $path run.log] w]
    if {[lindex $args 0] eq "-text"} { puts -nonewline $f [lindex $args 1] } else { puts -nonewline $f [logtext {*}$args] }
    close $f
}

# Run the script: {exit-status stdout stderr}.
proc run {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2> $::tmp/err.txt} out opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set f [open $::tmp/err.txt]
    set err [string trimright [read $f]]
    close $f
    return [list $status $out $err]
}

# Rows of a passing run as {bench runs all mean longest}, and the total line.
proc table {args} {
    lassign [run {*}$args] status out err
    if {$status != 0} { return "exit $status: $err" }
    return [lmap line [lrange [split $out \n] 1 end] { regexp -all -inline {\S+} $line }]
}

proc failure {args} {
    lassign [run {*}$args] status out err
    if {$status == 0 || [string first \n $err] >= 0} { return "unexpected: exit $status, <$err>" }
    return "exit $status: $err"
}

file mkdir $tmp
# Ticks for whole seconds at this machine's CLK_TCK.
proc s {sec} { expr {int(round($sec * $::tick))} }

test cputime-1.1 {the case file's own record: 5222 user and 35 system ticks} -body {
    set f [open $case]; set text [read $f]; close $f
    runlog $tmp/1.1 spec/ring/tt -text $text
    set x [format %.1f [expr {5257.0 / $tick}]]
    list [table $tmp/1.1] [expr {[table $tmp/1.1] eq [list [list spec/ring 1 $x $x $x] [list total 1 $x]]}]
} -match glob -result {*52.6* 1}

test cputime-1.1a {whole seconds at this machine's tick rate: 81.5 s user and 1.25 s system} -body {
    runlog $tmp/1.1a spec/ring/tt [s 81.5] [s 1.25]
    table $tmp/1.1a
} -result {{spec/ring 1 82.8 82.8 82.8} {total 1 82.8}}

test cputime-1.2 {sums, means and the longest run per bench; unequal runs in both orders} -body {
    runlog $tmp/1.2 spec/ring/tt [s 100] [s 2]
    runlog $tmp/1.2 spec/ring/ss_cold [s 300] 0
    runlog $tmp/1.2 spec/ring/ss_hot [s 50] [s 1]
    runlog $tmp/1.2 spec/top/tt [s 1500] 0
    runlog $tmp/1.2 spec/top/ff_cold [s 900] [s 10]
    table $tmp/1.2
} -result {{spec/ring 3 453.0 151.0 300.0} {spec/top 2 2410.0 1205.0 1500.0} {total 5 2863.0}}

test cputime-1.3 {a fault's reruns are their own rows; named benches only} -body {
    runlog $tmp/1.3 spec/ring/tt [s 10] 0
    runlog $tmp/1.3 spec/stage/tt -text "no record here\n"
    runlog $tmp/1.3 faults/swapped/spec/ring/tt [s 20] 0
    runlog $tmp/1.3 faults/swapped/spec/ring/ff_cold [s 30] 0
    table $tmp/1.3 ring
} -result {{faults/swapped/spec/ring 2 50.0 25.0 30.0} {spec/ring 1 10.0 10.0 10.0} {total 3 60.0}}

test cputime-1.4 {a fault's own log (faults/NAME/run.log) is no bench run} -body {
    runlog $tmp/1.4 spec/ring/tt [s 10] 0
    runlog $tmp/1.4 faults/rct -text "patched, built, verdict\n"
    runlog $tmp/1.4 faults/swapped/run/spec/ring/tt [s 20] 0
    table $tmp/1.4
} -result {{faults/swapped/run/spec/ring 1 20.0 20.0 20.0} {spec/ring 1 10.0 10.0 10.0} {total 2 30.0}}

test cputime-1.5 {the lock bench's lock.log is its run's log; a deck's run.log is taken before it} -body {
    runlog $tmp/1.5 spec/ring/tt [s 10] 0
    runlog $tmp/1.5 spec/lock/ss_cold_sample_1 [s 150] 0
    runlog $tmp/1.5 spec/lock/ss_cold_sample_2 [s 140] 0
    foreach k {1 2} {
        file rename $tmp/1.5/spec/lock/ss_cold_sample_$k/run.log $tmp/1.5/spec/lock/ss_cold_sample_$k/lock.log
    }
    runlog $tmp/1.5 spec/stage/tt [s 5] 0
    set f [open $tmp/1.5/spec/stage/tt/lock.log w]; puts $f "no record here"; close $f
    table $tmp/1.5
} -result {{spec/lock 2 290.0 145.0 150.0} {spec/ring 1 10.0 10.0 10.0} {spec/stage 1 5.0 5.0 5.0} {total 4 305.0}}

test cputime-2.1 {a log without the record fails, naming it} -body {
    runlog $tmp/2.1 spec/ring/tt [s 10] 0
    runlog $tmp/2.1 spec/stage/tt -text "Note: Simulation executed from .control section\n"
    failure $tmp/2.1
} -match regexp -result {^exit 1: cputime\.tcl: .*/2\.1/spec/stage/tt/run\.log: no ngspice CPU record .*$}

test cputime-2.2 {a garbled stat line fails} -body {
    runlog $tmp/2.2 spec/ring/tt -text [string map {"(ngspice)" "(ngspicx)"} [logtext 5 5]]
    failure $tmp/2.2
} -match regexp -result {^exit 1: cputime\.tcl: .*run\.log: the line after the CPU record is not ngspice's /proc stat line$}

test cputime-2.3 {ticks that are not counts fail} -body {
    runlog $tmp/2.3 spec/ring/tt -text [regsub -lineanchor {^([0-9]+ \(ngspice\) (?:\S+ ){11})[0-9]+ } [logtext 5 5] {\1x5 }]
    failure $tmp/2.3
} -match regexp -result {^exit 1: cputime\.tcl: .*run\.log: user and system ticks 'x5' and '5' are not counts$}

test cputime-2.4 {a short stat line fails} -body {
    runlog $tmp/2.4 spec/ring/tt -text "ngspice CPU record follows\n123 (ngspice) R 1 2 3\n"
    failure $tmp/2.4
} -match regexp -result {^exit 1: cputime\.tcl: .*run\.log: the stat line has 6 fields, need 15$}

test cputime-2.5 {a named bench with no run fails} -body {
    runlog $tmp/2.5 spec/ring/tt [s 10] 0
    failure $tmp/2.5 ring top
} -match regexp -result {^exit 1: cputime\.tcl: .*/2\.5: no run of bench top$}

test cputime-2.6 {a missing run folder fails} -body {
    failure $tmp/none
} -match regexp -result {^exit 1: cputime\.tcl: no run folder .*/none$}

test cputime-2.7 {a log with two records fails} -body {
    set one [logtext 5 5]
    runlog $tmp/2.7 spec/ring/tt -text "$one$one"
    failure $tmp/2.7
} -match regexp -result {^exit 1: cputime\.tcl: .*run\.log: more than one ngspice CPU record$}

file delete -force $tmp
cleanupTests
