# liberty.tcl: the Liberty group tree, its reader and its writer.
#
# A group is the list {G type names items}; its items, in file order, are groups,
# simple attributes {S name value} (the value's text, quotes kept) and complex attributes
# {C name args} (the argument text, with '", "' between the rows of a table). Numbers are
# kept as their text: the writer never reformats a number it did not compute.

namespace eval ::udlibtk::liberty {}

# Text of a .lib or .lib.gz file. A truncated .gz names the last line it gave.
proc ::udlibtk::liberty::read_text {path} {
    if {![file exists $path]} { error "udlibtk: Liberty file $path does not exist" }
    if {[file isdirectory $path]} { error "udlibtk: $path is a directory, not a Liberty file" }
    if {![file readable $path]} { error "udlibtk: Liberty file $path cannot be read (permission)" }
    set given $path
    set path [file normalize $path]
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    if {[string match *.gz $path] && [string range $data 0 1] ne "\x1f\x8b"} {
        error "udlibtk: $given is not gzip data, which a name ending in .gz needs (its first bytes are not gzip's 1f 8b)"
    }
    if {[string match *.gz $path] && [catch {zlib gunzip $data} text]} {
        error [truncated_gzip $path $data $text]
    } elseif {![string match *.gz $path]} {
        set text $data
    }
    return [encoding convertfrom utf-8 $text]
}

# The message for a .gz that does not inflate whole: how far its data goes.
proc ::udlibtk::liberty::truncated_gzip {path data reason} {
    set stream [zlib stream gunzip]
    set text ""
    catch {
        $stream put $data
        while {[set chunk [$stream get]] ne ""} { append text $chunk }
    }
    $stream close
    set lines [split [encoding convertfrom utf-8 $text] \n]
    set last [lindex [regexp -all -inline {\S+} [lindex $lines end]] end]
    return "udlibtk: $path: line [llength $lines]: the gzip data end after '[printable $last]',\
        not a whole gzip file ($reason)"
}

# The group tree of a Liberty text; origin names the file in errors.
#
# One regexp checks the whole text against the statement grammar, so a garbled file never
# gives a tree, and locate finds the faulty line only then. Each cell's body is then cut out
# whole, by Tcl's list parser, and kept as text in a node {T cell name body context} until
# something touches it, when its tables are checked; the library level is rewritten at
# once (rewrite).
proc ::udlibtk::liberty::parse {text {origin "text"}} {
    if {[string trim $text] eq ""} { error "udlibtk: $origin: line 1: empty file, no library group" }
    if {![regexp [grammar] $text]} { error [locate $text $origin] }
    set text [strip_comments $text]
    if {[catch {cell_spans $text} spans]} {
        set tree [rewrite $text $origin]
        check_cells $tree $origin
        check_tables [lindex $tree 3] $text [dict create origin $origin templates [templates $tree]]
        return $tree
    }

    # The library level, each cell's body left empty
    set level ""
    set from 0
    foreach span $spans {
        lassign $span open close
        append level [string range $text $from $open] " "
        set from $close
    }
    append level [string range $text $from end]
    set tree [rewrite $level $origin]
    check_cells $tree $origin $text $spans

    # Cells, in file order, as text until touched; their tables are checked then
    set context [dict create origin $origin templates [templates $tree]]
    set k 0
    set items {}
    foreach item [lindex $tree 3] {
        if {[lindex $item 0] eq "G" && [lindex $item 1] eq "cell"} {
            lassign [lindex $spans $k] open close
            set item [list T cell [lindex $item 2] [string range $text $open+1 $close-1] $context]
            incr k
        }
        lappend items $item
    }
    if {$k != [llength $spans]} { error "udlibtk: $origin: the cells cut out do not match the cells read" }
    return [lreplace $tree 3 3 $items]
}

# No cell twice in one library; the second is named with its line.
proc ::udlibtk::liberty::check_cells {tree origin {text ""} {spans ""}} {
    set seen {}
    set k 0
    foreach item [lindex $tree 3] {
        if {[lindex $item 1] ne "cell" || [lindex $item 0] ni {G T}} { continue }
        set name [string trim [lindex $item 2] \"]
        if {$name in $seen} {
            set where ""
            if {$spans ne ""} {
                set where " line [expr {[regexp -all \n [string range $text 0 [lindex $spans $k 0]]] + 1}]:"
            }
            error "udlibtk: $origin:$where cell $name is in the library twice"
        }
        lappend seen $name
        incr k
    }
}

# The index lengths of the library's templates: name -> {index_1 index_2 index_3} counts,
# -1 where the template has no such index.
proc ::udlibtk::liberty::templates {tree} {
    set out [dict create]
    foreach item [lindex $tree 3] {
        if {[lindex $item 0] ne "G" || ![string match *template [lindex $item 1]]} { continue }
        set counts {}
        foreach index {index_1 index_2 index_3} {
            set text [complex $item $index ""]
            lappend counts [expr {$text eq "" ? -1 : [llength [split [string trim $text \"] ,]]}]
        }
        dict set out [lindex $item 2] $counts
    }
    return $out
}

# Every values table under the items: entries are numbers, and the rows match the table's
# index (its own index_1 and index_2, else its template's). The k-th table in file order is
# the k-th values statement of text, which gives the line of a fault.
proc ::udlibtk::liberty::check_tables {items text context {path ""}} {
    set k 0
    foreach table [tables [list G {} {} $items] $path] {
        lassign $table here group args_text
        set fault [table_fault $group $args_text [dict get $context templates]]
        if {$fault ne ""} {
            error "udlibtk: [dict get $context origin]: [values_line $text $k $context]: values of $here: $fault"
        }
        incr k
    }
}

# The tables under a group in file order: {path group values_text} each.
proc ::udlibtk::liberty::tables {group path} {
    set items [lindex $group 3]
    set out {}
    foreach at [lsort -integer [concat [lsearch -all -exact -index 1 $items values] [lsearch -all -exact -index 0 $items G]]] {
        set item [lindex $items $at]
        switch -- [lindex $item 0] {
            C { lappend out [list $path $group [lindex $item 2]] }
            G { lappend out {*}[tables $item "$path/[lindex $item 1] ([lindex $item 2])"] }
        }
    }
    return $out
}

proc ::udlibtk::liberty::table_fault {group args_text templates} {
    variable table_pattern
    if {![info exists table_pattern]} {
        set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
        set row "\"\[ \t\]*${number}(?:\[ \t\]*,\[ \t\]*$number)*\[ \t\]*\""
        set table_pattern "^${row}(?:, $row)*\$"
    }
    set rows [regexp -all -inline {"[^"]*"} $args_text]
    if {![regexp $table_pattern $args_text]} {
        foreach row $rows {
            foreach entry [split [string trim $row \"] ,] {
                set entry [string trim $entry]
                if {![string is double -strict $entry]} { return "'$entry' is not a number" }
            }
        }
        return "its rows are not quoted lists of numbers"
    }
    set template [lindex $group 2]
    set counts [expr {[dict exists $templates $template] ? [dict get $templates $template] : {-1 -1 -1}}]
    set items [lindex $group 3]
    foreach index {index_1 index_2 index_3} k {0 1 2} {
        set at [lsearch -exact -index 1 $items $index]
        if {$at >= 0} { lset counts $k [expr {[regexp -all , [lindex $items $at 2]] + 1}] }
    }
    lassign $counts n1 n2 n3
    if {$n3 >= 0 || $n1 < 0} { return "" }
    set want_rows [expr {$n2 >= 0 ? $n1 : 1}]
    set want_length [expr {$n2 >= 0 ? $n2 : $n1}]
    if {[llength $rows] != $want_rows} {
        return "[llength $rows] rows where its index gives $want_rows"
    }
    set r 0
    foreach row $rows {
        incr r
        set length [expr {[regexp -all , $row] + 1}]
        if {$length != $want_length} {
            return "row $r has $length entries where its index gives $want_length"
        }
    }
    return ""
}

# The line of the k-th values statement of a text: in its file when the origin is a file and
# the text a cell's body, else in the text.
proc ::udlibtk::liberty::values_line {text k context} {
    set at [lindex [regexp -all -indices -inline {\mvalues\s*\(} $text] $k 0]
    if {$at eq ""} { return "line unknown" }
    set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
    if {[dict exists $context cell] && [file isfile [dict get $context origin]]} {
        set file_text [strip_comments [read_text [dict get $context origin]]]
        set cell [string map {. \\.} [dict get $context cell]]
        if {[regexp -indices "(?:^|\[;\n\{\}\])\\s*cell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $file_text head]} {
            incr line [regexp -all \n [string range $file_text 0 [lindex $head 1]]]
        }
    } elseif {[dict exists $context cell]} {
        return "line $line of cell [dict get $context cell]"
    }
    return "line $line"
}

# The statement grammar as one regular expression over the whole text: blanks, comments
# and line continuations between statements; a group head with its open brace; a close
# brace; name : value; name (arguments). A statement ends at ';', at the end of its line
# or before a close brace. Strings end on their line and hold no brace, and a string
# among arguments holds no ';' or parenthesis either.
proc ::udlibtk::liberty::grammar {} {
    variable grammar
    if {[info exists grammar]} { return $grammar }
    set continuation {\\[ \t]*\r?\n}
    set comment {/\*(?:[^*]|\*+[^*/])*\*+/}
    set blank "(?:\[ \\t\\r\\n\]|$continuation|$comment)"
    set name {[A-Za-z_][A-Za-z0-9_.]*}
    set string "\"(?:\[^\"\\n\\\\{}\\x00-\\x08\]|$continuation)*\""
    set argument_string "\"(?:\[^\"\\n\\\\{};()\\x00-\\x08\]|$continuation)*\""
    set arguments "(?:$argument_string|\[^()\"\\n;:{}\\\\\\x00-\\x08\]|$continuation)*"
    set end "(?:\[ \\t\]|$continuation)*(?:;|\\n|(?=\\\x7d))"
    set head "$name$blank*\\($blank*$arguments\\)$blank*\\\x7b"
    set simple "$name\[ \\t\]*:\[ \\t\]*(?:$string|\[^\\s;{}\"\\\\()\\x00-\\x08\]+)$end"
    set complex "$name\[ \\t\]*\\($arguments\\)$end"
    set grammar "^(?:$blank|$head|\\\x7d|$simple|$complex)*\$"
    return $grammar
}

# Comments go whole, each leaving its line ends so that lines keep their numbers; a text
# the grammar took holds only closed ones.
proc ::udlibtk::liberty::strip_comments {text} {
    if {[string first "/*" $text] < 0} { return $text }
    set out ""
    set from 0
    foreach at [regexp -all -indices -inline {/\*(?:[^*]|\*+[^*/])*\*+/} $text] {
        lassign $at start end
        append out [string range $text $from $start-1] " " [regsub -all {[^\n]} [string range $text $start $end] ""]
        set from [expr {$end + 1}]
    }
    append out [string range $text $from end]
    return $out
}

# Where each cell's body lies: {open close}, the indices of its braces. The text from a
# cell's open brace up to the next cell is read as a Tcl list, quotes masked, so that its
# first element is the body, braces matched by Tcl's own parser. Any doubt is an error,
# and parse then rewrites the whole text.
proc ::udlibtk::liberty::cell_spans {text} {
    set heads [regexp -all -indices -inline {(?:^|[;\n{}])\s*cell\s*\([^(){};"]*\)\s*\{} $text]
    set last [string last "\}" $text]
    set spans {}
    set count [llength $heads]
    for {set k 0} {$k < $count} {incr k} {
        set open [lindex $heads $k 1]
        set stop [expr {$k + 1 < $count ? [lindex $heads $k+1 0] : $last - 1}]
        set chunk [string map {\" \x05} [string range $text $open $stop]]
        set body [lindex $chunk 0]
        set close [expr {$open + [string length $body] + 1}]
        if {[string index $text $close] ne "\}" || [string index $chunk 0] ne "\{"} {
            error "cell body not found"
        }
        lappend spans [list $open $close]
    }
    return $spans
}

# A cell kept as text, parsed; the last cells parsed are kept for the next touch.
namespace eval ::udlibtk::liberty { variable expanded; array set expanded {} }

proc ::udlibtk::liberty::expand {node} {
    if {[lindex $node 0] ne "T"} { return $node }
    variable expanded
    lassign $node - type names body context
    # The same body under other templates is checked again: the key holds both
    set key "[dict get $context templates]\n$body"
    if {![info exists expanded($key)]} {
        if {[array size expanded] >= 64} { array unset expanded }
        set origin [dict get $context origin]
        set items [lindex [rewrite "library (x) \{$body\}\n" "$origin, cell $names"] 3]
        check_tables $items $body [dict replace $context cell [string trim $names \"]] "/cell ($names)"
        set expanded($key) $items
    }
    return [list G $type $names $expanded($key)]
}

# Every cell of a tree parsed.
proc ::udlibtk::liberty::expand_all {tree} {
    return [lreplace $tree 3 3 [lmap item [lindex $tree 3] {expand $item}]]
}

# The rewrite of a text the grammar took: it becomes a Tcl list in a few passes over the
# whole text. Comments and continuations go, braces become markers, each statement kind is
# rewritten by one regsub into {G type names items}, {S name value} or {C name args}, and
# Tcl's list parser builds the tree. Text left outside any statement is an error.
proc ::udlibtk::liberty::rewrite {text origin} {
    if {[string trim $text] eq ""} { error "udlibtk: $origin: line 1: empty file, no library group" }
    set t $text
    if {[string first "/*" $t] >= 0} { regsub -all {/\*(?:[^*]|\*+[^*/])*\*+/} $t " " t }
    regsub -all {[ \t]*\\[ \t]*\r?\n\s*} $t " " t
    # A string ends on its line: a line with an odd count of quotes leaves one open
    if {[regexp -line {^[^"]*(?:"[^"]*"[^"]*)*"[^"]*$} $t]} { error [locate $text $origin] }
    # Rows of a table are one argument list whatever their layout: '", "' between them
    if {[regexp {"\s+,|",(?:\s{2,}|[^\s])} $t]} { regsub -all {"\s*,\s*"} $t {", "} t }
    # Control characters are the rewrite's markers: no Liberty text holds them
    if {[regexp {[\x00-\x08\\]} $t] || [string first "/*" $t] >= 0} { error [locate $text $origin] }
    set t [string map [list "\}" "\x03" "\{" "\x02"] $t]

    # Groups, simple attributes, complex attributes
    set word {([A-Za-z_][A-Za-z0-9_.]*)}
    set end {[ \t]*(?:;|\n|(\x03))}
    regsub -all "$word\\s*\\(\\s*(\[^()\x01-\x04;\]*?)\\s*\\)\\s*\x02" $t "\x02G \\1 \x02\\2\x04" t
    regsub -all "$word\[ \t\]*:\[ \t\]*(\"\[^\"\n\x01-\x04\]*\"|\[^\\s;\x01-\x04\"\]+)$end" $t "\x02S \\1 \x02\\2\x01\x01\\3" t
    regsub -all "$word\[ \t\]*\\(\[ \t\]*(\[^()\x01-\x04;\n\]*)\\)$end" $t "\x02C \\1 \x02\\2\x01\x01\\3" t
    # A row list continued to a new line leaves blanks before its ')'
    regsub -all {[ \t]+\x01\x01} $t "\x01\x01" t

    # Between statements only blanks may stand
    if {[regexp {(?:^|\x01\x01|\x04|\x03)\s*[^\s\x02\x03]} $t]} { error [locate $text $origin] }
    set t [string map [list "\x01" "\}" "\x02" " \{" "\x03" "\}\}" "\x04" "\} \{"] $t]
    if {[catch {llength $t} n] || $n != 1 || [lindex $t 0 0] ne "G" || [lindex $t 0 1] ne "library"} {
        error [locate $text $origin]
    }
    return [lindex $t 0]
}

# --- errors -----------------------------------------------------------------------------
# The first fault of a text the fast reader refused, with its line and token. It walks the
# tokens one by one, so it runs only on a refused text.

proc ::udlibtk::liberty::printable {token} {
    set token [string map {"\n" " " "\t" " " "\r" ""} [string range $token 0 60]]
    if {[regexp {[^\x20-\x7e]} $token]} { return "(binary data)" }
    return $token
}

proc ::udlibtk::liberty::locate {text origin} {
    set newlines [lmap pair [regexp -all -inline -indices \n $text] {lindex $pair 0}]
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|/\*|"(?:[^"\\\n]|\\[ \t]*\r?\n)*"|"[^"\n]*|\\[ \t]*\r?\n|\n|[(){}:;,]|[^\s(){}:;,"\\]+|\\}
    set tokens [regexp -all -inline -indices $pattern $text]
    lappend tokens [list [string length $text] -1]
    set stack {}
    set state start
    set i 0
    while {$i < [llength $tokens]} {
        lassign [lindex $tokens $i] from to
        set token [string range $text $from $to]
        set kind [expr {$to < 0 ? "eof" : [token_kind $token]}]
        set line [expr {[lsearch -sorted -integer -bisect $newlines [expr {$from - 1}]] + 2}]
        set where "udlibtk: $origin: line $line"
        incr i
        switch -- $kind {
            comment - continuation { continue }
            open_comment { return "$where: '/*' opens a comment that is never closed" }
            open_string {
                switch -- $state {
                    arguments {
                        # A string that ran on to the next line most likely lost its quote
                        if {[info exists spanning]} { lassign $spanning line token }
                        return "udlibtk: $origin: line $line: a string in '$name (...)' has no closing quote: [printable $token]"
                    }
                    value { return "$where: the string of '$name' has no closing quote: [printable $token]" }
                }
                return "$where: unterminated string [printable $token]"
            }
            other { return "$where: unexpected '[printable $token]'" }
            binary { return "$where: binary data, not Liberty text" }
        }
        if {$kind eq "string" && [regexp {[{}]} $token]} {
            return "$where: a brace inside a string, which the reader does not take: [printable $token]"
        }
        # A statement ends at ';', at the end of its line or at the close of its group
        if {$state eq "end" && $kind in {close eof}} { set state statement }
        switch -- $state {
            start - statement {
                switch -- $kind {
                    newline { }
                    word {
                        if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $token]} {
                            return "$where: '[printable $token]' cannot name an attribute or group"
                        }
                        set name $token
                        set name_line $line
                        set state name
                    }
                    close {
                        if {[llength $stack] == 0} { return "$where: '\}' closes no group" }
                        set stack [lrange $stack 0 end-1]
                        if {[llength $stack] == 0} { set state done }
                    }
                    eof {
                        if {$state eq "start"} { return "$where: no library group" }
                        lassign [lindex $stack end] type names opened
                        return "$where: end of file inside group '$type ($names)' opened at line $opened: a '\}' is missing"
                    }
                    default { return "$where: a statement cannot begin with '[printable [describe $kind $token]]'" }
                }
            }
            name {
                switch -- $kind {
                    colon { set state value }
                    paren {
                        set arguments {}
                        unset -nocomplain spanning
                        set state arguments
                    }
                    default { return "$where: '[printable [describe $kind $token]]' after '$name': expected ':' or '('" }
                }
            }
            value {
                if {$kind ni {word string}} {
                    return "$where: '$name :' has no value before '[printable [describe $kind $token]]'"
                }
                set value $token
                set state end
            }
            arguments {
                switch -- $kind {
                    word - string - comma {
                        if {$kind eq "string" && ![info exists spanning] && [string first "\n" $token] >= 0} {
                            set spanning [list $line [lindex [split $token \n] 0]]
                        }
                        if {[regexp {[;()]} $token]} {
                            return "$where: '[printable $token]' inside '$name (...)' holds ';', '(' or ')', which the reader does not take"
                        }
                        lappend arguments $token
                    }
                    unparen { set state group_or_end }
                    default {
                        return "udlibtk: $origin: line $name_line: '(' of '$name' has no ')':\
                            '[printable [describe $kind $token]]' comes first, at line $line"
                    }
                }
            }
            group_or_end {
                switch -- $kind {
                    open {
                        if {[llength $stack] == 0 && $name ne "library"} {
                            return "$where: the file begins with group '$name', not library"
                        }
                        lappend stack [list $name [join $arguments ""] $name_line]
                        set state statement
                    }
                    semicolon - newline { set state statement }
                    close - eof { set state statement; incr i -1 }
                    default {
                        return "$where: missing ';' after '$name ([join $arguments {}])' before '[printable $token]'"
                    }
                }
            }
            end {
                switch -- $kind {
                    semicolon - newline { set state statement }
                    default { return "$where: missing ';' after '$name : $value' before '[printable $token]'" }
                }
            }
            done {
                if {$kind ni {newline eof}} { return "$where: '[printable $token]' after the library group ends" }
            }
        }
        if {$kind eq "eof"} { break }
    }
    return "udlibtk: $origin: the reader refused the text but found no faulty line"
}

proc ::udlibtk::liberty::token_kind {token} {
    if {[regexp {[\x00-\x08\x0e-\x1f]} $token]} { return binary }
    switch -glob -- $token {
        "/\\**\\*/" {
            if {[string length $token] >= 4} { return comment }
            return open_comment
        }
        "/\\**" { return open_comment }
        "\"*" {
            if {[string length $token] > 1 && [string index $token end] eq "\""} { return string }
            return open_string
        }
        "\\\\" { return other }
        "\\\\*" { return continuation }
        "\n" { return newline }
        "(" { return paren }
        ")" { return unparen }
        "\{" { return open }
        "\}" { return close }
        ":" { return colon }
        ";" { return semicolon }
        "," { return comma }
    }
    return word
}

proc ::udlibtk::liberty::describe {kind token} {
    switch -- $kind {
        newline { return "end of line" }
        eof { return "end of file" }
    }
    return $token
}

# Two trees are the same when every group, attribute and value text is the same, in order:
# the canonical list form makes their strings equal exactly then.
proc ::udlibtk::liberty::canon {node} {
    lassign [expand $node] kind name value rest
    if {$kind eq "G"} {
        return [list G $name $value [lmap item $rest {canon $item}]]
    }
    return [list $kind $name $value]
}

proc ::udlibtk::liberty::same {tree1 tree2} {
    return [expr {[canon $tree1] eq [canon $tree2]}]
}

# Where two trees first differ, as a path of groups and items, or "" when they are the same.
proc ::udlibtk::liberty::first_difference {tree1 tree2 {path ""}} {
    lassign [expand $tree1] kind1 name1 value1 items1
    lassign [expand $tree2] kind2 name2 value2 items2
    set here "$path/$name1 ($value1)"
    if {$kind1 ne $kind2 || $name1 ne $name2 || $value1 ne $value2} {
        return "$path: '$kind1 $name1 $value1' against '$kind2 $name2 $value2'"
    }
    if {$kind1 ne "G"} { return "" }
    foreach item1 $items1 item2 $items2 {
        if {$item1 eq "" || $item2 eq ""} {
            return "$here: [llength $items1] items against [llength $items2]"
        }
        set found [first_difference $item1 $item2 $here]
        if {$found ne ""} { return $found }
    }
    return ""
}

# The comment before the library group, without its markers, or "".
proc ::udlibtk::liberty::banner {text} {
    if {[regexp {^\s*/\*((?:[^*]|\*+[^*/])*)\*+/} $text -> banner]} { return [string trim $banner] }
    return ""
}

proc ::udlibtk::liberty::read_lib {path} {
    return [parse [read_text $path] $path]
}

# --- access ---------------------------------------------------------------------------

proc ::udlibtk::liberty::type  {g} { return [lindex $g 1] }
proc ::udlibtk::liberty::names {g} { return [lindex $g 2] }
proc ::udlibtk::liberty::items {g} { return [lindex [expand $g] 3] }

# Subgroups of a type (and name, if given), in order.
proc ::udlibtk::liberty::groups {g type {name *}} {
    set out {}
    foreach it [items $g] {
        if {[lindex $it 0] in {G T} && [lindex $it 1] eq $type && [string match $name [lindex $it 2]]} {
            lappend out $it
        }
    }
    return $out
}

# The value text of a simple attribute, or the default when absent; quotes removed.
proc ::udlibtk::liberty::attr {g name {default "\x00none"}} {
    foreach it [items $g] {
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
    foreach it [items $g] {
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
    set out ""
    if {$header_comment ne ""} {
        append out "/* [string map {*/ {* /}} $header_comment] */\n"
    }
    write_group $tree "" out
    return $out
}

# Rows of a values table are separated by '", "' in the tree, one a line in the file.
proc ::udlibtk::liberty::write_group {group pad outvar} {
    upvar 1 $outvar out
    lassign $group - type names items
    append out $pad $type " (" $names ") \{\n"
    set inner "$pad  "
    foreach item $items {
        lassign $item kind name value
        switch -- $kind {
            S { append out $inner $name " : " $value ";\n" }
            C {
                if {$name eq "values" && [string first {", "} $value] >= 0} {
                    append out $inner "values ( \\\n" [string map [list {", "} "\", \\\n\""] $value] " \\\n" $inner ");\n"
                } else {
                    append out $inner $name " (" $value ");\n"
                }
            }
            G { write_group $item $inner out }
            T { append out $inner $name " (" $value ") \{" [lindex $item 3] "\}\n" }
            default { error "udlibtk: cannot write an item of kind '$kind'" }
        }
    }
    append out $pad "\}\n"
}

# A .gz name gets gzip data.
proc ::udlibtk::liberty::write_lib {tree path {header_comment ""}} {
    set text [write_text $tree $header_comment]
    if {[string match *.gz $path]} {
        ::udlibtk::write_atomic $path [zlib gzip [encoding convertto utf-8 $text] -level 9] binary
    } else {
        ::udlibtk::write_atomic $path $text
    }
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
