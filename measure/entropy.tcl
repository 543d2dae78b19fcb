# measure/entropy.tcl -- min-entropy of the sampled parity bit and the health test's cutoffs.
# Sourced by the model bench and measure/claim.tcl; definitions in doc/benches/health.md.

package provide entropy 1.0

namespace eval ::entropy {
    namespace export hmin bias_cap rct_cutoff apt_cutoff
    # Points a piece (1-slot, 0-slot) of the integral over the phase's mean, half from each edge.
    variable points 256
    # -log2 of the false-alarm rate alpha (SP 800-90B, section 4.4: alpha = 2^-20).
    variable alpha_bits 20
}

# A number for NAME, or an error naming it.
proc ::entropy::num {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "entropy: $name is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# erfc(x), fractional error below 1.2e-7 everywhere (Chebyshev fit, Numerical Recipes' erfcc);
# the entropies below hold to about 1e-7 bits.
proc ::entropy::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set r [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196 + $t * (0.09678418
        + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398 + $t * (1.48851587
        + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    return [expr {$x >= 0 ? $r : 2.0 - $r}]
}

# Upper tail of the standard normal, P(Z > u).
proc ::entropy::tail {u} {
    return [expr {0.5 * [erfc [expr {$u / sqrt(2.0)}]]}]
}

# Mass of N(mu, s^2) on [lo, hi], from the tails on the side that keeps it exact.
proc ::entropy::mass {lo hi mu s} {
    set u [expr {($lo - $mu) / $s}]
    set v [expr {($hi - $mu) / $s}]
    if {$u >= 0} { return [expr {[tail $u] - [tail $v]}] }
    if {$v <= 0} { return [expr {[tail [expr {-$v}]] - [tail [expr {-$u}]]}] }
    return [expr {1.0 - [tail [expr {-$u}]] - [tail $v]}]
}

# P(parity 1) for a phase N(mu, s^2); 1-slots are [kP, kP + a) for every integer k.
# Narrow Gaussians: the sum over the slots within 9 s. Wide ones: the Fourier series of the
# slot pattern, each harmonic damped by the Gaussian's characteristic function.
proc ::entropy::p1 {mu s P a} {
    set pi 3.14159265358979324
    if {$s > 0.25 * $P} {
        set d [expr {$a / $P}]
        set p $d
        for {set n 1} {$n <= 200} {incr n} {
            set damp [expr {exp(-2.0 * $pi * $pi * $n * $n * $s * $s / ($P * $P))}]
            if {$damp < 1e-17} break
            set p [expr {$p + 2.0 / ($n * $pi) * sin($n * $pi * $d) * $damp
                         * cos(2.0 * $pi * $n * ($mu - 0.5 * $a) / $P)}]
        }
        return $p
    }
    set kmin [expr {int(floor(($mu - 9.0 * $s) / $P)) - 1}]
    set kmax [expr {int(ceil(($mu + 9.0 * $s) / $P)) + 1}]
    set p 0.0
    for {set k $kmin} {$k <= $kmax} {incr k} {
        set p [expr {$p + [mass [expr {$k * $P}] [expr {$k * $P + $a}] $mu $s]}]
    }
    return $p
}

# Integral over mu in [lo, hi] of min(p1, 1 - p1), lo and hi being slot edges. Each half, from
# its edge inwards, by Simpson's rule in t on x = c (exp(lambda t) - 1), c = min(s, half) / 4:
# steps of s / 50 or less at the edge, where min(p1, 1 - p1) falls off, growing geometrically inwards.
proc ::entropy::piece {lo hi s P a} {
    variable points
    set w [expr {$hi - $lo}]
    if {$w <= 0} { return 0.0 }
    set half [expr {0.5 * $w}]
    set c [expr {($s < $half ? $s : $half) / 4.0}]
    set lambda [expr {log(1.0 + $half / $c)}]
    # An even count of Simpson intervals a half.
    set n [expr {2 * ($points / 4)}]
    set sum 0.0
    foreach {edge dir} [list $lo 1.0 $hi -1.0] {
        for {set j 0} {$j <= $n} {incr j} {
            set e [expr {exp($lambda * $j / $n)}]
            set p [p1 [expr {$edge + $dir * $c * ($e - 1.0)}] $s $P $a]
            set m [expr {$p < 0.5 ? $p : 1.0 - $p}]
            if {$m < 0} { set m 0.0 }
            set wt [expr {($j == 0 || $j == $n) ? 1 : (($j % 2) ? 4 : 2)}]
            set sum [expr {$sum + $wt * $m * $c * $lambda * $e}]
        }
    }
    return [expr {$sum / (3.0 * $n)}]
}

# Min-entropy (bits) of one sampled parity bit: the common phase is N(mu, sigma^2) with mu uniform
# over the period; 26 slots of the T/26 grid alternate parity 1 and 0, the 1-slots stretched to
# DUTY of the period. H = -log2 E_mu[max(p1, 1 - p1)].
proc ::entropy::hmin {sigma_ps period_ps duty} {
    set s [num sigma_ps $sigma_ps]
    set T [num period_ps $period_ps]
    set d [num duty $duty]
    if {$s < 0} { error "entropy: sigma_ps must not be negative: $sigma_ps" }
    if {$T <= 0} { error "entropy: period_ps must be positive: $period_ps" }
    if {$d < 0 || $d > 1} { error "entropy: duty must be within 0..1: $duty" }
    if {$s == 0 || $d == 0 || $d == 1} { return 0.0 }
    # The pattern repeats every T/13 (one 1-slot and one 0-slot), so one repeat is the whole mean.
    set P [expr {$T / 13.0}]
    set a [expr {$d * $P}]
    set loss [expr {([piece 0.0 $a $s $P $a] + [piece $a $P $s $P $a]) / $P}]
    set h [expr {-log(1.0 - $loss) / log(2.0)}]
    return [expr {$h > 0 ? $h : 0.0}]
}

# Min-entropy bound from the bias alone: -log2 max(duty, 1 - duty).
proc ::entropy::bias_cap {duty} {
    set d [num duty $duty]
    if {$d < 0 || $d > 1} { error "entropy: duty must be within 0..1: $duty" }
    set m [expr {$d > 0.5 ? $d : 1.0 - $d}]
    set h [expr {-log($m) / log(2.0)}]
    return [expr {$h > 0 ? $h : 0.0}]
}

# H for the cutoffs: a number in (0, 1] bits a binary sample.
proc ::entropy::claim {H} {
    set h [num H $H]
    if {$h <= 0 || $h > 1} { error "entropy: H must be within (0, 1] bits: $H" }
    return $h
}

# Repetition count test cutoff, SP 800-90B section 4.4.1: C = 1 + ceil(20 / H). A quotient
# within 1e-12 of an integer is taken as that integer (20 / 0.2 is 100, not 100.000...01).
proc ::entropy::rct_cutoff {H} {
    variable alpha_bits
    set h [claim $H]
    set q [expr {$alpha_bits / $h}]
    set r [expr {round($q)}]
    if {abs($q - $r) <= 1e-12 * $q} { set q $r }
    return [expr {1 + int(ceil($q))}]
}

# Adaptive proportion test cutoff, SP 800-90B section 4.4.2: C = 1 + CRITBINOM(W, 2^-H, 1 - 2^-20),
# CRITBINOM(n, p, c) being the least k with P(X <= k) >= c for X ~ Binomial(n, p). The binomial is
# exact in logs; the upper tail P(X > k) is summed from k = W down until it passes alpha.
proc ::entropy::apt_cutoff {H W} {
    variable alpha_bits
    set h [claim $H]
    if {![string is integer -strict $W] || $W < 2} {
        error "entropy: window W must be an integer of at least 2: \"$W\""
    }
    set p [expr {pow(2.0, -$h)}]
    set alpha [expr {pow(2.0, -$alpha_bits)}]
    if {$p >= 1.0} { return [expr {$W + 1}] }
    set lp [expr {log($p)}]
    set lq [expr {log(1.0 - $p)}]
    # log pmf(k) = log C(W, k) + k log p + (W - k) log q
    set lpmf [list [expr {$W * $lq}]]
    set l [lindex $lpmf 0]
    for {set k 0} {$k < $W} {incr k} {
        set l [expr {$l + log(double($W - $k) / ($k + 1)) + $lp - $lq}]
        lappend lpmf $l
    }
    set upper 0.0
    set k $W
    while {$k > 0} {
        # upper = P(X > k - 1) once pmf(k) is added
        set next [expr {$upper + exp([lindex $lpmf $k])}]
        if {$next > $alpha} break
        set upper $next
        incr k -1
    }
    return [expr {1 + $k}]
}
