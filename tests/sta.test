# sta.test: all per-cell files of a corner read in OpenSTA together with no warning,
# and Yosys reads each. A missing tool fails.
source [file join [file dirname [info script]] common.tcl]

foreach corner {tt ss ff tt_0p60} {
    test sta-read-$corner "every committed $corner file reads in OpenSTA together, with no warning" -body {
        if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
        set files [lsort [glob -directory [file join $::root liberty $corner] *.lib]]
        set d [scratch sta_$corner]
        set script [file join $d read.tcl]
        set fh [open $script w]
        foreach f $files { puts $fh "read_liberty $f" }
        puts $fh "puts \"udl read [llength $files]\""
        close $fh
        set rc [catch {exec sta -no_init -exit $script 2>@1} out]
        set bad [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
        list $rc [regexp "udl read [llength $files]" $out] $bad
    } -result {0 1 {}}
}

test sta-read-catches-duplicate-name {the check sees OpenSTA's warning for two libraries of one name} -body {
    set d [scratch sta_dup]
    set f [file join $::root liberty tt BUFx8_ASAP7_75t_R.lib]
    set text [::udlibtk::read_file $f]
    ::udlibtk::write_atomic [file join $d a.lib] $text
    ::udlibtk::write_atomic [file join $d b.lib] [string map {BUFx8_ASAP7_75t_R XOR9_nokit} $text]
    # Same library name in both: OpenSTA warns.
    set fh [open [file join $d b.lib] r]; set t [read $fh]; close $fh
    ::udlibtk::write_atomic [file join $d b.lib] [string map {udlibtk_XOR9_nokit_tt udlibtk_BUFx8_ASAP7_75t_R_tt} $t]
    set script [file join $d read.tcl]
    set fh [open $script w]
    puts $fh "read_liberty [file join $d a.lib]\nread_liberty [file join $d b.lib]"
    close $fh
    catch {exec sta -no_init -exit $script 2>@1} out
    regexp -nocase {warning} $out
} -result 1

test yosys-read {Yosys reads every committed file with no warning} -body {
    if {[auto_execok yosys] eq ""} { error "yosys is not on PATH" }
    set bad {}
    foreach f [lsort [glob -directory [file join $::root liberty] */*.lib]] {
        set rc [catch {exec yosys -q -p "read_liberty -lib $f" 2>@1} out]
        if {$rc || [regexp -nocase {warning|error} $out]} { lappend bad "$f: $out" }
    }
    set bad
} -result {}

cleanupTests
