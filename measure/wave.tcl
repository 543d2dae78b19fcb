# measure/wave.tcl -- waveform helpers shared by the bench post scripts.
#
# Data files are ngspice `wrdata` output after `linearize`, with wr_singlescale, wr_vecnames and
# numdgt=7: a header of vector names starting with `time`, then one row of numbers a sample.
# Columns are looked up by name. A 50% crossing of a signal is taken against half of a supply
# column at the same instant, with linear interpolation between samples. Every failure raises a
# one-line error; the scripts turn it into a message on stderr and a non-zero exit.

namespace eval ::wave {
    # A decimal number as ngspice writes it (no nan, inf or hex).
    variable num {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read PATH and return a dict name -> list of samples for the columns in NAMES.
# A missing file or column, a row with the wrong field count or a non-numeric field, or time that
# does not increase is an error.
proc ::wave::read {path names} {
    variable num
    if {![file isfile $path] || ![file readable $path]} {
        error "missing data file $path"
    }
    set f [open $path r]
    set lines [split [string trimright [::read $f] "\n"] "\n"]
    close $f
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "$path: header does not begin with time"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$path: repeated column name in header"
    }
    set want {}
    foreach name [concat time $names] {
        set i [lsearch -exact $header $name]
        if {$i < 0} { error "$path: no column '$name'" }
        lappend want $i
    }
    set ncol [llength $header]
    set rowre "^\\s*(?:$num\\s+)*$num\\s*$"
    set cols [lrepeat $ncol {}]
    set n 0
    set tprev ""
    foreach line [lrange $lines 1 end] {
        incr n
        set row [expr {$n + 1}]
        if {![regexp $rowre $line]} {
            set bad [lsearch -inline -not -regexp [regexp -all -inline {\S+} $line] "^$num\$"]
            if {$bad eq ""} { error "$path: line $row is empty" }
            error "$path: line $row: non-numeric field '$bad'"
        }
        if {[llength $line] != $ncol} {
            error "$path: line $row has [llength $line] fields, header has $ncol"
        }
        set t [lindex $line 0]
        if {$tprev ne "" && !($t > $tprev)} {
            error "$path: line $row: time $t does not increase"
        }
        set tprev $t
        foreach i $want {
            lset cols $i end+1 [lindex $line $i]
        }
    }
    if {$n < 2} { error "$path: fewer than 2 samples" }
    set data {}
    foreach name [concat time $names] i $want {
        dict set data $name [lindex $cols $i]
    }
    return $data
}

# Write a data file in the same format (used by the tests).
proc ::wave::write {path names columns} {
    set f [open $path w]
    puts $f [join $names "  "]
    set n [llength [lindex $columns 0]]
    for {set k 0} {$k < $n} {incr k} {
        set row {}
        foreach c $columns { lappend row [format %.7e [lindex $c $k]] }
        puts $f " [join $row {  }]"
    }
    close $f
}

# Times at which V crosses half of SUPPLY; DIR is rise, fall or both.
# A sample is high when strictly above the threshold.
proc ::wave::crossings {t v supply dir} {
    set out {}
    set first 1
    foreach ti $t vi $v si $supply {
        set d [expr {$vi - 0.5 * $si}]
        set s [expr {$d > 0}]
        if {!$first && $s != $sp && ($dir eq "both" || ($dir eq "rise") == $s)} {
            lappend out [expr {$tp + ($ti - $tp) * $dp / ($dp - $d)}]
        }
        set first 0
        set tp $ti
        set dp $d
        set sp $s
    }
    return $out
}

# Value of V at time AT, linear between samples; AT must lie inside the data.
proc ::wave::at {t v at} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$at < [lindex $t $lo] || $at > [lindex $t $hi]} {
        error "time $at lies outside the data"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $at} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]
    set t1 [lindex $t $hi]
    set v0 [lindex $v $lo]
    return [expr {$v0 + ([lindex $v $hi] - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# The single release of an active-high reset: its falling 50% crossing. Reset that never falls,
# or that crosses again after falling, is an error.
proc ::wave::release {t rst supply} {
    set fall [crossings $t $rst $supply fall]
    if {[llength $fall] == 0} { error "rst never falls through 50%" }
    set rel [lindex $fall 0]
    foreach tc [crossings $t $rst $supply both] {
        if {$tc > $rel} { error "rst crosses 50% again after release" }
    }
    return $rel
}

# Elements of LIST at or after FROM.
proc ::wave::since {list from} {
    return [lmap x $list { if {$x < $from} continue; set x }]
}

# Successive differences.
proc ::wave::diffs {list} {
    return [lmap a [lrange $list 0 end-1] b [lrange $list 1 end] { expr {$b - $a} }]
}

proc ::wave::mean {list} {
    if {[llength $list] == 0} { error "mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}

# Largest |x - mean| over LIST.
proc ::wave::maxdev {list mean} {
    set m 0.0
    foreach x $list { set m [expr {max($m, abs(double($x) - $mean))}] }
    return $m
}

# Fail unless a signal was still switching at the end of the data: its last event must lie within
# two mean intervals of the last sample.
proc ::wave::running {what events tend mean} {
    if {$tend - [lindex $events end] > 2.0 * $mean} {
        error [format "%s stops: no event in the last %.3f ns" $what [expr {($tend - [lindex $events end]) * 1e9}]]
    }
}

# Print a figure as "name = number".
proc ::wave::figure {name value} {
    if {[string is entier -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.7g" $name $value]
    }
}

# Run BODY (the script's measurement); any error becomes one line on stderr and exit 1.
proc ::wave::main {script body} {
    # sourced by another script (measure/model.tcl loads the others' procs), the body does not run
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} return
    if {[catch {uplevel 1 $body} msg]} {
        puts stderr "[file tail $script]: [string map {\n { }} $msg]"
        exit 1
    }
}

# The data directory: the single argument, else $env(SIGNOFF_DIR).
proc ::wave::datadir {argv} {
    if {[llength $argv] > 1} { error "usage: tclsh SCRIPT ?DIR?" }
    if {[llength $argv] == 1} { return [lindex $argv 0] }
    if {![info exists ::env(SIGNOFF_DIR)]} { error "no DIR given and SIGNOFF_DIR is not set" }
    return $::env(SIGNOFF_DIR)
}
