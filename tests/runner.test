# runner.test: tests/all.tcl adds up tcltest's counts, each failing test once, on a folder of
# planted test files.
source [file join [file dirname [info script]] common.tcl]

proc planted_folder {name files} {
    set d [file join [scratch $name] tests]
    file mkdir $d
    dict for {file text} $files {
        ::udlibtk::write_atomic [file join $d $file] "package require tcltest 2\nnamespace import ::tcltest::*\n$text\ncleanupTests\n"
    }
    return $d
}

proc run_all {folder} {
    # The inner run takes every test of its folder, whatever this run was asked for
    with_env UDLIBTK_TESTS {} {
        catch {exec [info nameofexecutable] [file join $::root tests all.tcl] $folder 2>@1} out
    }
    return [lindex [lsearch -all -inline -regexp [split $out \n] {^\d+ passed, \d+ failed$}] end]
}

test runner-one-failure {one failing test among three passing ones counts once} -body {
    run_all [planted_folder runner_one [dict create \
        a.test "test a-1 {} -body {expr 1} -result 1\ntest a-2 {} -body {expr 2} -result 2" \
        b.test "test b-1 {} -body {expr 1} -result 1\ntest b-2 {a planted failure} -body {expr 1} -result 2"]]
} -result {3 passed, 1 failed}

test runner-two-failures {two failing tests in two files count twice} -body {
    run_all [planted_folder runner_two [dict create \
        a.test "test a-1 {a planted failure} -body {expr 1} -result 0" \
        b.test "test b-1 {} -body {expr 1} -result 1\ntest b-2 {a planted failure} -body {error planted} -result 2"]]
} -result {1 passed, 2 failed}

test runner-crash {a file that crashes before its summary counts as a failure} -body {
    run_all [planted_folder runner_crash [dict create \
        a.test "test a-1 {} -body {expr 1} -result 1" \
        b.test "exit 3"]]
} -result {1 passed, 1 failed}

cleanupTests
