# scalecheck.test: the scale command, the scaled library and the scaled-table check.
source [file join [file dirname [info script]] common.tcl]

set S ::udlibtk::scale
set C ::udlibtk::scalecheck

# --- the bound ----------------------------------------------------------------------------

test scalecheck-share-past-5pct {an entry just past 5% of a 100 ps direct value misses; just inside it does not} -body {
    list [expr {[${C}::share 105.01 100.0] > 1.0}] [expr {[${C}::share 104.99 100.0] > 1.0}] \
        [expr {[${C}::share 94.99 100.0] > 1.0}]
} -result {1 0 1}

test scalecheck-share-past-2ps {below 40 ps the bound is 2 ps: 2.01 ps off a 10 ps value misses, 1.99 ps does not} -body {
    list [expr {[${C}::share 12.01 10.0] > 1.0}] [expr {[${C}::share 11.99 10.0] > 1.0}] \
        [expr {[${C}::share 7.99 10.0] > 1.0}] [format %.4f [${C}::share -1.5 0.4]]
} -result {1 0 1 0.9500}

test scalecheck-worst-both-orders {the worst of two unequal errors is found in either order} -body {
    set a [dict create error 0.8 slew_ps 5]
    set b [dict create error 1.3 slew_ps 320]
    list [dict get [${C}::worst_of [list $a $b]] slew_ps] [dict get [${C}::worst_of [list $b $a]] slew_ps]
} -result {320 320}

# --- the scale command ----------------------------------------------------------------------

test scalecheck-supply-range {a supply just outside 0.55 to 0.80 V is refused, naming the range; the ends are taken} -body {
    set out {}
    foreach v {0.5499 0.8001 0.55 0.80} {
        lappend out [catch {${S}::check_supply $v} m] $m
    }
    set out
} -result {1 {udlibtk scale: -vdd 0.5499 V lies outside the model's range, 0.55 to 0.80 V} 1 {udlibtk scale: -vdd 0.8001 V lies outside the model's range, 0.55 to 0.80 V} 0 0.550 0 0.800}

test scalecheck-command-range {udlibtk scale refuses a supply outside the range before it reads anything} -body {
    set d [scratch scale_range]
    udlibtk scale -lib [file join $::root liberty tt INVx1_ASAP7_75t_R.lib] -vdd 0.5 -out [file join $d x.lib]
} -returnCodes error -result {udlibtk scale: -vdd 0.5 V lies outside the model's range, 0.55 to 0.80 V}

test scalecheck-scaled-entry-hand {one entry of a committed scaled file by hand: NAND2xp5 SL A with B high, cell_fall at 320 ps and 0.72 fF (DR-31's entry, -0.90 ps at 0.70 V), from the tt entry, the fit's model values and t50} -body {
    set cell NAND2xp5_ASAP7_75t_SL
    set fit [${S}::load_fit SL [${S}::fit_path SL] 0]
    set key [list $cell Y A B]
    set base_ps [${S}::base_entry [lindex [${S}::library_arcs [file join $::root liberty tt $cell.lib]] 0] cell_fall 320 0.72]
    set m70 [lindex [dict get $fit model $key 0.700 cell_fall] 43]
    set m60 [lindex [dict get $fit model $key 0.600 cell_fall] 43]
    # The input rises for a falling output; t50 of the header's waveform at 320 ps by hand:
    # the 50% crossing between its points at 0.437223 (136 ps) and 0.533203 (172 ps)
    set t50 [expr {136.0 + (0.5 - 0.437223) / (0.533203 - 0.437223) * 36.0}]
    set hand [::udlibtk::liberty::num [expr {($base_ps + $t50) * $m60 / $m70 - $t50}]]
    set tree [::udlibtk::liberty::read_lib [file join $::root liberty tt_0p60 $cell.lib]]
    set pin [lindex [::udlibtk::liberty::groups [lindex [::udlibtk::liberty::groups $tree cell] 0] pin Y] 0]
    foreach g [::udlibtk::liberty::groups $pin timing] {
        if {[::udlibtk::liberty::attr $g related_pin] eq "A" && [::udlibtk::liberty::attr $g when ""] eq "B"} {
            set rows [::udlibtk::liberty::rows [::udlibtk::liberty::complex [lindex [::udlibtk::liberty::groups $g cell_fall] 0] values]]
        }
    }
    list [expr {$base_ps < 0}] [expr {$hand == [lindex $rows 6 1]}] [expr {[lindex $rows 6 1] > 5.0}]
} -result {1 1 1}

test scalecheck-default-greatest {a scaled default group is the entry-wise greatest of its pin's state groups} -body {
    set tree [::udlibtk::liberty::read_lib [file join $::root liberty tt_0p60 NAND2xp5_ASAP7_75t_R.lib]]
    set pin [lindex [::udlibtk::liberty::groups [lindex [::udlibtk::liberty::groups $tree cell] 0] pin Y] 0]
    set states {}
    foreach g [::udlibtk::liberty::groups $pin timing] {
        if {[::udlibtk::liberty::attr $g related_pin] ne "B"} { continue }
        set rows [::udlibtk::liberty::rows [::udlibtk::liberty::complex [lindex [::udlibtk::liberty::groups $g rise_transition] 0] values]]
        if {[::udlibtk::liberty::attr $g when ""] eq ""} { set default $rows } else { lappend states $rows }
    }
    expr {[llength $states] == 1 && $default eq [lindex $states 0]}
} -result 1

test scalecheck-header-voltages {the scaled header's voltage fields and operating conditions are at 0.60 V, and no 0.7 is left} -body {
    set text [::udlibtk::read_file [file join $::root liberty tt_0p60 INVx1_ASAP7_75t_R.lib]]
    list [regexp {voltage_map \(VDD, 0.6\);} $text] [regexp {nom_voltage : 0.6;} $text] \
        [regexp {operating_conditions \(PVT_0P6V_25C\) \{\s+process : 1;\s+temperature : 25;\s+voltage : 0.6;} $text] \
        [regexp {default_operating_conditions : PVT_0P6V_25C;} $text] \
        [regexp {vil : 0;\s+vih : 0.6;\s+vimin : 0;\s+vimax : 0.6;} $text] \
        [regexp {vol : 0;\s+voh : 0.6;\s+vomin : 0;\s+vomax : 0.6;} $text] [regexp {\m0\.7\M} $text] \
        [regexp {library \(udlibtk_INVx1_ASAP7_75t_R_tt_0p60\)} $text]
} -result {1 1 1 1 1 1 0 1}

test scalecheck-stamp {the first comment names scale, the fit file's hash, the check's and the body's digest} -body {
    set path [file join $::root liberty tt_0p60 INVx1_ASAP7_75t_R.lib]
    set banner [::udlibtk::liberty::banner [::udlibtk::read_file $path]]
    list [regexp "scale fit: fits/scale_R.txt sha256 [::udlibtk::sha256_file [${S}::fit_path R]]" $banner] \
        [regexp "scale check: fits/scalecheck_R.txt sha256 [::udlibtk::sha256_file [${C}::results_path R]]" $banner] \
        [::udlibtk::stamp::check_body $path]
} -result {1 1 scale}

test scalecheck-edited-refused {a committed scaled file changed by hand fails the body check that make test runs} -body {
    set d [scratch scale_edited]
    set text [::udlibtk::read_file [file join $::root liberty tt_0p60 INVx1_ASAP7_75t_R.lib]]
    set at [string first "cell_rise (" $text]
    regexp -start $at {values \( \\\n"([0-9.]+),} $text -> entry
    set k [string first "\"$entry," $text $at]
    set text [string replace $text $k+1 [expr {$k + [string length $entry]}] [expr {$entry * 1.1}]]
    ::udlibtk::write_atomic [file join $d x.lib] $text
    ::udlibtk::stamp::check_body [file join $d x.lib]
} -returnCodes error -match glob -result {udlibtk: */x.lib: its body no longer matches the sha256 its first comment records (it was changed after udlibtk scale wrote it)}

test scalecheck-fit-missing {a missing fit file fails, naming it} -body {
    set d [scratch scale_fit_missing]
    udlibtk scale -lib [file join $::root liberty tt INVx1_ASAP7_75t_R.lib] -vdd 0.60 -out [file join $d x.lib] \
        -fit [file join $d nofit.txt]
} -returnCodes error -match glob -result {udlibtk scale: */nofit.txt is missing or unreadable (make scale-fit writes it)}

test scalecheck-fit-garbled {a fit file with a garbled model value fails, naming the file and line} -body {
    set d [scratch scale_fit_garbled]
    set text [::udlibtk::read_file [${S}::fit_path R]]
    set text [regsub {(model INVx1_ASAP7_75t_R Y A default 0\.600 cell_rise )[0-9.]+} $text {\1x.5}]
    ::udlibtk::write_atomic [file join $d scale_R.txt] $text
    udlibtk scale -lib [file join $::root liberty tt INVx1_ASAP7_75t_R.lib] -vdd 0.60 -out [file join $d x.lib] \
        -fit [file join $d scale_R.txt]
} -returnCodes error -match glob -result {udlibtk scale: */scale_R.txt: line *: 'x.5' is not a number}

test scalecheck-other-fit {a fit file of another flavour is refused, naming it} -body {
    set d [scratch scale_other_fit]
    udlibtk scale -lib [file join $::root liberty tt INVx1_ASAP7_75t_L.lib] -vdd 0.60 -out [file join $d x.lib] \
        -fit [${S}::fit_path R]
} -returnCodes error -match glob -result {udlibtk scale: */scale_R.txt: line *: a device of flavour R in the fit file of L}

test scalecheck-left-out-refused {a cell with a table that the committed check finds over the bound is refused, naming its worst miss} -body {
    set cell ""
    foreach f {R L SL} {
        foreach lib [${S}::libraries $f] {
            set c [file rootname [file tail $lib]]
            if {$cell eq "" && [llength [${C}::cell_misses $c]]} { set cell $c; set base $lib }
        }
    }
    if {$cell eq ""} { error "no cell is left out; this test needs one" }
    set d [scratch scale_left_out]
    catch {udlibtk scale -lib $base -vdd 0.60 -out [file join $d x.lib]} m
    list [string match "udlibtk scale: $cell is left out of every scaled library: * of the bound*" $m] [file exists [file join $d x.lib]]
} -result {1 0}

test scalecheck-left-out-listed {every cell that the committed check leaves out has no scaled file and stands on the open list with its present row; every other cell has its file} -body {
    set rows [lmap r [::udlibtk::pending::read_rows [file join $::root signoff pending]] {lindex $r 0}]
    set bad {}
    foreach f {R L SL} {
        foreach lib [${S}::libraries $f] {
            set cell [file rootname [file tail $lib]]
            set file_exists [file exists [file join $::root liberty tt_0p60 $cell.lib]]
            set left [expr {[llength [${C}::cell_misses $cell]] > 0}]
            set row [expr {"udlibtk:liberty:$cell/tt_0p60/present" in $rows}]
            if {$left != !$file_exists || $left != $row} { lappend bad "$cell: left out $left, file $file_exists, row $row" }
        }
    }
    set bad
} -result {}

# --- the results file ------------------------------------------------------------------------

proc damaged_results {name change} {
    set d [scratch scalecheck_results_$name]
    set path [file join $d scalecheck_R.txt]
    ::udlibtk::write_atomic $path [{*}$change [::udlibtk::read_file [::udlibtk::scalecheck::results_path R]]]
    return $path
}

foreach {name change pattern} {
    truncated {apply {{t} {string range $t 0 end-3}}} {*: the file ends inside a line (truncated)}
    no-end {apply {{t} {regsub {# end: \d+ tables\n} $t {}}}} {*: the file ends before its end line (truncated)}
    garbled {apply {{t} {regsub {(table INVx1_ASAP7_75t_R Y A default cell_rise 0\.600 worst=)[0-9.]+} $t {\1x.5}}}} {*: line *: not a line of the results file: *}
    twice {apply {{t} {regsub {(table INVx1_ASAP7_75t_R Y A default cell_rise 0\.600 [^\n]*\n)} $t {\1\1}}}} {*: line *: the table INVx1_ASAP7_75t_R Y A default cell_rise 0.600 again}
    other-fit {apply {{t} {regsub {(# sha256 fits/scale_R.txt )[0-9a-f]} $t {\1z}}}} {*: line 4: expected the SHA-256 of the present fit file, found *}
    recount {apply {{t} {regsub {# end: \d+ tables} $t {# end: 1 tables}}}} {*: the end line counts 1 tables, the file holds *}
} {
    test scalecheck-results-$name "a results file with one fault ($name) fails naming the file and what" -body [list apply {{name change} {
        ${::C}::load_results R [damaged_results $name $change]
    }} $name $change] -returnCodes error -match glob -result $pattern
}

test scalecheck-results-missing {a missing results file fails, naming what writes it} -body {
    ${C}::load_results R [file join [scratch scalecheck_none] scalecheck_R.txt]
} -returnCodes error -match glob -result {udlibtk scalecheck: */scalecheck_R.txt is missing or unreadable (make scalecheck-full writes it)}

test scalecheck-results-hand {one committed check error by hand: INVx1 R cell_rise at 0.60 V at its committed worst point, from the tt entry, the fit's model values, t50 and the study's direct run of the same deck} -body {
    set results [${C}::load_results R]
    foreach t [dict get $results tables] {
        if {[dict get $t cell] eq "INVx1_ASAP7_75t_R" && [dict get $t table] eq "cell_rise" && [dict get $t vdd_v] eq "0.600"} { set row $t }
    }
    set arc [lindex [${S}::library_arcs [file join $::root liberty tt INVx1_ASAP7_75t_R.lib]] 0]
    lassign [dict get $arc tables cell_rise] index_1 index_2
    set i [lsearch -exact -real $index_1 [dict get $row slew_ps]]
    set j [lsearch -exact -real $index_2 [dict get $row load_ff]]
    set fit [${S}::load_fit R [${S}::fit_path R] 0]
    set key {INVx1_ASAP7_75t_R Y A default}
    set k [expr {$i * 7 + $j}]
    set m70 [lindex [dict get $fit model $key 0.700 cell_rise] $k]
    set m60 [lindex [dict get $fit model $key 0.600 cell_rise] $k]
    set t50 [${S}::t50_ps [::udlibtk::header::load R tt] fall [dict get $row slew_ps]]
    set base [lindex [dict get $arc tables cell_rise] 2 $i $j]
    set scaled [expr {($base + $t50) * $m60 / $m70 - $t50}]
    set direct [dict get $row direct_ps]
    set error [expr {abs($scaled - $direct) / max(0.05 * $direct, 2.0)}]
    list [expr {abs($scaled - [dict get $row scaled_ps]) < 1e-3}] [expr {abs($error - [dict get $row worst]) < 1e-3}]
} -result {1 1}

# --- CI's sample -------------------------------------------------------------------------

proc sample_table {worst {sample ""}} {
    if {$sample eq ""} { set sample $worst }
    return [dict create cell INVx1_ASAP7_75t_SL pin Y related A when default table cell_rise vdd_v 0.600 \
        worst $worst entries 49 slew_ps 5 load_ff 0.72 scaled_ps 10 direct_ps 10 \
        sample $sample sample_slew_ps 5 sample_load_ff 0.72]
}
proc committed_of {t} { return [dict create [dict filter $t key cell pin related when table vdd_v] $t] }

test scalecheck-judge-written-miss {a written sample table just over the bound fails; just under it passes} -body {
    set over [sample_table 1.0001]
    set under [sample_table 0.9999]
    list [llength [${C}::judge_sample INVx1_ASAP7_75t_SL 1 {} [list $over] [committed_of $over]]] \
        [llength [${C}::judge_sample INVx1_ASAP7_75t_SL 1 {} [list $under] [committed_of $under]]]
} -result {1 0}

test scalecheck-judge-required-left-out {a required sample cell left out fails even with its misses listed} -body {
    set t [sample_table 1.5]
    ${C}::judge_sample INVx1_ASAP7_75t_SL 0 [list $t] [list $t] [committed_of $t]
} -result {{INVx1_ASAP7_75t_SL is left out of the scaled library; the sample's INVx1, NAND2xp5, AOI22xp5 must be written}}

test scalecheck-judge-left-out-passing {a cell left out while no table of it misses fails} -body {
    set t [dict replace [sample_table 0.5] cell BUFx8_ASAP7_75t_SL]
    ${C}::judge_sample BUFx8_ASAP7_75t_SL 0 {} [list $t] [committed_of $t]
} -result {{BUFx8_ASAP7_75t_SL is left out of the scaled library, but the committed check finds no table of it that misses}}

test scalecheck-judge-stale {a sample result other than the committed one fails, either way round} -body {
    set now [sample_table 0.5 0.5]
    set was [sample_table 0.5 0.6]
    list [${C}::judge_sample INVx1_ASAP7_75t_SL 1 {} [list $now] [committed_of $was]] \
        [llength [${C}::judge_sample INVx1_ASAP7_75t_SL 1 {} [list $was] [committed_of $now]]]
} -result {{{INVx1_ASAP7_75t_SL Y A default cell_rise 0.600: the sample's worst is 0.5000 at 5 ps, 0.72 fF, the committed check's 0.6000 at 5 ps, 0.72 fF}} 1}

test scalecheck-off-points {at 0.55 V the check takes every point off the anchors, and the sample those at positions 2, 6 and 7 of both axes} -body {
    set job [${C}::job INVx1_ASAP7_75t_R 0.55]
    set all [lmap p [${C}::points $job 0.55] {list [dict get $p i1] [dict get $p i2]}]
    set sample [lmap p [${C}::points $job 0.55 {{A {}}}] {list [dict get $p i1] [dict get $p i2]}]
    set at_60 [llength [${C}::points $job 0.60]]
    list [llength $all] [expr {{0 0} in $all || {3 6} in $all}] [lsort $sample] $at_60
} -result {40 0 {{1 1} {1 5} {1 6} {5 1} {5 5} {5 6} {6 1} {6 5}} 49}

# --- the planted fault -------------------------------------------------------------------

test scalecheck-fault-sl-uses-r-threshold {with SL given R's fitted threshold, the fault arcs fitted afresh miss the bound at 0.60 V, as sign-off's fault check requires} -body {
    set copy [scratch scale_fault]
    foreach f [exec git -C $::root ls-files] {
        file mkdir [file join $copy [file dirname $f]]
        file copy -force [file join $::root $f] [file join $copy $f]
    }
    exec git -C $copy init -q
    exec git -C $copy apply [file join $::root tests faults sl_uses_r_threshold.patch]
    set cache [expr {[info exists ::env(UDLIBTK_CACHE)] && $::env(UDLIBTK_CACHE) ne "" ? $::env(UDLIBTK_CACHE) : [file join $::root build cache]}]
    set rc [with_env UDLIBTK_CACHE [file normalize $cache] {
        catch {exec make -C $copy --no-print-directory ivtables scale-fault-check 2>@1} out
    }]
    list $rc [regexp {the scaled tables miss at 0\.60 V} $out] \
        [regexp {fault arcs at 0\.60 V: 16 tables, worst ([0-9.]+) of the bound} $out -> worst] [expr {$worst > 1.0}]
} -result {1 1 1 1}

cleanupTests
