# edit.tcl: set, delete or multiply an attribute or table in named cells, pins and arcs.

namespace eval ::udlibtk::cmd {}
namespace eval ::udlibtk::edit {
    namespace path ::udlibtk::liberty
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Liberty's values for its enumerated attributes
    variable enumerated {
        direction {input output inout internal}
        timing_sense {positive_unate negative_unate non_unate}
        timing_type {
            combinational combinational_rise combinational_fall
            three_state_disable three_state_disable_rise three_state_disable_fall
            three_state_enable three_state_enable_rise three_state_enable_fall
            rising_edge falling_edge preset clear hold_rising hold_falling
            setup_rising setup_falling recovery_rising recovery_falling
            skew_rising skew_falling removal_rising removal_falling
            min_pulse_width minimum_period max_clock_tree_path min_clock_tree_path
            non_seq_setup_rising non_seq_setup_falling non_seq_hold_rising non_seq_hold_falling
            nochange_high_high nochange_high_low nochange_low_high nochange_low_low
        }
    }

    # Attributes a group cannot do without: group type -> {name reason}
    variable required {
        timing {related_pin "it names the arc's input, and a reader drops a timing group without it"}
        pin {direction "a reader takes a pin without one as neither input nor output"}
    }

    variable non_negative {area capacitance rise_capacitance fall_capacitance max_capacitance rise_transition fall_transition}

    # Delay and transition tables that a reader takes as a pair
    variable pairs {cell_rise rise_transition rise_transition cell_rise cell_fall fall_transition fall_transition cell_fall}
}

# --- keys -------------------------------------------------------------------------------

# Liberty number, finite
proc ::udlibtk::edit::is_number {text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} { return 0 }
    set x [value_of $text]
    return [expr {$x == $x && abs($x) <= 1.7976931348623157e308}]
}

# A number's text goes through scan, not expr: expr reads 010 as octal and refuses 08.
proc ::udlibtk::edit::value_of {text} {
    return [scan $text %g]
}

# Operation: {op name value factor}
proc ::udlibtk::edit::operation {keys} {
    set given [lmap key {-set -delete -multiply} {expr {[dict exists $keys $key] ? $key : [continue]}}]
    if {[llength $given] == 0} { error "udlibtk edit: give one of -set, -delete and -multiply" }
    if {[llength $given] > 1} { error "udlibtk edit: [join $given { and }] are given; give only one of them" }
    set op [string range [lindex $given 0] 1 end]
    set names [list [dict get $keys -$op]]
    if {$op eq "delete" && ![catch {llength [dict get $keys -delete]}]} {
        set names {}
        foreach name [dict get $keys -delete] {
            if {$name ni $names} { lappend names $name }
        }
        if {[llength $names] == 0} { error "udlibtk edit: -delete names nothing" }
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
            error "udlibtk edit: -$op '$name' is not a Liberty attribute or group name"
        }
    }
    set name [expr {$op eq "delete" ? $names : [lindex $names 0]}]
    if {$op eq "set" && ![dict exists $keys -value]} { error "udlibtk edit: -set $name needs -value" }
    if {$op ne "set" && [dict exists $keys -value]} { error "udlibtk edit: -value is taken only with -set" }
    if {$op eq "multiply" && ![dict exists $keys -by]} { error "udlibtk edit: -multiply $name needs -by FACTOR" }
    if {$op ne "multiply" && [dict exists $keys -by]} { error "udlibtk edit: -by is taken only with -multiply" }
    set out [dict create op $op name $name]
    if {$op eq "set"} { dict set out value [dict get $keys -value] }
    if {$op eq "multiply"} {
        set factor [string trim [dict get $keys -by]]
        if {![is_number $factor]} { error "udlibtk edit: -by '[dict get $keys -by]' is not a finite number" }
        dict set out factor $factor
    }
    return $out
}

# Scope: pin, related_pin, when, default
proc ::udlibtk::edit::scope {keys} {
    set out [dict create]
    foreach key {-pin -related_pin -when} {
        if {[dict exists $keys $key]} { dict set out [string range $key 1 end] [dict get $keys $key] }
    }
    if {[dict exists $keys -default]} { dict set out default 1 }
    if {[dict exists $out related_pin] && ![dict exists $out pin]} {
        error "udlibtk edit: -related_pin needs -pin, the pin whose timing groups are edited"
    }
    foreach key {when default} {
        if {[dict exists $out $key] && ![dict exists $out related_pin]} {
            error "udlibtk edit: -$key needs -related_pin"
        }
    }
    if {[dict exists $out when] && [dict exists $out default]} { error "udlibtk edit: give -when or -default, not both" }
    if {[dict exists $out when] && [string trim [dict get $out when]] eq ""} {
        error "udlibtk edit: -when is empty; -default selects the timing group with no when"
    }
    return $out
}

# --- finding the groups -----------------------------------------------------------------

proc ::udlibtk::edit::bare {names} {
    return [string trim $names "\" "]
}

# Named cells edited: {tree changes}
proc ::udlibtk::edit::library {tree cells scope operation origin} {
    set items [lindex $tree 3]
    set positions [lsearch -all -exact -index 1 $items cell]
    set present [lmap k $positions {bare [lindex $items $k 2]}]
    if {[llength $cells] == 0} { error "udlibtk edit: -cells names no cell" }
    set context [dict create templates [templates $tree] axes [template_axes $tree]]
    set changes {}
    set done {}
    foreach cell $cells {
        if {$cell in $done} { continue }
        lappend done $cell
        set at [lsearch -exact $present $cell]
        if {$at < 0} { error "udlibtk edit: $origin has no cell '$cell' (cells: [join $present {, }])" }
        set k [lindex $positions $at]
        lassign [edit_cell [expand [lindex $items $k]] $scope $operation $context] group lines
        lset items $k $group
        lappend changes {*}$lines
    }
    return [list [lreplace $tree 3 3 $items] $changes]
}

# Index values of each template: name -> {index_1 {...} index_2 {...}}
proc ::udlibtk::edit::template_axes {tree} {
    set out [dict create]
    foreach item [lindex $tree 3] {
        if {[lindex $item 0] ne "G" || ![string match *template [lindex $item 1]]} { continue }
        set axes [dict create]
        foreach index {index_1 index_2} {
            set text [complex $item $index ""]
            if {$text ne ""} { dict set axes $index [numbers $text] }
        }
        dict set out [lindex $item 2] $axes
    }
    return $out
}

proc ::udlibtk::edit::edit_cell {cell_group scope operation context} {
    set cell [bare [names $cell_group]]
    dict set context cell_pins [lmap p [groups $cell_group pin] {bare [names $p]}]
    if {![dict exists $scope pin]} {
        return [edit_group $cell_group $operation "cell $cell" $context]
    }
    set pin [dict get $scope pin]
    set items [lindex $cell_group 3]
    set at [pin_position $cell_group $pin]
    set pin_group [lindex $items $at]
    set label "cell $cell pin $pin"
    if {![dict exists $scope related_pin]} {
        lassign [edit_group $pin_group $operation $label $context] pin_group lines
    } else {
        set pin_items [lindex $pin_group 3]
        set lines {}
        foreach k [timing_positions $pin_group $scope [input_pins $cell_group] $label] {
            set timing [lindex $pin_items $k]
            lassign [edit_group $timing $operation [timing_label $label $timing] $context] timing timing_lines
            lset pin_items $k $timing
            lappend lines {*}$timing_lines
        }
        set pin_group [lreplace $pin_group 3 3 $pin_items]
    }
    lset items $at $pin_group
    return [list [lreplace $cell_group 3 3 $items] $lines]
}

# Pin group by name
proc ::udlibtk::edit::pin_position {cell_group pin} {
    set items [lindex $cell_group 3]
    set pins {}
    foreach k [lsearch -all -exact -index 1 $items pin] {
        set these [lmap name [split [lindex $items $k 2] ,] {bare $name}]
        if {$pin in $these} { return $k }
        lappend pins {*}$these
    }
    error "udlibtk edit: cell [bare [names $cell_group]] has no pin '$pin' (pins: [join $pins {, }])"
}

proc ::udlibtk::edit::input_pins {cell_group} {
    set out {}
    foreach g [groups $cell_group pin] {
        if {[attr $g direction ""] in {input inout}} { lappend out {*}[lmap name [split [names $g] ,] {bare $name}] }
    }
    return $out
}

# Timing groups of one related pin
proc ::udlibtk::edit::timing_positions {pin_group scope inputs label} {
    set related [dict get $scope related_pin]
    set items [lindex $pin_group 3]
    set of_related {}
    set related_pins {}
    foreach k [lsearch -all -exact -index 1 $items timing] {
        set pins [attr [lindex $items $k] related_pin ""]
        lappend related_pins {*}$pins
        if {$related in $pins} { lappend of_related $k }
    }
    if {[llength $of_related] == 0} {
        error "udlibtk edit: $label has no timing group with -related_pin '$related' (related pins: [join [lsort -unique $related_pins] {, }])"
    }
    if {![dict exists $scope when] && ![dict exists $scope default]} { return $of_related }

    set whens [lmap k $of_related {expr {[attr [lindex $items $k] when ""] eq "" ? "(none)" : [attr [lindex $items $k] when]}}]
    set chosen {}
    if {[dict exists $scope default]} {
        foreach k $of_related {
            if {[attr [lindex $items $k] when ""] eq ""} { lappend chosen $k }
        }
        set asked "with no when (-default)"
    } else {
        set when [dict get $scope when]
        set want [when_function $when $inputs]
        foreach k $of_related {
            set w [attr [lindex $items $k] when ""]
            if {$w ne "" && [when_function $w $inputs] eq $want} { lappend chosen $k }
        }
        set asked "with -when '$when'"
    }
    if {[llength $chosen] == 0} {
        error "udlibtk edit: $label has no timing group related to $related $asked (when: [join $whens {, }])"
    }
    return $chosen
}

# A when compared as trace compares it: "!B", "(!B)" and "~B" select one group.
proc ::udlibtk::edit::when_function {when inputs} {
    if {[catch {::udlibtk::trace::when_function $when $inputs} out]} {
        error [regsub {^udlibtk trace:} $out "udlibtk edit:"]
    }
    return $out
}

proc ::udlibtk::edit::timing_label {label timing} {
    set when [attr $timing when ""]
    set which [expr {$when eq "" ? "with no when" : "when \"$when\""}]
    return "$label timing related_pin [attr $timing related_pin ""] $which"
}

# --- the edit ---------------------------------------------------------------------------

# One operation in one group
proc ::udlibtk::edit::edit_group {group operation label context} {
    set name [dict get $operation name]
    set op [dict get $operation op]
    if {$op eq "delete"} { return [delete_items $group $name $label] }
    set items [lindex $group 3]
    set found [lsearch -all -exact -index 1 $items $name]
    if {[llength $found] == 0} {
        error "udlibtk edit: $label has no attribute or table '$name' to $op ([contents $items])"
    }
    set lines {}
    foreach k $found {
        set item [lindex $items $k]
        set kind [item_kind $item]
        if {$kind in {complex group}} {
            error "udlibtk edit: $label: $name is a [expr {$kind eq "complex" ? "complex attribute" : "group with no values table"}]; only -delete takes it"
        }
        lassign [${op}_$kind $item $operation $label $context] item line
        lset items $k $item
        lappend lines $line
    }
    return [list [lreplace $group 3 3 $items] $lines]
}

# Deletions of one or more names
proc ::udlibtk::edit::delete_items {group names label} {
    variable required
    variable pairs
    set items [lindex $group 3]
    set type [lindex $group 1]
    foreach name $names {
        if {[lsearch -exact -index 1 $items $name] < 0} {
            error "udlibtk edit: $label has no attribute or table '$name' to delete ([contents $items])"
        }
        if {[dict exists $required $type] && [lindex [dict get $required $type] 0] eq $name} {
            error "udlibtk edit: $label: $name cannot be deleted from a $type group: [lindex [dict get $required $type] 1]"
        }
        if {[dict exists $pairs $name]} {
            set other [dict get $pairs $name]
            if {$other ni $names && [lsearch -exact -index 1 $items $other] >= 0} {
                set both [expr {[string match cell_* $name] ? "$name $other" : "$other $name"}]
                error "udlibtk edit: $label: $name cannot be deleted while $other stays, for OpenSTA warns of a timing group that has one without the other; delete both in one command, -delete {$both}, as either order of two commands leaves one alone in between"
            }
        }
    }

    set lines {}
    foreach name $names {
        set these {}
        # From the last, so that a deletion leaves the earlier positions as they were
        foreach k [lreverse [lsearch -all -exact -index 1 $items $name]] {
            set item [lindex $items $k]
            set kind [item_kind $item]
            set items [lreplace $items $k $k]
            set what [dict get {attribute "" complex "" table " table" group " group"} $kind]
            set was [dict get [list attribute " (was [lindex $item 2])" complex " (was ([lindex $item 2]))" table "" group ""] $kind]
            lappend these "$label: $name$what deleted$was"
        }
        lappend lines {*}[lreverse $these]
    }
    return [list [lreplace $group 3 3 $items] $lines]
}

proc ::udlibtk::edit::item_kind {item} {
    switch -- [lindex $item 0] {
        S { return attribute }
        C { return complex }
    }
    if {[lsearch -exact -index 1 [lindex $item 3] values] >= 0} { return table }
    return group
}

# Group contents, for errors
proc ::udlibtk::edit::contents {items} {
    set attributes {}
    set tables {}
    set others {}
    foreach item $items {
        switch -- [item_kind $item] {
            attribute - complex { lappend attributes [lindex $item 1] }
            table { lappend tables [lindex $item 1] }
            group { lappend others [lindex $item 1] }
        }
    }
    set out {}
    foreach {what names} [list attributes $attributes tables $tables groups $others] {
        if {[llength $names]} { lappend out "$what: [join [lsort -unique $names] {, }]" }
    }
    if {[llength $out] == 0} { return "it is empty" }
    return [join $out "; "]
}

# Numbers stay numbers, quotes stay
proc ::udlibtk::edit::set_attribute {item operation label context} {
    variable enumerated
    lassign $item - name old
    set value [dict get $operation value]
    set quoted [string match {"*"} $old]
    if {[is_number [string trim $old \"]] && ![is_number $value]} {
        error "udlibtk edit: $label: $name is a number ($old) and -value '$value' is not"
    }
    if {[regexp {["\\{}\x00-\x1f]} $value]} {
        error "udlibtk edit: -value '$value' holds a quote, a backslash, a brace or a control character, which a Liberty value cannot"
    }
    if {[dict exists $enumerated $name] && $value ni [dict get $enumerated $name]} {
        error "udlibtk edit: $label: -value '$value' is not a Liberty $name ([join [dict get $enumerated $name] {, }])"
    }
    if {[is_number $value] && [negative_fault $name $value]} {
        error "udlibtk edit: $label: -value $value for $name is negative, and $name cannot be"
    }
    if {$name eq "related_pin" && [dict exists $context cell_pins]} {
        foreach pin $value {
            if {$pin ni [dict get $context cell_pins]} {
                error "udlibtk edit: $label: -value '$value' names pin $pin, which the cell lacks (pins: [join [dict get $context cell_pins] {, }])"
            }
        }
    }
    if {$quoted || ![regexp {^[^\s;{}"\\()]+$} $value]} { set value "\"$value\"" }
    return [list [list S $name $value] "$label: $name set to $value (was $old)"]
}

proc ::udlibtk::edit::multiply_attribute {item operation label context} {
    lassign $item - name old
    set factor [dict get $operation factor]
    set text [string trim $old \"]
    if {![is_number $text]} { error "udlibtk edit: $label: $name is $old, not a number, so it cannot be multiplied" }
    lassign [product $text $factor $label $name] value changed
    if {[negative_fault $name $value]} {
        error "udlibtk edit: $label: $name multiplied by $factor gives $value, and $name cannot be negative"
    }
    if {[string match {"*"} $old]} { set value "\"$value\"" }
    set line "$label: $name multiplied by $factor: $old -> $value"
    if {!$changed} { append line ", unchanged at the written precision" }
    return [list [list S $name $value] $line]
}

proc ::udlibtk::edit::negative_fault {name value} {
    variable non_negative
    return [expr {$name in $non_negative && [value_of $value] < 0}]
}

# Rows from a Tcl list of rows; commas between entries are taken too.
proc ::udlibtk::edit::set_table {item operation label context} {
    lassign $item - name template items
    set value [dict get $operation value]
    if {[catch {llength $value}]} { error "udlibtk edit: -value for table $name is not a Tcl list of rows" }
    set rows {}
    foreach row $value {
        set entries [regexp -all -inline {[^\s,]+} $row]
        foreach entry $entries {
            if {![is_number $entry]} { error "udlibtk edit: -value for table $name: '$entry' is not a finite number" }
        }
        if {[llength $entries] == 0} { error "udlibtk edit: -value for table $name: row [expr {[llength $rows] + 1}] is empty" }
        lappend rows $entries
    }
    if {[llength $rows] == 0} { error "udlibtk edit: -value for table $name gives no rows" }
    set text [rows_text $rows [complex $item values]]
    set fault [table_fault $item $text [dict get $context templates]]
    if {$fault eq ""} { set fault [shape_fault $rows [rows [complex $item values]]] }
    if {$fault ne ""} { error "udlibtk edit: $label: -value for table $name: $fault" }
    set negative [negative_entry $name $rows [entry_names [table_axes $item $context] $rows]]
    if {$negative ne ""} { error "udlibtk edit: $label: -value for table $name has $negative, and $name cannot be negative" }
    set at [lsearch -exact -index 1 $items values]
    lset items $at [complex_attribute values $text]
    set size "[llength $rows] x [llength [lindex $rows 0]]"
    return [list [list G $name $template $items] "$label: $name values set ($size entries given)"]
}

# The table's own shape, for tables whose index does not give one (scalar, three indices).
proc ::udlibtk::edit::shape_fault {rows old_rows} {
    if {[llength $rows] != [llength $old_rows]} {
        return "[llength $rows] rows where the table has [llength $old_rows]"
    }
    set r 0
    foreach row $rows old $old_rows {
        incr r
        if {[llength $row] != [llength $old]} {
            return "row $r has [llength $row] entries where the table's has [llength $old]"
        }
    }
    return ""
}

proc ::udlibtk::edit::multiply_table {item operation label context} {
    lassign $item - name template items
    set factor [dict get $operation factor]
    set at [lsearch -exact -index 1 $items values]
    set rows [rows [lindex $items $at 2]]
    set names [entry_names [table_axes $item $context] $rows]
    set scaled {}
    set unchanged {}
    foreach row $rows row_names [lindex $names 1] {
        set new_row {}
        foreach x $row entry $row_names {
            lassign [product $x $factor $label $name] y changed
            if {!$changed} { lappend unchanged $entry }
            lappend new_row $y
        }
        lappend scaled $new_row
    }
    set negative [negative_entry $name $scaled $names]
    if {$negative ne ""} { error "udlibtk edit: $label: $name multiplied by $factor has $negative, and $name cannot be negative" }
    lset items $at [complex_attribute values [rows_text $scaled [lindex $items $at 2]]]

    set count [llength [concat {*}$rows]]
    set line "$label: $name multiplied by $factor: [expr {$count - [llength $unchanged]}] of $count entries changed"
    if {[llength $unchanged] == $count} {
        append line "; all $count unchanged at the written precision"
    } elseif {[llength $unchanged] > 0} {
        append line "; [llength $unchanged] unchanged at the written precision, at [lindex $names 0]: [join $unchanged { }]"
    }
    return [list [list G $name $template $items] $line]
}

# --- entries and their digits -----------------------------------------------------------

# A product written to as many significant digits as its source entry, never fewer than the
# writer's 4: {text changed}. A product that reads back as its source keeps the source's text,
# so that a factor of 1 changes nothing.
proc ::udlibtk::edit::product {text factor label name} {
    set x [expr {[value_of $text] * [value_of $factor]}]
    if {$x != $x || abs($x) > 1e300} {
        error "udlibtk edit: $label: $name entry $text multiplied by $factor is out of a Liberty number's range"
    }
    set digits [expr {min(17, max(4, [significant_digits $text]))}]
    set out [decimal $x $digits]
    if {[value_of $out] == [value_of $text]} { return [list $text 0] }
    return [list $out 1]
}

# Digits from the first nonzero one, trailing zeros counted
proc ::udlibtk::edit::significant_digits {text} {
    regexp {^[-+]?([0-9]*)\.?([0-9]*)} $text -> whole fraction
    return [string length [string trimleft $whole$fraction 0]]
}

# The writer's form at a given precision: no exponent, no trailing zeros
proc ::udlibtk::edit::decimal {x digits} {
    if {$x == 0} { return 0 }
    set s [format %.${digits}g $x]
    if {[string match *e* $s]} {
        set r [expr {double($s)}]
        set s [format %.[expr {max(0, $digits - 1 - int(floor(log10(abs($r)))))}]f $r]
        if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    }
    return $s
}

# Index values of a table, its own or its template's
proc ::udlibtk::edit::table_axes {item context} {
    lassign $item - - template items
    set axes [dict create]
    if {[dict exists $context axes $template]} { set axes [dict get $context axes $template] }
    foreach index {index_1 index_2} {
        set at [lsearch -exact -index 1 $items $index]
        if {$at >= 0} { dict set axes $index [numbers [lindex $items $at 2]] }
    }
    return $axes
}

# Each entry named by its index values, as trace takes them: {heading {{name ...} ...}}.
# A table that its index does not fit is named by row and place.
proc ::udlibtk::edit::entry_names {axes rows} {
    set index_1 [expr {[dict exists $axes index_1] ? [dict get $axes index_1] : {}}]
    set index_2 [expr {[dict exists $axes index_2] ? [dict get $axes index_2] : {}}]
    set lengths [lsort -unique [lmap row $rows {llength $row}]]
    if {[llength $index_2] && [llength $index_1] == [llength $rows] && $lengths eq [llength $index_2]} {
        return [list "(index_1, index_2)" [lmap i $index_1 {lmap j $index_2 {expr {"($i, $j)"}}}]]
    }
    if {[llength $index_1] && ![llength $index_2] && [llength $rows] == 1 && $lengths eq [llength $index_1]} {
        return [list "(index_1)" [list [lmap i $index_1 {expr {"($i)"}}]]]
    }
    set r 0
    return [list "(row, entry)" [lmap row $rows {incr r; set e 0; lmap x $row {expr {"($r, [incr e])"}}}]]
}

# The first negative entry of a table that cannot hold one, named, or ""
proc ::udlibtk::edit::negative_entry {name rows names} {
    variable non_negative
    if {$name ni $non_negative} { return "" }
    foreach row $rows row_names [lindex $names 1] {
        foreach x $row entry $row_names {
            if {[value_of $x] < 0} { return "$x at [lindex $names 0] $entry" }
        }
    }
    return ""
}

# --- the first comment ------------------------------------------------------------------

# The source's first comment is kept behind '| ', its writer and digest lines with it, so
# that stamp::check_body reads this file's own and neither trace nor make test takes the
# file for what characterise wrote.
proc ::udlibtk::edit::first_comment {source_banner changes body} {
    set earlier {}
    set origin {}
    if {[string match "Edited by udlibtk edit*" $source_banner]} {
        set lines [split $source_banner \n]
        set earlier [lsearch -all -inline -regexp $lines {^\s*edit: }]
        set from [lsearch -regexp $lines {^\s*edited from }]
        set to [lsearch -regexp $lines {^\s*written by: }]
        if {$from < 0 || $to < $from} { error "udlibtk edit: the first comment of an edited library has lost its source's comment" }
        set origin [lrange $lines $from $to-1]
    } elseif {$source_banner eq ""} {
        set origin [list "   edited from a library with no first comment"]
    } else {
        set origin [list "   edited from a library whose first comment was:"]
        foreach line [split $source_banner \n] { lappend origin "   | $line" }
    }
    set lines [list "Edited by udlibtk edit. The edits below changed the library after it was written, so" \
        "   its entries are not all what the command that wrote it gave; trace does not take it."]
    lappend lines {*}$earlier
    foreach change $changes { lappend lines "   edit: $change" }
    lappend lines {*}$origin
    lappend lines "   written by: udlibtk edit"
    lappend lines "   body sha256: [::udlibtk::sha256 $body]"
    return [join $lines \n]
}

proc ::udlibtk::edit::write {tree path source_banner changes} {
    set body [write_text $tree]
    write_lib $tree $path [first_comment $source_banner $changes $body]
}

# --- the command ------------------------------------------------------------------------

# edit -lib FILE -out FILE -cells {CELL ...} [-pin PIN] [-related_pin PIN [-when WHEN | -default]]
#      (-set NAME -value VALUE | -delete NAME | -multiply NAME -by FACTOR)
proc ::udlibtk::cmd::edit {args} {
    set keys [parse_keys edit $args {-lib -out -cells -pin -related_pin -when -set -value -delete -multiply -by} {-default}]
    set out [need edit $keys -out]
    set lib [need edit $keys -lib]
    ::udlibtk::output_for edit $out [list -lib $lib]
    set cells [need edit $keys -cells]
    set operation [::udlibtk::edit::operation $keys]
    set scope [::udlibtk::edit::scope $keys]
    if {![file exists $lib]} { error "udlibtk edit: -lib $lib does not exist" }
    if {[catch {llength $cells}]} { error "udlibtk edit: -cells '$cells' is not a list of cell names" }

    set text [::udlibtk::liberty::read_text $lib]
    set tree [::udlibtk::liberty::parse $text $lib]
    lassign [::udlibtk::edit::library $tree $cells $scope $operation $lib] tree changes
    ::udlibtk::edit::write $tree $out [::udlibtk::liberty::banner $text] $changes
    set count [llength $changes]
    puts "udlibtk edit: wrote $out ([file size $out] bytes) from $lib, $count [expr {$count == 1 ? "edit" : "edits"}]:"
    foreach change $changes { puts "  $change" }
    return $out
}

# Rows as a values argument in the layout of the table they replace: without blanks after the
# commas where its rows have none (the characterised files), else with them (the kit's)
proc ::udlibtk::edit::rows_text {rows old_text} {
    set compact 1
    foreach row [regexp -all -inline {"[^"]*"} $old_text] {
        if {[string first ", " $row] >= 0} { set compact 0 }
    }
    set separator [expr {$compact ? "," : ", "}]
    return [join [lmap row $rows {expr {"\"[join $row $separator]\""}}] ", "]
}
