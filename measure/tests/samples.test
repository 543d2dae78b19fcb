# Tests of measure/samples.tcl on run folders written here.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. samples.tcl]
source $script
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-samples-[pid]]
file delete -force $tmp

# A sample folder RUN/spec/model/NAME with a command.log of TEXT.
proc sample {run name text} {
    set d [file join $::tmp $run spec model $name]
    file mkdir $d
    set f [open [file join $d command.log] w]
    puts -nonewline $f $text
    close $f
}
set good "model.tcl: model_ring ran 1.0 s\nsigma_acc_fast_fs = 160.5\nsigma_acc_slow_fs = 140.25\nperiod_fast_ps = 1666.3\nperiod_slow_ps = 2605.5\n"

test lines-1 {four rows a sample, samples in order of their number (10 after 2)} -body {
    sample r1 tt $good
    sample r1 tt_sample_10 $good
    sample r1 tt_sample_2 $good
    set l [samples::lines [file join $tmp r1]]
    list [llength $l] [lindex $l 0] [lindex $l 4]
} -result {8 {model_sigma_acc_fast,tt sample 2,160.5,fs,schematic} {model_sigma_acc_fast,tt sample 10,160.5,fs,schematic}}

test lines-2 {a missing figure is an error} -body {
    sample r2 tt_sample_1 "sigma_acc_fast_fs = 1\n"
    samples::lines [file join $tmp r2]
} -returnCodes error -match glob -result {*no figure sigma_acc_slow_fs}

test lines-3 {a figure that is not a number is an error} -body {
    sample r3 tt_sample_1 [string map {160.5 nan} $good]
    samples::lines [file join $tmp r3]
} -returnCodes error -match glob -result {*sigma_acc_fast_fs is not a number: nan}

test lines-4 {a run with no sample folders is an error} -body {
    sample r4 tt $good
    samples::lines [file join $tmp r4]
} -returnCodes error -match glob -result {*no mismatch sample folders*}

test lines-5 {a sample folder without its log is an error} -body {
    file mkdir [file join $tmp r5 spec model tt_sample_1]
    samples::lines [file join $tmp r5]
} -returnCodes error -match glob -result {*no command.log}

test main-1 {the command writes the csv header, and fails on a run without samples} -body {
    set ok [exec [info nameofexecutable] $script [file join $tmp r1]]
    set code [catch {exec [info nameofexecutable] $script [file join $tmp r4] 2>@1} msg]
    list [lindex [split $ok \n] 0] [llength [split $ok \n]] $code
} -result {row,where,value,unit,netlist 9 1}

file delete -force $tmp
cleanupTests
