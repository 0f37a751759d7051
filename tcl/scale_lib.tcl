# scale_lib.tcl: a committed tt library scaled to another supply (udlibtk scale).
#
# Each state's four tables are the tt entries times model(V) / model(0.70) of the arc's
# switch-level model, a delay with the input's 50% time added before and taken off after. A
# pin's default group is the entry-wise greatest of its states. The header's voltages become
# V, and the pin capacitances are those measured at V where a file of them is given.

if {![info exists ::udlibtk::root]} {
    source [file join [file dirname [file normalize [info script]]] udlibtk.tcl]
}

namespace eval ::udlibtk::scale {
    # The claimed range of the model, in volts
    variable range_v {0.55 0.80}
}

proc ::udlibtk::scale::check_supply {vdd_v} {
    variable range_v
    lassign $range_v low high
    if {![string is double -strict $vdd_v] || ![::udlibtk::ngspice::finite $vdd_v]} {
        error "udlibtk scale: -vdd '$vdd_v' is not a supply in volts"
    }
    if {$vdd_v < $low - 1e-9 || $vdd_v > $high + 1e-9} {
        error "udlibtk scale: -vdd $vdd_v V lies outside the model's range, $low to $high V"
    }
    return [format %.3f $vdd_v]
}

# A supply as a corner's name takes it: 0.6 -> 0p60
proc ::udlibtk::scale::supply_tag {vdd_v} {
    return [string map {. p} [format %.2f $vdd_v]]
}

proc ::udlibtk::scale::corner_name {vdd_v} {
    variable corner
    return ${corner}_[supply_tag $vdd_v]
}

# The fit file's SHA-256 line of a source, or "" where it records none
proc ::udlibtk::scale::recorded_hash {fit_path name} {
    foreach line [split [::udlibtk::read_file $fit_path] \n] {
        if {[regexp "^# sha256 (\\S+) (\[0-9a-f\]{64})\$" $line -> recorded hash] && $recorded eq $name} { return $hash }
        if {[string match "arc *" $line]} { break }
    }
    return ""
}

# --- model values -------------------------------------------------------------------------

# An arc's model values at the base supply and at vdd_v, table -> 49 values in the table's
# order: the fit file's where it holds that supply, else integrated from its terms.
proc ::udlibtk::scale::arc_model_values {fit arc vdd_v} {
    variable base_vdd_v
    variable tables
    set key [arc_key $arc]
    if {![dict exists $fit arcs $key]} { error "udlibtk scale: the fit file holds no arc $key" }
    set base [format %.3f $base_vdd_v]
    set at [format %.3f $vdd_v]
    set out [dict create]
    if {[dict exists $fit model $key $at]} {
        foreach table $tables {
            dict set out $table [list [dict get $fit model $key $base $table] [dict get $fit model $key $at $table]]
        }
        return $out
    }
    set model [arc_model $arc [devices [dict get $arc flavour]]]
    set terms [dict get $fit arcs $key terms]
    lassign [dict get $arc tables cell_rise] index_1 index_2
    set by_table [dict create]
    foreach slew $index_1 {
        foreach load $index_2 {
            set v [point_values $model $terms $slew $load $vdd_v]
            foreach table $tables { dict lappend by_table $table [dict get $v $table] }
        }
    }
    foreach table $tables {
        dict set out $table [list [dict get $fit model $key $base $table] [dict get $by_table $table]]
    }
    return $out
}

# The input edge that makes an output edge of an arc of a sense
proc ::udlibtk::scale::input_edge {sense table} {
    set out_edge [expr {$table in {cell_rise rise_transition} ? "rise" : "fall"}]
    if {$sense eq "positive_unate"} { return $out_edge }
    return [expr {$out_edge eq "rise" ? "fall" : "rise"}]
}

# An arc's four tables scaled to vdd_v, unrounded: table -> rows.
proc ::udlibtk::scale::scaled_tables {fit arc header vdd_v} {
    variable tables
    set key [arc_key $arc]
    set sense [dict get $fit arcs $key sense]
    set values [arc_model_values $fit $arc $vdd_v]
    set out [dict create]
    foreach table $tables {
        lassign [dict get $arc tables $table] index_1 index_2 rows
        lassign [dict get $values $table] model_base model_v
        set scaled {}
        set k 0
        foreach slew $index_1 row $rows {
            set t50 [t50_ps $header [input_edge $sense $table] $slew]
            set out_row {}
            foreach load $index_2 base_ps $row {
                set what "[arc_name $arc] $table at $slew ps, $load fF, [format %.2f $vdd_v] V"
                lappend out_row [scaled_entry $table $base_ps [lindex $model_base $k] [lindex $model_v $k] $t50 $what]
                incr k
            }
            lappend scaled $out_row
        }
        dict set out $table $scaled
    }
    return $out
}

# --- the library --------------------------------------------------------------------------

# A values attribute's text from rows, as the writer writes them
proc ::udlibtk::scale::values_text {rows} {
    return [join [lmap r $rows {string cat \" [join [lmap x $r {::udlibtk::liberty::num $x}] ,] \"}] ", "]
}

# A timing group with its tables' values replaced: tables is table -> rows
proc ::udlibtk::scale::replace_tables {group tables} {
    set items {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "G" && [dict exists $tables [lindex $item 1]]} {
            set table_items [lmap it [lindex $item 3] {
                expr {[lindex $it 0] eq "C" && [lindex $it 1] eq "values"
                    ? [list C values [values_text [dict get $tables [lindex $item 1]]]] : $it}
            }]
            set item [lreplace $item 3 3 $table_items]
        }
        lappend items $item
    }
    return [lreplace $group 3 3 $items]
}

# The header's voltages at vdd_v; the operating conditions renamed for it
proc ::udlibtk::scale::header_items {items vdd_v conditions_var} {
    upvar 1 $conditions_var renamed
    set v [::udlibtk::liberty::num $vdd_v]
    set tag [string map {. P} $v]
    set out {}
    foreach item $items {
        lassign $item kind name value
        switch -- $kind/$name {
            S/nom_voltage { set item [list S nom_voltage $v] }
            C/voltage_map {
                if {[string match "VDD,*" $value]} { set item [list C voltage_map "VDD, $v"] }
            }
            G/operating_conditions {
                set new [regsub {^PVT_[0-9]+P[0-9]+V_} $value PVT_${tag}V_]
                if {$new eq $value} { error "udlibtk scale: operating conditions '$value' are not named PVT_xPyV_..." }
                dict set renamed $value $new
                set group_items [lmap it [lindex $item 3] {
                    expr {[lindex $it 0] eq "S" && [lindex $it 1] eq "voltage" ? [list S voltage $v] : $it}
                }]
                set item [list G operating_conditions $new $group_items]
            }
            G/input_voltage - G/output_voltage {
                set group_items [lmap it [lindex $item 3] {
                    expr {[lindex $it 0] eq "S" && [lindex $it 1] in {vih vimax voh vomax} ? [list S [lindex $it 1] $v] : $it}
                }]
                set item [lreplace $item 3 3 $group_items]
            }
        }
        lappend out $item
    }
    set items $out
    set out {}
    foreach item $items {
        if {[lindex $item 0] eq "S" && [lindex $item 1] eq "default_operating_conditions"} {
            set old [lindex $item 2]
            if {![dict exists $renamed $old]} { error "udlibtk scale: default_operating_conditions names '$old', which the library does not define" }
            set item [list S default_operating_conditions [dict get $renamed $old]]
        }
        lappend out $item
    }
    return $out
}

# The cell group scaled: each state's tables, each pin default the greatest of its states,
# and the pin capacitances of pincap (pin -> {capacitance C rise_capacitance R ...}) if given.
proc ::udlibtk::scale::cell_items {cell_group fit arcs header vdd_v pincap} {
    set scaled [dict create]
    foreach arc $arcs {
        dict set scaled [list [dict get $arc output] [dict get $arc related] [dict get $arc when]] \
            [scaled_tables $fit $arc $header $vdd_v]
    }
    set items {}
    foreach item [lindex [::udlibtk::liberty::expand $cell_group] 3] {
        if {[lindex $item 0] ne "G" || [lindex $item 1] ne "pin"} {
            lappend items $item
            continue
        }
        set pin [lindex $item 2]
        set pin_items {}
        foreach it [lindex $item 3] {
            lassign $it kind name
            if {$kind eq "S" && $name in {capacitance rise_capacitance fall_capacitance} && $pincap ne ""} {
                if {![dict exists $pincap $pin $name]} { error "udlibtk scale: the capacitance file has no $name of pin $pin" }
                set it [list S $name [dict get $pincap $pin $name]]
            }
            if {$kind eq "G" && $name eq "timing"} {
                set related [::udlibtk::liberty::attr $it related_pin]
                set when [::udlibtk::liberty::attr $it when ""]
                set key [list $pin $related $when]
                if {[dict exists $scaled $key]} {
                    set it [replace_tables $it [dict get $scaled $key]]
                } elseif {$when eq ""} {
                    set states [dict filter $scaled script {k v} {expr {[lindex $k 0] eq $pin && [lindex $k 1] eq $related}}]
                    if {[dict size $states] == 0} { error "udlibtk scale: pin $pin related_pin $related has a default group and no state" }
                    set greatest [dict create]
                    foreach table $::udlibtk::scale::tables {
                        dict set greatest $table [::udlibtk::timing::table_max [lmap t [dict values $states] {dict get $t $table}]]
                    }
                    set it [replace_tables $it $greatest]
                } else {
                    error "udlibtk scale: pin $pin related_pin $related when '$when' is no arc of the fit"
                }
            }
            lappend pin_items $it
        }
        lappend items [lreplace $item 3 3 $pin_items]
    }
    return [list G cell [lindex $cell_group 2] $items]
}

# The first comment of a scaled library, for its body
proc ::udlibtk::scale::stamp_text {cell base_path fit_path vdd_v values_from pincap_line check_line base_digest body} {
    set v [format %.2f $vdd_v]
    set lines [list \
        "Generated by udlibtk scale from the tt library and the switch-level model; do not edit." \
        "   Remade only by make scale (bin/udlibtk scale -lib liberty/tt/$cell.lib -vdd $v" \
        "   -out liberty/[corner_name $vdd_v]/$cell.lib). Each delay and transition entry is the tt" \
        "   entry times model($v V) / model(0.70 V) of its arc, a delay with the input's 50% time" \
        "   added before and taken off after; bin/udlibtk trace prints the base entry's deck, the" \
        "   factor and the arc's terms." \
        "   scale base: liberty/tt/$cell.lib sha256 [::udlibtk::sha256_file $base_path]" \
        "   scale base deck inputs sha256: $base_digest" \
        "   scale fit: fits/[file tail $fit_path] sha256 [::udlibtk::sha256_file $fit_path]" \
        "   scale supply: $v V" \
        "   scale model values: $values_from" \
        "   scale capacitance: $pincap_line" \
        "   scale check: $check_line" \
        "   written by: udlibtk scale" \
        "   body sha256: [::udlibtk::sha256 $body]"]
    return [join $lines \n]
}

# A scaled library's text. base_path is a committed tt library; fit_path the flavour's fit
# file unless given; pincap_path a file of pin capacitances measured at vdd_v, or "" to keep
# the base's.
proc ::udlibtk::scale::library_text {base_path vdd_v {fit_path ""} {pincap_path ""}} {
    variable scaled_vdd_v
    set at [check_supply $vdd_v]
    set stamp [::udlibtk::stamp::read $base_path]
    if {[dict get $stamp corner] ne "tt"} { error "udlibtk scale: $base_path is a [dict get $stamp corner] library; scale takes a tt library" }
    ::udlibtk::stamp::check_body $base_path
    set cell [dict get $stamp cell]
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} { error "udlibtk scale: $base_path: cell $cell is not an ASAP7 cell" }
    if {$fit_path eq ""} { set fit_path [fit_path $flavour] }
    set committed [expr {$at eq [format %.3f $scaled_vdd_v]}]
    set fit [load_fit $flavour $fit_path [expr {!$committed}]]
    set recorded [recorded_hash $fit_path liberty/tt/$cell.lib]
    if {$recorded ne [::udlibtk::sha256_file $base_path]} {
        error "udlibtk scale: $base_path is not the tt library that [file tail $fit_path] was fitted on (sha256 [::udlibtk::sha256_file $base_path], the fit records '$recorded')"
    }
    # A cell with a table that the committed check finds over the bound is never written
    set results_path [::udlibtk::scalecheck::results_path $flavour]
    set misses [::udlibtk::scalecheck::cell_misses $cell [::udlibtk::scalecheck::load_results $flavour $results_path]]
    if {[llength $misses]} {
        set worst [::udlibtk::scalecheck::worst_of [lmap t $misses {dict replace $t error [dict get $t worst]}]]
        error "udlibtk scale: $cell is left out of every scaled library: [llength $misses] of its tables miss the 5%/2 ps bound\
            against direct runs ([file tail $results_path]), the worst [::udlibtk::scalecheck::miss_text $worst]"
    }
    set check_line "fits/[file tail $results_path] sha256 [::udlibtk::sha256_file $results_path]"
    set pincap ""
    set pincap_line "the tt library's, measured at 0.70 V (no file of capacitances at [format %.2f $vdd_v] V was given)"
    if {$pincap_path ne ""} {
        if {$at ne [format %.3f $scaled_vdd_v]} {
            error "udlibtk scale: $pincap_path holds capacitances at [format %.2f $scaled_vdd_v] V, not at $at V"
        }
        set all [load_pincap $pincap_path]
        if {![dict exists $all $cell]} { error "udlibtk scale: $pincap_path has no capacitances of $cell" }
        set pincap [dict get $all $cell]
        set pincap_line "measured at [format %.2f $vdd_v] V, fits/[file tail $pincap_path] sha256 [::udlibtk::sha256_file $pincap_path]"
    }
    set arcs [library_arcs $base_path]
    set header [::udlibtk::header::load $flavour tt]
    set tree [::udlibtk::liberty::read_lib $base_path]
    set items {}
    foreach item [header_items [lindex $tree 3] $vdd_v renamed] {
        if {[lindex $item 1] eq "cell" && [lindex $item 0] in {G T}} {
            set item [cell_items $item $fit $arcs $header $vdd_v $pincap]
        }
        lappend items $item
    }
    set name [regsub {_tt$} [lindex $tree 2] _[corner_name $vdd_v]]
    set body [::udlibtk::liberty::write_text [list G library $name $items]]
    set values_from [expr {$committed ? "the fit file's, at 0.70 and $at V" : "the fit file's at 0.70 V; at $at V integrated from its terms"}]
    set text "/* [stamp_text $cell $base_path $fit_path $vdd_v $values_from $pincap_line $check_line [dict get $stamp digest] $body] */\n$body"
    if {[string length $text] >= $::udlibtk::liberty::MAX_BYTES} {
        error "udlibtk scale: the scaled library of $cell would be [string length $text] bytes, over the $::udlibtk::liberty::MAX_BYTES-byte limit"
    }
    return $text
}

# --- the command --------------------------------------------------------------------------

# scale -lib FILE -vdd V -out FILE [-fit FILE] [-capacitance FILE]
proc ::udlibtk::cmd::scale {args} {
    set o [parse_keys scale $args {-lib -vdd -out -fit -capacitance} {}]
    set lib [need scale $o -lib]
    set vdd_v [need scale $o -vdd]
    set out [need scale $o -out]
    ::udlibtk::scale::check_supply $vdd_v
    set inputs [list -lib $lib]
    foreach key {-fit -capacitance} { if {[dict exists $o $key]} { lappend inputs $key [dict get $o $key] } }
    ::udlibtk::output_for scale $out $inputs
    if {![file exists $lib]} { error "udlibtk scale: -lib $lib does not exist" }
    set start_ms [clock milliseconds]
    set text [::udlibtk::scale::library_text $lib $vdd_v \
        [expr {[dict exists $o -fit] ? [dict get $o -fit] : ""}] \
        [expr {[dict exists $o -capacitance] ? [dict get $o -capacitance] : ""}]]
    ::udlibtk::write_atomic $out $text
    puts "udlibtk scale: wrote $out ([string length $text] bytes) from $lib at [format %.2f $vdd_v] V,\
        [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s"
    return $out
}

# --- the scaled library of every cell -----------------------------------------------------

# Every cell of the list in each flavour scaled to the supply into folder, which is made
# anew: a cell that any check misses is left out and named with its misses. Returns a dict
# {written left_out}, left_out cell -> misses.
proc ::udlibtk::scale::write_folder {folder vdd_v {pincap_path ""}} {
    set written {}
    set left_out [dict create]
    set texts [dict create]
    foreach flavour {R L SL} {
        set results [::udlibtk::scalecheck::load_results $flavour]
        foreach lib [libraries $flavour] {
            set cell [file rootname [file tail $lib]]
            set misses [::udlibtk::scalecheck::cell_misses $cell $results]
            if {[llength $misses]} {
                dict set left_out $cell $misses
                continue
            }
            dict set texts $cell [library_text $lib $vdd_v "" $pincap_path]
        }
    }
    # The folder whole: a cell newly left out must not keep its old file
    set target [::udlibtk::resolved $folder]
    set fresh $target.new[pid]
    file delete -force $fresh
    file mkdir $fresh
    dict for {cell text} $texts {
        ::udlibtk::write_atomic [file join $fresh $cell.lib] $text
        lappend written $cell
    }
    file delete -force $target
    file rename $fresh $target
    return [dict create written $written left_out $left_out]
}

# tclsh tcl/scale_lib.tcl write -out FOLDER ?-vdd V? ?-capacitance FILE?
proc ::udlibtk::scale::lib_main {argv} {
    variable scaled_vdd_v
    set o [::udlibtk::cmd::parse_keys "scale write" [lrange $argv 1 end] {-out -vdd -capacitance} {}]
    if {[lindex $argv 0] ne "write"} { error "udlibtk scale: unknown command '[lindex $argv 0]' (write)" }
    set folder [::udlibtk::cmd::need "scale write" $o -out]
    set vdd_v [expr {[dict exists $o -vdd] ? [dict get $o -vdd] : $scaled_vdd_v}]
    check_supply $vdd_v
    set pincap [expr {[dict exists $o -capacitance] ? [dict get $o -capacitance] : ""}]
    set start_ms [clock milliseconds]
    set r [write_folder $folder $vdd_v $pincap]
    puts "udlibtk scale: wrote [llength [dict get $r written]] libraries under $folder at [format %.2f $vdd_v] V,\
        [format %.1f [expr {([clock milliseconds] - $start_ms) / 1000.0}]] s"
    dict for {cell misses} [dict get $r left_out] {
        set worst [::udlibtk::scalecheck::worst_of [lmap t $misses {dict replace $t error [dict get $t worst]}]]
        set count [expr {[llength $misses] == 1 ? "1 table misses" : "[llength $misses] tables miss"}]
        puts "udlibtk scale: left out $cell: $count; the worst [::udlibtk::scalecheck::miss_text $worst]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && [package provide udlibtk] ne ""} {
    if {[catch {::udlibtk::scale::lib_main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
