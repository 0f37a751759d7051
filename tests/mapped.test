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
