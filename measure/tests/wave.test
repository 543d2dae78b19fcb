# Tests of the helpers in measure/wave.tcl.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. wave.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-wave-[pid]]
file delete -force $tmp
file mkdir $tmp

proc put {name text} {
    set f [open [file join $::tmp $name] w]
    puts -nonewline $f $text
    close $f
    return [file join $::tmp $name]
}

set good [put good.dat " time           vdd            a\n\
 0.0000000e+00  1.8000000e+00  0.0000000e+00\n\
 1.0000000e-09  1.8000000e+00 -2.0000000e-01\n\
 2.0000000e-09  1.8000000e+00  1.6000000e+00\n"]

test wave-1.1 {columns are found by name, in any order} -body {
    set d [wave::read $good {a vdd}]
    list [dict keys $d] [dict get $d a] [lindex [dict get $d time] end]
} -result {{time a vdd} {0.0000000e+00 -2.0000000e-01 1.6000000e+00} 2.0000000e-09}

test wave-1.2 {crossings interpolate against half of the supply column at each sample} -body {
    # a rises 0 -> 2 V over 1 ns while the supply falls 2 -> 1.6 V: a = vdd / 2 at 0.4545 ns.
    set t {0 1e-9 2e-9 3e-9}
    set a {0 2 2 0}
    set s {2 1.6 1.6 1.6}
    list [lmap x [wave::crossings $t $a $s rise] {format %.4f [expr {$x * 1e9}]}] \
         [lmap x [wave::crossings $t $a $s fall] {format %.4f [expr {$x * 1e9}]}] \
         [llength [wave::crossings $t $a $s both]]
} -result {0.4545 2.6000 2}

test wave-1.3 {a sample exactly at the threshold counts as low} -body {
    wave::crossings {0 1 2 3} {0 0.9 1.8 0.9} {1.8 1.8 1.8 1.8} both
} -result {1.0 3.0}

test wave-1.4 {interpolation at a time, and outside the data} -body {
    list [wave::at {0 1 2} {0 10 30} 1.5] [catch {wave::at {0 1 2} {0 10 30} 2.5} msg] $msg
} -result {20.0 1 {time 2.5 lies outside the data}}

test wave-1.5 {worst deviation in both orders} -body {
    list [wave::maxdev {10 15 7} 10] [wave::maxdev {10 13 5} 10]
} -result {5.0 5.0}

test wave-1.6 {release is the falling crossing of rst; it must not cross again} -body {
    list [wave::release {0 1 2 3} {1.8 1.8 0 0} {1.8 1.8 1.8 1.8}] \
         [catch {wave::release {0 1 2 3} {1.8 0 1.8 0} {1.8 1.8 1.8 1.8}} m1] $m1 \
         [catch {wave::release {0 1 2} {0 0 0} {1.8 1.8 1.8}} m2] $m2
} -result {1.5 1 {rst crosses 50% again after release} 1 {rst never falls through 50%}}

# Each bad file and the start of its message.
foreach {n text msg} {
    1 " tim vdd\n 0 1\n 1 1\n" "header does not begin with time"
    2 " time vdd\n 0 1\n 1 1 1\n" "line 3 has 3 fields, header has 2"
    3 " time vdd\n 0 1\n 1 nan\n" "line 3: non-numeric field 'nan'"
    4 " time vdd\n 0 1\n\n 1 1\n" "line 3 is empty"
    5 " time vdd\n 0 1\n" "fewer than 2 samples"
    6 " time vdd vdd\n 0 1 1\n 1 1 1\n" "repeated column name in header"
    7 " time vdd\n 0 1\n 0 1\n" "line 3: time 0 does not increase"
    8 " time vdd\n 0 1\n 1 0x1\n" "line 3: non-numeric field '0x1'"
} {
    test wave-2.$n "a bad file: $msg" -body {
        set p [put bad$n.dat $text]
        list [catch {wave::read $p vdd} m] [string map [list "$p: " ""] $m]
    } -result [list 1 $msg]
}

test wave-2.9 {a missing file and a missing column} -body {
    list [catch {wave::read $tmp/none.dat vdd} m1] [string map [list $tmp/ ""] $m1] \
         [catch {wave::read $good {vdd b}} m2] [string map [list $tmp/ ""] $m2]
} -result {1 {missing data file none.dat} 1 {good.dat: no column 'b'}}

test main-1 {a post script's body runs when it is started, not when another script sources it} -body {
    set wavetcl [file join [file dirname [file normalize [info script]]] .. wave.tcl]
    put post.tcl "source $wavetcl\nset ::ran 0\nwave::main \[info script\] { set ::ran 1; error {body failed} }\n"
    set ::ran -1
    source [file join $tmp post.tcl]
    set code [catch {exec [info nameofexecutable] [file join $tmp post.tcl] 2>@1} msg]
    list $::ran $code [lindex [split $msg \n] 0]
} -result {0 1 {post.tcl: body failed}}

file delete -force $tmp
cleanupTests
