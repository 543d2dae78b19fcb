# measure/model.tcl -- command of the model bench: stage fit, capture offset, ring, model in Icarus, forms, jitter.
#   tclsh measure/model.tcl     (from the project's root, with the SIGNOFF_* variables of a command bench)
# Steps, files and figures: doc/benches/model.md.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::model {
    variable here [file dirname [file normalize [info script]]]
    variable stages 13
    variable tclk_ps 10000.0
    # reset release in the ring deck and in the model's bench (ps), and the window's start after it
    variable release_ps 5000.0
    variable settle_ps 30000.0
    variable minintervals 20
    # clocks of the forms comparison (design review DR9)
    variable nforms 10000
    variable seed 1
    # lowest frequency of the noise integral (Hz): the sweep's first point
    variable noise_flo 1e3
    # ngspice runs started in the background and not yet waited for: channel -> process ids
    variable running [dict create]
}

# Load the procs of a post script (measure/NAME.tcl): wave::main runs a script's body only when
# that script was started itself, so sourcing it here defines its procs alone.
proc ::model::load {path} {
    if {[catch {uplevel #0 [list source $path]} msg]} { error "loading $path: $msg" }
}

# ---------------------------------------------------------------- plain readers and figures

# Numbers of the columns NAMES of a whitespace table whose first line names its columns: dict
# name -> list. A missing file or column, a short or non-numeric row, or fewer than MIN rows is an error.
proc ::model::table {path names {min 1}} {
    if {![file isfile $path] || ![file readable $path]} { error "missing file $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set idx {}
    foreach n $names {
        set i [lsearch -exact $header $n]
        if {$i < 0} { error "$path: no column '$n'" }
        lappend idx $i
    }
    set out [dict create]
    foreach n $names { dict set out $n {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path: line $row has [llength $fields] fields, header has [llength $header]"
        }
        foreach n $names i $idx {
            set v [lindex $fields $i]
            if {![string is double -strict $v] || $v != $v || [string match -nocase *inf* $v]} {
                error "$path: line $row: non-numeric field '$v'"
            }
            dict lappend out $n $v
        }
    }
    if {$row - 1 < $min} { error "$path: [expr {$row - 1}] rows, need at least $min" }
    return $out
}

# Period and high/low intervals from the event times TIMES (ps, increasing) and their levels
# LEVELS (1 after a rising event), as the ring bench defines them: intervals that start at or after
# FROM, period = 2 x their mean, high = mean interval starting at a rising event. Dict period high
# low n (ps).
proc ::model::period {times levels from} {
    variable minintervals
    set len {}
    set high {}
    set low {}
    set prev ""
    foreach t $times lv $levels {
        if {$prev ne ""} {
            lassign $prev t0 l0
            if {!($t > $t0)} { error "event times do not increase at $t ps" }
            if {$lv == $l0} { error "two events of the same level at $t0 and $t ps" }
            if {$t0 >= $from} {
                lappend len [expr {$t - $t0}]
                if {$l0} { lappend high [expr {$t - $t0}] } else { lappend low [expr {$t - $t0}] }
            }
        }
        set prev [list $t $lv]
    }
    if {[llength $len] < $minintervals} {
        error "[llength $len] intervals from [format %.0f $from] ps, need at least $minintervals"
    }
    return [dict create period [expr {2.0 * [wave::mean $len]}] high [wave::mean $high] \
        low [wave::mean $low] n [llength $len]]
}

# Period (ps) of the evenly spaced mode with NT tokens from a fit FIT (stage::figures).
proc ::model::stage_period {fit nt} {
    return [lindex [stage::slope [dict get $fit dff] [dict get $fit drr] [dict get $fit dch] $nt] 1]
}

# |a - b| / b in %.
proc ::model::error_pct {model ring} {
    if {!($ring > 0)} { error "ring period $ring is not positive" }
    return [expr {100.0 * abs($model - $ring) / $ring}]
}

# Sampled duty from the bias budget's terms: 0.5 - (13 delta - 6.5 (hi - lo)) / T. The parity of
# the 13 phases is 1 in the slots that follow a rising edge (the count of high phases alternates
# 6 and 7 in both presets), so a longer high time raises the duty and a later-seen rising edge
# lowers it: the opposite sign to the budget's written form (doc/notes/duty_sign.md).
proc ::model::duty_eq {delta high low period} {
    return [expr {0.5 - (13.0 * $delta - 6.5 * ($high - $low)) / $period}]
}

# Share of [FROM, last event] in which the parity of the 13 phases, as the flops see them, is 1:
# STAGES, TIMES, LEVELS list every event (stage, time in ps, new level), in time order; a rising
# edge is seen DELTA later than a falling one (the later of the two moves, as in str_model.sv).
# Each phase's level before its first event is the opposite of that event's.
proc ::model::parity_duty {stages times levels from delta} {
    set rise [expr {max($delta, 0.0)}]
    set fall [expr {max(-$delta, 0.0)}]
    set seen {}
    array set first {}
    foreach k $stages t $times lv $levels {
        if {$k < 0 || $k > 12 || $k != int($k)} { error "stage '$k' is not 0..12" }
        if {$lv ne "0" && $lv ne "1"} { error "level '$lv' is neither 0 nor 1" }
        if {![info exists first($k)]} { set first($k) $lv }
        lappend seen [list [expr {$t + ($lv ? $rise : $fall)}] $k]
    }
    if {[array size first] != 13} { error "events of [array size first] phases, need all 13" }
    set bit 0
    foreach k [array names first] { set bit [expr {$bit ^ !$first($k)}] }
    set seen [lsort -real -index 0 $seen]
    set tend [lindex $seen end 0]
    if {!($tend > $from)} { error "no event after [format %.0f $from] ps" }
    set on 0.0
    set now $from
    foreach e $seen {
        set t [lindex $e 0]
        if {$t > $from} {
            if {$bit} { set on [expr {$on + $t - max($now, $from)}] }
            set now $t
        }
        set bit [expr {!$bit}]
    }
    return [expr {$on / ($tend - $from)}]
}

# sigma_acc = sigma_s sqrt(Tclk / (NT Dff)) (architecture, "Entropy"), same unit as SIGMA_S.
proc ::model::sigma_eq {sigma_s tclk nt dff} {
    return [expr {$sigma_s * sqrt($tclk / ($nt * $dff))}]
}

# Variance of t(n + M) - t(n) over every n.
proc ::model::lagvar {times m} {
    set n [expr {[llength $times] - $m}]
    set s 0.0
    set ss 0.0
    for {set k 0} {$k < $n} {incr k} {
        set d [expr {[lindex $times [expr {$k + $m}]] - [lindex $times $k]}]
        set s [expr {$s + $d}]
        set ss [expr {$ss + $d * $d}]
    }
    set mean [expr {$s / $n}]
    return [expr {max(0.0, $ss / $n - $mean * $mean)}]
}

# rms walk of the common phase over one clock TCLK (same unit as TIMES), from the events TIMES of
# one stage with period T: the variance of an event-to-event span grows by sigma^2 per clock of
# span; two even lags M1 (about a clock) and M2 = 10 M1 cancel the events' own jitter.
proc ::model::diffusion {times period tclk} {
    set m1 [expr {2 * max(1, int(round($tclk / $period)))}]
    set m2 [expr {10 * $m1}]
    if {[llength $times] < 5 * $m2} {
        error "[llength $times] events, need at least [expr {5 * $m2}] for the phase's walk"
    }
    set v1 [lagvar $times $m1]
    set v2 [lagvar $times $m2]
    set span [expr {($m2 - $m1) * $period / 2.0}]
    if {!($v2 > $v1)} { error "the event spans do not spread: no walk of the phase" }
    return [expr {sqrt(($v2 - $v1) * $tclk / $span)}]
}

# rms of the steps of a phase sampled once a clock, less the clock period, wrapped to (-T/2, T/2].
proc ::model::steps {phases period tclk} {
    set d {}
    foreach a [lrange $phases 0 end-1] b [lrange $phases 1 end] {
        set x [expr {$b - $a - $tclk}]
        set x [expr {$x - $period * round($x / $period)}]
        lappend d $x
    }
    if {[llength $d] < 2} { error "fewer than 3 phases" }
    set m [wave::mean $d]
    set ss 0.0
    foreach x $d { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [expr {sqrt($ss / [llength $d])}]
}

# Share of ones in a list of bits.
proc ::model::ones {bits} {
    foreach b $bits {
        if {$b ne "0" && $b ne "1"} { error "bit '$b' is neither 0 nor 1" }
    }
    return [wave::mean $bits]
}

# Slopes |dv/dt| (V/s) at each 50% crossing of V (both directions), from the two samples around it.
proc ::model::slews {t v supply} {
    set out {}
    set first 1
    foreach ti $t vi $v si $supply {
        set d [expr {$vi - 0.5 * $si}]
        if {!$first && ($d > 0) != ($dp > 0)} {
            lappend out [expr {abs($vi - $vp) / ($ti - $tp)}]
        }
        set first 0
        set tp $ti
        set vp $vi
        set dp $d
    }
    if {[llength $out] == 0} { error "no 50% crossing to take a slope at" }
    return $out
}

# The spectra of an ascii rawfile of a .noise run with one summary point a frequency: dict f (Hz),
# total and input (onoise_spectrum, inoise_spectrum), flicker (root sum of squares of every
# generator named *.1overf), all in V/rtHz.
proc ::model::rawnoise {path} {
    if {![file isfile $path] || ![file readable $path]} { error "missing file $path" }
    set f [open $path r]
    set lines [split [read $f] "\n"]
    close $f
    set nv ""
    set np ""
    foreach line [lrange $lines 0 20] {
        regexp {^No\. Variables:\s*(\d+)} $line -> nv
        regexp {^No\. Points:\s*(\d+)} $line -> np
    }
    set iv [lsearch -exact $lines "Variables:"]
    set ix [lsearch -exact $lines "Values:"]
    if {$nv eq "" || $np eq "" || $iv < 0 || $ix < 0} { error "$path: not an ascii rawfile" }
    set names {}
    foreach line [lrange $lines [expr {$iv + 1}] [expr {$iv + $nv}]] { lappend names [lindex $line 1] }
    foreach {v n} {fi frequency ti onoise_spectrum ii inoise_spectrum} {
        set $v [lsearch -exact $names $n]
        if {[set $v] < 0} { error "$path: no vector $n" }
    }
    set fl [lsearch -all -glob $names *.1overf]
    if {[llength $fl] == 0} { error "$path: no flicker generators (*.1overf)" }
    set vals [concat {*}[lrange $lines [expr {$ix + 1}] end]]
    if {[llength $vals] != $np * ($nv + 1)} {
        error "$path: [llength $vals] numbers, expected [expr {$np * ($nv + 1)}]"
    }
    set out [dict create f {} total {} input {} flicker {}]
    for {set k 0} {$k < $np} {incr k} {
        set row [lrange $vals [expr {$k * ($nv + 1) + 1}] [expr {($k + 1) * ($nv + 1)}]]
        foreach x [list [lindex $row $fi] [lindex $row $ti] [lindex $row $ii]] {
            if {![string is double -strict $x]} { error "$path: point $k: non-numeric value '$x'" }
        }
        set s2 0.0
        foreach i $fl { set s2 [expr {$s2 + [lindex $row $i] ** 2}] }
        dict lappend out f [lindex $row $fi]
        dict lappend out total [lindex $row $ti]
        dict lappend out input [lindex $row $ii]
        dict lappend out flicker [expr {sqrt($s2)}]
    }
    return $out
}

# Thermal noise of a .noise spectrum: F (Hz), TOTAL and FLICKER output densities, INPUT the
# input-referred density (V/rtHz); the gain is total/input, the thermal output density
# total^2 - flicker^2 (V^2/Hz). Two bands from FLO, integrated in trapezoids:
#   out: the thermal output density to the bandwidth bw, where the gain falls 3 dB below its value
#        at FLO (the architecture's form: output noise to the stage's bandwidth);
#   in:  the thermal density referred to the input (over the gain squared) to fu, where the gain
#        falls to 1 (the stage's unity-gain frequency).
# Dict vout vin (V rms), gain (at FLO), bw fu (Hz), flicker (V rms at the output over the first band).
proc ::model::noise {f total flicker input flo} {
    set pts {}
    foreach fi $f on $total fl $flicker in $input {
        if {$fi < $flo} continue
        if {!($in > 0)} { error "input noise not positive at $fi Hz" }
        if {$fl > $on} { error "flicker density above the total at $fi Hz" }
        set g [expr {$on / $in}]
        lappend pts [list $fi [expr {$on * $on - $fl * $fl}] [expr {$fl * $fl}] $g]
    }
    if {[llength $pts] == 0} { error "no spectrum point at or above $flo Hz" }
    set g0 [lindex $pts 0 3]
    lassign [band $pts [expr {$g0 / sqrt(2.0)}]] bw out
    if {$bw eq ""} { error "the gain never falls 3 dB below its value at $flo Hz" }
    lassign [band [lmap p $pts { lassign $p fi th fl g; list $fi [expr {$th / ($g * $g)}] 0 $g }] 1.0] fu in
    if {$fu eq ""} { error "the gain never falls to 1" }
    return [dict create vout [expr {sqrt([lindex $out 0])}] vin [expr {sqrt([lindex $in 0])}] \
        gain $g0 bw $bw fu $fu flicker [expr {sqrt([lindex $out 1])}]]
}

# Integrals of the two densities of PTS ({f d1 d2 gain}, f rising) up to where the gain first
# falls below G (log-linear between points): {fend {int1 int2}}, fend "" if it never does.
proc ::model::band {pts g} {
    set end ""
    set band {}
    foreach p $pts {
        lassign $p fi d1 d2 gi
        if {$gi < $g && [llength $band]} {
            lassign [lindex $band end] fp p1 p2 gp
            set x [expr {log($gp / $g) / log($gp / $gi)}]
            set end [expr {$fp * ($fi / $fp) ** $x}]
            lappend band [list $end [expr {$p1 + ($d1 - $p1) * $x}] [expr {$p2 + ($d2 - $p2) * $x}] $g]
            break
        }
        lappend band $p
    }
    if {$end eq ""} { return {"" {0 0}} }
    if {[llength $band] < 3} { error "the band up to [format %.3g $end] Hz holds fewer than 3 points" }
    set s1 0.0
    set s2 0.0
    foreach a [lrange $band 0 end-1] b [lrange $band 1 end] {
        set df [expr {[lindex $b 0] - [lindex $a 0]}]
        set s1 [expr {$s1 + 0.5 * ([lindex $a 1] + [lindex $b 1]) * $df}]
        set s2 [expr {$s2 + 0.5 * ([lindex $a 2] + [lindex $b 2]) * $df}]
    }
    return [list $end [list $s1 $s2]]
}

# The netlist's c_stage with its keeper's gates on a port of their own: subcircuit c_stage_nk,
# ports those of c_stage and KG. Every MOSFET inside c_stage whose gate is Q is a keeper device
# (the keeper is the only thing that Q drives inside the cell); at least one nfet and one pfet.
proc ::model::keeper_split {netlist} {
    set f [open $netlist r]
    set text [read $f]
    close $f
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set in 0
    set out {}
    set np 0
    set nn 0
    foreach line [split $text "\n"] {
        set w [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $w 0]]
        if {!$in} {
            if {$key eq ".subckt" && [string tolower [lindex $w 1]] eq "c_stage"} {
                set in 1
                set ports [lrange $w 2 end]
                set q [lsearch -inline -nocase -exact $ports Q]
                if {$q eq ""} { error "$netlist: c_stage has no port Q" }
                lappend out ".subckt c_stage_nk [join $ports] KG"
            }
            continue
        }
        if {$key eq ".ends"} {
            lappend out ".ends c_stage_nk"
            set in 2
            break
        }
        set c [string index $key 0]
        if {($c eq "x" || $c eq "m") && [llength $w] >= 6 && [string equal -nocase [lindex $w 2] $q]} {
            set model [string tolower [lindex $w 5]]
            if {[string match *pfet* $model]} { incr np } elseif {[string match *nfet* $model]} { incr nn } else {
                error "$netlist: device [lindex $w 0] with its gate on Q is no MOSFET of the kit"
            }
            lset w 2 KG
            set line [join $w]
        }
        lappend out $line
    }
    if {$in != 2} { error "$netlist: no complete .subckt c_stage" }
    if {$np == 0 || $nn == 0} { error "$netlist: c_stage has no keeper pair on Q ($np pfet, $nn nfet)" }
    return [join $out "\n"]
}

# The part of a waveform dict D (wave::read) from time T0 on.
proc ::model::from {d t0} {
    set t [dict get $d time]
    set k 0
    foreach x $t { if {$x >= $t0} break; incr k }
    if {$k >= [llength $t] - 1} { error "no data after [format %.3g $t0] s" }
    set out [dict create]
    dict for {name v} $d { dict set out $name [lrange $v $k end] }
    return $out
}

# Sweep of the cadence deck for one chain from its static fit FIT (stage::figures) and the period T
# of the range's equation (ps): dict h (half-period), u0 (first half-separation), dv (its fall a
# cycle; negative, so u walks up), all ps. The run lasts TEND ps in each chain. The sweep covers
# smean +- (max(5 Dch, 60 ps) + 80 ps): the measured u of rising and falling events sits off the
# sources' by half the difference of the driving stages' rise and fall delays (about 50 ps at
# ss_cold), in opposite directions. Both ends are cut where an input edge would come before the
# stage's previous event (u + y(u) and y(u) - u must stay 60 ps inside h, y of the static fit,
# which the stage beats at the ring's cadence). The sweep starts at its bottom and walks up: the
# top is the end that this cut holds back, and the events left out as start-up come from the
# bottom, which has room (doc/notes/model_cadence_rev3.md).
proc ::model::sweep {fit period tend} {
    set h [expr {$period / 2.0}]
    set dmean [expr {0.5 * ([dict get $fit drr] + [dict get $fit dff])}]
    set smean [expr {0.5 * ([dict get $fit drr] - [dict get $fit dff])}]
    set dch [dict get $fit dch]
    set w [expr {max(5.0 * $dch, 60.0) + 80.0}]
    # u + y(u) rises with u, y(u) - u falls: bisect each for h - 60 ps
    set ends {}
    foreach sign {1 -1} {
        set lo [expr {$smean - 10.0 * $h}]
        set hi [expr {$smean + 10.0 * $h}]
        for {set k 0} {$k < 80} {incr k} {
            set u [expr {0.5 * ($lo + $hi)}]
            set g [expr {$sign * $u + $dmean + sqrt($dch * $dch + ($u - $smean) ** 2) - ($h - 60.0)}]
            if {($g > 0) == ($sign > 0)} { set hi $u } else { set lo $u }
        }
        lappend ends $u
    }
    lassign $ends utop ubottom
    set top [expr {min($smean + $w, $utop)}]
    set bottom [expr {max($smean - $w, $ubottom)}]
    if {!($top > $bottom)} { error [format "no sweep fits a half-period of %.1f ps" $h] }
    return [dict create h $h u0 $bottom dv [expr {-($top - $bottom) * 2.0 * $h / $tend}]]
}

# ---------------------------------------------------------------- runs

# Write the runnable deck DST (in the run folder) from the bench SRC: its title line, the corner's
# header and netlist, then the rest with $ROOT replaced by the project's root. A level that the
# netlist already defines (str_ring, listed with its layout) is not included again from spice/.
proc ::model::deck {src dst {params {}}} {
    set f [open $src r]
    set lines [split [read $f] "\n"]
    close $f
    set have [subckts $::env(SIGNOFF_NETLIST)]
    set kept {}
    foreach l $lines {
        if {[regexp -nocase {^\.include\s+\$ROOT/spice/(\w+)\.sp\s*$} $l -> level]
                && [string tolower $level] in $have} {
            set l "* $level: the netlist's own (listed cell)"
        }
        lappend kept $l
    }
    set lines $kept
    # PARAMS (a .param line) replaces the deck's own first .param line
    if {$params ne ""} {
        set i [lsearch -regexp $lines {^\.param }]
        if {$i < 1} { error "$src has no .param line to set" }
        lset lines $i $params
    }
    set body [string map [list {$ROOT} [pwd]] [join [lrange $lines 1 end] "\n"]]
    set f [open $dst w]
    puts $f [lindex $lines 0]
    puts $f ".include $::env(SIGNOFF_HEADER)"
    puts $f ".include $::env(SIGNOFF_NETLIST)"
    puts $f $body
    close $f
}

# The names (lower case) of the subcircuits that the netlist file PATH defines.
proc ::model::subckts {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set out {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend out [string tolower $name]
    }
    return $out
}

# Run ngspice on the deck NAME.sp in DIR, log to NAME.log; an exit code or an error in the log
# is an error.
proc ::model::spice {dir name} {
    return [spice_wait [spice_start $dir $name]]
}

# Start ngspice on DIR/NAME.sp in the background; spice_wait waits for it and reads its log.
# A run still going when the bench ends in an error is stopped (model::stop_runs).
proc ::model::spice_start {dir name} {
    variable running
    set ch [open "|sh -c {cd '$dir' && exec ngspice -b '$name.sp' < /dev/null > '$name.log' 2>&1}" r]
    dict set running $ch [pid $ch]
    return [list $ch $dir $name [clock milliseconds]]
}

proc ::model::stop_runs {} {
    variable running
    dict for {ch pids} $running {
        catch {exec kill {*}$pids}
        catch {close $ch}
    }
    set running [dict create]
}

proc ::model::spice_wait {run} {
    variable running
    lassign $run ch dir name t0
    set code [catch {close $ch} msg]
    dict unset running $ch
    set f [open [file join $dir $name.log] r]
    set log [read $f]
    close $f
    if {$code} { error "ngspice $name.sp failed: $msg (see $name.log)" }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|can't find|cannot open} $line]} {
            error "ngspice $name.sp: [string trim $line] (see $name.log)"
        }
    }
    puts stderr [format "model.tcl: %s ran %.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $log
}

# Compile model/model_tb.sv with DEFINES (list of NAME=VALUE) and run it in DIR/SUB.
proc ::model::icarus {dir sub defines} {
    set t0 [clock milliseconds]
    set run [file join $dir $sub]
    file mkdir $run
    set src [list [file join [pwd] model str_model.sv] [file join [pwd] model model_tb.sv]]
    set args [lmap d $defines { string cat -D $d }]
    if {[catch {exec iverilog -g2012 -o [file join $run tb.vvp] {*}$args {*}$src 2>@1} msg]} {
        error "iverilog ($sub): $msg"
    }
    if {[catch {exec sh -c "cd '$run' && vvp -n tb.vvp > vvp.log 2>&1"} msg]} {
        error "vvp ($sub): $msg (see $sub/vvp.log)"
    }
    puts stderr [format "model.tcl: %s ran %.1f s" $sub [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $run
}

# Event form in Icarus: events and bits of one range. PAR: dict dff drr dch rf rfrev delta; SIGMA_S (fs).
proc ::model::event_run {dir sub par range sigma_s nclk} {
    variable seed
    set defs [list DFF=[dict get $par dff] DRR=[dict get $par drr] DCH=[dict get $par dch] \
        RF=[dict get $par rf] RFREV=[dict get $par rfrev] DELTA=[dict get $par delta] \
        SIGMA_S=$sigma_s RANGE=$range SEED=$seed NCLK=$nclk]
    # every phase's events in the noiseless run only
    if {$sigma_s == 0} { lappend defs PHASES=1 }
    set run [icarus $dir $sub $defs]
    set ev [table [file join $run events.txt] {t_ps level} 2]
    set bits [dict get [table [file join $run event_bits.txt] raw $nclk] raw]
    set out [dict create times [dict get $ev t_ps] levels [dict get $ev level] bits $bits]
    if {$sigma_s == 0} {
        set ph [table [file join $run phases.txt] {t_ps stage level} 26]
        dict set out phases $ph
    }
    return $out
}

# Decimated form in Icarus: bits and phases (ps).
proc ::model::phase_run {dir sub period duty sigma_fs nclk} {
    variable seed
    set defs [list PHASE=1 T_PS=$period DUTY=$duty SIGMA_CLK=$sigma_fs SEED=$seed NCLK=$nclk]
    set run [icarus $dir $sub $defs]
    set d [table [file join $run phase_bits.txt] {raw phase_ps} $nclk]
    return [dict create bits [dict get $d raw] phases [dict get $d phase_ps]]
}

# ---------------------------------------------------------------- the bench

proc ::model::main {} {
    variable here
    variable tclk_ps
    variable release_ps
    variable settle_ps
    variable nforms
    variable noise_flo
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($v)]} { error "$v is not set (run as a command bench of signoff)" }
    }
    set dir $::env(SIGNOFF_DIR)
    foreach s {stage sampler ring} { load [file join $here $s.tcl] }
    entropy_lib
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $f

    # c and b (started first). the ring in both ranges, the bench's longest run, and the sampler
    # deck, each in an ngspice process of its own beside step a, which depends on neither; read
    # after it
    deck benches/model_ring.sp [file join $dir model_ring.sp]
    set ringrun [spice_start $dir model_ring]
    deck benches/sampler.sp [file join $dir model_sampler.sp]
    set samplerrun [spice_start $dir model_sampler]

    # a. stage fit: the stage bench's deck and fit (static: each input edge 2-4 ns after the last)
    deck benches/stage.sp [file join $dir model_stage.sp]
    spice $dir model_stage
    foreach r {fast slow} {
        set sfit($r) [stage::measure [file join $dir stage_$r.dat]]
        set static($r) [stage::figures $sfit($r)]
    }
    # the same stage at the cadence of the range's equation (T/2 from the static fit), where each
    # node switches as often as in the ring: its delays at that cadence, with each polarity's
    # Charlie parameter held at the static fit's (at the cadence the falling fit's curve is no
    # longer a hyperbola and a free Dch grows with the span: doc/notes/model_cadence_rev3.md); the
    # model takes these parameters
    set tend [expr {60.0 * [stage_period $static(slow) 4] / 2.0}]
    foreach r {fast slow} nt {6 4} {
        set sw($r) [sweep $static($r) [stage_period $static($r) $nt] $tend]
    }
    set p ".param"
    foreach {name r key} {hf fast h uf0 fast u0 dvf fast dv hs slow h us0 slow u0 dvs slow dv} {
        append p [format " %s=%.3fp" $name [dict get $sw($r) $key]]
    }
    deck benches/model_stage.sp [file join $dir model_cadence.sp] $p
    spice $dir model_cadence
    foreach r {fast slow} {
        set held [dict create rise [dict get $sfit($r) rise dch] fall [dict get $sfit($r) fall dch]]
        set fit($r) [stage::figures [stage::measure [file join $dir model_stage_$r.dat] 3 $held]]
    }

    # b. capture offset: the sampler bench's deck (started before step a) and measurement
    spice_wait $samplerrun
    set delta [expr {1e12 * ([dict get [sampler::polarity $dir fall] balance] \
        - [dict get [sampler::polarity $dir rise] balance])}]

    # c. the ring in both ranges (started before step a)
    spice_wait $ringrun
    foreach r {fast slow} {
        set ring($r) [ring::measure [file join $dir model_ring_$r.dat]]
    }

    # f (first half). per-stage jitter: noise of one stage at its threshold over its slew rate
    set f [open [file join $dir c_stage_nk.spice] w]
    puts $f [keeper_split $::env(SIGNOFF_NETLIST)]
    close $f
    deck benches/model_noise.sp [file join $dir model_noise.sp]
    set log [spice $dir model_noise]
    foreach v {inp q qb} {
        if {![regexp -line "^v\\($v\\) = (\\S+)" $log -> op($v)] || ![string is double -strict $op($v)]} {
            error "model_noise.log: no operating point of $v"
        }
    }
    set sp [rawnoise [file join $dir model_noise.raw]]
    set nz [noise [dict get $sp f] [dict get $sp total] [dict get $sp flicker] [dict get $sp input] $noise_flo]
    set sd [wave::read [file join $dir stage_fast.dat] {vdd q}]
    set slew [wave::mean [slews [dict get $sd time] [dict get $sd q] [dict get $sd vdd]]]
    # the jitter a stage adds to the edge that it passes on: its input-referred noise over the
    # slew of that edge (Q of the stage before, as Q here); the output form, for comparison
    set sigma_s [expr {1e15 * [dict get $nz vin] / $slew}]
    set sigma_out [expr {1e15 * [dict get $nz vout] / $slew}]

    # d, e. the model in each range
    foreach r {fast slow} nt {6 4} range {1 0} {
        set par [dict create dff [dict get $fit($r) dff] drr [dict get $fit($r) drr] \
            dch [dict get $fit($r) dch] rf [dict get $fit($r) rf] rfrev [dict get $fit($r) rfrev] \
            delta $delta]
        set nclk [expr {int(ceil(($settle_ps + 200.0 * [dict get $ring($r) period] * 1e12) / $tclk_ps))}]
        set ev [event_run $dir event_$r $par $range 0 $nclk]
        set m($r) [period [dict get $ev times] [dict get $ev levels] [expr {$release_ps + $settle_ps}]]
        set tring [expr {1e12 * [dict get $ring($r) period]}]
        set err($r) [error_pct [dict get $m($r) period] $tring]

        # the forms over 10^4 clocks: the event form with the stage's jitter, then the decimated
        # form with the walk that the event form shows
        set evj [event_run $dir jitter_$r $par $range $sigma_s $nforms]
        set times [lmap t [dict get $evj times] { if {$t < $release_ps + $settle_ps} continue; set t }]
        set acc($r) [expr {1000.0 * [diffusion $times [dict get $m($r) period] $tclk_ps]}]
        set acceq($r) [sigma_eq $sigma_s $tclk_ps $nt [dict get $fit($r) dff]]
        # the decimated form's DUTY: the noiseless event form's parity as the flops see it; the
        # bias budget's first-order equation beside it
        set ph [dict get $ev phases]
        set duty($r) [parity_duty [dict get $ph stage] [dict get $ph t_ps] [dict get $ph level] \
            [expr {$release_ps + $settle_ps}] $delta]
        set dutyeq($r) [duty_eq $delta [dict get $m($r) high] [dict get $m($r) low] [dict get $m($r) period]]
        set ph [phase_run $dir phase_$r [dict get $m($r) period] $duty($r) $acc($r) $nforms]
        set dev($r) [ones [dict get $evj bits]]
        set dph($r) [ones [dict get $ph bits]]
        set sph($r) [expr {1000.0 * [steps [dict get $ph phases] [dict get $m($r) period] $tclk_ps]}]
        # the raw bit's duty for the entropy figure: the ring's own parity duty, less the capture
        # offset's first-order share 13 delta / T, kept inside 1..99%
        set ring_duty($r) [expr {min(0.99, max(0.01, [dict get $ring($r) parity] / 100.0 - 13.0 * $delta / $tring))}]
        set h($r) [::entropy::hmin [expr {$acc($r) / 1000.0}] $tring $ring_duty($r)]
    }

    wave::figure error_fast_pct $err(fast)
    wave::figure error_slow_pct $err(slow)
    wave::figure dff_ps [dict get $fit(fast) dff]
    wave::figure drr_fast_ps [dict get $fit(fast) drr]
    wave::figure drr_slow_ps [dict get $fit(slow) drr]
    wave::figure dff_slow_ps [dict get $fit(slow) dff]
    wave::figure charlie_ps [dict get $fit(fast) dch]
    wave::figure charlie_slow_ps [dict get $fit(slow) dch]
    wave::figure risefall_ps [dict get $fit(fast) rf]
    wave::figure risefall_slow_ps [dict get $fit(slow) rf]
    wave::figure risefall_rev_fast_ps [dict get $fit(fast) rfrev]
    wave::figure risefall_rev_slow_ps [dict get $fit(slow) rfrev]
    wave::figure delta_ps $delta
    foreach r {fast slow} nt {6 4} {
        wave::figure dff_static_${r}_ps [dict get $static($r) dff]
        wave::figure drr_static_${r}_ps [dict get $static($r) drr]
        wave::figure charlie_static_${r}_ps [dict get $static($r) dch]
        wave::figure period_static_${r}_ps [stage_period $static($r) $nt]
        wave::figure error_static_${r}_pct [error_pct [stage_period $static($r) $nt] [expr {1e12 * [dict get $ring($r) period]}]]
        wave::figure cadence_${r}_ps [expr {2.0 * [dict get $sw($r) h]}]
        wave::figure fit_rms_${r}_ps [dict get $fit($r) rms]
    }
    foreach r {fast slow} {
        wave::figure period_${r}_ps [expr {1e12 * [dict get $ring($r) period]}]
        wave::figure period_model_${r}_ps [dict get $m($r) period]
        wave::figure hilo_${r}_ps [expr {1e12 * ([dict get $ring($r) high] - [dict get $ring($r) low])}]
        wave::figure hilo_model_${r}_ps [expr {[dict get $m($r) high] - [dict get $m($r) low]}]
        wave::figure sigma_acc_${r}_fs $acc($r)
        wave::figure sigma_acc_eq_${r}_fs $acceq($r)
        wave::figure duty_event_${r}_pct [expr {100.0 * $dev($r)}]
        wave::figure duty_phase_${r}_pct [expr {100.0 * $dph($r)}]
        wave::figure forms_duty_${r}_pct [expr {100.0 * abs($dev($r) - $dph($r))}]
        wave::figure forms_sigma_${r} [expr {$sph($r) / $acc($r)}]
        wave::figure duty_model_${r}_pct [expr {100.0 * $duty($r)}]
        wave::figure duty_model_eq_${r}_pct [expr {100.0 * $dutyeq($r)}]
        wave::figure parity_ring_${r}_pct [dict get $ring($r) parity]
        wave::figure duty_ring_${r}_pct [expr {100.0 * $ring_duty($r)}]
        wave::figure min_entropy_${r}_bits $h($r)
    }
    wave::figure sigma_stage_fs $sigma_s
    wave::figure noise_vin_v $op(inp)
    wave::figure noise_q_v $op(q)
    wave::figure noise_qb_v $op(qb)
    wave::figure sigma_stage_out_fs $sigma_out
    wave::figure noise_vout_uv [expr {1e6 * [dict get $nz vout]}]
    wave::figure noise_vin_uv [expr {1e6 * [dict get $nz vin]}]
    wave::figure noise_fu_ghz [expr {1e-9 * [dict get $nz fu]}]
    wave::figure noise_gain [dict get $nz gain]
    wave::figure noise_bw_mhz [expr {1e-6 * [dict get $nz bw]}]
    wave::figure noise_flicker_uv [expr {1e6 * [dict get $nz flicker]}]
    wave::figure slew_v_per_ns [expr {1e-9 * $slew}]
    wave::figure min_entropy_bits [expr {min($h(fast), $h(slow))}]
}

# The min-entropy formula (proc ::entropy::hmin sigma_ps period_ps duty) of measure/entropy.tcl.
# Until measure/entropy.tcl is in the project, a copy of its formula under build/entropy/ serves.
proc ::model::entropy_lib {} {
    variable here
    set lib [file join $here entropy.tcl]
    if {![file exists $lib]} {
        set lib [file join [pwd] build entropy entropy.tcl]
        if {![file exists $lib]} { error "missing measure/entropy.tcl (::entropy::hmin)" }
        puts stderr "model.tcl: ::entropy::hmin from $lib"
    }
    load $lib
    if {[info commands ::entropy::hmin] eq ""} { error "$lib defines no ::entropy::hmin" }
}

wave::main [info script] {
    if {[catch {model::main} msg opts]} {
        model::stop_runs
        return -options $opts $msg
    }
}
