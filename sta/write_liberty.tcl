# write_liberty.tcl: a library as OpenSTA reads it, written back by OpenSTA (sta shell).
namespace eval ::udlibtk::sta_liberty {}

proc ::udlibtk::sta_liberty::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "write_liberty: \$$name is not set" }
    return $::env($name)
}

proc ::udlibtk::sta_liberty::main {} {
    set lib [setting UDLIBTK_LIB]
    set out [setting UDLIBTK_LIBERTY_OUT]
    if {![file isfile $lib]} { error "write_liberty: $lib does not exist" }
    if {[info commands ::sta::write_liberty] eq ""} { error "write_liberty: this sta has no sta::write_liberty" }
    read_liberty $lib
    set libraries [get_libs *]
    if {[llength $libraries] != 1} { error "write_liberty: $lib gave [llength $libraries] libraries, not one" }
    set library [lindex $libraries 0]
    sta::write_liberty $library $out
    if {![file isfile $out]} { error "write_liberty: sta::write_liberty wrote no $out" }
    puts "write_liberty: [get_name $library] written to $out"
}

::udlibtk::sta_liberty::main
