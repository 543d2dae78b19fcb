# Tests of measure/stage.tcl on synthetic stage waveforms built from the Charlie equation.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. stage.tcl]
source [file join $here .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-stage-[pid]]
file delete -force $tmp

# Samples on GRID of a signal toggling between LO and HI with its 50% points at TRANS, starting at
# level INIT (0 or 1), with linear edges TR long.
proc pulses {grid trans init tr lo hi} {
    set out {}
    set k 0
    set n [llength $trans]
    set level $init
    foreach t $grid {
        while {$k < $n && $t >= [lindex $trans $k] + $tr / 2} { set level [expr {!$level}]; incr k }
        set a [expr {$level ? $hi : $lo}]
        if {$k < $n && $t > [lindex $trans $k] - $tr / 2} {
            set b [expr {$level ? $lo : $hi}]
            lappend out [expr {$a + ($b - $a) * ($t - [lindex $trans $k] + $tr / 2) / $tr}]
        } else {
            lappend out $a
        }
    }
    return $out
}

# Half-separations u (ps) of the deck's 13 cycles: the reverse edge moved by -500 .. 500 ps.
set deck {250 150 100 60 30 15 0 -15 -30 -60 -100 -150 -250}

# Delay in ps of the equation for P = {Dmean Dch smean} at half-separation U.
proc charlie {p u} {
    lassign $p dmean dch smean
    expr {$dmean + sqrt($dch * $dch + ($u - $smean) ** 2)}
}

# Write DIR/stage.dat: cycle k (4 ns) has the rising q event at half-separation U(k) about
# 1.2 ns + 4k ns and the falling one at the same U about 3.2 ns + 4k ns, q placed by RISE and FALL
# ({Dmean Dch smean}, ps). f starts low, r high, q low; 40 ps linear edges, 5 ps samples.
# Options: -ufall LIST half-separations of the falling events; -noise LIST ps added to the q
# events in turn (rise, fall, rise, ...); -tend NS end of the data; -drop COLUMN; -nof K leaves out
# the f pulse of cycle K.
proc stagefile {dir rise fall us args} {
    array set opt [list -ufall $us -noise 0 -tend [expr {4 * [llength $us] + 0.5}] -drop {} -nof -1]
    array set opt $args
    file mkdir $dir
    set ft {}
    set rt {}
    set qt {}
    set k 0
    foreach u $us uf $opt(-ufall) {
        set c [expr {1.2e-9 + 4e-9 * $k}]
        set cf [expr {3.2e-9 + 4e-9 * $k}]
        set nr [lindex $opt(-noise) [expr {(2 * $k) % [llength $opt(-noise)]}]]
        set nf [lindex $opt(-noise) [expr {(2 * $k + 1) % [llength $opt(-noise)]}]]
        if {$k != $opt(-nof)} {
            lappend ft [expr {$c + $u * 1e-12}] [expr {$cf + $uf * 1e-12}]
        }
        lappend rt [expr {$c - $u * 1e-12}] [expr {$cf - $uf * 1e-12}]
        lappend qt [expr {$c + ([charlie $rise $u] + $nr) * 1e-12}] \
                   [expr {$cf + ([charlie $fall $uf] + $nf) * 1e-12}]
        incr k
    }
    set grid {}
    set n [expr {round($opt(-tend) * 200)}]
    for {set j 0} {$j <= $n} {incr j} { lappend grid [expr {$j * 5e-12}] }
    set names {time vdd f r q}
    set cols [list $grid [lrepeat [llength $grid] 1.8] [pulses $grid $ft 0 4e-11 0 1.8] \
                  [pulses $grid $rt 1 4e-11 0 1.8] [pulses $grid $qt 0 4e-11 0 1.8]]
    set i [lsearch $names $opt(-drop)]
    if {$i >= 0} { set names [lreplace $names $i $i]; set cols [lreplace $cols $i $i] }
    wave::write [file join $dir stage.dat] $names $cols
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
    if {$status == 0} {
        foreach line [split $out \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} { dict set fig $name $value }
        }
    }
    return [list $status $fig $err]
}

# The figures expected for fits RISE and FALL ({Dmean Dch smean}, ps), each with its tolerance:
# 0.5 ps, or what 0.5 ps of Dmean makes of a ratio or a percentage.
proc expected {rise fall} {
    lassign $rise dr cr sr
    lassign $fall df cf sf
    set dm [expr {0.5 * ($dr + $df)}]
    set sm [expr {0.5 * ($sr + $sf)}]
    set ch [expr {0.5 * ($cr + $cf)}]
    set ps 0.5
    set ratio [expr {0.5 / $dm}]
    set pct [expr {50.0 / $dm}]
    return [dict create \
        dff_ps [list [expr {$dm - $sm}] $ps] \
        drr_ps [list [expr {$dm + $sm}] $ps] \
        charlie_ps [list $ch $ps] \
        dmean_ps [list $dm $ps] \
        charlie_ratio [list [expr {$ch / $dm}] $ratio] \
        dff_drr_ratio [list [expr {-2.0 * $sm / $dm}] $ratio] \
        risefall_ps [list [expr {$dr - $df}] $ps] \
        risefall_pct [list [expr {100.0 * ($dr - $df) / $dm}] $pct] \
        dmean_rise_ps [list $dr $ps] \
        dmean_fall_ps [list $df $ps] \
        charlie_rise_ps [list $cr $ps] \
        charlie_fall_ps [list $cf $ps] \
        smean_rise_ps [list $sr $ps] \
        smean_fall_ps [list $sf $ps] \
        fit_rms_ps [list 0.0 $ps]]
}

# Compare a passing run on DIR with WANT (name -> {value tolerance}): "ok", or the exit and
# message, or each figure that is missing, unexpected or out of tolerance.
proc compare {dir want} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    set bad {}
    dict for {name vt} $want {
        lassign $vt v tol
        if {![dict exists $fig $name]} {
            lappend bad "$name missing"
        } elseif {abs([dict get $fig $name] - $v) > $tol} {
            lappend bad [format "%s = %s, want %.4f" $name [dict get $fig $name] $v]
        }
    }
    foreach name [dict keys $fig] {
        if {![dict exists $want $name]} { lappend bad "$name unexpected" }
    }
    if {[llength [dict keys $fig]] != 15} { lappend bad "[llength [dict keys $fig]] figures" }
    if {$err ne ""} { lappend bad "stderr: $err" }
    return [expr {[llength $bad] ? [join $bad "; "] : "ok"}]
}

# Figures NAMES of a passing run on DIR, rounded to 1 decimal.
proc figs {dir args} {
    lassign [run $dir] status fig err
    if {$status != 0} { return "exit $status: $err" }
    return [lmap n $args { format %.1f [dict get $fig $n] }]
}

# A failing run: "exit N: message" when the exit is non-zero with a one-line message.
proc failure {dir} {
    lassign [run $dir] status fig err
    if {$status == 0 || [string first \n $err] >= 0} { return "unexpected: exit $status, <$err>" }
    return "exit $status: $err"
}

test stage-1.1 {smean > 0, rise and fall apart: every figure within 0.5 ps} -body {
    set rise {160.0 80.0 25.0}
    set fall {150.0 70.0 15.0}
    stagefile $tmp/1.1 $rise $fall $deck
    list [compare $tmp/1.1 [expected $rise $fall]] \
        [figs $tmp/1.1 smean_rise_ps smean_fall_ps dff_ps drr_ps]
} -result {ok {25.0 15.0 135.0 175.0}}

test stage-1.2 {smean < 0: Dff above Drr, a positive dff_drr_ratio} -body {
    set rise {165.0 75.0 -26.0}
    set fall {155.0 85.0 -18.0}
    stagefile $tmp/1.2 $rise $fall $deck
    list [compare $tmp/1.2 [expected $rise $fall]] \
        [figs $tmp/1.2 smean_rise_ps smean_fall_ps dff_ps drr_ps dff_drr_ratio]
} -result {ok {-26.0 -18.0 182.0 138.0 0.3}}

test stage-1.3 {risefall_ps has the sign of Dmean(rise) - Dmean(fall)} -body {
    set slowrise {{180.0 78.0 -20.0} {150.0 78.0 -20.0}}
    set slowfall {{140.0 70.0 -15.0} {170.0 72.0 -25.0}}
    stagefile $tmp/1.3a {*}$slowrise $deck
    stagefile $tmp/1.3b {*}$slowfall $deck
    list [compare $tmp/1.3a [expected {*}$slowrise]] [compare $tmp/1.3b [expected {*}$slowfall]] \
        [figs $tmp/1.3a risefall_ps risefall_pct] [figs $tmp/1.3b risefall_ps risefall_pct]
} -result {ok ok {30.0 18.2} {-30.0 -19.4}}

test stage-1.4 {a sharp corner (small Dch), cycles out of order, falling events on other separations} -body {
    set rise {120.0 15.0 40.0}
    set fall {130.0 25.0 -35.0}
    set us {-200 170 -40 60 0 -120 40 120 -60 90 200 20 -20 70}
    set uf {180 -30 -180 0 60 -90 30 -60 120 -120 15 -15 90 -200}
    stagefile $tmp/1.4 $rise $fall $us -ufall $uf
    compare $tmp/1.4 [expected $rise $fall]
} -result ok

test stage-1.5 {9 events of each polarity are enough} -body {
    set rise {150.0 60.0 10.0}
    set fall {140.0 55.0 -10.0}
    stagefile $tmp/1.5 $rise $fall {250 150 80 30 0 -30 -80 -150 -250}
    compare $tmp/1.5 [expected $rise $fall]
} -result ok

test stage-1.6 {a fit with an rms residual over 5 ps is printed, with a warning} -body {
    # q events moved by +7 ps and -7 ps in alternate cycles: about 7 ps rms on either fit.
    stagefile $tmp/1.6 {160.0 80.0 -20.0} {150.0 75.0 -20.0} $deck -noise {7 7 -7 -7}
    lassign [run $tmp/1.6] status fig err
    list $status [llength [dict keys $fig]] [expr {[dict get $fig fit_rms_ps] > 5.0}] \
        [expr {abs([dict get $fig dmean_ps] - 155.0) < 5.0}] $err
} -match regexp -result {^0 15 1 1 \{stage\.tcl: warning: rms residual of the rising fit is [0-9.]+ ps, above 5 ps
stage\.tcl: warning: rms residual of the falling fit is [0-9.]+ ps, above 5 ps\}$}

# Error exits.
test stage-2.1 {a missing file exits non-zero naming it} -body {
    file mkdir $tmp/2.1
    failure $tmp/2.1
} -match regexp -result {^exit 1: stage\.tcl: missing data file .*/2\.1/stage\.dat$}

proc spoil {path from to} {
    set f [open $path]; set s [read $f]; close $f
    set i [string first $from $s]
    if {$i < 0} { error "spoil: '$from' not in $path" }
    set f [open $path w]; puts -nonewline $f [string replace $s $i [expr {$i + [string length $from] - 1}] $to]; close $f
}

test stage-2.2 {a garbled row exits non-zero} -body {
    stagefile $tmp/2.2 {160.0 80.0 25.0} {150.0 70.0 15.0} $deck
    spoil $tmp/2.2/stage.dat "\n 1.0000000e-10  1.8000000e+00" "\n 1.0000000e-10  1.8000000e+0x"
    failure $tmp/2.2
} -match regexp -result {^exit 1: stage\.tcl: .*stage\.dat: line 22: non-numeric field '1\.8000000e\+0x'$}

test stage-2.3 {a missing column exits non-zero naming it} -body {
    stagefile $tmp/2.3 {160.0 80.0 25.0} {150.0 70.0 15.0} $deck -drop r
    failure $tmp/2.3
} -match regexp -result {^exit 1: stage\.tcl: .*stage\.dat: no column 'r'$}

test stage-2.4 {too few events: 8 rising q, and 9 rising but 8 falling} -body {
    set us {250 150 80 30 0 -30 -80 -150 -250}
    stagefile $tmp/2.4a {160.0 80.0 25.0} {150.0 70.0 15.0} [lrange $us 0 7]
    # 9 cycles, the data ending at 35.5 ns: before the last falling q (35.2 + 0.42 ns).
    stagefile $tmp/2.4b {160.0 80.0 25.0} {150.0 70.0 15.0} $us -tend 35.5
    list [failure $tmp/2.4a] [failure $tmp/2.4b]
} -match regexp -result {^\{exit 1: stage\.tcl: .*stage\.dat: 8 rising q events, need at least 9\} \{exit 1: stage\.tcl: .*stage\.dat: 8 falling q events, need at least 9\}$}

test stage-2.5 {a sweep all on one side of the curve leaves the fit undecided} -body {
    # smean -20 ps and Dch 60 ps, u from 30 to 250 ps: the fall of the curve is never seen.
    stagefile $tmp/2.5 {160.0 60.0 -20.0} {150.0 60.0 -20.0} {250 220 190 160 130 110 90 70 50 30}
    failure $tmp/2.5
} -match regexp -result {^exit 1: stage\.tcl: .*stage\.dat: rising fit undecided: u spans 30\.0 \.\. 250\.0 ps, not beyond smean -?[0-9.]+ ps -/\+ 2 Dch \(Dch [0-9.]+ ps\)$}

test stage-2.6 {a sweep narrower than 4 Dch about smean leaves the fit undecided} -body {
    stagefile $tmp/2.6 {160.0 80.0 0.0} {150.0 80.0 0.0} {150 110 80 50 20 0 -20 -50 -80 -110 -150}
    failure $tmp/2.6
} -match regexp -result {^exit 1: stage\.tcl: .*stage\.dat: rising fit undecided: u spans -150\.0 \.\. 150\.0 ps, not beyond smean -?[0-9.]+ ps -/\+ 2 Dch \(Dch 80\.[0-9] ps\)$}

test stage-2.7 {q that rises without a rising f exits non-zero} -body {
    stagefile $tmp/2.7 {160.0 80.0 25.0} {150.0 70.0 15.0} $deck -nof 5
    failure $tmp/2.7
} -match regexp -result {^exit 1: stage\.tcl: .*stage\.dat: q rises at 21\.[0-9]+ ns with no rise of f since the previous q crossing$}

file delete -force $tmp
cleanupTests
