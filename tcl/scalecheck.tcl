# scalecheck.tcl: the scaled tables against direct ngspice at supplies the fit never saw.

if {![info exists ::udlibtk::root]} {
    source [file join [file dirname [file normalize [info script]]] udlibtk.tcl]
}

namespace eval ::udlibtk::scalecheck {
    # Every grid point at these supplies; at the anchors' supplies only points off the anchors
    variable grid_vdd_v {0.60 0.65 0.75}
    variable off_vdd_v {0.55 0.80}
    # At the anchors' supplies every point off the anchors' 1-based positions; the sample takes
    # those whose positions on both axes are among sample_positions, the last row and column too
    variable anchor_positions {1 4 7}
    variable sample_positions {2 6 7}
    # The fixed sample that CI checks in every flavour: base -> arcs {related side-state}
    variable sample {
        INVx1 {{A {}}}
        NAND2xp5 {{A {B 1}} {B {A 1}}}
        AOI22xp5 {{A1 {A2 1 B1 0 B2 0}}}
        BUFx8 {{A {}}}
    }
    # The planted fault's arcs: their cells must stay in the scaled library, or the fault has
    # nothing to fail and the check nothing to gate
    variable required {INVx1 NAND2xp5 AOI22xp5}
    # The planted fault's arcs, fitted afresh in SL: {base output related side-state}
    variable fault_arcs {
        {INVx1 Y A {}} {NAND2xp5 Y A {B 1}} {NAND2xp5 Y B {A 1}} {AOI22xp5 Y A1 {A2 1 B1 0 B2 0}}
    }
    variable fault_flavour SL
}

# --- direct runs ------------------------------------------------------------------------

proc ::udlibtk::scalecheck::rundir {cell vdd_v} {
    set tag [string map {. p} [::udlibtk::study::supply_text $vdd_v]]
    return [file join $::udlibtk::root build run scalecheck tt_${tag}_$cell]
}

proc ::udlibtk::scalecheck::job {cell vdd_v} {
    return [::udlibtk::characterise::job $cell tt [rundir $cell $vdd_v] "" $vdd_v]
}

# The points of a job that the check takes at a supply: every grid point, or at an anchor
# supply every point off the anchors (with only, those at the sample's positions). only, if
# given, keeps the runs of those arcs: a list of {related state} pairs, state as logic gives it.
proc ::udlibtk::scalecheck::points {job vdd_v {only ""}} {
    variable off_vdd_v
    variable anchor_positions
    variable sample_positions
    set off [expr {[lsearch -exact -real $off_vdd_v $vdd_v] >= 0}]
    set anchors [lmap k $anchor_positions {expr {$k - 1}}]
    set chosen [lmap k $sample_positions {expr {$k - 1}}]
    set out {}
    foreach p [::udlibtk::characterise::points $job] {
        set i1 [dict get $p i1]
        set i2 [dict get $p i2]
        if {$off && $i1 in $anchors && $i2 in $anchors} { continue }
        if {$off && $only ne "" && ($i1 ni $chosen || $i2 ni $chosen)} { continue }
        if {$only ne ""} {
            set run [dict get $p run]
            set state [lsort -stride 2 [dict get $run state]]
            set hit 0
            foreach arc $only {
                lassign $arc related arc_state
                if {$related eq [dict get $run input] && [lsort -stride 2 $arc_state] eq $state} { set hit 1 }
            }
            if {!$hit} { continue }
        }
        lappend out $p
    }
    return $out
}

# Run the points of a cell at a supply that are not cached, one looped deck a start, in the
# cell's own run folder. Returns {simulated points}.
proc ::udlibtk::scalecheck::run_cell {cell vdd_v {only ""}} {
    set job [job $cell $vdd_v]
    set points [points $job $vdd_v $only]
    set names {}
    foreach p $points {
        if {[dict get $p start name] ni $names} { lappend names [dict get $p start name] }
    }
    set simulated 0
    set label "$cell at [::udlibtk::study::supply_text $vdd_v] V"
    foreach name $names {
        set of_start [lmap p $points {expr {[dict get $p start name] eq $name ? $p : [continue]}}]
        set folder [expr {$name eq "op" ? "tran" : "tran_$name"}]
        incr simulated [::udlibtk::characterise::run_points [::udlibtk::characterise::head_of $job [lindex $of_start 0]] \
            $of_start [file join [rundir $cell $vdd_v] $folder] $label]
    }
    return [list $simulated [llength $points]]
}

# --- one cell ---------------------------------------------------------------------------

# The direct entries of a cell at a supply, from the cache: {deck entries}. deck is a dict
# {cell vdd_v sha256 points}, sha256 that of the deck inputs of the points as anchors hash
# them; entries a list of dicts {pin related when table i1 i2 slew_ps load_ff value_ps}, when
# as the fit file writes it. A point not cached is an error.
proc ::udlibtk::scalecheck::direct_entries {cell vdd_v {only ""}} {
    set job [job $cell $vdd_v]
    set points [points $job $vdd_v $only]
    if {[llength $points] == 0} { error "udlibtk scalecheck: $cell at $vdd_v V has no point to check" }
    set at "udlibtk scalecheck: $cell at [::udlibtk::study::supply_text $vdd_v] V"
    set values [dict create]
    foreach p $points {
        if {![::udlibtk::cache::has point [dict get $p key]]} {
            error "$at: point [dict get $p pid] ([dict get $p slew_ps] ps, [dict get $p load_ff] fF) is not cached; run its direct runs first"
        }
        dict set values [dict get $p pid] [::udlibtk::characterise::point_values $job $p]
    }
    lassign [::udlibtk::characterise::slower_start $points $values] firsts merged
    set entries {}
    foreach p $firsts {
        set run [dict get $p run]
        foreach pin [dict keys [dict get $run outputs]] {
            foreach table $::udlibtk::scale::tables {
                lappend entries [dict create pin $pin related [dict get $run input] \
                    when [::udlibtk::study::when_text [dict get $run state]] table $table \
                    i1 [dict get $p i1] i2 [dict get $p i2] slew_ps [dict get $p slew_ps] load_ff [dict get $p load_ff] \
                    value_ps [dict get $merged [dict get $p pid] $pin $table]]
            }
        }
    }
    set deck [dict create cell $cell vdd_v [::udlibtk::study::supply_text $vdd_v] \
        sha256 [::udlibtk::sha256 [::udlibtk::anchors::deck_inputs_text $job $points]] points [llength $points]]
    return [list $deck $entries]
}

# The model of an arc at a supply at grid points {i1 i2 ...}: "i1 i2" -> table -> value, from
# the fit file where it holds that supply, else integrated from the arc's terms.
proc ::udlibtk::scalecheck::model_at {fit model vdd_v grid} {
    set key [::udlibtk::scale::arc_key $model]
    set at [format %.3f $vdd_v]
    lassign [dict get $model tables cell_rise] index_1 index_2
    set out [dict create]
    foreach {i j} $grid {
        if {[dict exists $out "$i $j"]} { continue }
        if {[dict exists $fit model $key $at]} {
            foreach table $::udlibtk::scale::tables {
                dict set out "$i $j" $table [lindex [dict get $fit model $key $at $table] [expr {$i * [llength $index_2] + $j}]]
            }
            continue
        }
        set v [::udlibtk::scale::point_values $model [dict get $fit arcs $key terms] \
            [lindex $index_1 $i] [lindex $index_2 $j] $vdd_v]
        foreach table $::udlibtk::scale::tables { dict set out "$i $j" $table [dict get $v $table] }
    }
    return $out
}

# An entry's error as a share of the bound: 5% or 2 ps, whichever is larger.
proc ::udlibtk::scalecheck::share {scaled_ps direct_ps} {
    return [expr {abs($scaled_ps - $direct_ps) / max(0.05 * abs($direct_ps), 2.0)}]
}

# The worst of a table's entries, kept as the first of equal ones: each a dict with error.
proc ::udlibtk::scalecheck::worst_of {entries} {
    set worst ""
    foreach e $entries {
        if {$worst eq "" || [dict get $e error] > [dict get $worst error]} { set worst $e }
    }
    return $worst
}

# A cell's tables against direct runs at each supply: {decks tables}. tables is a list of
# dicts {cell pin related when table vdd_v worst entries slew_ps load_ff scaled_ps direct_ps}
# in the library's order, then by supply. fit is the flavour's loaded fit file; model is
# integrated with its terms. only keeps the runs of some arcs, as points takes it.
proc ::udlibtk::scalecheck::check_cell {cell supplies fit {only ""}} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} { error "udlibtk scalecheck: '$cell' is not a full ASAP7 cell name" }
    set lib [file join $::udlibtk::root liberty tt $cell.lib]
    set arcs [dict create]
    foreach a [::udlibtk::scale::library_arcs $lib] { dict set arcs [::udlibtk::scale::arc_key $a] $a }
    set header [::udlibtk::header::load $flavour tt]
    set devices ""
    set decks {}
    set by_table [dict create]
    foreach vdd_v $supplies {
        lassign [direct_entries $cell $vdd_v $only] deck entries
        lappend decks $deck
        set by_arc [dict create]
        foreach e $entries {
            dict lappend by_arc [list $cell [dict get $e pin] [dict get $e related] [dict get $e when]] $e
        }
        dict for {key arc_entries} $by_arc {
            if {![dict exists $arcs $key]} { error "udlibtk scalecheck: the direct runs of $cell have an arc $key that its tt library lacks" }
            if {![dict exists $fit arcs $key]} { error "udlibtk scalecheck: the fit file of $flavour has no arc $key" }
            set arc [dict get $arcs $key]
            if {$devices eq ""} { set devices [::udlibtk::scale::devices $flavour] }
            set model [::udlibtk::scale::arc_model $arc $devices]
            set grid {}
            foreach e $arc_entries { lappend grid [dict get $e i1] [dict get $e i2] }
            set base [model_at $fit $model $::udlibtk::scale::base_vdd_v $grid]
            set at [model_at $fit $model $vdd_v $grid]
            set sense [dict get $fit arcs $key sense]
            foreach e $arc_entries {
                dict with e {}
                set ij "$i1 $i2"
                set t50 [::udlibtk::scale::t50_ps $header [::udlibtk::scale::input_edge $sense $table] $slew_ps]
                set base_ps [::udlibtk::scale::base_entry $arc $table $slew_ps $load_ff]
                set scaled [::udlibtk::scale::scaled_entry $table $base_ps [dict get $base $ij $table] [dict get $at $ij $table] \
                    $t50 "[::udlibtk::scale::arc_name $arc] $table at $slew_ps ps, $load_ff fF, $vdd_v V"]
                dict set e scaled_ps $scaled
                dict set e error [share $scaled $value_ps]
                dict lappend by_table [list {*}$key $table [::udlibtk::study::supply_text $vdd_v]] $e
            }
        }
    }
    # The sample's worst too: at an anchor supply only its positions count
    variable off_vdd_v
    variable sample_positions
    set chosen [lmap k $sample_positions {expr {$k - 1}}]
    set tables {}
    dict for {id table_entries} $by_table {
        lassign $id c pin related when table vdd_v
        set w [worst_of $table_entries]
        set in_sample $table_entries
        if {[lsearch -exact -real $off_vdd_v $vdd_v] >= 0} {
            set in_sample [lmap e $table_entries {expr {[dict get $e i1] in $chosen && [dict get $e i2] in $chosen ? $e : [continue]}}]
        }
        set ws [worst_of $in_sample]
        lappend tables [dict create cell $c pin $pin related $related when $when table $table vdd_v $vdd_v \
            worst [dict get $w error] entries [llength $table_entries] slew_ps [dict get $w slew_ps] \
            load_ff [dict get $w load_ff] scaled_ps [dict get $w scaled_ps] direct_ps [dict get $w value_ps] \
            sample [dict get $ws error] sample_slew_ps [dict get $ws slew_ps] sample_load_ff [dict get $ws load_ff]]
    }
    return [list $decks $tables]
}

# --- the results file -------------------------------------------------------------------

namespace eval ::udlibtk::scalecheck {
    variable flavours {R L SL}
}

proc ::udlibtk::scalecheck::results_path {flavour} {
    return [file join $::udlibtk::root fits scalecheck_$flavour.txt]
}

proc ::udlibtk::scalecheck::cell_folder {} {
    return [file join $::udlibtk::root build scalecheck cells]
}

proc ::udlibtk::scalecheck::supplies {} {
    variable grid_vdd_v
    variable off_vdd_v
    return [concat $grid_vdd_v $off_vdd_v]
}

proc ::udlibtk::scalecheck::title {flavour} {
    return "# Generated by make scalecheck-full (tcl/scalecheck.tcl) for flavour $flavour; do not edit."
}

proc ::udlibtk::scalecheck::supplies_line {} {
    variable grid_vdd_v
    variable off_vdd_v
    variable anchor_positions
    return "# supplies: every grid point at [join $grid_vdd_v ,] V; at [join $off_vdd_v ,] V every point off positions [join $anchor_positions ,] of both axes"
}

proc ::udlibtk::scalecheck::fit_line {flavour} {
    set path [::udlibtk::scale::fit_path $flavour]
    return "# sha256 fits/[file tail $path] [::udlibtk::sha256_file $path]"
}

proc ::udlibtk::scalecheck::deck_line {deck} {
    dict with deck {}
    return "deck $cell $vdd_v sha256 $sha256 points $points"
}

proc ::udlibtk::scalecheck::table_line {t} {
    dict with t {}
    return [format "table %s %s %s %s %s %s worst=%.4f entries=%d at=%s,%s scaled=%.4f direct=%.4f sample=%.4f at=%s,%s" \
        $cell $pin $related $when $table $vdd_v $worst $entries $slew_ps $load_ff $scaled_ps $direct_ps \
        $sample $sample_slew_ps $sample_load_ff]
}

# One cell's lines, for the gather: its fit line, decks and tables.
proc ::udlibtk::scalecheck::write_cell {cell path} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} { error "udlibtk scalecheck: '$cell' is not a full ASAP7 cell name" }
    file mkdir [file dirname $path]
    ::udlibtk::output_for scalecheck $path {}
    set fit [::udlibtk::scale::load_fit $flavour]
    lassign [check_cell $cell [supplies] $fit] decks tables
    set lines [list [fit_line $flavour] {*}[lmap d $decks {deck_line $d}] {*}[lmap t $tables {table_line $t}]]
    ::udlibtk::write_atomic $path "[join $lines \n]\n"
    return $tables
}

# Every cell of a flavour from the cell folder into its results file, in the list's order.
proc ::udlibtk::scalecheck::write_results {flavour {path ""}} {
    if {$path eq ""} { set path [results_path $flavour] }
    ::udlibtk::output_for scalecheck $path {}
    set fit_line [fit_line $flavour]
    set body {}
    set count 0
    foreach lib [::udlibtk::scale::libraries $flavour] {
        set cell [file rootname [file tail $lib]]
        set cell_path [file join [cell_folder] $cell.txt]
        if {![file readable $cell_path]} { error "udlibtk scalecheck: no check of $cell ($cell_path); run make scalecheck-full" }
        set lines [split [string trimright [::udlibtk::read_file $cell_path] \n] \n]
        if {[lindex $lines 0] ne $fit_line} { error "udlibtk scalecheck: $cell_path was checked against another fit file; run make scalecheck-full" }
        foreach line [lrange $lines 1 end] {
            lappend body $line
            if {[string match "table *" $line]} { incr count }
        }
    }
    set head [list [title $flavour] "# commit: [::udlibtk::commit]" "# ngspice: [::udlibtk::ngspice::version]" \
        $fit_line [supplies_line]]
    ::udlibtk::write_atomic $path "[join [concat $head $body [list "# end: $count tables"]] \n]\n"
    return $count
}

# A flavour's results file, checked whole: a dict {commit decks tables}, decks a list of
# dicts {cell vdd_v sha256 points}, tables a list of the table dicts. A line out of form, a
# table twice, a fit file other than the present one, or a missing end is an error naming the
# file and the line.
proc ::udlibtk::scalecheck::load_results {flavour {path ""}} {
    if {$path eq ""} { set path [results_path $flavour] }
    if {![file readable $path]} { error "udlibtk scalecheck: $path is missing or unreadable (make scalecheck-full writes it)" }
    set text [::udlibtk::read_file $path]
    if {[string index $text end] ne "\n"} { error "udlibtk scalecheck: $path: the file ends inside a line (truncated)" }
    set lines [split [string range $text 0 end-1] \n]
    set want [list [title $flavour] {^# commit: ([0-9a-f]{40}(?: \(work tree modified\))?)$} {^# ngspice: } [fit_line $flavour] [supplies_line]]
    foreach form $want k {0 1 2 3 4} {
        set line [lindex $lines $k]
        set ok [expr {$k in {1 2} ? [regexp $form $line] : $line eq $form}]
        if {!$ok} {
            set what [lindex {"the title line" "the commit line" "the ngspice line" "the SHA-256 of the present fit file" "the supplies line"} $k]
            error "udlibtk scalecheck: $path: line [expr {$k + 1}]: expected $what, found '$line'"
        }
    }
    regexp {^# commit: (.*)$} [lindex $lines 1] -> commit
    set number {-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?}
    set decks {}
    set tables {}
    set seen [dict create]
    set ended 0
    for {set k 5} {$k < [llength $lines]} {incr k} {
        set line [lindex $lines $k]
        set where "$path: line [expr {$k + 1}]"
        if {[regexp {^# end: (\d+) tables$} $line -> count]} {
            if {$k != [llength $lines] - 1} { error "udlibtk scalecheck: $where: the end line is not the last line" }
            if {$count != [llength $tables]} { error "udlibtk scalecheck: $where: the end line counts $count tables, the file holds [llength $tables]" }
            set ended 1
            break
        }
        if {[regexp {^deck (\S+) ([0-9]\.[0-9]{3}) sha256 ([0-9a-f]{64}) points (\d+)$} $line -> cell vdd_v sha256 points]} {
            lappend decks [dict create cell $cell vdd_v $vdd_v sha256 $sha256 points $points]
            continue
        }
        if {![regexp "^table (\\S+) (\\S+) (\\S+) (\\S+) (cell_rise|cell_fall|rise_transition|fall_transition) (\[0-9\]\\.\[0-9\]{3}) worst=($number) entries=(\\d+) at=($number),($number) scaled=($number) direct=($number) sample=($number) at=($number),($number)\$" \
                $line -> cell pin related when table vdd_v worst entries slew_ps load_ff scaled_ps direct_ps sample sample_slew_ps sample_load_ff]} {
            error "udlibtk scalecheck: $where: not a line of the results file: '$line'"
        }
        if {![string match *_ASAP7_75t_$flavour $cell]} { error "udlibtk scalecheck: $where: $cell is not of flavour $flavour" }
        set id [list $cell $pin $related $when $table $vdd_v]
        if {[dict exists $seen $id]} { error "udlibtk scalecheck: $where: the table $id again" }
        dict set seen $id 1
        lappend tables [dict create cell $cell pin $pin related $related when $when table $table vdd_v $vdd_v \
            worst $worst entries $entries slew_ps $slew_ps load_ff $load_ff scaled_ps $scaled_ps direct_ps $direct_ps \
            sample $sample sample_slew_ps $sample_slew_ps sample_load_ff $sample_load_ff]
    }
    if {!$ended} { error "udlibtk scalecheck: $path: the file ends before its end line (truncated)" }
    return [dict create commit $commit decks $decks tables $tables]
}

# The tables of a cell that miss at some supply, from its flavour's results: each a table
# dict. A cell the results do not hold at every supply is an error.
proc ::udlibtk::scalecheck::cell_misses {cell {results ""}} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} { error "udlibtk scalecheck: '$cell' is not a full ASAP7 cell name" }
    if {$results eq ""} { set results [load_results $flavour] }
    set out {}
    set checked {}
    foreach t [dict get $results tables] {
        if {[dict get $t cell] ne $cell} { continue }
        if {[dict get $t vdd_v] ni $checked} { lappend checked [dict get $t vdd_v] }
        if {[dict get $t worst] > 1.0} { lappend out $t }
    }
    foreach vdd_v [supplies] {
        if {[::udlibtk::study::supply_text $vdd_v] ni $checked} {
            error "udlibtk scalecheck: the results of $flavour hold no check of $cell at [::udlibtk::study::supply_text $vdd_v] V; run make scalecheck-full"
        }
    }
    return $out
}

# A miss as the open list and the refusals name it
proc ::udlibtk::scalecheck::miss_text {t} {
    dict with t {}
    set arc [expr {$when eq "default" ? "$related -> $pin" : "$related -> $pin when $when"}]
    # A share just over 1 is not printed as 1.00
    set share [format %.2f $worst]
    if {$worst > 1.0 && $share eq "1.00"} { set share [format %.4f $worst] }
    return [format "%s %s at %s V: %s of the bound (%s ps, %s fF: %.2f against %.2f ps)" \
        $arc $table [format %.2f $vdd_v] $share $slew_ps $load_ff $scaled_ps $direct_ps]
}

# --- the sample --------------------------------------------------------------------------

# The sample's arcs of a cell, as points takes them, or "" where the cell has none.
proc ::udlibtk::scalecheck::sample_arcs {cell} {
    variable sample
    regexp {^(.+)_ASAP7_75t_} $cell -> base
    if {![dict exists $sample $base]} { return "" }
    return [dict get $sample $base]
}

# The sample in a flavour against the committed results and the written library. Returns a
# dict {tables failures left_out}: the sample's tables as measured now, the reasons it fails,
# and the sample's cells that the library leaves out. A written table that misses, a result
# other than the committed one, and a cell left out while none of its tables misses, each fail.
proc ::udlibtk::scalecheck::sample_flavour {flavour {liberty_dir ""}} {
    variable sample
    if {$liberty_dir eq ""} { set liberty_dir [file join $::udlibtk::root liberty] }
    set results [load_results $flavour]
    set committed [dict create]
    foreach t [dict get $results tables] { dict set committed [dict filter $t key cell pin related when table vdd_v] $t }
    set fit [::udlibtk::scale::load_fit $flavour]
    set measured {}
    set failures {}
    set left_out {}
    foreach base [dict keys $sample] {
        set cell ${base}_ASAP7_75t_$flavour
        lassign [check_cell $cell [supplies] $fit [sample_arcs $cell]] decks tables
        set written [file exists [file join $liberty_dir [::udlibtk::scale::corner_name $::udlibtk::scale::scaled_vdd_v] $cell.lib]]
        if {!$written} { lappend left_out $cell }
        lappend measured {*}$tables
        lappend failures {*}[judge_sample $cell $written [cell_misses $cell $results] $tables $committed]
    }
    return [dict create tables $measured failures $failures left_out $left_out]
}

# The reasons one sample cell fails: a required cell left out, a cell left out with no
# table that misses, a result other than the committed one, a written table over the bound.
# committed: {cell pin related when table vdd_v} -> the committed table dict.
proc ::udlibtk::scalecheck::judge_sample {cell written misses tables committed} {
    variable required
    set failures {}
    if {!$written} {
        if {[cell_base $cell] in $required} {
            lappend failures "$cell is left out of the scaled library; the sample's [join $required {, }] must be written"
        }
        if {[llength $misses] == 0} {
            lappend failures "$cell is left out of the scaled library, but the committed check finds no table of it that misses"
        }
    }
    foreach t $tables {
        set id [dict filter $t key cell pin related when table vdd_v]
        if {![dict exists $committed $id]} {
            lappend failures "the committed results hold no [dict values $id]"
        } else {
            set c [dict get $committed $id]
            set now [format "%.4f at %s ps, %s fF" [dict get $t sample] [dict get $t sample_slew_ps] [dict get $t sample_load_ff]]
            set was [format "%.4f at %s ps, %s fF" [dict get $c sample] [dict get $c sample_slew_ps] [dict get $c sample_load_ff]]
            if {$now ne $was} {
                lappend failures "[dict values $id]: the sample's worst is $now, the committed check's $was"
            }
        }
        if {$written && [dict get $t worst] > 1.0} {
            lappend failures "$cell is written, but [miss_text $t]"
        }
    }
    return $failures
}

# Each flavour's sample: prints the worst at each supply, the left-out cells, and each
# failure; returns the count of failures.
proc ::udlibtk::scalecheck::sample_check {{flavours ""}} {
    if {$flavours eq ""} { set flavours {R L SL} }
    set failed 0
    foreach flavour $flavours {
        set r [sample_flavour $flavour]
        foreach vdd_v [supplies] {
            set at [lmap t [dict get $r tables] {expr {[dict get $t vdd_v] == $vdd_v ? $t : [continue]}}]
            set w [worst_of [lmap t $at {dict replace $t error [dict get $t worst]}]]
            puts [format "udlibtk scalecheck: %s at %s V: %d tables, worst %.2f of the bound (%s)" $flavour \
                [format %.2f $vdd_v] [llength $at] [dict get $w worst] [miss_text $w]]
        }
        foreach cell [dict get $r left_out] {
            puts "udlibtk scalecheck: $cell is left out of the scaled library, listed with its misses"
        }
        foreach f [dict get $r failures] { puts "udlibtk scalecheck: FAIL: $f" }
        incr failed [llength [dict get $r failures]]
    }
    return $failed
}

# --- the planted fault's check -----------------------------------------------------------

proc ::udlibtk::scalecheck::fault_folder {} {
    return [file join $::udlibtk::root build scalecheck fault]
}

# The k-th fault arc: its arc dict from the committed tt library
proc ::udlibtk::scalecheck::fault_arc {k} {
    variable fault_arcs
    variable fault_flavour
    if {![string is integer -strict $k] || $k < 0 || $k >= [llength $fault_arcs]} {
        error "udlibtk scalecheck: no fault arc '$k' (0 to [expr {[llength $fault_arcs] - 1}])"
    }
    lassign [lindex $fault_arcs $k] base output related state
    set cell ${base}_ASAP7_75t_$fault_flavour
    foreach a [::udlibtk::scale::library_arcs [file join $::udlibtk::root liberty tt $cell.lib]] {
        if {[dict get $a output] eq $output && [dict get $a related] eq $related
                && [lsort -stride 2 [dict get $a state]] eq [lsort -stride 2 $state]} { return $a }
    }
    error "udlibtk scalecheck: $cell has no arc $related -> $output in state $state"
}

# Fit a fault arc afresh on its committed 0.70 V tables and anchors, with the device currents
# as the present code places them, and write its terms and model values at 0.70 V.
proc ::udlibtk::scalecheck::fault_fit {k} {
    variable fault_flavour
    set arc [fault_arc $k]
    set model [::udlibtk::scale::arc_model $arc [::udlibtk::scale::devices $fault_flavour]]
    set fit [::udlibtk::scale::fit_arc $model [::udlibtk::scale::observations $model [::udlibtk::anchors::load $fault_flavour]]]
    set line [::udlibtk::scale::arc_line $model $fit]
    set terms [dict get [::udlibtk::scale::parse_arc $line "the fresh fit of [::udlibtk::scale::arc_name $model]"] terms]
    set lines [list $line]
    lassign [dict get $model tables cell_rise] index_1 index_2
    set by_table [dict create]
    foreach slew $index_1 {
        foreach load $index_2 {
            set v [::udlibtk::scale::point_values $model $terms $slew $load $::udlibtk::scale::base_vdd_v]
            foreach table $::udlibtk::scale::tables { dict lappend by_table $table [dict get $v $table] }
        }
    }
    foreach table $::udlibtk::scale::tables {
        lappend lines "model [::udlibtk::scale::arc_key $model] 0.700 $table [::udlibtk::scale::number_list [dict get $by_table $table]]"
    }
    file mkdir [fault_folder]
    ::udlibtk::write_atomic [file join [fault_folder] $k.txt] "[join $lines \n]\n"
    puts [format "udlibtk scalecheck: fault arc %s fitted afresh: cost %.3f, worst %.2f of the bound at its own points, %.1f s" \
        [::udlibtk::scale::arc_name $model] [dict get $fit cost] [dict get $fit worst] [dict get $fit seconds]]
}

# The fault arcs' fresh fits as a fit dict {arcs model}, as check_cell takes it
proc ::udlibtk::scalecheck::fault_fits {} {
    variable fault_arcs
    set out [dict create arcs {} model {}]
    for {set k 0} {$k < [llength $fault_arcs]} {incr k} {
        set path [file join [fault_folder] $k.txt]
        if {![file readable $path]} { error "udlibtk scalecheck: no fresh fit of fault arc $k ($path); run make scale-fault-check" }
        set lines [split [string trimright [::udlibtk::read_file $path] \n] \n]
        set arc [::udlibtk::scale::parse_arc [lindex $lines 0] "$path: line 1"]
        if {$arc ne "" && [dict get $arc key] ne [::udlibtk::scale::arc_key [fault_arc $k]]} {
            error "udlibtk scalecheck: $path holds arc [dict get $arc key], not fault arc $k"
        }
        dict set out arcs [dict get $arc key] $arc
        foreach line [lrange $lines 1 end] {
            if {![regexp {^model (\S+) (\S+) (\S+) (\S+) 0\.700 (\S+) (\S+)$} $line -> c o r w table values]} {
                error "udlibtk scalecheck: $path: not a model line: '$line'"
            }
            dict set out model [list $c $o $r $w] 0.700 $table [split $values ,]
        }
    }
    return $out
}

# The fault arcs scaled with their fresh fits against direct runs at each supply: prints each
# supply's worst and the fresh terms beside the committed ones. Returns the supplies at which
# a table misses.
proc ::udlibtk::scalecheck::fault_check {supplies} {
    variable fault_arcs
    variable fault_flavour
    set fits [fault_fits]
    set committed [dict create]
    if {![catch {::udlibtk::scale::load_fit $fault_flavour [::udlibtk::scale::fit_path $fault_flavour] 0} c]} {
        set committed [dict get $c arcs]
    }
    dict for {key arc} [dict get $fits arcs] {
        set was [expr {[dict exists $committed $key] ? [dict get $committed $key terms] : "none"}]
        puts "udlibtk scalecheck: fault arc $key: terms fitted afresh [dict get $arc terms]; committed $was"
    }
    set tables {}
    for {set k 0} {$k < [llength $fault_arcs]} {incr k} {
        set arc [fault_arc $k]
        lassign [check_cell [dict get $arc cell] $supplies $fits [list [list [dict get $arc related] [dict get $arc state]]]] decks t
        lappend tables {*}$t
    }
    set missed {}
    set lines {}
    foreach vdd_v $supplies {
        set at [lmap t $tables {expr {[dict get $t vdd_v] == $vdd_v ? [dict replace $t error [dict get $t worst]] : [continue]}}]
        set w [worst_of $at]
        puts [format "udlibtk scalecheck: fault arcs at %s V: %d tables, worst %.2f of the bound (%s)" \
            [format %.2f $vdd_v] [llength $at] [dict get $w worst] [miss_text $w]]
        lappend lines [format "worst %s %.4f %s" [format %.2f $vdd_v] [dict get $w worst] [miss_text $w]]
        if {[dict get $w worst] > 1.0} { lappend missed [format %.2f $vdd_v] }
    }
    return [list $missed $lines]
}

# The fault's shift for the report: the fault arcs' worst at each supply as fitted in this
# tree, one "worst VDD SHARE TEXT" line each under a label.
proc ::udlibtk::scalecheck::fault_lines {label lines} {
    # The planted copy is an archive of the commit without its history
    if {[catch {::udlibtk::commit} commit]} { set commit "a copy of the commit, with the fault planted" }
    return [list "# $label: $commit" {*}$lines]
}

# --- the report ---------------------------------------------------------------------------

proc ::udlibtk::scalecheck::fault_path {} {
    return [file join $::udlibtk::root fits scalecheck_fault.txt]
}

# The fault's shift file: label -> {commit lines}, lines a list of {vdd_v share text}
proc ::udlibtk::scalecheck::load_fault {{path ""}} {
    if {$path eq ""} { set path [fault_path] }
    if {![file readable $path]} { error "udlibtk scalecheck: $path is missing or unreadable (make scale-fault-shift writes it)" }
    set out [dict create]
    set label ""
    set n 0
    foreach line [split [string trimright [::udlibtk::read_file $path] \n] \n] {
        incr n
        if {$n == 1} { continue }
        if {[regexp {^# (clean|planted): (.+)$} $line -> label commit]} {
            dict set out $label [dict create commit $commit lines {}]
            continue
        }
        if {$label eq "" || ![regexp {^worst ([0-9.]+) ([0-9.]+) (.+)$} $line -> vdd_v share text]} {
            error "udlibtk scalecheck: $path: line $n: not a line of the fault's shift: '$line'"
        }
        dict with out $label { lappend lines [list $vdd_v $share $text] }
    }
    foreach label {clean planted} {
        if {![dict exists $out $label]} { error "udlibtk scalecheck: $path holds no $label run" }
    }
    return $out
}

proc ::udlibtk::scalecheck::cell_base {cell} {
    regexp {^(.+)_ASAP7_75t_} $cell -> base
    return $base
}

# The report's text from the committed results, the fault's shift and the written library:
# arithmetic only.
proc ::udlibtk::scalecheck::report_text {} {
    variable flavours
    variable sample
    set supplies [lmap v [supplies] {::udlibtk::study::supply_text $v}]
    set L {}
    lappend L "<!-- Generated by make scalecheck-report (tcl/scalecheck.tcl) from fits/scalecheck_R.txt, fits/scalecheck_L.txt, fits/scalecheck_SL.txt, fits/scalecheck_fault.txt and liberty/tt_0p60; do not edit. -->" ""
    lappend L "# The scaled library against direct ngspice" ""
    lappend L "## The check" ""
    lappend L "\`udlibtk scale\` multiplies each entry of a flavour's tt tables by model(V) / model(0.70)" \
        "of its arc's switch-level model (a delay with the input's 50% time added before and taken" \
        "off after). The check sets every scaled entry beside a direct ngspice run of the same deck" \
        "at that supply: every grid point at 0.60, 0.65 and 0.75 V, and at 0.55 and 0.80 V every" \
        "point off the anchors (positions 1, 4 and 7 of both axes, which the fit saw). An error is" \
        "counted as a share of sign-off's bound, 5% or 2 ps, whichever is larger; a table misses" \
        "when any entry passes 1. A cell with any table that misses at any supply is left out of" \
        "\`liberty/tt_0p60/\` and stands on \`signoff/pending\` with its errors." ""
    lappend L "## What was run" ""
    lappend L "| file | made by | its commit | fit file SHA-256 (first 16) | direct decks | points |" "|---|---|---|---|---|---|"
    set all [dict create]
    foreach f $flavours {
        set r [load_results $f]
        dict set all $f $r
        regexp {sha256 \S+ ([0-9a-f]{16})} [fit_line $f] -> fit16
        set points 0
        foreach d [dict get $r decks] { incr points [dict get $d points] }
        lappend L "| \`fits/scalecheck_$f.txt\` | \`make scalecheck-full\` | [dict get $r commit] | $fit16 | [llength [dict get $r decks]] | $points |"
    }
    lappend L "" "The direct runs are \`make scalecheck-runs\` (tt models, 25 C, the tt header's thresholds" \
        "and driver waveform), cached as characterisation caches them; each deck's SHA-256 stands in" \
        "the results file. The model at 0.65, 0.75, 0.55 and 0.80 V was integrated from the fit" \
        "files' terms; at 0.60 V the fit files' committed model values were read." ""

    # Per flavour and table kind, over every cell and over the written ones
    set kept [dict create]
    foreach f $flavours {
        foreach lib [::udlibtk::scale::libraries $f] {
            set cell [file rootname [file tail $lib]]
            if {![llength [cell_misses $cell [dict get $all $f]]]} { dict set kept $cell 1 }
        }
    }
    foreach {heading text only_kept} {
        "Worst error per flavour and table"
        "Each flavour's worst entry over every cell, arc and state, as a share of the bound, the cells left out of the library among them."
        0
        "Worst error per flavour and table, written cells"
        "The same over the cells that \`liberty/tt_0p60/\` holds."
        1
    } {
        lappend L "## $heading" "" $text ""
        lappend L "| flavour | table | [join [lmap v $supplies {format "%.2f V" $v}] { | }] | worst entry at 0.60 V |"
        lappend L "|---|---|[string repeat ---| [llength $supplies]]---|"
        foreach f $flavours {
            foreach table $::udlibtk::scale::tables {
                set row [list $f $table]
                set at60 ""
                foreach v $supplies {
                    set ts [lmap t [dict get $all $f tables] {expr {[dict get $t table] eq $table && [dict get $t vdd_v] eq $v
                        && (!$only_kept || [dict exists $kept [dict get $t cell]]) ? [dict replace $t error [dict get $t worst]] : [continue]}}]
                    set w [worst_of $ts]
                    lappend row [format %.2f [dict get $w worst]]
                    if {$v eq "0.600"} { set at60 "[cell_base [dict get $w cell]] [miss_text $w]" }
                }
                lappend row $at60
                lappend L "| [join $row { | }] |"
            }
        }
        lappend L ""
    }

    # Per cell
    lappend L "## Worst error per cell" "" "Each cell's worst over its arcs and four tables, R / L / SL." ""
    lappend L "| cell | [join [lmap v $supplies {format "%.2f V" $v}] { | }] |" "|---|[string repeat ---| [llength $supplies]]"
    foreach lib [::udlibtk::scale::libraries R] {
        set base [cell_base [file rootname [file tail $lib]]]
        set row [list $base]
        foreach v $supplies {
            set parts {}
            foreach f $flavours {
                set ts [lmap t [dict get $all $f tables] {expr {[dict get $t cell] eq "${base}_ASAP7_75t_$f" && [dict get $t vdd_v] eq $v ? [dict get $t worst] : [continue]}}]
                lappend parts [format %.2f [tcl::mathfunc::max {*}$ts]]
            }
            lappend row [join $parts " / "]
        }
        lappend L "| [join $row { | }] |"
    }
    lappend L ""

    # The written library
    set folder [file join $::udlibtk::root liberty [::udlibtk::scale::corner_name $::udlibtk::scale::scaled_vdd_v]]
    set written {}
    set left {}
    foreach f $flavours {
        foreach lib [::udlibtk::scale::libraries $f] {
            set cell [file rootname [file tail $lib]]
            set misses [cell_misses $cell [dict get $all $f]]
            if {[llength $misses]} { lappend left $cell $misses } else { lappend written $cell }
        }
    }
    lappend L "## The scaled library" ""
    lappend L "\`make scale\` writes [llength $written] of the [expr {[llength $written] + [llength $left] / 2}] cells into \`liberty/tt_0p60/\`:" \
        "[join [lmap c $written {string cat \` $c \`}] {, }]." ""
    if {[llength $left]} {
        lappend L "Left out, each with the count of its tables that miss and the worst of them:" ""
        lappend L "| cell | tables that miss | worst |" "|---|---|---|"
        foreach {cell misses} $left {
            set w [worst_of [lmap t $misses {dict replace $t error [dict get $t worst]}]]
            lappend L "| $cell | [llength $misses] | [miss_text $w] |"
        }
        lappend L ""
    }
    foreach cell $written {
        if {![file exists [file join $folder $cell.lib]]} { error "udlibtk scalecheck: $cell passes every check but liberty/tt_0p60/$cell.lib is missing; run make scale" }
    }

    # The fault
    set fault [load_fault]
    lappend L "## The planted fault" ""
    lappend L "\`tests/faults/sl_uses_r_threshold.patch\` gives SL's device currents R's fitted threshold." \
        "The fault's arcs (SL INVx1 A, NAND2xp5 A and B, AOI22xp5 A1 with A2 high) are fitted afresh" \
        "on SL's committed 0.70 V tables and anchors, with and without the patch, and checked at" \
        "every supply as above (\`make scale-fault-shift\`). Sign-off's fault check runs the same at" \
        "0.60 V (\`make scale-fault-check\`)." ""
    lappend L "| supply | without the fault | with the fault | worst entry with the fault |" "|---|---|---|---|"
    foreach c [dict get $fault clean lines] p [dict get $fault planted lines] {
        lassign $c vdd_v clean_share
        lassign $p - planted_share text
        lappend L "| $vdd_v V | [format %.2f $clean_share] | [format %.2f $planted_share] | $text |"
    }
    lappend L "" "Runs of \`make scale-fault-shift\`: without the fault at [dict get $fault clean commit]; with it, [dict get $fault planted commit]." ""

    lappend L "## CI's sample" ""
    lappend L "\`make scalecheck\` runs, in every flavour, [join [lmap {b arcs} $sample {string cat $b " (" [join [lmap a $arcs {lindex $a 0}] {, }] ")"}] {, }]" \
        "at every grid point at 0.60, 0.65 and 0.75 V and at 0.55 and 0.80 V at the points off the" \
        "anchors whose positions are 2, 6 or 7 on both axes. Each table's worst must equal the" \
        "committed result, a written table must be within the bound, and INVx1, NAND2xp5 and AOI22xp5" \
        "must be written." ""
    return "[join $L \n]\n"
}

# --- the command line -------------------------------------------------------------------

proc ::udlibtk::scalecheck::main {argv} {
    set command [lindex $argv 0]
    set opts [dict create]
    foreach {key value} [lrange $argv 1 end] {
        if {![string match -* $key]} { error "udlibtk scalecheck: '$key' is not a key" }
        if {$value eq ""} { error "udlibtk scalecheck: $key needs a value" }
        dict set opts [string range $key 1 end] $value
    }
    set commands {run {cell vdd_v sample} cell {cell out} write {flavour out} list {} sample {flavours} fault-fit {arc} fault {vdd out label} report {out}}
    if {![dict exists $commands $command]} { error "udlibtk scalecheck: unknown command '$command' ([join [dict keys $commands] {, }])" }
    dict for {key -} $opts {
        if {$key ni [dict get $commands $command]} {
            error "udlibtk scalecheck $command: unknown key -$key (known: -[join [dict get $commands $command] {, -}])"
        }
    }
    foreach key [dict get $commands $command] {
        if {$key ni {out sample flavours vdd label} && ![dict exists $opts $key]} { error "udlibtk scalecheck $command: -$key is required" }
    }
    set start_ms [clock milliseconds]
    switch -- $command {
        run {
            set only ""
            if {[dict exists $opts sample]} {
                if {[dict get $opts sample] ni {0 1}} { error "udlibtk scalecheck run: -sample takes 0 or 1" }
                if {[dict get $opts sample]} {
                    set only [sample_arcs [dict get $opts cell]]
                    if {$only eq ""} { error "udlibtk scalecheck run: [dict get $opts cell] has no arc in the sample" }
                }
            }
            lassign [run_cell [dict get $opts cell] [dict get $opts vdd_v] $only] simulated total
            puts "udlibtk scalecheck: [dict get $opts cell] at [::udlibtk::study::supply_text [dict get $opts vdd_v]] V,\
                $total points, $simulated simulated, [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s"
        }
        cell {
            set cell [dict get $opts cell]
            set path [expr {[dict exists $opts out] ? [dict get $opts out] : [file join [cell_folder] $cell.txt]}]
            set tables [write_cell $cell $path]
            set worst [tcl::mathfunc::max {*}[lmap t $tables {dict get $t worst}]]
            set misses [llength [lmap t $tables {expr {[dict get $t worst] > 1.0 ? 1 : [continue]}}]]
            puts "udlibtk scalecheck: $cell, [llength $tables] tables at [llength [supplies]] supplies, worst [format %.2f $worst] of the bound,\
                $misses over it, [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s"
        }
        write {
            set flavour [dict get $opts flavour]
            set path [expr {[dict exists $opts out] ? [dict get $opts out] : [results_path $flavour]}]
            puts "udlibtk scalecheck: wrote $path, [write_results $flavour $path] tables"
        }
        sample {
            set flavours [expr {[dict exists $opts flavours] ? [dict get $opts flavours] : {R L SL}}]
            set failed [sample_check $flavours]
            puts "udlibtk scalecheck: the sample in [join $flavours {, }]: [expr {$failed ? "$failed failures" : "pass"}],\
                [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s"
            if {$failed} { error "udlibtk scalecheck: the scaled tables miss or disagree with the committed check" }
        }
        fault-fit { fault_fit [dict get $opts arc] }
        report {
            set path [expr {[dict exists $opts out] ? [dict get $opts out] : [file join $::udlibtk::root reports scale.md]}]
            ::udlibtk::write_atomic $path [report_text]
            puts "udlibtk scalecheck: wrote $path"
        }
        fault {
            set supplies [expr {[dict exists $opts vdd] ? [dict get $opts vdd] : $::udlibtk::scale::scaled_vdd_v}]
            lassign [fault_check $supplies] missed lines
            if {[dict exists $opts out]} {
                set label [expr {[dict exists $opts label] ? [dict get $opts label] : "fitted"}]
                ::udlibtk::write_atomic [dict get $opts out] "[join [fault_lines $label $lines] \n]\n"
            }
            puts "udlibtk scalecheck: the fault arcs, [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s"
            if {[llength $missed]} { error "udlibtk scalecheck: the scaled tables miss at [join $missed {, }] V" }
        }
        list {
            foreach flavour {R L SL} {
                foreach lib [::udlibtk::scale::libraries $flavour] { puts "-cell [file rootname [file tail $lib]]" }
            }
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && [package provide udlibtk] ne ""} {
    if {[catch {::udlibtk::scalecheck::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
