# measure/ripple.tcl -- post script of the supply-ripple bench; doc/benches/ripple.md.

source [file join [file dirname [file normalize [info script]]] wave.tcl]

# Mean and spread (percent) of the periods of SIG, crossing half of SUPPLY.
proc ripple_periods {path d sig supply from} {
    set t [dict get $d time]
    set rises [wave::since [wave::crossings $t [dict get $d $sig] [dict get $d $supply] rise] $from]
    set periods [wave::diffs $rises]
    if {[llength $periods] < 10} {
        error "$path: [llength $periods] periods of $sig from release + 30 ns, need at least 10"
    }
    set mean [wave::mean $periods]
    wave::running "$path: $sig" $rises [lindex $t end] $mean
    return [list $mean [expr {100.0 * [wave::maxdev $periods $mean] / $mean}]]
}

wave::main [info script] {
    set path [file join [wave::datadir $argv] ripple.dat]
    set d [wave::read $path {rst vstr viro p12 y}]
    set rel [wave::release [dict get $d time] [dict get $d rst] [dict get $d vstr]]
    lassign [ripple_periods $path $d p12 vstr [expr {$rel + 30e-9}]] pstr sstr
    lassign [ripple_periods $path $d y viro [expr {$rel + 30e-9}]] piro siro
    # Below 1e-4 % the spread is under the resolution of 7-digit data: taken as zero.
    if {$siro < 1e-4} {
        error "$path: spread of y is zero, no ratio"
    }
    wave::figure spread_str_pct $sstr
    wave::figure spread_iro_pct $siro
    wave::figure freq_str_mhz [expr {1e-6 / $pstr}]
    wave::figure freq_iro_mhz [expr {1e-6 / $piro}]
    wave::figure spread_ratio [expr {$sstr / $siro}]
}
