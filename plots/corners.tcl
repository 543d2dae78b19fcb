# Period and spread of both ranges at each corner, from a whole run's spec/values.csv, as a gnuplot table.
# tclsh plots/corners.tcl VALUES.csv > table: corner index, name, fast period ns, slow period ns, spread fast %, spread slow %
set corners {ff_cold tt ss_hot ss_cold}
if {[llength $argv] != 1} { puts stderr "usage: corners.tcl values.csv"; exit 2 }
set f [open [lindex $argv 0]]
set header [gets $f]
if {$header ne "row,where,value,unit,netlist"} { puts stderr "not a spec/values.csv: $header"; exit 1 }
while {[gets $f line] >= 0} {
    lassign [split $line ,] row where value
    if {$row in {freq_fast period_ratio spread_fast spread_slow} && $where in $corners} {
        if {![string is double -strict $value]} { puts stderr "garbled value: $line"; exit 1 }
        set v($row,$where) $value
    }
}
close $f
set i 0
foreach c $corners {
    foreach r {freq_fast period_ratio spread_fast spread_slow} {
        if {![info exists v($r,$c)]} { puts stderr "values.csv has no $r at $c"; exit 1 }
    }
    set tf [expr {1000.0 / $v(freq_fast,$c)}]
    puts [format "%d %s %.4f %.4f %.3f %.3f" $i $c $tf [expr {$tf * $v(period_ratio,$c)}] \
              $v(spread_fast,$c) $v(spread_slow,$c)]
    incr i
}
