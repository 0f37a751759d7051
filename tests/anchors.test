# anchors.test: the scale anchors' files, their reader and their coverage of the tt libraries.
source [file join [file dirname [info script]] common.tcl]

set ::case_libs [case anchors]

# R anchors of the case libraries: every arc's 9 points at both supplies, the values made up.
proc case_entries {} {
    set out {}
    foreach {base arcs index_2} {
        INVx1 {{A Y default}} {0.72 5.76 46.08}
        NAND2xp5 {{A Y B} {B Y A}} {0.36 2.88 23.04}
    } {
        foreach arc $arcs {
            lassign $arc related_pin pin when
            foreach table $::udlibtk::study::tables {
                foreach vdd_v {0.550 0.800} {
                    foreach index_1 {5 40 320} {
                        foreach load_ff $index_2 {
                            lappend out [dict create cell $base flavour R related_pin $related_pin pin $pin \
                                when $when table $table vdd_v $vdd_v index_1 $index_1 index_2 $load_ff \
                                value_ps [expr {0.37 * $index_1 + 2.9 * $load_ff / $vdd_v}]]
                        }
                    }
                }
            }
        }
    }
    return $out
}

# One deck line a cell and supply of the entries, in their order.
proc case_decks {entries} {
    set points [dict create]
    foreach entry $entries {
        dict with entry {}
        dict set points "${cell}_ASAP7_75t_$flavour $vdd_v" "$related_pin $pin $when $index_1 $index_2" 1
    }
    set out {}
    dict for {at seen} $points {
        lassign $at cell vdd_v
        lappend out [dict create cell $cell vdd_v $vdd_v sha256 [::udlibtk::sha256 $at] points [dict size $seen]]
    }
    return $out
}

# An R anchors file under a scratch folder, from the writer's own text of the entries passed
# through a command.
proc anchors_file {name {command ""} {entries ""}} {
    if {$entries eq ""} { set entries [case_entries] }
    set text [::udlibtk::anchors::text R [case_decks $entries] $entries]
    if {$command ne ""} { set text [{*}$command $text] }
    set path [file join [scratch $name] anchors_R.txt]
    ::udlibtk::write_atomic $path $text
    return $path
}

proc replace_line {n new text} {
    set lines [split $text \n]
    return [join [lreplace $lines $n-1 $n-1 $new] \n]
}

proc insert_line {n new text} {
    return [join [linsert [split $text \n] $n-1 $new] \n]
}

# The line numbers of the good file: its first value line, its last, and its end line.
proc first_value_line {} { return [expr {[llength [::udlibtk::anchors::head R]] + 6}] }
proc end_line {} { return [expr {[first_value_line] + [llength [case_entries]]}] }
proc line_of {prefix} {
    set lines [split [::udlibtk::anchors::text R [case_decks [case_entries]] [case_entries]] \n]
    return [expr {[lsearch -glob $lines "$prefix*"] + 1}]
}

# The case entries but those a filter script, given the entry as e, drops.
proc entries_without {script} {
    return [lmap e [case_entries] { if {[apply [list e $script] $e]} continue; set e }]
}

# --- reading --------------------------------------------------------------------------

test anchors-good-file {a file the writer's text makes reads whole: its entries and its deck lines} -body {
    set path [anchors_file anchors_good]
    set entries [::udlibtk::anchors::load R $path]
    set decks [::udlibtk::anchors::decks R $path]
    list [llength $entries] [expr {[dict get [lindex $entries 0] line] == [first_value_line]}] \
        [dict remove [lindex $entries 0] line] [lmap d $decks {list [dict get $d cell] [dict get $d vdd_v] [dict get $d points]}] \
        [regexp {^[0-9a-f]{64}$} [dict get [lindex $decks 0] sha256]]
} -result {216 1 {cell INVx1 flavour R related_pin A pin Y when default table cell_rise vdd_v 0.550 index_1 5 index_2 0.72 value_ps 5.646364} {{INVx1_ASAP7_75t_R 0.550 9} {INVx1_ASAP7_75t_R 0.800 9} {NAND2xp5_ASAP7_75t_R 0.550 18} {NAND2xp5_ASAP7_75t_R 0.800 18}} 1}

test anchors-cut-inside-line {a file cut inside its last line fails naming the file and the line} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_cut {apply {{text} { string range $text 0 end-3 }}}]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_cut/anchors_R.txt: line [end_line]: the file ends inside a line (truncated)"

test anchors-no-end-line {a file without its end line fails naming the line where it should stand} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_no_end {apply {{text} {
        set lines [split [string trimright $text \n] \n]
        return "[join [lrange $lines 0 end-1] \n]\n"
    }}}]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_no_end/anchors_R.txt: line [end_line]: the file ends before its end line (truncated)"

test anchors-count-one-over {an end line that counts one value more than the file holds fails naming it} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_over [list replace_line [end_line] "# end: 217 values"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_over/anchors_R.txt: line [end_line]: the end line counts 217 values, the file holds 216"

test anchors-count-one-under {an end line that counts one value less than the file holds fails naming it} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_under [list replace_line [end_line] "# end: 215 values"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_under/anchors_R.txt: line [end_line]: the end line counts 215 values, the file holds 216"

test anchors-end-not-last {a value after the end line fails naming the end line} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_after_end [list insert_line [expr {[end_line] + 1}] \
        "NAND2xp5 R B Y A fall_transition 0.800 320 23.04 202.9"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_after_end/anchors_R.txt: line [end_line]: the end line is not the last line"

test anchors-garbled-number {a value with two decimal points fails naming the file and the line} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_garbled [list replace_line [expr {[first_value_line] + 4}] \
        "INVx1 R A Y default cell_rise 0.550 40 5.76 1.2.3"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_garbled/anchors_R.txt: line [expr {[first_value_line] + 4}]: not a value line: 'INVx1 R A Y default cell_rise 0.550 40 5.76 1.2.3'"

test anchors-garbled-supply {a supply written with two decimals fails naming the line} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_supply [list replace_line [first_value_line] \
        "INVx1 R A Y default cell_rise 0.55 5 0.72 5.644036"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_supply/anchors_R.txt: line [first_value_line]: not a value line: *"

test anchors-repeated-entry {an entry given twice fails naming both lines} -body {
    set line "INVx1 R A Y default cell_rise 0.550 5 0.72 5.7"
    ::udlibtk::anchors::load R [anchors_file anchors_repeated [list insert_line [end_line] $line]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_repeated/anchors_R.txt: line [end_line]: the entry of line [first_value_line] again: 'INVx1 R A Y default cell_rise 0.550 5 0.72 5.7'"

test anchors-other-flavour-value {a value line of flavour L in the R file fails naming the line} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_flavour [list replace_line [expr {[first_value_line] + 1}] \
        "INVx1 L A Y default cell_rise 0.550 5 5.76 30.6"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_flavour/anchors_R.txt: line [expr {[first_value_line] + 1}]: a value of flavour L in the anchors of flavour R: *"

test anchors-other-flavour-deck {a deck line of flavour SL in the R file fails naming the line} -body {
    set n [line_of "# deck NAND2xp5_ASAP7_75t_R 0.550 "]
    ::udlibtk::anchors::load R [anchors_file anchors_deck_flavour [list replace_line $n \
        "# deck NAND2xp5_ASAP7_75t_SL 0.550 sha256 [string repeat a 64] points 18"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_deck_flavour/anchors_R.txt: line [line_of {# deck NAND2xp5_ASAP7_75t_R 0.550 }]: a deck of flavour SL in the anchors of flavour R: *"

test anchors-other-flavour-file {the R file read as the L anchors fails at its title} -body {
    ::udlibtk::anchors::load L [anchors_file anchors_as_l]
} -returnCodes error -match glob -result {udlibtk anchors: */anchors_as_l/anchors_R.txt: line 1: expected the title line, found '# Generated by make anchors (tcl/anchors.tcl) for flavour R; do not edit.'}

test anchors-deck-no-points {a deck line of 0 points fails naming the line} -body {
    set n [line_of "# deck INVx1_ASAP7_75t_R 0.800 "]
    ::udlibtk::anchors::load R [anchors_file anchors_deck_zero [list replace_line $n \
        "# deck INVx1_ASAP7_75t_R 0.800 sha256 [string repeat b 64] points 0"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_deck_zero/anchors_R.txt: line [line_of {# deck INVx1_ASAP7_75t_R 0.800 }]: not a deck line: *"

test anchors-deck-short-hash {a deck line whose hash has 63 digits fails naming the line} -body {
    set n [line_of "# deck INVx1_ASAP7_75t_R 0.800 "]
    ::udlibtk::anchors::load R [anchors_file anchors_deck_hash [list replace_line $n \
        "# deck INVx1_ASAP7_75t_R 0.800 sha256 [string repeat b 63] points 9"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_deck_hash/anchors_R.txt: line [line_of {# deck INVx1_ASAP7_75t_R 0.800 }]: not a deck line: *"

test anchors-deck-repeated {a deck line given twice fails naming both lines} -body {
    set n [line_of "# deck INVx1_ASAP7_75t_R 0.800 "]
    ::udlibtk::anchors::load R [anchors_file anchors_deck_twice [list insert_line $n \
        "# deck INVx1_ASAP7_75t_R 0.550 sha256 [string repeat c 64] points 9"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_deck_twice/anchors_R.txt: line [line_of {# deck INVx1_ASAP7_75t_R 0.800 }]: the deck of line [line_of {# deck INVx1_ASAP7_75t_R 0.550 }] again: *"

test anchors-value-without-deck {a value whose cell and supply have no deck line fails naming the line} -body {
    set n [line_of "# deck NAND2xp5_ASAP7_75t_R 0.800 "]
    set path [anchors_file anchors_deck_gone [list apply {{n text} { join [lreplace [split $text \n] $n-1 $n-1] \n }} $n]]
    set entries [case_entries]
    set first [lsearch -exact [lmap e $entries {expr {[dict get $e cell] eq "NAND2xp5" && [dict get $e vdd_v] eq "0.800"}}] 1]
    set line [expr {[first_value_line] - 1 + $first}]
    list [catch {::udlibtk::anchors::load R $path} message] \
        [string match "udlibtk anchors: */anchors_deck_gone/anchors_R.txt: line $line: no deck line of NAND2xp5_ASAP7_75t_R at 0.800 V: *" $message]
} -result {1 1}

test anchors-no-deck-lines {a file without deck lines fails naming the line where the first should stand} -body {
    set entries [case_entries]
    set text [::udlibtk::anchors::text R {} $entries]
    set path [file join [scratch anchors_no_decks] anchors_R.txt]
    ::udlibtk::write_atomic $path $text
    ::udlibtk::anchors::load R $path
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_no_decks/anchors_R.txt: line [expr {[first_value_line] - 5}]: expected a deck line, found '# columns: *'"

test anchors-source-changed {a source recorded with another hash fails naming the line and asking for make anchors} -body {
    set n [line_of "# source sha256: tcl/deck.tcl "]
    ::udlibtk::anchors::load R [anchors_file anchors_source [list replace_line $n "# source sha256: tcl/deck.tcl [string repeat 0 64]"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_source/anchors_R.txt: line [line_of {# source sha256: tcl/deck.tcl }]: tcl/deck.tcl has changed since the anchors were run (sha256 [string repeat 0 64], now *); run make anchors"

test anchors-kit-file-changed {a kit netlist recorded with another hash fails naming it by its path under the kit} -body {
    set n [line_of "# source sha256: asap7/netlist/asap7sc7p5t_28_SL.sp "]
    ::udlibtk::anchors::load R [anchors_file anchors_kit [list replace_line $n "# source sha256: asap7/netlist/asap7sc7p5t_28_SL.sp [string repeat f 64]"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_kit/anchors_R.txt: line [line_of {# source sha256: asap7/netlist/asap7sc7p5t_28_SL.sp }]: asap7/netlist/asap7sc7p5t_28_SL.sp has changed since the anchors were run (sha256 ffff*, now *); run make anchors"

test anchors-source-line-missing {a head with another source's line in place of one fails naming the line} -body {
    set n [line_of "# source sha256: tcl/header.tcl "]
    ::udlibtk::anchors::load R [anchors_file anchors_no_source [list replace_line $n "# source sha256: tcl/other.tcl [string repeat 0 64]"]]
} -returnCodes error -match glob -result "udlibtk anchors: */anchors_no_source/anchors_R.txt: line [line_of {# source sha256: tcl/header.tcl }]: expected the source sha256 line of tcl/header.tcl, found '# source sha256: tcl/other.tcl 0000*'"

test anchors-ngspice-changed {anchors run with another ngspice fail naming the line and both versions} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_ngspice [list replace_line 3 "# ngspice: ** ngspice-44 : Circuit level simulation program"]]
} -returnCodes error -match glob -result {udlibtk anchors: */anchors_ngspice/anchors_R.txt: line 3: the anchors were run with '** ngspice-44 : Circuit level simulation program', ngspice is now '** ngspice-*'; run make anchors}

test anchors-head-cut {a file that ends in its head fails naming the line} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_head_cut {apply {{text} { join [lrange [split $text \n] 0 4] \n }}}]
} -returnCodes error -match glob -result {udlibtk anchors: */anchors_head_cut/anchors_R.txt: line 5: the file ends inside a line (truncated)}

test anchors-head-cut-at-line {a file cut at the end of a head line fails naming the line where the head goes on} -body {
    ::udlibtk::anchors::load R [anchors_file anchors_head_line {apply {{text} { return "[join [lrange [split $text \n] 0 4] \n]\n" }}}]
} -returnCodes error -match glob -result {udlibtk anchors: */anchors_head_line/anchors_R.txt: line 6: the file ends in its head (truncated)}

test anchors-file-missing {a missing file is an error naming it} -body {
    ::udlibtk::anchors::load R [file join [scratch anchors_missing] anchors_R.txt]
} -returnCodes error -match glob -result {udlibtk anchors: */anchors_missing/anchors_R.txt is missing or unreadable (make anchors writes it)}

test anchors-flavour-refused {a flavour that is not R, L or SL is an error naming it} -body {
    ::udlibtk::anchors::load LVT
} -returnCodes error -result {udlibtk anchors: flavour 'LVT' is not one of R, L, SL}

# --- coverage ----------------------------------------------------------------------------

test anchors-missing-complete {a complete set of the case libraries' R arcs reports nothing; the L library beside them is not R's} -body {
    ::udlibtk::anchors::missing R [anchors_file anchors_complete] $::case_libs
} -result {}

test anchors-missing-supply {a cell without entries at 0.80 V is reported by cell and supply} -body {
    set entries [entries_without {expr {[dict get $e cell] eq "NAND2xp5" && [dict get $e vdd_v] eq "0.800"}}]
    ::udlibtk::anchors::missing R [anchors_file anchors_no_080 "" $entries] $::case_libs
} -result {{NAND2xp5_ASAP7_75t_R: no anchors at 0.800 V}}

test anchors-missing-point {an arc's table lacking one of its 9 points at a supply is reported with the point} -body {
    set entries [entries_without {expr {[dict get $e cell] eq "INVx1" && [dict get $e table] eq "cell_fall"
        && [dict get $e vdd_v] eq "0.550" && [dict get $e index_1] == 40 && [dict get $e index_2] == 5.76}}]
    ::udlibtk::anchors::missing R [anchors_file anchors_no_point "" $entries] $::case_libs
} -result {{INVx1_ASAP7_75t_R A to Y when default cell_fall at 0.550 V: 1 of 9 points missing (40 ps 5.76 fF)}}

test anchors-missing-point-moved {a point moved off the positions 1, 4 and 7 counts as missing} -body {
    set entries [lmap e [case_entries] {
        if {[dict get $e cell] eq "NAND2xp5" && [dict get $e when] eq "A" && [dict get $e table] eq "rise_transition"
                && [dict get $e vdd_v] eq "0.800" && [dict get $e index_1] == 320 && [dict get $e index_2] == 0.36} {
            dict set e index_2 0.72
        }
        set e
    }]
    ::udlibtk::anchors::missing R [anchors_file anchors_moved "" $entries] $::case_libs
} -result {{NAND2xp5_ASAP7_75t_R B to Y when A rise_transition at 0.800 V: 1 of 9 points missing (320 ps 0.36 fF)}}

test anchors-missing-state {a state's arc absent at one supply is reported for each of its tables} -body {
    set entries [entries_without {expr {[dict get $e cell] eq "NAND2xp5" && [dict get $e when] eq "B" && [dict get $e vdd_v] eq "0.550"}}]
    llength [::udlibtk::anchors::missing R [anchors_file anchors_no_state "" $entries] $::case_libs]
} -result 4

test anchors-missing-no-library {a folder without a library of the flavour is an error naming it} -body {
    ::udlibtk::anchors::missing R [anchors_file anchors_no_lib] [scratch anchors_empty_libs]
} -returnCodes error -match glob -result {udlibtk anchors: no library of flavour R in */anchors_empty_libs}

test anchors-missing-bad-file {a garbled anchors file makes the coverage check an error, not a report} -body {
    ::udlibtk::anchors::missing R [anchors_file anchors_cover_cut {apply {{text} { string range $text 0 end-3 }}}] $::case_libs
} -returnCodes error -match glob -result {udlibtk anchors: */anchors_cover_cut/anchors_R.txt: line *: the file ends inside a line (truncated)}

# --- writing ---------------------------------------------------------------------------

test anchors-writer-runs-nothing {the writer with an empty cache fails naming the cell and supply, runs no ngspice and writes no file} -body {
    set folder [scratch anchors_writer]
    set out [file join $folder anchors_R.txt]
    set runlog [file join $folder runs.log]
    with_env UDLIBTK_CACHE [file join $folder cache] {
        with_env UDLIBTK_RUNLOG $runlog {
            set rc [catch {::udlibtk::anchors::write R $out} message]
        }
    }
    list $rc [string match {udlibtk anchors: *_ASAP7_75t_R at 0.550 V: a DC deck of its job (run folder */logic) is not cached, and the writer runs no ngspice; run make anchors} $message] \
        [file exists $out] [file exists $runlog]
} -result {1 1 0 0}

test anchors-writer-under-liberty {the writer refuses an output under liberty/} -body {
    ::udlibtk::anchors::write R [file join $::root liberty tt anchors_R.txt]
} -returnCodes error -match glob -result {udlibtk anchors: the output * lies under liberty/*}

test anchors-command-line-keys {the command line refuses an unknown key and a missing flavour} -body {
    list [catch {::udlibtk::anchors::main {write -flavour R -cells x}} a] $a \
        [catch {::udlibtk::anchors::main {write -out x.txt}} b] $b \
        [catch {::udlibtk::anchors::main {read -flavour R}} c] $c
} -result {1 {udlibtk anchors write: unknown key -cells (known: -flavour, -out)} 1 {udlibtk anchors write: -flavour is required} 1 {udlibtk anchors: unknown command 'read' (write)}}

# --- the committed files -----------------------------------------------------------------

test anchors-committed-complete {each committed file reads whole, has a deck of every cell of the list at both supplies and covers every arc of the committed tt libraries} -body {
    set bases [::udlibtk::cells::read_list [::udlibtk::anchors::cell_list]]
    set out {}
    foreach flavour {R L SL} {
        set decks [::udlibtk::anchors::decks $flavour]
        set want [lsort [concat {*}[lmap b $bases {list "${b}_ASAP7_75t_$flavour 0.550" "${b}_ASAP7_75t_$flavour 0.800"}]]]
        set have [lsort [lmap d $decks {list [dict get $d cell] [dict get $d vdd_v]}]]
        lappend out $flavour [expr {$have eq $want}] [::udlibtk::anchors::missing $flavour]
    }
    set out
} -result {R 1 {} L 1 {} SL 1 {}}

cleanupTests
