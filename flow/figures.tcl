# Prints the health test's flow figures from the stock ORFS flow's own metrics and route report.
# tclsh flow/figures.tcl ROUTE_JSON ROUTE_DRC_RPT SLOW_JSON FAST_JSON FINAL_JSON (doc/benches/flow.md)

package require json

proc fail {msg} {
    puts stderr "flow/figures.tcl: $msg"
    exit 1
}

# The metrics of one JSON file, as a dict.
proc metrics {path} {
    if {![file readable $path]} { fail "missing $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {json::json2dict $text} d]} { fail "unreadable JSON in $path" }
    if {[catch {dict size $d}]} { fail "no metrics object in $path" }
    return $d
}

# One numeric metric; a missing key or a value that is not a finite number fails.
proc number {d key path} {
    if {![dict exists $d $key]} { fail "no $key in $path" }
    set v [dict get $d $key]
    if {![string is double -strict $v] || [string match -nocase *inf* $v]
        || [string match -nocase *nan* $v]} {
        fail "$key in $path is not a number: $v"
    }
    return $v
}

# One metric that is a count (a non-negative integer).
proc count {d key path} {
    set v [number $d $key $path]
    if {![string is integer -strict $v] || $v < 0} { fail "$key in $path is not a count: $v" }
    return $v
}

# Markers in a detailed-route DRC report: one "violation type:" line each.
proc drc_markers {path} {
    if {![file exists $path]} { fail "missing $path" }
    set f [open $path r]
    set n [regexp -all -line {^\s*violation type:} [read $f]]
    close $f
    return $n
}

# Worst of setup and hold slack (ns) in one corner's final report. OpenSTA gives 1e30 where
# nothing is timed: that is no figure.
proc worst_slack {path} {
    set d [metrics $path]
    foreach check {setup hold} {
        set ws($check) [number $d finish__timing__${check}__ws $path]
        if {abs($ws($check)) >= 1e29} { fail "no $check path timed in $path" }
    }
    return [expr {min($ws(setup), $ws(hold))}]
}

if {$argc != 5} {
    fail "usage: tclsh flow/figures.tcl ROUTE_JSON ROUTE_DRC_RPT SLOW_JSON FAST_JSON FINAL_JSON"
}
lassign $argv route_json route_rpt slow_json fast_json final_json

# Violations left by detailed routing: its DRC markers plus the nets still breaking the antenna rule.
set route [metrics $route_json]
set drc [count $route detailedroute__route__drc_errors $route_json]
set antenna [count $route detailedroute__antenna__violating__nets $route_json]
set markers [drc_markers $route_rpt]
if {($drc == 0) != ($markers == 0)} {
    fail "$route_json counts $drc DRC violations but $route_rpt lists $markers"
}
set violations [expr {$drc + $antenna}]

set slow [worst_slack $slow_json]
set fast [worst_slack $fast_json]
set final [metrics $final_json]
set area  [number $final finish__design__instance__area__stdcell $final_json]
set cells [number $final finish__design__instance__count__stdcell $final_json]
set die   [number $final finish__design__die__area $final_json]

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.4f" $slow]
puts [format "slack_fast_ns = %.4f" $fast]
puts [format "cell_area_um2 = %.1f" $area]
puts "cell_count = $cells"
puts [format "die_area_um2 = %.1f" $die]
