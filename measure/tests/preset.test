# Tests of measure/preset.tcl on synthetic preset-bench data with known answers.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. preset.tcl]
source [file join $here .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-preset-[pid]]
file delete -force $tmp

# The slow preset (Q of stages 0..12) and the grid of every synthetic run: 20 ps samples to 45 ns,
# release (rst at 50%) at 5 ns.
set pattern {1 1 1 0 0 0 1 1 1 0 0 0 0}
set rel 5e-9
set grid {}
for {set k 0} {$k <= 2250} {incr k} { lappend grid [expr {$k * 2e-11}] }

# Level (share of VDD) of phase K at time T of a ring holding the preset PRESET until release and
# then running evenly: phase K is high for the first half of each period PER, stage K trailing
# stage K - 1 by M/13 of a period, so that 2 M places hold Q(i) != Q(i+1) at every instant; its
# edges are linear over 60 ps, so that the crossings interpolated from 20 ps samples are exact.
proc level {k t preset per m} {
    if {$t < $::rel} { return [lindex $preset $k] }
    set x [expr {($t - $::rel) / $per - $k * $m / 13.0 + 100.25}]
    set y [expr {$x - floor($x) - 0.25}]
    return [expr {min(1.0, max(0.0, 0.5 + (0.25 - abs($y - 0.25)) * $per / 6e-11))}]
}

# rst: 1.8 V to 50 ps before release, down to 0 V over 100 ps.
proc rstcol {} {
    lmap t $::grid { expr {1.8 * min(1.0, max(0.0, ($::rel + 5e-11 - $t) / 1e-10))} }
}

# Write DIR/preset_ic.dat, preset_ref.dat and reset_current.dat. Options:
#   -per, -refper   periods (s) of the two rings after release (2.5 ns)
#   -m, -refm       tokens / 2 of each ring after release (2)
#   -m0 {T M}       the ring with .ic holds M in place of -m before time T
#   -m2 {T M}       the ring with .ic holds M in place of -m from time T on
#   -stop T         the ring with .ic stops switching at T
#   -preset, -refpreset   Q of each ring while RST holds (the slow preset)
#   -same LIST      nodes (n3, x7, b12 ...) that start at their preset level, not opposite it
#   -ring, -set, -clr     the currents (A) that the charge columns carry (543.5, 111.9, 158.8 uA)
#   -drop COLUMN    leaves a column out of every file; -norst holds rst high to the end
proc presetfiles {dir args} {
    array set opt {-per 2.5e-9 -refper 2.5e-9 -m 2 -refm 2 -m0 {} -m2 {} -stop {} -same {} -ring 543.5e-6
        -set 111.9e-6 -clr 158.8e-6 -drop {} -norst 0}
    set opt(-preset) $::pattern
    set opt(-refpreset) $::pattern
    array set opt $args
    file mkdir $dir
    set n [llength $::grid]
    set vdd [lrepeat $n 1.8]
    set rst [expr {$opt(-norst) ? $vdd : [rstcol]}]
    set ic {}
    set ref {}
    for {set k 0} {$k < 13} {incr k} {
        set a {}
        set b {}
        foreach t $::grid {
            set m $opt(-m)
            if {$opt(-m0) ne "" && $t < [lindex $opt(-m0) 0]} { set m [lindex $opt(-m0) 1] }
            if {$opt(-m2) ne "" && $t >= [lindex $opt(-m2) 0]} { set m [lindex $opt(-m2) 1] }
            set ta [expr {$opt(-stop) ne "" && $t > $opt(-stop) ? $opt(-stop) : $t}]
            lappend a [expr {1.8 * [level $k $ta $opt(-preset) $opt(-per) $m]}]
            lappend b [expr {1.8 * [level $k $t $opt(-refpreset) $opt(-refper) $opt(-refm)]}]
        }
        lappend ic $a
        lappend ref $b
    }
    # N, X and QB of the ring with .ic: opposite the preset (N = Q, X = !Q, QB = Q) for the first
    # 1 ns, then at the preset (N = !Q, X = Q, QB = !Q); those in -same at the preset throughout
    set inner {}
    set names {}
    foreach node {n x b} {
        for {set k 0} {$k < 13} {incr k} {
            set q [lindex $::pattern $k]
            set pre [expr {$node eq "x" ? $q : !$q}]
            set start [expr {"$node$k" in $opt(-same) ? $pre : !$pre}]
            lappend names $node$k
            lappend inner [lmap t $::grid { expr {1.8 * ($t < 1e-9 ? $start : $pre)} }]
        }
    }
    set phases {}
    for {set k 0} {$k < 13} {incr k} { lappend phases p$k }
    foreach {file cols colnames} [list \
            preset_ic.dat [concat [list $::grid $vdd $rst] $ic $inner] [concat time vdd rst $phases $names] \
            preset_ref.dat [concat [list $::grid $vdd $rst] $ref] [concat time vdd rst $phases] \
            reset_current.dat [list $::grid $vdd $rst [lmap t $::grid { expr {$opt(-ring) * $t} }] \
                [lmap t $::grid { expr {$opt(-set) * $t} }] [lmap t $::grid { expr {$opt(-clr) * $t} }]] \
                {time vdd rst qring qset qclr}] {
        set i [lsearch $colnames $opt(-drop)]
        if {$i >= 0} { set colnames [lreplace $colnames $i $i]; set cols [lreplace $cols $i $i] }
        wave::write [file join $dir $file] $colnames $cols
    }
}

# Run the script on DIR: {exit-status figures-dict stderr}.
proc run {dir} {
    set code [catch {exec [info nameofexecutable] $::script $dir 2> [file join $dir err.txt]} out opts]
    set status 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set f [open [file join $dir err.txt]]
    set err [string trimright [read $f]]
    close $f
    set fig {}
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set fig $name $value }
    }
    return [list $status $fig $err]
}

# Figures of a run on DIR, in the order printed, each rounded to 1 decimal: "name value ...",
# then the exit status and stderr.
proc figures {dir} {
    lassign [run $dir] status fig err
    set out {}
    dict for {name value} $fig { lappend out $name [format %.1f $value] }
    return [list $out $status $err]
}

# A failing run: "exit N: message" when the exit is non-zero with a one-line message.
proc failure {dir} {
    lassign [run $dir] status fig err
    if {$status == 0 || [string first \n $err] >= 0} { return "unexpected: exit $status, <$err>" }
    return "exit $status: $err"
}

test preset-1.1 {a preset that holds: 39 nodes opposite, 4 tokens, equal periods, the three currents} -body {
    presetfiles $tmp/1.1
    figures $tmp/1.1
} -result {{started_opposite 39.0 q_differ 0.0 q_off_preset_ref 0.0 tokens_ic 4.0 tokens_ref 4.0 period_ic_ps 2500.0 period_ref_ps 2500.0 period_diff_pct 0.0 preset_errors 0.0 reset_ring_ua 543.5 fight_set_ua 111.9 fight_clr_ua 158.8} 0 {}}

test preset-1.2 {three nodes that start at their preset level: three failures, named} -body {
    presetfiles $tmp/1.2 -same {n2 x7 b12}
    lassign [figures $tmp/1.2] fig status err
    list [dict get $fig started_opposite] [dict get $fig preset_errors] $status $err
} -result {36.0 3.0 0 {preset.tcl: not started opposite their presets: n2 x7 b12}}

test preset-1.3 {a ring with 2 or 6 tokens after release is a failure; so is one whose count changes} -body {
    presetfiles $tmp/1.3a -m 1
    presetfiles $tmp/1.3b -m 3
    presetfiles $tmp/1.3c -m2 {30e-9 1}
    presetfiles $tmp/1.3d -refm 3
    lmap d {1.3a 1.3b 1.3c 1.3d} {
        lassign [figures $tmp/$d] fig
        list [dict get $fig tokens_ic] [dict get $fig tokens_ref] [dict get $fig preset_errors]
    }
} -result {{2.0 4.0 1.0} {6.0 4.0 1.0} {2.0 4.0 1.0} {4.0 6.0 1.0}}

test preset-1.3.1 {the count within 1 ns of release is not judged (the preset lines still fall); from then on it is} -body {
    presetfiles $tmp/1.3.1a -m0 {5.9e-9 0}
    presetfiles $tmp/1.3.1b -m0 {6.1e-9 0}
    lmap d {1.3.1a 1.3.1b} {
        lassign [figures $tmp/$d] fig
        list [dict get $fig tokens_ic] [dict get $fig preset_errors]
    }
} -result {{4.0 0.0} {0.0 1.0}}

test preset-1.4 {a period 3% from the reference's is a failure, 1.5% is not, either sign} -body {
    presetfiles $tmp/1.4a -per 2.575e-9
    presetfiles $tmp/1.4b -per 2.4625e-9
    presetfiles $tmp/1.4c -refper 2.4e-9
    lmap d {1.4a 1.4b 1.4c} {
        lassign [figures $tmp/$d] fig
        list [dict get $fig period_ic_ps] [dict get $fig period_ref_ps] [dict get $fig period_diff_pct] [dict get $fig preset_errors]
    }
} -result {{2575.0 2500.0 3.0 1.0} {2462.5 2500.0 -1.5 0.0} {2500.0 2400.0 4.2 1.0}}

test preset-1.5 {a ring that stops: too few periods after release + 20 ns is a failure, said on stderr} -body {
    presetfiles $tmp/1.5 -stop 30e-9
    lassign [figures $tmp/1.5] fig status err
    list [dict exists $fig period_ic_ps] [dict exists $fig period_diff_pct] [dict get $fig period_ref_ps] \
        [dict get $fig preset_errors] $status $err
} -result {0 0 2500.0 1.0 0 {preset.tcl: ic ring: 1 whole periods of p12 from release + 20 ns, need 4}}

test preset-1.6 {a stage whose Q while RST holds differs between the rings is a failure} -body {
    presetfiles $tmp/1.6 -preset {1 1 1 0 0 1 1 1 1 0 0 0 0}
    lassign [figures $tmp/1.6] fig
    list [dict get $fig q_differ] [dict get $fig q_off_preset_ref] [dict get $fig preset_errors]
} -result {1.0 0.0 1.0}

test preset-1.7 {both rings off the architecture's pattern alike: counted apart, not a failure of the start state} -body {
    presetfiles $tmp/1.7 -preset {1 1 1 0 0 1 1 1 1 0 0 0 0} -refpreset {1 1 1 0 0 1 1 1 1 0 0 0 0}
    lassign [figures $tmp/1.7] fig
    list [dict get $fig q_differ] [dict get $fig q_off_preset_ref] [dict get $fig preset_errors]
} -result {0.0 1.0 0.0}

# Error exits.
test preset-2.1 {a missing file exits non-zero naming it} -body {
    presetfiles $tmp/2.1
    file delete $tmp/2.1/preset_ref.dat
    failure $tmp/2.1
} -match regexp -result {^exit 1: preset\.tcl: missing data file .*/2\.1/preset_ref\.dat$}

test preset-2.2 {a missing node column exits non-zero naming it} -body {
    presetfiles $tmp/2.2 -drop x5
    failure $tmp/2.2
} -match regexp -result {^exit 1: preset\.tcl: .*/2\.2/preset_ic\.dat: no column 'x5'$}

test preset-2.3 {a missing charge column exits non-zero naming it} -body {
    presetfiles $tmp/2.3 -drop qclr
    failure $tmp/2.3
} -match regexp -result {^exit 1: preset\.tcl: .*/2\.3/reset_current\.dat: no column 'qclr'$}

test preset-2.4 {rst that never falls exits non-zero} -body {
    presetfiles $tmp/2.4 -norst 1
    failure $tmp/2.4
} -result {exit 1: preset.tcl: rst never falls through 50%}

test preset-2.5 {a fight that draws no current exits non-zero} -body {
    presetfiles $tmp/2.5 -set 0
    failure $tmp/2.5
} -result {exit 1: preset.tcl: qset: no current drawn before release (0 A)}

file delete -force $tmp
cleanupTests
