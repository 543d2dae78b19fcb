# measure/lock.tcl -- command of the lock bench: the ring bench's deck on the schematic ring at one
# corner and mismatch sample, measured by measure/ring.tcl (lock_fast_ns and lock_slow_ns among its figures).
#   tclsh measure/lock.tcl     (from the project's root, with the SIGNOFF_* variables of a command bench)
# The specification holds lock under mismatch on the schematic, while signoff/entropy.toml gives
# c_stage and str_ring their layout keys: the deck therefore takes c_stage from its xschem netlist
# (build/xschem/c_stage.spice) and str_ring from spice/str_ring.sp with its estimated wire loads;
# the sampler's tg_dff comes through $SIGNOFF_NETLIST, and the models, corner and mismatch sample
# through $SIGNOFF_HEADER. Circuit, step and figures: doc/benches/lock.md.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval ::lock {
    variable here [file dirname [file normalize [info script]]]
    # the ring bench's .tran line and the lock bench's (doc/notes/ci_time.md: TMAX 20 ps)
    variable tran_ring {.tran 2p 95n 0 10p}
    variable tran_lock {.tran 2p 95n 0 20p}
    # the schematic views that the deck includes itself, and the cells that $SIGNOFF_NETLIST must
    # not define (a listed c_stage or str_ring would bring their extraction in)
    variable schematic {build/xschem/c_stage.spice}
    variable own {c_stage str_ring}
}

# The text of the lock deck from the ring deck RING (a file), for the project's root ROOT, with
# HEADER and NETLIST (paths) included after the title line: every `.include $ROOT/benches/*.inc`
# line is replaced by that file's text, $ROOT by ROOT, and the ring bench's .tran line by the lock
# bench's. A ring deck without exactly one such .tran line, or an include that can't be read, is an error.
proc ::lock::deck {ring root header netlist} {
    variable tran_ring
    variable tran_lock
    variable schematic
    set lines [split [slurp $ring] "\n"]
    set body {}
    foreach l [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/(benches/\S+\.inc)\s*$} $l -> inc]} {
            lappend body "* $inc, inline" {*}[split [string trimright [slurp [file join $root $inc]] "\n"] "\n"]
        } else {
            lappend body $l
        }
    }
    set n [llength [lsearch -all -exact $body $tran_ring]]
    if {$n != 1} { error "$ring: $n lines '$tran_ring', need exactly one" }
    set body [lreplace $body [lsearch -exact $body $tran_ring] [lsearch -exact $body $tran_ring] $tran_lock]
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach s $schematic { lappend out ".include [file join $root $s]" }
    lappend out {*}[lmap l $body { string map [list {$ROOT} $root] $l }]
    return [join $out "\n"]
}

proc ::lock::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} { error "missing file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Fail if the netlist file PATH defines any of the cells that the deck takes from their schematics.
proc ::lock::check_netlist {path} {
    variable own
    set text [slurp $path]
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        if {[string tolower $name] in $own} {
            error "$path defines $name, which the lock bench takes from its schematic: list only tg_dff in its cells"
        }
    }
}

proc ::lock::main {} {
    variable here
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($v)]} { error "$v is not set (run as a command bench of signoff)" }
    }
    set dir $::env(SIGNOFF_DIR)
    uplevel #0 [list source [file join $here model.tcl]]
    check_netlist $::env(SIGNOFF_NETLIST)
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $f
    set f [open [file join $dir lock.sp] w]
    puts $f [deck benches/ring.sp [pwd] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    close $f
    model::spice $dir lock
    # the ring bench's measurement of both ranges, every range measured before a figure is printed
    set code [catch {exec [info nameofexecutable] [file join $here ring.tcl] $dir 2>@1} out]
    puts $out
    if {$code} { error "measure/ring.tcl failed on $dir" }
}

wave::main [info script] { lock::main }
