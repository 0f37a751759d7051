# roundtrip.tcl: report_dcalc and OpenSTA's write_liberty with a library and with udlibtk's rewrite of it, compared line by line.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl udlibtk.tcl]
namespace eval ::udlibtk::dcalc_roundtrip {}

# Settings from the environment: UDLIBTK_FLAVOUR names the merged tt library and the mapped
# netlist; UDLIBTK_LIB, UDLIBTK_NETLIST, UDLIBTK_SDC, UDLIBTK_TOP and UDLIBTK_OUT override them,
# and UDLIBTK_AGAINST names a library to compare in place of the rewrite.
proc ::udlibtk::dcalc_roundtrip::settings {} {
    set root $::udlibtk::root
    set given [dict create]
    foreach {key name} {flavour UDLIBTK_FLAVOUR lib UDLIBTK_LIB netlist UDLIBTK_NETLIST sdc UDLIBTK_SDC
                        top UDLIBTK_TOP out UDLIBTK_OUT against UDLIBTK_AGAINST} {
        if {[info exists ::env($name)] && $::env($name) ne ""} { dict set given $key $::env($name) }
    }
    if {![dict exists $given flavour] && !([dict exists $given lib] && [dict exists $given netlist])} {
        error "dcalc round trip: set \$UDLIBTK_FLAVOUR (R, L or SL), or \$UDLIBTK_LIB and \$UDLIBTK_NETLIST"
    }
    set flavour [expr {[dict exists $given flavour] ? [dict get $given flavour] : "lib"}]
    set s [dict create \
        lib [file join $root build lib udlibtk_${flavour}_tt.lib] \
        netlist [file join $root tests cases mapped adder4_$flavour.v] \
        sdc [file join $root designs adder4.sdc] \
        top adder4 \
        out [file join $root build dcalc $flavour] \
        against ""]
    return [dict merge $s [dict remove $given flavour]]
}

# One fresh sta process running a script of sta/ with settings NAME=VALUE; returns its output.
proc ::udlibtk::dcalc_roundtrip::run_sta {script settings lib} {
    if {[auto_execok sta] eq ""} { error "dcalc round trip: sta is not on PATH" }
    set command [list env {*}$settings sta -no_init -exit [file join $::udlibtk::root sta $script]]
    if {[catch {exec {*}$command 2>@1} out]} {
        error "dcalc round trip: sta failed on $script with $lib: [string trim $out]"
    }
    set warnings [lsearch -all -inline -regexp [split $out \n] {(?i)\mwarning\M}]
    if {[llength $warnings] > 0} {
        error "dcalc round trip: sta warned with $lib: [lindex $warnings 0]"
    }
    return $out
}

proc ::udlibtk::dcalc_roundtrip::run_dcalc {lib netlist top sdc report} {
    file delete -force $report
    set out [run_sta dcalc.tcl [list UDLIBTK_LIB=$lib UDLIBTK_NETLIST=$netlist UDLIBTK_TOP=$top UDLIBTK_SDC=$sdc \
        UDLIBTK_REPORT=$report] $lib]
    if {![regexp -line {^dcalc: (\d+) arcs of (\d+) instances at the SDC's conditions and (\d+) operating points} $out -> arcs instances points]
        || ![file isfile $report]} {
        error "dcalc round trip: sta wrote no report with $lib: [string trim $out]"
    }
    return [list $arcs $instances $points]
}

proc ::udlibtk::dcalc_roundtrip::run_write_liberty {lib written} {
    file delete -force $written
    set out [run_sta write_liberty.tcl [list UDLIBTK_LIB=$lib UDLIBTK_LIBERTY_OUT=$written] $lib]
    if {![regexp -line {^write_liberty: \S+ written to } $out] || ![file isfile $written]} {
        error "dcalc round trip: sta::write_liberty wrote nothing with $lib: [string trim $out]"
    }
}

proc ::udlibtk::dcalc_roundtrip::rewrite {lib out} {
    ::udlibtk::cmd::write $lib $out
}

# First differing line
proc ::udlibtk::dcalc_roundtrip::first_difference {report1 report2} {
    set text1 [::udlibtk::read_file $report1]
    set text2 [::udlibtk::read_file $report2]
    if {$text1 eq $text2} { return "" }
    set lines1 [split $text1 \n]
    set lines2 [split $text2 \n]
    set i 0
    while {$i < [llength $lines1] && $i < [llength $lines2] && [lindex $lines1 $i] eq [lindex $lines2 $i]} { incr i }
    set line1 [expr {$i < [llength $lines1] ? "'[lindex $lines1 $i]'" : "the end of the file"}]
    set line2 [expr {$i < [llength $lines2] ? "'[lindex $lines2 $i]'" : "the end of the file"}]
    return "line [expr {$i + 1}]: $line1 in $report1 against $line2 in $report2"
}

proc ::udlibtk::dcalc_roundtrip::line_count {path} {
    return [llength [split [::udlibtk::read_file $path] \n]]
}

proc ::udlibtk::dcalc_roundtrip::roundtrip {s} {
    set out [dict get $s out]
    file mkdir $out
    set lib [dict get $s lib]
    set second [dict get $s against]
    if {$second eq ""} {
        set second [file join $out [file rootname [file tail $lib]].udlibtk.lib]
        rewrite $lib $second
    }

    # report_dcalc and write_liberty with each library
    set reports {}
    set written {}
    foreach library [list $lib $second] name {first second} {
        set report [file join $out dcalc_$name.rpt]
        set counts [run_dcalc $library [dict get $s netlist] [dict get $s top] [dict get $s sdc] $report]
        lappend reports $report
        set path [file join $out write_liberty_$name.lib]
        run_write_liberty $library $path
        lappend written $path
    }
    lassign $counts arcs instances points

    # Comparisons
    set difference [first_difference {*}$reports]
    if {$difference ne ""} {
        error "dcalc round trip: report_dcalc differs between $lib and $second at $difference"
    }
    set difference [first_difference {*}$written]
    if {$difference ne ""} {
        error "dcalc round trip: write_liberty differs between $lib and $second at $difference"
    }
    puts "dcalc round trip: identical report_dcalc with $lib and $second:\
        $arcs arcs of $instances instances at the SDC's conditions and $points operating points,\
        [line_count [lindex $reports 0]] lines; identical write_liberty, [line_count [lindex $written 0]] lines"
}

::udlibtk::dcalc_roundtrip::roundtrip [::udlibtk::dcalc_roundtrip::settings]
