# merge.test: merge refuses headers that differ in value and reads in OpenSTA; subset keeps
# what its cells use; each cell's record travels with it.
source [file join [file dirname [info script]] common.tcl]

proc committed {corner cell} { return [file join $::root liberty $corner $cell.lib] }
proc merge_case {name} { return [case [file join merge $name]] }

# Run bin/udlibtk; returns {rc output}, without Tcl's note on the exit status.
proc udl {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root bin udlibtk] {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} $out "" out
    return [list $rc $out]
}

# Read libraries in one OpenSTA session: {rc read-to-the-end lines-with-warning-or-error}.
proc sta_read {name files} {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set script [file join [scratch $name] read.tcl]
    set fh [open $script w]
    foreach f $files { puts $fh "read_liberty $f" }
    puts $fh "puts \"udl read [llength $files]\""
    close $fh
    set rc [catch {exec sta -no_init -exit $script 2>@1} out]
    set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
    return [list $rc [regexp "udl read [llength $files]" $out] $bad]
}

proc names_of {tree type} {
    return [lmap g [::udlibtk::liberty::groups $tree $type] {::udlibtk::liberty::names $g}]
}

# The refusal of a merge in both orders: for each order, the item named and whether both
# files are named.
proc refused_both_orders {name a b} {
    set out {}
    foreach order [list [list $a $b] [list $b $a]] {
        lassign [udl merge -out [file join [scratch $name] out.lib] -name merged {*}$order] rc message
        if {$rc == 0} { error "the merge of [join $order { and }] was accepted" }
        if {![regexp {differ in (.+?): '} $message -> item]} { error "unexpected refusal: $message" }
        set both [expr {[string first [::udlibtk::merge::label $a] $message] >= 0
            && [string first [::udlibtk::merge::label $b] $message] >= 0}]
        lappend out $item $both [file exists [file join $::root build test $name out.lib]]
    }
    return $out
}

# --- merge -----------------------------------------------------------------------------

test merge-bufx8-xor2-ff {BUFx8 R and XOR2xp5 R at ff merge into one library that OpenSTA reads with no warning} -body {
    set out [file join [scratch merge_ff] udlibtk_R_ff.lib]
    lassign [udl merge -out $out -name udlibtk_R_ff [committed ff BUFx8_ASAP7_75t_R] [committed ff XOR2xp5_ASAP7_75t_R]] rc message
    set tree [::udlibtk::liberty::read_lib $out]
    list $rc [::udlibtk::liberty::names $tree] [names_of $tree cell] [names_of $tree lu_table_template] \
        [llength [::udlibtk::liberty::groups $tree normalized_driver_waveform]] [sta_read merge_ff_sta [list $out]]
} -result {0 udlibtk_R_ff {BUFx8_ASAP7_75t_R XOR2xp5_ASAP7_75t_R} {delay_template_7x7_x1 waveform_template_name} 3 {0 1 {}}}

test merge-cells-unchanged {each merged cell is its per-cell file's group, item for item} -body {
    set out [file join [scratch merge_same] m.lib]
    udl merge -out $out -name m [committed tt XOR2xp5_ASAP7_75t_R] [committed tt NAND2xp5_ASAP7_75t_R]
    set merged [::udlibtk::liberty::read_lib $out]
    lmap cell {XOR2xp5_ASAP7_75t_R NAND2xp5_ASAP7_75t_R} {
        ::udlibtk::liberty::same [lindex [::udlibtk::liberty::groups $merged cell $cell] 0] \
            [lindex [::udlibtk::liberty::groups [::udlibtk::liberty::read_lib [committed tt $cell]] cell] 0]
    }
} -result {1 1}

test merge-threshold-refused {a threshold changed is refused in both orders, naming both files and the same item} -body {
    refused_both_orders merge_threshold [committed ff BUFx8_ASAP7_75t_R] [merge_case threshold_changed.lib]
} -result {input_threshold_pct_rise 1 0 input_threshold_pct_rise 1 0}

test merge-threshold-values {the refusal gives both values, each with its file} -body {
    lindex [udl merge -out [file join [scratch merge_values] out.lib] -name m \
        [committed ff BUFx8_ASAP7_75t_R] [merge_case threshold_changed.lib]] 1
} -match glob -result {udlibtk merge: liberty/ff/BUFx8_ASAP7_75t_R.lib and tests/cases/merge/threshold_changed.lib differ in input_threshold_pct_rise: '50' in liberty/ff/BUFx8_ASAP7_75t_R.lib, '45' in tests/cases/merge/threshold_changed.lib;*}

test merge-unit-refused {a unit changed is refused in both orders, naming both files and the same item} -body {
    refused_both_orders merge_unit [committed ff BUFx8_ASAP7_75t_R] [merge_case unit_changed.lib]
} -result {time_unit 1 0 time_unit 1 0}

test merge-unit-spelling-refused {a unit that Liberty does not spell so, time_unit "1.0ps", is refused in both orders, naming the spelling} -body {
    set d [scratch merge_unit_spelling]
    set a [committed ff BUFx8_ASAP7_75t_R]
    set b [merge_case time_unit_spelled.lib]
    set out {}
    foreach order [list [list $a $b] [list $b $a]] {
        lappend out {*}[udl merge -out [file join $d out.lib] -name m {*}$order]
    }
    lappend out [file exists [file join $d out.lib]]
} -result {1 {udlibtk merge: tests/cases/merge/time_unit_spelled.lib: time_unit '1.0ps' is not spelled as Liberty allows (1ps, 10ps, 100ps, 1ns); merge reads a unit in no other spelling} 1 {udlibtk merge: tests/cases/merge/time_unit_spelled.lib: time_unit '1.0ps' is not spelled as Liberty allows (1ps, 10ps, 100ps, 1ns); merge reads a unit in no other spelling} 0}

test merge-unit-same-scale-refused {one scale spelled two ways, (1,ff) and (0.001,pf), is refused in both orders, naming both spellings and the scale} -body {
    set d [scratch merge_unit_scale]
    set a [committed ff BUFx8_ASAP7_75t_R]
    set b [merge_case load_unit_in_pf.lib]
    set out {}
    foreach order [list [list $a $b] [list $b $a]] {
        lappend out {*}[udl merge -out [file join $d out.lib] -name m {*}$order]
    }
    lappend out [file exists [file join $d out.lib]]
} -result {1 {udlibtk merge: liberty/ff/BUFx8_ASAP7_75t_R.lib and tests/cases/merge/load_unit_in_pf.lib differ in capacitive_load_unit: '1,ff' in liberty/ff/BUFx8_ASAP7_75t_R.lib, '0.001,pf' in tests/cases/merge/load_unit_in_pf.lib; both are 1e-15 F, but merge does not pick one spelling} 1 {udlibtk merge: tests/cases/merge/load_unit_in_pf.lib and liberty/ff/BUFx8_ASAP7_75t_R.lib differ in capacitive_load_unit: '0.001,pf' in tests/cases/merge/load_unit_in_pf.lib, '1,ff' in liberty/ff/BUFx8_ASAP7_75t_R.lib; both are 1e-15 F, but merge does not pick one spelling} 0}

# The scale that OpenSTA's report_units prints, in SI: 1ps, 1.0e-11s, 1kohm, 1mv
proc reported_scale {text base} {
    if {![regexp -nocase "^(\[0-9.eE+-\]+)(\[fpnumk\]?)$base\$" $text -> number prefix]} {
        error "report_units printed '$text', not a number of $base"
    }
    set prefixes {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    return [expr {$number * [dict get $prefixes [string tolower $prefix]]}]
}

test merge-unit-spellings-opensta {each unit spelling that merge reads, OpenSTA reads with no warning at the scale merge gives it} -body {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set d [scratch merge_unit_opensta]
    set text [::udlibtk::read_file [committed ff INVx1_ASAP7_75t_R]]
    set reported {time_unit time voltage_unit voltage current_unit current leakage_power_unit power
        pulling_resistance_unit resistance capacitive_load_unit capacitance}
    set spellings [dict map {name scales} $::udlibtk::merge::unit_scales {dict keys $scales}]
    dict set spellings capacitive_load_unit {1,ff 0.001,pf 1,pf 10,ff}
    set bad {}
    set count 0
    dict for {name list} $spellings {
        if {$name eq "capacitive_load_unit"} {
            set old "capacitive_load_unit (1,ff);"
        } else {
            if {![regexp "\n  ($name : \"\[^\"\]*\";)" $text -> old]} { error "INVx1_ASAP7_75t_R.lib has no $name" }
        }
        if {[string first $old $text] < 0} { error "INVx1_ASAP7_75t_R.lib has no '$old'" }
        foreach spelling $list {
            set new [expr {$name eq "capacitive_load_unit" ? "$name ($spelling);" : "$name : \"$spelling\";"}]
            set lib [file join $d "${name}_[string map {, _} $spelling].lib"]
            ::udlibtk::write_atomic $lib [string map [list $old $new] $text]
            set script [file join $d read.tcl]
            ::udlibtk::write_atomic $script "read_liberty $lib\nreport_units\n"
            set rc [catch {exec sta -no_init -exit $script 2>@1} out]
            set quantity [dict get $reported $name]
            if {$rc != 0 || [regexp -nocase {warning|error} $out]
                || ![regexp -line "^\\s*$quantity (\\S+)\$" $out -> printed]} {
                lappend bad "$name $spelling: $out"
                continue
            }
            set base [dict get $::udlibtk::merge::unit_symbols $name]
            set scale [::udlibtk::merge::unit_scale $name $spelling]
            if {abs([reported_scale $printed $base] - $scale) > 1e-9 * $scale} {
                lappend bad "$name $spelling: OpenSTA gives $printed, merge $scale $base"
            }
            incr count
        }
    }
    list $count $bad
} -result {33 {}}

test merge-unit-spellings-refused {spellings that Liberty does not allow, though OpenSTA reads most of them, have no scale} -body {
    lmap {name value} {time_unit {"1.0ps"} time_unit {"1PS"} pulling_resistance_unit {"1Mohm"} voltage_unit {"1v"}
            current_unit {"1nA"} leakage_power_unit {"1fW"} capacitive_load_unit {1,FF} capacitive_load_unit {1,nf}} {
        expr {[::udlibtk::merge::unit_scale $name $value] eq "" ? "$name $value" : "$name $value read"}
    }
} -result {{time_unit "1.0ps"} {time_unit "1PS"} {pulling_resistance_unit "1Mohm"} {voltage_unit "1v"} {current_unit "1nA"} {leakage_power_unit "1fW"} {capacitive_load_unit 1,FF} {capacitive_load_unit 1,nf}}

test merge-template-refused {a same-named template changed is refused in both orders, naming both files and the same item} -body {
    refused_both_orders merge_template [committed ff BUFx8_ASAP7_75t_R] [merge_case template_changed.lib]
} -result {{lu_table_template (delay_template_7x7_x1) index_2 (entry 7 of 7)} 1 0 {lu_table_template (delay_template_7x7_x1) index_2 (entry 7 of 7)} 1 0}

test merge-default-waveform-refused {a library without the default driver waveform that its pins take is refused in both orders} -body {
    refused_both_orders merge_waveform [committed ff BUFx8_ASAP7_75t_R] [merge_case waveform_removed.lib]
} -result {{normalized_driver_waveform (default)} 1 0 {normalized_driver_waveform (default)} 1 0}

test merge-corners-refused {two corners of one cell are refused on nom_voltage before the cell} -body {
    lindex [udl merge -out [file join [scratch merge_corners] out.lib] -name m \
        [committed tt BUFx8_ASAP7_75t_R] [committed ff BUFx8_ASAP7_75t_R]] 1
} -match glob -result {*differ in nom_voltage: '0.7' in liberty/tt/BUFx8_ASAP7_75t_R.lib, '0.77' in liberty/ff/BUFx8_ASAP7_75t_R.lib;*}

test merge-same-cell-refused {a cell in two libraries is refused, naming both files} -setup {
    set d [scratch merge_same_cell]
    file copy [committed ff BUFx8_ASAP7_75t_R] [file join $d copy.lib]
} -body {
    set r [udl merge -out [file join $d out.lib] -name m [committed ff BUFx8_ASAP7_75t_R] [file join $d copy.lib]]
    list {*}$r [file exists [file join $d out.lib]]
} -result {1 {udlibtk merge: cell BUFx8_ASAP7_75t_R is in both liberty/ff/BUFx8_ASAP7_75t_R.lib and build/test/merge_same_cell/copy.lib; merge does not pick one} 0}

test merge-conditions-renamed-accepted {operating conditions of another name but equal values are accepted, in both orders} -body {
    set d [scratch merge_conditions]
    set a [committed ff BUFx8_ASAP7_75t_R]
    set b [merge_case conditions_renamed.lib]
    set out {}
    foreach order [list [list $a $b] [list $b $a]] name {first second} {
        set file [file join $d $name.lib]
        lassign [udl merge -out $file -name m_$name {*}$order] rc
        set tree [::udlibtk::liberty::read_lib $file]
        lappend out $rc [names_of $tree operating_conditions] [::udlibtk::liberty::attr $tree default_operating_conditions]
    }
    lappend out [sta_read merge_conditions_sta [list [file join $d first.lib] [file join $d second.lib]]]
} -result {0 PVT_0P77V_0C PVT_0P77V_0C 0 ff_0p77v_0c ff_0p77v_0c {0 1 {}}}

test merge-templates-kept {templates of other names are all kept, and a template or waveform in both is written once} -body {
    set d [scratch merge_templates]
    set ao [::udlibtk::header::ao_file R ff]
    udl subset -lib $ao -cells AOI22xp5_ASAP7_75t_R -out [file join $d aoi.lib]
    set out {}
    foreach order [list [list [file join $d aoi.lib] [committed ff BUFx8_ASAP7_75t_R]] \
                        [list [committed ff BUFx8_ASAP7_75t_R] [file join $d aoi.lib]]] name {first second} {
        set file [file join $d $name.lib]
        lassign [udl merge -out $file -name m_$name {*}$order] rc
        set tree [::udlibtk::liberty::read_lib $file]
        lappend out $rc [lsort [concat [names_of $tree lu_table_template] [names_of $tree power_lut_template]]] \
            [lsort [lmap w [::udlibtk::liberty::groups $tree normalized_driver_waveform] {::udlibtk::liberty::attr $w driver_waveform_name ""}]]
    }
    lappend out [sta_read merge_templates_sta [list [file join $d first.lib] [file join $d second.lib]]]
} -result {0 {delay_template_7x7_x1 passive_power_template_7x1_x1 power_template_7x7_x1 waveform_template_name} {{} PreDriver20.5:fall PreDriver20.5:rise} 0 {delay_template_7x7_x1 passive_power_template_7x1_x1 power_template_7x7_x1 waveform_template_name} {{} PreDriver20.5:fall PreDriver20.5:rise} {0 1 {}}}

test merge-missing-input {a missing input file is an error naming it, and nothing is written} -body {
    set d [scratch merge_missing]
    set r [udl merge -out [file join $d out.lib] -name m [committed ff BUFx8_ASAP7_75t_R] [file join $d nope.lib]]
    list {*}$r [file exists [file join $d out.lib]]
} -match glob -result {1 {udlibtk merge: input */build/test/merge_missing/nope.lib does not exist} 0}

test merge-missing-folder {an output folder that does not exist is an error naming it} -body {
    set d [scratch merge_folder]
    udl merge -out [file join $d nope out.lib] -name m [committed ff BUFx8_ASAP7_75t_R]
} -match glob -result {1 {udlibtk: the folder of output */nope/out.lib (*/nope) does not exist}}

test merge-arguments {an unknown key, a missing key and no input files are errors naming them} -body {
    set d [scratch merge_arguments]
    list [udl merge -out [file join $d a.lib] -name m -cells X [committed ff BUFx8_ASAP7_75t_R]] \
        [udl merge -out [file join $d a.lib] [committed ff BUFx8_ASAP7_75t_R]] \
        [udl merge -out [file join $d a.lib] -name m] \
        [udl merge -out [file join $d a.lib] -name 2x [committed ff BUFx8_ASAP7_75t_R]]
} -result {{1 {udlibtk merge: unknown argument '-cells' (keys: -out -name; then the input files)}} {1 {udlibtk merge: -name is required}} {1 {udlibtk merge: give the input FILEs after the keys}} {1 {udlibtk merge: -name '2x' is not a library name (a letter or '_', then letters, digits, '_' or '.')}}}

# --- subset ------------------------------------------------------------------------------

test subset-ao-cell {AOI22xp5 from the shipped AO library reads in OpenSTA with no warning and keeps its waveforms' template} -body {
    set out [file join [scratch subset_ao] aoi22.lib]
    lassign [udl subset -lib [::udlibtk::header::ao_file R ff] -cells AOI22xp5_ASAP7_75t_R -out $out] rc
    set tree [::udlibtk::liberty::read_lib $out]
    list $rc [names_of $tree cell] [names_of $tree lu_table_template] [names_of $tree power_lut_template] \
        [lmap w [::udlibtk::liberty::groups $tree normalized_driver_waveform] {
            list [::udlibtk::liberty::names $w] [::udlibtk::liberty::attr $w driver_waveform_name ""]}] \
        [sta_read subset_ao_sta [list $out]]
} -result {0 AOI22xp5_ASAP7_75t_R {delay_template_7x7_x1 waveform_template_name} {passive_power_template_7x1_x1 power_template_7x7_x1} {{waveform_template_name PreDriver20.5:rise} {waveform_template_name PreDriver20.5:fall}} {0 1 {}}}

test subset-drops-unused-template {a subset drops the templates that no kept cell uses} -body {
    set ao [::udlibtk::header::ao_file R ff]
    set out [file join [scratch subset_drop] two.lib]
    lassign [udl subset -lib $ao -cells {AOI22xp5_ASAP7_75t_R AO21x1_ASAP7_75t_R} -out $out] rc
    set before [::udlibtk::header::head_tree $ao]
    set tree [::udlibtk::liberty::read_lib $out]
    list $rc [lsort [names_of $tree cell]] [lsort [names_of $before lu_table_template]] [lsort [names_of $tree lu_table_template]] \
        [sta_read subset_drop_sta [list $out]]
} -result {0 {AO21x1_ASAP7_75t_R AOI22xp5_ASAP7_75t_R} {constraint_template_7x7 delay_template_7x7_x1 mpw_constraint_template_7x7 waveform_template_name} {delay_template_7x7_x1 waveform_template_name} {0 1 {}}}

test subset-from-merge {AOI22xp5 from a merge reads in OpenSTA with no warning, keeps the default waveform and its template, and its record} -body {
    set d [scratch subset_merge]
    set merged [file join $d merged.lib]
    set out [file join $d aoi22.lib]
    udl merge -out $merged -name udlibtk_R_ff {*}[lmap c {AOI22xp5 BUFx8 XOR2xp5} {committed ff ${c}_ASAP7_75t_R}]
    lassign [udl subset -lib $merged -cells AOI22xp5_ASAP7_75t_R -out $out] rc
    set tree [::udlibtk::liberty::read_lib $out]
    set record [::udlibtk::merge::record $out AOI22xp5_ASAP7_75t_R]
    set stamp [::udlibtk::stamp::read [committed ff AOI22xp5_ASAP7_75t_R]]
    set records [::udlibtk::merge::read_records [::udlibtk::liberty::banner [::udlibtk::read_file $out]]]
    list $rc [names_of $tree cell] [names_of $tree lu_table_template] \
        [lmap w [::udlibtk::liberty::groups $tree normalized_driver_waveform] {::udlibtk::liberty::attr $w driver_waveform_name ""}] \
        [dict get $record source] [dict get $records AOI22xp5_ASAP7_75t_R via] \
        [expr {[dict get $record inputs] eq [dict get $stamp inputs]}] [sta_read subset_merge_sta [list $out]]
} -result {0 AOI22xp5_ASAP7_75t_R {delay_template_7x7_x1 waveform_template_name} {{}} liberty/ff/AOI22xp5_ASAP7_75t_R.lib build/test/subset_merge/merged.lib 1 {0 1 {}}}

test subset-unknown-cell {cells absent from the library are an error listing them, and nothing is written} -body {
    set out [file join [scratch subset_unknown] out.lib]
    set r [udl subset -lib [committed ff BUFx8_ASAP7_75t_R] -cells {NOPE1 BUFx8_ASAP7_75t_R NOPE2} -out $out]
    list {*}$r [file exists $out]
} -result {1 {udlibtk subset: -cells names NOPE1, NOPE2, not in liberty/ff/BUFx8_ASAP7_75t_R.lib (its cells: BUFx8_ASAP7_75t_R)} 0}

test subset-missing-lib {a missing input library is an error naming it} -body {
    set d [scratch subset_missing]
    udl subset -lib [file join $d nope.lib] -cells BUFx8_ASAP7_75t_R -out [file join $d out.lib]
} -match glob -result {1 {udlibtk subset: -lib */nope.lib does not exist}}

test subset-missing-folder {an output folder that does not exist is an error naming it, before the library is read} -body {
    set d [scratch subset_folder]
    udl subset -lib [file join $d nope.lib] -cells BUFx8_ASAP7_75t_R -out [file join $d nope out.lib]
} -match glob -result {1 {udlibtk: the folder of output */nope/out.lib (*/nope) does not exist}}

test subset-arguments {an unknown key and a missing -cells are errors naming them} -body {
    set d [scratch subset_arguments]
    list [udl subset -lib [committed ff BUFx8_ASAP7_75t_R] -cell BUFx8_ASAP7_75t_R -out [file join $d a.lib]] \
        [udl subset -lib [committed ff BUFx8_ASAP7_75t_R] -out [file join $d a.lib]]
} -result {{1 {udlibtk subset: unknown argument '-cell' (keys: -lib -cells -out)}} {1 {udlibtk subset: -cells is required}}}

# --- the record of each cell ------------------------------------------------------------------

test merge-record-every-cell {a merge of the eight R ff files holds each cell's record, with its deck inputs} -body {
    set out [file join [scratch merge_record] udlibtk_R_ff.lib]
    set files [lsort [glob -directory [file join $::root liberty ff] *_ASAP7_75t_R.lib]]
    lassign [udl merge -out $out -name udlibtk_R_ff {*}$files] rc
    set records [::udlibtk::merge::read_records [::udlibtk::liberty::banner [::udlibtk::read_file $out]]]
    set agree 0
    foreach f $files {
        set cell [file rootname [file tail $f]]
        set record [::udlibtk::merge::record $out $cell]
        set stamp [::udlibtk::stamp::read $f]
        if {[dict get $record source] eq [::udlibtk::merge::label $f] && [dict get $record corner] eq "ff"
            && [dict get $record inputs] eq [dict get $stamp inputs] && [dict get $records $cell reason] eq ""} {
            incr agree
        }
    }
    list $rc [llength $files] [lsort [dict keys $records]] $agree
} -result {0 8 {AOI22xp5_ASAP7_75t_R BUFx8_ASAP7_75t_R FAx1_ASAP7_75t_R INVx1_ASAP7_75t_R MAJIxp5_ASAP7_75t_R NAND2xp5_ASAP7_75t_R OAI21xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_R} 8}

test merge-record-cell-changed {a cell changed after the merge no longer matches its record; the other cells still do} -body {
    set d [scratch merge_record_changed]
    set out [file join $d m.lib]
    udl merge -out $out -name m [committed ff BUFx8_ASAP7_75t_R] [committed ff XOR2xp5_ASAP7_75t_R]
    set text [::udlibtk::read_file $out]
    # The first digit of XOR2xp5's first table changed
    set values [string first "values ( \\\n\"" $text [string first "cell (XOR2xp5_ASAP7_75t_R)" $text]]
    set at [expr {$values + 12}]
    set digit [string index $text $at]
    if {![string is digit -strict $digit]} { error "no digit at the first XOR2xp5 table" }
    ::udlibtk::write_atomic $out [string replace $text $at $at [expr {($digit + 1) % 10}]]
    list [catch {::udlibtk::merge::record $out XOR2xp5_ASAP7_75t_R} message] $message \
        [dict get [::udlibtk::merge::record $out BUFx8_ASAP7_75t_R] cell]
} -match glob -result {1 {udlibtk: */m.lib: cell XOR2xp5_ASAP7_75t_R no longer matches the SHA-256 of its record*} BUFx8_ASAP7_75t_R}

test merge-record-not-stamp {stamp::read refuses a merged library rather than read one cell's record as the file's} -body {
    set out [file join [scratch merge_not_stamp] m.lib]
    udl merge -out $out -name m [committed ff BUFx8_ASAP7_75t_R] [committed ff XOR2xp5_ASAP7_75t_R]
    ::udlibtk::stamp::read $out
} -returnCodes error -match regexp -result {^udlibtk: .*/m\.lib was (written by udlibtk merge|not written by udlibtk)}

test merge-record-none {a cell from a file without udlibtk's record says why it has none, and trace's record refuses it} -body {
    set out [file join [scratch merge_record_none] m.lib]
    udl merge -out $out -name m [committed ff BUFx8_ASAP7_75t_R] [merge_case conditions_renamed.lib]
    set records [::udlibtk::merge::read_records [::udlibtk::liberty::banner [::udlibtk::read_file $out]]]
    list [dict get $records INVx1_ASAP7_75t_R reason] [catch {::udlibtk::merge::record $out INVx1_ASAP7_75t_R} message] $message
} -match glob -result {{its first comment is not udlibtk's} 1 {udlibtk: */build/test/merge_record_none/m.lib: cell INVx1_ASAP7_75t_R carries no deck record from tests/cases/merge/conditions_renamed.lib: its first comment is not udlibtk's}}

test merge-record-body-changed {a per-cell file changed after characterise wrote it gives its cell no deck record, and says why} -setup {
    set d [scratch merge_record_body]
    set text [::udlibtk::read_file [committed ff BUFx8_ASAP7_75t_R]]
    set at [string first "capacitance : " $text]
    ::udlibtk::write_atomic [file join $d changed.lib] [string replace $text $at [expr {$at + 13}] "capacitance :  "]
} -body {
    set out [file join $d m.lib]
    udl merge -out $out -name m [file join $d changed.lib] [committed ff XOR2xp5_ASAP7_75t_R]
    set records [::udlibtk::merge::read_records [::udlibtk::liberty::banner [::udlibtk::read_file $out]]]
    list [dict get $records BUFx8_ASAP7_75t_R reason] [llength [dict get $records BUFx8_ASAP7_75t_R lines]] \
        [dict get $records XOR2xp5_ASAP7_75t_R reason] [catch {::udlibtk::merge::record $out BUFx8_ASAP7_75t_R}]
} -result {{its body no longer matches the SHA-256 its first comment records} 18 {} 1}

# A merged library with one cell's timing_sense changed and its cell sha256 line made to
# match; with -body, the body sha256 line too.
proc fool_record {merged out cell args} {
    set text [::udlibtk::read_file $merged]
    set old [dict get [::udlibtk::merge::cell_texts [::udlibtk::merge::body_of $text]] $cell]
    set new [string map {{timing_sense : positive_unate;} {timing_sense : negative_unate;}} $old]
    if {$new eq $old} { error "cell $cell of $merged has no positive_unate timing_sense" }
    set text [string map [list $old $new] $text]
    set text [string map [list [::udlibtk::sha256 $old] [::udlibtk::sha256 $new]] $text]
    if {"-body" in $args} {
        set body [::udlibtk::merge::body_of $text]
        regexp -line {^\s*body sha256: ([0-9a-f]{64})$} [::udlibtk::liberty::banner $text] -> digest
        set text [string map [list $digest [::udlibtk::sha256 $body]] $text]
    }
    ::udlibtk::write_atomic $out $text
    return $out
}

test merge-record-fooled {a cell changed after the merge with its cell sha256 made to match is refused against its source, the body sha256 matched or not} -body {
    set d [scratch merge_record_fooled]
    set merged [file join $d m.lib]
    udl merge -out $merged -name m [committed ff BUFx8_ASAP7_75t_R] [committed ff XOR2xp5_ASAP7_75t_R]
    set out {}
    foreach how {{} -body} name {fooled fooled_body} {
        set fooled [fool_record $merged [file join $d $name.lib] XOR2xp5_ASAP7_75t_R {*}$how]
        lappend out [catch {::udlibtk::merge::record $fooled XOR2xp5_ASAP7_75t_R} message] $message
    }
    lappend out [dict get [::udlibtk::merge::record $merged XOR2xp5_ASAP7_75t_R] checked]
} -match glob -result {1 {udlibtk: */fooled.lib: cell XOR2xp5_ASAP7_75t_R differs from its group in its source liberty/ff/XOR2xp5_ASAP7_75t_R.lib (*timing_sense negative_unate* against *timing_sense positive_unate*); *} 1 {udlibtk: */fooled_body.lib: cell XOR2xp5_ASAP7_75t_R differs from its group in its source liberty/ff/XOR2xp5_ASAP7_75t_R.lib *} source}

test merge-record-source-absent {a cell whose source file is gone is checked by its digests only, and refused when the body no longer matches} -setup {
    set d [scratch merge_record_absent]
    file copy [committed ff XOR2xp5_ASAP7_75t_R] [file join $d XOR2xp5_ASAP7_75t_R.lib]
} -body {
    set merged [file join $d m.lib]
    udl merge -out $merged -name m [committed ff BUFx8_ASAP7_75t_R] [file join $d XOR2xp5_ASAP7_75t_R.lib]
    file delete [file join $d XOR2xp5_ASAP7_75t_R.lib]
    set record [::udlibtk::merge::record $merged XOR2xp5_ASAP7_75t_R]
    set fooled [fool_record $merged [file join $d fooled.lib] XOR2xp5_ASAP7_75t_R]
    list [dict get $record source] [dict get $record checked] \
        [dict get [::udlibtk::merge::record $merged BUFx8_ASAP7_75t_R] checked] \
        [catch {::udlibtk::merge::record $fooled XOR2xp5_ASAP7_75t_R} message] $message
} -match glob -result {build/test/merge_record_absent/XOR2xp5_ASAP7_75t_R.lib digests source 1 {udlibtk: */fooled.lib: its body no longer matches the SHA-256 its first comment records, and the source of cell XOR2xp5_ASAP7_75t_R, build/test/merge_record_absent/XOR2xp5_ASAP7_75t_R.lib, is absent, so the cell cannot be checked}}

# --- make merge --------------------------------------------------------------------------------

test make-merge {make merge writes the nine flavour and corner libraries, each read by OpenSTA with no warning} -body {
    set plan [exec make -C $::root -n -B merge 2>@1]
    exec make -C $::root --no-print-directory merge 2>@1
    set files {}
    foreach f {R L SL} { foreach k {tt ss ff} { lappend files [file join $::root build lib udlibtk_${f}_$k.lib] } }
    set read {}
    foreach f $files { lappend read [sta_read make_merge_sta [list $f]] }
    # Each library holds the committed files of its flavour and corner, whatever is left out
    set counts {}
    foreach f {R L SL} { foreach k {tt ss ff} { lappend counts [llength [glob -directory [file join $::root liberty $k] *_ASAP7_75t_$f.lib]] } }
    list [regexp -line {^mkdir -p build/lib$} $plan] [regexp {characterise} $plan] \
        [expr {[lmap f $files {llength [::udlibtk::liberty::groups [::udlibtk::liberty::read_lib $f] cell]}] eq $counts}] [lsort -unique $read]
} -result {1 0 1 {{0 1 {}}}}

test make-merge-file-deleted {make merge remakes a library when one of its inputs is deleted, and nothing when its inputs are unchanged} -setup {
    set d [scratch make_merge_deleted]
    file mkdir [file join $d liberty ss]
    foreach f [glob -directory [file join $::root liberty ss] *_ASAP7_75t_R.lib] { file copy $f [file join $d liberty ss] }
} -body {
    set keys [list LIBERTY_DIR=[file join $d liberty] MERGED_DIR=[file join $d lib] FLAVOURS=R CORNERS=ss]
    set lib [file join $d lib udlibtk_R_ss.lib]
    # The first of the copied files is the one deleted
    set inputs [lsort [glob -directory [file join $d liberty ss] *.lib]]
    set gone [file rootname [file tail [lindex $inputs 0]]]
    set n [llength $inputs]
    set out {}
    foreach step {first again deleted} {
        if {$step eq "deleted"} { file delete [lindex $inputs 0] }
        set printed [exec make -C $::root --no-print-directory merge {*}$keys 2>@1]
        set cells [names_of [::udlibtk::liberty::read_lib $lib] cell]
        lappend out $step [regexp {udlibtk merge: wrote \S+udlibtk_R_ss.lib} $printed] [expr {[llength $cells] - $n}] \
            [expr {$gone in $cells}]
    }
    set out
} -result {first 1 0 1 again 0 0 1 deleted 1 -1 0}

test subset-unit-not-liberty {subset refuses a unit that Liberty does not define, naming the attribute} -body {
    set out {}
    foreach name {time_unit_pss.lib load_unit_ff2.lib} {
        lassign [udl subset -lib [merge_case $name] -cells INVx1_ASAP7_75t_R -out [file join [scratch subset_unit] out.lib]] rc message
        lappend out $rc [lrange [regexp -inline {^udlibtk subset: \S+: (\S+) '([^']*)' is not spelled as Liberty allows} $message] 1 2]
    }
    lappend out [file exists [file join $::root build test subset_unit out.lib]]
} -result {1 {time_unit 1pss} 1 {capacitive_load_unit 1,fF2} 0}

cleanupTests
