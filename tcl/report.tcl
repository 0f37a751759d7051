# report.tcl: per-arc diffs of two libraries, the diff report and its histograms.
#
# A diff sets library B against library A entry by entry: B - A in ps and (B - A) / |A| in
# percent, per cell, timing group and table, with medians, the worst entry and a histogram.
# make diff sets the committed libraries against the kit's shipped tables and against the
# fresh ngspice values of sign-off's last run, and plots the histograms with gnuplot.

if {![info exists ::udlibtk::root]} {
    source [file join [file dirname [file normalize [info script]]] udlibtk.tcl]
}

namespace eval ::udlibtk::report {
    namespace path ::udlibtk::liberty
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable capacitances {capacitance rise_capacitance fall_capacitance}
    variable kinds {cell_rise cell_fall rise_transition fall_transition capacitance}
    # Bin edges of the histograms in percent; a bin holds its lower edge
    variable edges_pct {-20 -10 -5 -3 -2 -1 -0.5 -0.2 0 0.2 0.5 1 2 3 5 10 20}
    variable bar_width 40
    # A reference delay under 1 ps gives relative errors of hundreds of percent. Such entries
    # are kept, as sign-off keeps them, and counted so that a report can say where its worst
    # entries come from.
    variable small_ps 1.0
    # Sign-off's table_ps is its own interpolation even at a grid point, with rounding in the
    # last digits (14.810000000000002 for 14.81); one part in 1e9 is far inside a 4-digit step
    variable agree_ratio 1e-9
    variable report_path [file join $::udlibtk::root reports diff.md]
    variable signoff_path [file join $::udlibtk::root build signoff udlibtk report.json]
    variable corners {tt ss ff}
    variable flavours {R L SL}
    variable kit_cache
    array set kit_cache {}
    variable library_cache
    array set library_cache {}
}

namespace eval ::udlibtk::cmd {}

# --- the inputs --------------------------------------------------------------------------

# A library given to diff, read whole; key names it in errors
proc ::udlibtk::report::library {key path} {
    ::udlibtk::merge::check_input diff $key $path
    if {[catch {read_lib $path} tree]} {
        regsub {^udlibtk: } $tree {} tree
        error "udlibtk diff: $key: $tree"
    }
    check_units $tree "$key $path"
    return $tree
}

# Entries are compared in ps and fF: a library in other units is refused, not scaled
proc ::udlibtk::report::check_units {tree what} {
    set time [string map {\" "" " " ""} [attr $tree time_unit ""]]
    set load [string map {\" "" " " ""} [complex $tree capacitive_load_unit ""]]
    if {$time ne "1ps" || $load ne "1,ff"} {
        error "udlibtk diff: $what: time_unit '$time' and capacitive_load_unit ($load);\
            diff compares libraries in 1ps and (1,ff)"
    }
}

# The output checked before any input is read: a file in an existing folder, none of the
# inputs, not under liberty/
proc ::udlibtk::report::check_output {path inputs} {
    return [::udlibtk::output_for diff $path $inputs]
}

# The cells of a tree by name, each parsed; a table fault names the argument
proc ::udlibtk::report::cells {tree key} {
    set out [dict create]
    foreach cell [groups $tree cell] {
        if {[catch {expand $cell} group]} {
            regsub {^udlibtk: } $group {} group
            error "udlibtk diff: $key: $group"
        }
        dict set out [string trim [names $cell] "\" "] $group
    }
    return $out
}

proc ::udlibtk::report::input_pins {cell} {
    set out {}
    foreach pin [groups $cell pin] {
        if {[attr $pin direction ""] ni {input inout}} { continue }
        foreach name [split [names $pin] ,] { lappend out [string trim $name "\" "] }
    }
    return $out
}

# A when as its truth table over the inputs, so that "(A2 * !B2)" and "!B2 & A2" are one
# key; a when that names no input keeps its text without blanks
proc ::udlibtk::report::when_key {when inputs} {
    if {$when eq ""} { return "" }
    if {[catch {::udlibtk::trace::when_function $when $inputs} bits]} {
        return "text [string map {" " ""} $when]"
    }
    return "function [join $bits ""]"
}

# The index texts of each lu_table_template: name -> {index_1 TEXT index_2 TEXT}
proc ::udlibtk::report::template_index {tree} {
    set out [dict create]
    foreach template [groups $tree lu_table_template] {
        foreach axis {index_1 index_2} {
            dict set out [names $template] $axis [complex $template $axis ""]
        }
    }
    return $out
}

# A table as {index_1 index_2 rows}: its own index values, else its template's
proc ::udlibtk::report::grid {table templates} {
    set template [names $table]
    set index {}
    foreach axis {index_1 index_2} {
        set text [complex $table $axis ""]
        if {$text eq "" && [dict exists $templates $template $axis]} {
            set text [dict get $templates $template $axis]
        }
        lappend index [numbers $text]
    }
    return [list {*}$index [rows [complex $table values]]]
}

# The timing groups of a cell: key {pin related_pin timing_type when} -> dict of pin,
# related_pin, when (as written) and tables (name -> grid)
proc ::udlibtk::report::arcs {cell inputs templates what} {
    variable tables
    set out [dict create]
    foreach pin [groups $cell pin] {
        set pin_name [string trim [names $pin] "\" "]
        foreach timing [groups $pin timing] {
            set related [attr $timing related_pin ""]
            set when [attr $timing when ""]
            set key [list $pin_name $related [attr $timing timing_type combinational] [when_key $when $inputs]]
            set arc [dict create pin $pin_name related_pin $related when $when tables {}]
            if {[dict exists $out $key]} {
                error "udlibtk diff: $what: two timing groups of [arc_label $arc]"
            }
            foreach name $tables {
                foreach table [groups $timing $name] {
                    if {[dict exists $arc tables $name]} {
                        error "udlibtk diff: $what: two $name tables in the timing group of [arc_label $arc]"
                    }
                    dict set arc tables $name [grid $table $templates]
                }
            }
            dict set out $key $arc
        }
    }
    return $out
}

# Input pin capacitances: {pin attribute} -> value
proc ::udlibtk::report::pin_capacitances {cell} {
    variable capacitances
    set out [dict create]
    foreach pin [groups $cell pin] {
        if {[attr $pin direction ""] ni {input inout}} { continue }
        foreach name $capacitances {
            set value [attr $pin $name ""]
            if {$value ne ""} { dict set out [list [string trim [names $pin] "\" "] $name] $value }
        }
    }
    return $out
}

# --- names ---------------------------------------------------------------------------------

proc ::udlibtk::report::when_label {when} {
    if {$when eq ""} { return "default" }
    return "when $when"
}

proc ::udlibtk::report::arc_label {arc} {
    return "[dict get $arc pin] related_pin [dict get $arc related_pin] [when_label [dict get $arc when]]"
}

proc ::udlibtk::report::index_text {index} {
    if {[llength $index] == 0} { return "" }
    return "([join $index {, }])"
}

# Where an entry lies, in one line
proc ::udlibtk::report::place_text {place} {
    if {[dict exists $place name]} { return [dict get $place name] }
    set text "[dict get $place cell] [dict get $place pin]"
    if {[dict get $place related_pin] ne ""} {
        append text " related_pin [dict get $place related_pin] [when_label [dict get $place when]]"
    }
    append text " [dict get $place table]"
    if {[llength [dict get $place index]]} { append text " at [index_text [dict get $place index]]" }
    return $text
}

# --- comparing -----------------------------------------------------------------------------

# One entry: {place a b diff rel}, B - A in the library's unit and (B - A) / |A| in percent.
# A relative error against 0 is not a number: rel is then "".
proc ::udlibtk::report::entry {place a b} {
    set diff [expr {double($b) - double($a)}]
    set rel [expr {$a == 0 ? "" : 100.0 * $diff / abs(double($a))}]
    return [list $place $a $b $diff $rel]
}

proc ::udlibtk::report::same_index {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {$x != $y} { return 0 }
    }
    return 1
}

# The entries of two tables on the same index values; tables on other index values are
# listed, not compared
proc ::udlibtk::report::compare_grid {resultvar place grid_a grid_b} {
    upvar 1 $resultvar result
    lassign $grid_a index_1 index_2 rows_a
    lassign $grid_b index_1_b index_2_b rows_b
    if {![same_index $index_1 $index_1_b] || ![same_index $index_2 $index_2_b]} {
        dict lappend result index_differs "[place_text $place]: index_1 [index_text $index_1],\
            index_2 [index_text $index_2] in A; index_1 [index_text $index_1_b], index_2 [index_text $index_2_b] in B"
        return
    }
    set i 0
    foreach row_a $rows_a row_b $rows_b {
        set j 0
        foreach a $row_a b $row_b {
            if {[llength $index_2]} {
                set at [list [lindex $index_1 $i] [lindex $index_2 $j]]
            } else {
                set at [list [lindex $index_1 $j]]
            }
            dict lappend result entries [entry [dict replace $place index $at] $a $b]
            incr j
        }
        incr i
    }
}

# The timing groups of one cell in A and B, table by table
proc ::udlibtk::report::compare_arcs {resultvar cell arcs_a arcs_b} {
    upvar 1 $resultvar result
    variable tables
    dict for {key arc} $arcs_a {
        if {![dict exists $arcs_b $key]} {
            dict lappend result only_a "$cell [arc_label $arc]"
            continue
        }
        set other [dict get $arcs_b $key]
        foreach name $tables {
            set in_a [dict exists $arc tables $name]
            set in_b [dict exists $other tables $name]
            if {$in_a && !$in_b} { dict lappend result only_a "$cell [arc_label $arc] $name" }
            if {$in_b && !$in_a} { dict lappend result only_b "$cell [arc_label $arc] $name" }
            if {!$in_a || !$in_b} { continue }
            set place [dict create cell $cell pin [dict get $arc pin] related_pin [dict get $arc related_pin] \
                when [dict get $arc when] table $name index {}]
            compare_grid result $place [dict get $arc tables $name] [dict get $other tables $name]
        }
    }
    dict for {key arc} $arcs_b {
        if {![dict exists $arcs_a $key]} { dict lappend result only_b "$cell [arc_label $arc]" }
    }
}

proc ::udlibtk::report::compare_capacitances {resultvar cell caps_a caps_b} {
    upvar 1 $resultvar result
    dict for {key a} $caps_a {
        lassign $key pin name
        if {![dict exists $caps_b $key]} {
            dict lappend result only_a "$cell $pin $name"
            continue
        }
        set place [dict create cell $cell pin $pin related_pin "" when "" table $name index {}]
        dict lappend result entries [entry $place $a [dict get $caps_b $key]]
    }
    dict for {key b} $caps_b {
        if {![dict exists $caps_a $key]} { dict lappend result only_b "$cell [join $key { }]" }
    }
}

proc ::udlibtk::report::empty_result {} {
    return [dict create entries {} only_a {} only_b {} index_differs {}]
}

# B against A: every cell, timing group, table and pin capacitance of either
proc ::udlibtk::report::compare {tree_a tree_b} {
    set result [empty_result]
    set cells_a [cells $tree_a A]
    set cells_b [cells $tree_b B]
    set templates_a [template_index $tree_a]
    set templates_b [template_index $tree_b]
    dict for {name cell_a} $cells_a {
        if {![dict exists $cells_b $name]} {
            dict lappend result only_a "cell $name"
            continue
        }
        set cell_b [dict get $cells_b $name]
        set inputs [lsort -unique [concat [input_pins $cell_a] [input_pins $cell_b]]]
        compare_arcs result $name [arcs $cell_a $inputs $templates_a "A, cell $name"] \
            [arcs $cell_b $inputs $templates_b "B, cell $name"]
        compare_capacitances result $name [pin_capacitances $cell_a] [pin_capacitances $cell_b]
    }
    dict for {name -} $cells_b {
        if {![dict exists $cells_a $name]} { dict lappend result only_b "cell $name" }
    }
    return $result
}

# --- figures -------------------------------------------------------------------------------

proc ::udlibtk::report::median {values} {
    set n [llength $values]
    if {$n == 0} { return "" }
    set sorted [lsort -real $values]
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# Whether entry x lies farther out than entry y in field diff or rel; a tie goes to the
# first place in text order, so that the pick does not depend on the order of the entries
proc ::udlibtk::report::farther {x y field} {
    set at [expr {$field eq "diff" ? 3 : 4}]
    set mx [expr {abs([lindex $x $at])}]
    set my [expr {abs([lindex $y $at])}]
    if {$mx != $my} { return [expr {$mx > $my}] }
    return [expr {[string compare [place_text [lindex $x 0]] [place_text [lindex $y 0]]] < 0}]
}

# Counts in the bins of edges_pct: below the first edge, from each edge up to the next, and
# from the last edge up
proc ::udlibtk::report::histogram {values} {
    variable edges_pct
    set counts [lrepeat [expr {[llength $edges_pct] + 1}] 0]
    foreach v $values {
        set k 0
        foreach edge $edges_pct {
            if {$v < $edge} { break }
            incr k
        }
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    return $counts
}

# Over a list of entries: count, rated (those with a relative error), against_zero (their
# places), small (delays and slews whose A lies under small_ps), median_pct of |rel|, worst
# (greatest |rel|), largest (greatest |diff|) and the histogram of rel
proc ::udlibtk::report::summary {entries} {
    variable small_ps
    variable capacitances
    set relatives {}
    set magnitudes {}
    set zero {}
    set small 0
    set worst ""
    set largest ""
    foreach e $entries {
        lassign $e place a b diff rel
        if {$largest eq "" || [farther $e $largest diff]} { set largest $e }
        if {$rel eq ""} {
            lappend zero $place
            continue
        }
        if {abs($a) < $small_ps && [dict get $place table] ni $capacitances} { incr small }
        lappend relatives $rel
        lappend magnitudes [expr {abs($rel)}]
        if {$worst eq "" || [farther $e $worst rel]} { set worst $e }
    }
    return [dict create count [llength $entries] rated [llength $relatives] against_zero $zero \
        small $small median_pct [median $magnitudes] worst $worst largest $largest \
        histogram [histogram $relatives]]
}

# Entries grouped by their place less the index: one list a table, in order
proc ::udlibtk::report::by_table {entries} {
    set out [dict create]
    foreach e $entries {
        dict lappend out [dict remove [lindex $e 0] index] $e
    }
    return $out
}

# Entries of one kind: a table name, or capacitance for every pin capacitance
proc ::udlibtk::report::of_kind {entries kind} {
    variable capacitances
    set out {}
    foreach e $entries {
        set table [dict get [lindex $e 0] table]
        if {$table eq $kind || ($kind eq "capacitance" && $table in $capacitances)} { lappend out $e }
    }
    return $out
}

# --- text ------------------------------------------------------------------------------------

proc ::udlibtk::report::pct {x {digits 2}} {
    if {$x eq ""} { return "n/a" }
    return [format %+.${digits}f $x]
}

proc ::udlibtk::report::fixed {x {digits 4}} {
    if {$x eq ""} { return "n/a" }
    return [format %.${digits}f $x]
}

proc ::udlibtk::report::worst_pct {entry} {
    if {$entry eq ""} { return "n/a" }
    return [pct [lindex $entry 4]]
}

proc ::udlibtk::report::bin_label {k} {
    variable edges_pct
    set n [llength $edges_pct]
    if {$k == 0} { return "below [format %.1f [lindex $edges_pct 0]]" }
    if {$k == $n} { return "[format %.1f [lindex $edges_pct end]] and above" }
    return "[format %.1f [lindex $edges_pct [expr {$k - 1}]]] to [format %.1f [lindex $edges_pct $k]]"
}

# A text histogram: one line a bin, its count and a bar of '#' scaled to the fullest bin
proc ::udlibtk::report::histogram_text {counts} {
    variable bar_width
    set most [tcl::mathfunc::max {*}$counts]
    set lines [list [format "%-16s %7s" "(B - A) / |A|, %" entries]]
    set k 0
    foreach count $counts {
        set bar [expr {$count == 0 ? 0 : max(1, round($bar_width * double($count) / $most))}]
        lappend lines [string trimright [format "%-16s %7d  %s" [bin_label $k] $count [string repeat # $bar]]]
        incr k
    }
    return [join $lines \n]
}

proc ::udlibtk::report::listed {title items} {
    if {[llength $items] == 0} { return [list "$title: none"] }
    return [list "$title ([llength $items]):" {*}[lmap item $items {string cat "  " $item}]]
}

# The diff's text: what only one side has, what was not compared, per table and over the whole
proc ::udlibtk::report::diff_text {result path_a path_b} {
    variable small_ps
    variable kinds
    set entries [dict get $result entries]
    set whole [summary $entries]
    set lines [list "udlibtk diff: B against A, B - A in ps (fF for pin capacitance) and (B - A) / |A| in percent" \
        "  A: $path_a" "  B: $path_b" \
        "[dict get $whole count] entries compared; [llength [dict get $whole against_zero]] against 0 in A,\
            with no relative error; [dict get $whole small] with |A| under [fixed $small_ps 1] ps, kept"]
    lappend lines {*}[listed "only in A" [dict get $result only_a]]
    lappend lines {*}[listed "only in B" [dict get $result only_b]]
    lappend lines {*}[listed "on other index values, not compared entry by entry" [dict get $result index_differs]]
    lappend lines {*}[listed "against 0 in A, counted apart" [lmap place [dict get $whole against_zero] {place_text $place}]]

    lappend lines "" [format "%-32s %-28s %-16s %7s %9s %9s  %-16s %10s" \
        cell "pin, related_pin, when" table entries median_% worst_% "worst at" largest_diff]
    dict for {key group} [by_table $entries] {
        set s [summary $group]
        set arc [dict get $key pin]
        if {[dict get $key related_pin] ne ""} {
            append arc " [dict get $key related_pin] [when_label [dict get $key when]]"
        }
        set worst [dict get $s worst]
        set at [expr {$worst eq "" ? "" : [index_text [dict get [lindex $worst 0] index]]}]
        lappend lines [string trimright [format "%-32s %-28s %-16s %7d %9s %9s  %-16s %10s" \
            [dict get $key cell] $arc [dict get $key table] [dict get $s count] [fixed [dict get $s median_pct]] \
            [worst_pct $worst] $at \
            [fixed [lindex [dict get $s largest] 3] 3]]]
    }

    lappend lines "" "over the whole and per kind: median |B - A| / |A|, worst entry, largest difference B - A"
    foreach kind [concat whole $kinds] {
        set s [expr {$kind eq "whole" ? $whole : [summary [of_kind $entries $kind]]}]
        if {[dict get $s count] == 0} { continue }
        set worst [dict get $s worst]
        set largest [dict get $s largest]
        lappend lines "  $kind: [dict get $s count] entries, median [fixed [dict get $s median_pct]] %,\
            worst [expr {$worst eq "" ? "n/a" : "[pct [lindex $worst 4]] % at [place_text [lindex $worst 0]]"}],\
            largest [fixed [lindex $largest 3] 3] at [place_text [lindex $largest 0]]"
    }
    lappend lines "" "histogram of (B - A) / |A| over the whole, [dict get $whole rated] entries" \
        [histogram_text [dict get $whole histogram]]
    return "[join $lines \n]\n"
}

# --- the command -------------------------------------------------------------------------

# diff A B [-out FILE]
proc ::udlibtk::cmd::diff {args} {
    lassign [::udlibtk::merge::arguments diff $args {-out}] o files
    lassign [positional diff $files {A B}] path_a path_b
    if {[dict exists $o -out]} {
        ::udlibtk::report::check_output [dict get $o -out] [list A $path_a B $path_b]
    }
    set tree_a [::udlibtk::report::library A $path_a]
    set tree_b [::udlibtk::report::library B $path_b]
    set result [::udlibtk::report::compare $tree_a $tree_b]
    set text [::udlibtk::report::diff_text $result $path_a $path_b]
    set count [llength [dict get $result entries]]
    if {![dict exists $o -out]} {
        puts -nonewline $text
        return $count
    }
    set out [dict get $o -out]
    ::udlibtk::write_atomic $out $text
    puts "udlibtk diff: wrote $out ([file size $out] bytes): $count entries of $path_b against $path_a"
    return $count
}

# --- the kit's shipped tables --------------------------------------------------------------

# A cell's shipped group at a flavour and corner, read once: dict file, cell, templates
proc ::udlibtk::report::kit_cell {cell flavour corner} {
    variable kit_cache
    set key "$cell $flavour $corner"
    if {![info exists kit_cache($key)]} {
        set file [::udlibtk::header::cell_file $cell $flavour $corner]
        set head [::udlibtk::header::head_tree $file]
        check_units $head "the kit's $file"
        set kit_cache($key) [dict create file $file cell [::udlibtk::header::cell_group $file $cell] \
            templates [template_index $head]]
    }
    return $kit_cache($key)
}

# A committed library, read once
proc ::udlibtk::report::committed {path} {
    variable library_cache
    if {![info exists library_cache($path)]} {
        set tree [library "committed library" $path]
        set library_cache($path) [dict create tree $tree cells [cells $tree $path] templates [template_index $tree]]
    }
    return $library_cache($path)
}

# The timing groups of a cell of a committed library, over its own inputs, found once
proc ::udlibtk::report::committed_arcs {path cell} {
    variable library_cache
    set ours [committed $path]
    if {![dict exists $ours arcs $cell]} {
        set group [dict get $ours cells $cell]
        dict set library_cache($path) arcs $cell [arcs $group [lsort [input_pins $group]] [dict get $ours templates] $path]
    }
    return [dict get $library_cache($path) arcs $cell]
}

# The entrywise greatest of tables on one grid, or "" when their index values differ
proc ::udlibtk::report::greatest {grids} {
    lassign [lindex $grids 0] index_1 index_2 rows
    foreach grid [lrange $grids 1 end] {
        lassign $grid other_1 other_2 other_rows
        if {![same_index $index_1 $other_1] || ![same_index $index_2 $other_2]} { return "" }
        set rows [lmap row $rows other $other_rows {lmap x $row y $other {expr {max($x, $y)}}}]
    }
    return [list $index_1 $index_2 $rows]
}

# The kit's groups set against ours. Our group with no when holds the greatest of the side
# states entry by entry, so it is set against the entrywise greatest of the kit's when groups
# of that pin and related_pin, not the kit's own default group (which is one state's copy).
# Where the kit has no group of a when that ours has, its group with no when stands in.
# Sign-off's reference pairs them so. Returns {arcs stand_ins}, each stand-in {cell arc how}
# with how default or greatest.
proc ::udlibtk::report::kit_stand_ins {cell kit ours} {
    variable tables
    set stand_ins {}
    set paired [dict create]
    dict for {key arc} $ours {
        lassign $key pin related type when
        if {$when ne ""} {
            if {[dict exists $kit $key]} { continue }
            set default [list $pin $related $type ""]
            if {![dict exists $kit $default]} { continue }
            dict set paired $key [dict replace [dict get $kit $default] when [dict get $arc when]]
            lappend stand_ins [list $cell [arc_label $arc] default]
            continue
        }
        set states [dict filter $kit script {other -} {
            expr {[lrange $other 0 2] eq [list $pin $related $type] && [lindex $other 3] ne ""}
        }]
        if {[dict size $states] == 0} { continue }
        set grids [dict create]
        foreach name $tables {
            set these [lmap state [dict values $states] {
                expr {[dict exists $state tables $name] ? [dict get $state tables $name] : [continue]}
            }]
            if {[llength $these] != [dict size $states]} { continue }
            set grid [greatest $these]
            if {$grid ne ""} { dict set grids $name $grid }
        }
        dict set paired $key [dict create pin $pin related_pin $related when "" tables $grids]
        lappend stand_ins [list $cell [arc_label $arc] greatest]
    }
    return [list [dict merge $kit $paired] $stand_ins]
}

# The committed libraries of a corner against the kit's (kit A, ours B). Returns the
# comparison with its stand_ins, the libraries read and the kit files, and the starter
# cells with no file at this corner.
proc ::udlibtk::report::kit_comparison {corner} {
    variable flavours
    set result [empty_result]
    dict set result stand_ins {}
    dict set result libraries {}
    dict set result kit_files {}
    dict set result missing {}
    foreach base [::udlibtk::report::starter_cells] {
        foreach flavour $flavours {
            set cell ${base}_ASAP7_75t_$flavour
            set path [file join $::udlibtk::root liberty $corner $cell.lib]
            if {![file exists $path]} {
                dict lappend result missing "$cell $corner"
                continue
            }
            set ours [committed $path]
            if {![dict exists $ours cells $cell]} { error "udlibtk diff: $path holds no cell $cell" }
            dict lappend result libraries [::udlibtk::merge::label $path]
            set our_cell [dict get $ours cells $cell]
            set kit [kit_cell $cell $flavour $corner]
            dict lappend result kit_files [dict get $kit file]
            set inputs [lsort -unique [concat [input_pins $our_cell] [input_pins [dict get $kit cell]]]]
            set our_arcs [arcs $our_cell $inputs [dict get $ours templates] $path]
            set kit_arcs [arcs [dict get $kit cell] $inputs [dict get $kit templates] "the kit's $cell"]
            lassign [kit_stand_ins $cell $kit_arcs $our_arcs] kit_arcs stand_ins
            dict lappend result stand_ins {*}$stand_ins
            compare_arcs result $cell $kit_arcs $our_arcs
            compare_capacitances result $cell [pin_capacitances [dict get $kit cell]] [pin_capacitances $our_cell]
        }
    }
    dict set result kit_files [lsort -unique [dict get $result kit_files]]
    return $result
}

proc ::udlibtk::report::starter_cells {} {
    set path [file join $::udlibtk::root cells starter.list]
    if {![file readable $path]} { error "udlibtk diff: the cell list $path is missing" }
    set out {}
    foreach line [split [::udlibtk::read_file $path] \n] {
        lappend out {*}[regsub {#.*} $line ""]
    }
    return $out
}

# --- sign-off's fresh ngspice ----------------------------------------------------------

# A field of a JSON dict, or an error naming it
proc ::udlibtk::report::field {dict path what args} {
    if {![dict exists $dict {*}$args]} { error "udlibtk diff: $path: $what has no [join $args .]" }
    return [dict get $dict {*}$args]
}

# Sign-off's report.json: its version, verdict, SHA-256, the kit median figures, the
# reference items and the arc items of delay and slew. Anything missing or garbled is an
# error that names it.
proc ::udlibtk::report::signoff_report {path} {
    variable corners
    package require json
    if {![file readable $path]} {
        error "udlibtk diff: sign-off's report $path is missing (signoff run signoff/udlibtk.toml writes it)"
    }
    if {[catch {::json::json2dict [::udlibtk::read_file $path]} report]} {
        error "udlibtk diff: $path is not JSON: $report"
    }
    if {[catch {dict size $report}]} { error "udlibtk diff: $path is not a JSON object" }
    set out [dict create path $path sha256 [::udlibtk::sha256_file $path]]
    foreach key {version verdict} { dict set out $key [field $report $path report $key] }
    foreach corner $corners {
        set name kit_median_error_${corner}_plain_pct
        set value [field $report $path report figures $name]
        if {![string is double -strict $value]} { error "udlibtk diff: $path: figures.$name is '$value', not a number" }
        dict set out figures $corner $value
    }
    foreach item [items_of $report $path reference] {
        set name [field $item $path "an item of checks.reference.items" name]
        dict set out reference $name [field $item $path "checks.reference.items $name" text]
    }
    set arcs {}
    set capacitance 0
    foreach item [items_of $report $path arcs] {
        set name [field $item $path "an item of checks.arcs.items" name]
        set kind [lindex [split $name /] 2]
        if {$kind eq "capacitance"} {
            incr capacitance
            continue
        }
        if {$kind ni {delay slew}} {
            error "udlibtk diff: $path: checks.arcs.items $name is of kind '$kind', which the report does not read"
        }
        foreach key {text table_ps ngspice_ps} { field $item $path "checks.arcs.items $name" $key }
        set numbers [concat [list [dict get $item table_ps]] [dict get $item ngspice_ps]]
        if {[llength [dict get $item ngspice_ps]] == 0
            || [llength [lmap x $numbers {expr {[string is double -strict $x] ? [continue] : $x}}]]} {
            error "udlibtk diff: $path: checks.arcs.items $name: table_ps or ngspice_ps is not a number"
        }
        lappend arcs $item
    }
    if {[llength $arcs] == 0} { error "udlibtk diff: $path: checks.arcs.items holds no delay or slew item" }
    dict set out arcs $arcs
    dict set out capacitance_items $capacitance
    return $out
}

# Sign-off's per-entry rows of its reference at a corner (models/reference.CORNER.csv beside
# its report.json), as counts of {cell table own_ps kit_ps}
proc ::udlibtk::report::reference_rows {signoff corner} {
    set path [file join [file dirname [dict get $signoff path]] models reference.$corner.csv]
    if {![file readable $path]} { error "udlibtk diff: sign-off's reference rows $path are missing" }
    set lines [split [string trim [::udlibtk::read_file $path]] \n]
    set columns {cell arc timing_type table index own_ps kit_ps}
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "udlibtk diff: $path: the first line is not [join $columns ,]"
    }
    set out [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [split $line ,]
        lassign $fields cell - - table - own_ps kit_ps
        if {[llength $fields] != 7 || ![string is double -strict $own_ps] || ![string is double -strict $kit_ps]} {
            error "udlibtk diff: $path: line $n is not a row of [join $columns ,]"
        }
        dict incr out [list $cell $table [expr {double($own_ps)}] [expr {double($kit_ps)}]]
    }
    return $out
}

# How many of our entries against the kit are rows of sign-off's reference, value for value;
# returns {matched rows}
proc ::udlibtk::report::match_reference {entries rows} {
    set total [tcl::mathop::+ 0 {*}[dict values $rows]]
    set matched 0
    foreach e $entries {
        lassign $e place a b
        set key [list [dict get $place cell] [dict get $place table] [expr {double($b)}] [expr {double($a)}]]
        if {![dict exists $rows $key] || [dict get $rows $key] == 0} { continue }
        dict incr rows $key -1
        incr matched
    }
    return [list $matched $total]
}

proc ::udlibtk::report::items_of {report path check} {
    set items [field $report $path report checks $check items]
    if {![string is list $items]} { error "udlibtk diff: $path: checks.$check.items is not a list" }
    return $items
}

# The committed table that a sign-off item names, as {place grid}
proc ::udlibtk::report::item_table {name} {
    if {![regexp {^([^/]+)/([^/]+)/(delay|slew)/([^/]+)/(rise|fall)(/between|/bend\d+)?$} $name -> cell corner kind arc edge suffix]
        || ![regexp {^([^-@]+)-([^@]+)(?:@(.+))?$} $arc -> related pin when]} {
        error "udlibtk diff: sign-off item '$name' is not CELL/CORNER/KIND/RELATED-PIN@WHEN/EDGE"
    }
    set table [expr {$kind eq "delay" ? "cell_$edge" : "${edge}_transition"}]
    set path [file join $::udlibtk::root liberty $corner $cell.lib]
    set ours [committed $path]
    if {![dict exists $ours cells $cell]} { error "udlibtk diff: sign-off item $name: $path holds no cell $cell" }
    set inputs [lsort [input_pins [dict get $ours cells $cell]]]
    set want [when_key $when $inputs]
    set found ""
    dict for {key arc} [committed_arcs $path $cell] {
        if {[lindex $key 0] eq $pin && [lindex $key 1] eq $related && [lindex $key 3] eq $want} { set found $arc }
    }
    if {$found eq "" || ![dict exists $found tables $table]} {
        error "udlibtk diff: sign-off item $name: $path has no $table of pin $pin related_pin $related [when_label $when]"
    }
    set where [expr {$suffix eq "" ? "grid" : ($suffix eq "/between" ? "between" : "bend")}]
    set place [dict create name $name cell $cell corner $corner kind $kind where $where between [expr {$where eq "between"}] \
        pin $pin related_pin $related when [dict get $found when] table $table]
    return [list $place [dict get $found tables $table]]
}

# Our table's value at a slew and load: the entry at a grid point, else the bilinear
# interpolation between the four entries around it, or "" outside the grid
proc ::udlibtk::report::table_value {grid slew_ps load_ff} {
    lassign $grid index_1 index_2 rows
    set at {}
    foreach axis [list $index_1 $index_2] x [list $slew_ps $load_ff] {
        set k [lsearch -exact -real $axis $x]
        if {$k >= 0} {
            lappend at $k $k 0.0
            continue
        }
        set k 0
        while {$k + 1 < [llength $axis] && [lindex $axis [expr {$k + 1}]] < $x} { incr k }
        if {$k + 1 >= [llength $axis] || $x < [lindex $axis 0]} { return "" }
        set low [lindex $axis $k]
        set high [lindex $axis [expr {$k + 1}]]
        lappend at $k [expr {$k + 1}] [expr {($x - $low) / double($high - $low)}]
    }
    lassign $at i0 i1 u j0 j1 v
    set value 0.0
    foreach i [list $i0 $i1] wi [list [expr {1 - $u}] $u] {
        foreach j [list $j0 $j1] wj [list [expr {1 - $v}] $v] {
            if {$wi * $wj == 0} { continue }
            set value [expr {$value + $wi * $wj * [lindex $rows $i $j]}]
        }
    }
    return $value
}

# Sign-off's text gives a slew or load to 4 significant digits (184.3 fF for 184.32): the
# index value that rounds to it, or between grid points the midpoint of two neighbouring
# index values that does; "" when none does
proc ::udlibtk::report::snap {axis x between} {
    if {!$between} {
        foreach v $axis {
            if {[format %.4g $v] == $x} { return $v }
        }
        return ""
    }
    foreach low [lrange $axis 0 end-1] high [lrange $axis 1 end] {
        set middle [expr {($low + $high) / 2.0}]
        if {[format %.4g $middle] == $x} { return $middle }
    }
    return ""
}

# One sign-off item: an entry (ngspice as A, the table as B) and whether its table_ps is what
# our committed table gives at its slew and load. The fresh value is the greatest of
# ngspice_ps: for a when group sign-off simulates one state, and for a default group it
# lists each side state, of which our entry is the greatest.
proc ::udlibtk::report::fresh_item {item} {
    variable agree_ratio
    set name [dict get $item name]
    lassign [item_table $name] place grid
    if {![regexp {at slew ([-+0-9.eE]+) ps.*load ([-+0-9.eE]+) fF} [dict get $item text] -> slew_ps load_ff]} {
        error "udlibtk diff: sign-off item $name: its text names no slew and load: [dict get $item text]"
    }
    # A bend item's point lies on the grid or between points, axis by axis
    set between [dict get $place between]
    foreach axis {0 1} var {slew_ps load_ff} {
        set x [set $var]
        if {[dict get $place where] eq "bend"} {
            set v [snap [lindex $grid $axis] $x 0]
            if {$v eq ""} { set v [snap [lindex $grid $axis] $x 1] }
        } else {
            set v [snap [lindex $grid $axis] $x $between]
        }
        set $var $v
    }
    set table_ps [dict get $item table_ps]
    if {$slew_ps eq "" || $load_ff eq ""} {
        set ours ""
    } else {
        set ours [table_value $grid $slew_ps $load_ff]
    }
    dict set place index [list $slew_ps $load_ff]
    set agrees [expr {$ours ne "" && abs($ours - $table_ps) <= $agree_ratio * max(1.0, abs($table_ps))}]
    set ngspice_ps [tcl::mathfunc::max {*}[dict get $item ngspice_ps]]
    return [list [entry $place $ngspice_ps $table_ps] $agrees $ours]
}

# The corners of sign-off's arcs items that have no kit comparison here, in order of first item
proc ::udlibtk::report::fresh_only_corners {signoff} {
    variable corners
    set out {}
    foreach item [dict get $signoff arcs] {
        set corner [lindex [split [dict get $item name] /] 1]
        if {$corner ni $corners && $corner ni $out} { lappend out $corner }
    }
    return $out
}

# The sign-off items of a corner: entries, the count of grid and between items checked and
# of those whose table_ps is our table's, and the others by name
proc ::udlibtk::report::fresh_comparison {signoff corner} {
    set entries {}
    set disagree {}
    set checked [dict create grid 0 between 0 bend 0]
    set agreed [dict create grid 0 between 0 bend 0]
    foreach item [dict get $signoff arcs] {
        if {[lindex [split [dict get $item name] /] 1] ne $corner} { continue }
        lassign [fresh_item $item] e agrees ours
        set where [dict get [lindex $e 0] where]
        # Bend items give a range of ngspice values: counted and compared, not in the histograms
        if {$where ne "bend"} { lappend entries $e }
        dict incr checked $where
        if {$agrees} {
            dict incr agreed $where
        } else {
            lappend disagree "[dict get $item name]: table_ps [dict get $item table_ps], ours [expr {$ours eq "" ? "none at its slew and load" : $ours}]"
        }
    }
    return [dict create entries $entries disagree $disagree checked $checked agreed $agreed]
}

# Grid-point items whose ngspice_ps values differ (default groups of several side states):
# the median |table - ngspice| / |ngspice| against the greatest and against the least
proc ::udlibtk::report::spread_items {signoff} {
    set against_greatest {}
    set against_least {}
    foreach item [dict get $signoff arcs] {
        if {[regexp {/(between|bend\d+)$} [dict get $item name]]} { continue }
        set values [dict get $item ngspice_ps]
        set greatest [tcl::mathfunc::max {*}$values]
        set least [tcl::mathfunc::min {*}$values]
        if {$greatest == $least || $least == 0} { continue }
        set table_ps [dict get $item table_ps]
        lappend against_greatest [expr {100.0 * abs($table_ps - $greatest) / abs($greatest)}]
        lappend against_least [expr {100.0 * abs($table_ps - $least) / abs($least)}]
    }
    return [list [llength $against_greatest] [median $against_greatest] [median $against_least]]
}

proc ::udlibtk::report::of_item_kind {entries kind between} {
    set out {}
    foreach e $entries {
        set place [lindex $e 0]
        if {[dict get $place kind] eq $kind && [dict get $place between] == $between} { lappend out $e }
    }
    return $out
}

# --- the histograms in PNG -----------------------------------------------------------------

# gnuplot's PNG terminal: pngcairo where it has it, else png
proc ::udlibtk::report::png_terminal {} {
    if {[auto_execok gnuplot] eq ""} {
        error "udlibtk diff: gnuplot is not installed (Debian's gnuplot-nox); the PNG histograms need it"
    }
    if {![catch {exec gnuplot -e "set terminal pngcairo" 2>@1}]} { return pngcairo }
    return png
}

# One PNG per corner and table kind: the share of entries in each bin, against the kit and
# against fresh ngspice side by side. Returns the files written.
proc ::udlibtk::report::plots {folder kit fresh} {
    variable corners
    variable tables
    variable edges_pct
    set terminal [png_terminal]
    file mkdir $folder
    set script {}
    set written {}
    foreach corner $corners {
        foreach table $tables {
            set base [file join $folder ${corner}_$table]
            file delete -force $base.png
            set kit_entries [of_kind [dict get $kit $corner entries] $table]
            set fresh_entries [of_kind [dict get $fresh $corner entries] $table]
            set kit_counts [dict get [summary $kit_entries] histogram]
            set fresh_counts [dict get [summary $fresh_entries] histogram]
            set kit_total [expr {max(1, [tcl::mathop::+ {*}$kit_counts])}]
            set fresh_total [expr {max(1, [tcl::mathop::+ {*}$fresh_counts])}]
            set data {}
            set k 0
            foreach a $kit_counts b $fresh_counts {
                lappend data [format "\"%s\" %.6f %.6f" [bin_label $k] [expr {double($a) / $kit_total}] [expr {double($b) / $fresh_total}]]
                incr k
            }
            ::udlibtk::write_atomic $base.dat "[join $data \n]\n"
            lappend script "set output '$base.png'" \
                "set title '$corner $table: (table - reference) / |reference|'" \
                "plot '$base.dat' using 2:xtic(1) title 'against the kit ([llength $kit_entries] entries)',\
                    '' using 3 title 'against fresh ngspice ([llength $fresh_entries] items)'"
            lappend written $base.png
        }
    }
    set head [list "set terminal $terminal noenhanced size 900,560" "set style data histogram" \
        "set style histogram clustered gap 1" "set style fill solid 0.8 border -1" \
        "set xtics rotate by -45 scale 0" "set bmargin 8" "set rmargin 8" "set xlabel 'relative error, %'" \
        "set ylabel 'share of entries'" "set yrange \[0:*\]" "set key outside top center horizontal" "set tmargin 5" "set grid ytics"]
    set script_path [file join $folder histograms.gp]
    ::udlibtk::write_atomic $script_path "[join [concat $head $script] \n]\n"
    if {[catch {exec gnuplot $script_path 2>@1} message]} {
        error "udlibtk diff: gnuplot failed on $script_path: $message"
    }
    foreach png $written {
        if {![file exists $png] || [file size $png] == 0} { error "udlibtk diff: gnuplot wrote no $png" }
    }
    return $written
}

# --- the report ------------------------------------------------------------------------------

proc ::udlibtk::report::md_histogram {title counts} {
    return [list "" "$title:" "" "```" [histogram_text $counts] "```"]
}

# A place in a report's table: the cell (unless the row names it), arc, table and index values
proc ::udlibtk::report::md_place {entry {with_cell 1}} {
    if {$entry eq ""} { return "" }
    set place [lindex $entry 0]
    set text [expr {$with_cell ? "[dict get $place cell] " : ""}]
    append text [dict get $place pin]
    if {[dict get $place related_pin] ne ""} {
        append text "/[dict get $place related_pin] [when_label [dict get $place when]]"
    }
    append text " [dict get $place table] [index_text [dict get $place index]]"
    return [string map {| \\|} [string trimright $text]]
}

# The summaries of a corner's comparison with the kit: over the four delay and slew tables
# (delays), per table kind, and per cell over each kind
proc ::udlibtk::report::kit_summaries {result} {
    variable tables
    set entries [dict get $result entries]
    set out [dict create kinds {} cells {}]
    set delays {}
    foreach kind [concat $tables capacitance] {
        set these [of_kind $entries $kind]
        dict set out kinds $kind [summary $these]
        if {$kind eq "capacitance"} { continue }
        lappend delays {*}$these
        set by_cell [dict create]
        foreach e $these { dict lappend by_cell [dict get [lindex $e 0] cell] $e }
        dict for {cell group} $by_cell { dict set out cells $cell $kind [summary $group] }
    }
    dict set out delays [summary $delays]
    dict for {cell -} [dict get $out cells] {
        set worst ""
        foreach kind $tables {
            set candidate [dict get $out cells $cell $kind worst]
            if {$worst eq "" || ($candidate ne "" && [farther $candidate $worst rel])} { set worst $candidate }
        }
        dict set out cells $cell worst $worst
    }
    return $out
}

# Our groups set against a stand-in, by how, each named once over the flavours and corners
proc ::udlibtk::report::stand_in_names {kit how} {
    variable corners
    set out {}
    foreach corner $corners {
        foreach stand_in [dict get $kit $corner stand_ins] {
            lassign $stand_in cell arc kind
            if {$kind ne $how} { continue }
            regsub {_ASAP7_75t_[A-Z]+$} $cell "" base
            lappend out "$base [string map {" related_pin " /} $arc]"
        }
    }
    return [lsort -unique $out]
}

# The section against the kit
proc ::udlibtk::report::kit_section {kit signoff} {
    variable corners
    variable tables
    variable small_ps
    set summaries [dict create]
    foreach corner $corners { dict set summaries $corner [kit_summaries [dict get $kit $corner]] }
    set default_names [stand_in_names $kit default]
    set greatest_names [stand_in_names $kit greatest]
    set lines [list "## Against the kit's shipped tables" "" \
        "Each committed library (B) is set against the shipped NLDM group of its cell (A) at the same\
        flavour and corner, entry by entry on the kit's own index values. The relative error is\
        (ours - kit) / |kit|, so a negative kit delay keeps the error's sign. An entry against a kit\
        value of 0 would have no relative error and is counted apart; entries whose kit value lies\
        under [fixed $small_ps 1] ps are kept and counted, since a few tenths of a ps there give the\
        largest relative errors. The index pair is (\`index_1\` in ps, \`index_2\` in fF)." "" \
        "Our group with no \`when\` holds, entry by entry, the greatest of the side states, so it is set\
        against the entrywise greatest of the kit's \`when\` groups of that pin and \`related_pin\`,\
        not against the kit's own default group, which copies one state. Where the kit has no group\
        of a \`when\` that ours has, its group with no \`when\` stands in. Sign-off's reference pairs\
        the groups in the same way. The greatest of the kit's \`when\` groups stands in for\
        [join $greatest_names {, }], and the kit's default group for [join $default_names {, }], in\
        each flavour and corner." "" \
        "The median of |ours - kit| / |kit| over the four delay and slew tables, beside sign-off's own\
        \`kit_median_error_CORNER_plain_pct\` from the same files:" "" \
        "| corner | entries | sign-off's rows | equal to a row | against 0 | under [fixed $small_ps 1] ps | groups with a stand-in | median here, % | sign-off's median, % | difference |" \
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    foreach corner $corners {
        set s [dict get $summaries $corner delays]
        set theirs [dict get $signoff figures $corner]
        lassign [dict get $kit $corner reference] matched rows
        lappend lines "| $corner | [dict get $s count] | $rows | $matched | [llength [dict get $s against_zero]] |\
            [dict get $s small] | [llength [dict get $kit $corner stand_ins]] | [fixed [dict get $s median_pct] 6] |\
            [fixed $theirs 6] | [format %.1e [expr {[dict get $s median_pct] - $theirs}]] |"
    }
    lappend lines "" "Sign-off's rows are its per-entry record of the reference,\
        \`models/reference.CORNER.csv\` beside its report.json; an entry is equal to a row when its cell,\
        table, our value and the kit's value are the row's. The medians differ only in the last bits\
        of a double."

    lappend lines "" "Per corner and table kind, with the worst entry by relative error and the largest\
        difference in ps (fF for pin capacitance):" "" \
        "| corner | table | entries | median, % | worst, % | worst entry | largest ours - kit |" \
        "|---|---|---:|---:|---:|---|---:|"
    foreach corner $corners {
        foreach kind [concat $tables capacitance] {
            set s [dict get $summaries $corner kinds $kind]
            lappend lines "| $corner | $kind | [dict get $s count] | [fixed [dict get $s median_pct]] |\
                [worst_pct [dict get $s worst]] | [md_place [dict get $s worst]] | [fixed [lindex [dict get $s largest] 3] 3] |"
        }
    }

    foreach corner $corners {
        set result [dict get $kit $corner]
        set cells [dict get $summaries $corner cells]
        lappend lines "" "### $corner, per cell" "" \
            "Each table kind's median of |ours - kit| / |kit| in percent, with its worst relative error in\
            brackets; the last column is the place of the cell's worst entry." "" \
            "| cell | cell_rise | cell_fall | rise_transition | fall_transition | worst entry |" \
            "|---|---:|---:|---:|---:|---|"
        foreach cell [lsort [dict keys $cells]] {
            set row "| $cell |"
            foreach table $tables {
                set s [dict get $cells $cell $table]
                append row " [fixed [dict get $s median_pct] 2] ([worst_pct [dict get $s worst]]) |"
            }
            append row " [md_place [dict get $cells $cell worst] 0] |"
            lappend lines $row
        }
        foreach table $tables {
            set s [dict get $summaries $corner kinds $table]
            lappend lines {*}[md_histogram "$corner $table, (ours - kit) / |kit|, [dict get $s rated] entries" [dict get $s histogram]]
        }
        foreach {title key} {"Only in the kit" only_a "Only in ours" only_b "On other index values" index_differs} {
            set listed [dict get $result $key]
            if {[llength $listed]} { lappend lines "" "$title: [join $listed {; }]." }
        }
        set zero {}
        foreach kind [concat $tables capacitance] {
            lappend zero {*}[dict get $summaries $corner kinds $kind against_zero]
        }
        if {[llength $zero]} {
            lappend lines "" "Against a kit value of 0: [join [lmap p $zero {place_text $p}] {; }]."
        }
        if {[llength [dict get $result missing]]} {
            lappend lines "" "Starter cells with no committed file at $corner: [join [dict get $result missing] {, }]."
        }
    }
    return $lines
}

# The section against fresh ngspice
proc ::udlibtk::report::fresh_section {fresh signoff} {
    variable corners
    set fresh_corners [dict keys $fresh]
    set total [llength [dict get $signoff arcs]]
    lassign [spread_items $signoff] spread greatest least
    set lines [list "## Against fresh ngspice" "" \
        "Sign-off simulates each delay and slew table again at one grid point and at one point between\
        grid points, and its report.json gives each item's \`table_ps\` (the table's value,\
        interpolated between points) and \`ngspice_ps\`. Here ngspice is A and the table B, so the error\
        is (table - ngspice) / |ngspice|. The report read $total delay and slew items and left out the\
        [dict get $signoff capacitance_items] capacitance items, which give text only." "" \
        "Of \`ngspice_ps\` the greatest value is taken. For a \`when\` group both values are the same;\
        for a default group they are the least and the greatest over the side states, and our default\
        entry is the greatest of the states. On the $spread grid-point items whose two values differ,\
        the median error is [fixed $greatest 2] % against the greatest and [fixed $least 2] % against\
        the least." "" \
        "Each item's \`table_ps\` was set beside our committed table: at a grid point the entry at its\
        slew and load, between points the bilinear interpolation of the four entries around it.\
        Sign-off's text gives the slew and load to four significant digits (184.3 fF for 184.32), so\
        each is taken as the index value that rounds to it, or between points as the midpoint of two\
        neighbouring index values. Values are counted equal within one part in 10^9, because sign-off\
        interpolates at grid points too and its \`table_ps\` carries the rounding (14.810000000000002\
        for an entry of 14.81)." "" \
        "Sign-off also checks each table at its sharp bends (items named \`bend1\`, \`bend2\`), where\
        \`ngspice_ps\` holds a range of its runs. Their \`table_ps\` is set beside our table like the\
        others, and they are left out of the histograms and medians below." "" \
        {*}[expr {[llength $fresh_corners] > [llength $corners] ? [list "The scaled corner,\
        [join [lrange $fresh_corners [llength $corners] end] {, }], has no kit tables, so it stands here only, against\
        sign-off's runs at its own supply." ""] : {}}] \
        "| corner | grid-point items | equal to our entry | between items | equal to our interpolation | bend items | equal to our table |" \
        "|---|---:|---:|---:|---:|---:|---:|"]
    set disagree {}
    foreach corner $fresh_corners {
        set result [dict get $fresh $corner]
        lappend lines "| $corner | [dict get $result checked grid] | [dict get $result agreed grid] |\
            [dict get $result checked between] | [dict get $result agreed between] |\
            [dict get $result checked bend] | [dict get $result agreed bend] |"
        lappend disagree {*}[dict get $result disagree]
    }
    if {[llength $disagree]} {
        lappend lines "" "Items whose \`table_ps\` is not our table's:" ""
        foreach d $disagree { lappend lines "- [string map {| \\|} $d]" }
    }

    lappend lines "" "| corner | kind | points | items | median, % | worst, % | worst item |" "|---|---|---|---:|---:|---:|---|"
    foreach corner $fresh_corners {
        foreach kind {delay slew} {
            foreach between {0 1} {
                set s [summary [of_item_kind [dict get $fresh $corner entries] $kind $between]]
                set worst [dict get $s worst]
                lappend lines "| $corner | $kind | [expr {$between ? "between" : "grid"}] | [dict get $s count] |\
                    [fixed [dict get $s median_pct]] | [worst_pct $worst] |\
                    [expr {$worst eq "" ? "" : "`[dict get [lindex $worst 0] name]`"}] |"
            }
        }
    }
    foreach corner $fresh_corners {
        foreach kind {delay slew} {
            foreach between {0 1} {
                set s [summary [of_item_kind [dict get $fresh $corner entries] $kind $between]]
                lappend lines {*}[md_histogram "$corner $kind at [expr {$between ? "points between the grid" : "grid points"}],\
                    (table - ngspice) / |ngspice|, [dict get $s rated] items" [dict get $s histogram]]
            }
        }
    }
    return $lines
}

# What was run and read
proc ::udlibtk::report::inputs_section {kit signoff pngs} {
    variable corners
    set libraries {}
    set kit_files [dict create]
    foreach corner $corners {
        lappend libraries {*}[dict get $kit $corner libraries]
        foreach file [dict get $kit $corner kit_files] { dict set kit_files $file 1 }
    }
    set lines [list "## What was run and read" "" \
        "\`make diff\` (\`tclsh tcl/report.tcl report -out reports/diff.md -png build/diff\`) wrote this report\
        at commit [::udlibtk::commit]. It simulates nothing: it reads the [llength $libraries] committed\
        libraries under \`liberty/\`, the kit's shipped files below, and sign-off's\
        \`[::udlibtk::merge::label [dict get $signoff path]]\` (signoff [dict get $signoff version],\
        verdict [dict get $signoff verdict], SHA-256 [dict get $signoff sha256]). The fresh ngspice values\
        are those of that sign-off run." ""]
    if {[llength $pngs]} {
        lappend lines "The same run plotted the histograms with gnuplot, one PNG per corner and table kind, under\
            \`build/diff/\` (not committed): [join [lmap p $pngs {file tail $p}] {, }]." ""
    } else {
        lappend lines "No PNG histograms were plotted in this run (no -png folder was given)." ""
    }
    lappend lines "| kit file | SHA-256 |" "|---|---|"
    foreach file [lsort [dict keys $kit_files]] {
        lappend lines "| \`[file tail $file]\` | [string range [::udlibtk::sha256_file $file] 0 15] |"
    }
    return $lines
}

proc ::udlibtk::report::report_text {kit fresh signoff pngs} {
    set lines [list "<!-- Generated by make diff (tclsh tcl/report.tcl report -out reports/diff.md -png build/diff); do not edit. -->" \
        "" "# Diff of the committed libraries against the kit and against fresh ngspice" "" \
        "The committed per-cell libraries are set entry by entry against the kit's shipped tables at\
        each corner and flavour, and against the fresh ngspice values of sign-off's last run. Figures\
        are medians of the absolute relative error, the worst entry with its place, and histograms\
        of the signed relative error in fixed bins (a bin holds its lower edge).\
        \`udlibtk diff A B\` gives the same figures for any two libraries." ""]
    lappend lines {*}[kit_section $kit $signoff] ""
    lappend lines {*}[fresh_section $fresh $signoff] ""
    lappend lines {*}[inputs_section $kit $signoff $pngs]
    return "[join $lines \n]\n"
}

# tclsh tcl/report.tcl report [-out FILE] [-png FOLDER] [-signoff REPORT]
proc ::udlibtk::report::main {argv} {
    variable report_path
    variable signoff_path
    variable corners
    variable tables
    if {[lindex $argv 0] ne "report"} { error "udlibtk diff: unknown command '[lindex $argv 0]' (report)" }
    set o [::udlibtk::cmd::parse_keys diff [lrange $argv 1 end] {-out -png -signoff} {}]
    set out [expr {[dict exists $o -out] ? [dict get $o -out] : $report_path}]
    set signoff_file [expr {[dict exists $o -signoff] ? [dict get $o -signoff] : $signoff_path}]
    check_output $out [list -signoff $signoff_file]
    set start_ms [clock milliseconds]

    set signoff [signoff_report $signoff_file]
    set kit [dict create]
    set fresh [dict create]
    foreach corner $corners {
        set result [kit_comparison $corner]
        set delays {}
        foreach table $tables { lappend delays {*}[of_kind [dict get $result entries] $table] }
        dict set result reference [match_reference $delays [reference_rows $signoff $corner]]
        dict set kit $corner $result
        dict set fresh $corner [fresh_comparison $signoff $corner]
    }
    # A corner with no kit tables (the scaled one) is set against fresh ngspice only
    foreach corner [fresh_only_corners $signoff] {
        dict set fresh $corner [fresh_comparison $signoff $corner]
    }
    set pngs {}
    if {[dict exists $o -png]} { set pngs [plots [dict get $o -png] $kit $fresh] }
    ::udlibtk::write_atomic $out [report_text $kit $fresh $signoff $pngs]
    puts "udlibtk diff: wrote $out ([file size $out] bytes) and [llength $pngs] PNG histograms,\
        [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s"
    set faults [agreement $kit $fresh $signoff]
    if {[llength $faults]} { error "udlibtk diff: the report disagrees with sign-off's run:\n  [join $faults "\n  "]" }
}

# The report's second computation against sign-off's own: the kit median of each corner
# equals sign-off's figure, every entry is one of its reference rows, and every table_ps is
# our table's entry or interpolation. Returns what does not hold.
proc ::udlibtk::report::agreement {kit fresh signoff} {
    variable corners
    variable tables
    set out {}
    foreach corner [dict keys $fresh] {
        if {$corner in $corners} { continue }
        set result [dict get $fresh $corner]
        foreach where {grid between bend} {
            if {[dict get $result agreed $where] != [dict get $result checked $where]} {
                lappend out "$corner: [dict get $result agreed $where] of [dict get $result checked $where] $where items' table_ps equal our table"
            }
        }
    }
    foreach corner $corners {
        set delays {}
        foreach table $tables { lappend delays {*}[of_kind [dict get $kit $corner entries] $table] }
        set median [dict get [summary $delays] median_pct]
        set theirs [dict get $signoff figures $corner]
        if {abs($median - $theirs) > 1e-9} {
            lappend out "$corner: the kit median here is [format %.9f $median] %, sign-off's [format %.9f $theirs] %"
        }
        lassign [dict get $kit $corner reference] matched rows
        if {$matched != [llength $delays] || $rows != [llength $delays]} {
            lappend out "$corner: $matched of [llength $delays] entries equal one of sign-off's $rows reference rows"
        }
        set result [dict get $fresh $corner]
        foreach where {grid between bend} {
            if {[dict get $result agreed $where] != [dict get $result checked $where]} {
                lappend out "$corner: [dict get $result agreed $where] of [dict get $result checked $where] $where items' table_ps equal our table"
            }
        }
    }
    return $out
}

# Run as a script once the package is whole: udlibtk.tcl may source this file while it loads.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && [package provide udlibtk] ne ""} {
    if {[catch {::udlibtk::report::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
