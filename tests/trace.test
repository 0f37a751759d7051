# trace.test: the deck and .measure line behind a table entry, its state, its refusals.
source [file join [file dirname [info script]] common.tcl]

proc committed {corner cell} { return [file join $::root liberty $corner $cell.lib] }

# Trace with the command's keys (dashes dropped); -run off and a scratch run folder unless given.
proc trace_entry {args} {
    set opts [dict create run 0 rundir [file join $::root build test trace_run]]
    foreach {key value} $args { dict set opts [string range $key 1 end] $value }
    return [::udlibtk::trace::entry $opts]
}

# A table of a timing group of a committed file, as rows of numbers.
proc group_rows {file related when table} {
    set L ::udlibtk::liberty
    set cell [lindex [${L}::groups [${L}::read_lib $file] cell] 0]
    foreach g [${L}::groups [lindex [${L}::groups $cell pin Y] 0] timing] {
        if {[${L}::attr $g related_pin] eq $related && [${L}::attr $g when ""] eq $when} {
            return [${L}::rows [${L}::complex [lindex [${L}::groups $g $table] 0] values]]
        }
    }
    error "no group $related $when"
}

# A copy of a library under a scratch folder with one deck input of its first comment set
# to another value, and its digest line made again to match, as a file written from that
# input would have it.
proc restamped_copy {name file input value} {
    set text [::udlibtk::read_file $file]
    set stamp [::udlibtk::stamp::read $file]
    set inputs [dict replace [dict get $stamp inputs] $input $value]
    regexp {^/\*(.*?)\*/} $text -> comment
    set new [regsub -all -line {^   deck input \w+: .*\n} $comment ""]
    set lines [lmap l [::udlibtk::stamp::input_lines $inputs] {expr {"   $l"}}]
    set new [string map [list "   deck inputs sha256: [dict get $stamp digest]" \
        "[join $lines \n]\n   deck inputs sha256: [::udlibtk::stamp::digest $inputs]"] $new]
    set out [file join [scratch $name] [file tail $file]]
    ::udlibtk::write_atomic $out [string map [list $comment $new] $text]
    return $out
}

# --- an entry reproduced -------------------------------------------------------------

test trace-run-bufx8-inner {trace -run of an inner BUFx8 R tt entry reproduces the table value to its printed digits} -body {
    set r [trace_entry -lib [committed tt BUFx8_ASAP7_75t_R] -cell BUFx8_ASAP7_75t_R -pin Y -related_pin A \
        -table cell_rise -index_1 40 -index_2 46.08 -run 1]
    set fresh [dict get $r rerun value_ps]
    set table [dict get $r table_text]
    # The table holds 4 significant digits: the fresh value must round to its very text.
    list [dict get $r position] [dict get $r rerun verdict] [expr {[::udlibtk::liberty::num $fresh] eq $table}] \
        [expr {abs($fresh - $table) <= 0.0005 * $table}]
} -result {{3 3} agrees 1 1}

test trace-cached-deck-and-measure {a cached entry prints the deck whose SHA-256 is its key, its .measure lines (a transition's end and its own) and what ngspice printed} -setup {
    set d [scratch trace_cache]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        set job [::udlibtk::characterise::job BUFx8_ASAP7_75t_R tt [file join $d job]]
        set p [::udlibtk::characterise::find_point [::udlibtk::characterise::points $job] A_2_5 BUFx8_ASAP7_75t_R]
        ::udlibtk::characterise::run_points [dict get $job head] [list $p] [file join $d run]
        set r [trace_entry -lib [committed tt BUFx8_ASAP7_75t_R] -cell BUFx8_ASAP7_75t_R -pin Y -related_pin A \
            -table fall_transition -index_1 20 -index_2 184.32]
    }
    set rec [lindex [dict get $r records] 0]
    set deck_lines [split [dict get $rec deck] \n]
    list [dict get $r verdict] [dict get $rec pid] [expr {[::udlibtk::sha256 [dict get $rec deck]] eq [dict get $rec key]}] \
        [expr {[lindex $deck_lines [dict get $rec measure_line_number]-1] eq [dict get $rec measure_line]}] \
        [regexp {^meas tran fall_transition_Y trig v\(Y\) val=0\.63 fall=LAST td=\S+ to=\$&fall_end_Y targ v\(Y\) val=0\.07 fall=1 } [dict get $rec measure_line]] \
        [regexp {^fall_transition_y\s+=\s+\S+e-1\d targ=} [dict get $rec printed]] \
        [expr {[lindex $deck_lines [dict get $rec end_line_number]-1] eq [dict get $rec end_line]}] \
        [regexp {^meas tran fall_end_Y when v\(Y\)=0\.07 fall=1 td=} [dict get $rec end_line]] \
        [regexp {^fall_end_y\s+=\s+\S+e-\d\d$} [dict get $rec end_printed]]
} -result {agrees A_2_5 1 1 1 1 1 1 1}

test trace-not-cached {an entry that is not cached prints its deck, says so and runs nothing} -setup {
    set d [scratch trace_cold]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        with_env UDLIBTK_RUNLOG [file join $d runlog] {
            set r [trace_entry -lib [committed tt BUFx8_ASAP7_75t_R] -cell BUFx8_ASAP7_75t_R -pin Y -related_pin A \
                -table cell_fall -index_1 80 -index_2 11.52]
        }
    }
    # The only runs are the cell's DC logic deck, which the decks are built from, and the start
    # test of its one first vector (A low); neither simulates a grid point.
    set runs [split [string trim [::udlibtk::read_file [file join $d runlog]]] \n]
    set report [::udlibtk::trace::report $r]
    list [dict get $r verdict] [llength $runs] [expr {[llength [lsearch -all -regexp $runs {points=0$}]] == [llength $runs]}] \
        [regexp {not cached .* this deck has not been run here} $report] [regexp {^---- deck of point A_4_1 } $report]
} -result {{not cached} 2 1 1 1}

# --- the side state of a default group ---------------------------------------------------

# Entries of XOR2xp5 R tt, pin Y related to A, where one state's cell_rise is over 1% above
# the other's, found in the committed file: {i1 i2} for B slower and for !B slower.
proc xor_split_entries {} {
    set file [committed tt XOR2xp5_ASAP7_75t_R]
    set b [group_rows $file A B cell_rise]
    set not_b [group_rows $file A !B cell_rise]
    set out [dict create]
    for {set i 0} {$i < 7} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            set x [lindex $b $i $j]
            set y [lindex $not_b $i $j]
            if {$x > 1.01 * $y && ![dict exists $out B]} { dict set out B [list $i $j] }
            if {$y > 1.01 * $x && ![dict exists $out !B]} { dict set out !B [list $i $j] }
        }
    }
    return $out
}

foreach slower {B !B} {
    test trace-default-state-[string map {! not} $slower] "a default-group entry of XOR2xp5 R where $slower is the slower state names $slower" -body {
        set entries [xor_split_entries]
        lassign [dict get $entries $slower] i1 i2
        set index_1 [lindex {5 10 20 40 80 160 320} $i1]
        set index_2 [lindex {0.36 0.72 1.44 2.88 5.76 11.52 23.04} $i2]
        set r [trace_entry -lib [committed tt XOR2xp5_ASAP7_75t_R] -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin A \
            -default 1 -table cell_rise -index_1 $index_1 -index_2 $index_2 -run 1]
        set records [dict get $r records]
        list [lmap k [dict get $r rerun slowest] {dict get [lindex $records $k] when}] [dict get $r rerun verdict]
    } -result [list $slower agrees]
}

test trace-default-state-per-table {a default entry names its state per table: at 40 ps and 0.36 fF, B's cell_rise from !A and its rise_transition from A} -setup {
    set d [scratch trace_default]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        set job [::udlibtk::characterise::job XOR2xp5_ASAP7_75t_R tt [file join $d job]]
        set points [::udlibtk::characterise::points $job]
        set these [lmap pid {B_A0_3_0 B_A1_3_0} {::udlibtk::characterise::find_point $points $pid XOR2xp5_ASAP7_75t_R}]
        ::udlibtk::characterise::run_points [dict get $job head] $these [file join $d run]
        set out {}
        foreach table {cell_rise rise_transition} {
            set r [trace_entry -lib [committed tt XOR2xp5_ASAP7_75t_R] -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin B \
                -default 1 -table $table -index_1 40 -index_2 0.36]
            lappend out $table [lmap k [dict get $r slowest] {dict get [lindex [dict get $r records] $k] when}] [dict get $r verdict]
        }
    }
    set out
} -result {cell_rise !A agrees rise_transition A agrees}

test trace-default-faster-refused {a copy whose default entry holds the faster state's value is reported as differing} -setup {
    set d [scratch trace_faster]
} -body {
    set file [committed tt XOR2xp5_ASAP7_75t_R]
    set slow [lindex [group_rows $file B "" cell_rise] 3 0]
    set fast [lindex [group_rows $file B A cell_rise] 3 0]
    set text [::udlibtk::read_file $file]
    # The default group of B has no sdf_cond: its related_pin is followed by its sense.
    regexp -indices {related_pin : "B";\s+timing_sense : non_unate} $text at
    set row_at [string first "\"$slow," $text [string first "values" $text [lindex $at 0]]]
    set copy [file join $d [file tail $file]]
    ::udlibtk::write_atomic $copy [string replace $text $row_at [expr {$row_at + [string length $slow]}] "\"$fast"]
    with_env UDLIBTK_CACHE [file join $d cache] {
        set job [::udlibtk::characterise::job XOR2xp5_ASAP7_75t_R tt [file join $d job]]
        set points [::udlibtk::characterise::points $job]
        set these [lmap pid {B_A0_3_0 B_A1_3_0} {::udlibtk::characterise::find_point $points $pid XOR2xp5_ASAP7_75t_R}]
        ::udlibtk::characterise::run_points [dict get $job head] $these [file join $d run]
        set r [trace_entry -lib $copy -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin B -default 1 \
            -table cell_rise -index_1 40 -index_2 0.36]
        # The command prints its report and then fails.
        set rc [catch {exec [info nameofexecutable] [file join $::root bin udlibtk] trace -lib $copy \
            -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin B -default -table cell_rise -index_1 40 -index_2 0.36 \
            -rundir [file join $d run]} out]
    }
    list [dict get $r table_text] [dict get $r verdict] $rc [regexp {the table holds 18.1: differs} $out] \
        [regexp {udlibtk trace: the entry is not what its decks give: differs} $out]
} -result {18.1 {differs: 28.55 is not the table's 18.1} 1 1 1}

# --- pin capacitance -------------------------------------------------------------------------

test trace-pin-capacitance {a pin capacitance names its 14 points and is rebuilt from them by the writer's procs} -body {
    set r [trace_entry -lib [committed tt XOR2xp5_ASAP7_75t_R] -cell XOR2xp5_ASAP7_75t_R -pin A -table capacitance -run 1]
    set whens [lsort -unique [lmap rec [dict get $r records] {dict get $rec when}]]
    list [llength [dict get $r records]] $whens [dict get $r rerun points] [dict get $r rerun verdict]
} -result {14 {!B B} 14 agrees}

# --- refusals -----------------------------------------------------------------------------

set ::bufx8 [list -lib [committed tt BUFx8_ASAP7_75t_R] -cell BUFx8_ASAP7_75t_R -pin Y -related_pin A \
    -table cell_rise -index_1 40 -index_2 46.08]

proc with_key {key value} {
    set args $::bufx8
    set k [lsearch -exact $args $key]
    if {$k < 0} { return [concat $args [list $key $value]] }
    return [lreplace $args $k+1 $k+1 $value]
}

test trace-wrong-cell {a cell the library lacks is named} -body {
    trace_entry {*}[with_key -cell NOPE_ASAP7_75t_R]
} -returnCodes error -match glob -result {*has no cell 'NOPE_ASAP7_75t_R' (cells: BUFx8_ASAP7_75t_R)*}

test trace-wrong-pin {a pin the cell lacks is named} -body {
    trace_entry {*}[with_key -pin Q]
} -returnCodes error -match glob -result {*has no pin 'Q' (pins: A, Y)*}

test trace-wrong-related-pin {a related pin with no timing group is named} -body {
    trace_entry {*}[with_key -related_pin B]
} -returnCodes error -match glob -result {*no timing group with -related_pin 'B'*}

test trace-wrong-table {an unknown table is named} -body {
    trace_entry {*}[with_key -table cell_rise_Y]
} -returnCodes error -match glob -result {*unknown -table 'cell_rise_Y'*}

test trace-wrong-index {an index value off the table's axis is named, with the axis} -body {
    trace_entry {*}[with_key -index_2 0.72]
} -returnCodes error -match glob -result {*-index_2 0.72 is not a point of the table's index_2 (total_output_net_capacitance: 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64)*}

test trace-swapped-index {a swapped index pair is refused, naming index_1} -body {
    trace_entry {*}[with_key -index_1 46.08]
} -returnCodes error -match glob -result {*-index_1 46.08 is not a point of the table's index_1*}

test trace-wrong-when {a when no group has is named, with the groups' when} -body {
    trace_entry -lib [committed tt XOR2xp5_ASAP7_75t_R] -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin A \
        -when C -table cell_rise -index_1 40 -index_2 0.36
} -returnCodes error -match glob -result {*when 'C' names 'C', which is not an input (A, B)*}

test trace-when-not-a-group {a when that is a condition of the inputs but of no group is named} -body {
    trace_entry -lib [committed tt XOR2xp5_ASAP7_75t_R] -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin A \
        -when "B * !B" -table cell_rise -index_1 40 -index_2 0.36
} -returnCodes error -match glob -result {*no timing group related to A with -when 'B * !B' (when: !B, B, (none))*}

test trace-group-ambiguous {without -when or -default, a pin with several groups for the related pin is refused} -body {
    trace_entry -lib [committed tt XOR2xp5_ASAP7_75t_R] -cell XOR2xp5_ASAP7_75t_R -pin Y -related_pin A \
        -table cell_rise -index_1 40 -index_2 0.36
} -returnCodes error -match glob -result {*has 3 timing groups related to A (when: !B, B, (none)); give -when or -default*}

test trace-when-forms {a when is matched as a condition: ~B, (!B) and !B select one group} -body {
    lmap w {~B (!B) !B} {
        dict get [trace_entry -lib [committed tt XOR2xp5_ASAP7_75t_R] -cell XOR2xp5_ASAP7_75t_R -pin Y \
            -related_pin A -when $w -table cell_rise -index_1 40 -index_2 0.36] when
    }
} -result {!B !B !B}

test trace-when-function {conditions compare as functions of the inputs, whatever the order of their literals} -body {
    set f ::udlibtk::trace::when_function
    list [expr {[$f "(A2 * B1 * !B2)" {A1 A2 B1 B2}] eq [$f "(!B2 & B1 & A2)" {A1 A2 B1 B2}]}] \
        [expr {[$f "(A2 * B1 * !B2)" {A1 A2 B1 B2}] eq [$f "(A2 * B1 * B2)" {A1 A2 B1 B2}]}] [$f "!B" {A B}]
} -result {1 0 {1 0 1 0}}

test trace-shipped-file-refused {the kit's shipped file is refused: its entries have no deck here} -body {
    set ao [::udlibtk::header::ao_file R tt]
    trace_entry -lib $ao -cell BUFx2_ASAP7_75t_R -pin Y -related_pin A -table cell_rise -index_1 5 -index_2 0.72
} -returnCodes error -match glob -result {*was not written by udlibtk*its entries have no deck here*}

test trace-ngspice-version-changed {a copy whose recorded ngspice version differs is refused, naming it} -body {
    set copy [restamped_copy trace_version [committed tt BUFx8_ASAP7_75t_R] ngspice ngspice-44]
    trace_entry {*}[with_key -lib $copy]
} -returnCodes error -match glob -result {*deck inputs have changed since it was written*ngspice (library: ngspice-44; now: ngspice-45)*}

test trace-deck-code-changed {a copy whose point keys differ while no listed input does is refused as made by other deck code} -body {
    set copy [restamped_copy trace_decks [committed tt BUFx8_ASAP7_75t_R] decks "49 points 0123456789abcdef"]
    trace_entry {*}[with_key -lib $copy]
} -returnCodes error -match glob -result {*no listed input changed: the code that writes decks has changed*}

test trace-comment-edited {a first comment whose inputs no longer match their sha256 is refused} -body {
    set file [committed tt BUFx8_ASAP7_75t_R]
    set copy [file join [scratch trace_edited] [file tail $file]]
    ::udlibtk::write_atomic $copy [string map {"deck input ngspice: ngspice-45" "deck input ngspice: ngspice-44"} [::udlibtk::read_file $file]]
    trace_entry {*}[with_key -lib $copy]
} -returnCodes error -match glob -result {*do not match their recorded sha256*}

test trace-index-changed {a copy whose table index differs from the one its decks were built on is refused} -body {
    set file [committed tt BUFx8_ASAP7_75t_R]
    set copy [file join [scratch trace_index] [file tail $file]]
    ::udlibtk::write_atomic $copy [string map {"5.76, 11.52, 23.04" "6, 11.52, 23.04"} [::udlibtk::read_file $file]]
    trace_entry {*}[with_key -lib $copy]
} -returnCodes error -match glob -result {*index_2 (6, 11.52*) is not the one its decks were built on*}

test trace-gzip-copy {a gzip copy traces as the file itself} -body {
    set file [committed tt BUFx8_ASAP7_75t_R]
    set copy [file join [scratch trace_gz] [file tail $file].gz]
    set fh [open $copy wb]; puts -nonewline $fh [zlib gzip [::udlibtk::read_file $file]]; close $fh
    set a [trace_entry {*}$::bufx8]
    set b [trace_entry {*}[with_key -lib $copy]]
    expr {[dict get $a records] eq [dict get $b records] && [dict get $a table_text] eq [dict get $b table_text]}
} -result 1

# A merge of the BUFx8 and XOR2xp5 R files at tt, in a scratch folder.
proc merged_bufx8_xor2 {name} {
    set out [file join [scratch $name] merged.lib]
    ::udlibtk::cmd::merge -out $out -name udlibtk_R_tt [committed tt BUFx8_ASAP7_75t_R] [committed tt XOR2xp5_ASAP7_75t_R]
    return $out
}

test trace-merged {an entry of a merged library traces to the same records as in its per-cell file} -body {
    set merged [merged_bufx8_xor2 trace_merged]
    set a [trace_entry {*}$::bufx8]
    set b [trace_entry {*}[with_key -lib $merged]]
    # The verdict is the per-cell file's: "agrees" with a cache, "not cached" on a fresh clone
    list [expr {[dict get $b verdict] eq [dict get $a verdict]}] [expr {[dict get $a records] eq [dict get $b records] && [dict get $a table_text] eq [dict get $b table_text]}]
} -result {1 1}

test trace-merged-report-says-source {the report of a merged library's entry says its cell group is the same as in its source} -body {
    set merged [merged_bufx8_xor2 trace_merged_report]
    lsearch -inline -regexp [split [::udlibtk::trace::report [trace_entry {*}[with_key -lib $merged]]] \n] {cell group}
} -result {  cell group: the same as in its source liberty/tt/BUFx8_ASAP7_75t_R.lib}

test trace-merged-cell-changed {a merged library whose cell group changed after the merge is refused, naming the cell} -body {
    set merged [merged_bufx8_xor2 trace_merged_changed]
    set text [::udlibtk::read_file $merged]
    # The first entry of BUFx8's first cell_rise table doubled
    set cell_at [string first "cell (BUFx8_ASAP7_75t_R)" $text]
    set values_at [string first "values (" $text [string first "cell_rise" $text $cell_at]]
    if {$cell_at < 0 || ![regexp -start $values_at -indices {"([0-9.]+)} $text -> entry]} { error "no cell_rise entry of BUFx8 in $merged" }
    lassign $entry from to
    set text [string replace $text $from $to [expr {2 * [string range $text $from $to]}]]
    ::udlibtk::write_atomic $merged $text
    trace_entry {*}[with_key -lib $merged]
} -returnCodes error -match glob -result {*cell BUFx8_ASAP7_75t_R no longer matches the SHA-256 of its record*}

# --- an entry of a scaled library -----------------------------------------------------------

# A cell's tt library scaled to 0.60 V by scale's writer into a scratch folder. The writer
# refuses a cell that the scaled-table check's results leave out or do not hold; trace reads
# nothing of those results, so the gate is passed here, and the file's "scale check" line
# names a stand-in file.
proc scaled_library {name cell} {
    set d [scratch $name]
    regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour
    set stand_in [file join $d scalecheck_$flavour.txt]
    ::udlibtk::write_atomic $stand_in "stand-in for the check's results\n"
    set C ::udlibtk::scalecheck
    foreach name {results_path load_results cell_misses} { rename ${C}::$name ${C}::kept_$name }
    proc ${C}::results_path {flavour} [list return $stand_in]
    proc ${C}::load_results {args} { return [dict create tables {}] }
    proc ${C}::cell_misses {args} { return {} }
    try {
        set text [::udlibtk::scale::library_text [committed tt $cell] 0.60]
    } finally {
        foreach name {results_path load_results cell_misses} {
            rename ${C}::$name {}
            rename ${C}::kept_$name ${C}::$name
        }
    }
    set out [file join $d $cell.lib]
    ::udlibtk::write_atomic $out $text
    return $out
}

# A copy of a scaled library with one text replaced, beside it
proc edited_copy {lib from to} {
    set text [::udlibtk::read_file $lib]
    if {[string first $from $text] < 0} { error "no '$from' in $lib" }
    set out [file join [file dirname $lib] edited_[file tail $lib]]
    ::udlibtk::write_atomic $out [string map [list $from $to] $text]
    return $out
}

test trace-scaled-delay-by-hand {NAND2xp5 SL A with B high, cell_fall at 320 ps and 0.36 fF (-5.715 ps at 0.70 V): the base's trace comes first, and the numbers printed give the entry by hand} -body {
    set cell NAND2xp5_ASAP7_75t_SL
    set lib [scaled_library trace_scaled_nand2 $cell]
    set r [trace_entry -lib $lib -cell $cell -pin Y -related_pin A -when B -table cell_fall -index_1 320 -index_2 0.36]
    set report [::udlibtk::trace::report $r]
    regexp {\n    \(base \+ t50\) x model\(0\.60 V\) / model\(0\.70 V\) - t50 = \((\S+) \+ (\S+)\) x (\S+) / (\S+) - (\S+) = (\S+) ps\n} \
        $report -> base t50 model_v model_base t50_again printed
    set hand [expr {($base + $t50) * $model_v / $model_base - $t50}]
    # The model values are the fit file's 43rd of 49 on the arc's lines; t50 is the 50%
    # crossing between the waveform's points at 0.437223 (136 ps) and 0.533203 (172 ps)
    set fit [::udlibtk::scale::load_fit SL [::udlibtk::scale::fit_path SL] 0]
    set key [list $cell Y A B]
    set t50_hand [expr {136.0 + (0.5 - 0.437223) / (0.533203 - 0.437223) * 36.0}]
    set base_first [expr {[string first "trace of liberty/tt/$cell.lib" $report] < [string first "trace of $lib" $report]}]
    list $base [lindex [group_rows [committed tt $cell] A B cell_fall] 6 0] \
        [expr {$model_base == [lindex [dict get $fit model $key 0.700 cell_fall] 42]}] \
        [expr {$model_v == [lindex [dict get $fit model $key 0.600 cell_fall] 42]}] \
        [expr {$t50 eq $t50_again && abs($t50 - $t50_hand) < 1e-4}] \
        [expr {[::udlibtk::liberty::num $hand] eq [lindex [group_rows $lib A B cell_fall] 6 0]}] \
        [expr {abs($hand - $printed) < 1e-6}] [dict get $r verdict] $base_first
} -result {-5.715 -5.715 1 1 1 1 1 agrees 1}

test trace-scaled-transition-by-hand {BUFx8 R fall_transition at 20 ps and 184.32 fF, its only group: base times model(0.60 V) over model(0.70 V), printed and recomputed} -body {
    set cell BUFx8_ASAP7_75t_R
    set lib [scaled_library trace_scaled_bufx8 $cell]
    set r [trace_entry -lib $lib -cell $cell -pin Y -related_pin A -table fall_transition -index_1 20 -index_2 184.32]
    set report [::udlibtk::trace::report $r]
    regexp {\n    base x model\(0\.60 V\) / model\(0\.70 V\) = (\S+) x (\S+) / (\S+) = (\S+) ps\n} $report -> base model_v model_base printed
    set hand [expr {$base * $model_v / $model_base}]
    list [expr {$base eq [lindex [group_rows [committed tt $cell] A "" fall_transition] 2 5]}] \
        [expr {[::udlibtk::liberty::num $hand] eq [lindex [group_rows $lib A "" fall_transition] 2 5]}] \
        [regexp {\n    t50: } $report] [dict get $r verdict]
} -result {1 1 0 agrees}

foreach greater {B !B} index {{320 5.76} {40 0.36}} {
    test trace-scaled-default-[string map {! not} $greater] "a default-group entry of XOR2xp5 R scaled, where $greater scales to the greater, lists both states' scaled values and names $greater" -body {
        set cell XOR2xp5_ASAP7_75t_R
        set lib [scaled_library trace_scaled_xor2 $cell]
        lassign $index index_1 index_2
        set i [lsearch -real {5 10 20 40 80 160 320} $index_1]
        set j [lsearch -real {0.36 0.72 1.44 2.88 5.76 11.52 23.04} $index_2]
        set r [trace_entry -lib $lib -cell $cell -pin Y -related_pin A -default 1 -table cell_rise \
            -index_1 $index_1 -index_2 $index_2]
        set states [dict get $r states]
        set named [lmap k [dict get $r greatest] {dict get [lindex $states $k] when}]
        # The state groups of the scaled file itself: the named one holds the greater entry
        set other [expr {$greater eq "B" ? "!B" : "B"}]
        set own [lindex [group_rows $lib A $greater cell_rise] $i $j]
        set theirs [lindex [group_rows $lib A $other cell_rise] $i $j]
        list [lsort [lmap s $states {dict get $s when}]] $named [expr {$own > $theirs}] \
            [regexp "\n  greatest: side state $greater\n" [::udlibtk::trace::report $r]] [dict get $r verdict]
    } -result [list {!B B} $greater 1 1 agrees]
}

test trace-scaled-fit-changed {a scaled library whose first comment records another SHA-256 of its fit file is refused, naming the file and both hashes} -body {
    set lib [scaled_library trace_scaled_fit INVx1_ASAP7_75t_R]
    set now [::udlibtk::sha256_file [::udlibtk::scale::fit_path R]]
    set copy [edited_copy $lib "scale fit: fits/scale_R.txt sha256 $now" "scale fit: fits/scale_R.txt sha256 [string repeat 0 64]"]
    set rc [catch {trace_entry -lib $copy -cell INVx1_ASAP7_75t_R -pin Y -related_pin A -table cell_rise -index_1 40 -index_2 2.88} m]
    list $rc [string match "*its fit fits/scale_R.txt has changed since the library was scaled (recorded sha256 [string repeat 0 64], now $now)" $m]
} -result {1 1}

test trace-scaled-edited {a scaled library whose body was changed after scale wrote it is refused} -body {
    set lib [scaled_library trace_scaled_edited INVx1_ASAP7_75t_R]
    set entry [lindex [group_rows $lib A "" cell_rise] 0 0]
    set copy [edited_copy $lib "\"$entry," "\"[expr {$entry * 1.1}],"]
    trace_entry -lib $copy -cell INVx1_ASAP7_75t_R -pin Y -related_pin A -table cell_rise -index_1 40 -index_2 2.88
} -returnCodes error -match glob -result {udlibtk: */edited_INVx1_ASAP7_75t_R.lib: its body no longer matches the sha256 its first comment records (it was changed after udlibtk scale wrote it)}

test trace-scaled-entry-differs {a scaled entry that its numbers do not give, in a file whose body digest was made again, fails the command after its report} -body {
    set lib [scaled_library trace_scaled_differs INVx1_ASAP7_75t_R]
    set text [::udlibtk::read_file $lib]
    set row [lindex [group_rows $lib A "" cell_rise] 3]
    set entry [lindex $row 2]
    set text [string map [list "\"[join $row ,]\"" "\"[join [lreplace $row 2 2 [expr {$entry + 1}]] ,]\""] $text]
    set body [string range $text [expr {[string first "*/" $text] + 3}] end]
    regsub {body sha256: [0-9a-f]{64}} $text "body sha256: [::udlibtk::sha256 $body]" text
    set copy [file join [file dirname $lib] differs.lib]
    ::udlibtk::write_atomic $copy $text
    set rc [catch {exec [info nameofexecutable] [file join $::root bin udlibtk] trace -lib $copy -cell INVx1_ASAP7_75t_R \
        -pin Y -related_pin A -table cell_rise -index_1 40 -index_2 2.88 -rundir [file join [file dirname $lib] run]} out]
    list $rc [regexp "written to 4 digits: $entry; the table holds [expr {$entry + 1}]: differs" $out] \
        [regexp {udlibtk trace: the entry is not what its decks give: differs} $out]
} -result {1 1 1}

test trace-scaled-off-grid {an index off the scaled table's grid is refused, listing the grid} -body {
    set lib [scaled_library trace_scaled_grid INVx1_ASAP7_75t_R]
    trace_entry -lib $lib -cell INVx1_ASAP7_75t_R -pin Y -related_pin A -table cell_rise -index_1 50 -index_2 2.88
} -returnCodes error -result {udlibtk trace: -index_1 50 is not a point of the table's index_1 (input_net_transition: 5, 10, 20, 40, 80, 160, 320)}

test trace-scaled-capacitance-base {a pin capacitance of a library scaled without a file of capacitances is traced in the tt library and said to be its} -body {
    set lib [scaled_library trace_scaled_cap INVx1_ASAP7_75t_R]
    set r [trace_entry -lib $lib -cell INVx1_ASAP7_75t_R -pin A -table capacitance]
    set L ::udlibtk::liberty
    set tt_pin [lindex [${L}::groups [lindex [${L}::groups [${L}::read_lib [committed tt INVx1_ASAP7_75t_R]] cell] 0] pin A] 0]
    list [expr {[dict get $r table_text] eq [${L}::attr $tt_pin capacitance]}] \
        [expr {[dict get $r base table_text] eq [${L}::attr $tt_pin capacitance]}] \
        [expr {[dict get $r verdict] eq [dict get $r base verdict]}] \
        [regexp {\n  pin capacitances: the tt library's, measured at 0\.70 V} [::udlibtk::trace::report $r]]
} -result {1 1 1 1}

test trace-scaled-run-invx1 {-run simulates the INVx1 R entry's direct deck at 0.60 V alone and sets it beside the scaled entry, within the bound} -body {
    set lib [scaled_library trace_scaled_run INVx1_ASAP7_75t_R]
    set rundir [file join [file dirname $lib] run]
    set r [trace_entry -lib $lib -cell INVx1_ASAP7_75t_R -pin Y -related_pin A -table rise_transition \
        -index_1 80 -index_2 2.88 -run 1 -rundir $rundir]
    set direct [dict get $r direct]
    set run [lindex [dict get $direct runs] 0]
    list [llength [dict get $direct runs]] [dict get $run pid] [string match $rundir/* [dict get $run folder]] \
        [expr {[dict get $direct share] == [::udlibtk::scalecheck::share [dict get $r value_ps] [dict get $direct value_ps]]}] \
        [expr {[dict get $direct share] <= 1.0}] [dict exists $r rerun] [dict get $r verdict]
} -result {1 A_4_2 1 1 1 0 agrees}

# --- the comparison ---------------------------------------------------------------------

test trace-verdict-digits {a value reproduces an entry only when the writer's formatter gives the entry's text} -body {
    set v ::udlibtk::trace::verdict
    list [$v 8.44 8.4] [$v 8.4 8.4] [$v [expr {8.412500e-12 * 1e12}] 8.412] [$v 59.944999 59.95 59.945001] \
        [$v 59.944401 59.95 59.945001] [$v 59.9 59.95 59.945001]
} -result {{differs: 8.44 is not the table's 8.4} agrees agrees {differs only across a rounding boundary (cached 59.945001, fresh 59.944999)} {differs: 59.94 is not the table's 59.95} {differs: 59.9 is not the table's 59.95}}

test trace-index-match-limit {an index value matches its axis point within 1e-6 of it, and not just past} -body {
    set p ::udlibtk::trace::position
    list [$p {5.76 46.08} 46.08004 index_2 load] [catch {$p {5.76 46.08} 46.0801 index_2 load}]
} -result {1 1}

# --- every committed file -----------------------------------------------------------------

test trace-committed-stamps {every committed characterised library records the deck inputs that the present tree gives, and every scaled one the base and fit file that the tree holds} -body {
    set bad {}
    set files [lsort [glob -directory [file join $::root liberty] */*.lib]]
    foreach f $files {
        if {[file tail [file dirname $f]] eq "tt_0p60"} {
            if {[catch {::udlibtk::trace::scale_record $f} e]} { lappend bad $e }
            continue
        }
        set stamp [::udlibtk::stamp::read $f]
        set job [::udlibtk::characterise::job [dict get $stamp cell] [dict get $stamp corner] [scratch trace_stamps]]
        if {[catch {::udlibtk::stamp::check $f [dict get $stamp inputs] \
                [::udlibtk::deck::inputs $job [::udlibtk::characterise::points $job]]} e]} {
            lappend bad $e
        }
    }
    list [expr {[llength $files] > 0}] $bad
} -result {1 {}}

test trace-keys-kit-location {the point keys do not depend on where the kit is installed} -setup {
    set d [scratch trace_kit_link]
    file link -symbolic [file join $d asap7] [file join $::env(PDK_ROOT) asap7]
} -body {
    set here [lmap p [::udlibtk::characterise::points \
        [::udlibtk::characterise::job BUFx8_ASAP7_75t_R tt [file join $d a]]] {dict get $p key}]
    with_env PDK_ROOT $d {
        set there [lmap p [::udlibtk::characterise::points \
            [::udlibtk::characterise::job BUFx8_ASAP7_75t_R tt [file join $d b]]] {dict get $p key}]
    }
    list [llength $here] [expr {$here eq $there}]
} -result {49 1}

# --- the sta shell ------------------------------------------------------------------------

test trace-sta-shell {the sta shell runs trace with the same keys and prints what tclsh prints} -setup {
    set d [scratch trace_sta]
} -body {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set keys [concat $::bufx8 -rundir [file join $d run]]
    set script [file join $d trace.tcl]
    ::udlibtk::write_atomic $script "source [file join $::root tcl udlibtk.tcl]\nudlibtk trace $keys\n"
    with_env UDLIBTK_CACHE [file join $d cache] {
        # The first run fills the DC logic cache, so both runs below print the same.
        exec [info nameofexecutable] [file join $::root bin udlibtk] trace {*}$keys
        set tcl [exec [info nameofexecutable] [file join $::root bin udlibtk] trace {*}$keys]
        set sta [exec sta -no_init -no_splash -exit $script 2>@1]
    }
    list [expr {[string trim $tcl] eq [string trim $sta]}] [regexp {the table holds 59.87; not every point} $sta]
} -result {1 1}

test trace-sta-bad-key {a bad key in the sta shell is an error naming it} -setup {
    set d [scratch trace_sta_bad]
} -body {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set script [file join $d trace.tcl]
    ::udlibtk::write_atomic $script "source [file join $::root tcl udlibtk.tcl]\nif {\[catch {udlibtk trace -lib x -index 3} e\]} { puts \"error: \$e\" }\n"
    exec sta -no_init -exit $script 2>@1
} -match glob -result {*error: udlibtk trace: unknown argument '-index'*}

# The README's trace example, run as the README gives it but without -run: its cache keys and
# .measure lines must be the ones the README shows, so that the example cannot drift.
test readme-trace-example {the README's trace command prints the cache keys and .measure lines the README shows} -body {
    set readme [::udlibtk::read_file [file join $::root README.md]]
    set section [string range $readme [string first "## Tracing an entry" $readme] end]
    regexp {\n    bin/udlibtk trace ([^\n]*)\\\n\s+([^\n]*)\n} $section -> first second
    set words [lsearch -all -inline -not -exact [concat $first $second] -run]
    # An empty cache, as on a fresh clone
    set cache [file join [scratch readme_trace] cache]
    set rc [catch {exec env UDLIBTK_CACHE=$cache [info nameofexecutable] [file join $::root bin udlibtk] trace {*}$words 2>@1} out]
    set pattern {(?:side state \S+: point \S+,[^\n]*cache key [0-9a-f]{64}|\.measure at deck line \d+: [^\n]*)}
    set shown [lmap line [regexp -all -inline $pattern $section] {string trim $line}]
    set printed [lmap line [regexp -all -inline $pattern $out] {string trim $line}]
    list $rc [llength $shown] [expr {$shown eq $printed}] [regexp {the table holds 28.55} $out]
} -result {0 4 1 1}

cleanupTests
