# measure/preset.tcl -- post script of the preset bench: a slow-range ring started with N, X and QB
# opposite their presets against a reference ring, and the reset currents.
#   tclsh measure/preset.tcl ?DIR?   (DIR defaults to $env(SIGNOFF_DIR)); definitions: doc/benches/preset.md

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::preset {
    # Q of stages 0..12 in the slow preset (architecture, preset patterns; spice/str_ring.sp's
    # decode): N = !Q, X = Q, QB = N while RST holds
    variable pattern {1 1 1 0 0 0 1 1 1 0 0 0 0}
    variable tokens 4
    # the token count from this long after release (the preset lines follow the RST pin by two
    # gates, and a stage forced while they fall moves no token of the running ring) to the end
    variable after 1e-9
    # a node started opposite when its first sample lies within this share of VDD of the rail
    # opposite its preset level
    variable near 0.1
    # the period: whole periods of p12 from release + settle, at least minperiods of them, each
    # ring within tol of the reference's
    variable settle 20e-9
    variable minperiods 4
    variable tol 0.02
    # reset currents: averaged over this much time before release
    variable window 1e-9
    variable phases {}
    for {set k 0} {$k < 13} {incr k} { lappend phases p$k }
}

# Nodes of the ring in D (columns n0..n12, x0..x12, b0..b12) at its first sample: dict opposite
# (how many of the 39 lie at the rail opposite their preset level) and missed (the others, by name).
proc ::preset::start {d} {
    variable pattern
    variable near
    set v0 [lindex [dict get $d vdd] 0]
    set n 0
    set missed {}
    foreach q $pattern k [lsearch -all $pattern *] {
        # preset levels: N = !Q, X = Q, QB = !Q; opposite: N = Q, X = !Q, QB = Q
        foreach node [list n$k x$k b$k] opp [list $q [expr {!$q}] $q] {
            set v [lindex [dict get $d $node] 0]
            if {abs($v - $opp * $v0) <= $near * $v0} { incr n } else { lappend missed $node }
        }
    }
    return [dict create opposite $n missed $missed]
}

# Digitised Q of the 13 phases of D at sample index I (1 above half of vdd).
proc ::preset::levels {d i} {
    variable phases
    set half [expr {0.5 * [lindex [dict get $d vdd] $i]}]
    return [lmap p $phases { expr {[lindex [dict get $d $p] $i] > $half} }]
}

# Tokens of a list of 13 levels: the places where Q(i) differs from Q(i+1), mod 13.
proc ::preset::count {q} {
    set n 0
    foreach a $q b [concat [lrange $q 1 end] [lindex $q 0]] { incr n [expr {$a != $b}] }
    return $n
}

# Index of the last sample before release at which rst is above 90% of vdd (RST still holding).
proc ::preset::holding {d rel} {
    set t [dict get $d time]
    set at ""
    foreach ti $t r [dict get $d rst] s [dict get $d vdd] {
        if {$ti >= $rel} break
        if {$r > 0.9 * $s} { set at $ti }
    }
    if {$at eq ""} { error "rst is never above 90% of vdd before release" }
    return [lsearch -exact -real $t $at]
}

# One ring's data D: dict rel, q (digitised Q while RST holds), tokens (the count at every sample
# from release + after to the end: the one farthest from the preset's if it ever changes), period
# (s, "" when fewer than minperiods whole periods of p12 follow release + settle) and nper.
proc ::preset::ring {d} {
    variable tokens
    variable after
    variable settle
    variable minperiods
    set t [dict get $d time]
    set vdd [dict get $d vdd]
    set rel [wave::release $t [dict get $d rst] $vdd]
    set q [levels $d [holding $d $rel]]
    set worst ""
    set i 0
    foreach ti $t {
        if {$ti >= $rel + $after} {
            set c [count [levels $d $i]]
            if {$worst eq "" || abs($c - $tokens) > abs($worst - $tokens)} { set worst $c }
        }
        incr i
    }
    if {$worst eq ""} { error "no sample [expr {$after * 1e9}] ns after release" }
    set rise [wave::since [wave::crossings $t [dict get $d p12] $vdd rise] [expr {$rel + $settle}]]
    set nper [expr {max([llength $rise] - 1, 0)}]
    set period ""
    if {$nper >= $minperiods} {
        set period [expr {([lindex $rise end] - [lindex $rise 0]) / $nper}]
    }
    return [dict create rel $rel q $q tokens $worst period $period nper $nper]
}

# Mean current (A) of a charge column COL of D over the window before release REL.
proc ::preset::current {d col rel} {
    variable window
    set t [dict get $d time]
    set a [expr {$rel - $window}]
    if {$a < [lindex $t 0]} { error "reset lasts less than [expr {$window * 1e9}] ns before release" }
    set q [dict get $d $col]
    set i [expr {([wave::at $t $q $rel] - [wave::at $t $q $a]) / $window}]
    if {!($i > 0)} { error [format "%s: no current drawn before release (%.4g A)" $col $i] }
    return $i
}

wave::main [info script] {
    set dir [wave::datadir $argv]
    set nodes {}
    foreach k [lsearch -all $preset::pattern *] { lappend nodes n$k x$k b$k }
    set dic [wave::read [file join $dir preset_ic.dat] [concat vdd rst $preset::phases $nodes]]
    set dref [wave::read [file join $dir preset_ref.dat] [concat vdd rst $preset::phases]]
    set dcur [wave::read [file join $dir reset_current.dat] {vdd rst qring qset qclr}]

    set s [preset::start $dic]
    set ic [preset::ring $dic]
    set ref [preset::ring $dref]
    set errors [expr {3 * [llength $preset::pattern] - [dict get $s opposite]}]
    if {[llength [dict get $s missed]]} {
        puts stderr "preset.tcl: not started opposite their presets: [dict get $s missed]"
    }
    # a stage whose Q while RST holds differs between the rings depends on the power-up state
    set qdiff 0
    set qoff 0
    foreach a [dict get $ic q] b [dict get $ref q] p $preset::pattern {
        incr qdiff [expr {$a != $b}]
        incr qoff [expr {$b != $p}]
    }
    incr errors $qdiff
    foreach name {ic ref} r [list $ic $ref] {
        if {[dict get $r tokens] != $preset::tokens} { incr errors }
        if {[dict get $r period] eq ""} {
            incr errors
            puts stderr [format "preset.tcl: %s ring: %d whole periods of p12 from release + %g ns, need %d" \
                $name [dict get $r nper] [expr {$preset::settle * 1e9}] $preset::minperiods]
        }
    }
    set pic [dict get $ic period]
    set pref [dict get $ref period]
    wave::figure started_opposite [dict get $s opposite]
    wave::figure q_differ $qdiff
    wave::figure q_off_preset_ref $qoff
    wave::figure tokens_ic [dict get $ic tokens]
    wave::figure tokens_ref [dict get $ref tokens]
    if {$pic ne ""} { wave::figure period_ic_ps [expr {1e12 * $pic}] }
    if {$pref ne ""} { wave::figure period_ref_ps [expr {1e12 * $pref}] }
    if {$pic ne "" && $pref ne ""} {
        set diff [expr {100.0 * ($pic - $pref) / $pref}]
        wave::figure period_diff_pct $diff
        if {abs($diff) > 100.0 * $preset::tol} { incr errors }
    }
    wave::figure preset_errors $errors

    set rel [wave::release [dict get $dcur time] [dict get $dcur rst] [dict get $dcur vdd]]
    foreach col {qring qset qclr} name {reset_ring_ua fight_set_ua fight_clr_ua} {
        wave::figure $name [expr {1e6 * [preset::current $dcur $col $rel]}]
    }
}
