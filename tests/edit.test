# edit.test: set, delete and multiply in cells, pins and arcs; refusals; the edited file's first comment.
source [file join [file dirname [info script]] common.tcl]

set ::aoi AOI22xp5_ASAP7_75t_R
set ::aoi_file [file join $::root liberty tt $::aoi.lib]

# Edit the committed AOI22xp5 R tt file into a scratch folder; returns the edited file.
proc edit_aoi {name args} {
    set out [file join [scratch edit_$name] [file tail $::aoi_file]]
    ::udlibtk::cmd::edit -lib $::aoi_file -out $out -cells $::aoi {*}$args
    return $out
}

# An edit that must fail: {1 message wrote}, wrote 1 when the output exists after it.
proc refused {name args} {
    set out [file join [scratch edit_$name] out.lib]
    set rc [catch {::udlibtk::cmd::edit -lib $::aoi_file -out $out -cells $::aoi {*}$args} message]
    list $rc $message [file exists $out]
}

proc body_lines {file} {
    set text [::udlibtk::liberty::read_text $file]
    return [split [string range $text [expr {[string first "*/" $text] + 3}] end] \n]
}

# The lines that differ between two files of one line count, as {old new} pairs.
proc changed_lines {a b} {
    set old [body_lines $a]
    set new [body_lines $b]
    if {[llength $old] != [llength $new]} { return "line counts differ: [llength $old] against [llength $new]" }
    set out {}
    foreach x $old y $new {
        if {$x ne $y} { lappend out [list $x $y] }
    }
    return $out
}

# The lines of a that b lacks, when b is a with lines taken out.
proc removed_lines {a b} {
    set new [body_lines $b]
    set out {}
    set j 0
    foreach x [body_lines $a] {
        if {$j < [llength $new] && $x eq [lindex $new $j]} { incr j } else { lappend out $x }
    }
    if {$j != [llength $new]} { return "not the first file with lines taken out" }
    return $out
}

# Each timing group of pin Y: {related_pin when} -> {table -> rows}, absent tables left out.
proc arc_tables {file} {
    set L ::udlibtk::liberty
    set cell [lindex [${L}::groups [${L}::read_lib $file] cell] 0]
    set out {}
    foreach g [${L}::groups [lindex [${L}::groups $cell pin Y] 0] timing] {
        set tables [dict create]
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            set table [lindex [${L}::groups $g $name] 0]
            if {$table ne ""} { dict set tables $name [${L}::rows [${L}::complex $table values]] }
        }
        lappend out [list [${L}::attr $g related_pin] [${L}::attr $g when ""]] $tables
    }
    return $out
}

proc first_comment {file} {
    return [::udlibtk::liberty::banner [::udlibtk::liberty::read_text $file]]
}

# --- a cell attribute ------------------------------------------------------------------

test edit-cell-set {-set area changes the area line and nothing else} -body {
    changed_lines $::aoi_file [edit_aoi cell_set -set area -value 0.1]
} -result {{{    area : 0.08748;} {    area : 0.1;}}}

test edit-cell-multiply {-multiply area -by 2 gives 0.17496 to 4 digits, and nothing else changes} -body {
    changed_lines $::aoi_file [edit_aoi cell_multiply -multiply area -by 2]
} -result {{{    area : 0.08748;} {    area : 0.175;}}}

test edit-cell-delete {-delete area takes out the area line alone} -body {
    removed_lines $::aoi_file [edit_aoi cell_delete -delete area]
} -result {{    area : 0.08748;}}

# --- a pin attribute --------------------------------------------------------------------

test edit-pin-set {-pin A1 -set capacitance changes A1's capacitance alone} -body {
    changed_lines $::aoi_file [edit_aoi pin_set -pin A1 -set capacitance -value 0.6]
} -result {{{      capacitance : 0.5044;} {      capacitance : 0.6;}}}

test edit-pin-multiply {-pin A2 -multiply capacitance -by 2 gives 1.076 to 4 digits; its rise and fall stay} -body {
    changed_lines $::aoi_file [edit_aoi pin_multiply -pin A2 -multiply capacitance -by 2]
} -result {{{      capacitance : 0.538;} {      capacitance : 1.076;}}}

test edit-pin-delete {-pin Y -delete max_capacitance takes out that line alone} -body {
    removed_lines $::aoi_file [edit_aoi pin_delete -pin Y -delete max_capacitance]
} -result {{      max_capacitance : 23.04;}}

test edit-pin-set-word {-set timing_sense in every group of B1 writes the word unquoted} -body {
    set out [edit_aoi pin_word -pin Y -related_pin B1 -set timing_sense -value non_unate]
    lsort -unique [changed_lines $::aoi_file $out]
} -result {{{        timing_sense : negative_unate;} {        timing_sense : non_unate;}}}

test edit-pin-set-quoted {-set of a quoted attribute keeps its quotes} -body {
    changed_lines $::aoi_file [edit_aoi pin_quoted -pin Y -related_pin A1 -when {A2 * !B2 * !B1} -set sdf_cond -value {A2 == 1'b1 && B2 == 1'b0 && B1 == 1'b0}]
} -result {{{        sdf_cond : "(A2 & ~B2 & ~B1)";} {        sdf_cond : "A2 == 1'b1 && B2 == 1'b0 && B1 == 1'b0";}}}

# --- a table of one arc -----------------------------------------------------------------

test edit-arc-multiply-entries {cell_rise of A1 when A2 & !B2 & !B1, times 1.1: two entries by hand, every entry by the writer's rule, no other table changed} -body {
    set before [arc_tables $::aoi_file]
    set out [edit_aoi arc_entries -pin Y -related_pin A1 -when {A2 * !B2 * !B1} -multiply cell_rise -by 1.1]
    set after [arc_tables $out]
    set key {A1 {(A2 * !B2 * !B1)}}
    set old [dict get $before $key cell_rise]
    set new [dict get $after $key cell_rise]
    set bad {}
    foreach old_row $old new_row $new i {0 1 2 3 4 5 6} {
        foreach x $old_row y $new_row j {0 1 2 3 4 5 6} {
            if {[::udlibtk::liberty::num [expr {$x * 1.1}]] ne $y} { lappend bad "$i,$j: $x -> $y" }
        }
    }
    dict set before $key cell_rise $new
    # 9.301 x 1.1 = 10.2311 and 252.5 x 1.1 = 277.75, to 4 significant digits
    list [lindex $old 0 0] [lindex $new 0 0] [lindex $old 6 6] [lindex $new 6 6] \
        [llength [concat {*}$new]] $bad [expr {$before eq $after}]
} -result {9.301 10.23 252.5 277.8 49 {} 1}

# Each scope: its keys and the groups of pin Y they select.
set ::arc_scopes {
    when    {-related_pin A1 -when {A2 & ~B2 & B1}} {{A1 {(A2 * !B2 * B1)}}}
    default {-related_pin A2 -default} {{A2 {}}}
    all     {-related_pin B1} {{B1 {(!A1 * !A2 * B2)}} {B1 {(!A1 * A2 * B2)}} {B1 {(A1 * !A2 * B2)}} {B1 {}}}
}
set ::given [lmap i {1 2 3 4 5 6 7} {lmap j {1 2 3 4 5 6 7} {expr {$i * 10 + $j}}}]

# The arc tables an operation on rise_transition should leave; a deletion takes cell_rise with it.
proc expected_arcs {before selected op} {
    set out {}
    foreach {key tables} $before {
        if {$key in $selected} {
            switch -- $op {
                set { dict set tables rise_transition $::given }
                multiply {
                    dict set tables rise_transition [lmap row [dict get $tables rise_transition] {
                        lmap x $row {::udlibtk::liberty::num [expr {$x * 1.1}]}
                    }]
                }
                delete {
                    dict unset tables cell_rise
                    dict unset tables rise_transition
                }
            }
        }
        lappend out $key $tables
    }
    return $out
}

foreach {scope keys selected} $::arc_scopes {
    foreach {op op_keys lines_each} [list set [list -set rise_transition -value $::given] 7 \
            multiply {-multiply rise_transition -by 1.1} 7 delete {-delete {cell_rise rise_transition}} 24] {
        test edit-arc-$scope-$op "[lrange $op_keys 0 1] with $keys edits [llength $selected] group(s) of pin Y and no other table" -body {
            set out [edit_aoi arc_${scope}_$op -pin Y {*}$keys {*}$op_keys]
            set lines [expr {$op eq "delete" ? [removed_lines $::aoi_file $out] : [changed_lines $::aoi_file $out]}]
            list [expr {[arc_tables $out] eq [expected_arcs [arc_tables $::aoi_file] $selected $op]}] \
                [expr {[llength $lines] == $lines_each * [llength $selected]}]
        } -result {1 1}
    }
}

test edit-arc-set-shape {-set of a table with rows that do not match its index is refused, naming the count} -body {
    set six [lmap row $::given {lrange $row 0 5}]
    list [refused arc_shape_rows -pin Y -related_pin A1 -default -set cell_rise -value {{1 2} {3 4}}] \
        [refused arc_shape_length -pin Y -related_pin A1 -default -set cell_rise -value $six] \
        [refused arc_shape_number -pin Y -related_pin A1 -default -set cell_rise -value [lreplace $::given 2 2 {1 2 x 4 5 6 7}]]
} -result [list \
    {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: -value for table cell_rise: 2 rows where its index gives 7} 0} \
    {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: -value for table cell_rise: row 1 has 6 entries where its index gives 7} 0} \
    {1 {udlibtk edit: -value for table cell_rise: 'x' is not a finite number} 0}]

test edit-several-cells {-cells edits each named cell; a cell not named is written as its own text} -setup {
    set d [scratch edit_cells]
    set L ::udlibtk::liberty
    set tree [${L}::read_lib $::aoi_file]
    foreach cell {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} {
        set other [${L}::read_lib [file join $::root liberty tt $cell.lib]]
        lset tree 3 end+1 [lindex [${L}::groups $other cell] 0]
    }
    set in [file join $d three.lib]
    ${L}::write_lib $tree $in
} -body {
    set out [file join $d edited.lib]
    ::udlibtk::cmd::edit -lib $in -out $out -cells {NAND2xp5_ASAP7_75t_R INVx1_ASAP7_75t_R} -multiply area -by 2
    set areas [lmap c [${L}::groups [${L}::read_lib $out] cell] {list [${L}::names $c] [${L}::attr $c area]}]
    set was [lmap c [${L}::groups [${L}::read_lib $in] cell] {${L}::attr $c area}]
    list $was $areas [expr {[lindex [${L}::read_lib $in] 3 end-2 3] eq [lindex [${L}::read_lib $out] 3 end-2 3]}]
} -result {{0.08748 0.05832 0.04374} {{AOI22xp5_ASAP7_75t_R 0.08748} {NAND2xp5_ASAP7_75t_R 0.1166} {INVx1_ASAP7_75t_R 0.08748}} 1}

test edit-gzip {an output named .gz is gzip data that reads back with the edit} -body {
    set out [file join [scratch edit_gz] edited.lib.gz]
    ::udlibtk::cmd::edit -lib $::aoi_file -out $out -cells $::aoi -multiply area -by 2
    set fh [open $out rb]
    set head [read $fh 2]
    close $fh
    set cell [lindex [::udlibtk::liberty::groups [::udlibtk::liberty::read_lib $out] cell] 0]
    list [binary encode hex $head] [::udlibtk::liberty::attr $cell area]
} -result {1f8b 0.175}

test edit-number-text {a number's text is read as a decimal, never as octal} -body {
    lmap x {010 08 1e-3 .5} {::udlibtk::edit::value_of $x}
} -result {10.0 8.0 0.001 0.5}

# --- the digits of a product ------------------------------------------------------------

set ::xor XOR2xp5_ASAP7_75t_R
set ::xor_file [file join $::root liberty tt $::xor.lib]

proc body_text {file} {
    set text [::udlibtk::liberty::read_text $file]
    return [string range $text [expr {[string first "*/" $text] + 3}] end]
}

# The shipped AO21x1 R tt cell alone, its header with it, written from its tree
proc shipped_ao21 {d} {
    set L ::udlibtk::liberty
    set tree [${L}::read_lib [::udlibtk::header::ao_file R tt]]
    set items [lmap item [lindex $tree 3] {
        expr {[lindex $item 1] ne "cell" || [string trim [lindex $item 2] "\" "] eq "AO21x1_ASAP7_75t_R" ? $item : [continue]}
    }]
    set out [file join $d AO21x1_ASAP7_75t_R.lib]
    ${L}::write_lib [${L}::expand_all [lreplace $tree 3 3 $items]] $out "AO21x1_ASAP7_75t_R from the shipped AO RVT TT library"
    return $out
}

test edit-by-one-committed {-multiply cell_rise -by 1 on a committed file leaves the body byte-identical and names no entry changed} -body {
    set out [file join [scratch edit_by_one] $::xor.lib]
    ::udlibtk::cmd::edit -lib $::xor_file -out $out -cells $::xor -pin Y -related_pin A -multiply cell_rise -by 1
    list [expr {[body_text $out] eq [body_text $::xor_file]}] \
        [lmap line [lsearch -all -inline [split [first_comment $out] \n] "*edit: *"] {regsub {^.*: cell_rise } $line ""}]
} -result {1 {{multiplied by 1: 0 of 49 entries changed; all 49 unchanged at the written precision} {multiplied by 1: 0 of 49 entries changed; all 49 unchanged at the written precision} {multiplied by 1: 0 of 49 entries changed; all 49 unchanged at the written precision}}}

# 16.8285 x 1.1 = 18.51135, 60.389 x 1.1 = 66.4279, 196.485 x 1.1 = 216.1335: six digits where
# the source has six, five where it has five.
test edit-by-one-shipped {-by 1 on the shipped AO21x1's cell_rise of A1, entries of 5 and 6 digits, leaves the body byte-identical; -by 1.1 keeps their digits} -body {
    set d [scratch edit_by_one_shipped]
    set in [shipped_ao21 $d]
    set keys {-cells AO21x1_ASAP7_75t_R -pin Y -related_pin A1 -multiply cell_rise}
    ::udlibtk::cmd::edit -lib $in -out [file join $d one.lib] {*}$keys -by 1
    ::udlibtk::cmd::edit -lib $in -out [file join $d more.lib] {*}$keys -by 1.1
    set key {A1 {}}
    list [lindex [dict get [arc_tables $in] $key cell_rise] 0] \
        [expr {[body_text $in] eq [body_text [file join $d one.lib]]}] \
        [lindex [dict get [arc_tables [file join $d more.lib]] $key cell_rise] 0]
} -result {{16.8285 20.1315 26.1334 37.6339 60.389 105.778 196.485} 1 {18.5114 22.1447 28.7467 41.3973 66.428 116.356 216.134}}

# An entry of 4 digits moves at 1.0002 only where the 4th digit does: 9.311 becomes 9.313,
# 1.234 would stay. The count is checked against the source entries, the names against the line.
test edit-by-factor-unchanged {-by 1.0002 says how many entries changed and names, by index_1 and index_2, the 20 it left unchanged, in its output and its first comment} -body {
    set out [file join [scratch edit_unchanged] $::xor.lib]
    set udlibtk [list [info nameofexecutable] [file join $::root bin udlibtk]]
    set printed [exec {*}$udlibtk edit -lib $::xor_file -out $out -cells $::xor -pin Y -related_pin A -when !B -multiply cell_rise -by 1.0002 2>@1]
    set rows [dict get [arc_tables $::xor_file] {A !B} cell_rise]
    set still 0
    foreach x [concat {*}$rows] {
        if {[::udlibtk::liberty::num [expr {$x * 1.0002}]] == $x} { incr still }
    }
    set line [lindex [lsearch -all -inline [split $printed \n] "  cell *"] 0]
    list $still [string trim $line] [expr {"   edit: [string trim $line]" in [split [first_comment $out] \n]}]
} -result {20 {cell XOR2xp5_ASAP7_75t_R pin Y timing related_pin A when "!B": cell_rise multiplied by 1.0002: 29 of 49 entries changed; 20 unchanged at the written precision, at (index_1, index_2): (5, 0.36) (5, 0.72) (5, 11.52) (5, 23.04) (10, 0.36) (10, 0.72) (10, 11.52) (10, 23.04) (20, 0.36) (20, 11.52) (20, 23.04) (40, 11.52) (40, 23.04) (80, 11.52) (80, 23.04) (160, 11.52) (160, 23.04) (320, 5.76) (320, 11.52) (320, 23.04)} 1}

test edit-attribute-unchanged {-multiply of an attribute that the factor leaves as it was says so} -body {
    changed_lines $::aoi_file [edit_aoi area_unchanged -multiply area -by 1.00001]
} -result {} -output {*area multiplied by 1.00001: 0.08748 -> 0.08748, unchanged at the written precision*} -match glob

# --- refusals ---------------------------------------------------------------------------

test edit-unknown-cell {an unknown cell is named with the cells there are, and nothing is written} -body {
    refused unknown_cell -cells [list $::aoi NOR9xp5_ASAP7_75t_R] -delete area
} -match glob -result {1 {udlibtk edit: */AOI22xp5_ASAP7_75t_R.lib has no cell 'NOR9xp5_ASAP7_75t_R' (cells: AOI22xp5_ASAP7_75t_R)} 0}

test edit-unknown-pin {an unknown pin is named with the pins there are} -body {
    refused unknown_pin -pin Z -delete capacitance
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R has no pin 'Z' (pins: A1, A2, B2, B1, Y)} 0}

test edit-unknown-related-pin {an unknown related_pin is named with the related pins there are} -body {
    refused unknown_related -pin Y -related_pin C -delete cell_rise
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y has no timing group with -related_pin 'C' (related pins: A1, A2, B1, B2)} 0}

test edit-unknown-when {a when that no group of the related pin has is named with the whens there are} -body {
    refused unknown_when -pin Y -related_pin A1 -when {A2 * B2 * B1} -delete cell_rise
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y has no timing group related to A1 with -when 'A2 * B2 * B1' (when: (A2 * !B2 * !B1), (A2 * !B2 * B1), (A2 * B2 * !B1), (none))} 0}

test edit-when-not-input {a when that names a pin that is not an input is refused, naming it} -body {
    refused when_not_input -pin Y -related_pin A1 -when {A2 * !C} -delete cell_rise
} -result {1 {udlibtk edit: when 'A2 * !C' names 'C', which is not an input (A1, A2, B2, B1)} 0}

test edit-missing-input {a missing input file is named} -body {
    set out [file join [scratch edit_missing_input] out.lib]
    set rc [catch {::udlibtk::cmd::edit -lib [file join $::root build test nope.lib] -out $out -cells $::aoi -delete area} message]
    list $rc $message [file exists $out]
} -match glob -result {1 {udlibtk edit: -lib */build/test/nope.lib does not exist} 0}

test edit-garbled-factor {a factor that is not a finite number is refused, naming it} -body {
    lmap factor {1.1x abc Inf NaN 1e999 0x2 {}} {lindex [refused factor -multiply area -by $factor] 1}
} -result {{udlibtk edit: -by '1.1x' is not a finite number} {udlibtk edit: -by 'abc' is not a finite number} {udlibtk edit: -by 'Inf' is not a finite number} {udlibtk edit: -by 'NaN' is not a finite number} {udlibtk edit: -by '1e999' is not a finite number} {udlibtk edit: -by '0x2' is not a finite number} {udlibtk edit: -by '' is not a finite number}}

test edit-missing-out-folder {an output folder that does not exist fails before the input, the factor or the cells are looked at} -body {
    set d [scratch edit_out_folder]
    set rc [catch {::udlibtk::cmd::edit -lib [file join $d nope.lib] -out [file join $d nope out.lib] -cells NOR9 -multiply area -by z} message]
    list $rc $message [file exists [file join $d nope]]
} -match glob -result {1 {udlibtk: the folder of output */edit_out_folder/nope/out.lib (*/edit_out_folder/nope) does not exist} 0}

test edit-delete-absent {deleting what is not there names it and what is} -body {
    list [refused absent_cell -delete max_transition] \
        [refused absent_arc -pin Y -related_pin A1 -default -delete ocv_sigma_cell_rise]
} -result [list \
    {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R has no attribute or table 'max_transition' to delete (attributes: area; groups: pg_pin, pin)} 0} \
    {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when has no attribute or table 'ocv_sigma_cell_rise' to delete (attributes: related_pin, timing_sense, timing_type; tables: cell_fall, cell_rise, fall_transition, rise_transition)} 0}]

test edit-multiply-word {-multiply of an attribute that is not a number is refused, naming it} -body {
    refused multiply_word -pin Y -related_pin A1 -default -multiply timing_sense -by 2
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: timing_sense is negative_unate, not a number, so it cannot be multiplied} 0}

test edit-set-number-word {-set of a numeric attribute to a word is refused} -body {
    refused set_word -pin A1 -set capacitance -value big
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin A1: capacitance is a number (0.5044) and -value 'big' is not} 0}

test edit-operations {-set, -delete and -multiply exclude each other, one is needed, and -value and -by go with theirs} -body {
    list [refused op_two -set area -value 1 -delete area] [refused op_none -pin A1] \
        [refused op_by -delete area -by 2] [refused op_value -multiply area -by 2 -value 3] \
        [refused op_no_value -set area] [refused op_no_by -multiply area]
} -result [list \
    {1 {udlibtk edit: -set and -delete are given; give only one of them} 0} \
    {1 {udlibtk edit: give one of -set, -delete and -multiply} 0} \
    {1 {udlibtk edit: -by is taken only with -multiply} 0} \
    {1 {udlibtk edit: -value is taken only with -set} 0} \
    {1 {udlibtk edit: -set area needs -value} 0} \
    {1 {udlibtk edit: -multiply area needs -by FACTOR} 0}]

test edit-scope-keys {-related_pin needs -pin, -when and -default need -related_pin and exclude each other} -body {
    list [refused scope_pin -related_pin A1 -delete cell_rise] [refused scope_related -pin Y -default -delete cell_rise] \
        [refused scope_both -pin Y -related_pin A1 -when A2 -default -delete cell_rise]
} -result [list \
    {1 {udlibtk edit: -related_pin needs -pin, the pin whose timing groups are edited} 0} \
    {1 {udlibtk edit: -default needs -related_pin} 0} \
    {1 {udlibtk edit: give -when or -default, not both} 0}]

test edit-unknown-key {an unknown key is named} -body {
    refused unknown_key -delete area -cell $::aoi
} -result {1 {udlibtk edit: unknown argument '-cell' (keys: -lib -out -cells -pin -related_pin -when -set -value -delete -multiply -by; flags: -default)} 0}

# --- what a reader would warn of ---------------------------------------------------------

test edit-delete-related-pin {deleting related_pin from a timing group is refused, naming it and why; deleting its timing_type is not} -body {
    list [refused delete_related -pin Y -related_pin A1 -default -delete related_pin] \
        [lindex [refused delete_timing_type -pin Y -related_pin A1 -default -delete timing_type] 0]
} -result {{1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: related_pin cannot be deleted from a timing group: it names the arc's input, and a reader drops a timing group without it} 0} 0}

test edit-delete-direction {deleting a pin's direction is refused, naming it and why} -body {
    refused delete_direction -pin A1 -delete direction
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin A1: direction cannot be deleted from a pin group: a reader takes a pin without one as neither input nor output} 0}

test edit-set-direction {a direction that Liberty does not define is refused with the four it does; inout is taken} -body {
    list [refused set_direction -pin Y -set direction -value inptu] \
        [lindex [refused set_direction_case -pin Y -set direction -value Output] 1] \
        [changed_lines $::aoi_file [edit_aoi set_inout -pin Y -set direction -value inout]]
} -result {{1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y: -value 'inptu' is not a Liberty direction (input, output, inout, internal)} 0} {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y: -value 'Output' is not a Liberty direction (input, output, inout, internal)} {{{      direction : output;} {      direction : inout;}}}}

test edit-set-timing-sense {a timing_sense that Liberty does not define is refused with the three it does} -body {
    refused set_sense -pin Y -related_pin A1 -default -set timing_sense -value unate
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: -value 'unate' is not a Liberty timing_sense (positive_unate, negative_unate, non_unate)} 0}

# retaining_time is OpenSTA's own, not Liberty's
test edit-set-timing-type {a timing_type that Liberty does not define is refused with the values it does; combinational_rise is taken} -body {
    list [refused set_type -pin Y -related_pin A1 -default -set timing_type -value comb] \
        [lindex [refused set_type_sta -pin Y -related_pin A1 -default -set timing_type -value retaining_time] 0] \
        [lindex [refused set_type_rise -pin Y -related_pin A1 -default -set timing_type -value combinational_rise] 0]
} -result {{1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: -value 'comb' is not a Liberty timing_type (combinational, combinational_rise, combinational_fall, three_state_disable, three_state_disable_rise, three_state_disable_fall, three_state_enable, three_state_enable_rise, three_state_enable_fall, rising_edge, falling_edge, preset, clear, hold_rising, hold_falling, setup_rising, setup_falling, recovery_rising, recovery_falling, skew_rising, skew_falling, removal_rising, removal_falling, min_pulse_width, minimum_period, max_clock_tree_path, min_clock_tree_path, non_seq_setup_rising, non_seq_setup_falling, non_seq_hold_rising, non_seq_hold_falling, nochange_high_high, nochange_high_low, nochange_low_high, nochange_low_low)} 0} 1 0}

# Zero is taken: a pin whose load is too small to measure has capacitance 0.
test edit-negative-capacitance {-multiply capacitance by -1 is refused, by 0 writes 0, by -1e-9 is refused} -body {
    list [refused cap_minus_one -pin A1 -multiply capacitance -by -1] \
        [changed_lines $::aoi_file [edit_aoi cap_zero -pin A1 -multiply capacitance -by 0]] \
        [refused cap_just_below -pin A1 -multiply capacitance -by -1e-9]
} -result {{1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin A1: capacitance multiplied by -1 gives -0.5044, and capacitance cannot be negative} 0} {{{      capacitance : 0.5044;} {      capacitance : 0;}}} {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin A1: capacitance multiplied by -1e-9 gives -0.0000000005044, and capacitance cannot be negative} 0}}

test edit-negative-attributes {-set of area or a capacitance to -0.0001 is refused, to 0 is taken} -body {
    set out {}
    foreach {scope name} {{} area {-pin A1} rise_capacitance {-pin A1} fall_capacitance {-pin Y} max_capacitance} {
        lappend out [lindex [refused negative_$name {*}$scope -set $name -value -0.0001] 1] \
            [lindex [refused zero_$name {*}$scope -set $name -value 0] 0]
    }
    set out
} -result {{udlibtk edit: cell AOI22xp5_ASAP7_75t_R: -value -0.0001 for area is negative, and area cannot be} 0 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin A1: -value -0.0001 for rise_capacitance is negative, and rise_capacitance cannot be} 0 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin A1: -value -0.0001 for fall_capacitance is negative, and fall_capacitance cannot be} 0 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y: -value -0.0001 for max_capacitance is negative, and max_capacitance cannot be} 0}

test edit-negative-transition {a transition table with an entry of -0.0001 is refused, naming it by index_1 and index_2; 0 is taken; -multiply by -1 is refused} -body {
    list [refused transition_negative -pin Y -related_pin A1 -default -set rise_transition -value [lreplace $::given 0 0 {-0.0001 12 13 14 15 16 17}]] \
        [lindex [refused transition_zero -pin Y -related_pin A1 -default -set fall_transition -value [lreplace $::given 0 0 {0 12 13 14 15 16 17}]] 0] \
        [lindex [refused transition_minus_one -pin Y -related_pin A1 -default -multiply fall_transition -by -1] 1]
} -result {{1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: -value for table rise_transition has -0.0001 at (index_1, index_2) (5, 0.36), and rise_transition cannot be negative} 0} 0 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: fall_transition multiplied by -1 has -13.04 at (index_1, index_2) (5, 0.36), and fall_transition cannot be negative}}

test edit-delete-pair {a delay or transition table deleted without the other of its pair is refused, naming the command that deletes both; that command is taken} -body {
    list [refused pair_transition -pin Y -related_pin A1 -default -delete fall_transition] \
        [lindex [refused pair_delay -pin Y -related_pin A1 -default -delete cell_rise] 1] \
        [llength [removed_lines $::aoi_file [edit_aoi pair_both -pin Y -related_pin A1 -default -delete {cell_fall fall_transition}]]]
} -result {{1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: fall_transition cannot be deleted while cell_fall stays, for OpenSTA warns of a timing group that has one without the other; delete both in one command, -delete {cell_fall fall_transition}, as either order of two commands leaves one alone in between} 0} {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when: cell_rise cannot be deleted while rise_transition stays, for OpenSTA warns of a timing group that has one without the other; delete both in one command, -delete {cell_rise rise_transition}, as either order of two commands leaves one alone in between} 24}

test edit-delete-list {-delete of an empty list, or of a list with a name the group lacks, is refused and writes nothing} -body {
    list [refused delete_empty -pin Y -related_pin A1 -default -delete {}] \
        [refused delete_absent -pin Y -related_pin A1 -default -delete {cell_fall fall_transition ocv_sigma_cell_fall}]
} -result {{1 {udlibtk edit: -delete names nothing} 0} {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 with no when has no attribute or table 'ocv_sigma_cell_fall' to delete (attributes: related_pin, timing_sense, timing_type; tables: cell_fall, cell_rise, fall_transition, rise_transition)} 0}}

# --- the first comment, stamp and trace -------------------------------------------------

test edit-first-comment {the first comment says udlibtk edit wrote the file, names the edit, quotes the source's comment and records the body} -body {
    set out [edit_aoi comment -pin Y -related_pin A1 -when {A2 * !B2 * !B1} -multiply cell_rise -by 1.1]
    set lines [split [first_comment $out] \n]
    set source_lines [split [first_comment $::aoi_file] \n]
    set text [::udlibtk::read_file $out]
    set body [string range $text [expr {[string first "*/" $text] + 3}] end]
    regexp -line {^\s*body sha256: (\S+)$} [first_comment $out] -> recorded
    list [string match "Edited by udlibtk edit*" [lindex $lines 0]] \
        [lsearch -all -inline $lines "*edit: *"] \
        [expr {[lrange $lines 3 [expr {3 + [llength $source_lines]}]] eq [concat [list "   edited from a library whose first comment was:"] [lmap l $source_lines {expr {"   | $l"}}]]}] \
        [lsearch -all -inline -regexp $lines {^\s*written by: }] \
        [expr {$recorded eq [::udlibtk::sha256 $body]}]
} -result {1 {{   edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 when "(A2 * !B2 * !B1)": cell_rise multiplied by 1.1: 49 of 49 entries changed}} 1 {{   written by: udlibtk edit}} 1}

test edit-not-committed {make test's check refuses an edited file: udlibtk edit may not write under liberty/} -body {
    ::udlibtk::stamp::check_body [edit_aoi committed -multiply area -by 2]
} -returnCodes error -match glob -result {udlibtk: */edit_committed/AOI22xp5_ASAP7_75t_R.lib was written by udlibtk edit; only characterise and scale may write a committed library}

test edit-trace-refuses {trace refuses an edited file, its unedited entries as well, before any deck is built} -body {
    set out [edit_aoi trace -pin Y -related_pin A1 -when {A2 * !B2 * !B1} -multiply cell_rise -by 1.1]
    set refusals {}
    foreach when {{(A2 * !B2 * !B1)} {(A2 * !B2 * B1)}} {
        set opts [dict create lib $out cell $::aoi pin Y related_pin A1 when $when table cell_rise \
            index_1 5 index_2 0.36 run 0 rundir [file join $::root build test edit_trace_run]]
        lappend refusals [list [catch {::udlibtk::trace::entry $opts} message] [string match "udlibtk: $out *" $message]]
    }
    list $refusals [file exists [file join $::root build test edit_trace_run]]
} -result {{{1 1} {1 1}} 0}

test edit-twice {a second edit adds its line after the first's and keeps the first source's comment} -body {
    set first [edit_aoi twice_1 -multiply area -by 2]
    set second [file join [scratch edit_twice_2] [file tail $::aoi_file]]
    ::udlibtk::cmd::edit -lib $first -out $second -cells $::aoi -pin A1 -delete rise_capacitance
    set a [split [first_comment $first] \n]
    set b [split [first_comment $second] \n]
    list [lsearch -all -inline $b "*edit: *"] \
        [expr {[lrange $a 3 end-2] eq [lrange $b 4 end-2]}] [llength [lsearch -all $b "*edited from*"]]
} -result {{{   edit: cell AOI22xp5_ASAP7_75t_R: area multiplied by 2: 0.08748 -> 0.175} {   edit: cell AOI22xp5_ASAP7_75t_R pin A1: rise_capacitance deleted (was 0.5044)}} 1 1}

# --- OpenSTA and the command line -------------------------------------------------------

test edit-sta-reads {OpenSTA reads a file with a table multiplied, set and deleted and attributes edited, with no warning} -body {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set d [scratch edit_sta]
    set file $::aoi_file
    foreach {k keys} [list \
            1 {-pin Y -related_pin A1 -when {A2 * !B2 * !B1} -multiply cell_rise -by 1.1} \
            2 [list -pin Y -related_pin A2 -default -set rise_transition -value $::given] \
            3 {-pin Y -related_pin B1 -delete {cell_fall fall_transition}} \
            4 {-pin A1 -set capacitance -value 0.6} \
            5 {-pin A2 -multiply capacitance -by 0} \
            6 {-pin Y -related_pin B2 -set timing_sense -value non_unate} \
            7 {-multiply area -by 2}] {
        set out [file join $d edit_$k.lib]
        ::udlibtk::cmd::edit -lib $file -out $out -cells $::aoi {*}$keys
        set file $out
    }
    set script [file join $d read.tcl]
    set fh [open $script w]
    puts $fh "read_liberty $file"
    puts $fh "puts \"udl area \[get_property \[get_lib_cells */$::aoi\] area\]\""
    close $fh
    set rc [catch {exec sta -no_init -exit $script 2>@1} out]
    set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
    list $rc [regexp {udl area 0\.175} $out] $bad
} -result {0 1 {}}

test edit-cli {bin/udlibtk edit writes the file and prints each edit; a refusal exits 1} -body {
    set out [file join [scratch edit_cli] edited.lib]
    set udlibtk [list [info nameofexecutable] [file join $::root bin udlibtk]]
    set ok [catch {exec {*}$udlibtk edit -lib $::aoi_file -out $out -cells $::aoi -pin Y -related_pin A2 -multiply cell_fall -by 0.9 2>@1} printed]
    set bad [catch {exec {*}$udlibtk edit -lib $::aoi_file -out $out -cells $::aoi -multiply area -by x 2>@1} refusal]
    list $ok [llength [lsearch -all [split $printed \n] "  cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A2 *: cell_fall multiplied by 0.9: 49 of 49 entries changed"]] \
        $bad [lindex [split $refusal \n] 0]
} -result {0 4 1 {udlibtk edit: -by 'x' is not a finite number}}

test edit-help-keys {the keys and flags that help gives for edit are the ones it takes} -body {
    catch {::udlibtk::cmd::edit -nokit} message
    regexp {\(keys: ([^;]*); flags: ([^)]*)\)} $message -> keys flags
    set usage [dict get [::udlibtk::cmd::commands] edit]
    list [lsort [concat $keys $flags]] [lsort -unique [regexp -all -inline -- {-[a-z_0-9]+} $usage]]
} -result [lrepeat 2 [lsort {-lib -out -cells -pin -related_pin -when -default -set -value -delete -multiply -by}]]

test edit-sta-shell {udlibtk edit in the sta shell writes the bytes tclsh writes} -body {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set d [scratch edit_sta_shell]
    set keys [list -lib $::aoi_file -cells $::aoi -pin Y -related_pin A1 -default -multiply cell_rise -by 1.1]
    ::udlibtk::cmd::edit -out [file join $d tcl.lib] {*}$keys
    set script [file join $d run.tcl]
    ::udlibtk::write_atomic $script "source [file join $::root tcl udlibtk.tcl]\nudlibtk edit -out [file join $d sta.lib] $keys\n"
    exec sta -no_init -no_splash -exit $script 2>@1
    expr {[::udlibtk::read_file [file join $d tcl.lib]] eq [::udlibtk::read_file [file join $d sta.lib]]}
} -result 1

test edit-related-pin-unknown {-set related_pin to a pin the cell lacks is refused, naming the cell's pins; one it has is taken} -body {
    set bad [refused related_unknown -pin Y -related_pin A1 -when "A2 & !B2 & !B1" -set related_pin -value Q]
    set out [edit_aoi related_known -pin Y -related_pin A1 -when "A2 & !B2 & !B1" -set related_pin -value A2]
    list {*}$bad [file exists $out]
} -result {1 {udlibtk edit: cell AOI22xp5_ASAP7_75t_R pin Y timing related_pin A1 when "(A2 * !B2 * !B1)": -value 'Q' names pin Q, which the cell lacks (pins: A1, A2, B2, B1, Y)} 0 1}

cleanupTests
