# netlist.tcl: a cell's subcircuit from the kit's extracted .sp, flattened to one level.
#
# The kit's .sp wraps each cell's parasitic networks in PM_ subcircuits. ngspice can read
# them nested, but OpenSTA's write_path_spice reads neither continuation lines nor nested
# subcircuits, and one netlist must feed both; so the PM_ instances are inlined here.
# BSIM-CMG runs as an OSDI device in ngspice, whose instance names start with N, and it
# takes nfin rather than W, so M devices become N devices and W= is dropped.

namespace eval ::udlibtk::netlist {
    variable parsed   ;# file -> dict of subckt name -> {ports lines}
    array set parsed {}
}

# The kit's netlist file for a flavour (R, L or SL).
proc ::udlibtk::netlist::kit_file {flavour} {
    ::udlibtk::require_env PDK_ROOT
    set f [file join $::env(PDK_ROOT) asap7 netlist asap7sc7p5t_28_${flavour}.sp]
    if {![file readable $f]} {
        error "udlibtk: netlist file $f is missing (flavour $flavour)"
    }
    return $f
}

# Logical lines of a SPICE file: continuations joined, comment lines and $ comments dropped.
proc ::udlibtk::netlist::logical_lines {text} {
    set out {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        # A $ starts an in-line comment in the kit's .sp (coordinates, layer data).
        set cut [string first "\$" $line]
        if {$cut >= 0} { set line [string range $line 0 [expr {$cut - 1}]] }
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {[llength $out] == 0} { error "udlibtk: continuation line with nothing before it" }
            lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Every subcircuit of a file: name -> {ports body-lines}. Parsed once per file.
proc ::udlibtk::netlist::subckts {file} {
    variable parsed
    if {[info exists parsed($file)]} { return $parsed($file) }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set result [dict create]
    set name ""
    foreach line [logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $words 0]]
        if {$kw eq ".subckt"} {
            if {$name ne ""} { error "udlibtk: $file: .subckt $name has no .ends" }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            set body {}
        } elseif {$kw eq ".ends"} {
            if {$name eq ""} { error "udlibtk: $file: .ends with no .subckt" }
            dict set result $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $words
        }
    }
    set parsed($file) $result
    return $result
}

# The full cell name for a base name and flavour: BUFx8, R -> BUFx8_ASAP7_75t_R.
proc ::udlibtk::netlist::full_name {base flavour} {
    return ${base}_ASAP7_75t_${flavour}
}

# Ports of a cell in the kit's order (VSS VDD inputs... outputs...).
proc ::udlibtk::netlist::ports {cell flavour} {
    set file [kit_file $flavour]
    set all [subckts $file]
    if {![dict exists $all $cell]} {
        error "udlibtk: cell $cell is not in netlist file $file"
    }
    return [lindex [dict get $all $cell] 0]
}

# A node name safe for ngspice and write_path_spice: letters, digits and underscores.
proc ::udlibtk::netlist::safe {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# The flattened cell: a list of element lines, one element a line, ready for a .subckt body.
proc ::udlibtk::netlist::flatten {cell flavour} {
    set file [kit_file $flavour]
    set all [subckts $file]
    if {![dict exists $all $cell]} {
        error "udlibtk: cell $cell is not in netlist file $file"
    }
    lassign [dict get $all $cell] ports body
    # Ports are matched without case: the kit instantiates PM_ networks on "vss".
    set portmap [dict create]
    foreach p $ports { dict set portmap [string tolower $p] $p }
    set out {}
    foreach words $body {
        set first [string toupper [string index [lindex $words 0] 0]]
        switch -- $first {
            M {
                lappend out [device_line $words]
            }
            X {
                set sub [lindex $words end]
                if {![dict exists $all $sub]} {
                    error "udlibtk: $file: $cell instantiates $sub, which is not defined"
                }
                set tag [safe [lindex [split $sub %] end]]
                lassign [dict get $all $sub] subports subbody
                set actual [lrange $words 1 end-1]
                if {[llength $actual] != [llength $subports]} {
                    error "udlibtk: $file: [lindex $words 0] gives [llength $actual] nodes to $sub, which has [llength $subports] ports"
                }
                set map [dict create]
                foreach sp $subports a $actual {
                    dict set map $sp [port_case $portmap $a]
                }
                foreach sw $subbody {
                    lappend out [inline_element $sw $map $tag]
                }
            }
            default {
                set line [list [lindex $words 0]]
                foreach n [lrange $words 1 2] { lappend line [port_case $portmap $n] }
                lappend out [join [concat $line [lrange $words 3 end]] " "]
            }
        }
    }
    return $out
}

proc ::udlibtk::netlist::port_case {portmap node} {
    set k [string tolower $node]
    if {[dict exists $portmap $k]} { return [dict get $portmap $k] }
    return $node
}

# M0 d g s b model L=.. W=.. nfin=.. -> N0 d g s b model L=.. nfin=..
proc ::udlibtk::netlist::device_line {words} {
    set name [lindex $words 0]
    set keep [list N[string range $name 1 end]]
    foreach w [lrange $words 1 end] {
        if {[string match -nocase w=* $w]} { continue }
        lappend keep $w
    }
    return [join $keep " "]
}

# An element of a PM_ network, with its internal nodes given the network's tag.
proc ::udlibtk::netlist::inline_element {words map tag} {
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    if {$kind ni {r c}} {
        error "udlibtk: parasitic network $tag holds element $name, which is neither R nor C"
    }
    # A node is either one of the network's ports, mapped to the cell's net, or its own.
    set fixed {}
    foreach n [lrange $words 1 2] {
        if {[dict exists $map $n]} {
            lappend fixed [dict get $map $n]
        } else {
            lappend fixed PM_${tag}_[safe $n]
        }
    }
    set newname ${kind}_${tag}_[string range $name 1 end]
    return [join [concat [list $newname] $fixed [lrange $words 3 end]] " "]
}

# The flattened cell as a .subckt text block.
proc ::udlibtk::netlist::subckt_text {cell flavour} {
    set lines [list ".subckt $cell [join [ports $cell $flavour] { }]"]
    foreach l [flatten $cell $flavour] { lappend lines $l }
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}
