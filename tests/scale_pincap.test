# scale_pincap.test: the pin capacitances of the scaled library at 0.60 V, their file and its reader.
source [file join [file dirname [info script]] common.tcl]

proc pincap_case {name} { return [file join [case scale_pincap] $name] }

# --- reading --------------------------------------------------------------------------

test scale-pincap-good-file {a good file reads whole: cell, pin, and the three values as written} -body {
    ::udlibtk::scale::load_pincap [pincap_case good.txt]
} -result {INVx1_ASAP7_75t_R {A {capacitance 0.5932 rise_capacitance 0.5932 fall_capacitance 0.59}} NAND2xp5_ASAP7_75t_R {A {capacitance 0.472 rise_capacitance 0.472 fall_capacitance 0.4611} B {capacitance 0.5001 rise_capacitance 0.4988 fall_capacitance 0.5001}}}

test scale-pincap-no-end-line {a file without its end line fails naming the file and the line where it should stand} -body {
    ::udlibtk::scale::load_pincap [pincap_case no_end.txt]
} -returnCodes error -match glob -result {udlibtk pincap: */scale_pincap/no_end.txt: line 18: the file ends before its end line (truncated)}

test scale-pincap-garbled-number {a value with two decimal points fails naming the file and the line} -body {
    ::udlibtk::scale::load_pincap [pincap_case garbled_number.txt]
} -returnCodes error -match glob -result {udlibtk pincap: */scale_pincap/garbled_number.txt: line 16: not a pin line: 'pin NAND2xp5_ASAP7_75t_R A capacitance 0.472 rise_capacitance 0.4.72 fall_capacitance 0.4611'}

test scale-pincap-pin-twice {a pin given twice fails naming the file and both lines} -body {
    ::udlibtk::scale::load_pincap [pincap_case pin_twice.txt]
} -returnCodes error -match glob -result {udlibtk pincap: */scale_pincap/pin_twice.txt: line 17: the pin of line 16 again: 'pin NAND2xp5_ASAP7_75t_R A *'}

test scale-pincap-wrong-count {an end line that counts one pin more than the file holds fails naming the file and the line} -body {
    ::udlibtk::scale::load_pincap [pincap_case wrong_count.txt]
} -returnCodes error -match glob -result {udlibtk pincap: */scale_pincap/wrong_count.txt: line 18: the end line counts 4 pins, the file holds 3}

test scale-pincap-file-missing {a missing file fails naming it and make scale-pincap} -body {
    ::udlibtk::scale::load_pincap [file join [scratch scale_pincap_missing] pincap_tt_0p60.txt]
} -returnCodes error -match glob -result {udlibtk pincap: */scale_pincap_missing/pincap_tt_0p60.txt is missing or unreadable (make scale-pincap writes it)}

# --- writing ---------------------------------------------------------------------------

test scale-pincap-writer-runs-nothing {the writer with an empty cache fails naming the cell and make scalecheck-runs, runs no ngspice and writes no file} -body {
    set folder [scratch scale_pincap_writer]
    set out [file join $folder pincap_tt_0p60.txt]
    set runlog [file join $folder runs.log]
    with_env UDLIBTK_CACHE [file join $folder cache] {
        with_env UDLIBTK_RUNLOG $runlog {
            set rc [catch {::udlibtk::scale::pincap_write $out} message]
        }
    }
    list $rc [string match {udlibtk pincap: FAx1_ASAP7_75t_R at 0.600 V: a deck of its job (run folder */logic) is not cached, and the writer runs no ngspice; run make scalecheck-runs} $message] \
        [file exists $out] [file exists $runlog]
} -result {1 1 0 0}

test scale-pincap-command-line-keys {the command line refuses an unknown key and an unknown command} -body {
    list [catch {::udlibtk::scale::pincap_main {write -flavour R}} a] $a \
        [catch {::udlibtk::scale::pincap_main {read}} b] $b
} -result {1 {udlibtk pincap write: unknown key -flavour (known: -out)} 1 {udlibtk pincap: unknown command 'read' (write)}}

# INVx1 R at 0.60 V in this test's own cache and run folders: its DC decks and the 7 points of
# its one run at the smallest load, then the writer's file of that cell read back. Each
# capacitance is checked against the printed charges by hand: charge over 0.60 V per point,
# the median of the 7 slews, and the greater of rise and fall.
test scale-pincap-invx1-by-hand {INVx1 R at 0.60 V: the written capacitances are the medians over slews of the printed input charges over swing, and the greater of the two} -body {
    set d [scratch scale_pincap_invx1]
    set cell INVx1_ASAP7_75t_R
    with_env UDLIBTK_CACHE [file join $d cache] {
        set job [::udlibtk::characterise::job $cell tt [file join $d job] "" 0.60]
        set points [lmap p [::udlibtk::scalecheck::points $job 0.60] {expr {[dict get $p i2] == 0 ? $p : [continue]}}]
        set starts [lsort -unique [lmap p $points {dict get $p start name}]]
        set simulated [::udlibtk::characterise::run_points [::udlibtk::characterise::head_of $job [lindex $points 0]] \
            $points [file join $d run]]
        set out [file join $d pincap_tt_0p60.txt]
        set runlog [file join $d runs.log]
        with_env UDLIBTK_RUNLOG $runlog {
            set count [::udlibtk::scale::pincap_write $out [list $cell]]
        }
        set written [::udlibtk::scale::load_pincap $out]
        set rise {}
        set fall {}
        foreach p $points {
            set lines [::udlibtk::cache::get point [dict get $p key]]
            foreach {edge sign} {rise -1 fall 1} {
                set line [lsearch -inline -regexp $lines "^\\s*pin_charge_${edge}_a\\s+="]
                regexp {=\s+(\S+)} $line -> charge_c
                lappend $edge [expr {$sign * $charge_c / 0.60 * 1e15}]
            }
        }
    }
    set median_rise [lindex [lsort -real $rise] 3]
    set median_fall [lindex [lsort -real $fall] 3]
    set greater [expr {$median_rise > $median_fall ? $median_rise : $median_fall}]
    set want [dict create capacitance [::udlibtk::liberty::num $greater] \
        rise_capacitance [::udlibtk::liberty::num $median_rise] fall_capacitance [::udlibtk::liberty::num $median_fall]]
    set deck [lsearch -inline [split [::udlibtk::read_file $out] \n] "deck $cell *"]
    list [llength $points] $starts $simulated $count [file exists $runlog] [dict keys $written] [dict keys [dict get $written $cell]] \
        [expr {[dict get $written $cell A] eq $want}] [regexp "^deck $cell 0\\.600 sha256 \[0-9a-f\]{64} points 7\$" $deck] \
        [expr {[llength $rise] == 7 && [llength $fall] == 7 && [tcl::mathfunc::min {*}$rise {*}$fall] > 0}]
} -result {7 op 7 1 0 INVx1_ASAP7_75t_R A 1 1 1}

cleanupTests
