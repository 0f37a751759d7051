# all.tcl: runs every *.test file of a folder (by default its own) in a tclsh of its own and
# adds up tcltest's counts. A skipped test counts as failed: nothing may be skipped. A failing
# test whose name stands in signoff/pending as a row "test:NAME reason" is a listed miss:
# printed, not counted as failed; a listed test that passes is an error, for its row must then
# go. The last line is "N passed, N failed", tcltest's totals when nothing is listed.
#   tclsh tests/all.tcl ?FOLDER?
set here [file dirname [file normalize [info script]]]
if {$argc > 0} { set here [file normalize [lindex $argv 0]] }
set root [file dirname $here]
set listed [dict create]
set pf [file join $root signoff pending]
if {[file exists $pf]} {
    set fh [open $pf]
    foreach line [split [read $fh] \n] {
        if {[regexp {^test:(\S+)\s+(.*)$} [string trim $line] -> name why]} { dict set listed $name $why }
    }
    close $fh
}
set files [lsort [glob -directory $here *.test]]
if {[info exists ::env(UDLIBTK_TESTS)] && $::env(UDLIBTK_TESTS) ne ""} {
    set files [lmap f $files {expr {[file rootname [file tail $f]] in $::env(UDLIBTK_TESTS) ? $f : [continue]}}]
}
set passed 0
set failed 0
set misses {}
foreach f $files {
    set t0 [clock seconds]
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    set name [file tail $f]
    set counted 0
    set summary_failed 0
    set failed_names {}
    foreach line [split $out \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s fl]} {
            incr passed $p
            incr failed $s
            set summary_failed $fl
            set counted 1
        }
        # tcltest ends each failure's report with this line, once a test
        if {[regexp {^==== (\S+) FAILED$} $line -> tname] && $tname ni $failed_names} {
            lappend failed_names $tname
            if {[dict exists $listed $tname]} {
                lappend misses "$tname: [dict get $listed $tname]"
            } else {
                incr failed
            }
        }
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> tname why]} {
            puts "SKIPPED (counted as failed): $tname: $why"
        }
    }
    # A failure tcltest counted but printed in no form read above still fails.
    if {$summary_failed > [llength $failed_names]} { incr failed [expr {$summary_failed - [llength $failed_names]}] }
    foreach tname [dict keys $listed] {
        if {[regexp "==== $tname .*FAILED" $out]} { continue }
        if {[regexp "\\+\\+\\+\\+ $tname PASSED" $out]} {
            puts "listed miss $tname passes: remove its row from signoff/pending"
            incr failed
        }
    }
    if {!$counted} {
        puts "$name: no tcltest summary (the file crashed or printed none); counted as a failure"
        incr failed
    }
    puts "---- $name ([expr {[clock seconds] - $t0}] s)"
    puts [string trimright $out]
}
if {[llength $misses] > 0} {
    puts "Listed misses (failing tests that stand in signoff/pending):"
    foreach m $misses { puts "  $m" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
