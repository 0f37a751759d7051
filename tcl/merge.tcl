# merge.tcl: merge libraries, and subset one to named cells.

namespace eval ::udlibtk::merge {
    namespace path ::udlibtk::liberty
    # A refusal names the first differing item in this order, then templates, then the rest
    # by name, so that it names the same item whichever file comes first.
    variable ranked [concat $::udlibtk::header::agree_attrs {operating_conditions voltage_map normalized_driver_waveform}]
    # Complex attributes that a library holds once per first argument
    variable keyed_by_argument {voltage_map define define_group define_cell_area}
    # Units in Liberty's spellings, each with its scale in SI; capacitive_load_unit is a
    # number and ff or pf. OpenSTA reads other spellings without a word or wrongly ("1.0ps"
    # as 1 s, "1Mohm" as 1 milliohm), so merge reads no other.
    variable unit_scales {
        time_unit {1ps 1e-12 10ps 1e-11 100ps 1e-10 1ns 1e-9}
        voltage_unit {1mV 1e-3 10mV 1e-2 100mV 1e-1 1V 1}
        current_unit {1uA 1e-6 10uA 1e-5 100uA 1e-4 1mA 1e-3 10mA 1e-2 100mA 1e-1 1A 1}
        pulling_resistance_unit {1ohm 1 10ohm 10 100ohm 100 1kohm 1e3}
        leakage_power_unit {1pW 1e-12 10pW 1e-11 100pW 1e-10 1nW 1e-9 10nW 1e-8 100nW 1e-7
            1uW 1e-6 10uW 1e-5 100uW 1e-4 1mW 1e-3}
    }
    variable unit_symbols {
        time_unit s voltage_unit V current_unit A pulling_resistance_unit ohm
        leakage_power_unit W capacitive_load_unit F
    }
}

namespace eval ::udlibtk::subset {
    namespace path ::udlibtk::liberty
}

namespace eval ::udlibtk::cmd {}

# --- reading the inputs ------------------------------------------------------------------

# A path as records give it: relative to the project's root when under it
proc ::udlibtk::merge::label {path} {
    set full [file normalize $path]
    set root [file normalize $::udlibtk::root]
    if {[string first $root/ $full] == 0} { return [string range $full [string length $root/] end] }
    return $full
}

# One input file
proc ::udlibtk::merge::input {path} {
    set text [read_text $path]
    return [dict create label [label $path] text $text tree [parse $text $path]]
}

proc ::udlibtk::merge::cell_names {tree} {
    return [lmap c [groups $tree cell] {string trim [names $c] \"}]
}

# The default operating conditions, or ""
proc ::udlibtk::merge::default_conditions {tree label} {
    set name [attr $tree default_operating_conditions ""]
    if {$name eq ""} { return "" }
    set found [groups $tree operating_conditions $name]
    if {[llength $found] == 0} {
        error "udlibtk: $label: default_operating_conditions names $name, which the library does not hold"
    }
    return [lindex $found 0]
}

# The default driver waveform (no driver_waveform_name), or ""
proc ::udlibtk::merge::default_waveform {tree} {
    foreach w [groups $tree normalized_driver_waveform] {
        if {[attr $w driver_waveform_name ""] eq ""} { return $w }
    }
    return ""
}

# --- units -------------------------------------------------------------------------------

# A unit's text without quotes or blanks: "1ps" -> 1ps, (1, ff) -> 1,ff
proc ::udlibtk::merge::spelling {value} {
    return [string map {\" "" " " "" \t ""} $value]
}

# The scale in SI of a unit as Liberty spells it, or "" for any other spelling
proc ::udlibtk::merge::unit_scale {name value} {
    variable unit_scales
    set value [spelling $value]
    if {$name eq "capacitive_load_unit"} {
        if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?),(ff|pf)$} $value -> number suffix] || $number <= 0} {
            return ""
        }
        return [expr {$number * ($suffix eq "ff" ? 1e-15 : 1e-12)}]
    }
    if {![dict exists $unit_scales $name $value]} { return "" }
    return [dict get $unit_scales $name $value]
}

# Every unit of an input in one of Liberty's spellings; another is refused by name
proc ::udlibtk::merge::check_units {tree label {cmd merge}} {
    variable unit_scales
    variable unit_symbols
    foreach item [items $tree] {
        lassign $item kind name value
        if {$kind ni {S C} || ![dict exists $unit_symbols $name]} { continue }
        if {[unit_scale $name $value] ne ""} { continue }
        if {$name eq "capacitive_load_unit"} {
            set allowed "a number, then ff or pf, as (1,ff)"
        } else {
            set allowed [join [dict keys [dict get $unit_scales $name]] {, }]
        }
        error "udlibtk $cmd: $label: $name '[spelling $value]' is not spelled as Liberty allows\
            ($allowed); $cmd reads a unit in no other spelling"
    }
}

# Units agree only when spelled alike; other items by value
proc ::udlibtk::merge::same_fact {key a b} {
    variable unit_symbols
    if {[dict exists $unit_symbols $key]} { return [expr {[spelling $a] eq [spelling $b]}] }
    return [::udlibtk::header::same_value $a $b]
}

# --- comparing by value ------------------------------------------------------------------

# Items as key -> value text, subgroups under their type and name
proc ::udlibtk::merge::flatten {items prefix} {
    set out [dict create]
    foreach item $items {
        lassign $item kind name value
        if {$kind in {G T}} {
            set sub "$prefix $name ($value)"
            dict set out $sub group
            dict for {key text} [flatten [items $item] $sub] { dict set out $key $text }
            continue
        }
        set key [string trimleft "$prefix $name"]
        set base $key
        set k 2
        while {[dict exists $out $key]} { set key "$base #$k"; incr k }
        dict set out $key $value
    }
    return $out
}

# The key of a library attribute: voltage_map and the like by their first argument
proc ::udlibtk::merge::attribute_key {kind name value} {
    variable keyed_by_argument
    if {$kind eq "C" && $name in $keyed_by_argument} {
        return "$name ([string trim [lindex [split $value ,] 0]])"
    }
    return $name
}

# Library attributes, and the default operating conditions by value, not by name
proc ::udlibtk::merge::facts {tree label} {
    set out [dict create]
    foreach item [items $tree] {
        lassign $item kind name value
        if {$kind ni {S C} || $name eq "default_operating_conditions"} { continue }
        if {$name in $::udlibtk::header::dropped_attrs} { continue }
        set key [attribute_key $kind $name $value]
        set base $key
        set k 2
        while {[dict exists $out $key]} { set key "$base #$k"; incr k }
        dict set out $key $value
    }
    set conditions [default_conditions $tree $label]
    if {$conditions ne ""} {
        set out [dict merge $out [flatten [items $conditions] operating_conditions]]
    }
    return $out
}

# The first cell that takes the default driver waveform, or ""
proc ::udlibtk::merge::default_waveform_user {tree} {
    foreach cell [groups $tree cell] {
        if {"" in [::udlibtk::subset::waveform_uses [expand $cell] {}]} { return [string trim [names $cell] \"] }
    }
    return ""
}

# Library groups kept by name: templates, named driver waveforms, input_voltage and the like
proc ::udlibtk::merge::named_groups {tree label} {
    set conditions [default_conditions $tree $label]
    set waveform [default_waveform $tree]
    set out [dict create]
    foreach item [items $tree] {
        if {[lindex $item 0] ne "G" || $item eq $conditions || $item eq $waveform} { continue }
        set key [group_key $item]
        if {![dict exists $out $key]} { dict set out $key $item }
    }
    return $out
}

proc ::udlibtk::merge::group_key {group} {
    if {[type $group] eq "normalized_driver_waveform"} {
        return "normalized_driver_waveform \"[attr $group driver_waveform_name ""]\""
    }
    return "[type $group] ([names $group])"
}

proc ::udlibtk::merge::group_facts {key group} {
    set out [dict create "$key template" [names $group]]
    return [dict merge $out [flatten [items $group] $key]]
}

# Where two sets of facts differ: {key value_a value_b} each
proc ::udlibtk::merge::differences {facts_a facts_b} {
    set out {}
    foreach key [lsort -unique [concat [dict keys $facts_a] [dict keys $facts_b]]] {
        set a [expr {[dict exists $facts_a $key] ? [dict get $facts_a $key] : "(absent)"}]
        set b [expr {[dict exists $facts_b $key] ? [dict get $facts_b $key] : "(absent)"}]
        if {"(absent)" in [list $a $b] || ![same_fact $key $a $b]} {
            lappend out [list $key $a $b]
        }
    }
    return $out
}

proc ::udlibtk::merge::rank {key} {
    variable ranked
    set first [lindex [split $key " "] 0]
    set at [lsearch -exact $ranked $first]
    if {$at >= 0} { return $at }
    if {[string match *_template $first]} { return [llength $ranked] }
    return [expr {[llength $ranked] + 1}]
}

# The first difference in rank order
proc ::udlibtk::merge::first_difference {differences} {
    set sorted [lsort -command {apply {{x y} {
        set rx [::udlibtk::merge::rank [lindex $x 0]]
        set ry [::udlibtk::merge::rank [lindex $y 0]]
        if {$rx != $ry} { return [expr {$rx - $ry}] }
        return [string compare [lindex $x 0] [lindex $y 0]]
    }}} $differences]
    return [lindex $sorted 0]
}

# A refusal; a long table gives its first differing entry rather than both tables, and a
# unit spelled two ways for one scale says so. cmd is the refusing command.
proc ::udlibtk::merge::refusal {difference label_b {cmd merge}} {
    variable unit_symbols
    lassign $difference key a b label_a
    if {[dict exists $unit_symbols $key]} {
        set scale_a [unit_scale $key $a]
        set scale_b [unit_scale $key $b]
        if {$scale_a ne "" && $scale_b ne "" && abs($scale_a - $scale_b) <= 1e-9 * abs($scale_a)} {
            return "udlibtk $cmd: $label_a and $label_b differ in $key: '[spelling $a]' in $label_a,\
                '[spelling $b]' in $label_b; both are [format %g $scale_a] [dict get $unit_symbols $key],\
                but $cmd does not pick one spelling"
        }
    }
    set a [string trim $a \"]
    set b [string trim $b \"]
    set numbers_a [numbers $a]
    set numbers_b [numbers $b]
    if {[llength $numbers_a] > 4 && [llength $numbers_a] == [llength $numbers_b]
        && [regexp {^[-+0-9.eE,\s"]+$} $a] && [regexp {^[-+0-9.eE,\s"]+$} $b]} {
        set k 0
        foreach x $numbers_a y $numbers_b {
            incr k
            if {![::udlibtk::header::same_value $x $y]} {
                append key " (entry $k of [llength $numbers_a])"
                set a $x
                set b $y
                break
            }
        }
    }
    return "udlibtk $cmd: $label_a and $label_b differ in $key: '$a' in $label_a, '$b' in $label_b;\
        $cmd does not pick one"
}

# --- merging -----------------------------------------------------------------------------

# The first input's header, the named groups of the rest that it lacks, and every cell.
# Returns {tree records}, records a dict of cell -> record.
#
# The default driver waveform is taken from whichever input has one, unless a cell of an
# input without one takes it: that cell's inputs would then be driven by another waveform.
proc ::udlibtk::merge::library {inputs name} {
    set first [lindex $inputs 0]
    set label_first [dict get $first label]
    set facts_first [facts [dict get $first tree] $label_first]
    set waveform_key "normalized_driver_waveform (default)"
    set held_waveform [list [default_waveform [dict get $first tree]] $label_first]
    set without_waveform {}

    # The first input's header, each named group under its key
    set header {}
    set holders [dict create]
    foreach item [items [dict get $first tree]] {
        lassign $item kind item_name
        if {$item_name eq "cell" && $kind in {G T}} { continue }
        if {$kind eq "S" && $item_name in $::udlibtk::header::dropped_attrs} { continue }
        lappend header $item
        if {$kind eq "G" && ![dict exists $holders [group_key $item]]} {
            dict set holders [group_key $item] [list $item $label_first]
        }
    }

    # The other inputs, each checked against what is kept so far
    set cells {}
    set sources [dict create]
    set records [dict create]
    set k 0
    foreach input $inputs {
        set label [dict get $input label]
        set tree [dict get $input tree]
        check_units $tree $label
        if {[incr k] > 1} {
            set found {}
            foreach difference [differences $facts_first [facts $tree $label]] {
                lappend found [list {*}$difference $label_first]
            }
            set added {}
            dict for {key group} [named_groups $tree $label] {
                if {![dict exists $holders $key]} {
                    lappend added $key $group
                    continue
                }
                lassign [dict get $holders $key] held held_label
                foreach difference [differences [group_facts $key $held] [group_facts $key $group]] {
                    lappend found [list {*}$difference $held_label]
                }
            }

            # The default driver waveform
            lassign $held_waveform held held_label
            set waveform [default_waveform $tree]
            if {$held ne "" && $waveform ne ""} {
                foreach difference [differences [group_facts $waveform_key $held] [group_facts $waveform_key $waveform]] {
                    lappend found [list {*}$difference $held_label]
                }
            } elseif {$held ne "" && [set user [default_waveform_user $tree]] ne ""} {
                lappend found [list $waveform_key "normalized_driver_waveform ([names $held])" \
                    "(absent, and cell $user takes it)" $held_label]
            } elseif {$waveform ne ""} {
                foreach lacking $without_waveform {
                    set user [default_waveform_user [dict get $lacking tree]]
                    if {$user ne ""} {
                        lappend found [list $waveform_key "(absent, and cell $user takes it)" \
                            "normalized_driver_waveform ([names $waveform])" [dict get $lacking label]]
                        break
                    }
                }
            }

            if {[llength $found] > 0} { error [refusal [first_difference $found] $label] }
            foreach {key group} $added {
                lappend header $group
                dict set holders $key [list $group $label]
            }
            if {$held eq "" && $waveform ne ""} {
                lappend header $waveform
                set held_waveform [list $waveform $label]
            }
        }
        if {[lindex $held_waveform 0] eq ""} { lappend without_waveform $input }
        foreach cell [groups $tree cell] {
            set cell_name [string trim [names $cell] \"]
            if {[dict exists $sources $cell_name]} {
                error "udlibtk merge: cell $cell_name is in both [dict get $sources $cell_name] and $label;\
                    merge does not pick one"
            }
            dict set sources $cell_name $label
            lappend cells $cell
        }
        set records [dict merge $records [source_records $label [dict get $input text] $tree]]
    }
    return [list [group library $name [concat $header $cells]] $records]
}

# --- subset --------------------------------------------------------------------------------

# The named cells of a tree and exactly the templates, driver waveforms and operating
# conditions that the kept groups use; every other library item is kept as it stands.
proc ::udlibtk::subset::library {tree cells label} {
    ::udlibtk::merge::check_units $tree $label subset
    set all [::udlibtk::merge::cell_names $tree]
    set missing [lmap c $cells {expr {$c in $all ? [continue] : $c}}]
    if {[llength $missing] > 0} {
        set held [expr {[llength $all] <= 12 ? "its cells: [join $all {, }]" : "it holds [llength $all] cells"}]
        error "udlibtk subset: -cells names [join $missing {, }], not in $label ($held)"
    }
    set kept_cells [lmap c [groups $tree cell] {expr {[string trim [names $c] \"] in $cells ? $c : [continue]}}]

    # Driver waveforms the kept pins name, "" for the library's default
    set waveform_names {}
    foreach cell $kept_cells { lappend waveform_names {*}[waveform_uses [expand $cell] {}] }
    set waveform_names [lsort -unique $waveform_names]

    # Library items kept before templates are chosen
    set conditions_name [attr $tree default_operating_conditions ""]
    set kept {}
    set templates {}
    foreach item [items $tree] {
        lassign $item kind type item_names
        if {$kind in {G T} && $type eq "cell"} {
            if {$item in $kept_cells} { lappend kept $item }
            continue
        }
        if {$kind eq "G" && [string match *_template $type]} {
            lappend templates $item_names
            lappend kept $item
            continue
        }
        if {$kind eq "G" && $type eq "operating_conditions" && $item_names ne $conditions_name} { continue }
        if {$kind eq "G" && $type eq "normalized_driver_waveform"
            && [attr $item driver_waveform_name ""] ni $waveform_names} { continue }
        lappend kept $item
    }

    # Templates that a kept group names
    set used {}
    foreach item $kept {
        if {[lindex $item 0] in {G T} && ![string match *_template [lindex $item 1]]} {
            lappend used {*}[template_uses [expand $item] $templates]
        }
    }
    set kept [lmap item $kept {
        expr {[lindex $item 0] eq "G" && [string match *_template [lindex $item 1]]
            && [lindex $item 2] ni $used ? [continue] : $item}
    }]
    return [group library [names $tree] $kept]
}

# Templates that a group and its subgroups name, as cell_rise (delay_template_7x7_x1)
proc ::udlibtk::subset::template_uses {group templates} {
    set out {}
    if {[names $group] in $templates} { lappend out [names $group] }
    foreach item [items $group] {
        if {[lindex $item 0] in {G T}} { lappend out {*}[template_uses [expand $item] $templates] }
    }
    return [lsort -unique $out]
}

# Driver waveforms that a cell's pins name; "" where an input edge takes the default
proc ::udlibtk::subset::waveform_uses {group inherited} {
    set out {}
    foreach pin [items $group] {
        if {[lindex $pin 0] ne "G" || [lindex $pin 1] ni {pin bus bundle}} { continue }
        set own $inherited
        foreach key {direction driver_waveform driver_waveform_rise driver_waveform_fall} {
            set value [attr $pin $key ""]
            if {$value ne ""} { dict set own $key $value }
        }
        foreach key {driver_waveform driver_waveform_rise driver_waveform_fall} {
            if {[dict exists $own $key]} { lappend out [dict get $own $key] }
        }
        if {[llength [groups $pin pin]] > 0} {
            lappend out {*}[waveform_uses $pin $own]
            continue
        }
        set direction [expr {[dict exists $own direction] ? [dict get $own direction] : ""}]
        if {$direction in {input inout}} {
            foreach edge {rise fall} {
                if {![dict exists $own driver_waveform_$edge] && ![dict exists $own driver_waveform]} { lappend out "" }
            }
        }
    }
    return [lsort -unique $out]
}

# --- the record of each cell -----------------------------------------------------------------
# The reader drops comments, so a per-cell file's first comment (its deck inputs and body
# digest) is carried into a merged or subset library's first comment, one record a cell,
# with the SHA-256 of that cell's group as written there.

# Each cell's group as written, from the indentation of its head to its closing brace:
# name -> text. Liberty strings hold no braces, so braces alone match.
proc ::udlibtk::merge::cell_texts {text} {
    set text [strip_comments $text]
    set heads [regexp -all -indices -inline \
        {(?:^|\n)([ \t]*cell[ \t]*\([ \t]*"?([^\s"(){};]+)"?[ \t]*\)[ \t]*\{)} $text]
    set count [expr {[llength $heads] / 3}]
    set out [dict create]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $heads [expr {3 * $k + 1}]] start open
        set name [string range $text {*}[lindex $heads [expr {3 * $k + 2}]]]
        set stop [expr {$k + 1 < $count ? [lindex $heads [expr {3 * $k + 3}] 0] : [string length $text]}]
        set chunk [string range $text $open $stop]
        set depth 0
        set close -1
        foreach at [regexp -all -indices -inline {[{}]} $chunk] {
            set at [lindex $at 0]
            if {[string index $chunk $at] eq "\{"} { incr depth } else { incr depth -1 }
            if {$depth == 0} {
                set close [expr {$open + $at}]
                break
            }
        }
        if {$close < 0} { error "udlibtk: cell $name has no closing brace" }
        dict set out $name [string range $text $start $close]
    }
    return $out
}

# The text after the first comment, as stamp::check_body takes it
proc ::udlibtk::merge::body_of {text} {
    return [string range $text [expr {[string first "*/" $text] + 3}] end]
}

proc ::udlibtk::merge::no_record {label reason} {
    return [dict create source $label via {} lines {} reason $reason]
}

# The record each cell of a tree carries from its input's text; a cell without one says why
proc ::udlibtk::merge::source_records {label text tree} {
    set banner [banner $text]
    set out [dict create]
    if {[records_banner $banner]} {
        set records [read_records $banner]
        set texts [cell_texts [body_of $text]]
        foreach cell [cell_names $tree] {
            if {![dict exists $records $cell]} {
                dict set out $cell [no_record $label "its first comment holds no record of cell $cell"]
            } elseif {![dict exists $texts $cell]
                      || [::udlibtk::sha256 [dict get $texts $cell]] ne [dict get $records $cell cell_sha256]} {
                dict set out $cell [no_record $label "cell $cell there no longer matches the SHA-256 of its record"]
            } else {
                set record [dict get $records $cell]
                dict lappend record via $label
                dict set out $cell $record
            }
        }
        return $out
    }

    # A udlibtk comment is kept with the reason, as the cell's history
    set reason ""
    set lines {}
    if {![regexp -line {^\s*written by: udlibtk (\S+)$} $banner -> writer]} {
        set reason "its first comment is not udlibtk's"
    } else {
        set lines [split $banner \n]
        if {$writer ne "characterise"} {
            set reason "it was written by udlibtk $writer, not characterise"
        } elseif {![regexp -line {^\s*body sha256: ([0-9a-f]{64})$} $banner -> recorded]} {
            set reason "its first comment records no body sha256"
        } elseif {[::udlibtk::sha256 [body_of $text]] ne $recorded} {
            set reason "its body no longer matches the SHA-256 its first comment records"
        } elseif {![regexp {\-cell (\S+) -corner} $banner -> stamped]} {
            set reason "its first comment names no cell"
        }
    }
    foreach cell [cell_names $tree] {
        if {$reason eq "" && $cell ne $stamped} {
            set record [no_record $label "its first comment is the record of cell $stamped"]
        } else {
            set record [dict create source $label via {} lines $lines reason $reason]
        }
        dict set out $cell $record
    }
    return $out
}

# One cell's record
proc ::udlibtk::merge::record_lines {cell record digest} {
    set lines [list "record of cell $cell" "  source: [dict get $record source]"]
    foreach via [dict get $record via] { lappend lines "  via: $via" }
    lappend lines "  cell sha256: $digest"
    if {[dict get $record reason] ne ""} {
        lappend lines "  no udlibtk record: [dict get $record reason]"
    }
    foreach line [dict get $record lines] { lappend lines "  | $line" }
    lappend lines "end of record of cell $cell"
    return $lines
}

# cell -> {source via cell_sha256 lines reason}
proc ::udlibtk::merge::read_records {banner} {
    set out [dict create]
    set cell ""
    foreach line [split $banner \n] {
        if {$cell eq ""} {
            if {[regexp {^\s*record of cell (\S+)$} $line -> cell]} {
                set record [dict create source "" via {} cell_sha256 "" lines {} reason ""]
            }
            continue
        }
        if {[regexp {^\s*\|(?: (.*))?$} $line -> text]} {
            dict lappend record lines $text
        } elseif {[regexp {^\s*end of record of cell (\S+)$} $line -> ended]} {
            if {$ended ne $cell} { error "udlibtk: the record of cell $cell ends as the record of cell $ended" }
            dict set out $cell $record
            set cell ""
        } elseif {[regexp {^\s*source: (.*)$} $line -> source]} {
            dict set record source $source
        } elseif {[regexp {^\s*via: (.*)$} $line -> via]} {
            dict lappend record via $via
        } elseif {[regexp {^\s*cell sha256: ([0-9a-f]{64})$} $line -> digest]} {
            dict set record cell_sha256 $digest
        } elseif {[regexp {^\s*no udlibtk record: (.*)$} $line -> reason]} {
            dict set record reason $reason
        }
    }
    if {$cell ne ""} { error "udlibtk: the record of cell $cell has no end" }
    return $out
}

# The cells' digests are taken from the body as written
proc ::udlibtk::merge::write_library {tree records title writer path} {
    set body [write_text $tree]
    set texts [cell_texts $body]
    set lines $title
    lappend lines \
        "Each cell's record names the per-cell file it came from (and any merged or subset" \
        "file it came through), gives the SHA-256 of the cell's group as written here, and" \
        "holds that per-cell file's first comment after '|', with the cell's deck inputs."
    foreach cell [cell_names $tree] {
        lappend lines {*}[record_lines $cell [dict get $records $cell] [::udlibtk::sha256 [dict get $texts $cell]]]
    }
    lappend lines "written by: udlibtk $writer" "body sha256: [::udlibtk::sha256 $body]"
    set comment [join [concat [lrange $lines 0 0] [lmap line [lrange $lines 1 end] {expr {"   $line"}}]] \n]
    write_lib $tree $path $comment
    return [llength [dict keys $texts]]
}

# Written by merge or subset
proc ::udlibtk::merge::carries_records {path} {
    return [records_banner [banner [read_text $path]]]
}

proc ::udlibtk::merge::records_banner {banner} {
    return [regexp -line {^\s*written by: udlibtk (?:merge|subset)$} $banner]
}

# The deck record of one cell of a merged or subset library, checked: the cell's group
# still matches the SHA-256 of its record, the deck inputs their own digest, and the cell
# its group in the source per-cell file when that file is still there, or else the body its
# SHA-256. Returns what ::udlibtk::stamp::read returns for a per-cell file (cell corner
# inputs digest), with the source file and checked: source or digests.
proc ::udlibtk::merge::record {path cell} {
    set text [read_text $path]
    set banner [banner $text]
    if {![records_banner $banner]} {
        error "udlibtk: $path: its first comment is not the record of a merged or subset library"
    }
    set records [read_records $banner]
    if {![dict exists $records $cell]} {
        error "udlibtk: $path: its first comment holds no record of cell $cell"
    }
    set record [dict get $records $cell]
    set source [dict get $record source]
    if {[dict get $record reason] ne ""} {
        error "udlibtk: $path: cell $cell carries no deck record from $source: [dict get $record reason]"
    }
    set texts [cell_texts [body_of $text]]
    if {![dict exists $texts $cell]} { error "udlibtk: $path has no cell $cell" }
    if {[::udlibtk::sha256 [dict get $texts $cell]] ne [dict get $record cell_sha256]} {
        error "udlibtk: $path: cell $cell no longer matches the SHA-256 of its record (it was changed after udlibtk wrote it)"
    }

    # The cell against its source, or the body against its digest
    if {![regexp -line {^\s*body sha256: ([0-9a-f]{64})$} $banner -> body_digest]} {
        error "udlibtk: $path: its first comment records no body sha256"
    }
    set body_matches [expr {[::udlibtk::sha256 [body_of $text]] eq $body_digest}]
    set source_path [file join $::udlibtk::root $source]
    if {[file exists $source_path]} {
        check_against_source $path $text $cell $source $source_path
        set checked source
    } elseif {!$body_matches} {
        error "udlibtk: $path: its body no longer matches the SHA-256 its first comment records,\
            and the source of cell $cell, $source, is absent, so the cell cannot be checked"
    } else {
        set checked digests
    }

    # The per-cell file's first comment, read as stamp::read reads one
    set comment [join [dict get $record lines] \n]
    if {![regexp -line {^\s*written by: udlibtk characterise$} $comment]} {
        error "udlibtk: $path: the record of cell $cell is not one that udlibtk characterise wrote"
    }
    if {![regexp {characterise -cell (\S+) -corner (\S+)\)} $comment -> stamped corner] || $stamped ne $cell} {
        error "udlibtk: $path: the record of cell $cell names no characterise command for it"
    }
    lassign [::udlibtk::stamp::deck_inputs [dict get $record lines] "$path: the record of cell $cell"] inputs digest
    return [dict create cell $cell corner $corner inputs $inputs digest $digest source $source checked $checked]
}

# A cell's group in a merged or subset library is its group in the source per-cell file.
# A changed body elsewhere in the library does not condemn a cell that its source vouches for.
proc ::udlibtk::merge::check_against_source {path text cell source source_path} {
    set merged [cell_group [parse $text $path] $cell]
    set original [cell_group [read_lib $source_path] $cell]
    if {$original eq ""} {
        error "udlibtk: $path: the source of cell $cell, $source, no longer holds the cell"
    }
    if {![same $merged $original]} {
        error "udlibtk: $path: cell $cell differs from its group in its source $source\
            ([::udlibtk::liberty::first_difference $merged $original]); it was changed after udlibtk wrote it,\
            or the source was characterised again"
    }
}

# A cell's group, by its name unquoted, or ""
proc ::udlibtk::merge::cell_group {tree cell} {
    foreach group [groups $tree cell] {
        if {[string trim [names $group] \"] eq $cell} { return $group }
    }
    return ""
}

# --- commands --------------------------------------------------------------------------------

# Keys, then the input files, in the OpenSTA manner: a word beginning with '-' that is no
# key is an error naming it. Returns {keys files}.
proc ::udlibtk::merge::arguments {cmd argv keys} {
    set opts [dict create]
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word in $keys} {
            if {$i + 1 >= [llength $argv]} { error "udlibtk $cmd: $word needs a value" }
            dict set opts $word [lindex $argv [incr i]]
        } elseif {[string match -* $word]} {
            error "udlibtk $cmd: unknown argument '$word' (keys: [join $keys { }]; then the input files)"
        } else {
            lappend files $word
        }
    }
    return [list $opts $files]
}

# A -name that Liberty takes as a library's name
proc ::udlibtk::merge::library_name {cmd name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "udlibtk $cmd: -name '$name' is not a library name (a letter or '_', then letters, digits, '_' or '.')"
    }
    return $name
}

proc ::udlibtk::merge::check_input {cmd key path} {
    if {![file exists $path]} { error "udlibtk $cmd: $key $path does not exist" }
    if {![file isfile $path]} { error "udlibtk $cmd: $key $path is not a file" }
}

# merge -out FILE -name LIBRARY FILE ...
proc ::udlibtk::cmd::merge {args} {
    lassign [::udlibtk::merge::arguments merge $args {-out -name}] o files
    set out [need merge $o -out]
    set name [::udlibtk::merge::library_name merge [need merge $o -name]]
    if {[llength $files] == 0} { error "udlibtk merge: give the input FILEs after the keys" }
    ::udlibtk::output_for merge $out [concat {*}[lmap f $files {list input $f}]]
    foreach f $files { ::udlibtk::merge::check_input merge input $f }

    set inputs [lmap f $files {::udlibtk::merge::input $f}]
    lassign [::udlibtk::merge::library $inputs $name] tree records
    set title [list "Merged by udlibtk; do not edit. Library $name from [llength $files] files:"]
    foreach input $inputs { lappend title "  [dict get $input label]" }
    set cells [::udlibtk::merge::write_library $tree $records $title merge $out]
    set bare [lsort [dict keys [dict filter $records script {cell record} {expr {[dict get $record reason] ne ""}}]]]
    puts "udlibtk merge: wrote $out ([file size $out] bytes): library $name, $cells cells from [llength $files] files"
    if {[llength $bare] > 10} {
        puts "  [llength $bare] cells with no deck record, which trace refuses: [join [lrange $bare 0 9] { }] ..."
    } elseif {[llength $bare] > 0} {
        puts "  cells with no deck record, which trace refuses: [join $bare { }]"
    }
    return $out
}

# subset -lib FILE -cells {CELL ...} -out FILE
proc ::udlibtk::cmd::subset {args} {
    set o [parse_keys subset $args {-lib -cells -out} {}]
    set out [need subset $o -out]
    set lib [need subset $o -lib]
    ::udlibtk::output_for subset $out [list -lib $lib]
    ::udlibtk::merge::check_input subset -lib $lib
    set cells [need subset $o -cells]
    if {[catch {llength $cells} count] || $count == 0} {
        error "udlibtk subset: -cells '$cells' is not a list of cell names"
    }
    set cells [lsort -unique $cells]

    set input [::udlibtk::merge::input $lib]
    set label [dict get $input label]
    set tree [::udlibtk::subset::library [dict get $input tree] $cells $label]
    set records [::udlibtk::merge::source_records $label [dict get $input text] $tree]
    set total [llength [::udlibtk::merge::cell_names [dict get $input tree]]]
    set title [list "Subset by udlibtk; do not edit. Library [::udlibtk::liberty::names $tree]:\
        [llength $cells] of $total cells of" "  $label"]
    ::udlibtk::merge::write_library $tree $records $title subset $out
    puts "udlibtk subset: wrote $out ([file size $out] bytes): [llength $cells] of $total cells of $lib"
    return $out
}
