# characterise.test: defaults, interpolation, worst picks, the step and the per-point cache.
source [file join [file dirname [info script]] common.tcl]

proc xor_logic {} {
    set lines [split [::udlibtk::read_file [case xor2xp5_R_tt_logic.out]] \n]
    set d [::udlibtk::logic::read_output $lines {A B} {Y} 0.7 fixture]
    dict set d arcs [::udlibtk::logic::arcs $d]
    return $d
}

# Synthetic values on a 2 x 2 grid: every entry of a state's tables is base + 10*i1 + i2
# (+ 0.5 for the transitions), so the default's entries show which state they came from.
proc synthetic_group {base_of_state} {
    set logic [xor_logic]
    set h [::udlibtk::header::load R tt]
    set index [dict create Y {{5 10} {1 2}}]
    set points {}
    set values [dict create]
    foreach run [::udlibtk::logic::runs $logic] {
        set base [dict get $base_of_state [dict get $run id]]
        foreach i1 {0 1} {
            foreach i2 {0 1} {
                set pid "[dict get $run id]_${i1}_$i2"
                lappend points [dict create pid $pid run $run i1 $i1 i2 $i2]
                set x [expr {$base + 10 * $i1 + $i2}]
                dict set values $pid [dict create Y [dict create cell_rise $x cell_fall [expr {$x + 100}] \
                    rise_transition [expr {$x + 0.5}] fall_transition [expr {$x + 100.5}]] \
                    cap [dict create rise 1 fall 1]]
            }
        }
    }
    return [::udlibtk::timing::cell_group XOR2xp5_ASAP7_75t_R R $h $logic $index $points $values]
}

# The tables of a pin Y timing group of a related pin and when ("" for the default).
proc group_tables {cell related when} {
    set L ::udlibtk::liberty
    set y [lindex [${L}::groups $cell pin Y] 0]
    foreach t [${L}::groups $y timing] {
        if {[${L}::attr $t related_pin] eq "\"$related\"" || [${L}::attr $t related_pin] eq $related} {
            if {[${L}::attr $t when ""] eq $when} {
                set out [list sense [${L}::attr $t timing_sense]]
                foreach name {cell_rise cell_fall rise_transition fall_transition} {
                    lappend out $name [${L}::rows [${L}::complex [lindex [${L}::groups $t $name] 0] values]]
                }
                return $out
            }
        }
    }
    error "no timing group $related $when"
}

test char-default-xor-b-slower {XOR2xp5's A default is the entry-wise larger of its !B and B tables (B slower)} -body {
    set cg [synthetic_group {A_B0 20 A_B1 30 B_A0 0 B_A1 0}]
    set d [group_tables $cg A ""]
    list [dict get $d sense] [dict get $d cell_rise] [dict get $d fall_transition]
} -result {non_unate {{30 31} {40 41}} {{130.5 131.5} {140.5 141.5}}}

test char-default-xor-notb-slower {the same with !B slower: the other state's entries} -body {
    set cg [synthetic_group {A_B0 30 A_B1 20 B_A0 0 B_A1 0}]
    set d [group_tables $cg A ""]
    list [dict get $d sense] [dict get $d cell_rise] [dict get $d fall_transition]
} -result {non_unate {{30 31} {40 41}} {{130.5 131.5} {140.5 141.5}}}

test char-default-xor-mixed {where each state is slower at some entries, each entry takes the slower} -body {
    ::udlibtk::timing::table_max [list {{1 5} {3 2}} {{2 4} {3 9}}]
} -result {{2 5} {3 9}}

test char-default-xor-mixed-other-order {the same tables in the other order} -body {
    ::udlibtk::timing::table_max [list {{2 4} {3 9}} {{1 5} {3 2}}]
} -result {{2 5} {3 9}}

test char-state-groups {each side state keeps its own tables, sense, when and sdf_cond} -body {
    set cg [synthetic_group {A_B0 20 A_B1 30 B_A0 0 B_A1 0}]
    set notb [group_tables $cg A !B]
    set b [group_tables $cg A B]
    list [dict get $notb sense] [dict get $notb cell_rise] [dict get $b sense] [dict get $b cell_rise]
} -result {positive_unate {{20 21} {30 31}} negative_unate {{30 31} {40 41}}}

test char-default-sense {a default takes the states' common sense, else non_unate} -body {
    list [::udlibtk::timing::default_sense {positive_unate positive_unate}] \
        [::udlibtk::timing::default_sense {negative_unate positive_unate}] \
        [::udlibtk::timing::default_sense {positive_unate negative_unate}]
} -result {positive_unate non_unate non_unate}

test char-table-shapes {tables of different shapes are refused} -body {
    ::udlibtk::timing::table_max [list {{1 2}} {{1 2 3}}]
} -returnCodes error -match glob -result {*different shapes*}

# A driver waveform whose entries all differ: rows at slews 10, 20 and 40 ps.
set ::wf {{10 20 40} {0 0.5 1} {{0 7 13} {0 15 28} {0 33 61}}}

test char-waveform-on-grid {a slew on the grid takes its row} -body {
    ::udlibtk::stimulus::waveform_times $::wf 20
} -result {0 15 28}

test char-waveform-off-grid-last {a slew in the last interval interpolates its two rows} -body {
    lmap x [::udlibtk::stimulus::waveform_times $::wf 30] {format %.3f $x}
} -result {0.000 24.000 44.500}

test char-waveform-off-grid-first {a slew in the first interval interpolates its two rows} -body {
    lmap x [::udlibtk::stimulus::waveform_times $::wf 12.5] {format %.3f $x}
} -result {0.000 9.000 16.750}

test char-waveform-outside {a slew past the table is refused, not extrapolated} -body {
    ::udlibtk::stimulus::waveform_times $::wf 41
} -returnCodes error -match glob -result {*outside the driver waveform*}

test char-tau-worst-drive {the time constant takes the weaker of a run's two final drives, in both orders} -body {
    set logic [dict create vdd_v 0.7 inputs {A} outputs {Y} drive {Y {1e-4 2e-4}}]
    set run [dict create input A state {} outputs {Y positive_unate}]
    set a [::udlibtk::stimulus::tau_s $logic $run 1e-15 0.0]
    dict set logic drive Y {2e-4 1e-4}
    set b [::udlibtk::stimulus::tau_s $logic $run 1e-15 0.0]
    # (0.35 V / 100 uA) x 1 fF = 3.5 ps
    list [format %.3g $a] [format %.3g $b]
} -result {3.5e-12 3.5e-12}

test char-pincap-worst-state {pin capacitance takes the greater of the states, in both orders} -body {
    set out {}
    foreach caps {{1.0 2.0} {2.0 1.0}} {
        set logic [xor_logic]
        set h [::udlibtk::header::load R tt]
        set points {}
        set values [dict create]
        set k 0
        foreach run [::udlibtk::logic::runs $logic] {
            set c [expr {[dict get $run input] eq "A" ? [lindex $caps [expr {$k % 2}]] : 0.5}]
            if {[dict get $run input] eq "A"} { incr k }
            foreach i2 {0 1} {
                set pid "[dict get $run id]_0_$i2"
                lappend points [dict create pid $pid run $run i1 0 i2 $i2]
                dict set values $pid [dict create Y [dict create cell_rise 1 cell_fall 1 rise_transition 1 fall_transition 1] \
                    cap [dict create rise $c fall [expr {$c / 2}]]]
            }
        }
        set cg [::udlibtk::timing::cell_group XOR2xp5_ASAP7_75t_R R $h $logic [dict create Y {{5} {1 2}}] $points $values]
        set a [lindex [::udlibtk::liberty::groups $cg pin A] 0]
        lappend out [::udlibtk::liberty::attr $a rise_capacitance] [::udlibtk::liberty::attr $a capacitance]
    }
    set out
} -result {2 2 2 2}

test char-area-hand {area is the LEF SIZE product: BUFx8 is 0.648 um x 0.27 um} -body {
    format %.5f [::udlibtk::cells::area BUFx8_ASAP7_75t_R R]
} -result {0.17496}

# The step test of the issue: one grid point of each cell, at the step and at half the step.
foreach {cell pid} {BUFx8_ASAP7_75t_R A_6_0 XOR2xp5_ASAP7_75t_R A_B0_0_0} {
    test char-step-$cell "$cell $pid: delay and slew move by less than 0.1% at half the step" -body {
        set d [scratch step_$cell]
        set n [dict get [::udlibtk::stimulus::settings] n_step]
        set a [::udlibtk::characterise::point_alone $cell tt $pid $n [file join $d a]]
        set b [::udlibtk::characterise::point_alone $cell tt $pid [expr {2 * $n}] [file join $d b]]
        set worst 0.0
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set x [dict get $a Y $k]
            set y [dict get $b Y $k]
            set worst [expr {max($worst, abs($x - $y) / $y * 100)}]
        }
        puts "  $cell $pid: largest change at half the step [format %.4f $worst]%"
        expr {$worst < 0.1}
    } -result 1
}

# --- default groups (left out only to keep a file under the size limit) ------------------

test timing-defaults-unused {every committed file but FAx1's has a default group for each input of each output} -body {
    set missing {}
    foreach f [lsort [glob -directory [file join $::root liberty] */*.lib]] {
        if {[string match *FAx1_* $f]} { continue }
        set cell [lindex [::udlibtk::liberty::groups [::udlibtk::liberty::read_lib $f] cell] 0]
        lappend missing {*}[::udlibtk::timing::missing_defaults $cell]
    }
    set missing
} -result {}

test timing-missing-defaults {a pin whose input has only when groups is named; one with a default is not} -body {
    set l [::udlibtk::liberty::parse {library (x) { cell (c) { pin (Y) {
        timing () { related_pin : "A"; when : "B"; }
        timing () { related_pin : "A"; when : "!B"; }
        timing () { related_pin : "B"; when : "A"; }
        timing () { related_pin : "B"; }
    } } }} test]
    ::udlibtk::timing::missing_defaults [lindex [::udlibtk::liberty::groups $l cell] 0]
} -result {{Y from A}}

cleanupTests
