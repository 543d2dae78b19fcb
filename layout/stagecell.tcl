# stagecell.tcl: Magic Tcl procedures that draw c_stage as two diffusion strings (p over n).
# Sourced by layout/str_ring.tcl after rowcell.tcl; the style is described in doc/layout.md.

namespace eval sc {
    variable P      ;# geometry of the cell being drawn: gates, nodes, levels
    array set P {}
}

# --- small drawing helpers (um) ---------------------------------------------------------------
# A wire of width w along a polyline of points {x y x y ...}, square ends.
proc sc::path {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {x1 y1} [lrange $pts 0 end-2] {x2 y2} [lrange $pts 2 end] {
        if {$x2 eq ""} break
        rc::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}
proc sc::li {pts} {path li 0.17 $pts}
proc sc::m1 {pts} {path m1 0.23 $pts}
proc sc::m2 {pts} {path m2 0.28 $pts}
# li to m1: one mcon with its m1 cover
proc sc::mcon {x y} {
    rc::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rc::rect li   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rc::rect m1   [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
# li up to m2 (mcon, via1), and on to m3 (via2) with a pad of the least m3 area
proc sc::up2 {x y} {mcon $x $y; rc::via1 $x $y v}
proc sc::up3 {x y} {
    up2 $x $y
    rc::via2 $x $y
    rc::rect m3 [expr {$x - 0.21}] [expr {$y - 0.30}] [expr {$x + 0.21}] [expr {$y + 0.30}]
}
# poly contact centred at (x, y): poly 0.33 x 0.33, li 0.17 x 0.33
proc sc::pc {x y} {
    rc::rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rc::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rc::rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# --- placement of the two strings ----------------------------------------------------------------
# rows: dict p|n -> list of items: {g DEV COL} a gate, {n NET ID ?mingap?} a node, {b} a break.
# devs: dict DEV -> {type W L}. cols: column names left to right, each {NAME ?AFTER DIST?}: at
# least DIST right of column AFTER. Through the middle a column's poly is as wide as its widest
# gate (or a pad, 0.33): neighbouring columns keep poly spacing there too. Returns nothing; fills P.
proc sc::place {rows devs cols} {
    variable P
    array unset P
    set edge 0.20
    set colx [dict create]
    # per row: the previous gate placed
    foreach r {p n} {set prev($r) ""}
    set pos [dict create p 0 n 0]
    set prevc ""
    foreach cs $cols {
        set hw 0.165
        lassign $cs c after dist
        set need $edge
        if {$after ne ""} {set need [expr {[dict get $colx $after] + $dist}]}
        set found 0
        foreach r {p n} {
            set items [dict get $rows $r]
            set k [dict get $pos $r]
            set btw {}
            set hit ""
            while {$k < [llength $items]} {
                set it [lindex $items $k]
                if {[lindex $it 0] eq "g"} {
                    if {[lindex $it 2] eq $c} {set hit $it}
                    break
                }
                lappend btw $it
                incr k
            }
            if {$hit eq ""} continue
            set found 1
            lassign [dict get $devs [lindex $hit 1]] t w l
            set hw [expr {max($hw, $l / 2.0)}]
            if {$prev($r) eq ""} {
                set x [expr {$edge + 0.29 + $l / 2.0}]
            } else {
                lassign $prev($r) pdev px
                lassign [dict get $devs $pdev] - pw pl
                if {[lsearch -index 0 $btw b] >= 0} {
                    set gap 0.85
                } else {
                    set nd [lindex $btw 0]
                    set gap [expr {$pw == $w ? 0.29 : 0.365}]
                    if {[llength $nd] > 3} {set gap [expr {max($gap, [lindex $nd 3])}]}
                }
                set x [expr {$px + $pl / 2.0 + $gap + $l / 2.0}]
            }
            set need [expr {max($need, $x)}]
            dict set pos $r [expr {$k + 1}]
            set P(btw,$r,$c) $btw
        }
        if {!$found} {error "column $c has no gate"}
        if {$prevc ne ""} {set need [expr {max($need, [lindex $prevc 0] + [lindex $prevc 1] + 0.21 + $hw)}]}
        set x [rc::g $need]
        set prevc [list $x $hw]
        dict set colx $c $x
        foreach r {p n} {
            if {[info exists P(btw,$r,$c)]} {
                set items [dict get $rows $r]
                set prev($r) [list [lindex [lindex $items [expr {[dict get $pos $r] - 1}]] 1] $x]
            }
        }
    }
    set P(colx) $colx
}

# Draw the strings of one row: diffusion, gates, contacts, rail straps. base: the diffusion edge
# on the middle's side (n: top, p: bottom); dir: +1 for p (devices grow up), -1 for n.
proc sc::draw_row {r items devs base dir ytap} {
    variable P
    set colx $P(colx)
    set dt [expr {$r eq "p" ? "pdiff" : "ndiff"}]
    set ct [expr {$r eq "p" ? "pdiffc" : "ndiffc"}]
    # every pfet of the stage is low-Vt (Magic's pfetlvt: extracted as sky130_fd_pr__pfet_01v8_lvt;
    # the GDS gets the LVTN implant from it, each gate grown by 0.18 um and merged)
    set gt [expr {$r eq "p" ? "pfetlvt" : "nmos"}]
    set rail [expr {$r eq "p" ? "VDD" : "VSS"}]
    # gates in order with x
    set gates {}
    foreach it $items {
        if {[lindex $it 0] eq "g"} {lappend gates [list [lindex $it 1] [dict get $colx [lindex $it 2]]]}
    }
    # walk: node items between gates (or at the ends)
    set gi -1
    set n [llength $items]
    for {set k 0} {$k < $n} {incr k} {
        set it [lindex $items $k]
        switch [lindex $it 0] {
            g {
                incr gi
                lassign [lindex $gates $gi] dev x
                lassign [dict get $devs $dev] t w l
                set y2 [expr {$base + $dir * $w}]
                rc::rect $dt [expr {$x - $l / 2.0}] $base [expr {$x + $l / 2.0}] $y2
                rc::rect $gt [expr {$x - $l / 2.0}] $base [expr {$x + $l / 2.0}] $y2
                rc::rect poly [expr {$x - $l / 2.0}] [expr {$y2 + $dir * 0.13}] [expr {$x + $l / 2.0}] $y2
                set P(gate,$dev) [list $x $l $w $base $y2]
            }
            n {
                lassign $it - net id
                # neighbours: the gate before (if this node follows one) and after
                set left ""; set right ""
                if {$k > 0 && [lindex [lindex $items [expr {$k - 1}]] 0] eq "g"} {set left [lindex $gates $gi]}
                if {$k < $n - 1 && [lindex [lindex $items [expr {$k + 1}]] 0] eq "g"} {set right [lindex $gates [expr {$gi + 1}]]}
                if {$left ne ""} {
                    lassign $left ld lx; lassign [dict get $devs $ld] - lw ll
                    set a [expr {$lx + $ll / 2.0}]
                }
                if {$right ne ""} {
                    lassign $right rd rx; lassign [dict get $devs $rd] - rw rl
                    set b [expr {$rx - $rl / 2.0}]
                }
                # diffusion and the contact's side (next to the wider device, 0.06 from its gate)
                if {$left ne "" && $right ne ""} {
                    set wm [expr {min($lw, $rw)}]
                    rc::rect $dt $a $base $b [expr {$base + $dir * $wm}]
                    if {$lw > $rw} {
                        rc::rect $dt $a $base [expr {$a + 0.29}] [expr {$base + $dir * $lw}]
                    } elseif {$rw > $lw} {
                        rc::rect $dt [expr {$b - 0.29}] $base $b [expr {$base + $dir * $rw}]
                    }
                    # the contact stands next to the wider device (or the side the node names)
                    set side [lindex $it 4]
                    if {$side eq ""} {set side [expr {$lw >= $rw ? "l" : "r"}]}
                    if {$side eq "l"} {
                        set cx [expr {$a + 0.145}]; set cw $lw
                    } else {
                        set cx [expr {$b - 0.145}]; set cw $rw
                    }
                } elseif {$left ne ""} {
                    rc::rect $dt $a $base [expr {$a + 0.29}] [expr {$base + $dir * $lw}]
                    set cx [expr {$a + 0.145}]; set cw $lw
                } else {
                    rc::rect $dt [expr {$b - 0.29}] $base $b [expr {$base + $dir * $rw}]
                    set cx [expr {$b - 0.145}]; set cw $rw
                }
                set cx [rc::g $cx]
                if {[string match pu* $net] || [string match pd* $net]} {
                    # inner node of a series stack: no contact
                    continue
                }
                set y1 [expr {$base + $dir * 0.06}]
                set y2 [expr {$base + $dir * ($cw - 0.06)}]
                rc::rect $ct [expr {$cx - 0.085}] $y1 [expr {$cx + 0.085}] $y2
                rc::rect li [expr {$cx - 0.085}] [expr {$y1 - $dir * 0.08}] [expr {$cx + 0.085}] [expr {$y2 + $dir * 0.08}]
                set P(node,$r,$id) [list $cx $y1 $y2 $net]
                if {$net eq $rail} {
                    # li from the contact to the tap strip under the rail
                    rc::rect li [expr {$cx - 0.085}] $y1 [expr {$cx + 0.085}] $ytap
                }
            }
        }
    }
}

# A strap: mcon at the p and n contacts of a node, m1 between (through the middle). Contacts not in
# line: a step at the p contact's end; with xs (the strap's x) given, a jog at height yj.
proc sc::strap {id {xs ""} {yj ""}} {
    variable P
    lassign $P(node,p,$id) xp p1 p2
    lassign $P(node,n,$id) xn n1 n2
    # mcon at the contact end next to the middle
    set yp [expr {$p1 + 0.085}]
    set yn [expr {$n1 - 0.085}]
    mcon $xp $yp
    mcon $xn $yn
    if {$xs eq ""} {
        if {abs($xp - $xn) < 0.05} {
            rc::rect m1 [expr {min($xp, $xn) - 0.115}] $yn [expr {max($xp, $xn) + 0.115}] $yp
            set P(strap,$id) [expr {($xp + $xn) / 2.0}]
            return
        }
        # not in line: step across at the p contact's end, then straight down at the n contact
        set xs $xn
        set yj $yp
    }
    if {$yj eq ""} {set yj [expr {($yp + $yn) / 2.0}]}
    m1 [list $xp $yp $xp $yj $xs $yj $xs $yj]
    # the step as tall as the mcon's cover, so that no notch is left beside it
    if {$yj == $yp} {rc::rect m1 [expr {min($xp, $xs) - 0.115}] [expr {$yp - 0.145}] [expr {max($xp, $xs) + 0.115}] [expr {$yp + 0.145}]}
    m1 [list $xs $yj $xs $yj $xn $yj $xn $yn]
    set P(strap,$id) $xs
}

# ---------------------------------------------------------------------------------------------
# c_stage. Left to right: the CLR inverter, C2's capacitors, the SLOW inverter | QB's TG, MP2/MN2
# (gate X), C1's capacitors | X's TG, MP3/MN3 and MPO/MNO (gate N, one poly bridge) | the force
# devices (MPS's two fingers over MNS), the stacks MPR/MNR, MPF/MNF, the keeper MPK/MNK.
# ---------------------------------------------------------------------------------------------
proc sc::c_stage {name hmin} {
    variable P
    global W L NF
    # devices; a device of NF fingers is drawn as DEV.1 .. DEV.nf, each W/nf wide
    set devs [dict create]
    foreach d {MPI MCP2 MPSL MTP2 MP2 MCP1 MTP1 MP3 MPO MPS MPR MPF MPK
               MNI MCN2 MNSL MTN2 MN2 MCN1 MTN1 MN3 MNO MNS MNR MNF MNK} {
        set t [expr {[regexp {^M[CT]?P} $d] ? "p" : "n"}]
        set nf [expr {[info exists NF($d)] ? $NF($d) : 1}]
        if {$nf == 1} {
            dict set devs $d [list $t $W($d) $L($d)]
        } else {
            for {set k 1} {$k <= $nf} {incr k} {dict set devs $d.$k [list $t [rc::g [expr {double($W($d)) / $nf}]] $L($d)]}
        }
    }
    # node specs: {n NET ID ?least gap? ?contact side?}. MPS: two fingers VDD|N|VDD over MNS's
    # column (cb), or one finger left of it (ca)
    # (MNS's column far enough right of MPS's that N's strap beside MNS clears CLRB's via; RB's
    # column clear of MNS's pad, as MPR's gate poly comes down to the n pads' level; the keeper's
    # column clear of N's strap beside F's pad, for Q's via on the keeper's pad)
    set cols [list c0 c1 c2 c3 c4 c5 c6 c7 c8 ca [list cb ca [expr {0.565 + $L(MNS) / 2.0}]] \
        [list cc cb [expr {max(0.165, $L(MNS) / 2.0) + 0.21 + $L(MPR) / 2.0}]] cd {ce cd 0.86}]
    set nfs [expr {[info exists NF(MPS)] ? $NF(MPS) : 1}]
    if {$nfs == 2} {
        set mps {{n VDD na} {g MPS.1 ca} {n N nb} {g MPS.2 cb} {n VDD nc}}
    } elseif {$nfs == 1} {
        set mps {{n N nb} {g MPS ca} {n VDD nc}}
    } else {
        error "c_stage: MPS is drawn in one or two fingers, not $nfs"
    }
    set rows [dict create p [concat {
        {n CLRB n0} {g MPI c0} {n VDD n1} {g MCP2 c1} {n VDD n2} {g MPSL c2} {n SLOWB n3} {b}
        {n C2 n4} {g MTP2 c3} {n QB n5 0 r} {g MP2 c4} {n VDD n6} {g MCP1 c5} {n VDD n7} {b}
        {n C1 n8} {g MTP1 c6} {n X n9 0 r} {g MP3 c7} {n VDD n10} {g MPO c8} {n Q n11} {b}
    } $mps {
        {g MPR cc} {n pu n14} {g MPF cd} {n N n15 0 l} {g MPK ce} {n VDD n16}
    }] n {
        {n CLRB n0} {g MNI c0} {n VSS n1} {g MCN2 c1} {n VSS n2} {g MNSL c2} {n SLOWB n3} {b}
        {n C2 n4} {g MTN2 c3} {n QB n5 0 r} {g MN2 c4} {n VSS n6} {g MCN1 c5} {n VSS n7} {b}
        {n C1 n8} {g MTN1 c6} {n X n9 0 r} {g MN3 c7} {n VSS n10} {g MNO c8} {n Q n11} {b}
        {n N nb} {g MNS cb} {n VSS n12} {g MNR cc} {n pd n14 0.57}
        {g MNF cd} {n N n15 0.5 l} {g MNK ce} {n VSS n16}
    }]
    place $rows $devs $cols
    set X $P(colx)
    foreach c $cols {set x([lindex $c 0]) [dict get $X [lindex $c 0]]}

    # heights: rails, the two rows, the middle's levels (n pads, two tracks, p pads)
    set R 0.48
    set wn 0; set wp 0
    dict for {d v} $devs {
        lassign $v t w
        if {$t eq "n"} {set wn [expr {max($wn, $w)}]} else {set wp [expr {max($wp, $w)}]}
    }
    # (a narrow n row is lifted, so that two m2 lines fit over it, clear of the VSS rail's m1
    # below and of the pads at the n pads' level above: N1 >= 0.80, N2 = N1 + 0.5 <= Ln - 0.42)
    set yn [rc::g [expr {max(0.68 + $wn, 1.32)}]]
    set Ln [expr {$yn + 0.40}]
    set M1 [expr {$Ln + 0.55}]
    set M2 [expr {$M1 + 0.55}]
    set Lp [expr {$M2 + 0.55}]
    set yp [expr {$Lp + 0.40}]
    # (a cell of small devices grows above its p row to hmin, the ring's lines over it)
    set H  [rc::g [expr {max($yp + $wp + 0.68, $hmin)}]]
    set N2 [expr {min(1.85, $Ln - 0.42)}]
    set N1 [expr {$N2 - 0.5}]

    load $name -silent
    box values 0 0 0 0
    draw_row p [dict get $rows p] $devs $yp 1 [expr {$H - $R + 0.12}]
    draw_row n [dict get $rows n] $devs $yn -1 [expr {$R - 0.12}]
    # width: the last diffusion end plus the edge
    set xe 0
    foreach r {p n} {
        foreach it [dict get $rows $r] {
            if {[lindex $it 0] eq "g"} {
                lassign [dict get $devs [lindex $it 1]] - - l
                set xe [expr {max($xe, [dict get $X [lindex $it 2]] + $l / 2.0 + 0.29 + 0.20)}]
            }
        }
    }
    # (or SET's pin, 0.9 right of the keeper's column, and 0.3 beyond it)
    set width [rc::g [expr {max($xe, $x(ce) + 1.20)}]]

    # rails, taps, n-well
    rc::rect m1 0 0 $width $R
    rc::rect m1 0 [expr {$H - $R}] $width $H
    foreach {y0 dt ct} [list 0 psd psc [expr {$H - $R}] nsd nsc] {
        rc::rect $dt 0.2 [expr {$y0 + 0.07}] [expr {$width - 0.2}] [expr {$y0 + 0.41}]
        rc::rect $ct 0.32 [expr {$y0 + 0.155}] [expr {$width - 0.32}] [expr {$y0 + 0.325}]
        rc::rect li 0.24 [expr {$y0 + 0.12}] [expr {$width - 0.24}] [expr {$y0 + 0.36}]
        rc::rect mcon 0.32 [expr {$y0 + 0.155}] [expr {$width - 0.32}] [expr {$y0 + 0.325}]
    }
    rc::rect nwell 0 [expr {$yp - 0.30}] $width [expr {$H + 0.2}]

    # gate poly: shared columns run through the middle; split ones stop at their pads
    proc gp {dev y} {
        variable P
        lassign $P(gate,$dev) x l w base y2
        rc::rect poly [expr {$x - $l / 2.0}] $base [expr {$x + $l / 2.0}] $y
    }
    foreach {pd nd} {MPI MNI MCP2 MCN2 MPSL MNSL MP2 MN2 MCP1 MCN1 MP3 MN3 MPO MNO MPR MNR MPF MNF} {
        gp $pd $Ln
        gp $nd $Lp
    }
    # pads of the split and one-sided columns
    set mpsf [expr {$nfs == 2 ? {MPS.1 MPS.2} : {MPS}}]
    foreach {d y} [list MTP2 $Lp MTN2 $Ln MTP1 $Lp MTN1 $Ln {*}[concat {*}[lmap f $mpsf {list $f $Lp}]] MNS $Ln] {
        if {[string index $d 1] eq "P"} {gp $d [expr {$y - 0.165}]} else {gp $d [expr {$y + 0.165}]}
    }
    # MPS's fingers: one poly bar at the p pads' level
    if {$nfs == 2} {rc::rect poly $x(ca) [expr {$Lp - 0.165}] $x(cb) [expr {$Lp + 0.165}]}
    # the keeper: MPK's gate down to the n pads' level, MNK's (3 um long) joined to it by a stub
    gp MPK $Ln
    lassign $P(gate,MNK) - lk
    rc::rect poly [expr {$x(ce) - $lk / 2.0}] $yn [expr {$x(ce) + $lk / 2.0}] [expr {$yn + 0.13}]
    rc::rect poly [expr {$x(ce) - 0.165}] [expr {$yn + 0.13}] [expr {$x(ce) + 0.165}] $Ln
    # N: one poly bridge between MP3/MN3 and MPO/MNO, contacted over the rail node between them
    set xnb [expr {($x(c7) + $x(c8)) / 2.0}]
    rc::rect poly $x(c7) [expr {$M2 - 0.165}] $x(c8) [expr {$M2 + 0.165}]

    # poly contacts
    foreach {c y} [list c0 $M1 c1 $M1 c2 $Ln c3 $Lp c3 $Ln c4 $M2 c5 $M1 c6 $Lp c6 $Ln \
            ca $Lp cb $Ln cc $M1 cd $M1 ce $M1] {
        pc $x($c) $y
    }
    pc $xnb $M2

    # straps: p and n contacts of a node joined on m1 through the middle
    foreach id {n0 n3 n4 n5 n8 n9 n11} {strap $id}
    set x(n0) [lindex $P(node,n,n0) 0]
    # N between MPS's fingers and left of MNS: jog just below the p pads (clear of CLRB's via)
    lassign $P(node,n,nb) xNb
    strap nb $xNb [expr {$Lp - 0.35}]
    # N at MPF/MNF: both contacts beside F's column; the strap steps right, round F's pad
    lassign $P(node,p,n15) xp15 p15
    lassign $P(node,n,n15) xn15 n15a
    set xN15 [expr {$x(cd) + 0.45}]
    mcon $xp15 [expr {$p15 + 0.085}]
    mcon $xn15 [expr {$n15a - 0.085}]
    m1 [list $xp15 [expr {$p15 + 0.085}] $xp15 $M2 $xN15 $M2 $xN15 $Ln $xn15 $Ln $xn15 [expr {$n15a - 0.085}]]

    # --- nets ---
    # CLR: pad to a pin over the rail node n1
    set xclr [expr {$x(c0) + 0.30}]
    li [list $x(c0) $M1 $xclr $M1]
    up3 $xclr $M1
    # C2: capacitor gate to its strap
    li [list $x(c1) $M1 $P(strap,n4) $M1]
    mcon $P(strap,n4) $M1
    # SLOW: the inverter's gate, both n-gates of the TGs, a pin over n2
    set xslow [expr {$x(c2) - 0.30}]
    li [list $xslow $Ln $x(c6) $Ln]
    up3 $xslow $Ln
    # SLOWB: its strap to both p-gates of the TGs
    li [list $P(strap,n3) $Lp $x(c6) $Lp]
    mcon $P(strap,n3) $Lp
    # QB: on m2 over the p row from its strap to a pin right of F (the two-row ring needs QB's
    # pin about as far right of RB as Q's is left of F)
    set xqb [expr {$x(cd) + 0.76}]
    set yqb [expr {$yp + 1.20}]
    lassign $P(node,p,n5) xq5 yq5
    m1 [list $xq5 [expr {$yq5 + 0.085}] $xq5 $yqb]
    rc::via1 $xq5 $yqb v
    m2 [list $xq5 $yqb $xqb $yqb]
    rc::via2 $xqb $yqb
    rc::rect m3 [expr {$xqb - 0.21}] [expr {$M1 - 0.30}] [expr {$xqb + 0.21}] [expr {$yqb + 0.30}]
    # X: MP2/MN2's gate to its strap; C1: capacitor gate to its strap
    li [list $x(c4) $M2 $P(strap,n9) $M2]
    mcon $P(strap,n9) $M2
    li [list $x(c5) $M1 $P(strap,n8) $M1]
    mcon $P(strap,n8) $M1
    # N: the bridge's contact up to m2 (M2), along to both straps
    up2 $xnb $M2
    rc::via1 $xNb $M2 v
    rc::via1 $xN15 $M2 v
    m2 [list $xnb $M2 $xN15 $M2]
    # Q: pin on its line; to the keeper's gate and back on m2 over the n row (N1), from the strap's
    # n contact. Q's pin stands as far left of F as QB's stands right of RB
    set xq [expr {$x(cd) - ($xqb - $x(cc))}]
    up2 $x(ce) $M1
    # (from the n contact's lower end down to N1 on m1 when the contact ends above it)
    # (on a contact too short for a second mcon 0.14 um clear of the strap's cover, from the strap's own)
    lassign $P(node,n,n11) xqn yqt yqn
    set yq0 [expr {max($N1, $yqn + 0.085)}]
    if {$yq0 <= $yqt - 0.515} {mcon $xqn $yq0} else {set yq0 [expr {$yqt - 0.085}]}
    m1 [list $xqn $yq0 $xqn $N1]
    rc::via1 $xqn $N1 v
    m2 [list $x(ce) $M1 $x(ce) $N1 $xqn $N1]
    rc::via2 $xq $N1
    rc::rect m3 [expr {$xq - 0.21}] [expr {$N1 - 0.30}] [expr {$xq + 0.21}] [expr {$M1 + 0.30}]
    # CLRB: MPS's pad down to the n pads' level, then on m2 along N2 (over the n row) to its strap
    li [list $x(ca) $Lp $x(ca) $Ln]
    up2 $x(ca) $Ln
    m1 [list $x(n0) [lindex $P(node,n,n0) 1] $x(n0) $N2]
    rc::via1 $x(n0) $N2 v
    m2 [list $x(ca) $Ln $x(ca) $N2 $x(n0) $N2]
    # SET: MNS's pad along the n pads' level to a pin right of the keeper's gate
    set xset [expr {$x(ce) + 0.90}]
    li [list $x(cb) $Ln $xset $Ln]
    up3 $xset $Ln
    # F and RB: pins on their pads, m3 extended down (F) and up (RB) so that the ring's forward
    # and reverse wires leave at heights 2.1 um apart (each kind's two tracks beside its own pins)
    up3 $x(cc) $M1
    up3 $x(cd) $M1
    set yF [expr {$M1 - 1.0}]
    rc::rect m3 [expr {$x(cd) - 0.21}] [expr {$yF - 0.30}] [expr {$x(cd) + 0.21}] [expr {$M1 + 0.30}]
    rc::rect m3 [expr {$x(cc) - 0.21}] [expr {$M1 - 0.30}] [expr {$x(cc) + 0.21}] [expr {$Lp + 0.30}]

    # inner nets that benches probe, labelled on their metal: N (its m2 line), X (its strap)
    box values [rc::g [expr {$xnb + 0.3}]]um [rc::g [expr {$M2 - 0.14}]]um [rc::g [expr {$xnb + 0.6}]]um [rc::g [expr {$M2 + 0.14}]]um
    label N c m2
    set xs9 $P(strap,n9)
    box values [rc::g [expr {$xs9 - 0.085}]]um [rc::g [expr {$M2 - 0.085}]]um [rc::g [expr {$xs9 + 0.085}]]um [rc::g [expr {$M2 + 0.085}]]um
    label X c m1

    # ports
    set pins [dict create \
        F    [list $x(cd) $yF [expr {$yF - 0.30}] [expr {$M1 + 0.30}]] \
        RB   [list $x(cc) $Lp [expr {$M1 - 0.30}] [expr {$Lp + 0.30}]] \
        SET  [list $xset $Ln [expr {$Ln - 0.30}] [expr {$Ln + 0.30}]] \
        CLR  [list $xclr $M1 [expr {$M1 - 0.30}] [expr {$M1 + 0.30}]] \
        SLOW [list $xslow $Ln [expr {$Ln - 0.30}] [expr {$Ln + 0.30}]] \
        Q    [list $xq $N1 [expr {$N1 - 0.30}] [expr {$M1 + 0.30}]] \
        QB   [list $xqb $Lp [expr {$M1 - 0.30}] [expr {$yqb + 0.30}]]]
    set idx 1
    foreach p {F RB SET CLR SLOW Q QB VDD VSS} {
        if {$p eq "VDD"} {
            box values 0.1um [rc::g [expr {$H - $R}]]um [rc::g [expr {$width - 0.1}]]um [rc::g $H]um
            label VDD c m1
        } elseif {$p eq "VSS"} {
            box values 0.1um 0um [rc::g [expr {$width - 0.1}]]um [rc::g $R]um
            label VSS c m1
        } else {
            lassign [dict get $pins $p] px py
            box values [rc::g [expr {$px - 0.21}]]um [rc::g [expr {$py - 0.19}]]um [rc::g [expr {$px + 0.21}]]um [rc::g [expr {$py + 0.19}]]um
            label $p c m3
        }
        port make $idx
        incr idx
    }
    select top cell
    box values 0 0 [rc::g $width]um [rc::g $H]um
    property FIXED_BBOX "0 0 [expr {round($width / 0.005)}] [expr {round($H / 0.005)}]"
    save $name
    return [dict create width $width height $H pins $pins]
}
