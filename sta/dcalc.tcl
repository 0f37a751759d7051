# dcalc.tcl: report_dcalc on every timing arc of every instance of a mapped design (sta shell).
namespace eval ::udlibtk::dcalc {
    variable digits 4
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

# From-pin/to-pin pairs, each once
proc ::udlibtk::dcalc::arc_pairs {instance} {
    set cell [$instance liberty_cell]
    if {$cell eq "NULL" || $cell eq ""} { error "dcalc: instance [get_full_name $instance] has no Liberty cell" }
    set pairs {}
    foreach arc_set [$cell timing_arc_sets] {
        set pair [list [get_name [$arc_set from]] [get_name [$arc_set to]]]
        if {$pair ni $pairs} { lappend pairs $pair }
    }
    return $pairs
}

# Every arc of every instance
proc ::udlibtk::dcalc::write_report {path netlist sdc} {
    variable digits
    set instances [lsort -dictionary -command {apply {{a b} {string compare [get_full_name $a] [get_full_name $b]}}} [get_cells *]]
    set arcs 0
    sta::redirect_file_begin $path
    try {
        sta::report_line "report_dcalc of [file tail $netlist] with [file tail $sdc], -digits $digits"
        foreach instance $instances {
            set name [get_full_name $instance]
            foreach pair [arc_pairs $instance] {
                lassign $pair from to
                sta::report_line "==== $name ([get_name [$instance liberty_cell]]) $from -> $to"
                report_dcalc -from $name/$from -to $name/$to -digits $digits
                incr arcs
            }
        }
    } finally {
        sta::redirect_file_end
    }
    if {$arcs == 0} { error "dcalc: the design has no timing arc" }
    return [list $arcs [llength $instances]]
}

proc ::udlibtk::dcalc::main {} {
    set lib [setting UDLIBTK_LIB]
    set netlist [setting UDLIBTK_NETLIST]
    set sdc [setting UDLIBTK_SDC]
    set report [setting UDLIBTK_REPORT]
    read_design $lib $netlist [setting UDLIBTK_TOP] $sdc
    lassign [write_report $report $netlist $sdc] arcs instances
    puts "dcalc: $arcs arcs of $instances instances written to $report"
}

::udlibtk::dcalc::main
