# mapped.test: the Yosys-mapped design and the report_dcalc round trip. A missing tool fails.
source [file join [file dirname [info script]] common.tcl]
source [file join $::root designs map.tcl]

proc need_tool {name} {
    if {[auto_execok $name] eq ""} { error "$name is not on PATH" }
}

# Merged tt library
proc merged_lib {flavour} {
    set lib [file join $::root build lib udlibtk_${flavour}_tt.lib]
    if {![file isfile $lib]} { error "$lib does not exist (make merge writes it)" }
    return $lib
}

# sta/roundtrip.tcl in the sta shell with settings NAME=VALUE; returns {rc output}.
proc dcalc_roundtrip {settings} {
    need_tool sta
    set rc [catch {exec env {*}$settings sta -no_init -exit [file join $::root sta roundtrip.tcl] 2>@1} out]
    return [list $rc $out]
}

# liberty/ less one file
proc liberty_without {folder corner cell} {
    file copy [file join $::root liberty] $folder
    file delete [file join $folder liberty $corner $cell.lib]
    return [file join $folder liberty]
}

# The first arc of a report_dcalc report: its cell, pins and delay table, and the index values
# and entry of the first row and column printed.
proc first_reported_entry {report} {
    set at [dict create]
    set step arc
    foreach line [split [::udlibtk::read_file $report] \n] {
        switch -- $step {
            arc {
                if {[regexp {^==== \S+ \((\S+)\) (\S+) -> (\S+)$} $line -> cell from to]} {
                    dict set at cell $cell
                    dict set at from $from
                    dict set at to $to
                    set step edge
                }
            }
            edge {
                if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> edge]} {
                    dict set at table [expr {$edge eq "^" ? "cell_rise" : "cell_fall"}]
                    set step load
                }
            }
            load { if {[regexp {^\|\s+total_output_net_capacitance = } $line]} { set step column } }
            column {
                if {![regexp {^\|\s+(\S+)} $line -> column]} { error "$report: no load index after the load: '$line'" }
                dict set at index_2 $column
                set step rule
            }
            rule { set step row }
            row {
                if {![regexp {^(\S+) \| (\S+)} $line -> row entry]} { error "$report: no table row: '$line'" }
                dict set at index_1 $row
                dict set at entry $entry
                return $at
            }
        }
    }
    error "$report: no table under a first arc"
}

# Position in an index
proc index_position {index_text value} {
    set k 0
    foreach number [split [string trim $index_text "\" "] ,] {
        if {abs([string trim $number] - $value) < 1e-6} { return $k }
        incr k
    }
    return -1
}

# A library text with one table entry multiplied, in the writer's compact layout: under the
# cell's pin, the first timing group of the related pin whose entry is the one reported.
# Returns the text, the entry and its new value.
proc change_entry {text at factor} {
    dict with at {}
    set cell_at [string first "cell ($cell) \{" $text]
    if {$cell_at < 0} { error "cell $cell is not in the library" }
    set cell_end [string first "\n  cell (" $text [expr {$cell_at + 1}]]
    if {$cell_end < 0} { set cell_end [string length $text] }
    set pin_at [string first "pin ($to) \{" $text $cell_at]
    if {$pin_at < 0 || $pin_at > $cell_end} { error "cell $cell has no pin $to" }
    set search $pin_at
    while {[set group_at [string first "related_pin : \"$from\";" $text $search]] >= 0 && $group_at < $cell_end} {
        set search [expr {$group_at + 1}]
        set table_at [string first "$table (" $text $group_at]
        set values_at [string first "values ( \\\n" $text $table_at]
        if {$table_at < 0 || $values_at < 0 || ![regexp -start $table_at {\(([^)]*)\) \{} $text -> template]} {
            error "$cell $from -> $to: no $table table after line [regexp -all \n [string range $text 0 $group_at]]"
        }
        set head [string range $text $table_at $values_at]
        foreach index {index_1 index_2} {
            if {![regexp "$index \\((\"\[^\"\]*\")\\);" $head -> index_text($index)] &&
                ![regexp "lu_table_template \\($template\\) \\x7b\[^\\x7d\]*?$index \\((\"\[^\"\]*\")\\);" $text -> index_text($index)]} {
                error "$cell $from -> $to $table: no $index"
            }
        }
        set row [index_position $index_text(index_1) $index_1]
        set column [index_position $index_text(index_2) $index_2]
        if {$row < 0 || $column < 0} { error "$cell $from -> $to $table: index values $index_1, $index_2 not found" }

        # The row's line, one a line after 'values ( \'
        set row_at [expr {$values_at + [string length "values ( \\\n"]}]
        for {set r 0} {$r < $row} {incr r} { set row_at [expr {[string first \n $text $row_at] + 1}] }
        set row_end [expr {[string first \n $text $row_at] - 1}]
        if {![regexp {^"([^"]*)"(.*)$} [string range $text $row_at $row_end] -> row_text tail]} {
            error "$cell $from -> $to $table: row $row is not one quoted line"
        }
        set entries [regexp -all -inline {[^,\s]+} $row_text]
        set old [lindex $entries $column]
        if {abs($old - $entry) > 1e-3} { continue }
        set new [::udlibtk::liberty::num [expr {$old * $factor}]]
        lset entries $column $new
        return [list [string replace $text $row_at $row_end "\"[join $entries {, }]\"$tail"] $old $new]
    }
    error "no timing group of $cell $from -> $to holds $table entry $entry at $index_1, $index_2"
}

foreach flavour {R L SL} {
    test mapped-dcalc-roundtrip-$flavour "report_dcalc on the mapped design is identical with the merged $flavour tt library and udlibtk's rewrite of it" -body {
        set d [scratch mapped_roundtrip_$flavour]
        merged_lib $flavour
        lassign [dcalc_roundtrip [list UDLIBTK_FLAVOUR=$flavour UDLIBTK_OUT=$d]] rc out
        list $rc [regexp {identical report_dcalc with .*: [1-9]\d* arcs of [1-9]\d* instances} $out]
    } -result {0 1}
}

# write copies a cell nothing touched as its own text; here every cell is written from its tree.
test mapped-dcalc-roundtrip-parsed {report_dcalc is identical when every cell of the merged library is written from its parsed tree} -body {
    set d [scratch mapped_roundtrip_parsed]
    set differ {}
    foreach flavour {R L SL} {
        set lib [merged_lib $flavour]
        set text [::udlibtk::liberty::read_text $lib]
        set tree [::udlibtk::liberty::expand_all [::udlibtk::liberty::parse $text $lib]]
        set parsed [file join $d udlibtk_${flavour}_tt.parsed.lib]
        ::udlibtk::liberty::write_lib $tree $parsed [::udlibtk::liberty::banner $text]
        lassign [dcalc_roundtrip [list UDLIBTK_FLAVOUR=$flavour UDLIBTK_AGAINST=$parsed UDLIBTK_OUT=[file join $d $flavour]]] rc out
        if {$rc || ![regexp {identical report_dcalc} $out]} { lappend differ "$flavour: $out" }
    }
    set differ
} -result {}

test mapped-cells-present {each mapped netlist uses only cells of its flavour with a file at tt, ss and ff} -body {
    set bad {}
    foreach flavour {R L SL} {
        set netlist [case mapped/adder4_$flavour.v]
        set cells [::udlibtk::map::netlist_cells $netlist]
        if {[dict size $cells] == 0} { lappend bad "$netlist holds no cell" }
        foreach cell [dict keys $cells] {
            if {![string match *_ASAP7_75t_$flavour $cell]} { lappend bad "$netlist: $cell is not of flavour $flavour" }
            foreach corner {tt ss ff} {
                if {![file isfile [file join $::root liberty $corner $cell.lib]]} { lappend bad "$netlist: $cell has no $corner file" }
            }
        }
    }
    set bad
} -result {}

test mapped-netlist-current {each committed mapped netlist is what the mapping writes now from the merged library} -body {
    need_tool yosys
    set d [scratch mapped_current]
    set stale {}
    foreach flavour {R L SL} {
        set out [file join $d adder4_$flavour.v]
        ::udlibtk::map::map -flavour $flavour -lib [merged_lib $flavour] -out $out -work [file join $d work_$flavour]
        # The first line records the command, with this run's own paths
        set fresh [lrange [split [::udlibtk::read_file $out] \n] 1 end]
        set committed [lrange [split [::udlibtk::read_file [case mapped/adder4_$flavour.v]] \n] 1 end]
        if {$fresh ne $committed} { lappend stale "adder4_$flavour.v (make map remakes it)" }
    }
    set stale
} -result {}

test mapped-dont-use-present-set {a cell without its ss file leaves the present set and goes to ABC as -dont_use} -body {
    set d [scratch mapped_dont_use]
    set liberty [liberty_without $d ss NAND2xp5_ASAP7_75t_R]
    set all [::udlibtk::map::present_cells [file join $::root liberty] R {tt ss ff}]
    set present [::udlibtk::map::present_cells $liberty R {tt ss ff}]
    set dont_use [::udlibtk::map::dont_use_cells [::udlibtk::map::library_cells [merged_lib R]] $present]
    set script [::udlibtk::map::yosys_script designs/adder4.v adder4 lib.lib $dont_use netlist.v]
    list [expr {"NAND2xp5_ASAP7_75t_R" in $all}] [expr {$present eq [lsearch -all -inline -not -exact $all NAND2xp5_ASAP7_75t_R]}] \
        $dont_use [regexp -line {^abc -liberty lib.lib -dont_use NAND2xp5_ASAP7_75t_R$} $script]
} -result {1 1 NAND2xp5_ASAP7_75t_R 1}

# MAJIxp5 rather than NAND2xp5: without NAND2xp5 the cells left hold no two-input NAND, NOR or
# AND, and ABC's &nf stops on an assertion (giaNf.c, Nf_ManCutMatch).
test mapped-dont-use-mapping {with MAJIxp5 R's ss file deleted, the mapping names it as dont_use and uses none} -body {
    need_tool yosys
    set d [scratch mapped_dont_use_map]
    set liberty [liberty_without $d ss MAJIxp5_ASAP7_75t_R]
    set out [file join $d adder4_R.v]
    ::udlibtk::map::map -flavour R -lib [merged_lib R] -out $out -liberty_dir $liberty -work [file join $d work]
    set text [::udlibtk::read_file $out]
    list [dict exists [::udlibtk::map::netlist_cells [case mapped/adder4_R.v]] MAJIxp5_ASAP7_75t_R] \
        [dict exists [::udlibtk::map::netlist_cells $out] MAJIxp5_ASAP7_75t_R] \
        [regexp -line {^// dont_use: MAJIxp5_ASAP7_75t_R$} $text] \
        [regexp -line {^abc -liberty \S+ -dont_use MAJIxp5_ASAP7_75t_R$} [::udlibtk::read_file [file join $d work map.ys]]]
} -result {1 0 1 1}

test mapped-map-missing-lib {a missing library is named and no netlist is written} -body {
    set d [scratch mapped_missing_lib]
    set out [file join $d adder4_R.v]
    list [catch {::udlibtk::map::map -flavour R -lib [file join $d none.lib] -out $out} err] $err [file exists $out]
} -match regexp -result {^1 {udlibtk map: -lib \S+none.lib does not exist} 0$}

# Until the edit command lands, the entry is changed by string replacement in the library text.
test mapped-dcalc-sees-one-entry {report_dcalc differs, at the changed entry's line, when one table entry is doubled} -body {
    set d [scratch mapped_one_entry]
    set lib [merged_lib R]
    lassign [dcalc_roundtrip [list UDLIBTK_FLAVOUR=R UDLIBTK_OUT=[file join $d base]]] rc out
    if {$rc} { error "the round trip failed before the change: $out" }
    set at [first_reported_entry [file join $d base dcalc_first.rpt]]
    lassign [change_entry [::udlibtk::read_file $lib] $at 2] text old new
    set changed [file join $d changed.lib]
    ::udlibtk::write_atomic $changed $text
    lassign [dcalc_roundtrip [list UDLIBTK_FLAVOUR=R UDLIBTK_AGAINST=$changed UDLIBTK_OUT=[file join $d compare]]] rc out
    set old_printed [string map {. \\.} [format %.4f $old]]
    set new_printed [string map {. \\.} [format %.4f $new]]
    list $rc [regexp "report_dcalc differs between \\S+ and \\S+ at line \\d+: '\[^'\]*\\m$old_printed\\M\[^'\]*' in \\S+ against '\[^'\]*\\m$new_printed\\M\[^'\]*'" $out]
} -result {1 1}

test mapped-dcalc-warning-fails {an OpenSTA warning while reading the library fails the round trip and names it} -body {
    set d [scratch mapped_warning]
    set text [::udlibtk::read_file [merged_lib R]]
    set at [string first "timing_sense : negative_unate;" $text]
    if {$at < 0} { error "the merged R library has no negative_unate arc" }
    set bad [file join $d warning.lib]
    ::udlibtk::write_atomic $bad [string replace $text $at [expr {$at + 29}] "timing_sense : negative_unite;"]
    dcalc_roundtrip [list UDLIBTK_FLAVOUR=R UDLIBTK_LIB=$bad UDLIBTK_OUT=[file join $d out]]
} -match regexp -result {^1 {.*sta warned with \S+warning.lib: Warning \d+: \S+ line \d+, unknown timing_sense negative_unite.*}$}

cleanupTests
