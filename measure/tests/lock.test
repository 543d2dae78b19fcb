# Tests of measure/lock.tcl: the lock deck written from a ring deck, and the checks that stop it.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join $here .. lock.tcl]
source $script
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-lock-[pid]]
file delete -force $tmp

proc put {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A project root with a ring deck that includes one .inc file, as benches/ring.sp does.
proc root {dir {tran {.tran 2p 95n 0 10p}}} {
    put $dir/benches/r.inc ".include \$ROOT/spice/str_ring.sp\nxrf a b str_ring\n"
    put $dir/benches/ring.sp "* ring deck\n.include \$ROOT/benches/r.inc\n* slow ring\n$tran\n.end\n"
    return $dir/benches/ring.sp
}

test lock-1.1 {the deck: title, header, netlist and c_stage schematic first; .inc inline; $ROOT replaced; TMAX 20 ps} -body {
    set ring [root $tmp/1.1]
    lock::deck $ring $tmp/1.1 /h/header.spice /h/cells.spice
} -result "* ring deck
.include /h/header.spice
.include /h/cells.spice
.include $tmp/1.1/build/xschem/c_stage.spice
* benches/r.inc, inline
.include $tmp/1.1/spice/str_ring.sp
xrf a b str_ring
* slow ring
.tran 2p 95n 0 20p
.end
"

test lock-1.2 {the project's own ring deck has the one .tran line that the lock deck replaces} -body {
    set root [file normalize [file join $here .. ..]]
    set text [lock::deck [file join $root benches ring.sp] $root H N]
    list [regexp -all -line {^\.tran 2p 95n 0 20p$} $text] [regexp -all -line {^\.tran} $text] \
        [regexp -all {\$ROOT} $text] [regexp -all -line {^\.include \S+/spice/str_ring\.sp$} $text]
} -result {1 1 0 1}

test lock-2.1 {a ring deck with another step is an error, not a deck at 10 ps} -body {
    lock::deck [root $tmp/2.1 {.tran 2p 95n 0 5p}] $tmp/2.1 H N
} -returnCodes error -match glob -result {*: 0 lines '.tran 2p 95n 0 10p', need exactly one}

test lock-2.2 {two .tran lines are an error} -body {
    lock::deck [root $tmp/2.2 ".tran 2p 95n 0 10p\n.tran 2p 95n 0 10p"] $tmp/2.2 H N
} -returnCodes error -match glob -result {*: 2 lines '.tran 2p 95n 0 10p', need exactly one}

test lock-2.3 {a missing include is an error} -body {
    set ring [root $tmp/2.3]
    file delete $tmp/2.3/benches/r.inc
    lock::deck $ring $tmp/2.3 H N
} -returnCodes error -match glob -result {missing file */benches/r.inc}

test lock-3.1 {a netlist that brings c_stage (its extraction) is refused} -body {
    put $tmp/3.1/cells.spice "* cells\n.subckt tg_dff D CK Q QB VDD VSS\n.ends\n .SUBCKT C_STAGE F RB\n.ends\n"
    lock::check_netlist $tmp/3.1/cells.spice
} -returnCodes error -match glob -result {*cells.spice defines C_STAGE, which the lock bench takes from its schematic*}

test lock-3.2 {a netlist of tg_dff alone passes} -body {
    put $tmp/3.2/cells.spice "* cells\n.subckt tg_dff D CK Q QB VDD VSS\n.ends\n"
    lock::check_netlist $tmp/3.2/cells.spice
} -result {}

test lock-4.1 {run outside signoff, the command exits non-zero naming the missing variable} -body {
    set code [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
        [info nameofexecutable] $script 2>@1} out]
    list $code $out
} -match glob -result {1 {lock.tcl: SIGNOFF_DIR is not set*}}

file delete -force $tmp
cleanupTests
