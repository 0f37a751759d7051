# measure.tcl: a point's printed measures, checked and turned into Liberty values.

namespace eval ::udlibtk::measure {}

# The names of a block's measures, lower case as ngspice prints them.
proc ::udlibtk::measure::names {block} {
    set out {}
    foreach {- name} [regexp -all -inline -line {^meas tran (\S+) } $block] { lappend out [string tolower $name] }
    return $out
}

# Every .measure of a point's block printed its value: a measure that printed nothing is an
# error naming the deck and the measure's line, and the point is not stored.
proc ::udlibtk::measure::check_printed {pid block lines deck deck_text} {
    set values [::udlibtk::ngspice::values $lines "point $pid of $deck"]
    foreach name [names $block] {
        if {![dict exists $values $name]} {
            # The line of this point's own measure: the first after its begin marker.
            set deck_lines [split $deck_text \n]
            set begin [lsearch -exact $deck_lines "echo udl point $pid begin"]
            set n [lsearch -start [expr {max($begin, 0)}] -regexp $deck_lines "(?i)^meas tran $name "]
            set at [expr {$n >= 0 ? "$deck:[expr {$n + 1}]" : $deck}]
            error "udlibtk: point $pid: measure $name printed no value at $at"
        }
    }
}

# The value of one measure, by its name in the deck; missing is an error.
proc ::udlibtk::measure::value {values name origin} {
    set key [string tolower $name]
    if {![dict exists $values $key]} { error "udlibtk: $origin: measure $name is missing" }
    return [dict get $values $key]
}

# The printed line of one measure, as ngspice wrote it, or "".
proc ::udlibtk::measure::printed_line {lines name} {
    set key [string tolower $name]
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s+=} $line -> n] && $n eq $key} { return [string trim $line] }
    }
    return ""
}

# A delay or slew is its target time less its trigger time, both printed on its line: a
# value that is not (an edited exponent, a cut line) is an error.
proc ::udlibtk::measure::check_times {lines name seconds origin} {
    set line [printed_line $lines $name]
    if {![regexp {targ=\s*(\S+)\s+trig=\s*(\S+)} $line -> target trigger]
        || ![string is double -strict $target] || ![string is double -strict $trigger]} {
        error "udlibtk: $origin: $name has no trigger and target times on its line '$line'"
    }
    # Each time is printed to 7 significant digits.
    if {abs($seconds - ($target - $trigger)) > 2e-6 * (abs($target) + abs($trigger))} {
        error "udlibtk: $origin: $name = $seconds s is not its target less its trigger time\
            ($target - $trigger s)"
    }
}

# The Liberty values of a point, checked: every measure present, finite and physical, and
# each output settled at both rails. Returns a dict: output -> {cell_rise cell_fall
# rise_transition fall_transition} in ps, and cap -> {rise fall} in fF.
proc ::udlibtk::measure::point_values {lines origin run logic header settings} {
    set values [::udlibtk::ngspice::values $lines $origin]
    set vdd [dict get $logic vdd_v]
    set settle_frac [dict get $settings settle_frac]
    set derate [expr {double([dict get $header slew_derate])}]
    set out [dict create]
    dict for {o sense} [dict get $run outputs] {
        set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set name [::udlibtk::deck::measure_name $table $o]
            set seconds [value $values $name $origin]
            check_times $lines $name $seconds $origin
            set ps [expr {$seconds * 1e12}]
            # A delay can be below zero, where a slow input edge lets the output cross its
            # threshold first; a transition cannot.
            if {[string match *_transition $table] ? ($ps <= 0 || $ps > 1e6) : (abs($ps) > 1e6)} {
                error "udlibtk: $origin: $name = $ps ps is outside the physical range"
            }
            if {[string match *_transition $table]} { set ps [expr {$ps / $derate}] }
            dict set out $o $table $ps
        }
        # Settled: the output starts, turns and ends within settle_frac of its rails.
        set start [expr {$first eq "rise" ? 0.0 : $vdd}]
        set turn [expr {$vdd - $start}]
        foreach {quantity want} [list level_start $start level_turn $turn level_end $start] {
            set name [::udlibtk::deck::measure_name $quantity $o]
            set got [value $values $name $origin]
            if {abs($got - $want) > $settle_frac * $vdd} {
                error "udlibtk: $origin: output $o has not settled ($name = $got V, rail $want V)"
            }
        }
    }
    # Pin capacitance by charge over swing (fF): the charge the input source gives while
    # rising and takes back while falling.
    set input [dict get $run input]
    set charge_rise [value $values [::udlibtk::deck::measure_name rise_capacitance $input] $origin]
    set charge_fall [value $values [::udlibtk::deck::measure_name fall_capacitance $input] $origin]
    set cap_rise [expr {-$charge_rise / $vdd * 1e15}]
    set cap_fall [expr {$charge_fall / $vdd * 1e15}]
    if {$cap_rise <= 0 || $cap_fall <= 0} {
        error "udlibtk: $origin: input charge has the wrong sign (rise $charge_rise C, fall $charge_fall C)"
    }
    dict set out cap [dict create rise $cap_rise fall $cap_fall]
    return $out
}
