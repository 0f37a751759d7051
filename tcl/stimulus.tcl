# stimulus.tcl: the input waveform, the transient's window and its maximum step.
#
# The window and the step are counts: the edges stand n_tau estimated output time constants
# apart, and the maximum step is 1/n_step of that time constant. The estimate comes from the
# cell's DC drive currents and its extracted capacitance, so no point needs a trial run.

namespace eval ::udlibtk::stimulus {
    # The step settings of every deck. n_tau: e^-12 settles to 6 ppm on the estimate, and
    # the settle check still refuses a point that has not settled. n_step: 40 moved a fall
    # slew of XOR2xp5 by 0.28% against 80, and 80 moved it 0.04% against 160. settle_frac:
    # settled means within this share of VDD of the rail. n_lead: time before the first
    # edge, in maximum steps. n_limit: a transient stops after this multiple of the points
    # that the maximum step alone gives; 5,450 points of the committed cells and the study
    # took at most 1.083 times that many (logs of 2026-12-23).
    variable defaults {n_tau 12 n_step 80 settle_frac 0.01 n_lead 20 n_limit 2}
}

proc ::udlibtk::stimulus::settings {} {
    variable defaults
    return $defaults
}

# Times of the driver waveform for a slew (ps): the row of that slew, or rows interpolated
# linearly between the two nearest slews; outside the table's slews is an error.
proc ::udlibtk::stimulus::waveform_times {waveform slew_ps} {
    lassign $waveform slews volts rows
    set n [llength $slews]
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $slews $i]
        if {abs($s - $slew_ps) <= 1e-9 * $s} { return [lindex $rows $i] }
        if {$i > 0 && $slew_ps > [lindex $slews $i-1] && $slew_ps < $s} {
            set s0 [lindex $slews $i-1]
            set f [expr {($slew_ps - $s0) / double($s - $s0)}]
            return [lmap a [lindex $rows $i-1] b [lindex $rows $i] {expr {$a + $f * ($b - $a)}}]
        }
    }
    error "udlibtk: slew $slew_ps ps lies outside the driver waveform's slews ($slews)"
}

# Sum of the extracted capacitance of the flattened cell, in F.
proc ::udlibtk::stimulus::cell_cap_f {cell flavour} {
    set sum 0.0
    foreach line [::udlibtk::netlist::flatten $cell $flavour] {
        if {[string match -nocase c* $line]} {
            set v [lindex $line 3]
            if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> number unit]} {
                error "udlibtk: $cell: capacitor value '$v' is not a number"
            }
            set scale [dict get {f 1e-15 p 1e-12 a 1e-18 n 1e-9 "" 1.0} [string tolower $unit]]
            set sum [expr {$sum + $number * $scale}]
        }
    }
    return $sum
}

# The estimated output time constant of a run at a load (s): the slowest of the drive
# resistances of its outputs' final states, (VDD/2)/I at VDD/2, times the load plus the
# cell's own extracted capacitance; and the cell's slowest such resistance times its own
# capacitance, for the stages inside it.
proc ::udlibtk::stimulus::tau_s {logic run load_f cell_cap_f} {
    set vdd [dict get $logic vdd_v]
    set inputs [dict get $logic inputs]
    set r_max 0.0
    foreach bit {0 1} {
        set v [::udlibtk::logic::vector_index $inputs [dict merge [dict get $run state] [dict create [dict get $run input] $bit]]]
        foreach o [dict keys [dict get $run outputs]] {
            set r [expr {$vdd / 2.0 / [lindex [dict get $logic drive $o] $v]}]
            set r_max [expr {max($r_max, $r)}]
        }
    }
    set r_cell 0.0
    foreach o [dict get $logic outputs] {
        foreach i [dict get $logic drive $o] { set r_cell [expr {max($r_cell, $vdd / 2.0 / $i)}] }
    }
    return [expr {$r_max * ($load_f + $cell_cap_f) + $r_cell * $cell_cap_f}]
}

# The timing of one point, times in s: the waveform rows (ps), the time constant, the
# maximum step, the two edges' start times, the stop time and the count limit of its points. The input's waveform corners
# are breakpoints, so a fast input edge is resolved whatever the step; an output faster than
# its input (a slow slew into a small load) needs the step of its own time constant.
proc ::udlibtk::stimulus::point_timing {settings header logic run slew_ps load_ff cell_cap_f} {
    set rise [waveform_times [dict get $header waveform_rise] $slew_ps]
    set fall [waveform_times [dict get $header waveform_fall] $slew_ps]
    set wave_rise_s [expr {[lindex $rise end] * 1e-12}]
    set wave_fall_s [expr {[lindex $fall end] * 1e-12}]
    set tau [tau_s $logic $run [expr {$load_ff * 1e-15}] $cell_cap_f]
    set tmax [expr {$tau / [dict get $settings n_step]}]
    set tr0 [expr {[dict get $settings n_lead] * $tmax}]
    set tf0 [expr {$tr0 + $wave_rise_s + [dict get $settings n_tau] * $tau}]
    set tstop [expr {$tf0 + $wave_fall_s + [dict get $settings n_tau] * $tau}]
    set limit [expr {int(ceil([dict get $settings n_limit] * $tstop / $tmax))}]
    return [dict create rise_ps $rise fall_ps $fall tau $tau tmax $tmax tr0 $tr0 tf0 $tf0 tstop $tstop \
        limit $limit]
}
