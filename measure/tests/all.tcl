# Runs every measure/tests/*.test and flow/tests/*.test, each in its own tclsh, from any working directory.
#   tclsh measure/tests/all.tcl ?tcltest options?
# A test file that exits non-zero or prints no totals counts as one failure. Exits non-zero when
# anything failed; the last line is "N passed, N failed".

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set flowtests [file join $here .. .. flow tests]
foreach file [concat [lsort [glob -directory $here *.test]] [lsort [glob -directory $flowtests *.test]]] {
    set code [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} out]
    puts $out
    if {[regexp -line {^\S+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)$} $out -> p f]} {
        incr passed $p
        incr failed $f
    } else {
        set code 1
    }
    if {$code} {
        puts "[file tail $file]: exited with an error"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
