# timing.tcl: a characterised cell's Liberty groups, from its points' values.

namespace eval ::udlibtk::timing {
    namespace path ::udlibtk::liberty
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

# Tables of one run and output: table name -> rows (index_1 major), in ps.
proc ::udlibtk::timing::run_tables {run output points values n1 n2} {
    variable tables
    set out [dict create]
    foreach name $tables {
        set rows {}
        for {set i 0} {$i < $n1} {incr i} { lappend rows [lrepeat $n2 {}] }
        dict set out $name $rows
    }
    foreach p $points {
        if {[dict get $p run id] ne [dict get $run id]} { continue }
        set v [dict get $values [dict get $p pid] $output]
        foreach name $tables {
            set rows [dict get $out $name]
            lset rows [dict get $p i1] [dict get $p i2] [dict get $v $name]
            dict set out $name $rows
        }
    }
    dict for {name rows} $out {
        foreach r $rows { foreach x $r { if {$x eq ""} { error "udlibtk: run [dict get $run id] lacks a point of $name" } } }
    }
    return $out
}

# The entry-wise greatest of several tables of one shape: the slowest state.
proc ::udlibtk::timing::table_max {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
        if {[llength $t] != [llength $out] || [llength [lindex $t 0]] != [llength [lindex $out 0]]} {
            error "udlibtk: tables of different shapes cannot be merged"
        }
        set out [lmap row_a $out row_b $t {lmap a $row_a b $row_b {expr {max($a, $b)}}}]
    }
    return $out
}

# The default sense of an input over its states: shared, else non_unate.
proc ::udlibtk::timing::default_sense {senses} {
    set unique [lsort -unique $senses]
    if {[llength $unique] == 1} { return [lindex $unique 0] }
    return non_unate
}

# A table group in the compact layout: index lines only where they differ from the
# template's; values to 4 significant digits.
proc ::udlibtk::timing::table_group {name header index_1 index_2 rows} {
    set items {}
    # Index values are the shipped file's, written as their text.
    if {![same_index $index_1 [dict get $header delay_index_1]]} {
        lappend items [complex_attribute index_1 [quoted_list $index_1]]
    }
    if {![same_index $index_2 [dict get $header delay_index_2]]} {
        lappend items [complex_attribute index_2 [quoted_list $index_2]]
    }
    # Rows without blanks after the commas: FAx1 with power must fit in 50 KB
    set strings {}
    foreach r $rows { lappend strings "\"[join [lmap x $r {num $x}] ,]\"" }
    lappend items [complex_attribute values [join $strings ", "]]
    return [group $name [dict get $header delay_template] $items]
}

proc ::udlibtk::timing::same_index {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-9 * max(1.0, abs($x))} { return 0 } }
    return 1
}

proc ::udlibtk::timing::timing_group {related sense when sdf_cond group_tables header index_1 index_2} {
    variable tables
    set items [list [simple related_pin "\"$related\""]]
    if {$sdf_cond ne ""} { lappend items [simple sdf_cond "\"$sdf_cond\""] }
    lappend items [simple timing_sense $sense] [simple timing_type combinational]
    if {$when ne ""} { lappend items [simple when "\"$when\""] }
    foreach name $tables {
        lappend items [table_group $name $header $index_1 $index_2 [dict get $group_tables $name]]
    }
    return [group timing "" $items]
}

# Pin capacitance of an input (fF): per state the median over its points at the smallest
# load, then the greatest over states. Returns {rise fall}.
proc ::udlibtk::timing::pin_capacitance {input runs points values} {
    set rise {}
    set fall {}
    foreach run $runs {
        if {[dict get $run input] ne $input} { continue }
        set r {}
        set f {}
        foreach p $points {
            if {[dict get $p run id] ne [dict get $run id] || [dict get $p i2] != 0} { continue }
            lappend r [dict get $values [dict get $p pid] cap rise]
            lappend f [dict get $values [dict get $p pid] cap fall]
        }
        lappend rise [median $r]
        lappend fall [median $f]
    }
    return [list [tcl::mathfunc::max {*}$rise] [tcl::mathfunc::max {*}$fall]]
}

# The cell group from the logic, the points and their values. With defaults 0 the inputs'
# default groups are left out: each state has its own when group, and OpenSTA times the
# slowest of them.
proc ::udlibtk::timing::cell_group {cell flavour header logic index points values {defaults 1}} {
    variable tables
    set inputs [dict get $logic inputs]
    set runs [::udlibtk::logic::runs $logic]
    set items [list [simple area [num [::udlibtk::cells::area $cell $flavour]]]]
    lappend items [group pg_pin VDD [list [simple pg_type primary_power] [simple voltage_name "\"VDD\""]]]
    lappend items [group pg_pin VSS [list [simple pg_type primary_ground] [simple voltage_name "\"VSS\""]]]
    foreach i $inputs {
        lassign [pin_capacitance $i $runs $points $values] cap_rise cap_fall
        lappend items [group pin $i [list \
            [simple direction input] \
            [simple related_ground_pin VSS] [simple related_power_pin VDD] \
            [simple capacitance [num [expr {max($cap_rise, $cap_fall)}]]] \
            [simple rise_capacitance [num $cap_rise]] \
            [simple fall_capacitance [num $cap_fall]] \
            [simple input_voltage default_VDD_VSS_input]]]
    }
    foreach o [dict get $logic outputs] {
        lassign [dict get $index $o] index_1 index_2
        set n1 [llength $index_1]
        set n2 [llength $index_2]
        set pin_items [list [simple direction output] \
            [simple function "\"[::udlibtk::logic::function_string $inputs [dict get $logic table $o]]\""] \
            [simple related_ground_pin VSS] [simple related_power_pin VDD] \
            [simple max_capacitance [lindex $index_2 end]] \
            [simple output_voltage default_VDD_VSS_output]]
        foreach i $inputs {
            set state_tables {}
            set senses {}
            set whens {}
            set states {}
            foreach a [dict get $logic arcs] {
                if {[dict get $a output] ne $o || [dict get $a input] ne $i} { continue }
                set id "$i[::udlibtk::logic::state_tag [dict get $a state]]"
                set run [lindex $runs [lsearch -exact [lmap r $runs {dict get $r id}] $id]]
                set t [run_tables $run $o $points $values $n1 $n2]
                lappend state_tables $t
                lappend senses [dict get $a sense]
                lappend whens [dict get $a when]
                lappend states [dict create sense [dict get $a sense] when [dict get $a when] \
                    sdf_cond [dict get $a sdf_cond] tables $t]
            }
            foreach st $states {
                lappend pin_items [timing_group $i [dict get $st sense] [dict get $st when] \
                    [dict get $st sdf_cond] [dict get $st tables] $header $index_1 $index_2]
            }
            if {[llength $state_tables] == 0} { continue }
            # With conditional groups, one default per input: the slowest state per output edge.
            if {$defaults && [lsearch -exact $whens ""] < 0} {
                set default [dict create]
                foreach name $tables {
                    dict set default $name [table_max [lmap t $state_tables {dict get $t $name}]]
                }
                lappend pin_items [timing_group $i [default_sense $senses] "" "" $default $header $index_1 $index_2]
            }
        }
        lappend items [group pin $o $pin_items]
    }
    return [group cell $cell $items]
}

# Pins whose inputs have conditional groups but no default: "OUTPUT from INPUT" each.
proc ::udlibtk::timing::missing_defaults {cell_group} {
    set out {}
    foreach pin [groups $cell_group pin] {
        set related [dict create]
        foreach timing [groups $pin timing] {
            set r [attr $timing related_pin]
            if {![dict exists $related $r]} { dict set related $r 0 }
            if {[attr $timing when ""] eq ""} { dict set related $r 1 }
        }
        dict for {r has} $related {
            if {!$has} { lappend out "[names $pin] from [string trim $r \"]" }
        }
    }
    return $out
}

proc ::udlibtk::timing::median {xs} {
    set sorted [lsort -real $xs]
    set n [llength $sorted]
    if {$n == 0} { error "udlibtk: median of no values" }
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# The whole library of one cell and corner: the flavour's header and the cell.
proc ::udlibtk::timing::library {cell corner header cell_group} {
    return [group library udlibtk_${cell}_$corner [concat [dict get $header items] [list $cell_group]]]
}
