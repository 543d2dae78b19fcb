# Tests of measure/entropy.tcl: known answers, limits and garbled arguments.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. entropy.tcl]

# |a - b| <= rel |b| (or <= rel when b is 0).
proc near {a b rel} {
    set scale [expr {$b == 0 ? 1.0 : abs($b)}]
    return [expr {abs($a - $b) <= $rel * $scale}]
}
proc log2 {x} { return [expr {log($x) / log(2.0)}] }

# SP 800-90B's known answers (section 4.4.1 and 4.4.2) and the architecture's budget.
test rct-h05 {RCT cutoff at H = 0.5 is 41} -body { entropy::rct_cutoff 0.5 } -result 41
test rct-h02 {RCT cutoff at H = 0.2 is 101 (20 / 0.2 taken as exactly 100)} -body {
    entropy::rct_cutoff 0.2
} -result 101
test rct-h1 {RCT cutoff at H = 1 is 21} -body { entropy::rct_cutoff 1 } -result 21
test rct-h015 {RCT cutoff at H = 0.152 is 1 + ceil(131.58) = 133} -body {
    entropy::rct_cutoff 0.152
} -result 133
test apt-h05-w512 {APT cutoff at H = 0.5, W = 512 is 410} -body { entropy::apt_cutoff 0.5 512 } -result 410
test apt-h02-w1024 {APT cutoff at H = 0.2, W = 1024 is 941} -body { entropy::apt_cutoff 0.2 1024 } -result 941
test apt-h1-w1024 {APT cutoff at H = 1, W = 1024 is 589 (exact binomial, checked apart)} -body {
    entropy::apt_cutoff 1 1024
} -result 589
test apt-h01-w1024 {APT cutoff at H = 0.1, W = 1024 is 991} -body { entropy::apt_cutoff 0.1 1024 } -result 991
test apt-never {below H = 0.0195 the APT cutoff passes its window of 1024; above, it does not} -body {
    list [entropy::apt_cutoff 0.019 1024] [entropy::apt_cutoff 0.0196 1024]
} -result {1025 1024}

# Min-entropy: known answers from a separate fine-grid integration (200,000 points over a slot
# pair, exact erfc), at duty 0.5 and away from it.
test hmin-known-05 {sigma 5 ps, T 1100 ps, duty 0.5: 0.1428876 bits} -body {
    near [entropy::hmin 5 1100 0.5] 0.1428876 2e-4
} -result 1
test hmin-known-03 {sigma 20 ps, T 1100 ps, duty 0.3: 0.5145732 bits} -body {
    near [entropy::hmin 20 1100 0.3] 0.5145732 2e-4
} -result 1
test hmin-known-06 {sigma 60 ps, T 1100 ps, duty 0.6: 0.7369656 bits (Fourier side)} -body {
    near [entropy::hmin 60 1100 0.6] 0.7369656 2e-4
} -result 1
test hmin-small {sigma << T/26 at duty 0.5: -log2(1 - sqrt(2/pi) sigma/(T/26)), within 0.1%} -body {
    set out {}
    foreach s {0.01 0.5 2} {
        set want [expr {-[log2 [expr {1.0 - sqrt(2.0 / 3.14159265358979) * $s / (1100.0 / 26)}]]}]
        lappend out [near [entropy::hmin $s 1100 0.5] $want 1e-3]
    }
    set out
} -result {1 1 1}
test hmin-small-factor {the small-sigma slope is near 0.8 sigma/(T/26) and not half or twice it} -body {
    set h [entropy::hmin 0.5 1100 0.5]
    set x [expr {0.5 / (1100.0 / 26)}]
    list [expr {$h > -[log2 [expr {1 - 0.6 * $x}]]}] [expr {$h < -[log2 [expr {1 - 1.0 * $x}]]}]
} -result {1 1}
test hmin-zero {sigma 0 gives 0 bits} -body { entropy::hmin 0 1100 0.5 } -result 0.0
test hmin-tiny {sigma -> 0 tends to 0 bits} -body {
    expr {[entropy::hmin 1e-6 1100 0.5] < 1e-7}
} -result 1
test hmin-wide {sigma >> T gives the bias cap: 1 bit at duty 0.5, -log2 0.8 at 0.8 and 0.2} -body {
    list [near [entropy::hmin 1e4 1100 0.5] 1.0 1e-9] \
        [near [entropy::hmin 1e4 1100 0.8] [expr {-[log2 0.8]}] 1e-9] \
        [near [entropy::hmin 1e4 1100 0.2] [expr {-[log2 0.8]}] 1e-9]
} -result {1 1 1}
test hmin-duty-mirror {duty d and 1 - d give the same entropy} -body {
    near [entropy::hmin 20 1100 0.3] [entropy::hmin 20 1100 0.7] 1e-6
} -result 1
test hmin-scale {sigma and T scaled together leave the entropy as it is} -body {
    near [entropy::hmin 5 1100 0.6] [entropy::hmin 10 2200 0.6] 1e-6
} -result 1
test hmin-period {a longer period at the same sigma gives less entropy} -body {
    expr {[entropy::hmin 5 1800 0.5] < [entropy::hmin 5 1100 0.5]}
} -result 1
test hmin-monotone {the entropy does not fall as sigma grows (within the 1e-7 of erfc)} -body {
    set last 0.0
    set ok 1
    foreach s {0.1 1 3 10 20 30 40 60 100} {
        set h [entropy::hmin $s 1100 0.7]
        if {$h < $last - 1e-7} { set ok 0 }
        set last $h
    }
    set ok
} -result 1
test hmin-capped {the entropy never passes the bias cap} -body {
    expr {[entropy::hmin 30 1100 0.8] <= [entropy::bias_cap 0.8] + 1e-7}
} -result 1

test bias-cap {bias cap: 1 bit at 0.5, 0.152003 at 0.9 and at 0.1, 0 at 0 and 1} -body {
    list [entropy::bias_cap 0.5] [near [entropy::bias_cap 0.9] 0.1520031 1e-6] \
        [near [entropy::bias_cap 0.1] 0.1520031 1e-6] [entropy::bias_cap 0] [entropy::bias_cap 1]
} -result {1.0 1 1 0.0 0.0}

# Garbled arguments are errors, never a number.
foreach {name cmd} {
    hmin-word      {entropy::hmin abc 1100 0.5}
    hmin-empty     {entropy::hmin {} 1100 0.5}
    hmin-nan       {entropy::hmin NaN 1100 0.5}
    hmin-negative  {entropy::hmin -1 1100 0.5}
    hmin-period0   {entropy::hmin 5 0 0.5}
    hmin-duty      {entropy::hmin 5 1100 1.5}
    hmin-args      {entropy::hmin 5 1100}
    bias-word      {entropy::bias_cap half}
    bias-range     {entropy::bias_cap -0.1}
    rct-zero       {entropy::rct_cutoff 0}
    rct-over       {entropy::rct_cutoff 1.5}
    rct-word       {entropy::rct_cutoff x}
    apt-zero       {entropy::apt_cutoff 0 1024}
    apt-window     {entropy::apt_cutoff 0.5 512.5}
    apt-window1    {entropy::apt_cutoff 0.5 1}
    apt-word       {entropy::apt_cutoff 0.5 W}
} {
    test garbled-$name "garbled arguments fail: $cmd" -body $cmd -returnCodes error -match glob -result *
}

cleanupTests
