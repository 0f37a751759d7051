# roundtrip.tcl: report_dcalc with a library and with udlibtk's rewrite of it, compared line by line.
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

# One fresh sta process
proc ::udlibtk::dcalc_roundtrip::run_dcalc {lib netlist top sdc report} {
    if {[auto_execok sta] eq ""} { error "dcalc round trip: sta is not on PATH" }
    file delete -force $report
    set command [list env UDLIBTK_LIB=$lib UDLIBTK_NETLIST=$netlist UDLIBTK_TOP=$top UDLIBTK_SDC=$sdc \
        UDLIBTK_REPORT=$report sta -no_init -exit [file join $::udlibtk::root sta dcalc.tcl]]
    if {[catch {exec {*}$command 2>@1} out]} {
        error "dcalc round trip: sta failed with $lib: [string trim $out]"
    }
    set warnings [lsearch -all -inline -regexp [split $out \n] {(?i)\mwarning\M}]
    if {[llength $warnings] > 0} {
        error "dcalc round trip: sta warned with $lib: [lindex $warnings 0]"
    }
    if {![regexp -line {^dcalc: (\d+) arcs of (\d+) instances} $out -> arcs instances] || ![file isfile $report]} {
        error "dcalc round trip: sta wrote no report with $lib: [string trim $out]"
    }
    return [list $arcs $instances]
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

proc ::udlibtk::dcalc_roundtrip::roundtrip {s} {
    set out [dict get $s out]
    file mkdir $out
    set lib [dict get $s lib]
    set second [dict get $s against]
    if {$second eq ""} {
        set second [file join $out [file rootname [file tail $lib]].udlibtk.lib]
        rewrite $lib $second
    }

    set reports {}
    foreach library [list $lib $second] name {first second} {
        set report [file join $out dcalc_$name.rpt]
        set counts [run_dcalc $library [dict get $s netlist] [dict get $s top] [dict get $s sdc] $report]
        lappend reports $report
    }
    lassign $counts arcs instances

    set difference [first_difference {*}$reports]
    if {$difference ne ""} {
        error "dcalc round trip: report_dcalc differs between $lib and $second at $difference"
    }
    puts "dcalc round trip: identical report_dcalc with $lib and $second:\
        $arcs arcs of $instances instances, [llength [split [::udlibtk::read_file [lindex $reports 0]] \n]] lines"
}

::udlibtk::dcalc_roundtrip::roundtrip [::udlibtk::dcalc_roundtrip::settings]
