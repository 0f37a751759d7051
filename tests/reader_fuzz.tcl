# reader_fuzz.tcl: a score, not a gate. Each trial deletes, inserts or replaces one
# character of a library at a random place (fixed seed) and reads the result. Every trial
# must end as an error that names a line, at the read or when its cells are parsed, or as a
# tree that the writer writes and the reader reads back the same; any other end is counted
# and shown.
#   tclsh tests/reader_fuzz.tcl ?-seed N? ?-trials N? ?FILE?
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl udlibtk.tcl]

set seed 11
set trials 2000
set file [file join [file dirname [file normalize [info script]]] cases liberty good.lib]
for {set i 0} {$i < $argc} {incr i} {
    switch -- [lindex $argv $i] {
        -seed { set seed [lindex $argv [incr i]] }
        -trials { set trials [lindex $argv [incr i]] }
        default { set file [lindex $argv $i] }
    }
}
expr {srand($seed)}
set good [::udlibtk::read_file $file]
set base [::udlibtk::liberty::parse $good $file]
set symbols [split "\{\}();:,\"\\ \nab1" ""]
array set count {error 0 table 0 unchanged 0 changed 0 fault 0}
for {set trial 0} {$trial < $trials} {incr trial} {
    set at [expr {int(rand() * [string length $good])}]
    set symbol [lindex $symbols [expr {int(rand() * [llength $symbols])}]]
    switch [expr {int(rand() * 3)}] {
        0 { set text [string replace $good $at $at] }
        1 { set text [string replace $good $at $at "$symbol[string index $good $at]"] }
        2 { set text [string replace $good $at $at $symbol] }
    }
    set where [string map {\n |} [string range $text [expr {$at - 30}] [expr {$at + 30}]]]
    if {[catch {::udlibtk::liberty::parse $text trial} tree]} {
        if {[regexp {: line \d+: } $tree] && ![string match "*found no faulty line*" $tree]} {
            incr count(error)
        } else {
            incr count(fault)
            puts "trial $trial: an error with no line: $tree near '$where'"
        }
        continue
    }
    # A table fault is found when its cell is parsed, and must name its line too
    if {[catch {::udlibtk::liberty::expand_all $tree} expanded]} {
        if {[regexp {^udlibtk: trial: line \d+ } $expanded]} {
            incr count(table)
        } else {
            incr count(fault)
            puts "trial $trial: a cell that fails when parsed, with no line: $expanded near '$where'"
        }
        continue
    }
    if {[catch {
        set again [::udlibtk::liberty::parse [::udlibtk::liberty::write_text $expanded] rewritten]
        set same [::udlibtk::liberty::same $tree $again]
        set unchanged [::udlibtk::liberty::same $tree $base]
    } message]} {
        incr count(fault)
        puts "trial $trial: a tree that fails when touched or written: $message near '$where'"
    } elseif {!$same} {
        incr count(fault)
        puts "trial $trial: a tree that does not read back the same near '$where'"
    } elseif {$unchanged} {
        incr count(unchanged)
    } else {
        incr count(changed)
    }
}
puts "reader_fuzz: [file tail $file], seed $seed, $trials trials: $count(error) errors with a line at the read,\
    $count(table) table faults with a line when the cell is parsed, $count(unchanged) the same tree,\
    $count(changed) another tree that reads back, $count(fault) faults"
exit [expr {$count(fault) > 0}]
