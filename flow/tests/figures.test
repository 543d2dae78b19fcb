# Tests of flow/figures.tcl on metrics files with known figures, and on missing or garbled ones.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. figures.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] flow-figures-[pid]]
file delete -force $tmp
file mkdir $tmp

proc write {name text} {
    set path [file join $::tmp $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# A detailed-route metrics file and its DRC report with DRC markers and antenna nets.
proc route {drc antenna} {
    write route.json "\{\n\t\"detailedroute__route__drc_errors\": $drc,\n\t\"detailedroute__route__wirelength\": 3145,\n\t\"detailedroute__antenna__violating__nets\": $antenna\n\}\n"
    set rpt ""
    for {set i 0} {$i < $drc} {incr i} {
        append rpt "violation type: Short\n\tsrcs: net$i net[expr {$i + 1}]\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    }
    write route.rpt $rpt
}

# A final report's metrics with a given worst setup and hold slack.
proc final {name setup hold} {
    write $name "\{\n\t\"finish__timing__setup__tns\": 0,\n\t\"finish__timing__setup__ws\": $setup,\n\t\"finish__timing__hold__ws\": $hold,\n\t\"finish__design__instance__area__stdcell\": 2368.51,\n\t\"finish__design__instance__count__stdcell\": 268,\n\t\"finish__design__die__area\": 5702.52\n\}\n"
}

# Runs the script on the files; returns its output, or "exit N" when it fails.
proc figures {args} {
    set files {}
    foreach a $args { lappend files [file join $::tmp $a] }
    if {[catch {exec [info nameofexecutable] $::script {*}$files 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
        return "exit $code"
    }
    return $out
}

proc value {out name} {
    if {![regexp -line "^$name = (\\S+)$" $out -> v]} { return missing }
    return $v
}

set all {route.json route.rpt slow.json fast.json slow.json}

test known-1 {route violations count DRC markers and antenna nets} -setup {
    route 3 2; final slow.json 2.5 0.3; final fast.json 0.2 0.7
} -body {
    value [figures {*}$all] route_violations
} -result 5

test known-2 {worst slack picks hold at the slow corner and setup at the fast one} -setup {
    route 0 0; final slow.json 2.5 0.3; final fast.json 0.2 0.7
} -body {
    set out [figures {*}$all]
    list [value $out route_violations] [value $out slack_slow_ns] [value $out slack_fast_ns]
} -result {0 0.3000 0.2000}

test known-3 {the corners' files are not swapped} -setup {
    route 0 0; final slow.json 2.5 0.3; final fast.json 0.2 0.7
} -body {
    set out [figures route.json route.rpt fast.json slow.json slow.json]
    list [value $out slack_slow_ns] [value $out slack_fast_ns]
} -result {0.2000 0.3000}

test known-4 {a negative setup slack keeps its sign} -setup {
    route 0 0; final slow.json -0.25 0.1; final fast.json 4.0 -0.125
} -body {
    set out [figures {*}$all]
    list [value $out slack_slow_ns] [value $out slack_fast_ns]
} -result {-0.2500 -0.1250}

test known-5 {area and cell count come from the final report} -setup {
    route 0 0; final slow.json 2.5 0.3; final fast.json 0.2 0.7
} -body {
    set out [figures {*}$all]
    list [value $out cell_area_um2] [value $out cell_count] [value $out die_area_um2]
} -result {2368.5 268 5702.5}

test missing-1 {a missing corner report fails} -setup {
    route 0 0; final slow.json 2.5 0.3; file delete -force [file join $tmp fast.json]
} -body {
    figures {*}$all
} -result {exit 1}

test missing-2 {a missing route DRC report fails} -setup {
    route 0 0; final slow.json 2.5 0.3; final fast.json 0.2 0.7
    file delete -force [file join $tmp route.rpt]
} -body {
    figures {*}$all
} -result {exit 1}

test missing-3 {a report without hold slack fails} -setup {
    route 0 0; final slow.json 2.5 0.3
    write fast.json "\{\"finish__timing__setup__ws\": 0.2\}\n"
} -body {
    figures {*}$all
} -result {exit 1}

test missing-4 {a route report without its DRC count fails} -setup {
    write route.json "\{\"detailedroute__route__wirelength\": 3145, \"detailedroute__antenna__violating__nets\": 0\}\n"
    write route.rpt ""; final slow.json 2.5 0.3; final fast.json 0.2 0.7
} -body {
    figures {*}$all
} -result {exit 1}

test missing-5 {too few arguments fail} -body {
    figures route.json route.rpt slow.json
} -result {exit 1}

test garbled-1 {truncated JSON fails} -setup {
    route 0 0; final slow.json 2.5 0.3
    write fast.json "\{\"finish__timing__setup__ws\": 0.2, \"finish__timing__hold"
} -body {
    figures {*}$all
} -result {exit 1}

test garbled-2 {a slack that is not a number fails} -setup {
    route 0 0; final slow.json 2.5 null; final fast.json 0.2 0.7
} -body {
    figures {*}$all
} -result {exit 1}

test garbled-3 {an infinite hold slack fails} -setup {
    route 0 0; final slow.json 2.5 0.3; final fast.json 0.2 inf
} -body {
    figures {*}$all
} -result {exit 1}

test garbled-6 {a setup slack of 1e30 (no path timed) fails} -setup {
    route 0 0; final slow.json 1e+30 0.3; final fast.json 0.2 0.7
} -body {
    figures {*}$all
} -result {exit 1}

test garbled-4 {a DRC count the report contradicts fails} -setup {
    route 0 0; final slow.json 2.5 0.3; final fast.json 0.2 0.7
    write route.rpt "violation type: Short\n\tsrcs: a b\n"
} -body {
    figures {*}$all
} -result {exit 1}

test garbled-5 {a fractional DRC count fails} -setup {
    write route.json "\{\"detailedroute__route__drc_errors\": 1.5, \"detailedroute__antenna__violating__nets\": 0\}\n"
    write route.rpt "violation type: Short\n"; final slow.json 2.5 0.3; final fast.json 0.2 0.7
} -body {
    figures {*}$all
} -result {exit 1}

file delete -force $tmp
cleanupTests
