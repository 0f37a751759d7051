# Writes the sign-off report cases of this folder, each a small report.json in the shape of
# signoff 1.6c's, with one item left open or one fault (tclsh make_cases.tcl).
set here [file dirname [file normalize [info script]]]

proc item {name status args} {
    set fields [list "\"name\": \"$name\"" "\"status\": \"$status\"" "\"text\": \"$name $status\""]
    foreach {key value} $args { lappend fields "\"$key\": $value" }
    return "{[join $fields {, }]}"
}

proc report {verdict items} {
    return "{\"version\": \"1.6c\", \"name\": \"udlibtk\", \"verdict\": \"$verdict\", \"checks\": {\"liberty\": {\"status\": \"[expr {$verdict eq "PASS" ? "pass" : "open"}]\", \"items\": \[[join $items {, }]\]}, \"arcs\": {\"status\": \"pass\", \"items\": \[[item BUFx8_ASAP7_75t_R/tt/A/Y pass]\]}}}\n"
}

set left_out [item NAND2xp5_ASAP7_75t_R/ss/present fail may_stand true pending {"left out at ss"}]
set not_may [item XOR2xp5_ASAP7_75t_R/tt/sense fail may_stand false pending {"listed"}]
set unlisted [item INVx1_ASAP7_75t_L/ff/present fail may_stand true]
set passed [item INVx1_ASAP7_75t_R/tt/present pass]
set cases [dict create \
    pass.json [report PASS [list $passed]] \
    open_listed.json [report OPEN [list $passed $left_out]] \
    open_not_may_stand_last.json [report OPEN [list $left_out $not_may]] \
    open_not_may_stand_first.json [report OPEN [list $not_may $left_out]] \
    open_unlisted.json [report OPEN [list $unlisted]] \
    fail.json [report FAIL [list $left_out]] \
    partial.json [report PARTIAL [list $passed]] \
    pass_with_open.json [report PASS [list $left_out]] \
    garbled.json "{\"verdict\": \"PASS\", \"checks\": \{\n"]
dict for {name text} $cases {
    set fh [open [file join $here $name] w]
    puts -nonewline $fh $text
    close $fh
}
