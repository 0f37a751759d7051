# libcmds.tcl: the udlibtk commands, one proc each, with keys and flags parsed in the
# OpenSTA manner: the same procs and keys in tclsh and in the sta shell.

namespace eval ::udlibtk::cmd {}

# Parse args against key names (taking a value) and flag names; an unknown key, a key with
# no value or a stray word is an error naming it. Returns a dict of key -> value, flag -> 1.
proc ::udlibtk::cmd::parse_keys {cmd argv keys flags} {
    set out [dict create]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a in $keys} {
            if {$i + 1 >= [llength $argv]} { error "udlibtk $cmd: $a needs a value" }
            dict set out $a [lindex $argv [incr i]]
        } elseif {$a in $flags} {
            dict set out $a 1
        } else {
            set takes "keys: [join $keys { }]"
            if {[llength $flags]} { append takes "; flags: [join $flags { }]" }
            error "udlibtk $cmd: unknown argument '$a' ($takes)[brace_hint $a]"
        }
    }
    dict for {key value} $out {
        if {[catch {llength $value}] || [string index $value 0] eq "\{" && [string index $value end] ne "\}"} {
            error "udlibtk $cmd: $key '$value' has an unmatched brace[brace_hint $value]"
        }
    }
    return $out
}

# A word with a brace at either end comes from Tcl list syntax typed in a shell, which splits it
proc ::udlibtk::cmd::brace_hint {word} {
    if {![regexp {^\{|\}$} $word]} { return "" }
    return "; from the shell a list takes quotes, not braces: -cells \"AOI22xp5_ASAP7_75t_R INVx1_ASAP7_75t_R\""
}

proc ::udlibtk::cmd::need {cmd opts key} {
    if {![dict exists $opts $key]} { error "udlibtk $cmd: $key is required" }
    return [dict get $opts $key]
}

# The run folder of a cell and corner when none is given, as make's targets use it too.
proc ::udlibtk::cmd::default_rundir {cell corner} {
    return [file join $::udlibtk::root build run ${corner}_$cell]
}

# characterise -cell FULLNAME -corner CORNER -out FILE [-rundir DIR]
proc ::udlibtk::cmd::characterise {args} {
    set o [parse_keys characterise $args {-cell -corner -out -rundir} {}]
    set cell [need characterise $o -cell]
    set corner [need characterise $o -corner]
    set out [need characterise $o -out]
    ::udlibtk::output_path $out
    ::udlibtk::corners::get $corner
    set rundir [expr {[dict exists $o -rundir] ? [dict get $o -rundir] : [default_rundir $cell $corner]}]
    set t0 [clock milliseconds]
    set r [::udlibtk::characterise::cell $cell $corner $rundir]
    ::udlibtk::write_atomic $out [dict get $r text]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set points [dict get $r points]
    set simulated [dict get $r simulated]
    puts stderr "udlibtk characterise: $cell $corner: done, $points points, $simulated simulated now,\
        [expr {$points - $simulated}] from the cache, [format %.1f $secs] s; wrote $out ([file size $out] bytes)"
    foreach pin [dict get $r no_default] { puts "  no default group, to keep the file under the size limit: $pin" }
    return $out
}

# Positional arguments in the OpenSTA manner: a word that begins with '-' is an unknown
# flag, named; too few or too many words name what is wanted.
proc ::udlibtk::cmd::positional {cmd argv names} {
    foreach a $argv {
        if {[string match -* $a]} { error "udlibtk $cmd: unknown argument '$a' (this command takes: [join $names { }])" }
    }
    if {[llength $argv] != [llength $names]} {
        error "udlibtk $cmd: give [join $names { and }] ([llength $argv] given)"
    }
    return $argv
}

# read FILE: a summary of a Liberty file.
proc ::udlibtk::cmd::read {args} {
    lassign [positional read $args FILE] path
    # Every cell parsed, so that every table is checked against its index
    set tree [::udlibtk::liberty::expand_all [::udlibtk::liberty::read_lib $path]]
    set cells [lmap c [::udlibtk::liberty::groups $tree cell] {::udlibtk::liberty::names $c}]
    set templates [lmap c [concat [::udlibtk::liberty::groups $tree lu_table_template] [::udlibtk::liberty::groups $tree power_lut_template]] {::udlibtk::liberty::names $c}]
    set units {}
    foreach u {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        set v [::udlibtk::liberty::attr $tree $u ""]
        if {$v ne ""} { lappend units "$u=$v" }
    }
    set load_unit [::udlibtk::liberty::complex $tree capacitive_load_unit ""]
    if {$load_unit ne ""} { lappend units "capacitive_load_unit=($load_unit)" }
    puts "library [::udlibtk::liberty::names $tree]"
    puts "cells ([llength $cells]): [join $cells { }]"
    puts "templates ([llength $templates]): [join $templates { }]"
    puts "units: [join $units { }]"
    puts "tables: [llength [::udlibtk::liberty::tables $tree {}]], each checked against its index"
    foreach line [read_header $tree] { puts $line }
    foreach cell [::udlibtk::liberty::groups $tree cell] {
        foreach line [read_cell $cell] { puts $line }
    }
    return [llength $cells]
}

# The header's operating conditions, nominal values and thresholds
proc ::udlibtk::cmd::read_header {tree} {
    set lines {}
    set name [::udlibtk::liberty::attr $tree default_operating_conditions ""]
    foreach conditions [::udlibtk::liberty::groups $tree operating_conditions] {
        set mark [expr {[::udlibtk::liberty::names $conditions] eq $name ? " (default)" : ""}]
        lappend lines "operating_conditions [::udlibtk::liberty::names $conditions]$mark: process\
            [::udlibtk::liberty::attr $conditions process ?], voltage [::udlibtk::liberty::attr $conditions voltage ?] V,\
            temperature [::udlibtk::liberty::attr $conditions temperature ?] C"
    }
    set nominal {}
    foreach key {nom_process nom_voltage nom_temperature} {
        set value [::udlibtk::liberty::attr $tree $key ""]
        if {$value ne ""} { lappend nominal "$key=$value" }
    }
    if {[llength $nominal]} { lappend lines "nominal: [join $nominal { }]" }
    set thresholds {}
    foreach key [lsearch -all -inline -glob $::udlibtk::header::agree_attrs *_pct_*] {
        set value [::udlibtk::liberty::attr $tree $key ""]
        if {$value ne ""} { lappend thresholds "[string map {_threshold_pct {}} $key]=$value%" }
    }
    lappend thresholds "slew_derate_from_library=[::udlibtk::liberty::attr $tree slew_derate_from_library {(absent)}]"
    lappend lines "thresholds: [join $thresholds { }]"
    return $lines
}

# One row a cell: its area, each pin with its direction and capacitance, and its timing
# groups and tables
proc ::udlibtk::cmd::read_cell {cell} {
    set pins {}
    set timings 0
    set tables 0
    foreach pin [::udlibtk::liberty::groups $cell pin] {
        set direction [::udlibtk::liberty::attr $pin direction ?]
        set text "[::udlibtk::liberty::names $pin] $direction"
        set capacitance [::udlibtk::liberty::attr $pin capacitance ""]
        if {$capacitance ne ""} { append text " $capacitance" }
        lappend pins $text
        foreach timing [::udlibtk::liberty::groups $pin timing] {
            incr timings
            foreach item [::udlibtk::liberty::items $timing] {
                if {[lindex $item 0] eq "G"} { incr tables }
            }
        }
    }
    return [list "cell [::udlibtk::liberty::names $cell]: area [::udlibtk::liberty::attr $cell area ?];\
        pins [join $pins {, }]; $timings timing groups, $tables tables"]
}

# write IN OUT: parse and write back, keeping the comment before the library group.
proc ::udlibtk::cmd::write {args} {
    lassign [positional write $args {IN OUT}] in out
    ::udlibtk::output_for write $out [list IN $in]
    set text [::udlibtk::liberty::read_text $in]
    set tree [::udlibtk::liberty::parse $text $in]
    ::udlibtk::liberty::write_lib $tree $out [::udlibtk::liberty::banner $text]
    puts "udlibtk write: wrote $out ([file size $out] bytes) from $in"
    return $out
}

# trace -lib FILE -cell CELL -pin PIN -table TABLE
#       [-related_pin PIN -index_1 VALUE -index_2 VALUE [-when WHEN | -default]] [-run] [-rundir DIR]
# Prints the deck and .measure line behind one entry; -run simulates its points again. An
# entry that its decks do not reproduce is an error, after the report.
proc ::udlibtk::cmd::trace {args} {
    set o [parse_keys trace $args {-lib -cell -pin -related_pin -when -table -index_1 -index_2 -rundir} {-default -run}]
    set opts [dict create]
    foreach key {-lib -cell -pin -table} { dict set opts [string range $key 1 end] [need trace $o $key] }
    foreach key {-related_pin -when -index_1 -index_2 -default} {
        if {[dict exists $o $key]} { dict set opts [string range $key 1 end] [dict get $o $key] }
    }
    if {![file exists [dict get $opts lib]]} { error "udlibtk trace: -lib [dict get $opts lib] does not exist" }
    dict set opts run [dict exists $o -run]
    dict set opts rundir [expr {[dict exists $o -rundir] ? [dict get $o -rundir] :
        [file join $::udlibtk::root build run trace]}]
    set result [::udlibtk::trace::entry $opts]
    puts [::udlibtk::trace::report $result]
    foreach verdict [list [dict get $result verdict] [expr {[dict exists $result rerun] ? [dict get $result rerun verdict] : "agrees"}]] {
        if {$verdict ni {agrees "not cached"} && ![string match "differs only across*" $verdict]} {
            error "udlibtk trace: the entry is not what its decks give: $verdict"
        }
    }
    return
}

# pending [FILE]: print the open list and refuse one on which an accuracy check stands, or
# that lacks a row for a starter cell's missing file at some corner.
proc ::udlibtk::cmd::pending {args} {
    if {[llength $args] > 1} { error "udlibtk pending: give at most one file" }
    set path [expr {[llength $args] ? [lindex $args 0] : [file join $::udlibtk::root signoff pending]}]
    set n [::udlibtk::pending::check $path]
    set missing [::udlibtk::pending::check_present $path [file join $::udlibtk::root cells starter.list] \
        [file join $::udlibtk::root liberty] [concat [::udlibtk::corners::names] \
        [::udlibtk::scale::corner_name $::udlibtk::scale::scaled_vdd_v]]]
    puts "$path: $n rows"
    foreach r [::udlibtk::pending::read_rows $path] { puts "  [lindex $r 0]  [lindex $r 1]" }
    puts "cells left out of a corner: [llength $missing]"
    return $n
}

# verdict [REPORT]: CI's reading of sign-off's report.json.
proc ::udlibtk::cmd::verdict {args} {
    if {[llength $args] > 1} { error "udlibtk verdict: give at most one report" }
    set path [expr {[llength $args] ? [lindex $args 0] : [file join $::udlibtk::root build signoff udlibtk report.json]}]
    set v [::udlibtk::pending::verdict $path]
    if {[dict get $v signed_off]} {
        puts "udlibtk verdict: SIGNOFF PASS, signed off"
    } else {
        puts "udlibtk verdict: SIGNOFF OPEN, not signed off; every open item is a part left out and listed: [join [dict get $v open] {, }]"
    }
    return [dict get $v signed_off]
}

# study [-out FILE]: the textbook study's report from the committed fits and runs.
proc ::udlibtk::cmd::study {args} {
    set o [parse_keys study $args {-out} {}]
    set out [expr {[dict exists $o -out] ? [dict get $o -out] : $::udlibtk::study::report_path}]
    set root $::udlibtk::root
    ::udlibtk::output_for study $out [list fits [file join $root fits devices.txt] study_runs [file join $root fits study_delays.txt]]
    ::udlibtk::study::write_report $out
    puts "udlibtk study: wrote $out ([file size $out] bytes) from fits/devices.txt and fits/study_delays.txt"
    return $out
}

# Each command's keys and flags, and what it does.
namespace eval ::udlibtk::cmd {
    variable usage {
        characterise {-cell CELL -corner CORNER -out FILE [-rundir DIR]}
            "characterise one cell at one corner from its own ngspice runs into FILE"
        trace {-lib FILE -cell CELL -pin PIN -table TABLE [-related_pin PIN -index_1 VALUE -index_2 VALUE [-when WHEN | -default]] [-run] [-rundir DIR]}
            "print the deck and .measure line behind one table entry; -run simulates it again"
        read {FILE}
            "check a Liberty file whole and print its library, cells, templates and units"
        write {IN OUT}
            "parse IN and write it to OUT, keeping its first comment; OUT.gz is gzip data"
        edit {-lib FILE -out FILE -cells "CELL ..." [-pin PIN] [-related_pin PIN [-when WHEN | -default]] (-set NAME -value VALUE | -delete "NAME ..." | -multiply NAME -by FACTOR)}
            "set, delete or multiply an attribute or table in named cells, pins and arcs"
        merge {-out FILE -name LIBRARY FILE ...}
            "merge the cells of several libraries into one; refuse, naming both sides, where their headers differ"
        subset {-lib FILE -cells "CELL ..." -out FILE}
            "keep the named cells and exactly the header groups they use"
        scale {-lib FILE -vdd V -out FILE [-fit FILE] [-capacitance FILE]}
            "scale a committed tt library to a supply from 0.55 to 0.80 V with each arc's switch-level model"
        envelope {-out FILE -name LIBRARY SLOW_FILE FILE ...}
            "the worst-case envelope of corner libraries: each entry the greatest delay or slew of the corners, on the first file's grid"
        diff {A B [-out FILE]}
            "per arc and table, the entry-by-entry difference of two libraries, with the median, the worst entry and a histogram"
        pending {[FILE]}
            "print the open list and refuse one on which an accuracy check stands"
        study {[-out FILE]}
            "write the textbook study's report (reports/textbook.md) from the committed device fits and study runs"
        verdict {[REPORT]}
            "read sign-off's report.json for CI: PASS, or OPEN where every open item is a listed part left out"
        help {[COMMAND]}
            "print each command's keys and flags, or one command's"
    }
}

# A shell example of each command that takes one
namespace eval ::udlibtk::cmd {
    variable examples {
        characterise {bin/udlibtk characterise -cell INVx1_ASAP7_75t_R -corner tt -out build/INVx1_R_tt.lib}
        trace {bin/udlibtk trace -lib liberty/tt/XOR2xp5_ASAP7_75t_R.lib -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin B -default -table cell_rise -index_1 40 -index_2 0.36}
        read {bin/udlibtk read liberty/tt/INVx1_ASAP7_75t_R.lib}
        write {bin/udlibtk write liberty/tt/INVx1_ASAP7_75t_R.lib build/INVx1.lib.gz}
        edit {bin/udlibtk edit -lib liberty/tt/AOI22xp5_ASAP7_75t_R.lib -out build/aoi.lib -cells AOI22xp5_ASAP7_75t_R -pin Y -related_pin A1 -when "A2 & !B2 & !B1" -multiply cell_rise -by 1.1}
        merge {bin/udlibtk merge -out build/r_tt.lib -name r_tt liberty/tt/INVx1_ASAP7_75t_R.lib liberty/tt/BUFx8_ASAP7_75t_R.lib}
        scale {bin/udlibtk scale -lib liberty/tt/INVx1_ASAP7_75t_R.lib -vdd 0.60 -out build/INVx1_R_0p60.lib}
        subset {bin/udlibtk subset -lib build/lib/udlibtk_R_tt.lib -cells "INVx1_ASAP7_75t_R BUFx8_ASAP7_75t_R" -out build/two.lib}
        envelope {bin/udlibtk envelope -out build/r_envelope.lib -name r_envelope build/lib/udlibtk_R_ss.lib build/lib/udlibtk_R_tt.lib build/lib/udlibtk_R_ff.lib}
        diff {bin/udlibtk diff liberty/tt/INVx1_ASAP7_75t_R.lib liberty/ss/INVx1_ASAP7_75t_R.lib}
    }
}

# One line a command: what udlibtk alone prints
proc ::udlibtk::cmd::usage_lines {} {
    variable usage
    set lines [list "usage: udlibtk COMMAND KEYS ...; udlibtk help COMMAND says more"]
    foreach {name keys what} $usage { lappend lines "  udlibtk $name $keys" }
    return $lines
}

proc ::udlibtk::cmd::help {args} {
    variable usage
    variable examples
    if {[llength $args] > 1} { error "udlibtk help: give at most one command" }
    set lines {}
    foreach {name keys what} $usage {
        if {[llength $args] == 1 && $name ne [lindex $args 0]} { continue }
        lappend lines "udlibtk $name $keys" "    $what"
        if {[dict exists $examples $name]} { lappend lines "    from the shell: [dict get $examples $name]" }
    }
    if {[llength $lines] == 0} { error "udlibtk help: unknown command '[lindex $args 0]' (known: [join [dict keys [commands]] {, }])" }
    if {[llength $args] == 0} {
        lappend lines "A key's list from the shell is one quoted word: -cells \"CELL CELL\"."
    }
    puts [join $lines \n]
    return
}

proc ::udlibtk::cmd::commands {} {
    variable usage
    set out [dict create]
    foreach {name keys what} $usage { dict set out $name $keys }
    return $out
}

proc ::udlibtk::cmd::main {argv} {
    set sub [lindex $argv 0]
    set known [dict keys [commands]]
    if {$sub ni $known} {
        error "udlibtk: unknown command '$sub' (known: [join $known {, }]; udlibtk help lists their keys)"
    }
    # COMMAND -help prints its keys and runs nothing
    if {$sub ne "help" && "-help" in [lrange $argv 1 end]} { return [help $sub] }
    return [$sub {*}[lrange $argv 1 end]]
}

# The same commands in the sta shell or tclsh: udlibtk characterise ... .
proc ::udlibtk {args} {
    return [::udlibtk::cmd::main $args]
}
