# rowcell.tcl: Magic Tcl procedures that draw a CMOS row cell from a table of device columns.
# Sourced by layout/str_ring.tcl; the style is described in doc/layout.md.

namespace eval rc {
    variable G
    # Layout grid and the sizes that every cell shares (um).
    array set G {
        grid    0.005
        rail    0.48
        colgap  0.27
        edge    0.20
        m2w     0.28
        m2pitch 0.44
        m3w     0.42
        m4w     0.34
        bandgap 0.20
        vdevgap 0.36
    }
    variable devgeo
    array set devgeo {}
}

# Round to the layout grid.
proc rc::g {v} {
    variable G
    return [format %.3f [expr {round($v / $G(grid)) * $G(grid)}]]
}

# Paint one rectangle (um).
proc rc::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# Vias as Magic contact areas, centred at (x, y), with the metal enclosures the rules ask for.
# via1: area 0.26; m1 grows along dir1 (v = vertical m1), m2 along the other way.
proc rc::via1 {x y {m1dir v}} {
    set h 0.13
    rect via1 [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
    if {$m1dir eq "v"} {
        rect m1 [- $x $h] [- $y 0.18] [+ $x $h] [+ $y 0.18]
        rect m2 [- $x 0.18] [- $y 0.14] [+ $x 0.18] [+ $y 0.14]
    } else {
        rect m1 [- $x 0.18] [- $y $h] [+ $x 0.18] [+ $y $h]
        rect m2 [- $x 0.14] [- $y 0.18] [+ $x 0.14] [+ $y 0.18]
    }
}
# via2: area 0.28; m2 grows horizontally, m3 vertically and to 0.42 wide.
proc rc::via2 {x y} {
    set h 0.14
    rect via2 [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
    rect m2 [- $x 0.19] [- $y $h] [+ $x 0.19] [+ $y $h]
    rect m3 [- $x 0.21] [- $y 0.19] [+ $x 0.21] [+ $y 0.19]
}
# via3: area 0.32; m3 0.42 wide, m4 grows horizontally.
proc rc::via3 {x y} {
    set h 0.16
    rect via3 [- $x $h] [- $y $h] [+ $x $h] [+ $y $h]
    rect m3 [- $x 0.21] [- $y 0.21] [+ $x 0.21] [+ $y 0.21]
    rect m4 [- $x 0.21] [- $y 0.17] [+ $x 0.21] [+ $y 0.17]
}

proc rc::+ {a b} {expr {$a + $b}}
proc rc::- {a b} {expr {$a - $b}}

# Read the rectangles of some layers of a .mag file (um), as a dict layer -> list of boxes.
proc rc::readmag {path} {
    set f [open $path]
    set txt [read $f]
    close $f
    set scale 0.005
    set out [dict create]
    set layer ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $layer [list [expr {$a*$scale}] [expr {$b*$scale}] \
                [expr {$c*$scale}] [expr {$d*$scale}]]
        }
    }
    return $out
}

proc rc::bbox {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach b $boxes {
        lassign $b a c d e
        if {$a < $x1} {set x1 $a}
        if {$c < $y1} {set y1 $c}
        if {$d > $x2} {set x2 $d}
        if {$e > $y2} {set y2 $e}
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draw one device with the kit's generator into its own cell (once per size) and record its
# geometry: diffusion box, contact strips (m1, left to right: drain, source, drain, ...), gate
# pads (m1), extent in x. Type n: gate contacts on top (towards the middle band); p: below.
proc rc::device {type w l nf dir} {
    variable devgeo
    set name [string map {. p} "dev_${type}_w${w}_l${l}_nf${nf}"]
    if {[info exists devgeo($name)]} {return $name}
    if {$type eq "n"} {
        set gen sky130_fd_pr__nfet_01v8
        set pars [list w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
    } else {
        set gen sky130_fd_pr__pfet_01v8
        set pars [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1]
    }
    # fingers: every gate contact on the middle band's side, the finger pitch stretched to fit them
    if {$nf > 1} {lappend pars min_allc 0 min_effl 0.30}
    load $name -silent
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $pars]
    save $name
    set geo [readmag $dir/$name.mag]
    set dt [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set mt [expr {$type eq "n" ? "nmos" : "pmos"}]
    set diff [bbox [concat [dict get $geo $dt] [dict get $geo $mt]]]
    lassign $diff dx1 dy1 dx2 dy2
    set pad {}
    set groups {}
    foreach b [lsort -real -index 0 [dict get $geo metal1]] {
        lassign $b a c d e
        set yc [expr {($c + $e) / 2.0}]
        if {$yc > $dy2 || $yc < $dy1} {
            lappend pad $b
            continue
        }
        # strips: m1 pieces grouped by overlapping x
        set hit -1
        for {set k 0} {$k < [llength $groups]} {incr k} {
            lassign [bbox [lindex $groups $k]] g1 - g2 -
            if {$a < $g2 && $d > $g1} {set hit $k; break}
        }
        if {$hit < 0} {lappend groups [list $b]} else {lset groups $hit [concat [lindex $groups $hit] [list $b]]}
    }
    set strips {}
    foreach grp $groups {lappend strips [bbox $grp]}
    set strips [lsort -real -index 0 $strips]
    if {[llength $strips] != $nf + 1} {error "$name: [llength $strips] contact strips for nf = $nf"}
    set all {}
    foreach lay {ndiff pdiff nmos pmos poly locali metal1 polycont} {
        if {[dict exists $geo $lay]} {set all [concat $all [dict get $geo $lay]]}
    }
    set devgeo($name) [dict create diff $diff strips $strips \
        pad [bbox $pad] ext [bbox $all] w $w l $l nf $nf type $type]
    return $name
}

# Left-edge track assignment: intervals {net x1 x2}; returns dict net -> track index.
proc rc::tracks {intervals gap} {
    set sorted [lsort -real -index 1 $intervals]
    set ends {}
    set out [dict create]
    foreach iv $sorted {
        lassign $iv net x1 x2
        set placed -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {$x1 - [lindex $ends $t] >= $gap} {set placed $t; break}
        }
        if {$placed < 0} {lappend ends $x2; set placed [expr {[llength $ends] - 1}]} \
        else {lset ends $placed $x2}
        dict set out $net $placed
    }
    return [list $out [llength $ends]]
}

# Draw a row cell.
#   devs:    dict name -> {type w l leftnet gatenet rightnet}
#   columns: list of {pdev ndev strapnet} ("-" for none); strap: a met3 vertical at the column
#   ports:   ordered port names (gate or strap nets, and VDD VSS)
#   minh:    a list {bottom middle top} of least band track counts (to match another cell's height)
# Returns a dict with the cell's geometry (height, width, pin x and y, rails).
proc rc::build {name devs columns ports dir {minh {0 0 0}} {minw {0 0}} {minwidth 0} {plan 0} {midclasses {}}} {
    variable G
    variable devgeo
    # --- device cells and column placement ---
    set cols {}
    set x $G(edge)
    foreach col $columns {
        lassign $col pd nd strap
        set hw 0.0
        set cell [dict create strap $strap]
        # a p and an n device on different gates sit apart, each with its own gate strip
        set split 0
        if {$pd ne "-" && $nd ne "-" && [lindex [dict get $devs $pd] 4] ne [lindex [dict get $devs $nd] 4]} {
            set split 1
        }
        foreach which {p n} dn [list $pd $nd] off {-0.35 0.35} {
            if {$dn eq "-"} continue
            lassign [dict get $devs $dn] type w l ln gn rn nf
            if {$type ne $which} {error "$name: device $dn is type $type, listed as $which"}
            set dc [device $type [g [expr {double($w) / $nf}]] $l $nf $dir]
            set off [expr {$split ? $off : 0.0}]
            dict set cell $which [list $dn $dc $ln $gn $rn $off]
            lassign [dict get $devgeo($dc) ext] e1 - e2 -
            set h [expr {max(-$e1, $e2) + abs($off)}]
            if {$h > $hw} {set hw $h}
        }
        if {$hw == 0.0} {set hw [expr {$G(m3w) / 2.0 + 0.15}]}
        set xc [g [expr {$x + $hw}]]
        dict set cell x $xc
        # gate strips: {net x which-devices}
        set gates {}
        if {$split} {
            lappend gates [list [lindex [dict get $devs $pd] 4] [g [expr {$xc - 0.35}]] p]
            lappend gates [list [lindex [dict get $devs $nd] 4] [g [expr {$xc + 0.35}]] n]
        } elseif {$pd ne "-" || $nd ne "-"} {
            set d [expr {$pd ne "-" ? $pd : $nd}]
            set ws {}
            if {$pd ne "-"} {lappend ws p}
            if {$nd ne "-"} {lappend ws n}
            lappend gates [list [lindex [dict get $devs $d] 4] $xc $ws]
        }
        dict set cell gates $gates
        set x [expr {$xc + $hw + $G(colgap)}]
        lappend cols $cell
    }
    set width [g [expr {max($x - $G(colgap) + $G(edge), $minwidth)}]]

    # --- nets by band: top (p terminals), middle (gates), bottom (n terminals) ---
    set pres [dict create]
    set pts [dict create top {} mid {} bot {}]
    set ci 0
    foreach cell $cols {
        set xc [dict get $cell x]
        foreach which {p n} band {top bot} rail {VDD VSS} {
            if {![dict exists $cell $which]} continue
            lassign [dict get $cell $which] dn dc ln gn rn off
            set xd [expr {$xc + $off}]
            set k 0
            foreach st [dict get $devgeo($dc) strips] {
                lassign $st s1 - s2 -
                set net [expr {$k % 2 == 0 ? $ln : $rn}]
                set sx [expr {$xd + ($s1 + $s2) / 2}]
                incr k
                if {$net eq $rail} continue
                if {$net eq "VDD" || $net eq "VSS"} {error "$name: $dn reaches the far rail"}
                dict lappend pts $band [list $net $sx]
                dict set pres $net $band 1
            }
        }
        foreach gt [dict get $cell gates] {
            lassign $gt gnet gx
            dict lappend pts mid [list $gnet $gx]
            dict set pres $gnet mid 1
        }
        incr ci
    }
    # straps: nets in two bands or more, and ports (other than the rails)
    set straps [dict create]
    set ci 0
    foreach cell $cols {
        set s [dict get $cell strap]
        if {$s ne "-" && $s ne ""} {dict set straps $s [dict get $cell x]}
        incr ci
    }
    dict for {net bands} $pres {
        set need [expr {[dict size $bands] > 1 || [lsearch $ports $net] >= 0}]
        if {$need && ![dict exists $straps $net]} {error "$name: net $net needs a strap column"}
    }
    dict for {net sx} $straps {
        # a strap with no device is a bare pin (a port not used inside the cell)
        if {![dict exists $pres $net]} {dict set pres $net mid 1}
        set bands [dict get $pres $net]
        # a port's strap reaches the middle band, where its pin is
        if {[lsearch $ports $net] >= 0} {dict set bands mid 1}
        if {[dict exists $bands top] && [dict exists $bands bot]} {dict set bands mid 1}
        dict set pres $net $bands
        foreach band [dict keys $bands] {dict lappend pts $band [list $net $sx]}
    }
    # --- track assignment in each band ---
    set tk [dict create]
    set ntk [dict create]
    foreach band {bot mid top} {
        set ivs [dict create]
        foreach p [dict get $pts $band] {
            lassign $p net px
            if {[dict exists $ivs $net]} {
                lassign [dict get $ivs $net] a b
                dict set ivs $net [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
            } else {
                dict set ivs $net [list $px $px]
            }
        }
        set list {}
        dict for {net ab} $ivs {lappend list [list $net {*}$ab]}
        if {$band eq "mid" && [llength $midclasses]} {
            # middle band in classes, each on tracks of its own, the first next to the n row:
            # the cell's switching nets apart from its static ones
            set asg [dict create]
            set n 0
            set rest $list
            foreach cls [concat $midclasses [list *]] {
                set part {}
                set left {}
                foreach iv $rest {
                    if {$cls eq "*" || [lindex $iv 0] in $cls} {lappend part $iv} else {lappend left $iv}
                }
                set rest $left
                if {![llength $part]} continue
                lassign [tracks $part 0.6] a k
                dict for {net t} $a {dict set asg $net [expr {$t + $n}]}
                incr n $k
            }
        } else {
            lassign [tracks $list 0.6] asg n
        }
        dict set tk $band $asg
        dict set tk ${band}iv $ivs
        dict set ntk $band $n
    }
    foreach band {bot mid top} m $minh {
        if {[dict get $ntk $band] < $m} {dict set ntk $band $m}
    }
    # --- heights ---
    lassign $minw maxn maxp
    foreach cell $cols {
        if {[dict exists $cell n]} {set maxn [expr {max($maxn, [dict get $devgeo([lindex [dict get $cell n] 1]) w])}]}
        if {[dict exists $cell p]} {set maxp [expr {max($maxp, [dict get $devgeo([lindex [dict get $cell p] 1]) w])}]}
    }
    set P $G(m2pitch)
    set ybot0 [expr {$G(rail) + $G(bandgap) + $G(m2w) / 2}]
    set nb [expr {max([dict get $ntk bot], 1)}]
    set ytopbot [expr {$ybot0 + ($nb - 1) * $P}]
    # n devices: diffusion tops aligned at yntop
    set yntop [g [expr {$ytopbot + $G(vdevgap) + $maxn}]]
    # middle band: above the n gate pads
    set ymid0 [expr {$yntop + 0.275 + 0.115 + 0.32}]
    set nm [expr {max([dict get $ntk mid], 1)}]
    set ymidtop [expr {$ymid0 + ($nm - 1) * $P}]
    set ypbot [g [expr {$ymidtop + 0.32 + 0.115 + 0.32}]]
    set ytop0 [expr {$ypbot + $maxp + $G(vdevgap)}]
    set nt [expr {max([dict get $ntk top], 1)}]
    set ytoptop [expr {$ytop0 + ($nt - 1) * $P}]
    set height [g [expr {$ytoptop + $G(m2w) / 2 + $G(bandgap) + $G(rail)}]]
    set ty [dict create]
    dict for {net t} [dict get $tk bot] {dict set ty bot,$net [g [expr {$ybot0 + $t * $P}]]}
    dict for {net t} [dict get $tk mid] {dict set ty mid,$net [g [expr {$ymid0 + $t * $P}]]}
    dict for {net t} [dict get $tk top] {dict set ty top,$net [g [expr {$ytop0 + $t * $P}]]}

    if {$plan} {
        return [dict create width $width height $height \
            ntk [list [dict get $ntk bot] [dict get $ntk mid] [dict get $ntk top]] maxw [list $maxn $maxp]]
    }
    # --- draw ---
    load $name -silent
    box values 0 0 0 0
    # rails and taps
    set R $G(rail)
    rect m1 0 0 $width $R
    rect m1 0 [- $height $R] $width $height
    foreach {y0 dt ct} [list 0 psd psc [- $height $R] nsd nsc] {
        rect $dt 0.2 [+ $y0 0.07] [- $width 0.2] [+ $y0 0.41]
        rect $ct 0.32 [+ $y0 0.155] [- $width 0.32] [+ $y0 0.325]
        rect li 0.24 [+ $y0 0.12] [- $width 0.24] [+ $y0 0.36]
        rect mcon 0.32 [+ $y0 0.155] [- $width 0.32] [+ $y0 0.325]
    }
    set ynw [expr {$ypbot - 0.32 - 0.3}]
    rect nwell 0 $ynw $width [+ $height 0.2]
    # devices and their strips
    set ci 0
    foreach cell $cols {
        set xc0 [dict get $cell x]
        set gy [dict create]
        foreach which {p n} band {top bot} {
            if {![dict exists $cell $which]} continue
            lassign [dict get $cell $which] dn dc ln gn rn off
            set xc [expr {$xc0 + $off}]
            set geo $devgeo($dc)
            lassign [dict get $geo diff] - dy1 - dy2
            if {$which eq "n"} {set oy [expr {$yntop - $dy2}]} else {set oy [expr {$ypbot - $dy1}]}
            box values 0 0 0 0
            getcell $dc child 0 0 parent [g $xc]um [g $oy]um
            set k 0
            foreach st [dict get $geo strips] {
                set net [expr {$k % 2 == 0 ? $ln : $rn}]
                incr k
                lassign $st a b c d
                set sx [expr {$xc + ($a + $c) / 2}]
                set y1 [expr {$oy + $b}]; set y2 [expr {$oy + $d}]
                set hw [expr {($c - $a) / 2}]
                if {$net eq "VDD"} {
                    rect m1 [- $sx $hw] $y1 [+ $sx $hw] [- $height 0.1]
                } elseif {$net eq "VSS"} {
                    rect m1 [- $sx $hw] 0.1 [+ $sx $hw] $y2
                } else {
                    set yt [dict get $ty $band,$net]
                    rect m1 [- $sx $hw] $yt [+ $sx $hw] [expr {$which eq "n" ? $y2 : $y1}]
                    via1 $sx $yt v
                }
            }
            lassign [dict get $geo pad] a b c d
            dict set gy $which [list [expr {$oy + $b}] [expr {$oy + $d}]]
            # one m1 bar over the gate pads of all fingers
            rect m1 [expr {$xc + $a}] [expr {$oy + $b}] [expr {$xc + $c}] [expr {$oy + $d}]
        }
        # gate strips through the middle band, from the gate pads to the net's track
        foreach gt [dict get $cell gates] {
            lassign $gt gnet gx ws
            set ys {}
            foreach w $ws {set ys [concat $ys [dict get $gy $w]]}
            set ym [dict get $ty mid,$gnet]
            lappend ys [expr {$ym - 0.18}] [expr {$ym + 0.18}]
            set ys [lsort -real $ys]
            rect m1 [- $gx 0.13] [lindex $ys 0] [+ $gx 0.13] [lindex $ys end]
            via1 $gx $ym v
        }
        incr ci
    }
    # band tracks (m2)
    foreach band {bot mid top} {
        dict for {net ab} [dict get $tk ${band}iv] {
            lassign $ab a b
            set y [dict get $ty $band,$net]
            rect m2 [- $a 0.19] [- $y 0.14] [+ $b 0.19] [+ $y 0.14]
        }
    }
    # straps (m3) with via2 on each band track of their net
    set pins [dict create]
    dict for {net sx} $straps {
        set ys {}
        foreach band {bot mid top} {
            if {[dict exists $ty $band,$net]} {
                set y [dict get $ty $band,$net]
                via2 $sx $y
                lappend ys $y
            }
        }
        set ys [lsort -real $ys]
        set ya [expr {min([lindex $ys 0] - 0.19, [lindex $ys end] - 0.3)}]
        set yb [expr {max([lindex $ys end] + 0.19, [lindex $ys 0] + 0.3)}]
        rect m3 [- $sx 0.21] $ya [+ $sx 0.21] $yb
        if {[dict exists $ty mid,$net]} {
            dict set pins $net [list $sx [dict get $ty mid,$net] $ya $yb]
        } else {
            dict set pins $net [list $sx [lindex $ys 0] $ya $yb]
        }
    }
    # port labels: straps on m3 at the middle band, rails on m1
    set idx 1
    foreach p $ports {
        if {$p eq "VDD"} {
            box values 0.1um [g [- $height $R]]um [g [- $width 0.1]]um [g $height]um
            label VDD c m1
        } elseif {$p eq "VSS"} {
            box values 0.1um 0um [g [- $width 0.1]]um [g $R]um
            label VSS c m1
        } else {
            lassign [dict get $pins $p] px py
            box values [g [- $px 0.21]]um [g [- $py 0.19]]um [g [+ $px 0.21]]um [g [+ $py 0.19]]um
            label $p c m3
        }
        port make $idx
        incr idx
    }
    select top cell
    box values 0 0 [g $width]um [g $height]um
    property FIXED_BBOX "0 0 [expr {round($width / $G(grid))}] [expr {round($height / $G(grid))}]"
    save $name
    return [dict create width $width height $height pins $pins \
        ntk [list [dict get $ntk bot] [dict get $ntk mid] [dict get $ntk top]] maxw [list $maxn $maxp]]
}
