# envelope.tcl: the envelope's path check; on each flavour's mapped adder no corner arrives later than the envelope.
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl udlibtk.tcl]
namespace eval ::udlibtk::envelope_check {}

# Settings from the environment: UDLIBTK_FLAVOURS (default R L SL), UDLIBTK_LIB_DIR (the merged
# and envelope libraries, default build/lib), UDLIBTK_NETLIST_DIR (the mapped netlists, TOP_FLAVOUR.v),
# UDLIBTK_SDC, UDLIBTK_TOP, UDLIBTK_OUT (the report folder) and UDLIBTK_PATHS (a list of
# {from to edge}, by default the check's fixed list).
proc ::udlibtk::envelope_check::settings {} {
    set root $::udlibtk::root
    set s [dict create flavours {R L SL} lib_dir [file join $root build lib] \
        netlist_dir [file join $root tests cases mapped] sdc [file join $root designs adder4.sdc] \
        top adder4 out [file join $root build envelope] paths $::udlibtk::envelope::check_paths]
    foreach {key name} {flavours UDLIBTK_FLAVOURS lib_dir UDLIBTK_LIB_DIR netlist_dir UDLIBTK_NETLIST_DIR
                        sdc UDLIBTK_SDC top UDLIBTK_TOP out UDLIBTK_OUT paths UDLIBTK_PATHS} {
        if {[info exists ::env($name)] && $::env($name) ne ""} { dict set s $key $::env($name) }
    }
    return $s
}

# The libraries of a flavour: the envelope, then each corner it enveloped
proc ::udlibtk::envelope_check::libraries {s flavour} {
    set lib_dir [dict get $s lib_dir]
    set envelope [file join $lib_dir udlibtk_${flavour}_envelope.lib]
    if {![file isfile $envelope]} { error "envelope check: $envelope does not exist (make envelope writes it)" }
    set out [list envelope $envelope]
    foreach corner_file [::udlibtk::envelope::corner_files $envelope] { lappend out {*}$corner_file }
    return $out
}

# One fresh sta process timing the path list with one library: path -> ps. Any warning fails.
proc ::udlibtk::envelope_check::arrivals {s flavour lib} {
    if {[auto_execok sta] eq ""} { error "envelope check: sta is not on PATH" }
    set netlist [file join [dict get $s netlist_dir] [dict get $s top]_$flavour.v]
    set command [list env UDLIBTK_LIB=$lib UDLIBTK_NETLIST=$netlist UDLIBTK_SDC=[dict get $s sdc] \
        UDLIBTK_TOP=[dict get $s top] UDLIBTK_PATHS=[dict get $s paths] \
        sta -no_init -exit [file join $::udlibtk::root sta arrivals.tcl]]
    if {[catch {exec {*}$command 2>@1} out]} {
        error "envelope check: sta failed with $lib: [string trim $out]"
    }
    set warnings [lsearch -all -inline -regexp [split $out \n] {(?i)\mwarning\M}]
    if {[llength $warnings] > 0} { error "envelope check: sta warned with $lib: [lindex $warnings 0]" }
    set found [dict create]
    foreach line [split $out \n] {
        if {[regexp {^arrival (\S+) (\S+) (rise|fall) (\S+) through (.*)$} $line -> from to edge ps pins]} {
            dict set found "$from $to $edge" [list $ps $pins]
        }
    }
    foreach path [dict get $s paths] {
        if {![dict exists $found $path]} {
            error "envelope check: sta printed no arrival for [::udlibtk::envelope::path_text $path] with $lib"
        }
    }
    return $found
}

# One flavour: arrivals with every library, the shortfalls, and a report
proc ::udlibtk::envelope_check::flavour {s flavour} {
    set libraries [libraries $s $flavour]
    set timed [dict create]
    dict for {name lib} $libraries { dict set timed $name [arrivals $s $flavour $lib] }
    set ps [dict map {name found} $timed { dict map {path value} $found { lindex $value 0 } }]
    set corners [dict remove $ps envelope]
    set short [::udlibtk::envelope::shortfalls [dict get $ps envelope] $corners [dict get $s paths]]

    set lines [list "Envelope path check of [dict get $s top]_$flavour.v with [dict get $libraries envelope]" \
        "arrival in ps, latest over the paths of each start, end and edge; margin = envelope less the latest corner" \
        [format "%-28s %10s %s %10s" path envelope [join [lmap c [dict keys $corners] {format %10s $c}] " "] margin]]
    foreach path [dict get $s paths] {
        set values [lmap c [dict keys $corners] {dict get $corners $c $path}]
        set margin [expr {[dict get $ps envelope $path] - [tcl::mathfunc::max {*}$values]}]
        lappend lines [format "%-28s %10.3f %s %10.3f" [::udlibtk::envelope::path_text $path] \
            [dict get $ps envelope $path] [join [lmap v $values {format %10.3f $v}] " "] $margin]
    }
    file mkdir [dict get $s out]
    set report [file join [dict get $s out] envelope_$flavour.txt]
    ::udlibtk::write_atomic $report [join $lines \n]\n
    return [list $short $report]
}

proc ::udlibtk::envelope_check::main {} {
    set s [settings]
    set failures {}
    foreach flavour [dict get $s flavours] {
        lassign [flavour $s $flavour] short report
        if {[llength $short] == 0} {
            puts "envelope check $flavour: [llength [dict get $s paths]] paths, no corner arrives later than the envelope ($report)"
            continue
        }
        foreach miss $short {
            lassign $miss path corner envelope_ps corner_ps short_ps
            lappend failures "$flavour [::udlibtk::envelope::path_text $path]: corner $corner arrives at\
                [format %.3f $corner_ps] ps, the envelope at [format %.3f $envelope_ps] ps ([format %.3f $short_ps] ps short)"
        }
    }
    if {[llength $failures]} {
        error "envelope check: FAIL, the envelope is faster than a corner on [llength $failures] paths:\n  [join $failures "\n  "]"
    }
}

::udlibtk::envelope_check::main
