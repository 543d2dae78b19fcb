# measure/cputime.tcl -- the CI record of CPU time: CPU seconds a run of each bench, from a whole run's folder.
#   tclsh measure/cputime.tcl RUN ?BENCH ...?
# RUN is a signoff run's folder (build/signoff/entropy, build/signoff/str_ring) or one of
# `signoff sim`'s. Every run.log (lock.log for the lock bench) under RUN whose bench is named (all
# benches when none is named) must end its ngspice run with the record that the ring, top, top_slow
# and ripple decks print as their last control lines (the lock bench's deck is the ring deck's):
#     ngspice CPU record follows
#     PID (ngspice) STATE ... (the line /proc/PID/stat of the ngspice process)
# whose fields 14 and 15 are its user and system time in clock ticks (getconf CLK_TCK). ngspice's
# own "Total analysis time" and `rusage cputime` are wall-clock times in ngspice 45, so they are not
# used. A run is the folder that holds run.log; its bench is the folder after the last "spec" in
# its path (a fault's reruns keep the fault's folders in front). The table gives, for each bench,
# the runs, their CPU seconds in all, a run on average and the longest run. A log without the
# record, or with a garbled one, and a named bench with no run are errors: nothing counts as zero.
# This is a record, not a check: no limit is applied.

namespace eval ::cputime {}

# CPU seconds of one ngspice run from its log PATH, with TICK clock ticks a second.
proc ::cputime::of_log {path tick} {
    set f [open $path]
    set lines [split [read $f] \n]
    close $f
    set i [lsearch -exact $lines "ngspice CPU record follows"]
    if {$i < 0} { error "$path: no ngspice CPU record (the deck's last control lines print it)" }
    set stat [lindex $lines [expr {$i + 1}]]
    if {![regexp {^[0-9]+ \(ngspice\) (.*)$} $stat -> rest]} {
        error "$path: the line after the CPU record is not ngspice's /proc stat line"
    }
    # fields 3 .. of /proc/PID/stat; utime and stime are fields 14 and 15
    set fields [regexp -all -inline {\S+} $rest]
    if {[llength $fields] < 13} { error "$path: the stat line has [expr {[llength $fields] + 2}] fields, need 15" }
    set ut [lindex $fields 11]
    set st [lindex $fields 12]
    if {![string is entier -strict $ut] || ![string is entier -strict $st] || $ut < 0 || $st < 0} {
        error "$path: user and system ticks '$ut' and '$st' are not counts"
    }
    if {[lsearch -exact [lrange $lines [expr {$i + 1}] end] "ngspice CPU record follows"] >= 0} {
        error "$path: more than one ngspice CPU record"
    }
    return [expr {double($ut + $st) / $tick}]
}

# Every run's log under DIR, sorted: a deck bench's run.log, or the lock bench's lock.log (its
# command's ngspice log; the command's own output is command.log).
proc ::cputime::logs {dir} {
    set out {}
    foreach sub [lsort [glob -nocomplain -types d -directory $dir *]] {
        lappend out {*}[logs $sub]
    }
    foreach name {run.log lock.log} {
        if {[file isfile [file join $dir $name]]} { lappend out [file join $dir $name]; break }
    }
    return [lsort $out]
}

# The bench of a run's log: {KEY BENCH}, KEY being the path to the bench's folder from RUN.
proc ::cputime::bench_of {run path} {
    set rel [lrange [file split $path] [llength [file split $run]] end-2]
    set k [lsearch -exact -all $rel spec]
    if {[llength $k] == 0 || [lindex $k end] + 1 >= [llength $rel]} {
        error "$path: no spec/BENCH folder in its path"
    }
    set k [expr {[lindex $k end] + 1}]
    return [list [join [lrange $rel 0 $k] /] [lindex $rel $k]]
}

# Table rows {key runs total mean max} for RUN, limited to BENCHES when given.
proc ::cputime::table {run benches tick} {
    if {![file isdirectory $run]} { error "no run folder $run" }
    set sums [dict create]
    foreach path [logs $run] {
        # a fault's own log (faults/NAME/run.log: its patch, build and verdict) holds no bench
        # run; every bench run lies under a spec folder
        set rel [lrange [file split $path] [llength [file split $run]] end-1]
        if {"spec" ni $rel && [lindex $rel 0] eq "faults" && [llength $rel] == 2} continue
        lassign [bench_of $run $path] key bench
        if {[llength $benches] && $bench ni $benches} continue
        dict lappend sums $key [of_log $path $tick]
        dict set seen $bench 1
    }
    foreach b $benches {
        if {![info exists seen] || ![dict exists $seen $b]} { error "$run: no run of bench $b" }
    }
    if {[dict size $sums] == 0} { error "$run: no run.log" }
    set rows {}
    foreach key [lsort [dict keys $sums]] {
        set cpu [dict get $sums $key]
        set total [tcl::mathop::+ {*}$cpu]
        lappend rows [list $key [llength $cpu] $total [expr {$total / [llength $cpu]}] [tcl::mathfunc::max {*}$cpu]]
    }
    return $rows
}

proc ::cputime::main {argv} {
    if {[llength $argv] < 1} { error "usage: tclsh cputime.tcl RUN ?BENCH ...?" }
    set tick [exec getconf CLK_TCK]
    if {![string is entier -strict $tick] || $tick <= 0} { error "getconf CLK_TCK gave '$tick'" }
    set rows [table [lindex $argv 0] [lrange $argv 1 end] $tick]
    puts [format "%-40s %5s %12s %12s %12s" bench runs "CPU-s all" "CPU-s a run" "longest run"]
    set n 0
    set all 0.0
    foreach r $rows {
        lassign $r key runs total mean max
        puts [format "%-40s %5d %12.1f %12.1f %12.1f" $key $runs $total $mean $max]
        incr n $runs
        set all [expr {$all + $total}]
    }
    puts [format "%-40s %5d %12.1f" total $n $all]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cputime::main $argv} msg]} {
        puts stderr "cputime.tcl: [string map {\n { }} $msg]"
        exit 1
    }
}
