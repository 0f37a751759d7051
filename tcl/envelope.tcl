# envelope.tcl: the worst-case envelope of corner libraries.
#
# The first library named (the slow corner) gives the header, the cells' structure and every
# table's grid. Each delay and slew entry is the greatest that any corner gives at that grid
# point, each pin capacitance the greatest and max_capacitance the least, so that no corner
# times a path slower than the envelope does. A corner on another grid is read at the point by
# bilinear interpolation inside its own range and never extrapolated.

namespace eval ::udlibtk::envelope {
    namespace path ::udlibtk::liberty
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable greatest_pin_attributes {capacitance rise_capacitance fall_capacitance}
    variable least_pin_attributes {max_capacitance}
    # Pin attributes that must agree between corners, by text
    variable same_pin_attributes {direction function}
    # Library attributes that give the tables their meaning: the header's, less the nominal
    # process, voltage and temperature that the corners differ in
    variable agree_attributes [lsearch -all -inline -not -glob $::udlibtk::header::agree_attrs nom_*]
    # The path check's fixed list, on the mapped adder: {from to edge}, edge the transition at
    # the endpoint. The carry chain end to end, each sum from a far and a near input.
    variable check_paths {
        {cin cout rise} {cin cout fall} {a[0] cout rise} {a[0] cout fall} {b[0] cout rise} {b[0] cout fall}
        {a[3] cout rise} {a[3] cout fall} {cin sum[3] rise} {cin sum[3] fall} {a[0] sum[3] rise}
        {a[0] sum[3] fall} {b[3] sum[3] rise} {b[3] sum[3] fall} {b[1] sum[2] rise} {b[1] sum[2] fall}
        {a[2] sum[2] rise} {a[2] sum[2] fall} {cin sum[0] rise} {cin sum[0] fall}
    }
}

# --- corners -------------------------------------------------------------------------------

# One input: label, text, tree, its corner's name and operating conditions, and its SHA-256
proc ::udlibtk::envelope::input {path} {
    set input [::udlibtk::merge::input $path]
    set tree [dict get $input tree]
    set label [dict get $input label]
    set conditions [::udlibtk::merge::default_conditions $tree $label]
    if {$conditions eq ""} {
        error "udlibtk envelope: $label has no default_operating_conditions, so its corner is unknown"
    }
    foreach key {process voltage temperature} {
        set value [attr $conditions $key ""]
        if {![string is double -strict $value]} {
            error "udlibtk envelope: $label: operating_conditions ([names $conditions]) has no numeric $key"
        }
        dict set input $key $value
    }
    dict set input conditions [names $conditions]
    dict set input corner [corner_name [dict get $input voltage] [dict get $input temperature] [names $conditions]]
    dict set input sha256 [::udlibtk::sha256_file $path]
    return $input
}

# The project's corner at a voltage and temperature, else the operating conditions' name
proc ::udlibtk::envelope::corner_name {voltage temperature conditions} {
    foreach name [::udlibtk::corners::names] {
        set corner [::udlibtk::corners::get $name]
        if {abs([dict get $corner vdd_v] - $voltage) < 1e-6 && abs([dict get $corner temp_c] - $temperature) < 1e-6} {
            return $name
        }
    }
    return $conditions
}

# Units, thresholds, slew derate and driver waveforms, by value
proc ::udlibtk::envelope::facts {tree} {
    variable agree_attributes
    set out [dict create]
    foreach item [items $tree] {
        lassign $item kind name value
        if {$kind in {S C} && $name in $agree_attributes} { dict set out $name $value }
    }
    foreach waveform [groups $tree normalized_driver_waveform] {
        set key [::udlibtk::merge::group_key $waveform]
        set out [dict merge $out [::udlibtk::merge::group_facts $key $waveform]]
    }
    return $out
}

# Every input agrees with the first in its facts, or the first difference is refused
proc ::udlibtk::envelope::check_headers {inputs} {
    set first [lindex $inputs 0]
    set facts_first [facts [dict get $first tree]]
    foreach input $inputs {
        ::udlibtk::merge::check_units [dict get $input tree] [dict get $input label] envelope
    }
    foreach input [lrange $inputs 1 end] {
        set found {}
        foreach difference [::udlibtk::merge::differences $facts_first [facts [dict get $input tree]]] {
            lappend found [list {*}$difference [dict get $first label]]
        }
        if {[llength $found]} {
            error [::udlibtk::merge::refusal [::udlibtk::merge::first_difference $found] [dict get $input label] envelope]
        }
    }
}

# --- tables --------------------------------------------------------------------------------

# The index values of a table: its own index line, else its template's; {} when it has none
proc ::udlibtk::envelope::table_axis {tree table which} {
    set own [complex $table $which ""]
    if {$own ne ""} { return [numbers $own] }
    set template [lindex [groups $tree lu_table_template [names $table]] 0]
    if {$template eq ""} { return {} }
    return [numbers [complex $template $which ""]]
}

# A table as {axis_1 axis_2 rows}; a table of one index has one column per row
proc ::udlibtk::envelope::table_data {tree table where} {
    set axis_1 [table_axis $tree $table index_1]
    set axis_2 [table_axis $tree $table index_2]
    set rows [rows [complex $table values]]
    if {[llength $axis_2] == 0} {
        set rows [lmap x [concat {*}$rows] {list $x}]
        set axis_2 {0}
    }
    if {[llength $axis_1] != [llength $rows] || [llength [lindex $rows 0]] != [llength $axis_2]} {
        error "udlibtk envelope: $where: the values do not fit the index ([llength $rows] rows for [llength $axis_1] index_1 values)"
    }
    return [list $axis_1 $axis_2 $rows]
}

# The interval of an axis that holds x: {k t}, x = axis(k) + t (axis(k+1) - axis(k)). A point
# outside the axis is refused, since a table says nothing past its last index.
proc ::udlibtk::envelope::interval {axis x where} {
    set n [llength $axis]
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set tolerance [expr {1e-9 * max(abs($first), abs($last), 1e-12)}]
    if {$n == 1} {
        if {abs($x - $first) <= $tolerance} { return {0 0.0} }
        error "udlibtk envelope: $where: $x lies outside the table's one index value $first; envelope does not extrapolate"
    }
    if {$x < $first - $tolerance || $x > $last + $tolerance} {
        error "udlibtk envelope: $where: $x lies outside the table's range $first to $last; envelope does not extrapolate"
    }
    for {set k 0} {$k < $n - 2 && $x > [lindex $axis $k+1]} {incr k} {}
    set low [lindex $axis $k]
    set high [lindex $axis $k+1]
    set t [expr {($x - $low) / double($high - $low)}]
    return [list $k [expr {min(1.0, max(0.0, $t))}]]
}

# Bilinear interpolation of a table at (x, y)
proc ::udlibtk::envelope::interpolate {data x y where} {
    lassign $data axis_1 axis_2 rows
    lassign [interval $axis_1 $x "$where, index_1"] i t
    lassign [interval $axis_2 $y "$where, index_2"] j u
    set i1 [expr {min($i + 1, [llength $axis_1] - 1)}]
    set j1 [expr {min($j + 1, [llength $axis_2] - 1)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j1]
    set v10 [lindex $rows $i1 $j]
    set v11 [lindex $rows $i1 $j1]
    return [expr {(1 - $t) * (1 - $u) * $v00 + (1 - $t) * $u * $v01 + $t * (1 - $u) * $v10 + $t * $u * $v11}]
}

# A value written to 4 significant digits, rounded up: an interpolated entry of the envelope
# must not come out below the corner value it stands for.
proc ::udlibtk::envelope::num_up {x} {
    set text [num $x]
    if {$text >= $x} { return $text }
    set step [expr {10.0 ** (floor(log10(abs($x))) - 3)}]
    return [num [expr {(floor($x / $step + 1e-9) + 1) * $step}]]
}

# Same index values, as numbers
proc ::udlibtk::envelope::same_axis {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-9 * max(abs($x), abs($y), 1e-12)} { return 0 }
    }
    return 1
}

# The entries of one table: the greatest of the corners' at each grid point of the first,
# then the greatest at that point or any point of no greater index_1 and index_2. A delay can
# fall as the input slew rises (AOI22xp5 SL ff B1 cell_fall, -1.022 ps at 160 ps and -10.8 ps at
# 320 ps); a corner whose slower driver had given it a smaller slew would then arrive later than
# the envelope, which propagates the greatest slew. Tables that never fall with either index
# keep the envelope's arrival at least each corner's on every path.
# tables is a list of {tree table where} per corner. Returns {rows origins}, origins
# {corner i j} for each entry, row by row: the corner and grid point it came from. Ties go to
# the earlier corner and to the point itself.
proc ::udlibtk::envelope::greatest_table {tables} {
    set data [lmap t $tables {table_data {*}$t}]
    lassign [lindex $data 0] axis_1 axis_2 base_rows
    set n1 [llength $axis_1]
    set n2 [llength $axis_2]

    # Greatest of the corners at each point
    for {set i 0} {$i < $n1} {incr i} {
        for {set j 0} {$j < $n2} {incr j} {
            set best_text [lindex $base_rows $i $j]
            set best $best_text
            set from 0
            for {set c 1} {$c < [llength $data]} {incr c} {
                lassign [lindex $data $c] other_1 other_2 other_rows
                if {[same_axis $other_1 $axis_1] && [same_axis $other_2 $axis_2]} {
                    set text [lindex $other_rows $i $j]
                    set value $text
                } else {
                    set where [lindex $tables $c 2]
                    set value [interpolate [lindex $data $c] [lindex $axis_1 $i] [lindex $axis_2 $j] $where]
                    set text [num_up $value]
                }
                if {$value > $best} {
                    set best $value
                    set best_text $text
                    set from $c
                }
            }
            set entry($i,$j) [list $best $best_text [list $from $i $j]]
        }
    }

    # Greatest at no greater index
    for {set i 0} {$i < $n1} {incr i} {
        for {set j 0} {$j < $n2} {incr j} {
            foreach neighbour [list [expr {$i - 1}],$j $i,[expr {$j - 1}]] {
                if {[info exists entry($neighbour)] && [lindex $entry($neighbour) 0] > [lindex $entry($i,$j) 0]} {
                    set entry($i,$j) $entry($neighbour)
                }
            }
        }
    }

    set out_rows {}
    set origins {}
    for {set i 0} {$i < $n1} {incr i} {
        set row {}
        for {set j 0} {$j < $n2} {incr j} {
            lappend row [lindex $entry($i,$j) 1]
            lappend origins [lindex $entry($i,$j) 2]
        }
        lappend out_rows $row
    }
    return [list $out_rows $origins]
}

# The values text of rows, in the reader's form: rows joined by '", "'
proc ::udlibtk::envelope::values_text {rows one_index} {
    if {$one_index} { return [quoted_list [concat {*}$rows]] }
    return [join [lmap row $rows {quoted_list $row}] ", "]
}

# --- cells ---------------------------------------------------------------------------------

# A when as its truth table over the cell's inputs; "" for none
proc ::udlibtk::envelope::when_key {when inputs} {
    if {[string trim $when] eq ""} { return "" }
    return [::udlibtk::trace::when_function $when $inputs]
}

proc ::udlibtk::envelope::input_pins {cell_group} {
    set out {}
    foreach pin [groups $cell_group pin] {
        if {[attr $pin direction ""] eq "input"} { lappend out [names $pin] }
    }
    return $out
}

proc ::udlibtk::envelope::arc_text {timing} {
    set when [attr $timing when ""]
    return "related to [attr $timing related_pin {}] [expr {$when eq {} ? {with no when} : "when $when"}]"
}

# A pin's timing groups by related pin and when: key -> group
proc ::udlibtk::envelope::timing_groups {pin_group inputs where} {
    set out [dict create]
    foreach timing [groups $pin_group timing] {
        set related [attr $timing related_pin ""]
        set when [attr $timing when ""]
        set key [list $related [when_key $when $inputs]]
        if {[dict exists $out $key]} {
            error "udlibtk envelope: $where: two timing groups related to $related with when '$when'"
        }
        dict set out $key $timing
    }
    return $out
}

# The envelope of one cell over the corners' groups. sources holds {tree label} per corner,
# the tree for the templates of its tables; counts is the name of a dict
# {table corner_index} -> entries, added to.
proc ::udlibtk::envelope::cell {cells sources counts_var} {
    upvar 1 $counts_var counts
    set labels [lmap s $sources {lindex $s 1}]
    set base [lindex $cells 0]
    set name [string trim [names $base] \"]
    set inputs [input_pins $base]
    set items {}
    foreach item [items $base] {
        if {[lindex $item 0] eq "G" && [lindex $item 1] eq "pin"} {
            set pins [list $item]
            foreach other [lrange $cells 1 end] label [lrange $labels 1 end] {
                set found [lindex [groups $other pin [names $item]] 0]
                if {$found eq ""} {
                    error "udlibtk envelope: cell $name has pin [names $item] in [lindex $labels 0] but not in $label"
                }
                lappend pins $found
            }
            lappend items [pin $pins $sources $name $inputs counts]
            continue
        }
        if {[lindex $item 0] eq "G" && [lindex $item 1] ne "pg_pin"} {
            error "udlibtk envelope: [lindex $labels 0]: cell $name holds a [lindex $item 1] group; envelope takes pins, pg_pins and cell attributes"
        }
        lappend items $item
    }
    set pin_names [lmap p [groups $base pin] {names $p}]
    foreach other [lrange $cells 1 end] label [lrange $labels 1 end] {
        foreach p [groups $other pin] {
            if {[names $p] ni $pin_names} {
                error "udlibtk envelope: cell $name has pin [names $p] in $label but not in [lindex $labels 0]"
            }
        }
    }
    return [group cell [names $base] $items]
}

# One pin: capacitances, limits and timing groups over the corners
proc ::udlibtk::envelope::pin {pins sources cell inputs counts_var} {
    upvar 1 $counts_var counts
    set labels [lmap s $sources {lindex $s 1}]
    variable greatest_pin_attributes
    variable least_pin_attributes
    variable same_pin_attributes
    set base [lindex $pins 0]
    set pin [names $base]
    set where "cell $cell pin $pin"
    set others [lmap p [lrange $pins 1 end] {timing_groups $p $inputs "[lindex $labels 0]: $where"}]
    set base_timing [timing_groups $base $inputs "[lindex $labels 0]: $where"]
    foreach timings $others label [lrange $labels 1 end] {
        dict for {key timing} $timings {
            if {![dict exists $base_timing $key]} {
                error "udlibtk envelope: $where has a timing group [arc_text $timing] in $label but not in [lindex $labels 0]"
            }
        }
    }

    set items {}
    foreach item [items $base] {
        lassign $item kind name value
        if {$kind eq "S" && ($name in $greatest_pin_attributes || $name in $least_pin_attributes)} {
            set best $value
            set from 0
            set c 0
            foreach other [lrange $pins 1 end] label [lrange $labels 1 end] {
                incr c
                set v [attr $other $name ""]
                if {![string is double -strict $v]} {
                    error "udlibtk envelope: $where has $name $value in [lindex $labels 0] but '$v' in $label"
                }
                if {($name in $greatest_pin_attributes && $v > $best) || ($name in $least_pin_attributes && $v < $best)} {
                    set best $v
                    set from $c
                }
            }
            dict incr counts [list $name $from]
            lappend items [simple $name $best]
        } elseif {$kind eq "S" && $name in $same_pin_attributes} {
            foreach other [lrange $pins 1 end] label [lrange $labels 1 end] {
                set v [attr $other $name ""]
                if {$v ne [string trim $value \"]} {
                    error "udlibtk envelope: $where has $name $value in [lindex $labels 0] but '$v' in $label; envelope does not pick one"
                }
            }
            lappend items $item
        } elseif {$kind eq "G" && $name eq "timing"} {
            set key [list [attr $item related_pin ""] [when_key [attr $item when ""] $inputs]]
            set groups [list $item]
            foreach timings $others label [lrange $labels 1 end] {
                if {![dict exists $timings $key]} {
                    error "udlibtk envelope: $where has a timing group [arc_text $item] in [lindex $labels 0] but not in $label"
                }
                lappend groups [dict get $timings $key]
            }
            lappend items [timing $groups $sources "$where, timing [arc_text $item]" counts]
        } elseif {$kind eq "G"} {
            error "udlibtk envelope: [lindex $labels 0]: $where holds a $name group; envelope takes timing groups only"
        } else {
            lappend items $item
        }
    }
    return [group pin $pin $items]
}

# One timing group: its four tables over the corners; its other attributes must agree
proc ::udlibtk::envelope::timing {groups sources where counts_var} {
    upvar 1 $counts_var counts
    set labels [lmap s $sources {lindex $s 1}]
    variable tables
    set base [lindex $groups 0]
    set items {}
    foreach item [items $base] {
        lassign $item kind name value
        if {$kind eq "S"} {
            foreach other [lrange $groups 1 end] label [lrange $labels 1 end] {
                if {[attr $other $name ""] ne [string trim $value \"]} {
                    error "udlibtk envelope: $where has $name $value in [lindex $labels 0] but '[attr $other $name {}]' in $label; envelope does not pick one"
                }
            }
            lappend items $item
            continue
        }
        if {$kind ne "G" || $name ni $tables} {
            error "udlibtk envelope: [lindex $labels 0]: $where holds $name; envelope takes only [join $tables {, }]"
        }
        set found [list [list [lindex $sources 0 0] $item "[lindex $labels 0]: $where, $name"]]
        set c 0
        foreach other [lrange $groups 1 end] label [lrange $labels 1 end] {
            incr c
            set table [lindex [groups $other $name] 0]
            if {$table eq ""} { error "udlibtk envelope: $where has $name in [lindex $labels 0] but not in $label" }
            lappend found [list [lindex $sources $c 0] $table "$label: $where, $name"]
        }
        lassign [greatest_table $found] rows origins
        set k 0
        set n2 [llength [lindex $rows 0]]
        foreach origin $origins {
            dict incr counts [list $name [lindex $origin 0]]
            if {[lrange $origin 1 2] ne [list [expr {$k / $n2}] [expr {$k % $n2}]]} {
                dict incr counts [list $name raised]
            }
            incr k
        }
        set one_index [expr {[llength [table_axis [lindex $sources 0 0] $item index_2]] == 0}]
        set table_items [lmap it [items $item] {
            expr {[lindex $it 1] eq "values" ? [complex_attribute values [values_text $rows $one_index]] : $it}
        }]
        lappend items [group $name [names $item] $table_items]
    }
    foreach other [lrange $groups 1 end] label [lrange $labels 1 end] {
        foreach item [items $other] {
            if {[lindex $item 0] eq "G" && [lindex $item 1] ni [lmap it $items {lindex $it 1}]} {
                error "udlibtk envelope: $where has [lindex $item 1] in $label but not in [lindex $labels 0]"
            }
        }
    }
    return [group timing [names $base] $items]
}

# --- the library ---------------------------------------------------------------------------

# The envelope of inputs (from ::udlibtk::envelope::input). Returns a dict: tree, cells
# (enveloped), left_out (cell -> the inputs that lack it), counts ({table corner_index} -> entries).
proc ::udlibtk::envelope::library {inputs name} {
    if {[llength $inputs] < 2} { error "udlibtk envelope: give two or more corner libraries (got [llength $inputs])" }
    set corners [lmap i $inputs {dict get $i corner}]
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "udlibtk envelope: two inputs are of one corner ([join $corners {, }])"
    }
    check_headers $inputs
    set sources [lmap i $inputs {list [dict get $i tree] [dict get $i label]}]
    set labels [lmap i $inputs {dict get $i label}]

    # Cells at every corner; the rest left out and listed
    set present [lmap i $inputs {::udlibtk::merge::cell_names [dict get $i tree]}]
    set left_out [dict create]
    foreach cell [lsort -unique [concat {*}$present]] {
        set lacking {}
        foreach names $present label $labels {
            if {$cell ni $names} { lappend lacking $label }
        }
        if {[llength $lacking]} { dict set left_out $cell $lacking }
    }

    set counts [dict create]
    set items {}
    set enveloped {}
    foreach item [items [dict get [lindex $inputs 0] tree]] {
        lassign $item kind type
        if {$type ne "cell" || $kind ni {G T}} {
            if {$kind eq "S" && $type in $::udlibtk::header::dropped_attrs} { continue }
            lappend items $item
            continue
        }
        set cell [string trim [names $item] \"]
        if {[dict exists $left_out $cell]} { continue }
        set groups [lmap i $inputs {::udlibtk::merge::cell_group [dict get $i tree] $cell}]
        lappend items [cell $groups $sources counts]
        lappend enveloped $cell
    }
    if {[llength $enveloped] == 0} { error "udlibtk envelope: no cell is present at every corner" }
    set tree [group library $name $items]
    return [dict create tree $tree cells $enveloped left_out $left_out counts $counts corners $corners]
}

# The first comment: what was enveloped, from which files, and how many entries each gave
proc ::udlibtk::envelope::comment {inputs result body} {
    set lines [list "Worst-case envelope by udlibtk; do not edit. Each delay and slew entry is the\
        greatest of [llength $inputs] corners" \
        "at the grid point of the first, each pin capacitance the greatest, max_capacitance the least;" \
        "the header is the first corner's. It is no physical corner. Corners enveloped:"]
    foreach input $inputs {
        lappend lines "  corner [dict get $input corner]: [dict get $input label]\
            ([dict get $input conditions]: process [dict get $input process], [dict get $input voltage] V,\
            [dict get $input temperature] C) sha256 [dict get $input sha256]"
    }
    set left [dict get $result left_out]
    if {[dict size $left] == 0} {
        lappend lines "cells left out (absent at some corner): none"
    } else {
        lappend lines "cells left out (absent at some corner):"
        dict for {cell lacking} $left { lappend lines "  $cell, absent in [join $lacking {, }]" }
    }
    lappend lines "entries from each corner:"
    foreach line [count_lines [dict get $result counts] [dict get $result corners]] { lappend lines "  $line" }
    lappend lines "written by: udlibtk envelope" "body sha256: [::udlibtk::sha256 $body]"
    return [join [concat [lrange $lines 0 0] [lmap line [lrange $lines 1 end] {expr {"   $line"}}]] \n]
}

# One line per table kind and pin attribute: how many entries came from each corner
proc ::udlibtk::envelope::count_lines {counts corners} {
    variable tables
    variable greatest_pin_attributes
    variable least_pin_attributes
    set out {}
    foreach table [concat $tables $greatest_pin_attributes $least_pin_attributes] {
        if {[llength [dict filter $counts script {key n} {expr {[lindex $key 0] eq $table}}]] == 0} { continue }
        set parts {}
        set k 0
        foreach corner $corners {
            set n [expr {[dict exists $counts [list $table $k]] ? [dict get $counts [list $table $k]] : 0}]
            lappend parts "$corner $n"
            incr k
        }
        if {[dict exists $counts [list $table raised]]} {
            lappend parts "of which [dict get $counts [list $table raised]] taken from a smaller index, where the table falls"
        }
        lappend out "$table: [join $parts {, }]"
    }
    return $out
}

# The inputs an envelope's first comment names: {corner label sha256} each
proc ::udlibtk::envelope::recorded_inputs {path} {
    set banner [banner [read_text $path]]
    if {![regexp -line {^\s*written by: udlibtk envelope$} $banner]} {
        error "udlibtk: $path was not written by udlibtk envelope"
    }
    set out {}
    foreach {- corner label digest} [regexp -all -line -inline {^\s*corner (\S+): (\S+) \(.*\) sha256 ([0-9a-f]{64})$} $banner] {
        lappend out [list $corner $label $digest]
    }
    if {[llength $out] < 2} { error "udlibtk: $path: its first comment names fewer than two corners" }
    return $out
}

# The corner libraries an envelope names, each checked to be as its SHA-256 records it:
# {corner path} each
proc ::udlibtk::envelope::corner_files {envelope} {
    set out {}
    foreach recorded [recorded_inputs $envelope] {
        lassign $recorded corner label digest
        set path [expr {[file pathtype $label] eq "absolute" ? $label : [file join $::udlibtk::root $label]}]
        if {![file isfile $path]} { error "udlibtk: $envelope: corner $corner's library $path does not exist" }
        if {[::udlibtk::sha256_file $path] ne $digest} {
            error "udlibtk: $envelope: corner $corner's library $path has changed since the envelope was made from it (make envelope makes it again)"
        }
        lappend out [list $corner $path]
    }
    return $out
}

proc ::udlibtk::envelope::written_by_envelope {path} {
    return [regexp -line {^\s*written by: udlibtk envelope$} [banner [read_text $path]]]
}

# envelope -out FILE -name LIBRARY SLOW_FILE FILE ...
proc ::udlibtk::cmd::envelope {args} {
    lassign [::udlibtk::merge::arguments envelope $args {-out -name}] o files
    set out [need envelope $o -out]
    set name [::udlibtk::merge::library_name envelope [need envelope $o -name]]
    if {[llength $files] < 2} { error "udlibtk envelope: give two or more corner libraries after the keys, the slow corner first" }
    ::udlibtk::output_for envelope $out [concat {*}[lmap f $files {list input $f}]]
    foreach f $files { ::udlibtk::merge::check_input envelope input $f }

    set inputs [lmap f $files {::udlibtk::envelope::input $f}]
    set result [::udlibtk::envelope::library $inputs $name]
    set body [::udlibtk::liberty::write_text [dict get $result tree]]
    ::udlibtk::liberty::write_lib [dict get $result tree] $out [::udlibtk::envelope::comment $inputs $result $body]
    puts "udlibtk envelope: wrote $out ([file size $out] bytes): library $name, [llength [dict get $result cells]] cells,\
        corners [join [dict get $result corners] {, }] on the grid of [dict get [lindex $inputs 0] corner]"
    foreach line [::udlibtk::envelope::count_lines [dict get $result counts] [dict get $result corners]] {
        puts "  entries from each corner, $line"
    }
    dict for {cell lacking} [dict get $result left_out] {
        puts "  left out: $cell, absent in [join $lacking {, }]"
    }
    return $out
}

# --- the path check ------------------------------------------------------------------------

# Where the envelope's arrival falls short of a corner's. envelope is a dict path -> ps, corners
# a dict corner -> (path -> ps); every path of the list must be in each. Returns
# {path corner envelope_ps corner_ps short_ps} each, the greatest shortfall first.
proc ::udlibtk::envelope::shortfalls {envelope corners {paths ""}} {
    variable check_paths
    if {$paths eq ""} { set paths $check_paths }
    if {[dict size $corners] == 0} { error "udlibtk envelope check: no corner arrivals to compare" }
    set out {}
    foreach path $paths {
        if {![dict exists $envelope $path]} { error "udlibtk envelope check: the envelope has no arrival for path [path_text $path]" }
        set envelope_ps [dict get $envelope $path]
        dict for {corner arrivals} $corners {
            if {![dict exists $arrivals $path]} { error "udlibtk envelope check: corner $corner has no arrival for path [path_text $path]" }
            set corner_ps [dict get $arrivals $path]
            foreach value [list $envelope_ps $corner_ps] {
                if {![string is double -strict $value]} { error "udlibtk envelope check: arrival '$value' of path [path_text $path] is not a number" }
            }
            if {$envelope_ps < $corner_ps} {
                lappend out [list $path $corner $envelope_ps $corner_ps [expr {$corner_ps - $envelope_ps}]]
            }
        }
    }
    return [lsort -real -decreasing -index 4 $out]
}

proc ::udlibtk::envelope::path_text {path} {
    lassign $path from to edge
    return "$from -> $to ($edge at $to)"
}
