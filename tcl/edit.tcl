# edit.tcl: set, delete or multiply an attribute or table in named cells, pins and arcs.

namespace eval ::udlibtk::cmd {}
namespace eval ::udlibtk::edit {
    namespace path ::udlibtk::liberty
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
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
    set name [dict get $keys -$op]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
        error "udlibtk edit: -$op '$name' is not a Liberty attribute or group name"
    }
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
    set templates [templates $tree]
    set changes {}
    set done {}
    foreach cell $cells {
        if {$cell in $done} { continue }
        lappend done $cell
        set at [lsearch -exact $present $cell]
        if {$at < 0} { error "udlibtk edit: $origin has no cell '$cell' (cells: [join $present {, }])" }
        set k [lindex $positions $at]
        lassign [edit_cell [expand [lindex $items $k]] $scope $operation $templates] group lines
        lset items $k $group
        lappend changes {*}$lines
    }
    return [list [lreplace $tree 3 3 $items] $changes]
}

proc ::udlibtk::edit::edit_cell {cell_group scope operation templates} {
    set cell [bare [names $cell_group]]
    if {![dict exists $scope pin]} {
        return [edit_group $cell_group $operation "cell $cell" $templates]
    }
    set pin [dict get $scope pin]
    set items [lindex $cell_group 3]
    set at [pin_position $cell_group $pin]
    set pin_group [lindex $items $at]
    set label "cell $cell pin $pin"
    if {![dict exists $scope related_pin]} {
        lassign [edit_group $pin_group $operation $label $templates] pin_group lines
    } else {
        set pin_items [lindex $pin_group 3]
        set lines {}
        foreach k [timing_positions $pin_group $scope [input_pins $cell_group] $label] {
            set timing [lindex $pin_items $k]
            lassign [edit_group $timing $operation [timing_label $label $timing] $templates] timing timing_lines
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
proc ::udlibtk::edit::edit_group {group operation label templates} {
    set name [dict get $operation name]
    set op [dict get $operation op]
    set items [lindex $group 3]
    set found [lsearch -all -exact -index 1 $items $name]
    if {[llength $found] == 0} {
        error "udlibtk edit: $label has no attribute or table '$name' to $op ([contents $items])"
    }
    set lines {}
    # From the last, so that a deletion leaves the earlier positions as they were
    foreach k [lreverse $found] {
        set item [lindex $items $k]
        set kind [item_kind $item]
        if {$op eq "delete"} {
            set items [lreplace $items $k $k]
            set what [dict get {attribute "" complex "" table " table" group " group"} $kind]
            set was [dict get [list attribute " (was [lindex $item 2])" complex " (was ([lindex $item 2]))" table "" group ""] $kind]
            lappend lines "$label: $name$what deleted$was"
            continue
        }
        if {$kind in {complex group}} {
            error "udlibtk edit: $label: $name is a [expr {$kind eq "complex" ? "complex attribute" : "group with no values table"}]; only -delete takes it"
        }
        set proc ${op}_$kind
        lassign [$proc $item $operation $label $templates] item line
        lset items $k $item
        lappend lines $line
    }
    return [list [lreplace $group 3 3 $items] [lreverse $lines]]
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
proc ::udlibtk::edit::set_attribute {item operation label templates} {
    lassign $item - name old
    set value [dict get $operation value]
    set quoted [string match {"*"} $old]
    if {[is_number [string trim $old \"]] && ![is_number $value]} {
        error "udlibtk edit: $label: $name is a number ($old) and -value '$value' is not"
    }
    if {[regexp {["\\{}\x00-\x1f]} $value]} {
        error "udlibtk edit: -value '$value' holds a quote, a backslash, a brace or a control character, which a Liberty value cannot"
    }
    if {$quoted || ![regexp {^[^\s;{}"\\()]+$} $value]} { set value "\"$value\"" }
    return [list [list S $name $value] "$label: $name set to $value (was $old)"]
}

proc ::udlibtk::edit::multiply_attribute {item operation label templates} {
    lassign $item - name old
    set factor [dict get $operation factor]
    set text [string trim $old \"]
    if {![is_number $text]} { error "udlibtk edit: $label: $name is $old, not a number, so it cannot be multiplied" }
    set value [num [expr {[value_of $text] * [value_of $factor]}]]
    if {[string match {"*"} $old]} { set value "\"$value\"" }
    return [list [list S $name $value] "$label: $name multiplied by $factor: $old -> $value"]
}

# Rows from a Tcl list of rows; commas between entries are taken too.
proc ::udlibtk::edit::set_table {item operation label templates} {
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
    set text [join [lmap row $rows {quoted_list $row}] ", "]
    set fault [table_fault $item $text $templates]
    if {$fault eq ""} { set fault [shape_fault $rows [rows [complex $item values]]] }
    if {$fault ne ""} { error "udlibtk edit: $label: -value for table $name: $fault" }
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

# Entries to 4 significant digits, as characterise writes them
proc ::udlibtk::edit::multiply_table {item operation label templates} {
    lassign $item - name template items
    set factor [dict get $operation factor]
    set at [lsearch -exact -index 1 $items values]
    set rows [rows [lindex $items $at 2]]
    set scaled [lmap row $rows {lmap x $row {num [expr {[value_of $x] * [value_of $factor]}]}}]
    lset items $at [complex_attribute values [join [lmap row $scaled {quoted_list $row}] ", "]]
    set count [llength [concat {*}$rows]]
    return [list [list G $name $template $items] "$label: $name multiplied by $factor ($count entries)"]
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
    ::udlibtk::output_path $out
    set lib [need edit $keys -lib]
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
