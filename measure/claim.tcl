# measure/claim.tcl -- the entropy claim, K and the health test's cutoffs from signoff's values.csv.
#   tclsh measure/claim.tcl -source TEXT ?-params FILE? ?-corners FILE? VALUES.csv ?VALUES.csv ...?
# Writes rtl/health_params.svh and tb/health_corners.svh (or FILEs); doc/benches/health.md.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure entropy.tcl]

namespace eval claim {
    # Rows of signoff/entropy.toml read here, with their units: per range, the model's sigma_acc a
    # clock and period, and the sampled OUT duty of the whole-circuit benches.
    variable rows {
        sigma_fast {model_sigma_acc_fast fs}
        sigma_slow {model_sigma_acc_slow fs}
        period_fast {model_period_fast ps}
        period_slow {model_period_slow ps}
        duty_fast {out_duty_fast %}
        duty_slow {out_duty_slow %}
    }
    variable target 0.2      ;# bits a test sample that K aims at (architecture, entropy budget)
    variable kmin 20
    variable kmax 2000
    variable window 1024     ;# APT window W
    variable typical tt      ;# the corner whose parameters the bench runs as typical
}

# Every line of every csv: a dict (row, where) -> {value unit file}.
proc claim::read_csv {files} {
    set values [dict create]
    foreach file $files {
        set f [open $file r]
        set lines [split [string trimright [read $f] \n] \n]
        close $f
        if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
            error "$file: not a values.csv (header \"[lindex $lines 0]\")"
        }
        set n 1
        foreach line [lrange $lines 1 end] {
            incr n
            set line [string trimright $line \r]
            set fields [split $line ,]
            if {[llength $fields] != 5} { error "$file:$n: not 5 fields: \"$line\"" }
            lassign $fields row where value unit netlist
            if {$row eq "" || $where eq ""} { error "$file:$n: empty row or corner: \"$line\"" }
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$file:$n: value is not a number: \"$line\""
            }
            if {[dict exists $values [list $row $where]]} {
                error "$file:$n: $row at $where given twice"
            }
            dict set values [list $row $where] [list $value $unit $file]
        }
    }
    return $values
}

# The value of ROW at WHERE in the unit UNIT, or an error naming what is missing.
proc claim::get {values row where unit} {
    if {![dict exists $values [list $row $where]]} { error "missing row $row at $where" }
    lassign [dict get $values [list $row $where]] value u file
    if {$u ne $unit} { error "$file: $row at $where in \"$u\", expected \"$unit\"" }
    return $value
}

# Entries of the claim: {corner where range sigma_ps period_ps duty}, one a corner (and a mismatch
# sample, where the csv has sigma_acc rows of samples) and range. A sample's period is its own row
# where there is one, else its corner's; the duty is always its corner's.
proc claim::entries {values} {
    variable rows
    set corners {}
    dict for {key v} $values {
        lassign $key row where
        dict for {name spec} $rows {
            if {[lindex $spec 0] eq $row && [llength $where] == 1 && $where ni $corners} {
                lappend corners $where
            }
        }
    }
    if {![llength $corners]} { error "no corner has the claim's rows ([join [dict values $rows] {, }])" }
    set out {}
    foreach corner $corners {
        foreach range {fast slow} {
            lassign [dict get $rows sigma_$range] srow sunit
            lassign [dict get $rows period_$range] prow punit
            lassign [dict get $rows duty_$range] drow dunit
            set duty [expr {[get $values $drow $corner $dunit] / 100.0}]
            if {$duty < 0 || $duty > 1} { error "$drow at $corner is not a share: [expr {100 * $duty}] %" }
            set wheres [list $corner]
            dict for {key v} $values {
                lassign $key row where
                if {$row eq $srow && $where ne $corner && [lindex $where 0] eq $corner} { lappend wheres $where }
            }
            foreach where $wheres {
                set sigma [expr {[get $values $srow $where $sunit] / 1000.0}]
                set pwhere [expr {[dict exists $values [list $prow $where]] ? $where : $corner}]
                set period [get $values $prow $pwhere $punit]
                if {$sigma <= 0 || $period <= 0} { error "$srow or $prow at $where is not positive" }
                lappend out [list $corner $where $range $sigma $period $duty]
            }
        }
    }
    return $out
}

# Per entry at K: {estimate jitter}: hmin(sigma sqrt(K), T, duty) / 2 and, for the jitter alone,
# hmin(sigma sqrt(K), T, 0.5) / 2.
proc claim::estimates {entries K} {
    set out {}
    foreach e $entries {
        lassign $e corner where range sigma period duty
        set s [expr {$sigma * sqrt($K)}]
        lappend out [list [expr {[entropy::hmin $s $period $duty] / 2.0}] \
                          [expr {[entropy::hmin $s $period 0.5] / 2.0}]]
    }
    return $out
}

# Least over the entries of the estimate (0) or the jitter part (1) at K.
proc claim::least {entries K which} {
    set m {}
    foreach x [estimates $entries $K] {
        set v [lindex $x $which]
        if {$m eq {} || $v < $m} { set m $v }
    }
    return $m
}

# Least K in kmin..kmax with least(K, which) >= goal, by bisection (both parts grow with K), or {}.
proc claim::smallest_k {entries which goal} {
    variable kmin
    variable kmax
    if {[least $entries $kmax $which] < $goal} { return {} }
    if {[least $entries $kmin $which] >= $goal} { return $kmin }
    set lo $kmin
    set hi $kmax
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[least $entries $mid $which] >= $goal} { set hi $mid } else { set lo $mid }
    }
    return $hi
}

# The claim: a dict of K, H, cutoffs, cap and the entries' estimates at K.
proc claim::make {values} {
    variable target
    variable window
    variable kmax
    set entries [entries $values]
    set cap {}
    foreach e $entries {
        set c [entropy::bias_cap [lindex $e 5]]
        if {$cap eq {} || $c < $cap} { set cap $c }
    }
    # K: the least that gives the claim 0.2 bits; failing that (the bias keeps the estimate below
    # 0.2), the least that brings the jitter part up to min(0.2, cap); failing both (too little
    # jitter), K = kmax and the lower claim it gives, with the aim printed as unmet.
    set rule estimate
    set K [smallest_k $entries 0 $target]
    if {$K eq {}} {
        set rule jitter
        set goal [expr {$cap < $target ? $cap : $target}]
        set K [smallest_k $entries 1 $goal]
        if {$K eq {}} {
            set rule limit
            set K $kmax
        }
    }
    set est [estimates $entries $K]
    set H {}
    set worst {}
    foreach e $entries x $est {
        if {$H eq {} || [lindex $x 0] < $H} { set H [lindex $x 0]; set worst $e }
    }
    if {$cap < $H} { set H $cap }
    if {$H <= 0} { error "the claim is 0 bits" }
    set apt [entropy::apt_cutoff $H $window]
    # Below about 0.0195 bits the APT cutoff passes its window: a test that can never fire.
    if {$apt > $window} {
        error [format "claim %.5f bits at K = %d: the APT cutoff %d passes its window of %d" $H $K $apt $window]
    }
    return [dict create K $K H $H cap $cap rule $rule worst $worst entries $entries est $est \
                rct [entropy::rct_cutoff $H] apt $apt window $window]
}

# The entry of CORNER's nominal run in RANGE.
proc claim::nominal {claim corner range} {
    foreach e [dict get $claim entries] {
        if {[lindex $e 1] eq $corner && [lindex $e 2] eq $range} { return $e }
    }
    error "no $range entry at $corner"
}

# The typical corner and the slowest one (the longest nominal fast period).
proc claim::bench_corners {claim} {
    variable typical
    nominal $claim $typical fast
    set slowest {}
    set longest 0
    foreach e [dict get $claim entries] {
        lassign $e corner where range sigma period
        if {$where eq $corner && $range eq "fast" && $period > $longest} {
            set longest $period
            set slowest $corner
        }
    }
    return [list $typical $slowest]
}

proc claim::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $path.tmp $path
}

# TEXT as // comment lines of at most about 100 characters.
proc claim::comment {text} {
    set out {}
    set line "//"
    foreach word [split $text " "] {
        if {[string length $line] + [string length $word] > 99 && $line ne "//"} {
            append out $line \n
            set line "//"
        }
        append line " " $word
    }
    return "$out$line\n"
}

proc claim::header {what source files} {
    return "// $what: generated by measure/claim.tcl, do not edit.\n[comment "From $source ([join $files {, }])."]"
}

proc claim::params_text {claim source files} {
    lassign [dict get $claim worst] corner where range sigma period duty
    set t [header "Decimation and cutoffs of the health test" $source $files]
    append t [format "// Claim %.4f bits a test sample: least over corners, samples and ranges of\n" [dict get $claim H]]
    append t [format "// hmin(sigma_acc sqrt(K), T, duty) / 2, at %s %s (sigma_acc %.1f fs, T %.1f ps, duty %.3f);\n" \
                  $where $range [expr {1000 * $sigma}] $period $duty]
    append t [format "// bias cap %.4f bits; K by the %s rule; cutoffs at alpha = 2^-20 (SP 800-90B 4.4.1, 4.4.2).\n" \
                  [dict get $claim cap] [dict get $claim rule]]
    append t [format "`define HT_H_CLAIM    %.12f\n" [dict get $claim H]]
    append t [format "`define HT_K          %d\n" [dict get $claim K]]
    append t [format "`define HT_RCT_CUTOFF %d\n" [dict get $claim rct]]
    append t [format "`define HT_APT_WINDOW %d\n" [dict get $claim window]]
    append t [format "`define HT_APT_CUTOFF %d\n" [dict get $claim apt]]
    return $t
}

proc claim::corners_text {claim source files} {
    lassign [bench_corners $claim] typ slowest
    set t [header "Model parameters of the health bench's streams" $source $files]
    append t "// Nominal runs of the typical corner and of the slowest (longest fast period), both ranges.\n"
    foreach {tag corner} [list TYP $typ SLOWEST $slowest] {
        append t [format "`define HC_%s_CORNER \"%s\"\n" $tag $corner]
        foreach range {fast slow} {
            lassign [nominal $claim $corner $range] c w r sigma period duty
            set R [string toupper $range]
            append t [format "`define HC_%s_%s_T_PS %.3f\n" $tag $R $period]
            append t [format "`define HC_%s_%s_DUTY %.6f\n" $tag $R $duty]
            append t [format "`define HC_%s_%s_SIGMA_CLK_FS %.3f\n" $tag $R [expr {1000 * $sigma}]]
        }
    }
    return $t
}

proc claim::main {argv} {
    variable typical
    variable target
    variable kmax
    set source {}
    set params [file join $::root rtl health_params.svh]
    set corners [file join $::root tb health_corners.svh]
    set files {}
    while {[llength $argv]} {
        set argv [lassign $argv a]
        switch -- $a {
            -source  { set argv [lassign $argv source] }
            -params  { set argv [lassign $argv params] }
            -corners { set argv [lassign $argv corners] }
            default {
                if {[string match -* $a]} { error "unknown option $a" }
                lappend files $a
            }
        }
    }
    if {$source eq ""} { error "-source TEXT (the run that made the csv) is required" }
    if {![llength $files]} { error "no values.csv given" }
    set claim [make [read_csv $files]]
    # Print the per-entry estimates at K, then the claim.
    set K [dict get $claim K]
    foreach e [dict get $claim entries] x [dict get $claim est] {
        lassign $e corner where range sigma period duty
        set tag [string map {{ } _} "${range}_$where"]
        puts [format "estimate_%s = %.6f" $tag [lindex $x 0]]
        puts [format "jitter_%s = %.6f" $tag [lindex $x 1]]
        puts [format "cap_%s = %.6f" $tag [entropy::bias_cap $duty]]
    }
    lassign [dict get $claim worst] corner where range
    puts "worst: $range range at $where"
    puts "rule: [dict get $claim rule]"
    if {[dict get $claim rule] eq "limit"} {
        puts [format "aim unmet: no K up to %d brings the jitter part to %.4f bits (%.4f at K = %d)" \
                  $kmax [expr {min($target, [dict get $claim cap])}] [least [dict get $claim entries] $kmax 1] $kmax]
    }
    puts [format "claim_bits = %.6f" [dict get $claim H]]
    puts [format "bias_cap_bits = %.6f" [dict get $claim cap]]
    puts "k = $K"
    puts "rct_cutoff = [dict get $claim rct]"
    puts "apt_cutoff = [dict get $claim apt]"
    puts "apt_window = [dict get $claim window]"
    set ptext [params_text $claim $source $files]
    set ctext [corners_text $claim $source $files]
    write_file $params $ptext
    write_file $corners $ctext
}

if {[catch {claim::main $argv} msg]} {
    puts stderr "claim.tcl: $msg"
    exit 1
}
