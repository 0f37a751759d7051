# dcalc.tcl: report_dcalc on every timing arc of every instance of a mapped design (sta shell).
namespace eval ::udlibtk::dcalc {
    variable digits 4
    # {input_net_transition_ps total_output_net_capacitance_ff}: one point in each interval of
    # index_1 (5-320 ps) and of the index_2 grids 0.36-23.04 fF and 0.72-46.08 fF, and one past
    # the last entry of both, so that every row and column of a used cell's tables is printed.
    variable operating_points {
        {7 0.5} {14 1} {28 2} {57 4} {113 8} {226 16} {400 32}
    }
}

proc ::udlibtk::dcalc::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "dcalc: \$$name is not set" }
    return $::env($name)
}

proc ::udlibtk::dcalc::read_design {lib netlist top sdc} {
    foreach path [list $lib $netlist $sdc] {
        if {![file isfile $path]} { error "dcalc: $path does not exist" }
    }
    read_liberty $lib
    read_verilog $netlist
    link_design $top
    read_sdc $sdc
}

# From-pin/to-pin pairs and the when of each arc set between them
proc ::udlibtk::dcalc::arc_pairs {instance} {
    set cell [$instance liberty_cell]
    if {$cell eq "NULL" || $cell eq ""} { error "dcalc: instance [get_full_name $instance] has no Liberty cell" }
    set pairs [dict create]
    foreach arc_set [$cell timing_arc_sets] {
        dict lappend pairs [list [get_name [$arc_set from]] [get_name [$arc_set to]]] "\"[$arc_set when]\""
    }
    return $pairs
}

# The transition is set at every input pin and the total load on every net: otherwise an
# internal pin takes its driver's slew and a net its pins' load, which leave most of each table
# unread. A total below the pins' own capacitance gives a negative wire load, which OpenSTA takes.
proc ::udlibtk::dcalc::set_operating_point {transition_ps load_ff} {
    set_assigned_transition $transition_ps [get_pins -of_objects [get_cells *] -filter "direction == input"]
    set_load -subtract_pin_load $load_ff [get_nets *]
}

proc ::udlibtk::dcalc::report_arcs {instances} {
    variable digits
    set arcs 0
    foreach instance $instances {
        set name [get_full_name $instance]
        dict for {pair whens} [arc_pairs $instance] {
            lassign $pair from to
            sta::report_line "==== $name ([get_name [$instance liberty_cell]]) $from -> $to, when [join $whens {, }]"
            report_dcalc -from $name/$from -to $name/$to -digits $digits
            incr arcs
        }
    }
    return $arcs
}

# The SDC's own conditions, then each operating point
proc ::udlibtk::dcalc::write_report {path netlist sdc} {
    variable digits
    variable operating_points
    set instances [lsort -dictionary -command {apply {{a b} {string compare [get_full_name $a] [get_full_name $b]}}} [get_cells *]]
    sta::redirect_file_begin $path
    try {
        sta::report_line "report_dcalc of [file tail $netlist] with [file tail $sdc], -digits $digits"
        sta::report_line "#### [file tail $sdc]"
        set arcs [report_arcs $instances]
        foreach point $operating_points {
            lassign $point transition_ps load_ff
            set_operating_point $transition_ps $load_ff
            sta::report_line "#### input_net_transition $transition_ps ps at every input pin,\
                total_output_net_capacitance $load_ff fF on every net"
            report_arcs $instances
        }
    } finally {
        sta::redirect_file_end
    }
    if {$arcs == 0} { error "dcalc: the design has no timing arc" }
    return [list $arcs [llength $instances] [llength $operating_points]]
}

proc ::udlibtk::dcalc::main {} {
    set lib [setting UDLIBTK_LIB]
    set netlist [setting UDLIBTK_NETLIST]
    set sdc [setting UDLIBTK_SDC]
    set report [setting UDLIBTK_REPORT]
    read_design $lib $netlist [setting UDLIBTK_TOP] $sdc
    lassign [write_report $report $netlist $sdc] arcs instances points
    puts "dcalc: $arcs arcs of $instances instances at the SDC's conditions and $points operating points written to $report"
}

::udlibtk::dcalc::main
