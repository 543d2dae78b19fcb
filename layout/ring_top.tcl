# ring_top.tcl: places the 13 c_stage and the decode cell of str_ring and draws their wires.
# Sourced by layout/str_ring.tcl, which sets p, Hc, stage, ctrl, ring and the choices below.

set T $TRACK
set G0 1.10                                  ;# first global track, from a row's outer rail
set L0 [expr {$Hc + $CHAN_GAP}]              ;# channel levels L0 (bottom row's wires), L1, L2
set Y0 [rc::g [expr {$Hc + 2 * $CHAN_GAP + 2 * $T}]]   ;# the top row's origin
set lev [list $L0 [expr {$L0 + $T}] [expr {$L0 + 2 * $T}]]

proc pin {cellpins name ox oy} {
    lassign [dict get $cellpins $name] x y
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}
set spins [dict get $stage pins]
set cpins [dict get $ctrl pins]

# stage origins: bottom row 0..6 left to right, top row 7..12 right to left, shifted by s
proc origin {i s} {
    global p Y0
    if {$i <= 6} {return [list [expr {$i * $p}] 0.0]}
    return [list [expr {(13 - $i) * $p + $s}] $Y0]
}

# A wire: pin A, channel track (layer, y), optional jog to xJ and a second track, pin B.
# Returns its length (um) and draws it when draw is 1.
proc wire {a b tA {tB ""} {xJ ""} {draw 0}} {
    lassign $a xa ya
    lassign $b xb yb
    lassign $tA layA yA
    if {$tB eq ""} {
        set len [expr {abs($yA - $ya) + abs($xb - $xa) + abs($yb - $yA)}]
        if {$draw} {
            stub $xa $ya $yA; stub $xb $yb $yA
            hseg $layA $yA $xa $xb
            tvia $layA $xa $yA; tvia $layA $xb $yA
        }
        return $len
    }
    lassign $tB layB yB
    set len [expr {abs($yA - $ya) + abs($xJ - $xa) + abs($yB - $yA) + abs($xb - $xJ) + abs($yb - $yB)}]
    if {$draw} {
        stub $xa $ya $yA; stub $xJ $yA $yB; stub $xb $yb $yB
        hseg $layA $yA $xa $xJ; hseg $layB $yB $xJ $xb
        tvia $layA $xa $yA; tvia $layA $xJ $yA; tvia $layB $xJ $yB; tvia $layB $xb $yB
    }
    return $len
}
proc stub {x y1 y2} {rc::rect m3 [expr {$x - 0.21}] [expr {min($y1, $y2) - 0.21}] [expr {$x + 0.21}] [expr {max($y1, $y2) + 0.21}]}
proc hseg {lay y x1 x2} {
    set h [expr {$lay eq "m2" ? 0.14 : 0.17}]
    rc::rect $lay [expr {min($x1, $x2) - 0.21}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.21}] [expr {$y + $h}]
}
proc tvia {lay x y} {if {$lay eq "m2"} {rc::via2 $x $y} else {rc::via3 $x $y}}

# All 26 stage-to-stage wires for a choice of tracks, shift s and jogs; returns name -> length.
# tr: dict group -> {layer y}; groups bF bR (bottom row), tFa tFb tRa tRb (top row).
proc ring_wires {tr s xJF xJR {draw 0}} {
    global spins
    set out [dict create]
    for {set i 0} {$i < 13} {incr i} {
        set im [expr {($i + 12) % 13}]
        set a [pin $spins Q {*}[origin $im $s]]
        set b [pin $spins F {*}[origin $i $s]]
        if {$i >= 1 && $i <= 6} {
            set len [wire $a $b [dict get $tr bF] "" "" $draw]
        } elseif {$i >= 8} {
            set g [expr {$i % 2 == 0 ? "tFa" : "tFb"}]
            set len [wire $a $b [dict get $tr $g] "" "" $draw]
        } elseif {$i == 7} {
            set len [wire $a $b [dict get $tr bF] [dict get $tr tFb] $xJF $draw]
        } else {
            set len [wire $a $b [dict get $tr tFb] "" "" $draw]
        }
        dict set out F$i $len
        set ip [expr {($i + 1) % 13}]
        set a [pin $spins QB {*}[origin $ip $s]]
        set b [pin $spins RB {*}[origin $i $s]]
        if {$i <= 5} {
            set len [wire $a $b [dict get $tr bR] "" "" $draw]
        } elseif {$i >= 7 && $i <= 11} {
            set g [expr {$i % 2 == 1 ? "tRa" : "tRb"}]
            set len [wire $a $b [dict get $tr $g] "" "" $draw]
        } elseif {$i == 6} {
            set len [wire $a $b [dict get $tr tRb] [dict get $tr bR] $xJR $draw]
        } else {
            set len [wire $a $b [dict get $tr tRb] "" "" $draw]
        }
        dict set out RB$i $len
    }
    return $out
}
proc spread {lens} {
    set v [dict values $lens]
    set mn [tcl::mathfunc::min {*}$v]
    set mx [tcl::mathfunc::max {*}$v]
    return [expr {$mx / $mn - 1}]
}

# --- choose tracks: the bottom row's two groups on L0, the top row's four on L1 and L2 ---
# Every order is tried; the shift s makes the wrap-around as long as the mean in-row wire,
# and each jog makes the wire at the far end as long as that mean too.
set slots {}
foreach l {1 2} {foreach m {m2 m4} {lappend slots [list $m [lindex $lev $l]]}}
proc perms {l} {
    if {[llength $l] <= 1} {return [list $l]}
    set out {}
    foreach e $l {
        set rest [lsearch -all -inline -not -exact $l $e]
        foreach r [perms $rest] {lappend out [concat [list $e] $r]}
    }
    return $out
}
set xend [expr {7 * $p}]
set best ""
foreach bo {{m2 m4} {m4 m2}} {
    foreach perm [perms {0 1 2 3}] {
        set tr [dict create bF [list [lindex $bo 0] $L0] bR [list [lindex $bo 1] $L0]]
        foreach g {tFa tFb tRa tRb} k $perm {dict set tr $g [lindex $slots $k]}
        # in-row mean with no shift and no jog (those wires do not depend on s or jogs)
        set lens [ring_wires $tr 0.0 $xend [expr {$xend + $T}]]
        set inrow {}
        dict for {n v} $lens {if {$n ni {F0 F7 RB6 RB12}} {lappend inrow $v}}
        set mean [expr {[tcl::mathop::+ {*}$inrow] / [llength $inrow]}]
        # shift: wraps F0 and RB12 to the mean (their length falls by 1 um for each um of -s)
        set w0 [expr {([dict get $lens F0] + [dict get $lens RB12]) / 2.0}]
        set s [rc::g [expr {-($w0 - $mean)}]]
        if {$s > 0} {set s 0.0}
        # jogs: F7 and RB6 to the mean (2 um of length for each um of xJ)
        set l0 [ring_wires $tr $s $xend [expr {$xend + $T}]]
        set xJF [rc::g [expr {$xend + ($mean - [dict get $l0 F7]) / 2.0}]]
        set xJR [rc::g [expr {$xend + $T + ($mean - [dict get $l0 RB6]) / 2.0}]]
        set xmin [expr {7 * $p - $p + [tcl::mathfunc::max {*}[lmap n {F Q RB QB} {lindex [dict get $spins $n] 0}]] + 0.8}]
        if {$xJF < $xmin} {set xJF [rc::g $xmin]}
        if {$xJR < $xmin} {set xJR [rc::g $xmin]}
        # the two jog verticals one track apart at least
        if {abs($xJR - $xJF) < $T} {
            if {$xJR >= $xJF} {set xJR [rc::g [expr {$xJF + $T}]]} else {set xJF [rc::g [expr {$xJR + $T}]]}
        }
        set lens [ring_wires $tr $s $xJF $xJR]
        set sp [spread $lens]
        if {$best eq "" || $sp < [lindex $best 0]} {set best [list $sp $tr $s $xJF $xJR]}
    }
}
lassign $best sp tr s xJF xJR
puts [format "ring wires: spread %.1f%%, shift %.3f, jogs at %.3f and %.3f" [expr {100 * $sp}] $s $xJF $xJR]

# ---------------------------------------------------------------------------------------------
load str_ring -silent
box values 0 0 0 0
for {set i 0} {$i < 13} {incr i} {
    lassign [origin $i $s] ox oy
    box values 0 0 0 0
    getcell c_stage child 0 0 parent [rc::g $ox]um [rc::g $oy]um
}
getcell str_ctrl child 0 0 parent [rc::g $s]um [rc::g $Y0]um

set lens [ring_wires $tr $s $xJF $xJR 1]

# --- phases: each Q leaves on m3 across the row's outer rail, labelled P(i) at the edge ---
set ytop [expr {$Y0 + $Hc}]
set plabels {}
for {set i 0} {$i < 13} {incr i} {
    lassign [pin $spins Q {*}[origin $i $s]] x y
    if {$i <= 6} {set ye 0.0} else {set ye $ytop}
    stub $x $y $ye
    set yl [expr {$i <= 6 ? 0.0 : $ytop - 0.42}]
    lappend plabels P$i [list [expr {$x - 0.21}] $yl [expr {$x + 0.21}] [expr {$yl + 0.42}]]
}

# --- SET, CLR, SLOW of each stage: to VSS at the stage's own rail, or to a global line ---
set globals {}
foreach i [lsort -integer [dict keys $ring]] {
    lassign [dict get $ring $i] f rb set clr slow
    foreach n [list $set $clr $slow] {
        if {$n ne "VSS" && $n ne "VDD" && $n ni $globals} {lappend globals $n}
    }
}
foreach g $globals {
    if {![dict exists $cpins $g]} {error "global line $g is not a pin of str_ctrl"}
}
set xleft [expr {min(0.0, $s) - 0.6}]
proc gy {k row} {
    global G0 T Y0 Hc
    if {$row eq "bot"} {return [expr {$G0 + $k * $T}]}
    return [expr {$Y0 + $Hc - $G0 - $k * $T}]
}
set gx [dict create]
foreach i [lsort -integer [dict keys $ring]] {
    lassign [dict get $ring $i] f rb set clr slow
    set row [expr {$i <= 6 ? "bot" : "top"}]
    lassign [origin $i $s] ox oy
    foreach pn {SET CLR SLOW} n [list $set $clr $slow] {
        lassign [pin $spins $pn $ox $oy] x y
        if {$n eq "VSS"} {
            # down to the stage's VSS rail: m3 - via2 - m2 - via1 - m1
            set yr [expr {$oy + 0.24}]
            stub $x $y $yr
            rc::via2 $x $yr
            rc::via1 $x $yr h
        } elseif {$n eq "VDD"} {
            error "stage $i ties $pn to VDD: not drawn"
        } else {
            set k [lsearch $globals $n]
            set yg [gy $k $row]
            stub $x $y $yg
            rc::via3 $x $yg
            dict lappend gx $row,$n $x
        }
    }
}
# decode outputs up to the top row's global lines; the lines of both rows meet at the left end
foreach n $globals {
    set k [lsearch $globals $n]
    lassign [pin $cpins $n $s $Y0] x y
    set yg [gy $k top]
    stub $x $y $yg
    rc::via3 $x $yg
    dict lappend gx top,$n $x
    set xl [expr {$xleft - $k * $T}]
    foreach row {top bot} {
        set xs [concat [list $xl] [dict get $gx $row,$n]]
        hseg m4 [gy $k $row] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        rc::via3 $xl [gy $k $row]
    }
    stub $xl [gy $k bot] [gy $k top]
}
# RST and RANGE: from the decode cell up across the top row's outer rail
set ilabels {}
foreach n {RST RANGE} {
    lassign [pin $cpins $n $s $Y0] x y
    stub $x $y $ytop
    lappend ilabels $n [list [expr {$x - 0.21}] [expr {$ytop - 0.42}] [expr {$x + 0.21}] $ytop]
}

# --- rails: VSS of both rows joined at the left end, VDD at the right end (m1) ---
set R 0.48
set xv [expr {min(0.0, $s) - 0.9}]
rc::rect m1 $xv 0 0 $R
rc::rect m1 $xv $Y0 $s [expr {$Y0 + $R}]
rc::rect m1 $xv 0 [expr {$xv + 0.6}] [expr {$Y0 + $R}]
set xr [expr {max(7 * $p, 7 * $p + $s) + 0.3}]
rc::rect m1 [expr {7 * $p}] [expr {$Hc - $R}] [expr {$xr + 0.6}] $Hc
rc::rect m1 [expr {7 * $p + $s}] [expr {$ytop - $R}] [expr {$xr + 0.6}] $ytop
rc::rect m1 $xr [expr {$Hc - $R}] [expr {$xr + 0.6}] $ytop

# --- ports, in the order of spice/str_ring.sp ---
set idx 1
foreach n {RST RANGE} {
    box values {*}[lmap v [dict get $ilabels $n] {format %sum [rc::g $v]}]
    label $n c m3
    port make $idx
    incr idx
}
for {set i 0} {$i < 13} {incr i} {
    box values {*}[lmap v [dict get $plabels P$i] {format %sum [rc::g $v]}]
    label P$i c m3
    port make $idx
    incr idx
}
box values [rc::g [expr {7 * $p - 2}]]um [rc::g [expr {$ytop - $R}]]um [rc::g [expr {7 * $p - 1}]]um [rc::g $ytop]um
label VDD c m1
port make $idx
incr idx
box values 1um 0um 2um [rc::g $R]um
label VSS c m1
port make $idx

select top cell
save str_ring
set bb [box values]
set area [expr {([lindex $bb 2] - [lindex $bb 0]) * ([lindex $bb 3] - [lindex $bb 1]) * 0.005 * 0.005}]
puts [format "str_ring: %.2f x %.2f um, %.0f um2" [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] \
    [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}] $area]
set fd [open wires.txt w]
dict for {n v} $lens {puts $fd [format "%-5s %7.2f" $n $v]}
puts $fd [format "spread %.2f%%" [expr {100 * [spread $lens]}]]
close $fd
puts [format "ring wires: %.2f to %.2f um (spread %.1f%%)" [tcl::mathfunc::min {*}[dict values $lens]] \
    [tcl::mathfunc::max {*}[dict values $lens]] [expr {100 * [spread $lens]}]]

foreach c {c_stage str_ring} {
    load $c
    select top cell
    drc check
    drc catchup
    puts "$c magic drc: [drc list count total]"
    gds write $c.gds
}
quit -noprompt
