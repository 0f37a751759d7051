# study_runs.test: the textbook study's direct runs at other supplies and their file.
source [file join [file dirname [info script]] common.tcl]
source [file join $::root tcl study_runs.tcl]

proc study_file {} { return [::udlibtk::study::default_path] }

# A copy of the study's file under a scratch folder, with its text passed through a command.
proc edited_copy {name command} {
    set text [::udlibtk::read_file [study_file]]
    set out [file join [scratch $name] study_delays.txt]
    ::udlibtk::write_atomic $out [{*}$command $text]
    return $out
}

proc replace_line {n new text} {
    set lines [split $text \n]
    return [join [lreplace $lines $n-1 $n-1 $new] \n]
}

# The number of the study's file's first line that starts with a prefix.
proc line_of {prefix} {
    set lines [split [::udlibtk::read_file [study_file]] \n]
    return [expr {[lsearch -glob $lines "$prefix*"] + 1}]
}

# --- the supply override ------------------------------------------------------------

test study-override-corner-supply {an override of 0.70 V, as 0.70 or 0.7, gives tt's own deck head, points and DC deck} -body {
    set cell NAND2xp5_ASAP7_75t_R
    set none [::udlibtk::characterise::job $cell tt [scratch study_none]]
    set out {}
    foreach vdd_v {0.70 0.7} {
        set job [::udlibtk::characterise::job $cell tt [scratch study_override] "" $vdd_v]
        lappend out [expr {[dict get $job head] eq [dict get $none head]}] \
            [expr {[lmap p [::udlibtk::characterise::points $job] {dict get $p key}]
                eq [lmap p [::udlibtk::characterise::points $none] {dict get $p key}]}] \
            [expr {[::udlibtk::logic::deck $cell R tt {A B} Y $vdd_v] eq [::udlibtk::logic::deck $cell R tt {A B} Y]}]
    }
    set out
} -result {1 1 1 1 1 1}

test study-override-other-supply {an override of 0.55 V sets the first comment, VDD, the input swing and the thresholds of both decks} -body {
    set job [::udlibtk::characterise::job INVx1_ASAP7_75t_R tt [scratch study_055] "" 0.55]
    set block [dict get [lindex [::udlibtk::characterise::points $job] 0] block]
    set logic_deck [::udlibtk::logic::deck INVx1_ASAP7_75t_R R tt A Y 0.55]
    list [lindex [split [dict get $job head] \n] 0] [regexp -line {^\.param vdd=0\.55 } [dict get $job head]] \
        [regexp -line {^alterparam s_A=0\.55$} $block] [regexp {trig v\(A\) val=0\.275 } $block] \
        [dict get $job logic vdd_v] [lindex [split $logic_deck \n] 0] [regexp -line {^Vvdd VDD 0 0\.55$} $logic_deck]
} -result {{* udlibtk characterisation deck: INVx1_ASAP7_75t_R at tt (0.55 V, 25 C)} 1 1 1 0.55 {* udlibtk logic and drive deck: INVx1_ASAP7_75t_R at tt (0.55 V, 25 C)} 1}

test study-override-refused {a supply that is not a positive number of volts is an error naming the argument} -body {
    ::udlibtk::deck::supply_v tt 0.55V
} -returnCodes error -result {udlibtk: vdd_v '0.55V' is not a supply in volts}

# --- the nfet stack -------------------------------------------------------------------

test study-nfet-stack {NAND2xp5's A drives the bottom nfet and B the top in every flavour; INVx1 and BUFx8 have no stack} -body {
    set out {}
    foreach base {NAND2xp5 INVx1 BUFx8} {
        foreach flavour {R L SL} { lappend out [::udlibtk::study::nfet_stack ${base}_ASAP7_75t_$flavour $flavour] }
    }
    set out
} -result {{A bottom B top} {A bottom B top} {A bottom B top} {} {} {} {} {} {}}

# --- the study's file -----------------------------------------------------------------

test study-file-complete {the study's file holds every cell, flavour, arc, table and supply at the 3 x 3 points} -body {
    set entries [::udlibtk::study::load_delays]
    set count [dict create]
    foreach e $entries {
        dict incr count [dict values [dict filter $e key cell flavour related_pin table vdd_v]]
    }
    list [llength $entries] [lsort -unique [dict values $count]] [dict size $count]
} -result {2592 9 288}

test study-tt-agrees {every 0.70 V value of the study's file is the committed tt table's entry to the writer's 4 digits} -body {
    set entries [::udlibtk::study::load_delays]
    lassign [::udlibtk::study::check_tt $entries [study_file]] compared mismatches
    list $compared [join $mismatches \n]
} -result {432 {}}

test study-tt-mismatch-named {a 0.70 V value changed in its fourth digit fails naming the file line} -body {
    set entries [::udlibtk::study::load_delays]
    foreach entry $entries { if {[dict get $entry vdd_v] eq "0.700"} { break } }
    dict set entry value_ps [expr {[dict get $entry value_ps] * 1.002}]
    lassign [::udlibtk::study::check_tt [list $entry] [study_file]] compared mismatches
    list $compared [string match "[study_file]: line [dict get $entry line]: *the committed entry is*" [lindex $mismatches 0]]
} -result {1 1}

test study-garbled-line {a garbled value line fails naming the file and the line} -body {
    set path [edited_copy study_garbled [list replace_line [expr {[line_of "# columns: "] + 5}] \
        "INVx1 R A Y default cell_rise 0.550 5 0.72 1.2.3"]]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result "udlibtk study: */study_garbled/study_delays.txt: line [expr {[line_of "# columns: "] + 5}]: not a value line: 'INVx1 R A Y default cell_rise 0.550 5 0.72 1.2.3'"

test study-truncated-inside-line {a file cut inside a line fails naming the file and the line} -body {
    set path [edited_copy study_cut_inside {apply {{text} { string range $text 0 [expr {[string length $text] / 2}] }}}]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result {udlibtk study: */study_cut_inside/study_delays.txt: line *: * (truncated)}

test study-truncated-at-line {a file cut at a line's end fails naming the line where its end line should stand} -body {
    set path [edited_copy study_cut_line {apply {{text} {
        set lines [split [string trimright $text \n] \n]
        return "[join [lrange $lines 0 99] \n]\n"
    }}}]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result {udlibtk study: */study_cut_line/study_delays.txt: line 101: the file ends before its end line (truncated)}

test study-head-garbled {a head line out of form fails naming the file and the line} -body {
    set path [edited_copy study_head {replace_line 3 "# deck inputs sha256: 12ab"}]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result {udlibtk study: */study_head/study_delays.txt: line 3: expected a deck inputs sha256 line, found '# deck inputs sha256: 12ab'}

# --- the runs' sources -------------------------------------------------------------

test study-sources-recorded {the study's file records ngspice's version and the hash of every source its decks are made from, each as it is now} -body {
    set text [::udlibtk::read_file [study_file]]
    set recorded [dict create]
    foreach {- name hash} [regexp -all -line -inline {^# source sha256: (\S+) ([0-9a-f]{64})$} $text] {
        dict set recorded $name $hash
    }
    set now [dict map {name file} [::udlibtk::study::sources] { ::udlibtk::sha256_file $file }]
    list [dict keys $recorded] [expr {$recorded eq $now}] \
        [regexp -line "^# ngspice: [string map {* \\*} [::udlibtk::ngspice::version]]\$" $text] \
        [llength [::udlibtk::study::load_delays]]
} -result {{templates/char.sp templates/logic.sp corners.tcl tcl/deck.tcl tcl/characterise.tcl tcl/logic.tcl tcl/stimulus.tcl tcl/measure.tcl tcl/ngspice.tcl tcl/netlist.tcl tcl/header.tcl tcl/study_runs.tcl asap7/models/ngspice/7nm_TT.pm asap7/models/osdi/bsimcmg.osdi asap7/netlist/asap7sc7p5t_28_R.sp asap7/netlist/asap7sc7p5t_28_L.sp asap7/netlist/asap7sc7p5t_28_SL.sp} 1 1 2592}

test study-source-changed {a template changed since the runs fails naming it and asking for make study-runs} -body {
    set sources [::udlibtk::study::sources]
    set template [file join [scratch study_template] char.sp]
    ::udlibtk::write_atomic $template "[::udlibtk::read_file [dict get $sources templates/char.sp]].options noinit reltol=1e-2\n"
    dict set sources templates/char.sp $template
    ::udlibtk::study::load_delays "" $sources
} -returnCodes error -match glob -result {udlibtk study: */fits/study_delays.txt: templates/char.sp has changed since the runs were made (sha256 *, now *); run make study-runs}

test study-source-first-named {of two sources that differ from the recorded hashes, the first in the head is named} -body {
    set path [edited_copy study_hashes {apply {{text} {
        foreach name {tcl/ngspice.tcl corners.tcl} {
            regsub -line "^(# source sha256: [string map {. \\.} $name]) \[0-9a-f\]{64}\$" $text "\\1 [string repeat 0 64]" text
        }
        return $text
    }}}]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result "udlibtk study: */study_hashes/study_delays.txt: corners.tcl has changed since the runs were made (sha256 [string repeat 0 64], now *); run make study-runs"

test study-kit-file-changed {a kit netlist recorded with another hash fails naming it by its path under the kit} -body {
    set n [line_of "# source sha256: asap7/netlist/asap7sc7p5t_28_SL.sp "]
    set path [edited_copy study_kit [list replace_line $n "# source sha256: asap7/netlist/asap7sc7p5t_28_SL.sp [string repeat f 64]"]]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result {udlibtk study: */study_kit/study_delays.txt: asap7/netlist/asap7sc7p5t_28_SL.sp has changed since the runs were made (sha256 ffff*, now *); run make study-runs}

test study-ngspice-changed {runs made with another ngspice fail naming both versions} -body {
    set path [edited_copy study_ngspice [list replace_line 4 "# ngspice: ** ngspice-44 : Circuit level simulation program"]]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result {udlibtk study: */study_ngspice/study_delays.txt: the runs were made with '** ngspice-44 : Circuit level simulation program', ngspice is now '** ngspice-45 *'; run make study-runs}

test study-source-line-missing {a head without one source's line fails naming the line where it should stand} -body {
    set path [edited_copy study_no_source [list replace_line [line_of "# source sha256: tcl/header.tcl "] \
        "# source sha256: tcl/other.tcl [string repeat 0 64]"]]
    ::udlibtk::study::load_delays $path
} -returnCodes error -match glob -result "udlibtk study: */study_no_source/study_delays.txt: line [line_of {# source sha256: tcl/header.tcl }]: expected the source sha256 line of tcl/header.tcl, found '# source sha256: tcl/other.tcl 0000*'"

test study-file-missing {a missing file is an error naming it} -body {
    ::udlibtk::study::load_delays [file join [scratch study_missing] study_delays.txt]
} -returnCodes error -match glob -result {udlibtk study: */study_missing/study_delays.txt is missing or unreadable (make study-runs writes it)}

cleanupTests
