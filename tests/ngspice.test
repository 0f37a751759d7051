# ngspice.test: what a run printed is read strictly. A missing measure, a garbled line, a
# non-finite value, an error or an unknown warning fails; nothing gets a default.
source [file join [file dirname [info script]] common.tcl]

set ::point_lines [split [string trimright [::udlibtk::read_file [case bufx8_R_tt_point_A_0_0.out]] \n] \n]

# The values of the BUFx8 fixture point (A_0_0 of BUFx8 R at tt, first edge rising).
proc point_from {lines} {
    set run [dict create id A input A state {} outputs {Y positive_unate}]
    return [::udlibtk::measure::point_values $lines fixture $run [dict create vdd_v 0.7] \
        [dict create slew_derate 1] [::udlibtk::stimulus::settings]]
}

proc replace_line {lines pattern new} {
    set i [lsearch -regexp $lines $pattern]
    if {$i < 0} { error "no line matches $pattern" }
    return [lreplace $lines $i $i {*}$new]
}

test ngspice-point-good {the fixture point reads, in ps and fF} -body {
    set v [point_from $::point_lines]
    list [format %.3f [dict get $v Y cell_rise]] [format %.3f [dict get $v Y fall_transition]] \
        [format %.4f [dict get $v cap rise]]
} -result {23.950 13.536 0.8395}

test ngspice-point-derate {a transition is the measured time divided by slew_derate_from_library, a delay is not} -body {
    # Hand calculation from the fixture: rise_transition 3.567792e-11 - 2.159875e-11 s = 14.07917 ps,
    # over a derate of 0.5 is 28.15834 ps; cell_rise stays 23.95016 ps.
    set run [dict create id A input A state {} outputs {Y positive_unate}]
    set v [::udlibtk::measure::point_values $::point_lines fixture $run [dict create vdd_v 0.7] \
        [dict create slew_derate 0.5] [::udlibtk::stimulus::settings]]
    list [format %.3f [dict get $v Y rise_transition]] [format %.3f [dict get $v Y cell_rise]]
} -result {28.158 23.950}

test ngspice-point-missing-measure {a point without one of its measures fails} -body {
    point_from [replace_line $::point_lines {^cell_fall_y } {}]
} -returnCodes error -match glob -result {*measure cell_fall_Y is missing*}

test ngspice-point-missing-charge {a point without its input charge measure fails, naming it} -body {
    point_from [replace_line $::point_lines {^pin_charge_fall_a } {}]
} -returnCodes error -match glob -result {*measure pin_charge_fall_A is missing*}

test ngspice-point-garbled {a garbled value line fails} -body {
    point_from [replace_line $::point_lines {^rise_transition_y } [list "rise_transition_y   =  1.40#917e-11 targ=  3.56e-11"]]
} -returnCodes error -match glob -result {*non-finite value rise_transition_y*}

test ngspice-point-nan {a non-finite value fails} -body {
    point_from [replace_line $::point_lines {^cell_rise_y } [list "cell_rise_y         =  nan targ=  nan trig=  3.9e-12"]]
} -returnCodes error -match glob -result {*non-finite value cell_rise_y = nan*}

test ngspice-point-unsettled {an output that has not reached its rail before the second edge fails} -body {
    point_from [replace_line $::point_lines {^level_turn_y } [list "level_turn_y        =  6.92e-01"]]
} -returnCodes error -match glob -result {*has not settled*}

test ngspice-point-settled-just {within 1% of the rail counts as settled} -body {
    dict exists [point_from [replace_line $::point_lines {^level_turn_y } [list "level_turn_y        =  6.931e-01"]]] Y
} -result 1

test ngspice-point-negative-delay {a delay below zero, as a slow input edge gives, is kept} -body {
    format %.3f [dict get [point_from [replace_line $::point_lines {^cell_rise_y } [list "cell_rise_y         =  -2.0e-12 targ=  1e-12 trig=  3e-12"]]] Y cell_rise]
} -result -2.000

test ngspice-point-negative-transition {a transition below zero is outside the physical range} -body {
    point_from [replace_line $::point_lines {^rise_transition_y } [list "rise_transition_y   =  -2.0e-12 targ=  1e-12 trig=  3e-12"]]
} -returnCodes error -match glob -result {*rise_transition_Y = -2.0* ps is outside the physical range*}

test ngspice-point-huge-delay {a delay beyond a microsecond is outside the physical range} -body {
    point_from [replace_line $::point_lines {^cell_rise_y } [list "cell_rise_y         =  2.0e-6 targ=  2.000003e-6 trig=  3e-12"]]
} -returnCodes error -match glob -result {*outside the physical range*}

test ngspice-point-charge-sign {input charge of the wrong sign fails} -body {
    point_from [replace_line $::point_lines {^pin_charge_rise_a } [list "pin_charge_rise_a   =  5.87620e-16 from=  1e-12 to=  7e-11"]]
} -returnCodes error -match glob -result {*wrong sign*}

test ngspice-check-failed-measure {a failed measure, with the error line ngspice prints before it, is reported as that measure at its deck line} -body {
    set deck "* t\n.control\nmeas tran cell_rise_y trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1\n.endc\n"
    ::udlibtk::ngspice::check_output [list {Error: measure  cell_rise_y  trig(TRIG) : out of interval} \
        { meas tran cell_rise_y trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1 failed!}] deck.sp $deck
} -returnCodes error -result {udlibtk: measure failed at deck.sp:3: meas tran cell_rise_y trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1 failed!}

test ngspice-check-failed-measure-line {the failed measure's line number is given} -body {
    set deck "* t\n.control\nmeas tran cell_rise_y trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1\n.endc\n"
    ::udlibtk::ngspice::check_output [list { meas tran cell_rise_y trig v(a) val=0.35 rise=1 targ v(y) val=0.35 rise=1 failed!}] deck.sp $deck
} -returnCodes error -match glob -result {*deck.sp:3*}

test ngspice-check-error {any ngspice error line fails} -body {
    ::udlibtk::ngspice::check_output [list "Error: no such vector v(q)"] deck.sp ""
} -returnCodes error -result {udlibtk: ngspice error in deck.sp: Error: no such vector v(q)}

test ngspice-check-singular-recovered {a singular matrix that dynamic gmin stepping then solves is passed} -body {
    ::udlibtk::ngspice::check_output [list "Warning: singular matrix:  check nodes x1.n_m2_g and vvss#branch" \
        "Note: Starting dynamic gmin stepping" "Note: Dynamic gmin stepping completed" "udl vector 1 free"] deck.sp ""
} -result {}

test ngspice-check-singular-not-recovered {a singular matrix whose gmin stepping fails is an error} -body {
    ::udlibtk::ngspice::check_output [list "Warning: singular matrix:  check nodes x1.n_m2_g and vvss#branch" \
        "Note: Starting dynamic gmin stepping" "Warning: Dynamic gmin stepping failed"] deck.sp ""
} -returnCodes error -result {udlibtk: ngspice error in deck.sp: Warning: singular matrix:  check nodes x1.n_m2_g and vvss#branch}

test ngspice-check-singular {a singular matrix, which ngspice prints as a warning, fails as an error} -body {
    ::udlibtk::ngspice::check_output [list "Warning: singular matrix, check node y"] deck.sp ""
} -returnCodes error -result {udlibtk: ngspice error in deck.sp: Warning: singular matrix, check node y}

test ngspice-check-unknown-warning {a warning other than the kit's model-card ones fails as a warning} -body {
    ::udlibtk::ngspice::check_output [list "Warning: vdd: no DC value, transient time 0 value used"] deck.sp ""
} -returnCodes error -result {udlibtk: ngspice warning in deck.sp: Warning: vdd: no DC value, transient time 0 value used}

test ngspice-check-known-warning {the kit's model-card warnings pass} -body {
    ::udlibtk::ngspice::check_output [lrange $::point_lines 0 20] deck.sp ""
} -result {}

test ngspice-values-twice {a name printed twice in one block fails} -body {
    ::udlibtk::ngspice::values [list "pin_charge_rise_a = 1e-15" "pin_charge_rise_a = 2e-15"] here
} -returnCodes error -match glob -result {*printed twice*}

test ngspice-missing-binary {a missing ngspice is an error, not a pass} -body {
    with_env PATH /nonexistent {
        set ::udlibtk::ngspice::version ""
        ::udlibtk::ngspice::version
    }
} -cleanup {
    # auto_execok keeps what it found, a miss too: forget it, so later tests look again.
    array unset ::auto_execs ngspice
} -returnCodes error -match glob -result {*ngspice is not on PATH*}

# Feed a looped deck's output, line by line, through the run's collector, as a run does.
proc feed_points {deck_text blocks lines} {
    set todo [dict create]
    dict for {pid block} $blocks { dict set todo $pid [dict create key k_$pid block $block] }
    set context [dict create todo $todo deck_path deck.sp deck_text $deck_text label "" every 1]
    set state [dict create current "" lines {} done 0]
    with_env UDLIBTK_CACHE [scratch feed_cache] {
        foreach l $lines { set state [::udlibtk::characterise::collect $context $state $l] }
        set stored [file exists [::udlibtk::cache::path point k_P1]]
    }
    return $stored
}

proc two_blocks {} {
    set blocks {}
    foreach pid {P0 P1} {
        dict set blocks $pid [join [list "echo udl point $pid begin" \
            "meas tran cell_rise_Y trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 rise=1" \
            "meas tran cell_fall_Y trig v(A) val=0.35 fall=1 targ v(Y) val=0.35 fall=1" \
            "echo udl point $pid end"] \n]
    }
    return $blocks
}

test ngspice-loop-measure-printed-nothing {a measure of a looped point that printed no value fails, naming that point's line} -body {
    set blocks [two_blocks]
    set deck "* t\n.control\n[dict get $blocks P0]\n[dict get $blocks P1]\n.endc\n"
    feed_points $deck $blocks [list "udl point P0 begin" "cell_rise_y = 1.0e-11" "cell_fall_y = 1.1e-11" "udl point P0 end" \
        "udl point P1 begin" "cell_rise_y = 1.2e-11" "udl point P1 end"]
} -returnCodes error -match glob -result {*point P1: measure cell_fall_y printed no value at deck.sp:9*}

test ngspice-loop-measures-stored {a looped point with every measure printed is stored} -body {
    set blocks [two_blocks]
    set deck "* t\n.control\n[dict get $blocks P0]\n[dict get $blocks P1]\n.endc\n"
    feed_points $deck $blocks [list "udl point P0 begin" "cell_rise_y = 1.0e-11" "cell_fall_y = 1.1e-11" "udl point P0 end" \
        "udl point P1 begin" "cell_rise_y = 1.2e-11" "cell_fall_y = 1.3e-11" "udl point P1 end"]
} -result 1

# --- the operating point ------------------------------------------------------------------

# The deck of FAx1 R's first point at tt, its logic read from the committed DC deck output
# (tests/cases/fax1_R_tt_logic.out) so that no DC deck runs here.
proc fax1_first_point_deck {} {
    set cell FAx1_ASAP7_75t_R
    set header [::udlibtk::header::load R tt]
    set logic [::udlibtk::logic::read_output [split [::udlibtk::read_file [case fax1_R_tt_logic.out]] \n] \
        {A B CI} {CON SN} 0.7 fax1_R_tt_logic.out]
    dict set logic arcs [::udlibtk::logic::arcs $logic]
    set job [dict create cell $cell flavour R corner tt header $header \
        index [dict get [::udlibtk::header::cell_index $cell R tt] index] logic $logic \
        settings [::udlibtk::stimulus::settings] cell_cap_f [::udlibtk::stimulus::cell_cap_f $cell R] \
        head [::udlibtk::deck::head $cell R tt $header $logic]]
    # Every run from the operating point, as the decks started before histories
    dict set job starts [dict create]
    foreach run [::udlibtk::logic::runs $logic] {
        dict set job starts [dict get $run id] [list [dict create name op from "" text "" ic ""]]
    }
    set p [lindex [::udlibtk::characterise::points $job] 0]
    return [list [dict get $p pid] [::udlibtk::deck::with_points [dict get $job head] [list [dict get $p block]]]]
}

test ngspice-spiceinit-no-optran {the run folder's .spiceinit deselects the transient operating point and keeps the three DC methods} -body {
    lindex [split [::udlibtk::ngspice::spiceinit] \n] 2
} -result {optran 1 1 1 0 1e-6 0}

test ngspice-op-not-found {an operating point that no DC method finds ends the run with an error within a second or so, not a pseudo-transient (FAx1 R tt, first point, at ngspice's default tolerances)} -body {
    lassign [fax1_first_point_deck] pid deck
    # With the decks' abstol of 100 pA this operating point is found; at the default 1 pA it is not
    if {![regsub -line {^\.options noinit .*$} $deck ".options noinit" deck]} { error "no .options line" }
    ::udlibtk::ngspice::run $deck [scratch op_not_found]
} -returnCodes error -match glob -result {*ngspice error in */op_not_found/deck.sp: Error: The operating point could not be simulated successfully.}

test ngspice-timestep-first {a transient that stopped on "timestep too small" is named before the measures that failed after it} -body {
    # Lines as FAx1 SL tt printed them at point B_A0CI1_3_3 without its shunt (run of 2026-12-23).
    set lines [list {doAnalyses: TRAN:  Timestep too small; time = 9.30849e-10, timestep = 1.11939e-24: trouble with node "vvss#branch"} \
        {tran simulation(s) aborted} {cell_fall_con       =  3.631825e-11 targ=  7.417172e-11 trig=  3.785347e-11} \
        {Error: measure  cell_rise_con  trig(TRIG) : out of interval} \
        { meas tran cell_rise_con trig v(b) val=0.35 fall=1 td=9.308491e-10 targ v(con) val=0.35 rise=1 td=9.308491e-10 failed!}]
    ::udlibtk::ngspice::check_output $lines deck.sp "meas tran cell_rise_con trig v(b)"
} -returnCodes error -result {udlibtk: ngspice error in deck.sp: doAnalyses: TRAN:  Timestep too small; time = 9.30849e-10, timestep = 1.11939e-24: trouble with node "vvss#branch"}

# --- the count limit of a transient -------------------------------------------------------

# Lines as INVx1 R tt printed them at point A_0_0 with its limit set to 20 (run of
# 2026-12-23): the control block goes on after the cut, and the charge measure still prints.
test ngspice-limit-lines {a transient cut at its count limit fails naming the point and its limit, even where a measure printed a value after the cut} -body {
    set deck "echo udl point A_0_0 begin\nreset\ndelete all\nstop after 20\ntran 1e-13 1e-10 0 1e-13\necho udl point A_0_0 end"
    set lines [list "udl point A_0_0 begin" {1 : condition met: stop  after 20} {doAnalyses: pause requested} \
        {tran simulation interrupted} {pin_charge_rise_a   =  0.00000e+00 from=  nan to=  9.73546e-13} "udl point A_0_0 end"]
    ::udlibtk::ngspice::check_output $lines deck.sp $deck
} -returnCodes error -result {udlibtk: the transient at point A_0_0 in deck.sp reached its count limit (stop after 20): 1 : condition met: stop  after 20}

# The job of INVx1 R at tt and its points, for the runs below.
proc inv_job {} {
    set rundir [scratch limit_job]
    set job [::udlibtk::characterise::job INVx1_ASAP7_75t_R tt $rundir]
    return [list $job [::udlibtk::characterise::points $job]]
}

proc inv_block {points pid} {
    return [dict get [::udlibtk::characterise::find_point $points $pid INVx1_ASAP7_75t_R] block]
}

# A block with its count limit replaced.
proc with_limit {block n} {
    if {![regsub -line {^stop after \d+$} $block "stop after $n" block]} { error "no stop line" }
    return $block
}

# The data rows of each point of a run's output, in order.
proc data_rows {lines} {
    set out {}
    foreach l $lines {
        if {[regexp {No\. of Data Rows : (\d+)} $l -> n]} { lappend out $n }
    }
    return $out
}

test ngspice-limit-in-block {after the point's reset come delete all, then stop after twice the points of the maximum step alone, then the transient} -body {
    lassign [inv_job] job points
    set p [lindex $points 0]
    set block [dict get $p block]
    set lines [split $block \n]
    set k [lsearch -exact $lines reset]
    set timing [dict get $p timing]
    list [lrange $lines $k+1 $k+2] [regexp {^tran } [lindex $lines $k+3]] \
        [expr {[dict get $timing limit] == int(ceil(2 * [dict get $timing tstop] / [dict get $timing tmax]))}]
} -match glob -result {{{delete all} {stop after *}} 1 1}

test ngspice-limit-shrinking-step {a two-point looped deck whose second point's step shrinks ends with the count-limit error naming the second point} -body {
    lassign [inv_job] job points
    set first [inv_block $points A_0_0]
    set second [inv_block $points A_0_1]
    # The second point's maximum step a tenth of the one its limit was set for
    regexp -line {^tran (\S+) (\S+) 0 (\S+)$} $second line tmax tstop
    set small [::udlibtk::deck::spice_number [expr {$tmax / 10.0}]]
    set second [string map [list $line "tran $small $tstop 0 $small"] $second]
    ::udlibtk::ngspice::run [::udlibtk::deck::with_points [dict get $job head] [list $first $second]] [scratch limit_shrink]
} -returnCodes error -match glob -result {udlibtk: the transient at point A_0_1 in */limit_shrink/deck.sp reached its count limit (stop after *): *condition met: stop*}

test ngspice-limit-first-smaller {a first point's limit, smaller than the points the second takes, does not cut the second} -body {
    lassign [inv_job] job points
    set first [inv_block $points A_0_0]
    set second [inv_block $points A_6_0]
    set d [scratch limit_first]
    set rows [data_rows [::udlibtk::ngspice::run [::udlibtk::deck::with_points [dict get $job head] [list $first]] $d]]
    # The least limit that passes: ngspice counts the operating point as well
    set first [with_limit $first [expr {[lindex $rows 0] + 1}]]
    set both [data_rows [::udlibtk::ngspice::run [::udlibtk::deck::with_points [dict get $job head] [list $first $second]] $d]]
    list [llength $both] [expr {[lindex $both 1] > 2 * [lindex $rows 0]}]
} -result {2 1}

test ngspice-limit-one-short {a limit one short of the least that passes fails; the least (the data rows and the operating point) and the template's limit pass} -body {
    lassign [inv_job] job points
    set block [inv_block $points A_0_1]
    set d [scratch limit_short]
    set rows [lindex [data_rows [::udlibtk::ngspice::run [::udlibtk::deck::with_points [dict get $job head] [list $block]] $d]] 0]
    set least [expr {$rows + 1}]
    set passed [data_rows [::udlibtk::ngspice::run [::udlibtk::deck::with_points [dict get $job head] [list [with_limit $block $least]]] $d]]
    set short [catch {::udlibtk::ngspice::run [::udlibtk::deck::with_points [dict get $job head] [list [with_limit $block [expr {$least - 1}]]]] $d} err]
    regexp -line {^stop after (\d+)$} $block -> template
    list [expr {$passed == $rows}] $short [string match "*point A_0_1*reached its count limit (stop after $rows)*" $err] \
        [expr {$template > $least}]
} -result {1 1 1 1}

cleanupTests
