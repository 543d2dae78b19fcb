# Tests of plots/corners.tcl (the datasheet's table of period and spread over the corners).

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. .. plots corners.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-corners-[pid]]
file mkdir $tmp

# A values.csv with the four corners; freq in MHz, ratio, spreads in %.
proc csv {name lines} {
    set path [file join $::tmp $name]
    set f [open $path w]
    puts $f "row,where,value,unit,netlist"
    foreach l $lines { puts $f $l }
    close $f
    return $path
}
set rows {}
foreach {c freq ratio sf ss} {tt 1000 1.5 2 3  ss_cold 500 1.6 3 8  ss_hot 400 1.7 6 5  ff_cold 1250 1.8 0.5 4.5} {
    lappend rows "freq_fast,$c,$freq,MHz,schematic" "period_ratio,$c,$ratio,,schematic" \
        "spread_fast,$c,$sf,%,schematic" "spread_slow,$c,$ss,%,schematic"
}
lappend rows "lock_fast,ss_cold sample 1,2.2,ns,schematic"
set good [csv good.csv $rows]

test corners-1 {periods from frequency and ratio, corners in a fixed order} -body {
    exec tclsh $script $good
} -result [join {
    "0 ff_cold 0.8000 1.4400 0.500 4.500"
    "1 tt 1.0000 1.5000 2.000 3.000"
    "2 ss_hot 2.5000 4.2500 6.000 5.000"
    "3 ss_cold 2.0000 3.2000 3.000 8.000"} \n]

test corners-2 {the same rows in reverse order give the same table} -body {
    exec tclsh $script [csv reversed.csv [lreverse $rows]]
} -result [exec tclsh $script $good]

test corners-3 {a missing row fails} -body {
    exec tclsh $script [csv missing.csv [lrange $rows 1 end]]
} -returnCodes error -match glob -result {*no freq_fast at tt*}

test corners-4 {a garbled value fails} -body {
    exec tclsh $script [csv garbled.csv [lreplace $rows 0 0 "freq_fast,tt,fast,MHz,schematic"]]
} -returnCodes error -match glob -result {*garbled value*}

test corners-5 {a file that is not a values.csv fails} -body {
    set path [file join $tmp other.csv]
    set f [open $path w]; puts $f "time,v"; puts $f "0,1"; close $f
    exec tclsh $script $path
} -returnCodes error -match glob -result {*not a spec/values.csv*}

test corners-6 {a missing file fails} -body {
    exec tclsh $script [file join $tmp nothing.csv]
} -returnCodes error -match glob -result {*}

file delete -force $tmp
cleanupTests
