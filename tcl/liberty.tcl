# liberty.tcl: the Liberty group tree, its reader and its writer.
#
# A group is the list {G type names items}; its items, in file order, are groups,
# simple attributes {S name value} (the value's text, quotes kept) and complex
# attributes {C name args} (the argument text between the parentheses, as written).
# Numbers are kept as their text: the writer never reformats a number it did not compute.
#
# The reader builds no token loop in Tcl: comments and line continuations are cut, each
# statement is rewritten by regsub into Tcl list syntax, and Tcl's own list parser builds
# the tree in one call.

namespace eval ::udlibtk::liberty {}

# Text of a .lib or .lib.gz file.
proc ::udlibtk::liberty::read_text {path} {
    if {![file exists $path]} { error "udlibtk: Liberty file $path does not exist" }
    set path [file normalize $path]
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    if {[string match *.gz $path]} {
        if {[catch {zlib gunzip $data} data]} {
            error "udlibtk: $path: not a whole gzip file ($data)"
        }
    }
    return [encoding convertfrom utf-8 $data]
}

# The group tree of a Liberty text; origin names the file in errors.
proc ::udlibtk::liberty::parse {text {origin "text"}} {
    if {[string trim $text] eq ""} { error "udlibtk: $origin: empty Liberty text" }
    regsub -all {/\*.*?\*/} $text " " t
    regsub -all {\\\r?\n} $t " " t
    # Rows of a table are one argument list whatever their layout: one space after a comma.
    regsub -all {"\s*,\s*"} $t {", "} t
    # Braces inside quoted strings would break the rewrite; Liberty has none in practice.
    set bad [lsearch -inline -regexp [regexp -all -inline {"[^"]*"} $t] {[{}]}]
    if {$bad ne ""} {
        error "udlibtk: $origin: a quoted string holds a brace: $bad"
    }
    # Group ends and opens become markers first, so the braces the rewrite adds stay apart.
    set t [string map [list "\}" "\x03" "\{" "\x02"] $t]
    # type (names) OPEN  ->  OPEN G type OPEN names CLOSE OPEN  (OPEN, CLOSE: braces)
    regsub -all {([A-Za-z_][A-Za-z0-9_.]*)\s*\(([^()\x01\x02\x03;]*)\)\s*\x02} $t "\x02G \\1 \x02\\2\x01 \x02" t
    # name : value ;  ->  a list S name value (Liberty lets a line end stand for the ;)
    regsub -all {([A-Za-z_][A-Za-z0-9_.]*)[ \t]*:[ \t]*("[^"]*"|[^;\n\x01\x02\x03"]*?)[ \t]*(?:;|\n)} $t "\x02S \\1 \x02\\2\x01\x01" t
    # name (args) ;   ->  a list C name args
    regsub -all {([A-Za-z_][A-Za-z0-9_.]*)\s*\(\s*((?:"[^"]*"|[^()"\x01\x02\x03;])*?)\s*\)\s*;} $t "\x02C \\1 \x02\\2\x01\x01" t
    set t [string map [list "\x01" "\}" "\x02" "\{" "\x03" "\}\}"] $t]
    if {[catch {llength $t} n]} {
        error "udlibtk: $origin: unbalanced group braces or an unterminated string ($n)"
    }
    if {$n != 1} {
        error "udlibtk: $origin: expected one library group, found $n top-level items"
    }
    set tree [lindex $t 0]
    check_node $tree $origin
    return [canon $tree]
}

# Every item must have been rewritten; a leftover word means a statement the reader did not know.
proc ::udlibtk::liberty::check_node {node origin} {
    if {[catch {llength $node} n] || $n < 2} {
        error "udlibtk: $origin: unparsed text near '[string range $node 0 80]'"
    }
    switch -- [lindex $node 0] {
        G {
            if {$n != 4} { error "udlibtk: $origin: malformed group near '[string range $node 0 80]'" }
            foreach item [lindex $node 3] { check_node $item $origin }
        }
        S - C {
            if {$n != 3} { error "udlibtk: $origin: malformed attribute near '[string range $node 0 80]'" }
        }
        default {
            error "udlibtk: $origin: unparsed text near '[string range [lindex $node 0] 0 80]'"
        }
    }
}

# The tree in canonical list form, so that two trees compare equal with eq exactly when
# every group, attribute and value text is the same, in the same order.
proc ::udlibtk::liberty::canon {node} {
    lassign $node kind name value rest
    if {$kind eq "G"} {
        set items {}
        foreach it $rest { lappend items [canon $it] }
        return [list G $name [string trim $value] $items]
    }
    return [list $kind $name $value]
}

proc ::udlibtk::liberty::read_lib {path} {
    return [parse [read_text $path] $path]
}

# --- access ---------------------------------------------------------------------------

proc ::udlibtk::liberty::type  {g} { return [lindex $g 1] }
proc ::udlibtk::liberty::names {g} { return [lindex $g 2] }
proc ::udlibtk::liberty::items {g} { return [lindex $g 3] }

# Subgroups of a type (and name, if given), in order.
proc ::udlibtk::liberty::groups {g type {name *}} {
    set out {}
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "G" && [lindex $it 1] eq $type && [string match $name [lindex $it 2]]} {
            lappend out $it
        }
    }
    return $out
}

# The value text of a simple attribute, or the default when absent; quotes removed.
proc ::udlibtk::liberty::attr {g name {default "\x00none"}} {
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "S" && [lindex $it 1] eq $name} {
            return [string trim [lindex $it 2] \"]
        }
    }
    if {$default eq "\x00none"} {
        error "udlibtk: group [lindex $g 1] ([lindex $g 2]) has no attribute $name"
    }
    return $default
}

# The argument text of a complex attribute, or the default.
proc ::udlibtk::liberty::complex {g name {default "\x00none"}} {
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "C" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    if {$default eq "\x00none"} {
        error "udlibtk: group [lindex $g 1] ([lindex $g 2]) has no attribute $name"
    }
    return $default
}

# Numbers of a complex attribute's arguments: "1, 2", "3, 4" -> {1 2 3 4} as text.
proc ::udlibtk::liberty::numbers {args_text} {
    return [regexp -all -inline {[-+0-9.eE]+} [string map {\" " " , " "} $args_text]]
}

# The rows of a values (...) attribute: a list of lists of number text.
proc ::udlibtk::liberty::rows {args_text} {
    set out {}
    foreach s [regexp -all -inline {"[^"]*"} $args_text] {
        lappend out [numbers $s]
    }
    return $out
}

# --- building -------------------------------------------------------------------------

proc ::udlibtk::liberty::group  {type names items} { return [list G $type $names $items] }
proc ::udlibtk::liberty::simple {name value}       { return [list S $name $value] }
proc ::udlibtk::liberty::complex_attribute {name args_text} { return [list C $name $args_text] }

# A number written to 4 significant digits, with no trailing zeros (at most 0.05%).
proc ::udlibtk::liberty::num {x} {
    if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} {
        error "udlibtk: non-finite or non-numeric value '$x' reached the writer"
    }
    if {$x == 0} { return 0 }
    set s [format %.4g $x]
    if {[string match *e* $s]} {
        # Expand small or large exponents into plain decimals Liberty readers all take.
        set r [expr {double($s)}]
        set s [format %.[expr {max(0, 3 - int(floor(log10(abs($r)))))}]f $r]
        if {[string first . $s] >= 0} { set s [string trimright [string trimright $s 0] .] }
    }
    return $s
}

# A quoted, comma-separated list of numbers.
proc ::udlibtk::liberty::quoted_list {values} {
    return "\"[join $values {, }]\""
}

# --- writing --------------------------------------------------------------------------

# Liberty text of a tree. Compact layout: values rows unindented, one a line.
proc ::udlibtk::liberty::write_text {tree {header_comment ""}} {
    set out {}
    if {$header_comment ne ""} {
        lappend out "/* [string map {*/ {* /}} $header_comment] */"
    }
    write_node $tree 0 out
    return "[join $out \n]\n"
}

proc ::udlibtk::liberty::write_node {node depth outvar} {
    upvar 1 $outvar out
    set pad [string repeat "  " $depth]
    lassign $node kind name value rest
    switch -- $kind {
        G {
            lappend out "${pad}$name ($value) \{"
            foreach it $rest { write_node $it [expr {$depth + 1}] out }
            lappend out "${pad}\}"
        }
        S {
            lappend out "${pad}$name : $value;"
        }
        C {
            set strs [regexp -all -inline {"[^"]*"} $value]
            if {$name eq "values" && [llength $strs] > 1} {
                lappend out "${pad}values ( \\"
                set last [expr {[llength $strs] - 1}]
                set i 0
                foreach s $strs {
                    lappend out "$s[expr {$i < $last ? ", \\" : " \\"}]"
                    incr i
                }
                lappend out "${pad});"
            } else {
                lappend out "${pad}$name ($value);"
            }
        }
        default { error "udlibtk: cannot write an item of kind '$kind'" }
    }
}

proc ::udlibtk::liberty::write_lib {tree path {header_comment ""}} {
    ::udlibtk::write_atomic $path [write_text $tree $header_comment]
}

# --- size ------------------------------------------------------------------------------
# A committed per-cell, per-corner file is under 50 KB, taken as 50,000 bytes.
namespace eval ::udlibtk::liberty { variable MAX_BYTES 50000 }

proc ::udlibtk::liberty::check_size {path} {
    variable MAX_BYTES
    if {![file exists $path]} { error "udlibtk: $path does not exist" }
    set n [file size $path]
    if {$n >= $MAX_BYTES} {
        error "udlibtk: $path is $n bytes, over the $MAX_BYTES-byte limit of a per-cell file"
    }
    return $n
}
