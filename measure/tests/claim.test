# Tests of measure/claim.tcl on values.csv files written here, with answers computed apart.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. claim.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-claim-[pid]]
file delete -force $tmp
file mkdir $tmp

# A values.csv at DIR/NAME.csv from LINES ({row where value unit}); returns its path.
proc csv {name lines {header row,where,value,unit,netlist}} {
    set path [file join $::tmp $name.csv]
    set f [open $path w]
    puts $f $header
    foreach l $lines { puts $f "[join $l ,],schematic" }
    close $f
    return $path
}

# The rows of one corner (sigma_acc in fs, periods in ps, duties in %).
proc corner {where sf ss pf ps df ds} {
    return [list [list model_sigma_acc_fast $where $sf fs] [list model_sigma_acc_slow $where $ss fs] \
                [list model_period_fast $where $pf ps] [list model_period_slow $where $ps ps] \
                [list out_duty_fast $where $df %] [list out_duty_slow $where $ds %]]
}

# Run the script on FILES; returns {exit-code output params-text corners-text}.
proc run {args} {
    set p [file join $::tmp params.svh]
    set c [file join $::tmp corners.svh]
    file delete -force $p $c
    set code [catch {exec [info nameofexecutable] $::script -source "a test csv" -params $p -corners $c {*}$args 2>@1} out]
    return [list $code $out [slurp $p] [slurp $c]]
}
proc slurp {path} {
    if {![file exists $path]} { return "" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} { return "none" }
    return $v
}
proc define {text name} {
    if {![regexp -line "^`define $name\\s+(\\S+)" $text -> v]} { return "none" }
    return $v
}
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# Known answers from a separate fine-grid integration (20,000 points a slot pair, exact erfc) and
# the exact binomial: one corner, tt.
# A: duty 50% in both ranges, sigma_acc 400 fs at T 1100 ps and 500 fs at 1800 ps: the slow range
#    decides; the least K with hmin / 2 >= 0.2 is 1769, H 0.200063, RCT 101, APT 941.
# B: duties 80% and 90%, the bias cap 0.152 is below 0.2: the least K whose jitter part reaches it
#    is 1088; H = hmin(0.5 sqrt(1088), 1800, 0.9) / 2 = 0.0760015, RCT 265, APT 1003.
set rowsA [corner tt 400 500 1100 1800 50 50]
set rowsB [corner tt 400 500 1100 1800 80 90]

test known-a {one corner, no bias: K, claim and cutoffs} -body {
    lassign [run [csv a $rowsA]] code out pt
    list $code [figure $out k] [near [figure $out claim_bits] 0.200063 1e-4] [figure $out rct_cutoff] \
        [figure $out apt_cutoff] [define $pt HT_K] [define $pt HT_RCT_CUTOFF] [define $pt HT_APT_CUTOFF] \
        [define $pt HT_APT_WINDOW] [string match "*rule: estimate*" $out]
} -result {0 1769 1 101 941 1769 101 941 1024 1}

test known-b {one corner, bias cap below 0.2: K by the jitter part, the claim carries the bias} -body {
    lassign [run [csv b $rowsB]] code out pt
    list $code [figure $out k] [near [figure $out claim_bits] 0.0760015 1e-4] [figure $out rct_cutoff] \
        [figure $out apt_cutoff] [near [figure $out bias_cap_bits] 0.152003 1e-5] [string match "*rule: jitter*" $out]
} -result {0 1088 1 265 1003 1 1}

test known-claim-define {the written claim is the printed one, to the printed digits} -body {
    lassign [run [csv a $rowsA]] code out pt
    near [define $pt HT_H_CLAIM] [figure $out claim_bits] 1e-5
} -result 1

# The least over corners, in both orders: ss_cold's slow range (540 fs at 2000 ps) is worse than
# tt's; the least K is then 1872 (computed apart, as above).
set worse [corner ss_cold 400 540 1300 2000 50 50]
test corners-order-1 {the worse corner listed second decides} -body {
    lassign [run [csv c1 [concat $rowsA $worse]]] code out
    list $code [figure $out k] [string match "*worst: slow range at ss_cold*" $out]
} -result {0 1872 1}
test corners-order-2 {the worse corner listed first decides alike} -body {
    lassign [run [csv c2 [concat $worse $rowsA]]] code out
    list $code [figure $out k] [string match "*worst: slow range at ss_cold*" $out]
} -result {0 1872 1}
test corners-k-larger {a worse corner never lowers K} -body {
    set k1 [figure [lindex [run [csv c3 $rowsA]] 1] k]
    set k2 [figure [lindex [run [csv c4 [concat $rowsA $worse]]] 1] k]
    expr {$k2 > $k1}
} -result 1

# The least over ranges, both ways round (equal periods, unequal sigma_acc).
test ranges-slow-worse {the range with the smaller sigma_acc decides: slow} -body {
    lassign [run [csv r1 [corner tt 600 500 1500 1500 50 50]]] code out
    list $code [string match "*worst: slow range at tt*" $out]
} -result {0 1}
test ranges-fast-worse {the range with the smaller sigma_acc decides: fast} -body {
    lassign [run [csv r2 [corner tt 500 600 1500 1500 50 50]]] code out
    list $code [string match "*worst: fast range at tt*" $out]
} -result {0 1}
test ranges-same-k {swapping the ranges' figures leaves K as it is} -body {
    set k1 [figure [lindex [run [csv r3 [corner tt 600 500 1500 1500 50 50]]] 1] k]
    set k2 [figure [lindex [run [csv r4 [corner tt 500 600 1500 1500 50 50]]] 1] k]
    expr {$k1 == $k2}
} -result 1

# Mismatch samples: a sample below its corner decides, before or after it in the file.
set sample [list [list model_sigma_acc_slow "tt sample 3" 480 fs]]
test sample-after {a mismatch sample with less sigma_acc decides (listed after its corner)} -body {
    lassign [run [csv s1 [concat $rowsA $sample]]] code out
    list $code [string match "*worst: slow range at tt sample 3*" $out] [expr {[figure $out k] > 1769}]
} -result {0 1 1}
test sample-before {a mismatch sample with less sigma_acc decides (listed before its corner)} -body {
    lassign [run [csv s2 [concat $sample $rowsA]]] code out
    list $code [string match "*worst: slow range at tt sample 3*" $out] [expr {[figure $out k] > 1769}]
} -result {0 1 1}
test sample-period {a sample's own period is used where the csv has it} -body {
    set own [concat $sample [list [list model_period_slow "tt sample 3" 1200 ps]]]
    lassign [run [csv s3 [concat $rowsA $own]]] code out
    list $code [string match "*worst: slow range at tt\n*" $out]
} -result {0 1}

# The bench's corners: tt and the corner with the longest fast period, in both orders.
test bench-corners-1 {the slowest corner is the longest fast period (listed second)} -body {
    set slow [corner ss_hot 900 900 1700 1800 50 50]
    lassign [run [csv b1 [concat $rowsA $slow]]] code out pt ct
    list $code [define $ct HC_TYP_CORNER] [define $ct HC_SLOWEST_CORNER] [define $ct HC_SLOWEST_FAST_T_PS] \
        [define $ct HC_SLOWEST_SLOW_SIGMA_CLK_FS] [define $ct HC_TYP_SLOW_DUTY]
} -result {0 {"tt"} {"ss_hot"} 1700.000 900.000 0.500000}
test bench-corners-2 {the slowest corner is the longest fast period (listed first)} -body {
    set slow [corner ss_hot 900 900 1700 1800 50 50]
    set fast [corner ff_cold 900 900 800 1300 50 50]
    lassign [run [csv b2 [concat $fast $slow $rowsA]]] code out pt ct
    list $code [define $ct HC_SLOWEST_CORNER]
} -result {0 {"ss_hot"}}

test written-says {the written files say they are generated, by what, and from which run} -body {
    lassign [run [csv w $rowsA]] code out pt ct
    list [string match "*generated by measure/claim.tcl*a test csv*" $pt] \
        [string match "*generated by measure/claim.tcl*a test csv*" $ct]
} -result {1 1}

# Missing or garbled input fails, and writes nothing.
proc fails {args} {
    lassign [run {*}$args] code out pt ct
    list [expr {$code != 0}] [expr {$pt eq "" && $ct eq ""}]
}
test missing-sigma {a corner without its slow sigma_acc fails} -body {
    fails [csv m1 [lreplace $rowsA 1 1]]
} -result {1 1}
test missing-duty {a corner without its fast duty fails} -body {
    fails [csv m2 [lreplace $rowsA 4 4]]
} -result {1 1}
test missing-corner-rows {duty rows of a corner that has no model rows fail} -body {
    fails [csv m3 [concat $rowsA [lrange [corner ss_hot 1 1 1 1 50 50] 4 5]]]
} -result {1 1}
test garbled-header {a file that is not a values.csv fails} -body {
    fails [csv g1 $rowsA row,corner,value]
} -result {1 1}
test garbled-value {a value that is not a number fails} -body {
    fails [csv g2 [lreplace $rowsA 0 0 {model_sigma_acc_fast tt 4o0 fs}]]
} -result {1 1}
test garbled-fields {a line of four fields fails} -body {
    fails [csv g3 [lreplace $rowsA 0 0 {model_sigma_acc_fast tt 400}]]
} -result {1 1}
test garbled-unit {sigma_acc in ps, not fs, fails} -body {
    fails [csv g4 [lreplace $rowsA 0 0 {model_sigma_acc_fast tt 0.4 ps}]]
} -result {1 1}
test garbled-twice {a row given twice fails} -body {
    fails [csv g5 $rowsA] [csv g6 [lrange $rowsA 0 0]]
} -result {1 1}
test garbled-duty {a duty above 100% fails} -body {
    fails [csv g7 [lreplace $rowsA 4 4 {out_duty_fast tt 150 %}]]
} -result {1 1}
# Too little jitter for the aim: K = 2000 and the claim it gives (computed apart: 0.0580426 bits,
# RCT 346, APT 1011), printed as unmet; with still less, the APT cutoff passes its window: fails.
test limit-k {no K up to 2000 reaches the aim: K 2000, its claim and cutoffs, the aim printed as unmet} -body {
    lassign [run [csv k0 [corner tt 200 150 1100 1800 50 50]]] code out pt
    list $code [figure $out k] [near [figure $out claim_bits] 0.0580426 1e-4] [figure $out rct_cutoff] \
        [figure $out apt_cutoff] [string match "*rule: limit*aim unmet*" $out] [define $pt HT_K]
} -result {0 2000 1 346 1011 1 2000}
test apt-dead {a claim of 0.0188 bits at K = 2000 (the APT could never fire) fails} -body {
    fails [csv k1 [corner tt 40 50 1100 1800 50 50]]
} -result {1 1}
test no-file {a file that is not there fails} -body {
    fails [file join $tmp none.csv]
} -result {1 1}
test no-rows {a values.csv without the claim's rows fails} -body {
    fails [csv e1 {{spread_fast tt 2.1 %}}]
} -result {1 1}
test no-source {no -source fails} -body {
    list [catch {exec [info nameofexecutable] $script -params [file join $tmp p2.svh] \
                     -corners [file join $tmp c2.svh] [csv n1 $rowsA] 2>@1}] \
        [file exists [file join $tmp p2.svh]]
} -result {1 0}

file delete -force $tmp
cleanupTests
