# logic.test: truth table, senses, function, when and sdf_cond from DC output.
source [file join [file dirname [info script]] common.tcl]

proc xor_logic {} {
    set lines [split [::udlibtk::read_file [case xor2xp5_R_tt_logic.out]] \n]
    return [::udlibtk::logic::read_output $lines {A B} {Y} 0.7 fixture]
}

test logic-xor-table {XOR2xp5's truth table from a case of its DC runs} -body {
    dict get [xor_logic] table Y
} -result {0 1 1 0}

test logic-xor-senses {XOR2xp5's arcs: one per side state, senses of XOR} -body {
    set d [xor_logic]
    lmap a [::udlibtk::logic::arcs $d] {
        list [dict get $a input] [dict get $a when] [dict get $a sdf_cond] [dict get $a sense]
    }
} -result {{A !B ~B positive_unate} {A B B negative_unate} {B !A ~A positive_unate} {B A A negative_unate}}

test logic-xor-function {the function string of XOR2xp5} -body {
    ::udlibtk::logic::function_string {A B} {0 1 1 0}
} -result {(A * !B) + (!A * B)}

test logic-function-maj {a majority function is the sum of its three pairs} -body {
    ::udlibtk::logic::function_string {A B C} {0 0 0 1 0 1 1 1}
} -result {(A * B) + (A * C) + (B * C)}

test logic-function-aoi22 {AOI22 in the kit's own form} -body {
    ::udlibtk::logic::function_string {A1 A2 B1 B2} {1 1 1 0 1 1 1 0 1 1 1 0 0 0 0 0}
} -result {(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)}

test logic-function-buf {a buffer's function is its input} -body {
    ::udlibtk::logic::function_string {A} {0 1}
} -result {A}

test logic-when-several {when and sdf_cond of a three-input side state} -body {
    set s [dict create A2 1 B1 1 B2 0]
    list [::udlibtk::logic::when_string $s] [::udlibtk::logic::sdf_string $s]
} -result {{(A2 * B1 * !B2)} {(A2 & B1 & ~B2)}}

test logic-level-mid {an output within 10% of neither rail is an error} -body {
    ::udlibtk::logic::level 0.35 0.7 here
} -returnCodes error -match glob -result {*within 10% of neither rail*}

test logic-level-just-inside {just inside 10% of each rail reads as that rail} -body {
    list [::udlibtk::logic::level 0.0699 0.7 x] [::udlibtk::logic::level 0.6301 0.7 x]
} -result {0 1}

test logic-level-just-outside {just outside 10% of each rail is an error} -body {
    list [catch {::udlibtk::logic::level 0.0701 0.7 x}] [catch {::udlibtk::logic::level 0.6299 0.7 x}]
} -result {1 1}

test logic-drive-sign {a drive current against the output's level is refused} -body {
    set lines [split [::udlibtk::read_file [case xor2xp5_R_tt_logic.out]] \n]
    # Flip the sign of the first drive current (vector 0 drives low, so its current is negative).
    set i [lsearch -regexp $lines {^i\(vforce_y\)}]
    lset lines $i [string map {"= -" "= "} [lindex $lines $i]]
    ::udlibtk::logic::read_output $lines {A B} {Y} 0.7 fixture
} -returnCodes error -match glob -result {*drive current*}

test logic-missing-vector {a DC output lacking a vector fails} -body {
    set lines [split [::udlibtk::read_file [case xor2xp5_R_tt_logic.out]] \n]
    set i [lsearch -regexp $lines {^udl vector 3 free}]
    ::udlibtk::logic::read_output [lrange $lines 0 $i-1] {A B} {Y} 0.7 fixture
} -returnCodes error -match glob -result {*no DC result for vector 3*}

# AOI22xp5 and FAx1 R at tt, from cases of their DC runs: every arc's when and sense from
# the truth table.
proc case_logic {name inputs outputs} {
    set lines [split [::udlibtk::read_file [case $name]] \n]
    return [::udlibtk::logic::read_output $lines $inputs $outputs 0.7 $name]
}

test logic-aoi22-arcs {AOI22xp5: twelve arcs, each input inverting in the three states where the other pair is false} -body {
    set d [case_logic aoi22xp5_R_tt_logic.out {A1 A2 B2 B1} {Y}]
    list [dict get $d table Y] [lmap a [::udlibtk::logic::arcs $d] {
        list [dict get $a input] [dict get $a when] [dict get $a sense]
    }]
} -result {{1 1 1 0 1 1 1 0 1 1 1 0 0 0 0 0} {{A1 {(A2 * !B2 * !B1)} negative_unate} {A1 {(A2 * !B2 * B1)} negative_unate} {A1 {(A2 * B2 * !B1)} negative_unate} {A2 {(A1 * !B2 * !B1)} negative_unate} {A2 {(A1 * !B2 * B1)} negative_unate} {A2 {(A1 * B2 * !B1)} negative_unate} {B2 {(!A1 * !A2 * B1)} negative_unate} {B2 {(!A1 * A2 * B1)} negative_unate} {B2 {(A1 * !A2 * B1)} negative_unate} {B1 {(!A1 * !A2 * B2)} negative_unate} {B1 {(!A1 * A2 * B2)} negative_unate} {B1 {(A1 * !A2 * B2)} negative_unate}}}

test logic-fax1-arcs {FAx1: CON inverts the majority, SN the sum; SN's sense follows the parity of the side inputs} -body {
    set d [case_logic fax1_R_tt_logic.out {A B CI} {CON SN}]
    list [dict get $d table CON] [dict get $d table SN] [lmap a [::udlibtk::logic::arcs $d] {
        list [dict get $a output] [dict get $a input] [dict get $a when] [dict get $a sense]
    }]
} -result {{1 1 1 0 1 0 0 0} {1 0 0 1 0 1 1 0} {{CON A {(!B * CI)} negative_unate} {CON A {(B * !CI)} negative_unate} {CON B {(!A * CI)} negative_unate} {CON B {(A * !CI)} negative_unate} {CON CI {(!A * B)} negative_unate} {CON CI {(A * !B)} negative_unate} {SN A {(!B * !CI)} negative_unate} {SN A {(!B * CI)} positive_unate} {SN A {(B * !CI)} positive_unate} {SN A {(B * CI)} negative_unate} {SN B {(!A * !CI)} negative_unate} {SN B {(!A * CI)} positive_unate} {SN B {(A * !CI)} positive_unate} {SN B {(A * CI)} negative_unate} {SN CI {(!A * !B)} negative_unate} {SN CI {(!A * B)} positive_unate} {SN CI {(A * !B)} positive_unate} {SN CI {(A * B)} negative_unate}}}

cleanupTests
