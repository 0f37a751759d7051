# cells.tcl: cell lists and the kit's LEF facts of a cell (pin directions, area).
#
# A list holds base names, one a line (# starts a comment); each expands to
# NAME_ASAP7_75t_{R,L,SL} and must be a subcircuit of that flavour's netlist.

namespace eval ::udlibtk::cells {
    variable flavours {R L SL}
    variable lef_cache
    array set lef_cache {}
}

proc ::udlibtk::cells::read_list {path} {
    if {![file readable $path]} { error "udlibtk: cell list $path is missing" }
    set out {}
    foreach line [split [::udlibtk::read_file $path] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} { continue }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $line]} {
            error "udlibtk: $path: '$line' is not a cell base name"
        }
        if {[regexp {_ASAP7_75t_} $line]} {
            error "udlibtk: $path: '$line' is a full name; the list holds base names"
        }
        lappend out $line
    }
    return $out
}

# Expand base names to full names for the given flavours, each checked against the netlist.
proc ::udlibtk::cells::expand {bases {flavours {R L SL}}} {
    set out {}
    foreach b $bases {
        foreach f $flavours {
            set cell [::udlibtk::netlist::full_name $b $f]
            set file [::udlibtk::netlist::kit_file $f]
            if {![dict exists [::udlibtk::netlist::subckts $file] $cell]} {
                error "udlibtk: cell $cell is not in netlist file $file"
            }
            lappend out [list $b $f $cell]
        }
    }
    return $out
}

proc ::udlibtk::cells::lef_file {flavour} {
    ::udlibtk::require_env FLOW_HOME
    set found [glob -nocomplain -directory [file join $::env(FLOW_HOME) platforms asap7 lef] \
        asap7sc7p5t_28_${flavour}_1x_*.lef]
    if {[llength $found] != 1} {
        error "udlibtk: expected one LEF for flavour $flavour under \$FLOW_HOME/platforms/asap7/lef, found [llength $found]"
    }
    return [lindex $found 0]
}

# The MACRO block of a cell in its flavour's LEF.
proc ::udlibtk::cells::lef_macro {cell flavour} {
    variable lef_cache
    set f [lef_file $flavour]
    if {![info exists lef_cache($f)]} { set lef_cache($f) [::udlibtk::read_file $f] }
    set t $lef_cache($f)
    if {![regexp -indices "\nMACRO $cell\\s*\n" $t at]} {
        error "udlibtk: cell $cell has no MACRO in $f"
    }
    set end [string first "\nEND $cell" $t [lindex $at 1]]
    if {$end < 0} { error "udlibtk: MACRO $cell in $f has no END" }
    return [string range $t [lindex $at 0] $end]
}

# Area in square microns from the macro's SIZE.
proc ::udlibtk::cells::area {cell flavour} {
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [lef_macro $cell $flavour] -> width height]} {
        error "udlibtk: MACRO $cell in [lef_file $flavour] has no SIZE"
    }
    return [expr {$width * $height}]
}

# Pin name -> DIRECTION (INPUT, OUTPUT, INOUT) from the macro.
proc ::udlibtk::cells::lef_directions {cell flavour} {
    set d [dict create]
    foreach {- pin dir} [regexp -all -inline {PIN\s+(\S+)\s+DIRECTION\s+(\w+)} [lef_macro $cell $flavour]] {
        dict set d $pin $dir
    }
    return $d
}
