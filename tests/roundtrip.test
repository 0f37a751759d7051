# roundtrip.test: parse, write and parse again every shipped NLDM file, family by family.
# The families and their file counts are fixed: a family that loses a file fails.
source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests roundtrip_lib.tcl]

foreach {family pattern count} {
    AO      asap7sc7p5t_AO_*      12
    OA      asap7sc7p5t_OA_*      12
    SIMPLE  asap7sc7p5t_SIMPLE_*  12
    INVBUF  asap7sc7p5t_INVBUF_*  12
    SEQ     asap7sc7p5t_SEQ_*     12
    DFFHQN  asap7sc7p5t_DFFHQN*   27
    fakeram fake*                 18
} {
    test roundtrip-$family "every shipped $family file ($count) round-trips to an identical tree" -body {
        set files [lsearch -all -inline -glob [::udlibtk::roundtrip::shipped_files] */$pattern]
        set bad {}
        foreach f $files {
            set result [lindex [::udlibtk::roundtrip::check_file $f] end]
            if {$result ne "identical"} { lappend bad "[file tail $f]: $result" }
        }
        list [llength $files] $bad
    } -result [list $count {}]
}

test roundtrip-link-once {the SIMPLE RVT FF link is read once, as the file it names} -body {
    set files [::udlibtk::roundtrip::shipped_files]
    list [llength [lsearch -all $files *SIMPLE_RVT_FF*]] [file tail [lindex [lsearch -inline -all $files *SIMPLE_RVT_FF*] 0]]
} -result {1 asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz}

# The planted fault: a writer that keeps only the first of several groups of one type and
# name, applied to a copy of the package. The round trip must fail on good.lib.
test roundtrip-fault-writer-drops-duplicates {the round trip catches the planted writer fault} -setup {
    set copy [scratch fault_writer]
    file copy [file join $::root tcl] [file join $copy tcl]
    file copy [file join $::root corners.tcl] [file join $copy corners.tcl]
    file mkdir [file join $copy tests]
    foreach f {roundtrip.tcl roundtrip_lib.tcl} { file copy [file join $::root tests $f] [file join $copy tests $f] }
} -body {
    exec git -C $copy apply [file join $::root tests faults writer_drops_duplicate_groups.patch]
    set rc [catch {exec [info nameofexecutable] [file join $copy tests roundtrip.tcl] [file join $::root tests cases liberty good.lib]} out]
    list $rc [regexp {differs at /library \(cases\)/cell \(INVx1\)} $out]
} -result {1 1}

test roundtrip-refused {a garbled file is a refusal, not a pass} -body {
    lindex [::udlibtk::roundtrip::check_file [file join $::root tests cases liberty missing_semicolon.lib]] end
} -match glob -result {refused: *line 24: missing ';'*}

cleanupTests
