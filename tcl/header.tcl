# header.tcl: the library header of a flavour and corner, read from the kit's shipped files.
#
# One header per flavour and corner comes from the AO library, which exists at every
# corner: thresholds, slew derate, units, operating conditions, driver waveform and
# templates are read, never typed in. The shipped file a cell comes from must agree with
# it in value; from that file only the cell's own index values are taken.

namespace eval ::udlibtk::header {
    namespace path ::udlibtk::liberty
    variable text_cache   ;# resolved file -> whole text
    variable head_cache   ;# resolved file -> header tree
    array set text_cache {}
    array set head_cache {}
    # Attributes compared between shipped files, by value.
    variable agree_attrs {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit
        capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_voltage nom_temperature
    }
    # Header attributes that describe the kit's own file and are not carried over.
    variable dropped_attrs {comment date revision}
}

proc ::udlibtk::header::kit_dir {} {
    ::udlibtk::require_env FLOW_HOME
    set d [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
    if {![file isdirectory $d]} { error "udlibtk: the kit's NLDM folder $d is missing" }
    return $d
}

# A link resolved to the file it names (the SIMPLE RVT FF file is a link to a 2025 file).
proc ::udlibtk::header::resolve {path} {
    set seen 0
    while {[file type $path] eq "link"} {
        set target [file readlink $path]
        if {[file pathtype $target] ne "absolute"} {
            set target [file join [file dirname $path] $target]
        }
        set path $target
        if {[incr seen] > 16} { error "udlibtk: $path: too many links" }
    }
    return [file normalize $path]
}

# Every shipped standard-cell file of a flavour and corner, links resolved, each once.
proc ::udlibtk::header::shipped_files {flavour corner} {
    set kit_flavour [::udlibtk::corners::kit_flavour $flavour]
    set tag [dict get [::udlibtk::corners::get $corner] kit_tag]
    set out {}
    foreach f [lsort [glob -nocomplain -directory [kit_dir] asap7sc7p5t_*_${kit_flavour}_${tag}_nldm_*.lib*]] {
        set r [resolve $f]
        if {$r ni $out} { lappend out $r }
    }
    return $out
}

# The AO file of a flavour and corner: the one header source.
proc ::udlibtk::header::ao_file {flavour corner} {
    set kit_flavour [::udlibtk::corners::kit_flavour $flavour]
    set tag [dict get [::udlibtk::corners::get $corner] kit_tag]
    set found [glob -nocomplain -directory [kit_dir] asap7sc7p5t_AO_${kit_flavour}_${tag}_nldm_*.lib*]
    if {[llength $found] != 1} {
        error "udlibtk: expected one shipped AO file for $flavour $corner in [kit_dir], found [llength $found]"
    }
    return [resolve [lindex $found 0]]
}

proc ::udlibtk::header::text {file} {
    variable text_cache
    if {![info exists text_cache($file)]} {
        set text_cache($file) [::udlibtk::liberty::read_text $file]
    }
    return $text_cache($file)
}

# The header of a shipped file: its library group up to the first cell.
proc ::udlibtk::header::head_tree {file} {
    variable head_cache
    if {![info exists head_cache($file)]} {
        set t [text $file]
        if {![regexp -indices {\n\s*cell\s*\(} $t at]} {
            error "udlibtk: $file: no cell group found"
        }
        set head "[string range $t 0 [lindex $at 0]]\n\}\n"
        set head_cache($file) [::udlibtk::liberty::parse $head $file]
    }
    return $head_cache($file)
}

# The text of one cell's group in a shipped file, or "" when the file lacks it.
proc ::udlibtk::header::cell_text {file cell} {
    set t [text $file]
    if {![regexp -indices "\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\{" $t at]} {
        return ""
    }
    set start [expr {[lindex $at 0] + 1}]
    set open [lindex $at 1]
    # Find the brace that closes the group: strings in Liberty hold no braces.
    set depth 0
    foreach pos [regexp -all -inline -indices -start $open {[{}]} $t] {
        set p [lindex $pos 0]
        if {[string index $t $p] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $t $start $p] }
    }
    error "udlibtk: $file: cell $cell has no closing brace"
}

# The shipped file that holds a cell, at a flavour and corner.
proc ::udlibtk::header::cell_file {cell flavour corner} {
    set hits {}
    foreach f [shipped_files $flavour $corner] {
        if {[cell_text $f $cell] ne ""} { lappend hits $f }
    }
    if {[llength $hits] == 0} {
        error "udlibtk: no shipped file in [kit_dir] holds cell $cell at $flavour $corner"
    }
    return [lindex $hits 0]
}

# The method characterises combinational cells with one or two outputs. A sequential or
# clock-gating cell is refused, by what its shipped Liberty holds, before anything runs.
proc ::udlibtk::header::check_combinational {cell flavour corner} {
    set file [cell_file $cell $flavour $corner]
    set text [cell_text $file $cell]
    foreach {pattern kind} {
        {\mclock_gating_integrated_cell\s*:} "a clock-gating cell (clock_gating_integrated_cell"
        {\m(?:ff|ff_bank)\s*\(} "a sequential cell (an ff group"
        {\m(?:latch|latch_bank)\s*\(} "a sequential cell (a latch group"
        {\mstatetable\s*\(} "a sequential cell (a statetable group"
    } {
        if {[regexp $pattern $text]} {
            error "udlibtk: $cell is $kind in [file tail $file]); udlibtk characterises\
                combinational cells only, with one or two outputs"
        }
    }
}

# The cell group of a shipped file, parsed.
proc ::udlibtk::header::cell_group {file cell} {
    set body [cell_text $file $cell]
    if {$body eq ""} { error "udlibtk: $file has no cell $cell" }
    set lib [::udlibtk::liberty::parse "library (x) \{\n$body\n\}\n" "$file cell $cell"]
    return [lindex [::udlibtk::liberty::items $lib] 0]
}

# --- agreement --------------------------------------------------------------------------

# Two attribute texts agree in value: as numbers where both are numbers, else as text
# with blanks and quotes removed (units such as "1ps", capacitive_load_unit (1,ff)).
proc ::udlibtk::header::same_value {a b} {
    set a [string map {\" "" " " ""} $a]
    set b [string map {\" "" " " ""} $b]
    # The words between the numbers must match as text, and the numbers as numbers.
    set na [::udlibtk::liberty::numbers $a]
    set nb [::udlibtk::liberty::numbers $b]
    regsub -all {[-+0-9.eE]+} $a # ta
    regsub -all {[-+0-9.eE]+} $b # table
    if {$ta ne $table || [llength $na] != [llength $nb]} { return 0 }
    foreach x $na y $nb {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            if {$x ne $y} { return 0 }
        } elseif {abs($x - $y) > 1e-9 * max(1.0, abs($x), abs($y))} {
            return 0
        }
    }
    return 1
}

# The compared facts of a header, as a dict of key -> value text.
proc ::udlibtk::header::facts {tree} {
    variable agree_attrs
    set f [dict create]
    foreach a $agree_attrs {
        set v [::udlibtk::liberty::attr $tree $a ""]
        if {$v eq ""} { set v [::udlibtk::liberty::complex $tree $a ""] }
        dict set f $a $v
    }
    # Operating conditions are compared by value, not by name .
    set oc_name [::udlibtk::liberty::attr $tree default_operating_conditions ""]
    set oc [lindex [::udlibtk::liberty::groups $tree operating_conditions $oc_name] 0]
    foreach a {process temperature voltage} {
        dict set f operating_conditions.$a [expr {$oc eq "" ? "" : [::udlibtk::liberty::attr $oc $a ""]}]
    }
    set i 0
    foreach w [::udlibtk::liberty::groups $tree normalized_driver_waveform] {
        dict set f waveform$i.name [::udlibtk::liberty::attr $w driver_waveform_name ""]
        foreach c {index_1 index_2 values} {
            dict set f waveform$i.$c [::udlibtk::liberty::complex $w $c ""]
        }
        incr i
    }
    return $f
}

# Refuse two headers that disagree, naming both files and the first fact that differs.
proc ::udlibtk::header::check_agree {tree_a file_a tree_b file_b} {
    set fa [facts $tree_a]
    set fb [facts $tree_b]
    dict for {k va} $fa {
        set vb [dict get $fb $k]
        if {![same_value $va $vb]} {
            error "udlibtk: shipped headers disagree on $k: '$va' in $file_a, '$vb' in $file_b"
        }
    }
    return 1
}

# --- the header of a flavour and corner ---------------------------------------------

# The delay template of a header: the one lu_table_template over input_net_transition and
# total_output_net_capacitance.
proc ::udlibtk::header::delay_template {tree} {
    set hits {}
    foreach g [::udlibtk::liberty::groups $tree lu_table_template] {
        if {[::udlibtk::liberty::attr $g variable_1 ""] eq "input_net_transition"
            && [::udlibtk::liberty::attr $g variable_2 ""] eq "total_output_net_capacitance"} {
            lappend hits $g
        }
    }
    if {[llength $hits] != 1} {
        error "udlibtk: expected one delay template in the AO header, found [llength $hits]"
    }
    return [lindex $hits 0]
}

# The header as a dict:
#   file tree vdd_v temp_c time_unit capacitive_load_unit
#   delay_template delay_index_1 delay_index_2
#   in_rise_pct in_fall_pct out_rise_pct out_fall_pct slew_derate
#   slew_lo_rise_pct slew_hi_rise_pct slew_lo_fall_pct slew_hi_fall_pct
#   waveform_rise waveform_fall (and waveform_default where the file has an unnamed one):
#     {slews normalized-voltages rows-of-times}
#   items: the header items to write, with only the templates that are used.
proc ::udlibtk::header::load {flavour corner} {
    set file [ao_file $flavour $corner]
    set tree [head_tree $file]
    set header [dict create file $file tree $tree]
    dict set header vdd_v [attr $tree nom_voltage]
    dict set header temp_c [attr $tree nom_temperature]
    set corner_vdd [dict get [::udlibtk::corners::get $corner] vdd_v]
    if {abs([dict get $header vdd_v] - $corner_vdd) > 1e-9} {
        error "udlibtk: $file gives nom_voltage [dict get $header vdd_v], but corner $corner is $corner_vdd V"
    }
    foreach {key attr} {
        in_rise_pct input_threshold_pct_rise in_fall_pct input_threshold_pct_fall
        out_rise_pct output_threshold_pct_rise out_fall_pct output_threshold_pct_fall
        slew_lo_rise_pct slew_lower_threshold_pct_rise slew_hi_rise_pct slew_upper_threshold_pct_rise
        slew_lo_fall_pct slew_lower_threshold_pct_fall slew_hi_fall_pct slew_upper_threshold_pct_fall
        slew_derate slew_derate_from_library
    } {
        dict set header $key [attr $tree $attr]
    }
    foreach u {time_unit capacitive_load_unit} {
        set v [attr $tree $u ""]
        if {$v eq ""} { set v [complex $tree $u] }
        dict set header $u $v
    }
    if {[dict get $header time_unit] ne "1ps" || [string map {" " ""} [dict get $header capacitive_load_unit]] ne "1,ff"} {
        error "udlibtk: $file: units [dict get $header time_unit] and [dict get $header capacitive_load_unit]; the writer works in 1ps and 1ff"
    }
    set tmpl [delay_template $tree]
    dict set header delay_template [names $tmpl]
    dict set header delay_index_1 [numbers [complex $tmpl index_1]]
    dict set header delay_index_2 [numbers [complex $tmpl index_2]]
    # Driver waveform: the groups named rise and fall; the unnamed one serves both.
    set used [list [dict get $header delay_template]]
    foreach w [groups $tree normalized_driver_waveform] {
        set waveform_name [attr $w driver_waveform_name ""]
        lappend used [names $w]
        set waveform [list [numbers [complex $w index_1]] \
                    [numbers [complex $w index_2]] \
                    [rows [complex $w values]]]
        if {[string match *:rise $waveform_name]} { dict set header waveform_rise $waveform }
        if {[string match *:fall $waveform_name]} { dict set header waveform_fall $waveform }
        if {$waveform_name eq ""} { dict set header waveform_default $waveform }
    }
    foreach edge {rise fall} {
        if {![dict exists $header waveform_$edge]} {
            if {![dict exists $header waveform_default]} {
                error "udlibtk: $file has no normalized_driver_waveform for the $edge edge"
            }
            dict set header waveform_$edge [dict get $header waveform_default]
        }
    }
    dict set header items [header_items $tree $used]
    return $header
}

# Header items carried into a written library: all but the kit file's own notes, and of the
# templates only those that are used, library-level groups included .
proc ::udlibtk::header::header_items {tree used} {
    variable dropped_attrs
    set out {}
    foreach it [::udlibtk::liberty::items $tree] {
        lassign $it kind name value
        if {$kind eq "S" && $name in $dropped_attrs} { continue }
        if {$kind eq "G" && $name in {lu_table_template power_lut_template} && $value ni $used} { continue }
        if {$kind eq "G" && $name eq "cell"} { continue }
        lappend out $it
    }
    return $out
}

# A cell's index values at a flavour and corner, from its own shipped file, after checking
# that file's header against the AO header. Returns a dict: source (that file) and index
# (output pin -> {index_1 index_2}).
proc ::udlibtk::header::cell_index {cell flavour corner} {
    set ao [ao_file $flavour $corner]
    set src [cell_file $cell $flavour $corner]
    if {$src ne $ao} {
        check_agree [head_tree $ao] $ao [head_tree $src] $src
    }
    set g [cell_group $src $cell]
    set out [dict create]
    foreach pin [groups $g pin] {
        set seen {}
        foreach timing [groups $pin timing] {
            foreach table [items $timing] {
                if {[lindex $table 0] ne "G" || [lindex $table 1] ni {cell_rise cell_fall rise_transition fall_transition}} { continue }
                set index [list [numbers [complex $table index_1]] [numbers [complex $table index_2]]]
                if {$seen eq ""} {
                    set seen $index
                } elseif {$seen ne $index} {
                    error "udlibtk: $src: cell $cell pin [names $pin] has tables on different indices"
                }
            }
        }
        if {$seen ne ""} { dict set out [names $pin] $seen }
    }
    if {[dict size $out] == 0} { error "udlibtk: $src: cell $cell has no delay tables to take indices from" }
    return [dict create source $src index $out]
}
