# Tests of measure/model.tcl: period, error, duty, walk, noise and netlist procs on synthetic inputs.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. model.tcl]
source $script
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-model-[pid]]
file delete -force $tmp
file mkdir $tmp

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# Gaussian from Tcl's seeded generator (Box-Muller).
proc gauss {} {
    set u [expr {max(rand(), 1e-300)}]
    expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}
}

# Events of a ring with period T whose high and low intervals are HI and LO (HI + LO = T), the
# first event at T0 with level FIRST, N events.
proc ring_events {t0 hi lo first n} {
    set times {}
    set levels {}
    set t $t0
    set lv $first
    for {set k 0} {$k < $n} {incr k} {
        lappend times $t
        lappend levels $lv
        set t [expr {$t + ($lv ? $hi : $lo)}]
        set lv [expr {!$lv}]
    }
    return [list $times $levels]
}

# Events of one stage: period T, the common phase walking by S (rms per clock TCLK), each event
# with its own jitter J (rms), N events; seed SEED.
proc walk_events {period tclk s j n seed} {
    expr {srand($seed)}
    set h [expr {$period / 2.0}]
    set step [expr {$s * sqrt($h / $tclk)}]
    set w 0.0
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set w [expr {$w + $step * [gauss]}]
        lappend out [expr {$k * $h + $w + $j * [gauss]}]
    }
    return $out
}

# --- period

test period-1 {period and high/low of alternating intervals, first event rising} -body {
    lassign [ring_events 5000 600 500 1 80] t l
    set p [model::period $t $l 35000]
    list [format %.3f [dict get $p period]] [format %.3f [dict get $p high]] [format %.3f [dict get $p low]]
} -result {1100.000 600.000 500.000}

test period-2 {first event falling: the high interval still follows a rising event} -body {
    lassign [ring_events 5000 600 500 0 80] t l
    set p [model::period $t $l 35000]
    list [format %.3f [dict get $p high]] [format %.3f [dict get $p low]]
} -result {600.000 500.000}

test period-3 {high shorter than low, both orders} -body {
    lassign [ring_events 5000 450 650 1 80] t l
    set p [model::period $t $l 35000]
    list [format %.3f [dict get $p high]] [format %.3f [dict get $p low]]
} -result {450.000 650.000}

test period-4 {only intervals starting at or after FROM count} -body {
    # slow intervals before 35 ns, then 1000 ps
    lassign [ring_events 5000 1500 1500 1 21] t1 l1
    set tlast [lindex $t1 end]
    lassign [ring_events [expr {$tlast + 1500}] 500 500 [expr {![lindex $l1 end]}] 40] t2 l2
    set p [model::period [concat $t1 $t2] [concat $l1 $l2] [expr {$tlast + 1}]]
    format %.3f [dict get $p period]
} -result {1000.000}

test period-5 {fewer than 20 intervals in the window is an error} -body {
    lassign [ring_events 5000 600 500 1 50] t l
    model::period $t $l 35000
} -returnCodes error -match glob -result {* intervals from 35000 ps, need at least 20}

test period-6 {two events of one level in a row is an error} -body {
    model::period {1 2 3} {1 1 0} 0
} -returnCodes error -match glob -result {two events of the same level*}

test period-7 {times that do not increase are an error} -body {
    model::period {1 3 2} {1 0 1} 0
} -returnCodes error -match glob -result {event times do not increase*}

# --- error, duty, sigma_eq

test error-1 {model above the ring} -body {
    format %.4f [model::error_pct 1050 1000]
} -result {5.0000}

test error-2 {model below the ring: the same size} -body {
    format %.4f [model::error_pct 950 1000]
} -result {5.0000}

test error-3 {a ring period of zero is an error} -body {
    model::error_pct 1000 0
} -returnCodes error -match glob -result {ring period*}

test duty-1 {capture offset: a later-seen rising edge lowers the duty by 13 delta / T} -body {
    format %.5f [model::duty_eq 1.0 550 550 1300]
} -result {0.49000}

test duty-2 {a longer high time raises the duty by 6.5 (hi - lo) / T} -body {
    format %.5f [model::duty_eq 0 660 640 1300]
} -result {0.60000}

test duty-3 {a longer low time lowers it} -body {
    format %.5f [model::duty_eq 0 640 660 1300]
} -result {0.40000}

test duty-4 {the ring bench's figures at tt: hi - lo = -23.0 ps at 1110.5 ps, parity duty 36.5%} -body {
    format %.1f [expr {100 * [model::duty_eq 0 543.75 566.74 1110.49]}]
} -result {36.5}

# Events of 13 square waves of period T, phase k high for HI(k) from its rising edge at R(k) + n T,
# from 0 to N periods: lists stages, times, levels in time order.
proc squares {period rises highs n} {
    set ev {}
    for {set c 0} {$c < $n} {incr c} {
        foreach k {0 1 2 3 4 5 6 7 8 9 10 11 12} r $rises hi $highs {
            lappend ev [list $k [expr {$r + $c * $period}] 1] [list $k [expr {$r + $hi + $c * $period}] 0]
        }
    }
    set ev [lsort -real -index 1 $ev]
    list [lmap e $ev { lindex $e 0 }] [lmap e $ev { lindex $e 1 }] [lmap e $ev { lindex $e 2 }]
}

# The same duty by sampling the XOR of the 13 waves every 0.05 ps over whole periods, rising
# edges DR and falling edges DF late.
proc brute {period rises highs dr df from n} {
    set on 0
    set cnt 0
    for {set t $from} {$t < $from + $n * $period} {set t [expr {$t + 0.05}]} {
        set b 0
        foreach r $rises hi $highs {
            set x [expr {fmod($t - $r - $dr + 10 * $period, $period)}]
            set y [expr {fmod($t - $r - $hi - $df + 10 * $period, $period)}]
            # high when past the seen rising edge and not yet past the seen falling edge
            set b [expr {$b ^ ($x < $y)}]
        }
        incr on $b
        incr cnt
    }
    expr {double($on) / $cnt}
}

set rises {0 100 200 300 400 500 600 700 800 900 1000 1100 1200}
set highs {650 650 650 650 650 650 650 650 650 650 650 650 670}

test parity-1 {parity of 13 waves, one of them high longer: the same as sampled} -body {
    lassign [squares 1300 $rises $highs 40] k t l
    set d [model::parity_duty $k $t $l 13000 0]
    set b [brute 1300 $rises $highs 0 0 13000 4]
    list [expr {abs($d - $b) < 0.002}] [expr {abs($d - 0.5) > 0.01}]
} -result {1 1}

test parity-2 {rising edges seen 5 ps late} -body {
    lassign [squares 1300 $rises $highs 40] k t l
    set d [model::parity_duty $k $t $l 13000 5]
    expr {abs($d - [brute 1300 $rises $highs 5 0 13000 4]) < 0.002}
} -result 1

test parity-3 {falling edges seen 5 ps late (negative delta), a different duty} -body {
    lassign [squares 1300 $rises $highs 40] k t l
    set d [model::parity_duty $k $t $l 13000 -5]
    list [expr {abs($d - [brute 1300 $rises $highs 0 5 13000 4]) < 0.002}] \
        [expr {abs($d - [model::parity_duty $k $t $l 13000 5]) > 0.01}]
} -result {1 1}

test parity-4 {a phase without events is an error} -body {
    lassign [squares 1300 $rises $highs 4] k t l
    set keep [lsearch -all -not -exact $k 12]
    model::parity_duty [lmap i $keep { lindex $k $i }] [lmap i $keep { lindex $t $i }] [lmap i $keep { lindex $l $i }] 0 0
} -returnCodes error -match glob -result {events of 12 phases, need all 13}

test parity-5 {a stage number out of range is an error} -body {
    model::parity_duty {13} {1.0} {1} 0 0
} -returnCodes error -match glob -result {stage '13' is not 0..12}

test sigma_eq-1 {sigma_s sqrt(Tclk / (NT Dff))} -body {
    format %.3f [model::sigma_eq 100 10000 4 250]
} -result {316.228}

# --- walk of the phase

test diffusion-1 {the walk of a synthetic ring, own event jitter cancelled} -body {
    set t [walk_events 1100 10000 0.3 1.0 200000 7]
    set s [model::diffusion $t 1100 10000]
    expr {$s > 0.27 && $s < 0.33}
} -result 1

test diffusion-2 {twice the walk gives twice the figure} -body {
    set t [walk_events 1100 10000 0.6 1.0 200000 7]
    set s [model::diffusion $t 1100 10000]
    expr {$s > 0.54 && $s < 0.66}
} -result 1

test diffusion-3 {no walk is an error} -body {
    set t {}
    for {set k 0} {$k < 20000} {incr k} { lappend t [expr {$k * 550.0}] }
    model::diffusion $t 1100 10000
} -returnCodes error -match glob -result {*no walk*}

test diffusion-4 {too few events is an error} -body {
    model::diffusion {0 550 1100 1650} 1100 10000
} -returnCodes error -match glob -result {*events, need at least*}

test steps-1 {steps of a decimated phase, wrapped at the period} -body {
    expr {srand(3)}
    set ph 0.0
    set list {}
    for {set k 0} {$k < 10000} {incr k} {
        set ph [expr {$ph + 10000 + 0.25 * [gauss]}]
        set ph [expr {$ph - 1100 * floor($ph / 1100)}]
        lappend list $ph
    }
    set s [model::steps $list 1100 10000]
    expr {$s > 0.24 && $s < 0.26}
} -result 1

test ones-1 {share of ones} -body {
    model::ones {0 1 1 1}
} -result 0.75

test ones-2 {a bit that is neither 0 nor 1 is an error} -body {
    model::ones {0 1 x}
} -returnCodes error -match glob -result {bit 'x'*}

# --- slope, noise

test slews-1 {slope at rising and falling crossings} -body {
    set t {0 1 2 3 4 5 6}
    set v {0 0.5 1.5 1.8 1.2 0.4 0}
    set s [model::slews $t $v {1.8 1.8 1.8 1.8 1.8 1.8 1.8}]
    lmap x $s { format %.2f $x }
} -result {1.00 0.80}

test slews-2 {no crossing is an error} -body {
    model::slews {0 1 2} {0 0.1 0.2} {1.8 1.8 1.8}
} -returnCodes error -match glob -result {no 50% crossing*}

# A one-pole spectrum: gain G0 / sqrt(1 + (f/FP)^2), flat input noise, flicker share FLS of the total.
proc pole {g0 fp fls} {
    set f {}; set tot {}; set fl {}; set in {}
    for {set k 0} {$k <= 180} {incr k} {
        set fi [expr {1e3 * 10 ** ($k / 20.0)}]
        set g [expr {$g0 / sqrt(1.0 + ($fi / $fp) ** 2)}]
        lappend f $fi
        lappend in 1e-8
        lappend tot [expr {$g * 1e-8}]
        lappend fl [expr {$fls * $g * 1e-8}]
    }
    list $f $tot $fl $in
}

test noise-1 {one pole: bandwidth at the pole, the output integral fp pi/4 (G0 1e-8)^2} -body {
    lassign [pole 100 1e7 0] f tot fl in
    set n [model::noise $f $tot $fl $in 1e3]
    list [expr {abs([dict get $n bw] / 1e7 - 1) < 0.01}] \
        [expr {abs([dict get $n vout] / sqrt(1e-12 * 1e7 * atan(1.0)) - 1) < 0.01}] \
        [format %.1f [dict get $n gain]]
} -result {1 1 100.0}

test noise-2 {one pole: unity gain at G0 fp, the input-referred integral 1e-8 sqrt(fu)} -body {
    lassign [pole 100 1e7 0] f tot fl in
    set n [model::noise $f $tot $fl $in 1e3]
    set fu [expr {1e7 * sqrt(100.0 * 100 - 1)}]
    list [expr {abs([dict get $n fu] / $fu - 1) < 0.01}] \
        [expr {abs([dict get $n vin] / (1e-8 * sqrt($fu - 1e3)) - 1) < 0.01}]
} -result {1 1}

test noise-3 {flicker half of the total density: the thermal part is sqrt(3)/2 of it, in both bands} -body {
    lassign [pole 100 1e7 0.5] f tot fl in
    set n [model::noise $f $tot $fl $in 1e3]
    list [expr {abs([dict get $n vout] / (sqrt(0.75) * sqrt(1e-12 * 1e7 * atan(1.0))) - 1) < 0.01}] \
        [expr {abs([dict get $n vin] / (sqrt(0.75) * 1e-8 * sqrt(1e9)) - 1) < 0.01}] \
        [expr {abs([dict get $n flicker] / (0.5 * sqrt(1e-12 * 1e7 * atan(1.0))) - 1) < 0.01}]
} -result {1 1 1}

test noise-4 {twice the gain: twice the output noise, the same input noise over twice the band} -body {
    lassign [pole 200 1e7 0] f tot fl in
    set n [model::noise $f $tot $fl $in 1e3]
    list [expr {abs([dict get $n vout] / (2 * sqrt(1e-12 * 1e7 * atan(1.0))) - 1) < 0.01}] \
        [expr {abs([dict get $n vin] / (1e-8 * sqrt(2e9)) - 1) < 0.01}]
} -result {1 1}

test noise-5 {a gain that never falls is an error} -body {
    lassign [pole 100 1e15 0] f tot fl in
    model::noise $f $tot $fl $in 1e3
} -returnCodes error -match glob -result {the gain never falls 3 dB*}

test noise-6 {flicker above the total is an error} -body {
    lassign [pole 100 1e7 1.5] f tot fl in
    model::noise $f $tot $fl $in 1e3
} -returnCodes error -match glob -result {flicker density above*}

test noise-7 {a gain that never reaches 1 is an error} -body {
    lassign [pole 1e12 1e3 0] f tot fl in
    model::noise $f $tot $fl $in 1e3
} -returnCodes error -match glob -result {the gain never falls to 1}

# An ascii rawfile of a noise run with 2 points.
proc rawfile {path {values ""}} {
    set f [open $path w]
    puts $f "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 5\nNo. Points: 2\nVariables:"
    puts $f "\t0\tfrequency\tfrequency grid=3\n\t1\tinoise_spectrum\tvoltage-density\n\t2\tonoise_spectrum\tvoltage-density"
    puts $f "\t3\tonoise.m.xd.xm1.1overf\tvoltage-density\n\t4\tonoise.m.xd.xm2.1overf\tvoltage-density\nValues:"
    if {$values eq ""} { set values {0 1e3 1e-8 5e-6 3e-6 4e-6 1 1e4 1e-8 2e-6 0 0} }
    foreach {i a b c d e} $values { puts $f " $i\t$a\n\t$b\n\t$c\n\t$d\n\t$e\n" }
    close $f
}

test rawnoise-1 {flicker as the root sum of squares of the 1overf generators} -body {
    rawfile [file join $tmp n.raw]
    set r [model::rawnoise [file join $tmp n.raw]]
    list [dict get $r f] [dict get $r total] [lmap x [dict get $r flicker] { format %.3g $x }]
} -result {{1e3 1e4} {5e-6 2e-6} {5e-06 0}}

test rawnoise-2 {a missing file is an error} -body {
    model::rawnoise [file join $tmp none.raw]
} -returnCodes error -match glob -result {missing file*}

test rawnoise-3 {a garbled value is an error} -body {
    rawfile [file join $tmp g.raw] {0 1e3 1e-8 5e-6 3e-6 4e-6 1 1e4 abc 2e-6 0 0}
    model::rawnoise [file join $tmp g.raw]
} -returnCodes error -match glob -result {*non-numeric*}

test rawnoise-4 {a rawfile cut short is an error} -body {
    rawfile [file join $tmp s.raw] {0 1e3 1e-8 5e-6 3e-6 4e-6}
    model::rawnoise [file join $tmp s.raw]
} -returnCodes error -match glob -result {*numbers, expected*}

# --- netlist

proc netlist {path body} {
    set f [open $path w]
    puts $f "* cells\n.subckt other A Y\nXM1 Y Q VSS VSS sky130_fd_pr__nfet_01v8 w=1\n.ends\n$body"
    close $f
}

test keeper-1 {the keeper's gates move to KG, nothing else} -body {
    netlist [file join $tmp k.sp] ".subckt c_stage F RB SET CLR SLOW Q QB VDD VSS\nXMPK N Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.7\n+ w=0.42\nXMNK N Q VSS VSS sky130_fd_pr__nfet_01v8 l=3 w=0.42\nXMPO Q N VDD VDD sky130_fd_pr__pfet_01v8 w=1.8\n.ends c_stage"
    model::keeper_split [file join $tmp k.sp]
} -result ".subckt c_stage_nk F RB SET CLR SLOW Q QB VDD VSS KG\nXMPK N KG VDD VDD sky130_fd_pr__pfet_01v8 l=0.7 w=0.42\nXMNK N KG VSS VSS sky130_fd_pr__nfet_01v8 l=3 w=0.42\nXMPO Q N VDD VDD sky130_fd_pr__pfet_01v8 w=1.8\n.ends c_stage_nk"

test keeper-2 {no keeper pair on Q is an error} -body {
    netlist [file join $tmp k2.sp] ".subckt c_stage F RB SET CLR SLOW Q QB VDD VSS\nXMPK N Q VDD VDD sky130_fd_pr__pfet_01v8 l=0.7\n.ends"
    model::keeper_split [file join $tmp k2.sp]
} -returnCodes error -match glob -result {*no keeper pair on Q (1 pfet, 0 nfet)}

test keeper-3 {no c_stage is an error} -body {
    netlist [file join $tmp k3.sp] ""
    model::keeper_split [file join $tmp k3.sp]
} -returnCodes error -match glob -result {*no complete .subckt c_stage}

test deck-1 {a level that the netlist defines is not included again; others are} -body {
    netlist [file join $tmp d.sp] ".subckt STR_RING RST RANGE VDD VSS\n.ends"
    set f [open [file join $tmp d_src.sp] w]
    puts $f "* title\n.include \$ROOT/spice/str_ring.sp\n.include \$ROOT/spice/sampler.sp\nvdd vdd 0 1.8"
    close $f
    set env(SIGNOFF_HEADER) [file join $tmp h.sp]
    set env(SIGNOFF_NETLIST) [file join $tmp d.sp]
    model::deck [file join $tmp d_src.sp] [file join $tmp d_out.sp]
    set f [open [file join $tmp d_out.sp] r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    list [lindex $lines 0] [lindex $lines 3] [string match "*/spice/sampler.sp" [lindex $lines 4]]
} -result {{* title} {* str_ring: the netlist's own (listed cell)} 1}

# --- tables, sweep, the command itself

test table-1 {columns by name} -body {
    set f [open [file join $tmp t.txt] w]
    puts $f "t_ps level\n1.5 1\n2.5 0"
    close $f
    model::table [file join $tmp t.txt] {level t_ps}
} -result {level {1 0} t_ps {1.5 2.5}}

test table-2 {a missing column is an error} -body {
    model::table [file join $tmp t.txt] {raw}
} -returnCodes error -match glob -result {*no column 'raw'}

test table-3 {a garbled row is an error} -body {
    set f [open [file join $tmp t3.txt] w]
    puts $f "t_ps level\n1.5 1\nnan 0"
    close $f
    model::table [file join $tmp t3.txt] {t_ps level}
} -returnCodes error -match glob -result {*line 3: non-numeric field 'nan'}

test table-4 {too few rows is an error} -body {
    model::table [file join $tmp t.txt] {t_ps} 5
} -returnCodes error -match glob -result {*2 rows, need at least 5}

test sweep-1 {the cadence sweep: both ends cut 60 ps inside the half-period, walking up} -body {
    # h 500, Dmean 250, smean 50, Dch 20: the top solves u + 250 + sqrt(400 + (u - 50)^2) = 440,
    # the bottom u - 250 - sqrt(400 + (u - 50)^2) = -440; the sweep starts at the bottom
    set s [model::sweep {dff 200 drr 300 dch 20} 1000 60000]
    set u0 [dict get $s u0]
    set ut [expr {$u0 - [dict get $s dv] * 60}]
    list [dict get $s h] [format %.2f $ut] [format %.4f [expr {$ut + 250 + sqrt(400 + ($ut - 50) ** 2)}]] \
        [format %.4f [expr {250 + sqrt(400 + ($u0 - 50) ** 2) - $u0}]] [expr {[dict get $s dv] < 0}]
} -result {500.0 118.57 440.0000 440.0000 1}

test sweep-2 {a half-period with room: smean -/+ (max(5 Dch, 60) + 80) ps, from the bottom up} -body {
    set s [model::sweep {dff 200 drr 300 dch 5} 3000 60000]
    list [format %.3f [dict get $s u0]] [format %.3f [dict get $s dv]]
} -result {-90.000 -14.000}

test sweep-3 {5 Dch above 60 ps sets the width} -body {
    set s [model::sweep {dff 200 drr 300 dch 30} 3000 60000]
    list [format %.3f [dict get $s u0]] [format %.3f [dict get $s dv]]
} -result {-180.000 -23.000}

test sweep-4 {a half-period too short for any sweep is an error} -body {
    model::sweep {dff 200 drr 300 dch 5} 300 60000
} -returnCodes error -match glob -result {no sweep fits*}

# --- the event form in Icarus (model/str_model.sv through model::event_run), against the period
# equation of measure/stage.tcl and the symmetry between the two polarities
model::load [file join $here .. stage.tcl]
proc event_period {sub par range} {
    set ev [model::event_run $::tmp $sub [dict merge {rf 0 rfrev 0 delta 0} $par] $range 0 60]
    set m [model::period [dict get $ev times] [dict get $ev levels] 35000.0]
    list [dict get $m period] [expr {[dict get $m high] - [dict get $m low]}]
}

test event-1 {no rise/fall offsets: the fast range runs at the period equation's T, evenly} -body {
    lassign [event_period ev1 {dff 300 drr 400 dch 20} 1] t hilo
    lassign [stage::slope 300 400 20 6] - teq
    list [near $t $teq 0.05] [near $hilo 0 0.01]
} -result {1 1}

test event-2 {no rise/fall offsets: the slow range (4 tokens) at its period equation's T} -body {
    lassign [event_period ev2 {dff 300 drr 800 dch 50} 0] t hilo
    lassign [stage::slope 300 800 50 4] - teq
    list [near $t $teq 0.05] [near $hilo 0 0.01]
} -result {1 1}

test event-3 {a reverse rise/fall of either sign: the same period, opposite high - low, slower than even} -body {
    lassign [event_period ev3a {dff 300 drr 800 dch 50 rfrev 40} 0] t1 h1
    lassign [event_period ev3b {dff 300 drr 800 dch 50 rfrev -40} 0] t2 h2
    lassign [stage::slope 300 800 50 4] - teq
    list [near $t1 $t2 0.1] [near $h1 [expr {-$h2}] 0.01] [expr {abs($h1) > 10.0}] [expr {$t1 > $teq}]
} -result {1 1 1 1}

test command-1 {the command outside a signoff run exits non-zero} -body {
    catch {exec env -u SIGNOFF_DIR [info nameofexecutable] $script 2>@1} msg opts
    list [dict get $opts -code] [string match {*SIGNOFF_DIR is not set*} $msg]
} -result {1 1}

# A stand-in ngspice on PATH for the background runs: it prints its deck's name, or an error
# line when the deck is named bad.sp, or sleeps when it is named slow.sp.
set fakebin [file join $tmp fakebin]
file mkdir $fakebin
set f [open [file join $fakebin ngspice] w]
puts $f {#!/bin/sh
case "$2" in
  bad.sp) echo "Error: no such device" ;;
  slow.sp) exec sleep 60 ;;
  *) echo "deck $2" ;;
esac}
close $f
file attributes [file join $fakebin ngspice] -permissions 0755
proc with_fake_ngspice {body} {
    set old $::env(PATH)
    set ::env(PATH) "$::fakebin:$old"
    try { uplevel 1 $body } finally { set ::env(PATH) $old }
}

test spice-1 {a run started in the background is waited for and its log read} -body {
    with_fake_ngspice {
        set r [model::spice_start $tmp ok]
        set log [model::spice_wait $r]
    }
    list [string trim $log] [dict size $model::running]
} -result {{deck ok.sp} 0}

test spice-2 {an error line in the log of a background run is an error} -body {
    with_fake_ngspice {
        set r [model::spice_start $tmp bad]
        list [catch {model::spice_wait $r} msg] [string match {*no such device*} $msg]
    }
} -result {1 1}

test spice-3 {a run still going when the bench stops in an error is ended} -body {
    with_fake_ngspice {
        set r [model::spice_start $tmp slow]
        set pids [dict get $model::running [lindex $r 0]]
        model::stop_runs
    }
    after 200
    list [dict size $model::running] [catch {exec kill -0 {*}$pids}]
} -result {0 1}

file delete -force $tmp
cleanupTests
