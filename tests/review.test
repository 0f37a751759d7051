# review.test: the project's record of the design review covers every row of the review, and
# every test that it names exists.
source [file join [file dirname [info script]] common.tcl]

set ::review_table [::udlibtk::read_file [file join $::root doc design_review.rst]]

# The rows of the table: id -> the text of its last cell, what covers it.
proc table_rows {text} {
    set rows [dict create]
    set id ""
    foreach line [split $text \n] {
        if {[regexp {^   \* - (\S+)$} $line -> id]} { set cell 0; dict set rows $id ""; continue }
        if {$id eq "" || [string trim $line] eq ""} { continue }
        if {[regexp {^     - (.*)$} $line -> rest]} { incr cell; set line $rest }
        if {$cell == 4} { dict append rows $id " [string trim $line]" }
    }
    return $rows
}

# Every test name the test files define, read by loading each with tcltest's test replaced
# by one that only records the name.
proc test_names {} {
    set names {}
    foreach f [glob -directory [file join $::root tests] *.test] {
        set child [interp create]
        $child eval [list set argv {}]
        $child eval {
            package require tcltest 2
            set ::recorded {}
            proc ::tcltest::test {name args} { lappend ::recorded $name }
            proc ::tcltest::cleanupTests {args} {}
        }
        $child eval [list source $f]
        lappend names {*}[$child eval {set ::recorded}]
        interp delete $child
    }
    return $names
}

# The tests a table's rows name that are not among the names: "id: name" each. A name in
# double backquotes with a hyphen and no blank, colon or slash is a test name (a glob may
# stand for several).
proc missing_tests {rows names} {
    set missing {}
    dict for {id cover} $rows {
        foreach {- token} [regexp -all -inline {``([^`]+)``} $cover] {
            if {![regexp {^[a-z][a-z0-9_]*(-[a-z0-9_*]+)+$} $token]} { continue }
            if {[lsearch -glob $names $token] < 0} { lappend missing "$id: $token" }
        }
    }
    return $missing
}

test review-rows-covered {every row of the design review stands in the table} -body {
    set review [::udlibtk::read_file [fixture design-review.md]]
    set wanted [lmap {- id} [regexp -all -inline -line {^\*\*(DR-\d+) } $review] {set id}]
    set rows [table_rows $::review_table]
    list [expr {[llength $wanted] >= 21}] [lmap id $wanted {expr {[dict exists $rows $id] ? [continue] : $id}}]
} -result {1 {}}

test review-tests-exist {every test that the table names exists} -body {
    set names [test_names]
    list [expr {[llength $names] > 100}] [missing_tests [table_rows $::review_table] $names]
} -result {1 {}}

test review-table-parse {the table reader finds a row's last cell and nothing of the others} -body {
    set text "   * - DR-1\n     - case naming ``not-this``\n     - high\n     - a fix\n     - ``cache-cut-resume``,\n       ``outputs-fifo``\n   * - DR-2\n     - c\n     - s\n     - f\n     - open: ``part:x``\n"
    table_rows $text
} -result {DR-1 { ``cache-cut-resume``, ``outputs-fifo``} DR-2 { open: ``part:x``}}

test review-missing-test-found {a named test that does not exist is found; a glob, a part row and a command are not tests} -body {
    set rows [dict create DR-1 { ``cache-cut-resume``, ``no-such-test``} DR-2 { ``roundtrip-*``, open: ``part:x``, ``make parser-speed``}]
    missing_tests $rows [test_names]
} -result {{DR-1: no-such-test}}

test review-missing-row-found {a review row missing from the table is found} -body {
    set rows [table_rows "   * - DR-1\n     - a\n     - b\n     - c\n     - d\n"]
    lmap id {DR-1 DR-2} {expr {[dict exists $rows $id] ? [continue] : $id}}
} -result {DR-2}

cleanupTests
