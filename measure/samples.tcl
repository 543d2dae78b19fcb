# measure/samples.tcl -- the model bench's mismatch samples as values.csv rows for measure/claim.tcl.
#   tclsh measure/samples.tcl RUN > FILE.csv    (RUN: the --out folder of
#   `signoff sim signoff/entropy.toml model --corner C --samples N`); doc/benches/health.md.

namespace eval samples {
    # claim rows and the model bench's figures they come from, with their units
    variable rows {
        model_sigma_acc_fast {sigma_acc_fast_fs fs}
        model_sigma_acc_slow {sigma_acc_slow_fs fs}
        model_period_fast {period_fast_ps ps}
        model_period_slow {period_slow_ps ps}
    }
}

# The figures ("name = number" lines) that the bench printed in the log file PATH.
proc samples::figures {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path: $name is not a number: $value"
            }
            dict set out $name $value
        }
    }
    return $out
}

# The csv lines of every sample folder CORNER_sample_N under RUN/spec/model, sorted by corner and N.
proc samples::lines {run} {
    variable rows
    set dir [file join $run spec model]
    set found {}
    foreach d [glob -nocomplain -type d -directory $dir *_sample_*] {
        if {![regexp {^(\w+?)_sample_(\d+)$} [file tail $d] -> corner n]} continue
        lappend found [list $corner $n $d]
    }
    if {![llength $found]} { error "$dir: no mismatch sample folders (CORNER_sample_N)" }
    set out {}
    foreach s [lsort -index 1 -integer [lsort -index 0 $found]] {
        lassign $s corner n d
        set log [file join $d command.log]
        if {![file exists $log]} { error "$d: no command.log" }
        set fig [figures $log]
        dict for {row spec} $rows {
            lassign $spec name unit
            if {![dict exists $fig $name]} { error "$log: no figure $name" }
            lappend out "$row,$corner sample $n,[dict get $fig $name],$unit,schematic"
        }
    }
    return $out
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/samples.tcl RUN"
        exit 2
    }
    if {[catch {samples::lines [lindex $argv 0]} lines]} {
        puts stderr "samples.tcl: $lines"
        exit 1
    }
    puts "row,where,value,unit,netlist"
    foreach l $lines { puts $l }
}
