# report.test: udlibtk diff on two small libraries, the diff report's reading of sign-off's
# report.json, the histograms, and the tt median against the kit beside sign-off's.
source [file join [file dirname [info script]] common.tcl]

proc report_case {name} { return [file join [case report] $name] }

proc small_diff {a b} {
    return [::udlibtk::report::compare [::udlibtk::report::library A [report_case $a]] \
        [::udlibtk::report::library B [report_case $b]]]
}

proc whole {result} { return [::udlibtk::report::summary [dict get $result entries]] }

# An entry's place in one line, its relative error to 6 decimals and its difference
proc entry_text {entry} {
    lassign $entry place a b diff rel
    set rel_text none
    if {$rel ne ""} { set rel_text [format %.6f $rel] }
    return [list [::udlibtk::report::place_text $place] $rel_text [format %.3f $diff]]
}

# A copy of the sign-off case with one change, in a scratch folder
proc signoff_variant {name map} {
    set path [file join [scratch report_$name] report.json]
    ::udlibtk::write_atomic $path [string map $map [::udlibtk::read_file [report_case signoff.json]]]
    return $path
}

# --- diff of two small libraries -------------------------------------------------------------

test report-diff-median-worst {B against A: the median of |B - A| / |A| and the worst entry, with its place} -body {
    # 27 entries, one against 0 (INV fall_transition at (10, 1)), so 26 relative errors. Their
    # magnitudes in %, sorted: 0 seven times (fall_transition 2, NAND2 A when B 3, NAND2 pin
    # capacitances 2); 0.25 four times (100.25 against 100); 0.4, 0.5, 0.6, 0.7 (rise_transition);
    # 1, 1, 2, 2, 3, 3, 4 (cell_rise and cell_fall); 5 (NAND2 A when B); 10 (INV capacitance 0.55
    # against 0.5); 10 (fall_transition 110 against 100); 30 (cell_rise 130 against 100).
    # The 13th and 14th are 0.5 and 0.6: median 0.55.
    set s [whole [small_diff a.lib b.lib]]
    list [dict get $s count] [dict get $s rated] [format %.4f [dict get $s median_pct]] \
        [entry_text [dict get $s worst]] [entry_text [dict get $s largest]]
} -result {27 26 0.5500 {{INV Y related_pin A default cell_rise at (20, 2)} 30.000000 30.000} {{INV Y related_pin A default cell_rise at (20, 2)} 30.000000 30.000}}

test report-diff-median-worst-reversed {A against B: the worst is picked anew, here the entry that was 0} -body {
    # 27 relative errors. (0 - 5) / 5 = -100 % at fall_transition (10, 1) is the worst; the
    # largest difference is 100 - 130 = -30 ps. Magnitudes sorted: 0 seven times, 0.249377 four
    # times (0.25 / 100.25), then 0.4 / 100.4 = 0.398406, 0.5 / 100.5 = 0.497512 and
    # 0.6 / 100.6 = 0.596421, the 14th of 27 and so the median.
    set s [whole [small_diff b.lib a.lib]]
    list [dict get $s count] [dict get $s rated] [format %.6f [dict get $s median_pct]] \
        [entry_text [dict get $s worst]] [entry_text [dict get $s largest]]
} -result {27 27 0.596421 {{INV Y related_pin A default fall_transition at (10, 1)} -100.000000 -5.000} {{INV Y related_pin A default cell_rise at (20, 2)} -23.076923 -30.000}}

test report-diff-order-of-entries {the worst and the largest do not depend on the order of the entries, ties included} -body {
    set entries [dict get [small_diff a.lib b.lib] entries]
    set place [dict create cell X pin Y related_pin A when "" table cell_rise index {10 1}]
    # Two more entries at 30 %, the worst of the case: the first place in text order is picked
    lappend entries [::udlibtk::report::entry [dict replace $place cell ZZ] 100 130] \
        [::udlibtk::report::entry [dict replace $place cell AA] 100 70]
    set forward [::udlibtk::report::summary $entries]
    set backward [::udlibtk::report::summary [lreverse $entries]]
    list [entry_text [dict get $forward worst]] [expr {[dict get $forward worst] eq [dict get $backward worst]}] \
        [expr {[dict get $forward largest] eq [dict get $backward largest]}]
} -result {{{AA Y related_pin A default cell_rise at (10, 1)} -30.000000 -30.000} 1 1}

test report-diff-one-side {cells, timing groups and tables of one side only are listed, and so are tables on other index values} -body {
    set result [small_diff a.lib b.lib]
    list [dict get $result only_a] [dict get $result only_b] [dict get $result index_differs]
} -result {{{NAND2 Y related_pin B default cell_fall} {NAND2 Y related_pin B when A} {cell ONLY_A}} {{NAND2 Y related_pin B when !A} {cell ONLY_B}} {{NAND2 Y related_pin A default cell_rise: index_1 (10, 20), index_2 (1, 2) in A; index_1 (10, 40), index_2 (1, 2) in B}}}

test report-diff-when-function {a when is matched by its function: "B" in A is "(B)" in B} -body {
    set tables [::udlibtk::report::by_table [dict get [small_diff a.lib b.lib] entries]]
    set key [dict create cell NAND2 pin Y related_pin A when B table cell_rise]
    lmap e [dict get $tables $key] {lindex [entry_text $e] 1}
} -result {0.000000 0.000000 0.000000 5.000000}

test report-diff-against-zero {an entry against 0 in A has no relative error: counted apart and listed, not dropped} -body {
    set result [small_diff a.lib b.lib]
    set s [whole $result]
    set text [::udlibtk::report::diff_text $result a.lib b.lib]
    list [lmap p [dict get $s against_zero] {::udlibtk::report::place_text $p}] \
        [string match "*1 against 0 in A, with no relative error*against 0 in A, counted apart (1):\n  INV Y related_pin A default fall_transition at (10, 1)\n*" $text]
} -result {{{INV Y related_pin A default fall_transition at (10, 1)}} 1}

test report-diff-command-out {diff -out writes the text and names the file; an output that is an input is refused} -body {
    set out [file join [scratch report_out] diff.txt]
    ::udlibtk::cmd::diff [report_case a.lib] [report_case b.lib] -out $out
    set text [::udlibtk::read_file $out]
    set refused [catch {::udlibtk::cmd::diff [report_case a.lib] [report_case b.lib] -out [report_case b.lib]} message]
    list [string match "udlibtk diff: B against A*median 0.5500 %*20.0 and above         1  ######\n" $text] $refused $message
} -output "*udlibtk diff: wrote *diff.txt*27 entries*\n" -match glob -result {1 1 {udlibtk diff: the output */report/b.lib is the input B */report/b.lib; write to another file}}

test report-diff-missing-file {a missing input fails, naming the argument and the path} -body {
    ::udlibtk::cmd::diff [report_case a.lib] [report_case nothing.lib]
} -returnCodes error -match glob -result {udlibtk diff: B */report/nothing.lib does not exist}

test report-diff-garbled-file {a garbled input fails, naming the argument, the file and the line} -body {
    ::udlibtk::cmd::diff [file join [case liberty] missing_semicolon.lib] [report_case b.lib]
} -returnCodes error -match glob -result {udlibtk diff: A: *missing_semicolon.lib: line 24: missing ';'*}

test report-diff-garbled-table {a table that does not fit its index fails when its cell is read, naming the argument} -body {
    ::udlibtk::cmd::diff [report_case a.lib] [file join [case liberty] values_row_length.lib]
} -returnCodes error -match glob -result {udlibtk diff: B: *values_row_length.lib*}

test report-diff-units {a library in other units than 1ps and (1,ff) is refused, not scaled} -body {
    ::udlibtk::cmd::diff [file join [case merge] unit_changed.lib] [report_case b.lib]
} -returnCodes error -match glob -result {udlibtk diff: A *unit_changed.lib: time_unit '1ns' and capacitive_load_unit (1,ff); diff compares libraries in 1ps and (1,ff)}

test report-diff-out-liberty {diff does not write under liberty/} -body {
    ::udlibtk::cmd::diff [report_case a.lib] [report_case b.lib] -out [file join $::root liberty tt diff.txt]
} -returnCodes error -match glob -result {udlibtk diff: the output */liberty/tt/diff.txt lies under liberty/, where only characterise and scale write; write it elsewhere, such as build/}

test report-diff-arguments {a stray key or a third file is an error naming it} -body {
    list [catch {::udlibtk::cmd::diff [report_case a.lib] [report_case b.lib] -output x} m1] $m1 \
        [catch {::udlibtk::cmd::diff [report_case a.lib] [report_case b.lib] [report_case a.lib]} m2] $m2
} -result {1 {udlibtk diff: unknown argument '-output' (keys: -out; then the input files)} 1 {udlibtk diff: give A and B (3 given)}}

# --- histograms --------------------------------------------------------------------------------

test report-histogram-edges {a bin holds its lower edge: an error just past an edge falls in the next bin} -body {
    set counts [::udlibtk::report::histogram {0.99999999 1.0 1.00000001 -0.2 -0.20000001 20 -20 -20.0000001}]
    set out {}
    set k 0
    foreach count $counts {
        if {$count} { lappend out "[::udlibtk::report::bin_label $k]: $count" }
        incr k
    }
    set out
} -result {{below -20.0: 1} {-20.0 to -10.0: 1} {-0.5 to -0.2: 1} {-0.2 to 0.0: 1} {0.5 to 1.0: 1} {1.0 to 2.0: 2} {20.0 and above: 1}}

test report-histogram-entry-edge {101 against 100 is +1 % exactly and lands in the bin from 1 %; 100.999 in the one below} -body {
    set place [dict create cell X pin Y related_pin A when "" table cell_rise index {10 1}]
    lmap b {101 100.999} {
        set rel [lindex [::udlibtk::report::entry $place 100 $b] 4]
        set k [lsearch [::udlibtk::report::histogram [list $rel]] 1]
        ::udlibtk::report::bin_label $k
    }
} -result {{1.0 to 2.0} {0.5 to 1.0}}

test report-histogram-text {the text histogram: one line a bin, its count, and a bar scaled to the fullest bin} -body {
    set lines [split [::udlibtk::report::histogram_text [::udlibtk::report::histogram {0.1 0.1 0.1 0.1 1.5 -30}]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 10] [lindex $lines 13]
} -result [list 19 "(B - A) / |A|, % entries" "below -20.0            1  ##########" \
    "0.0 to 0.2             4  ########################################" "1.0 to 2.0             1  ##########"]

test report-png {one PNG a corner and table kind from gnuplot; gnuplot missing is an error} -body {
    set result [small_diff a.lib b.lib]
    set per_corner [dict create tt $result ss $result ff $result]
    set folder [scratch report_png]
    set pngs [::udlibtk::report::plots $folder $per_corner $per_corner]
    set sizes [lmap png $pngs {expr {[file size $png] > 1000}}]
    unset -nocomplain ::auto_execs
    set missing [with_env PATH /nonexistent { catch {::udlibtk::report::plots $folder $per_corner $per_corner} message }]
    unset -nocomplain ::auto_execs
    list [lmap png $pngs {file tail $png}] [lsort -unique $sizes] $missing $message
} -result {{tt_cell_rise.png tt_cell_fall.png tt_rise_transition.png tt_fall_transition.png ss_cell_rise.png ss_cell_fall.png ss_rise_transition.png ss_fall_transition.png ff_cell_rise.png ff_cell_fall.png ff_rise_transition.png ff_fall_transition.png} 1 1 {udlibtk diff: gnuplot is not installed (Debian's gnuplot-nox); the PNG histograms need it}}

# --- sign-off's report.json --------------------------------------------------------------------

test report-signoff-read {the sign-off case: its version, verdict, figures, and the delay and slew items apart from capacitance} -body {
    set s [::udlibtk::report::signoff_report [report_case signoff.json]]
    list [dict get $s version] [dict get $s verdict] [dict get $s figures] [llength [dict get $s arcs]] \
        [dict get $s capacitance_items] [dict keys [dict get $s reference]]
} -result {1.6c PASS {tt 2.5 ss 3.5 ff 1.5} 3 1 {tt/plain ss/plain ff/plain}}

test report-signoff-items {each item's table_ps against the committed NAND2xp5 R tt table; errors of the table against the greatest ngspice value} -body {
    # delay A-Y@B fall at 5 ps, 1.44 fF: the committed cell_fall is 14.03; (14.03 - 14.1) / 14.1 = -0.496454 %.
    # slew A-Y rise between, at 7.5 ps, 1.08 fF: (14.67 + 24.26 + 15.13 + 24.41) / 4 = 19.6175, the
    # item's table_ps; against the greater of 19.5 and 19.7, (19.6175 - 19.7) / 19.7 = -0.418782 %.
    # delay B-Y rise at 5 ps, 0.36 fF: the item's 7.5 is not the committed 7.418.
    set s [::udlibtk::report::signoff_report [report_case signoff.json]]
    set result [::udlibtk::report::fresh_comparison $s tt]
    list [dict get $result checked] [dict get $result agreed] [dict get $result disagree] \
        [lmap e [dict get $result entries] {lindex [entry_text $e] 1}] \
        [llength [dict get [::udlibtk::report::fresh_comparison $s ss] entries]]
} -result {{grid 2 between 1 bend 0} {grid 1 between 1 bend 0} {{NAND2xp5_ASAP7_75t_R/tt/delay/B-Y/rise: table_ps 7.5, ours 7.418}} {-0.496454 -0.418782 1.351351} 0}

test report-signoff-bend {a bend item (a range of ngspice values at a sharp bend) is set beside our table and counted, but kept out of the histogram entries; one whose table_ps is not ours is listed} -body {
    set s [::udlibtk::report::signoff_report [report_case signoff.json]]
    set before [llength [dict get [::udlibtk::report::fresh_comparison $s tt] entries]]
    set arcs [dict get $s arcs]
    lappend arcs [dict create name NAND2xp5_ASAP7_75t_R/tt/delay/A-Y@B/fall/bend1 status pass \
        text "the table gives 14.03 ps at slew 5 ps (the library's driver waveform), load 1.44 fF; ngspice 13 to 15 ps" \
        table_ps 14.03 ngspice_ps {13.0 15.0}]
    lappend arcs [dict create name NAND2xp5_ASAP7_75t_R/tt/delay/A-Y@B/fall/bend2 status pass \
        text "the table gives 14.5 ps at slew 5 ps (the library's driver waveform), load 1.44 fF; ngspice 13 to 15 ps" \
        table_ps 14.5 ngspice_ps {13.0 15.0}]
    dict set s arcs $arcs
    set result [::udlibtk::report::fresh_comparison $s tt]
    list [dict get $result checked bend] [dict get $result agreed bend] [expr {[llength [dict get $result entries]] == $before}] \
        [lindex [dict get $result disagree] end]
} -result {2 1 1 {NAND2xp5_ASAP7_75t_R/tt/delay/A-Y@B/fall/bend2: table_ps 14.5, ours 14.03}}

test report-signoff-missing {a missing report.json fails, naming it} -body {
    ::udlibtk::report::signoff_report [file join [scratch report_missing] report.json]
} -returnCodes error -match glob -result {udlibtk diff: sign-off's report */report_missing/report.json is missing (signoff run signoff/udlibtk.toml writes it)}

test report-signoff-garbled {a report.json that is not JSON fails, naming it} -body {
    set path [file join [scratch report_garbled] report.json]
    ::udlibtk::write_atomic $path [string range [::udlibtk::read_file [report_case signoff.json]] 0 400]
    ::udlibtk::report::signoff_report $path
} -returnCodes error -match glob -result {udlibtk diff: */report_garbled/report.json is not JSON: *}

test report-signoff-no-section {a report.json without the reference check fails, naming the section} -body {
    ::udlibtk::report::signoff_report [signoff_variant no_section {{"reference": } {"elsewhere": }}]
} -returnCodes error -match glob -result {udlibtk diff: */report.json: report has no checks.reference.items}

test report-signoff-no-field {an item without ngspice_ps fails, naming the item and the field} -body {
    ::udlibtk::report::signoff_report [signoff_variant no_field {{"ngspice_ps": [14.1, 14.1]} {"ngspice": [14.1, 14.1]}}]
} -returnCodes error -match glob -result {udlibtk diff: */report.json: checks.arcs.items NAND2xp5_ASAP7_75t_R/tt/delay/A-Y@B/fall has no ngspice_ps}

test report-signoff-no-figure {a report.json without a corner's kit median fails, naming the figure} -body {
    ::udlibtk::report::signoff_report [signoff_variant no_figure {{"kit_median_error_ss_plain_pct": 3.5, } {}}]
} -returnCodes error -match glob -result {udlibtk diff: */report.json: report has no figures.kit_median_error_ss_plain_pct}

test report-signoff-garbled-field {a table_ps that is not a number fails, naming the item} -body {
    ::udlibtk::report::signoff_report [signoff_variant garbled_field {{"table_ps": 14.03} {"table_ps": "n/a"}}]
} -returnCodes error -match glob -result {udlibtk diff: */report.json: checks.arcs.items NAND2xp5_ASAP7_75t_R/tt/delay/A-Y@B/fall: table_ps or ngspice_ps is not a number}

test report-main-no-signoff {make diff without sign-off's report fails before anything is read or written} -body {
    set folder [scratch report_main]
    set code [catch {::udlibtk::report::main [list report -out [file join $folder diff.md] -signoff [file join $folder none.json]]} message]
    list $code [string match "udlibtk diff: sign-off's report *none.json is missing*" $message] [file exists [file join $folder diff.md]]
} -result {1 1 0}

# --- the tt median against the kit, a second computation --------------------------------------

# Our tt delay and slew entries against the kit's, found once: the comparison reads every
# shipped tt file that holds a starter cell
proc tt_against_kit {} {
    if {![info exists ::tt_against_kit]} {
        set result [::udlibtk::report::kit_comparison tt]
        set ::tt_against_kit {}
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            lappend ::tt_against_kit {*}[::udlibtk::report::of_kind [dict get $result entries] $table]
        }
    }
    return $::tt_against_kit
}

proc signoff_median {corner} {
    foreach line [split [::udlibtk::read_file [fixture signoff_kit_medians.txt]] \n] {
        if {[lindex $line 0] eq $corner} { return [lindex $line 1] }
    }
    error "no $corner figure in [fixture signoff_kit_medians.txt]"
}

# The entry of our value at a cell, related_pin, table and index
proc tt_entry {cell related table index ours} {
    foreach e [tt_against_kit] {
        set place [lindex $e 0]
        if {[dict get $place cell] eq $cell && [dict get $place related_pin] eq $related
            && [dict get $place table] eq $table && [dict get $place index] eq $index && [lindex $e 2] == $ours} {
            return $e
        }
    }
    error "no tt entry $cell $related $table $index $ours"
}

# The tolerance is 1e-9 percentage points. The diff divides in ps and sign-off does not, which
# leaves differences of about 5e-15 points. The entries next to the middle two differ from them
# by 1.7e-4 and 1.2e-4 points, so a median taken one entry off fails; the middle two differ by
# 1.1e-4 points (report-kit-tt-by-hand), so a median from one of them alone fails too.
# Twice or half the median (5.27 or 1.32 %) fails, and so does the median with rise and fall
# swapped, 21.22 % (report-kit-tt-swapped).
test report-kit-tt-signoff {the diff's tt median of |ours - kit| / |kit| over the delay and slew tables is sign-off's reference median} -body {
    set s [::udlibtk::report::summary [tt_against_kit]]
    set signoff [signoff_median tt]
    list [dict get $s count] [llength [dict get $s against_zero]] [expr {abs([dict get $s median_pct] - $signoff) <= 1e-9}]
} -result {37044 0 1}

test report-kit-tt-by-hand {the tt median by hand from its two middle entries, and the sign of an entry on a negative kit delay} -body {
    # The 18522nd and 18523rd of the 37044 magnitudes, sorted:
    #   FAx1_ASAP7_75t_R CON related_pin B when (A * !CI) cell_rise at (160, 0.72):
    #     ours 45.7, kit 44.5272; (45.7 - 44.5272) / 44.5272 = 1.1728 / 44.5272 = +2.633896 %
    #   FAx1_ASAP7_75t_L SN related_pin B when (!A * !CI) cell_rise at (160, 5.76):
    #     ours 88.7, kit 86.4236; (88.7 - 86.4236) / 86.4236 = 2.2764 / 86.4236 = +2.634003 %
    #   median (2.633896 + 2.634003) / 2 = 2.633949 %, sign-off's 2.6339492 to 7 digits.
    # A negative kit delay keeps the error's sign, since the divisor is |kit|:
    #   AOI22xp5_ASAP7_75t_SL Y related_pin B1 when (!A1 * A2 * B2) cell_fall at (320, 0.36):
    #     ours -2.347, kit -7.42584; (-2.347 + 7.42584) / 7.42584 = 5.07884 / 7.42584 = +68.394148 %
    set first [tt_entry FAx1_ASAP7_75t_R B cell_rise {160 0.72} 45.7]
    set second [tt_entry FAx1_ASAP7_75t_L B cell_rise {160 5.76} 88.7]
    set negative [tt_entry AOI22xp5_ASAP7_75t_SL B1 cell_fall {320 0.36} -2.347]
    set sorted [lsort -real [lmap e [tt_against_kit] {expr {abs([lindex $e 4])}}]]
    set middle [lrange $sorted 18521 18522]
    list [lmap e [list $first $second $negative] {list [lindex $e 1] [lindex $e 2] [format %.6f [lindex $e 4]]}] \
        [expr {$middle eq [list [expr {abs([lindex $first 4])}] [expr {abs([lindex $second 4])}]]}] \
        [expr {abs(2.633949 - [signoff_median tt]) < 1e-6}]
} -result {{{44.5272 45.7 2.633896} {86.4236 88.7 2.634003} {-7.42584 -2.347 68.394148}} 1 1}

test report-kit-tt-swapped {with rise and fall swapped, or the median doubled or halved, the tt median leaves the tolerance} -body {
    # Ours against the kit's table of the other edge: cell_rise against cell_fall, rise_transition
    # against fall_transition, and the reverse; 21.22 % on the committed files.
    set other {cell_rise cell_fall cell_fall cell_rise rise_transition fall_transition fall_transition rise_transition}
    set kit_ps [dict create]
    foreach e [tt_against_kit] { dict set kit_ps [lindex $e 0] [lindex $e 1] }
    set swapped {}
    foreach e [tt_against_kit] {
        set place [lindex $e 0]
        set a [dict get $kit_ps [dict replace $place table [dict get $other [dict get $place table]]]]
        lappend swapped [expr {100.0 * abs([lindex $e 2] - $a) / abs($a)}]
    }
    set signoff [signoff_median tt]
    set median [dict get [::udlibtk::report::summary [tt_against_kit]] median_pct]
    list [format %.2f [::udlibtk::report::median $swapped]] \
        [lmap x [list [::udlibtk::report::median $swapped] [expr {2 * $median}] [expr {$median / 2}]] {expr {abs($x - $signoff) > 1e-9}}]
} -result {21.22 {1 1 1}}

# The report's agreement with sign-off's run, on made-up figures: entries of 2 % and 4 % give a
# median of 3 %
proc agreement_case {figure {matched 2} {agreed 5}} {
    set entries [list [list [dict create table cell_rise] 10 10.2 0.2 2.0] [list [dict create table cell_fall] 10 10.4 0.4 4.0]]
    set kit [dict create]
    set fresh [dict create]
    set signoff [dict create figures [dict create]]
    foreach corner {tt ss ff} {
        dict set kit $corner [dict create entries $entries reference [list $matched 2]]
        dict set fresh $corner [dict create agreed [dict create grid $agreed between 5 bend 1] checked [dict create grid 5 between 5 bend 1]]
        dict set signoff figures $corner [expr {$corner eq "tt" ? $figure : 3.0}]
    }
    return [::udlibtk::report::agreement $kit $fresh $signoff]
}

test report-agreement-median {the kit median must equal sign-off's within 1e-9 percentage points: 1e-10 off holds, 2e-9 off fails in either direction} -body {
    list [agreement_case 3.0000000001] [llength [agreement_case 3.000000002]] [llength [agreement_case 2.999999998]] \
        [lindex [agreement_case 3.000000002] 0]
} -result {{} 1 1 {tt: the kit median here is 3.000000000 %, sign-off's 3.000000002 %}}

test report-agreement-rows {an entry that is none of sign-off's reference rows, or a table_ps that is not our table's, fails} -body {
    list [agreement_case 3.0 1] [lindex [agreement_case 3.0 2 4] 0]
} -result {{{tt: 1 of 2 entries equal one of sign-off's 2 reference rows} {ss: 1 of 2 entries equal one of sign-off's 2 reference rows} {ff: 1 of 2 entries equal one of sign-off's 2 reference rows}} {tt: 4 of 5 grid items' table_ps equal our table}}

test report-fresh-only-corners {a corner of sign-off's arcs items with no kit comparison, such as the scaled one, is set against fresh ngspice only, once, in order of its first item} -body {
    set signoff [dict create arcs [list [dict create name A/tt/delay/A-Y/rise] [dict create name A/tt_0p60/delay/A-Y/rise] \
        [dict create name B/ss/slew/A-Y/fall] [dict create name B/tt_0p60/slew/A-Y/fall] [dict create name C/xx/delay/A-Y/rise]]]
    ::udlibtk::report::fresh_only_corners $signoff
} -result {tt_0p60 xx}

cleanupTests
