# str_ring.tcl: draws c_stage and the 13-stage ring str_ring in Magic, into build/layout/.
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/str_ring.tcl

# ---------------------------------------------------------------------------------------------
# Device sizes (um), as in cells/c_stage.sch and spice/str_ring.sp (one finger each unless NF says
# more). c_stage's strings are in layout/stagecell.tcl; str_ctrl's devices below: name {type left
# gate right}.
# ---------------------------------------------------------------------------------------------
# c_stage (revision 3): every pfet is the low-Vt sky130_fd_pr__pfet_01v8_lvt (L >= 0.35), every nfet
# the standard one. The drawing follows any sizes here (W 0.42-3 um a finger, L from the kit's
# least to 1 um, the keeper nfet longer, the capacitors to 2 x 2 um); W of a device in NF fingers
# is their total, as in the schematic, and MPS has one or two. LVS checks the table against the
# schematic. The C-element's 2-high stacks, the force devices on N, keeper, Q inverter
set W(MPR) 1.92; set L(MPR) 0.35
set W(MPF) 3; set L(MPF) 0.35
set W(MNF) 1.44; set L(MNF) 0.15
set W(MNR) 0.96; set L(MNR) 0.15
set W(MPS) 4.8; set L(MPS) 0.35; set NF(MPS) 2
set W(MNS) 1.44; set L(MNS) 0.15
set W(MPI) 0.42; set L(MPI) 0.35
set W(MNI) 0.42; set L(MNI) 0.15
set W(MPK) 0.42; set L(MPK) 1
set W(MNK) 0.42; set L(MNK) 3
set W(MPO) 1.25; set L(MPO) 0.35
set W(MNO) 0.66; set L(MNO) 0.15
# c_stage: the reverse path N -> X -> QB, its SLOW-switched MOS capacitors and SLOW inverter
set W(MP3) 0.67; set L(MP3) 0.35
set W(MN3) 0.67; set L(MN3) 0.55
set W(MP2) 0.67; set L(MP2) 0.35
set W(MN2) 0.67; set L(MN2) 0.55
set W(MPSL) 0.42; set L(MPSL) 0.35
set W(MNSL) 0.42; set L(MNSL) 0.15
set W(MTP1) 0.84; set L(MTP1) 0.35
set W(MTN1) 0.84; set L(MTN1) 0.15
set W(MCP1) 1.4; set L(MCP1) 1.4
set W(MCN1) 1.4; set L(MCN1) 1.4
set W(MTP2) 0.84; set L(MTP2) 0.35
set W(MTN2) 0.84; set L(MTN2) 0.15
set W(MCP2) 2; set L(MCP2) 2
set W(MCN2) 2; set L(MCN2) 2

# str_ring: RANGE latch (transparent while RST is high), SLOW buffer, preset decode
set W(ILBP) 0.42; set W(ILBN) 0.42
set W(LIP1) 0.42; set W(LIP2) 0.42; set W(LIN2) 0.42; set W(LIN1) 0.42
set W(LRP)  0.42; set W(LRN)  0.42
set W(LFP1) 0.42; set W(LFP2) 0.42; set W(LFN2) 0.42; set W(LFN1) 0.42
set W(SBP)  0.84; set W(SBN)  0.42
set W(IRBP) 0.84; set W(IRBN) 0.42
set W(IRPP) 1.68; set W(IRPN) 0.84
set W(GFPA) 0.84; set W(GFPB) 0.84; set W(GFNA) 0.84; set W(GFNB) 0.84
set W(IFP)  1.68; set W(IFN)  0.84
set W(GSPA) 0.84; set W(GSPB) 0.84; set W(GSNA) 0.84; set W(GSNB) 0.84
set W(ISP)  1.68; set W(ISN)  0.84
foreach d {ILBP ILBN LIP1 LIP2 LIN2 LIN1 LRP LRN LFP1 LFP2 LFN2 LFN1 SBP SBN
           IRBP IRBN IRPP IRPN GFPA GFPB GFNA GFNB IFP IFN GSPA GSPB GSNA GSNB ISP ISN} {
    set L($d) 0.15
}

# ---------------------------------------------------------------------------------------------
# Placement and wiring choices (um)
# ---------------------------------------------------------------------------------------------
set CHAN_GAP   0.50   ;# least distance from a row's channel-side edge to the channel's track
set SPREAD_AIM 0.08   ;# stage-to-stage wires within 8% of each other (the limit is 10%)
set TRACK      0.66   ;# pitch of m4 tracks and global lines over the rows
set G0         0.40   ;# first global line (m4) below a row's top edge, over its VDD rail
set NSTAGE     13
set NBOT       7      ;# stages 0..6 in the bottom row, 7..12 in the top row

set here [file dirname [file normalize [info script]]]
source $here/rowcell.tcl
source $here/stagecell.tcl

# Devices of a cell from the size table: name {type W L left gate right}.
proc devtable {rows} {
    global W L NF
    set out [dict create]
    foreach {name type left gate right} $rows {
        set nf [expr {[info exists NF($name)] ? $NF($name) : 1}]
        dict set out $name [list $type $W($name) $L($name) $left $gate $right $nf]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# str_ctrl: RANGE latch, SLOW buffer and preset decode of str_ring (rstp = RST, rstf = RST.rl,
# rsts = RST.!rl, slow = !rl, with rl the latched RANGE)
# ---------------------------------------------------------------------------------------------
set ctrl_devs [devtable {
    ILBP p rstlb  RST    VDD
    ILBN n rstlb  RST    VSS
    LIP1 p li1    RANGE  VDD
    LIN1 n li2    RANGE  VSS
    LIP2 p rngn   rstlb  li1
    LIN2 n rngn   RST    li2
    LFP2 p rngn   RST    lf1
    LFN2 n rngn   rstlb  lf2
    LFP1 p lf1    rl     VDD
    LFN1 n lf2    rl     VSS
    LRP  p rl     rngn   VDD
    LRN  n rl     rngn   VSS
    SBP  p slow   rl     VDD
    SBN  n slow   rl     VSS
    IRBP p rstb   RST    VDD
    IRBN n rstb   RST    VSS
    IRPP p rstp   rstb   VDD
    IRPN n rstp   rstb   VSS
    GFPA p nf_    RST    VDD
    GFNA n nf_    RST    gfx
    GFPB p nf_    rl     VDD
    GFNB n gfx    rl     VSS
    IFP  p rstf   nf_    VDD
    IFN  n rstf   nf_    VSS
    GSPA p ns_    RST    VDD
    GSNA n ns_    RST    gsx
    GSPB p ns_    rngn   VDD
    GSNB n gsx    rngn   VSS
    ISP  p rsts   ns_    VDD
    ISN  n rsts   ns_    VSS
}]
set ctrl_cols {
    {ILBP ILBN RST}
    {LIP1 LIN1 RANGE}
    {LIP2 LIN2 rstlb}
    {LFP2 LFN2 rngn}
    {LFP1 LFN1 -}
    {LRP  LRN  rl}
    {SBP  SBN  slow}
    {IRBP IRBN rstb}
    {IRPP IRPN rstp}
    {GFPA GFNA nf_}
    {GFPB GFNB -}
    {IFP  IFN  rstf}
    {GSPA GSNA ns_}
    {GSPB GSNB -}
    {ISP  ISN  rsts}
}
set ctrl_ports {RST RANGE rstp rstf rsts slow VDD VSS}

# ---------------------------------------------------------------------------------------------
# The ring's connections come from spice/str_ring.sp (stage lines XS0..XS12).
# ---------------------------------------------------------------------------------------------
proc read_ring {path} {
    set f [open $path]
    set txt [read $f]
    close $f
    set out [dict create]
    foreach line [split $txt \n] {
        if {[regexp -nocase {^XS(\d+)\s+(.*)$} $line -> i rest]} {
            set nets [lrange [regexp -all -inline {\S+} $rest] 0 9]
            if {[lindex $nets 9] ne "c_stage"} {error "str_ring.sp: stage $i is not a c_stage"}
            dict set out $i [lrange $nets 0 8]
        }
    }
    if {[dict size $out] != 13} {error "str_ring.sp: [dict size $out] stages, 13 expected"}
    return $out
}
set ring [read_ring spice/str_ring.sp]
# F = Q(i-1), RB = QB(i+1), P(i) = Q(i): the wiring below draws exactly that; check the file agrees.
for {set i 0} {$i < 13} {incr i} {
    lassign [dict get $ring $i] f rb set clr slow q qb
    set im [expr {($i + 12) % 13}]; set ip [expr {($i + 1) % 13}]
    if {$f ne "P$im" || $rb ne "QB$ip" || $q ne "P$i" || $qb ne "QB$i"} {
        error "str_ring.sp: stage $i is not wired F = P$im, RB = QB$ip, Q = P$i, QB = QB$i"
    }
}

# The global lines: the nets on SET, CLR and SLOW other than the rails. Over each row run these
# lines and the four m4 tracks of the in-row wires, a pitch apart and 0.7 um clear of the VSS
# rail's edge: the stage is drawn at least that tall, however small its devices.
set globals {}
foreach i [lsort -integer [dict keys $ring]] {
    lassign [dict get $ring $i] f rb set clr slow
    foreach n [list $set $clr $slow] {
        if {$n ne "VSS" && $n ne "VDD" && $n ni $globals} {lappend globals $n}
    }
}
set HMIN [expr {0.7 + $G0 + ([llength $globals] + 4) * $TRACK}]

file delete -force build/layout
file mkdir build/layout
cd build/layout

# c_stage: two diffusion strings (layout/stagecell.tcl). The decode cell is a row cell; when it is
# shorter than the stage its p row is stretched to the stage's height, when taller it keeps its
# own height and stands apart at the top row's end (ring_top.tcl).
set cp [rc::build str_ctrl $ctrl_devs $ctrl_cols $ctrl_ports . {0 0 0} {0 0} 0 1]
set stage [sc::c_stage c_stage $HMIN]
set p  [dict get $stage width]
set Hc [dict get $stage height]
lassign [dict get $cp maxw] mn mp
set dh [expr {max(0.0, $Hc - [dict get $cp height])}]
set ctrl [rc::build str_ctrl $ctrl_devs $ctrl_cols $ctrl_ports . [dict get $cp ntk] [list $mn [expr {$mp + $dh}]]]
set Hx [dict get $ctrl height]
puts "c_stage: $p x $Hc um; pins [dict get $stage pins]"
puts "str_ctrl: [dict get $ctrl width] x $Hx um"

source $here/ring_top.tcl
