# ring_top.tcl: places the 13 c_stage and the decode cell of str_ring and draws their wires.
# Sourced by layout/str_ring.tcl, which sets p, Hc, stage, ctrl, ring and the choices below.

set T $TRACK
set YC [rc::g [expr {$Hc + $CHAN_GAP}]]      ;# the channel's track (m2 and m4), set below
set Y0 [rc::g [expr {$Hc + 2 * $CHAN_GAP}]]  ;# the top row's origin, set below

set spins [dict get $stage pins]
set cpins [dict get $ctrl pins]
# Q and QB run the whole height of the stage on m3: their wires leave them at the height of
# the input they drive (F, RB), so that a wire's two ends are level
foreach {o i} {Q F QB RB} {
    lassign [dict get $spins $o] x y ya yb
    set yi [lindex [dict get $spins $i] 1]
    if {$yi >= $ya + 0.21 && $yi <= $yb - 0.21} {dict set spins $o [list $x $yi $ya $yb]}
}

# the top row's wires of a kind share one track: a stage's Q (QB) pin must stand far enough from
# its F (RB) pin that two wires' ends on one m4 track keep their spacing
foreach {o i} {Q F QB RB} {
    if {abs([lindex [dict get $spins $o] 0] - [lindex [dict get $spins $i] 0]) < 0.72} {
        error "c_stage: pins $o and $i closer than 0.72 um"
    }
}

# global lines (str_ring.tcl): one m4 line each over each row's VDD rail (the top row's outer
# side, the bottom row's channel side), joined at the left end
foreach g $globals {
    if {![dict exists $cpins $g]} {error "global line $g is not a pin of str_ctrl"}
}
proc gy {k row} {
    global G0 T Y0 Hc
    if {$row eq "bot"} {return [expr {$Hc - $G0 - $k * $T}]}
    return [expr {$Y0 + $Hc - $G0 - $k * $T}]
}

proc pin {cellpins name ox oy} {
    lassign [dict get $cellpins $name] x y
    return [list [expr {$ox + $x}] [expr {$oy + $y}]]
}

# stage origins: bottom row 0..6 left to right, top row 7..12 right to left, shifted by s
proc origin {i s} {
    global p Y0
    if {$i <= 6} {return [list [expr {$i * $p}] 0.0]}
    return [list [expr {(13 - $i) * $p + $s}] $Y0]
}

# A wire: from pin A on m3 to a track (layer, y), along it, and on m3 to pin B. Returns its
# length (um) and draws it when draw is 1.
proc wire {a b tA {draw 0}} {
    lassign $a xa ya
    lassign $b xb yb
    lassign $tA layA yA
    if {$draw} {
        stub $xa $ya $yA; stub $xb $yb $yA
        hseg $layA $yA $xa $xb
        tvia $layA $xa $yA; tvia $layA $xb $yA
    }
    return [expr {abs($yA - $ya) + abs($xb - $xa) + abs($yb - $yA)}]
}
proc stub {x y1 y2} {rc::rect m3 [expr {$x - 0.21}] [expr {min($y1, $y2) - 0.21}] [expr {$x + 0.21}] [expr {max($y1, $y2) + 0.21}]}
proc hseg {lay y x1 x2} {
    set h [expr {$lay eq "m2" ? 0.14 : 0.17}]
    rc::rect $lay [expr {min($x1, $x2) - 0.21}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.21}] [expr {$y + $h}]
}
proc tvia {lay x y} {if {$lay eq "m2"} {rc::via2 $x $y} else {rc::via3 $x $y}}

# All 26 stage-to-stage wires; returns name -> length. tr: dict group -> {layer y}: bFa bFb bRa
# bRb over the bottom row, tF tR over the top row (m4), cF cR in the channel (the two wires that
# cross between the rows at each end). In the bottom row consecutive wires overlap (a stage's Q
# and QB pins lie beyond its neighbours' F and RB), so each kind alternates between two tracks;
# in the top row, which runs the other way, they do not, and each kind keeps to one track.
proc ring_wires {tr s {draw 0}} {
    global spins
    set out [dict create]
    for {set i 0} {$i < 13} {incr i} {
        set im [expr {($i + 12) % 13}]
        set a [pin $spins Q {*}[origin $im $s]]
        set b [pin $spins F {*}[origin $i $s]]
        if {$i >= 1 && $i <= 6} {
            set g [expr {$i % 2 == 0 ? "bFa" : "bFb"}]
        } elseif {$i >= 8} {
            set g tF
        } else {
            set g cF
        }
        dict set out F$i [wire $a $b [dict get $tr $g] $draw]
        set ip [expr {($i + 1) % 13}]
        set a [pin $spins QB {*}[origin $ip $s]]
        set b [pin $spins RB {*}[origin $i $s]]
        if {$i <= 5} {
            set g [expr {$i % 2 == 0 ? "bRa" : "bRb"}]
        } elseif {$i >= 7 && $i <= 11} {
            set g tR
        } else {
            set g cR
        }
        dict set out RB$i [wire $a $b [dict get $tr $g] $draw]
    }
    return $out
}
proc spread {lens} {
    set v [dict values $lens]
    set mn [tcl::mathfunc::min {*}$v]
    set mx [tcl::mathfunc::max {*}$v]
    return [expr {$mx / $mn - 1}]
}

# Tracks over the rows for a shift s. Each in-row group's wires are as long as the mean of the
# four that cross the channel when its track sits at one of two heights, below or above its
# pins; every choice is tried, and a track that meets another m4 line moves to the nearest
# free height.
proc place_tracks {s} {
    global spins p Hc Y0 YC T globals
    set tr [dict create cF [list m2 $YC] cR [list m4 $YC]]
    foreach g {bFa bFb bRa bRb tF tR} {dict set tr $g [list m4 0.0]}
    set lens [ring_wires $tr $s]
    set target [expr {([dict get $lens F0] + [dict get $lens F7] + [dict get $lens RB6] + [dict get $lens RB12]) / 4.0}]
    set yq [lindex [dict get $spins Q] 1];  set yf [lindex [dict get $spins F] 1]
    set yqb [lindex [dict get $spins QB] 1]; set yr [lindex [dict get $spins RB] 1]
    # per group: the two heights (relative to the row) that give the target length
    set cand [dict create]
    foreach {g wname ya yb row} [list bFa F2 $yq $yf bot bFb F3 $yq $yf bot \
            bRa RB2 $yqb $yr bot bRb RB3 $yqb $yr bot \
            tF F9 $yq $yf top tR RB8 $yqb $yr top] {
        set oy [expr {$row eq "bot" ? 0.0 : $Y0}]
        set h [expr {[dict get $lens $wname] - 2 * $oy - $ya - $yb}]
        set v [expr {max($target - $h, abs($ya - $yb))}]
        dict set cand $g [list [expr {($ya + $yb - $v) / 2.0}] [expr {($ya + $yb + $v) / 2.0}]]
    }
    set fixed {}
    for {set k 0} {$k < [llength $globals]} {incr k} {lappend fixed [expr {$::G0 + $k * $T}]}
    set best ""
    foreach row {bot top} groups {{bFa bFb bRa bRb} {tF tR}} {
        set n [llength $groups]
        set rbest ""
        for {set c 0} {$c < (1 << $n)} {incr c} {
            # globals sit over each row's VDD rail (near Hc; the bottom row's channel side), which
            # leaves the bottom row's forward and reverse tracks free to sit far apart
            set occ {}
            foreach f $fixed {lappend occ [expr {$Hc - $f}]}
            set pl [dict create]
            set err 0.0
            set order {}
            for {set k 0} {$k < $n} {incr k} {
                set g [lindex $groups $k]
                lappend order [list $g [lindex [dict get $cand $g] [expr {($c >> $k) & 1}]]]
            }
            # relax: tracks closer than a pitch push each other apart (a global line does not move)
            set ys [lmap e $order {lindex $e 1}]
            set y0s $ys
            for {set it 0} {$it < 300} {incr it} {
                set moved 0
                for {set a 0} {$a < $n} {incr a} {
                    set ya [lindex $ys $a]
                    foreach o $occ {
                        set dd [expr {$ya - $o}]
                        if {abs($dd) < $T} {
                            set ya [expr {$o + ($dd >= 0 ? $T : -$T)}]
                            set moved 1
                        }
                    }
                    for {set b 0} {$b < $n} {incr b} {
                        if {$b == $a} continue
                        set dd [expr {$ya - [lindex $ys $b]}]
                        if {abs($dd) < $T - 1e-9} {
                            set push [expr {($T - abs($dd)) / 2.0 + 1e-4}]
                            set ya [expr {$ya + ($dd >= 0 ? $push : -$push)}]
                            lset ys $b [expr {[lindex $ys $b] + ($dd >= 0 ? -$push : $push)}]
                            set moved 1
                        }
                    }
                    set ya [expr {min(max($ya, 0.7), $Hc - 0.7)}]
                    lset ys $a $ya
                }
                if {!$moved} break
            }
            # legal only if every pair is a pitch apart
            set all [concat $occ $ys]
            set ok 1
            for {set a 0} {$a < [llength $all]} {incr a} {
                for {set b [expr {$a + 1}]} {$b < [llength $all]} {incr b} {
                    if {abs([lindex $all $a] - [lindex $all $b]) < $T - 1e-3} {set ok 0}
                }
            }
            set err 0.0
            if {!$ok} {set err 1e9}
            foreach e $order y $ys y0 $y0s {
                dict set pl [lindex $e 0] $y
                set err [expr {max($err, abs($y - $y0))}]
            }
            if {$rbest eq "" || $err < [lindex $rbest 0]} {set rbest [list $err $pl]}
        }
        if {[lindex $rbest 0] >= 1e9} {error "ring wires: no room over the $row row"}
        dict for {g y} [lindex $rbest 1] {
            set oy [expr {$row eq "bot" ? 0.0 : $Y0}]
            dict set tr $g [list m4 [rc::g [expr {$oy + $y}]]]
        }
    }
    return $tr
}

# --- choose the shift of the top row: every wire about as long as those that cross ---
# A wider channel lengthens the four crossing wires: it widens only until every wire is within
# SPREAD_AIM of the others (a wide stage's in-row wires can be longer than the crossing ones).
# (a channel 0.1 um wider that has not bettered the best spread by 0.2 points five times running
# ends the search: a small stage's in-row wires may stay a little apart whatever the channel)
set gap $CHAN_GAP
set stall 0
for {set tries 0} {$tries < 40 && $stall < 5} {incr tries} {
    set YC [rc::g [expr {$Hc + $gap}]]
    set Y0 [rc::g [expr {$Hc + 2 * $gap}]]
    set best ""
    for {set k 0} {$k <= 200} {incr k} {
        set s [rc::g [expr {-$p * $k / 200.0}]]
        if {[catch {place_tracks $s} tr]} continue
        set lens [ring_wires $tr $s]
        set sp [spread $lens]
        if {$best eq "" || $sp < [lindex $best 0] - 1e-9} {set best [list $sp $tr $s]}
    }
    if {$best eq ""} {
        if {[info exists overall]} break
        error "ring wires: no shift of the top row leaves room for the tracks"
    }
    if {[info exists overall] && [lindex $best 0] > [lindex $overall 0] - 0.002} {incr stall} else {set stall 0}
    if {![info exists overall] || [lindex $best 0] < [lindex $overall 0] - 1e-4} {
        set overall [concat $best [list $gap]]
    }
    if {[lindex $best 0] <= $SPREAD_AIM} break
    set gap [expr {$gap + 0.1}]
}
# no gap met the aim: the best one found
if {$best eq "" || [lindex $best 0] > $SPREAD_AIM} {
    set best [lrange $overall 0 2]
    set gap [lindex $overall 3]
    set YC [rc::g [expr {$Hc + $gap}]]
    set Y0 [rc::g [expr {$Hc + 2 * $gap}]]
}
lassign $best sp tr s
if {$sp > 0.10} {error [format "ring wires: spread %.1f%%, over the 10%% that the ring allows" [expr {100 * $sp}]]}
# the four channel stubs at each end must not meet
set cx {}
foreach {n i} {Q 6 RB 6 F 7 QB 7 F 0 QB 0 Q 12 RB 12} {lappend cx [lindex [pin $spins $n {*}[origin $i $s]] 0]}
foreach {a b} [list 0 2 0 3 1 2 1 3 4 6 4 7 5 6 5 7] {
    if {abs([lindex $cx $a] - [lindex $cx $b]) < $T} {error "ring wires: channel stubs meet at shift $s"}
}
puts [format "ring wires: spread %.1f%%, top row shifted by %.3f um, channel %.2f um (rows %.3f um apart)" [expr {100 * $sp}] $s [expr {2 * $gap}] [expr {$Y0 - $Hc}]]

# ---------------------------------------------------------------------------------------------
load str_ring -silent
box values 0 0 0 0
for {set i 0} {$i < 13} {incr i} {
    lassign [origin $i $s] ox oy
    box values 0 0 0 0
    getcell c_stage child 0 0 parent [rc::g $ox]um [rc::g $oy]um
}
# the decode cell ends where stage 12 begins (it may be wider than a stage); a taller one stands
# 1.3 um apart (n-well spacing), its VDD rail joined to the row's on m1 in the gap
set xg [expr {$Hx > $Hc + 0.003 ? 1.30 : 0.0}]
set xc [rc::g [expr {$s + $p - $xg - [dict get $ctrl width]}]]
getcell str_ctrl child 0 0 parent ${xc}um [rc::g $Y0]um

set lens [ring_wires $tr $s 1]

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

# --- SET, CLR, SLOW of each stage: to VSS or VDD at the stage's own rail, or to a global line ---
set xleft [expr {min(0.0, $xc) - 0.6}]
set gx [dict create]
foreach i [lsort -integer [dict keys $ring]] {
    lassign [dict get $ring $i] f rb set clr slow
    set row [expr {$i <= 6 ? "bot" : "top"}]
    lassign [origin $i $s] ox oy
    foreach pn {SET CLR SLOW} n [list $set $clr $slow] {
        lassign [pin $spins $pn $ox $oy] x y
        if {$n eq "VSS" || $n eq "VDD"} {
            # to the stage's own rail (VSS at its foot, VDD at its head): m3 - via2 - m2 - via1 - m1
            set yr [expr {$n eq "VSS" ? $oy + 0.24 : $oy + $Hc - 0.24}]
            stub $x $y $yr
            rc::via2 $x $yr
            rc::via1 $x $yr h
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
    lassign [pin $cpins $n $xc $Y0] x y
    set yg [gy $k top]
    stub $x $y $yg
    rc::via3 $x $yg
    dict lappend gx top,$n $x
    set xl [expr {$xleft - $k * 0.76}]   ;# m3 verticals: 0.42 wide, 0.3 apart at least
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
    lassign [pin $cpins $n $xc $Y0] x y
    set yx [expr {$Y0 + $Hx}]
    stub $x $y $yx
    lappend ilabels $n [list [expr {$x - 0.21}] [expr {$yx - 0.42}] [expr {$x + 0.21}] $yx]
}

# --- rails: VSS of both rows joined at the left end, VDD at the right end (m1) ---
set R 0.48
set xv [expr {min(0.0, $xc) - 0.9}]
rc::rect m1 $xv 0 0 $R
rc::rect m1 $xv $Y0 $xc [expr {$Y0 + $R}]
rc::rect m1 $xv 0 [expr {$xv + 0.6}] [expr {$Y0 + $R}]
if {$xg > 0} {
    set xa [expr {$xc + [dict get $ctrl width]}]
    rc::rect m1 $xa $Y0 [expr {$s + $p}] [expr {$Y0 + $R}]
    rc::rect m1 $xa [expr {$Y0 + $Hx - $R}] [expr {$xa + 0.9}] [expr {$Y0 + $Hx}]
    rc::rect m1 [expr {$xa + 0.3}] [expr {$Y0 + $Hc - $R}] [expr {$xa + 0.9}] [expr {$Y0 + $Hx}]
    rc::rect m1 [expr {$xa + 0.3}] [expr {$Y0 + $Hc - $R}] [expr {$s + $p}] [expr {$Y0 + $Hc}]
}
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
