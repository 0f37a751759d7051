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

# Cells of a flavour with a file at every corner of corners.tcl, as designs/map.tcl finds them
proc present_cells {flavour {liberty_dir ""}} {
    if {$liberty_dir eq ""} { set liberty_dir [file join $::root liberty] }
    return [::udlibtk::map::present_cells $liberty_dir $flavour [::udlibtk::corners::names]]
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
                if {[regexp {^==== \S+ \((\S+)\) (\S+) -> (\S+), when } $line -> cell from to]} {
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

# One entry of a library's table multiplied by udlibtk edit: the timing group of the arc (the
# default group where the pin has several) gets its table set again with that entry changed.
# Returns the old and new entry.
proc edit_entry {lib at factor out} {
    set L ::udlibtk::liberty
    dict with at {}
    set cell_group [lindex [${L}::groups [${L}::read_lib $lib] cell $cell] 0]
    set groups [lmap g [${L}::groups [lindex [${L}::groups $cell_group pin $to] 0] timing] {
        expr {[${L}::attr $g related_pin] eq $from ? $g : [continue]}
    }]
    set scope {}
    if {[llength $groups] > 1} {
        set groups [lmap g $groups { expr {[${L}::attr $g when ""] eq "" ? $g : [continue]} }]
        set scope -default
    }
    set table_group [lindex [${L}::groups [lindex $groups 0] $table] 0]
    set rows [${L}::rows [${L}::complex $table_group values]]
    # An index left out of the table is its template's
    set template [lindex [${L}::groups [${L}::read_lib $lib] lu_table_template [${L}::names $table_group]] 0]
    foreach index {index_1 index_2} {
        set axis($index) [${L}::complex $table_group $index ""]
        if {$axis($index) eq ""} { set axis($index) [${L}::complex $template $index] }
        set axis($index) "\"[join [lindex [${L}::rows $axis($index)] 0] {, }]\""
    }
    set row [index_position $axis(index_1) $index_1]
    set column [index_position $axis(index_2) $index_2]
    if {$row < 0 || $column < 0} { error "$cell $from -> $to $table: index values $index_1, $index_2 not on its own axes" }
    set old [lindex $rows $row $column]
    if {abs($old - $entry) > 1e-3} { error "$cell $from -> $to $table: entry $old at $index_1, $index_2 is not the reported $entry" }
    set new [${L}::num [expr {$old * $factor}]]
    lset rows $row $column $new
    ::udlibtk::cmd::edit -lib $lib -out $out -cells $cell -pin $to -related_pin $from {*}$scope -set $table -value $rows
    return [list $old $new]
}

# Index values report_dcalc printed for each arc, as {cell from to} -> {index_1 index_2}
proc reported_indices {report} {
    set printed [dict create]
    set step ""
    foreach line [split [::udlibtk::read_file $report] \n] {
        if {[regexp {^==== \S+ \((\S+)\) (\S+) -> (\S+), when } $line -> cell from to]} {
            set key [list $cell $from $to]
            if {![dict exists $printed $key]} { dict set printed $key {{} {}} }
            set step ""
            continue
        }
        switch -- $step {
            column {
                set columns [regexp -all -inline {[-+0-9.eE]+} [string range $line 1 end]]
                if {![string match |* $line] || [llength $columns] == 0} { error "$report: no load index after the load: '$line'" }
                dict set printed $key [list [lindex [dict get $printed $key] 0] [concat [lindex [dict get $printed $key] 1] $columns]]
                set step rule
                continue
            }
            rule { set step row; continue }
            row {
                if {[regexp {^(\S+) \| } $line -> row]} {
                    dict set printed $key [list [concat [lindex [dict get $printed $key] 0] $row] [lindex [dict get $printed $key] 1]]
                    continue
                }
                set step ""
            }
        }
        if {[regexp {^\|\s+total_output_net_capacitance = } $line]} { set step column }
    }
    return [dict map {key axes} $printed {
        lmap axis $axes {lsort -unique -real [lmap v $axis {format %.4f $v}]}
    }]
}

# Index values of the delay and transition tables of some cells, as {cell from to} -> {index_1 index_2}
proc table_indices {lib cells} {
    set L ::udlibtk::liberty
    set tree [${L}::read_lib $lib]
    set indices [dict create]
    foreach cell_group [${L}::groups $tree cell] {
        set cell [string trim [${L}::names $cell_group] \"]
        if {$cell ni $cells} { continue }
        foreach pin_group [${L}::groups $cell_group pin] {
            set to [string trim [${L}::names $pin_group] \"]
            foreach timing [${L}::groups $pin_group timing] {
                set key [list $cell [${L}::attr $timing related_pin] $to]
                if {![dict exists $indices $key]} { dict set indices $key {{} {}} }
                foreach table_type {cell_rise cell_fall rise_transition fall_transition} {
                    foreach table [${L}::groups $timing $table_type] {
                        set template [lindex [${L}::groups $tree lu_table_template [${L}::names $table]] 0]
                        set axes {}
                        foreach index {index_1 index_2} position {0 1} {
                            set text [${L}::complex $table $index ""]
                            if {$text eq ""} { set text [${L}::complex $template $index] }
                            lappend axes [concat [lindex [dict get $indices $key] $position] [lindex [${L}::rows $text] 0]]
                        }
                        dict set indices $key $axes
                    }
                }
            }
        }
    }
    return [dict map {key axes} $indices {
        lmap axis $axes {lsort -unique -real [lmap v $axis {format %.4f $v}]}
    }]
}

# Planted faults, by text edits of a merged library

# Row lines of each multi-line values table, as {cell first_line last_line} (lines from 0)
proc values_tables {lines} {
    set tables {}
    set cell ""
    set first -1
    set k 0
    foreach line $lines {
        if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> name]} { set cell $name }
        if {$first >= 0 && ![regexp {^\s*"} $line]} {
            lappend tables [list $cell $first [expr {$k - 1}]]
            set first -1
        }
        if {[regexp {^\s*values\s*\(\s*\\$} $line]} { set first [expr {$k + 1}] }
        incr k
    }
    return $tables
}

proc without_when {text} {
    if {[regsub -all -line {^[ \t]*when[ \t]*:.*\n} $text "" text] == 0} { error "no when line to delete" }
    return $text
}

proc last_rows_swapped {text} {
    set lines [split $text \n]
    set swapped 0
    foreach table [values_tables $lines] {
        lassign $table cell first last
        if {$last <= $first} { continue }
        regexp {^(\s*")([^"]*)(".*)$} [lindex $lines $last-1] -> head_1 row_1 tail_1
        regexp {^(\s*")([^"]*)(".*)$} [lindex $lines $last] -> head_2 row_2 tail_2
        lset lines $last-1 $head_1$row_2$tail_1
        lset lines $last $head_2$row_1$tail_2
        incr swapped
    }
    if {$swapped == 0} { error "no values table of two rows or more" }
    return [join $lines \n]
}

proc cells_doubled {text cells} {
    set lines [split $text \n]
    set doubled [dict create]
    foreach table [values_tables $lines] {
        lassign $table cell first last
        if {$cell ni $cells} { continue }
        for {set k $first} {$k <= $last} {incr k} {
            regexp {^(\s*")([^"]*)(".*)$} [lindex $lines $k] -> head row tail
            set entries [lmap entry [split $row ,] {::udlibtk::liberty::num [expr {2 * [string trim $entry]}]}]
            lset lines $k $head[join $entries {, }]$tail
        }
        dict incr doubled $cell
    }
    foreach cell $cells {
        if {![dict exists $doubled $cell]} { error "$cell has no values table to double" }
    }
    return [join $lines \n]
}

foreach flavour {R L SL} {
    test mapped-dcalc-roundtrip-$flavour "report_dcalc on the mapped design and write_liberty are identical with the merged $flavour tt library and udlibtk's rewrite of it" -body {
        set d [scratch mapped_roundtrip_$flavour]
        merged_lib $flavour
        lassign [dcalc_roundtrip [list UDLIBTK_FLAVOUR=$flavour UDLIBTK_OUT=$d]] rc out
        list $rc [regexp {identical report_dcalc with .*: [1-9]\d* arcs of [1-9]\d* instances at the SDC's conditions and [1-9]\d* operating points, \d+ lines; identical write_liberty} $out]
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

test mapped-dcalc-reaches-every-index {report_dcalc at the operating points prints every index_1 and index_2 value of each used cell's delay and transition tables} -body {
    set d [scratch mapped_reach]
    set missed {}
    foreach flavour {R L SL} {
        lassign [dcalc_roundtrip [list UDLIBTK_FLAVOUR=$flavour UDLIBTK_OUT=[file join $d $flavour]]] rc out
        if {$rc} { error "the $flavour round trip failed: $out" }
        set printed [reported_indices [file join $d $flavour dcalc_first.rpt]]
        set used [dict keys [::udlibtk::map::netlist_cells [case mapped/adder4_$flavour.v]]]
        dict for {key axes} [table_indices [merged_lib $flavour] $used] {
            if {![dict exists $printed $key]} { lappend missed "$flavour [join $key { }]: no report"; continue }
            foreach index {index_1 index_2} values $axes reported [dict get $printed $key] {
                set left [lmap value $values {if {$value in $reported} { continue }; set value}]
                if {[llength $left]} { lappend missed "$flavour [join $key { }] $index: [join $left {, }] not printed" }
            }
        }
    }
    set missed
} -result {}

# The merged R library with a planted fault, against the merged library itself
proc fault_roundtrip {name text} {
    set d [scratch mapped_fault_$name]
    set faulty [file join $d $name.lib]
    ::udlibtk::write_atomic $faulty $text
    return [dcalc_roundtrip [list UDLIBTK_FLAVOUR=R UDLIBTK_AGAINST=$faulty UDLIBTK_OUT=[file join $d out]]]
}

# Plants: every when line deleted, so that each conditional arc becomes a default arc with the
# same tables.
test mapped-dcalc-fault-no-when {the round trip fails, at a header line, when every when of the library is deleted} -body {
    lassign [fault_roundtrip no_when [without_when [::udlibtk::read_file [merged_lib R]]]] rc out
    list $rc [regexp {report_dcalc differs between \S+ and \S+no_when\.lib at line \d+: '==== [^']*, when [^']*"[^"]+"[^']*' in \S+ against '==== [^']*' in } $out]
} -result {1 1}

# Plants: the last two rows (index_1 160 and 320 ps) of every values table swapped.
test mapped-dcalc-fault-last-rows {the round trip fails, at a table row, when the last two rows of every table are swapped} -body {
    lassign [fault_roundtrip last_rows [last_rows_swapped [::udlibtk::read_file [merged_lib R]]]] rc out
    list $rc [regexp {report_dcalc differs between \S+ and \S+last_rows\.lib at line \d+: '\S+ \| [^']*' in \S+ against '\S+ \| [^']*' in } $out]
} -result {1 1}

# Plants: every table entry doubled in each cell the mapped design does not use (AOI22xp5 and
# BUFx8 with the committed netlist), which report_dcalc never reads.
test mapped-dcalc-fault-unused-cells {the round trip fails, in the write_liberty output, when the cells the design does not use have every entry doubled} -body {
    set lib [merged_lib R]
    set unused [::udlibtk::map::dont_use_cells [::udlibtk::map::library_cells $lib] \
        [dict keys [::udlibtk::map::netlist_cells [case mapped/adder4_R.v]]]]
    if {[llength $unused] == 0} { error "the mapped R design uses every cell of $lib" }
    lassign [fault_roundtrip unused_doubled [cells_doubled [::udlibtk::read_file $lib] $unused]] rc out
    list $rc [regexp {write_liberty differs between \S+ and \S+unused_doubled\.lib at line \d+: '[^']*' in \S+write_liberty_first\.lib against '[^']*' in \S+write_liberty_second\.lib} $out]
} -result {1 1}

test mapped-cells-present {each mapped netlist uses only cells of its flavour present at every corner} -body {
    set bad {}
    foreach flavour {R L SL} {
        set present [present_cells $flavour]
        set netlist [case mapped/adder4_$flavour.v]
        set cells [::udlibtk::map::netlist_cells $netlist]
        if {[dict size $cells] == 0} { lappend bad "$netlist holds no cell" }
        foreach cell [dict keys $cells] {
            if {![string match *_ASAP7_75t_$flavour $cell]} { lappend bad "$netlist: $cell is not of flavour $flavour" }
            if {$cell ni $present} { lappend bad "$netlist: $cell lacks a file at some corner" }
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
    set all [present_cells R]
    set library_cells [::udlibtk::map::library_cells [merged_lib R]]
    set cell [expr {"NAND2xp5_ASAP7_75t_R" in $all ? "NAND2xp5_ASAP7_75t_R" : [lindex $all 0]}]
    if {$cell eq ""} { error "no R cell has a file at every corner" }
    set liberty [liberty_without $d ss $cell]
    set present [present_cells R $liberty]
    set dont_use [::udlibtk::map::dont_use_cells $library_cells $present]
    set expected [lsort [concat [::udlibtk::map::dont_use_cells $library_cells $all] $cell]]
    set script [::udlibtk::map::yosys_script designs/adder4.v adder4 lib.lib $dont_use netlist.v]
    list [expr {$present eq [lsearch -all -inline -not -exact $all $cell]}] [expr {$dont_use eq $expected}] \
        [expr {[lsearch -exact [split $script \n] [join [concat {abc -liberty lib.lib} [lmap c $expected {list -dont_use $c}]]]] >= 0}]
} -result {1 1 1}

# MAJIxp5 rather than NAND2xp5: without NAND2xp5 the cells left hold no two-input NAND, NOR or
# AND, and ABC's &nf stops on an assertion (giaNf.c, Nf_ManCutMatch).
test mapped-dont-use-mapping {with MAJIxp5 R's ss file deleted, the mapping names it as dont_use and uses none} -body {
    need_tool yosys
    set d [scratch mapped_dont_use_map]
    set cell MAJIxp5_ASAP7_75t_R
    set all [present_cells R]
    set library_cells [::udlibtk::map::library_cells [merged_lib R]]
    set expected [lsort -unique [concat [::udlibtk::map::dont_use_cells $library_cells $all] $cell]]
    set liberty [liberty_without $d ss $cell]
    set out [file join $d adder4_R.v]
    ::udlibtk::map::map -flavour R -lib [merged_lib R] -out $out -liberty_dir $liberty -work [file join $d work]
    set text [::udlibtk::read_file $out]
    # The committed netlist uses MAJIxp5 whenever the present set holds it
    list [expr {[dict exists [::udlibtk::map::netlist_cells [case mapped/adder4_R.v]] $cell] == ($cell in $all)}] \
        [dict exists [::udlibtk::map::netlist_cells $out] $cell] \
        [expr {[lsearch -exact [split $text \n] "// dont_use: [join $expected { }]"] >= 0}] \
        [expr {[lsearch -exact [split [::udlibtk::read_file [file join $d work map.ys]] \n] \
            [join [concat [list abc -liberty [merged_lib R]] [lmap c $expected {list -dont_use $c}]]]] >= 0}]
} -result {1 0 1 1}

# A listed miss (signoff/pending, test:mapped-without-nand2): ABC stops on its assertion.
test mapped-without-nand2 {with NAND2xp5 R's ss file deleted, the design still maps, with no NAND2xp5} -body {
    need_tool yosys
    set d [scratch mapped_without_nand2]
    set liberty [liberty_without $d ss NAND2xp5_ASAP7_75t_R]
    set out [file join $d adder4_R.v]
    ::udlibtk::map::map -flavour R -lib [merged_lib R] -out $out -liberty_dir $liberty -work [file join $d work]
    dict exists [::udlibtk::map::netlist_cells $out] NAND2xp5_ASAP7_75t_R
} -result 0

test mapped-map-missing-lib {a missing library is named and no netlist is written} -body {
    set d [scratch mapped_missing_lib]
    set out [file join $d adder4_R.v]
    list [catch {::udlibtk::map::map -flavour R -lib [file join $d none.lib] -out $out} err] $err [file exists $out]
} -match regexp -result {^1 {udlibtk map: -lib \S+none.lib does not exist} 0$}

test mapped-dcalc-sees-one-entry {report_dcalc differs, at the changed entry's line, when udlibtk edit doubles one table entry} -body {
    set d [scratch mapped_one_entry]
    set lib [merged_lib R]
    lassign [dcalc_roundtrip [list UDLIBTK_FLAVOUR=R UDLIBTK_OUT=[file join $d base]]] rc out
    if {$rc} { error "the round trip failed before the change: $out" }
    set at [first_reported_entry [file join $d base dcalc_first.rpt]]
    set changed [file join $d changed.lib]
    lassign [edit_entry $lib $at 2 $changed] old new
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
