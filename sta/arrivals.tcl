# arrivals.tcl: the latest arrival of each path of the envelope check's list, with one library (sta shell).
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl udlibtk.tcl]
namespace eval ::udlibtk::arrivals {}

proc ::udlibtk::arrivals::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "arrivals: \$$name is not set" }
    return $::env($name)
}

# One path: the latest arrival from a port to a port on the given edge there, in ps, and the
# pins it passes
proc ::udlibtk::arrivals::path {from to edge} {
    set ends [find_timing_paths -from [get_ports $from] -${edge}_to [get_ports $to] -path_delay max \
        -unconstrained -group_path_count 1]
    if {[llength $ends] != 1} { error "arrivals: no timed path from $from to $to ($edge at $to)" }
    set end [lindex $ends 0]
    set pins [lmap point [get_property $end points] {get_full_name [get_property $point pin]}]
    return [list [expr {[$end data_arrival_time] * 1e12}] $pins]
}

proc ::udlibtk::arrivals::main {} {
    set lib [setting UDLIBTK_LIB]
    set netlist [setting UDLIBTK_NETLIST]
    set sdc [setting UDLIBTK_SDC]
    foreach path [list $lib $netlist $sdc] {
        if {![file isfile $path]} { error "arrivals: $path does not exist" }
    }
    read_liberty $lib
    read_verilog $netlist
    link_design [setting UDLIBTK_TOP]
    read_sdc $sdc
    set paths $::udlibtk::envelope::check_paths
    if {[info exists ::env(UDLIBTK_PATHS)] && $::env(UDLIBTK_PATHS) ne ""} { set paths $::env(UDLIBTK_PATHS) }
    foreach path $paths {
        lassign $path from to edge
        lassign [path $from $to $edge] arrival_ps pins
        puts "arrival $from $to $edge [format %.6f $arrival_ps] through [join $pins { }]"
    }
}

::udlibtk::arrivals::main
