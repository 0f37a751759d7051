# edge.test: a transition is the time of the output's final edge, not of a glitch before it.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The time between thresholds of a waveform's final edge after t0 (ps): the first crossing of
# the far threshold, and the last crossing of the start threshold before it, each
# interpolated between samples. samples is a flat list of time and value.
proc final_edge_ps {samples t0 v_start v_far} {
    set falling [expr {$v_start > $v_far}]
    set t {}
    set v {}
    foreach {ts vs} $samples {
        if {$ts >= $t0} { lappend t $ts; lappend v $vs }
    }
    set crossing {{t v k level falling} {
        set a [lindex $v $k-1]
        set b [lindex $v $k]
        if {$falling ? ($a > $level && $b <= $level) : ($a < $level && $b >= $level)} {
            set ta [lindex $t $k-1]
            return [expr {$ta + ($level - $a) * ([lindex $t $k] - $ta) / ($b - $a)}]
        }
        return ""
    }}
    set t_far ""
    for {set k 1} {$k < [llength $v]} {incr k} {
        set t_far [apply $crossing $t $v $k $v_far $falling]
        if {$t_far ne ""} break
    }
    if {$t_far eq ""} { error "the waveform never reaches $v_far V after $t0 s" }
    for {set j $k} {$j >= 1} {incr j -1} {
        set t_start [apply $crossing $t $v $j $v_start $falling]
        if {$t_start ne ""} { return [expr {($t_far - $t_start) * 1e12}] }
    }
    error "the waveform never leaves $v_start V before it reaches $v_far V"
}

# The samples of one vector written by ngspice's wrdata: time and value on each line.
proc wrdata_samples {path} {
    set out {}
    foreach line [split [::udlibtk::read_file $path] \n] {
        if {[llength $line] == 2} { lappend out {*}$line }
    }
    if {[llength $out] < 4} { error "$path holds no waveform" }
    return $out
}

# One committed table entry: cell, output, related pin, when, table, row, column.
proc committed_entry {path output related when table i1 i2} {
    set L ::udlibtk::liberty
    set cell [lindex [${L}::groups [${L}::read_lib $path] cell] 0]
    set pin [lindex [${L}::groups $cell pin $output] 0]
    foreach t [${L}::groups $pin timing] {
        if {[string trim [${L}::attr $t related_pin] \"] eq $related && [string trim [${L}::attr $t when ""] \"] eq $when} {
            set rows [${L}::rows [${L}::complex [lindex [${L}::groups $t $table] 0] values]]
            return [lindex $rows $i1 $i2]
        }
    }
    error "$path: no timing group of $output from $related when $when"
}

# A waveform given as PWL pairs, run with the project's own end and transition measures of
# one edge; returns what ngspice printed for them.
proc pwl_measure {name pairs edge} {
    set dir [scratch edge_$name]
    set pwl [join [lmap {t v} $pairs {list ${t}p $v}] " "]
    set values [dict create TD 1e-9 V_LOW 0.07 V_HIGH 0.63]
    set far [expr {$edge eq "rise" ? "V_LOW" : "V_HIGH"}]
    set deck [join [list "pwl edge" "V1 Y 0 PWL($pwl)" ".control" "tran 0.5p 3n" \
        [::udlibtk::deck::measure_line ${edge}_end Y [dict remove $values $far]] \
        [::udlibtk::deck::measure_line ${edge}_transition Y $values] ".endc" ".end"] \n]
    set lines [::udlibtk::ngspice::run $deck $dir]
    return [::udlibtk::ngspice::values $lines "pwl $name"]
}

# PWL pairs in ps as samples in seconds.
proc seconds {pairs} {
    set out {}
    foreach {t v} $pairs { lappend out [expr {$t * 1e-12}] $v }
    return $out
}

# Falling: 0.70 V, a dip to 0.595 V at 1.006 ns (below 0.63 V) and back to 0.706 V, then the
# edge from 0.706 V at 1.020 ns to 0 V at 1.040 ns. By hand: 0.63 V at
# 1.020 + 0.020 x 0.076 / 0.706 = 1.022153 ns, 0.07 V at 1.020 + 0.020 x 0.636 / 0.706 =
# 1.038017 ns: 15.864 ps. The glitch's crossing, 1.004 ns, would give 34.017 ps.
set ::falling_glitch {0 0.7 1000 0.7 1006 0.595 1012 0.706 1020 0.706 1040 0.0 3000 0.0}
# Rising, its mirror about 0.35 V.
set ::rising_glitch {0 0.0 1000 0.0 1006 0.105 1012 -0.006 1020 -0.006 1040 0.7 3000 0.7}

test edge-measure-falling-glitch {the fall measure times the final edge of a waveform whose glitch crosses the start threshold and comes back} -body {
    set v [pwl_measure falling $::falling_glitch fall]
    format %.3f [expr {[dict get $v fall_transition_y] * 1e12}]
} -result 15.864

test edge-measure-rising-glitch {the rise measure times the final edge of the mirrored waveform} -body {
    set v [pwl_measure rising $::rising_glitch rise]
    format %.3f [expr {[dict get $v rise_transition_y] * 1e12}]
} -result 15.864

test edge-measure-glitch-just-past {a dip just past the start threshold (0.6299 V) is left out of the edge as well} -body {
    set v [pwl_measure just_past {0 0.7 1000 0.7 1006 0.6299 1012 0.706 1020 0.706 1040 0.0 3000 0.0} fall]
    format %.3f [expr {[dict get $v fall_transition_y] * 1e12}]
} -result 15.864

test edge-measure-no-glitch {without the glitch the measure is the plain 10%-to-90% time} -body {
    set v [pwl_measure plain {0 0.7 1020 0.7 1040 0.0 3000 0.0} fall]
    format %.3f [expr {[dict get $v fall_transition_y] * 1e12}]
} -result 16.000

test edge-measure-glitch-only {a glitch that never reaches the far threshold gives no transition: the point fails} -body {
    pwl_measure glitch_only {0 0.7 1000 0.7 1006 0.595 1012 0.7 3000 0.7} fall
} -returnCodes error -match glob -result {*fall_end_y*}

test edge-final-edge-by-hand {the bench's own reading of a waveform: the final edge, not the glitch} -body {
    list [format %.3f [final_edge_ps [seconds $::falling_glitch] 1e-9 0.63 0.07]] \
        [format %.3f [final_edge_ps [seconds $::rising_glitch] 1e-9 0.07 0.63]]
} -result {15.864 15.864}

test edge-final-edge-never-reaches {a waveform that never reaches the far threshold is an error, not a time} -body {
    final_edge_ps {0 0.7 1e-9 0.7 2e-9 0.5 3e-9 0.7} 0 0.63 0.07
} -returnCodes error -result {the waveform never reaches 0.07 V after 0 s}

# FAx1 R tt, CI to SN with A high and B low, at 5 ps and 0.72 fF (SN and CON each loaded so):
# as CI falls, SN dips below 0.63 V and comes back before its falling edge. The committed fall_transition and
# rise_transition against the 10%-to-90% time of SN's final edge in the same deck, read from
# its waveform, within 5% or 2 ps.
test edge-fax1-r-tt-sn-final-edge {FAx1 R tt SN's committed slews from CI (A high, B low, 5 ps, 0.72 fF) are its final edge's 10%-to-90% times} -body {
    set cell FAx1_ASAP7_75t_R
    set dir [scratch edge_fax1]
    set job [::udlibtk::characterise::job $cell tt $dir]
    set p [::udlibtk::characterise::find_point [::udlibtk::characterise::points $job] CI_A1B0_0_0 $cell]
    if {[dict get $p slew_ps] != 5 || [dict get $p load_ff] != 0.72} {
        error "point CI_A1B0_0_0 is at [dict get $p slew_ps] ps and [dict get $p load_ff] fF"
    }
    set block [dict get $p block]
    if {![regsub -line {^(tran .*)$} $block "\\1\nwrdata sn.txt v(SN)" block]} { error "no tran line" }
    set deck [::udlibtk::deck::with_points [::udlibtk::characterise::head_of $job $p] [list $block]]
    ::udlibtk::ngspice::run $deck $dir
    set samples [wrdata_samples [file join $dir sn.txt]]
    set timing [dict get $p timing]
    # CI rises first and SN follows it (positive unate in this state); then both fall.
    if {[dict get $p run outputs SN] ne "positive_unate"} { error "SN is [dict get $p run outputs SN] here" }
    set out {}
    foreach {table t0 v_start v_far} [list rise_transition [dict get $timing tr0] 0.07 0.63 \
                                           fall_transition [dict get $timing tf0] 0.63 0.07] {
        set edge [final_edge_ps $samples $t0 $v_start $v_far]
        set entry [committed_entry [file join $::root liberty tt $cell.lib] SN CI "(A * !B)" $table 0 0]
        set bound [expr {max(0.05 * $edge, 2.0)}]
        lappend out [expr {abs($entry - $edge) <= $bound ? "$table within" : "$table $entry ps against the edge's [format %.2f $edge] ps"}]
    }
    set out
} -result {{rise_transition within} {fall_transition within}}

cleanupTests
