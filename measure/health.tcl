# measure/health.tcl -- command bench "health": the health test's self-checking bench and reset test in Icarus.
#   tclsh measure/health.tcl ?MODEL.sv?   (from the project root, in signoff's $SIGNOFF_DIR; doc/benches/health.md)
# Prints failures = N and reset_unknowns = N; exits non-zero if a compile fails, a bench ends
# early or a figure is missing.

# Run a program, its output into LOG; an error with the log's tail if it exits non-zero.
proc run {log args} {
    set code [catch {exec {*}$args 2>@1} out]
    set f [open $log w]
    puts $f $out
    close $f
    if {$code} { error "[lindex $args 0] failed (log $log):\n[join [lrange [split $out \n] end-15 end] \n]" }
    return $out
}

# The one value of "NAME = integer" in OUT, or an error.
proc figure {out name what} {
    set found [regexp -all -inline -line "^$name = (\\d+)\$" $out]
    if {[llength $found] != 2} { error "$what: no single line \"$name = N\" (the bench ended early?)" }
    return [lindex $found 1]
}

proc main {argv} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set to a directory"
    }
    set dir $env(SIGNOFF_DIR)
    set model [expr {[llength $argv] ? [lindex $argv 0] : "model/str_model.sv"}]
    foreach f [list rtl/health_test.sv rtl/health_params.svh tb/health_corners.svh tb/health_tb.sv \
                   tb/health_reset_tb.sv $model] {
        if {![file exists $f]} { error "missing $f" }
    }
    set t0 [clock milliseconds]
    run [file join $dir health_tb.compile.log] iverilog -g2012 -I rtl -I tb -o [file join $dir health_tb.vvp] \
        tb/health_tb.sv rtl/health_test.sv $model
    run [file join $dir health_reset_tb.compile.log] iverilog -g2012 -I rtl -I tb \
        -o [file join $dir health_reset_tb.vvp] tb/health_reset_tb.sv rtl/health_test.sv
    set bench [run [file join $dir health_tb.log] vvp -n [file join $dir health_tb.vvp]]
    set reset [run [file join $dir health_reset_tb.log] vvp -n [file join $dir health_reset_tb.vvp]]
    set streams [regexp -all -line {^stream } $bench]
    if {$streams != 9} { error "health_tb: $streams stream lines of 9 (the bench ended early?)" }
    set failures [figure $bench failures health_tb]
    set unknowns [figure $reset reset_unknowns health_reset_tb]
    foreach line [split $bench \n] {
        if {[string match "stream *" $line] || [string match "check *" $line] || [string match "health_tb:*" $line]} {
            puts $line
        }
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
    puts [format "(both benches in %.1f s)" [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

if {[catch {main $argv} msg]} {
    puts stderr "health.tcl: $msg"
    exit 1
}
