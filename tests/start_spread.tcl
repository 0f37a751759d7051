# start_spread.tcl: how much an entry depends on how its run starts. MAJIxp5, XOR2xp5 and FAx1
# R at tt, at a fixed sample of grid points in every side state, from the operating point and
# from each history one input change earlier; FAx1 in every flavour and corner, between its two
# histories where a run of its committed files has two. Run outside CI (make start-report); it
# simulates only the history points not cached, and reads the rest from the cache of the
# committed files. Usage: tclsh tests/start_spread.tcl -report FILE
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl udlibtk.tcl]
if {[llength $argv] != 2 || [lindex $argv 0] ne "-report"} { error "usage: tclsh tests/start_spread.tcl -report FILE" }
set report [lindex $argv 1]
set tables {cell_rise cell_fall rise_transition fall_transition}
set sample {{0 0} {3 3} {6 6}}

# Values of points from the cache; a point not cached is an error.
proc cached_values {job points} {
    set out [dict create]
    foreach p $points { dict set out [dict get $p pid] [::udlibtk::characterise::point_values $job $p] }
    return $out
}

# The worst spread of each table over pairs {a b origin}: b against a, in % and in ps.
proc worst {pairs} {
    global tables
    set out [dict create]
    foreach pair $pairs {
        lassign $pair a b origin
        dict for {o quantities} $a {
            if {$o eq "cap"} { continue }
            foreach t $tables {
                set x [dict get $quantities $t]
                set y [dict get $b $o $t]
                set pct [expr {100.0 * ($y - $x) / abs($x)}]
                if {![dict exists $out $t] || abs($pct) > abs([lindex [dict get $out $t] 0])} {
                    dict set out $t [list $pct [expr {$y - $x}] "$o $origin" $x $y]
                }
            }
        }
    }
    return $out
}

proc table_rows {label worst} {
    global tables
    set rows {}
    foreach t $tables {
        lassign [dict get $worst $t] pct ps where x y
        lappend rows "| $label | $t | [format %+.2f $pct] | [format %+.3f $ps] | $where | [format %.3f $x] | [format %.3f $y] |"
    }
    return $rows
}

set lines {}
lappend lines "# How an entry depends on its run's start" ""
lappend lines "Written by tests/start_spread.tcl (make start-report); do not edit. Every figure is from this" \
    "project's own ngspice runs of the committed decks' text with the start named." ""
lappend lines "A run starts from the operating point of its first vector where ngspice finds it, and" \
    "otherwise from each history one input change earlier (the levels a short transient of that" \
    "change leaves, set on every node by .ic); the slower entry is written. The first table sets" \
    "the history starts against the operating-point start on runs whose operating point is" \
    "found (every run of the committed files), at grid points (0,0), (3,3) and (6,6) of every side state and every history; the" \
    "second sets FAx1's two histories against each other at every grid point of every run that" \
    "has two." ""

# --- MAJIxp5 and XOR2xp5 R tt: history against operating point ---------------------------
lappend lines "## History start against operating-point start (R, tt)" ""
lappend lines "| cell | table | worst spread (%) | in ps | output, run, history, point | operating point (ps) | history (ps) |" \
    "|---|---|---|---|---|---|---|"
set counted 0
foreach cell {MAJIxp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_R FAx1_ASAP7_75t_R} {
    set rundir [file join $root build run start_spread $cell]
    set job [::udlibtk::characterise::job $cell tt $rundir]
    set points [::udlibtk::characterise::points $job]
    set logic [dict get $job logic]
    set n [llength [dict get $logic inputs]]
    set pairs {}
    foreach run [::udlibtk::logic::runs $logic] {
        set first [::udlibtk::start::first_vector $logic $run]
        set op_points [lmap p $points {expr {[dict get $p run id] eq [dict get $run id] && [list [dict get $p i1] [dict get $p i2]] in $sample ? $p : [continue]}}]
        set op_values [cached_values $job $op_points]
        for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
            set from [expr {$first ^ (1 << $k)}]
            set start [::udlibtk::start::history_start $job $run $from $rundir]
            set hjob $job
            dict set hjob starts [dict get $run id] [list $start]
            set hpoints [lmap p [::udlibtk::characterise::points $hjob] {expr {[dict get $p run id] eq [dict get $run id] && [list [dict get $p i1] [dict get $p i2]] in $sample ? $p : [continue]}}]
            ::udlibtk::characterise::run_points [::udlibtk::start::head $hjob $start] $hpoints \
                [file join $rundir [dict get $start name]] "$cell [dict get $run id] [dict get $start name]"
            set hvalues [cached_values $hjob $hpoints]
            foreach p $op_points q $hpoints {
                lappend pairs [list [dict get $op_values [dict get $p pid]] [dict get $hvalues [dict get $q pid]] \
                    "[dict get $run id] [dict get $start name] ([dict get $p i1],[dict get $p i2])"]
                incr counted
            }
        }
    }
    lappend lines {*}[table_rows [lindex [split $cell _] 0] [worst $pairs]]
}
lappend lines "" "$counted pairs of points, each in both starts." ""

# --- FAx1: between its two histories ------------------------------------------------------
lappend lines "## FAx1: between its two histories" ""
lappend lines "| flavour, corner | table | worst spread (%) | in ps | output, run, histories, point | first history (ps) | second history (ps) |" \
    "|---|---|---|---|---|---|---|"
set fax1_pairs 0
foreach corner {tt ss ff} {
    foreach flavour {R L SL} {
        set cell FAx1_ASAP7_75t_$flavour
        set job [::udlibtk::characterise::job $cell $corner [file join $root build run start_spread ${cell}_$corner]]
        set points [::udlibtk::characterise::points $job]
        set values [cached_values $job $points]
        set pairs {}
        dict for {id starts} [dict get $job starts] {
            if {[llength $starts] != 2} { continue }
            lassign [lmap s $starts {dict get $s name}] s1 s2
            foreach p $points {
                if {[dict get $p run id] ne $id || [dict get $p start name] ne $s1} { continue }
                set q [lindex [lmap x [::udlibtk::characterise::at_grid $points $id [dict get $p i1] [dict get $p i2]] {
                    expr {[dict get $x start name] eq $s2 ? $x : [continue]}}] 0]
                lappend pairs [list [dict get $values [dict get $p pid]] [dict get $values [dict get $q pid]] \
                    "$id $s1/$s2 ([dict get $p i1],[dict get $p i2])"]
            }
        }
        incr fax1_pairs [llength $pairs]
        if {[llength $pairs]} {
            lappend lines {*}[table_rows "$flavour, $corner" [worst $pairs]]
        } else {
            lappend lines "| $flavour, $corner | (no run has two histories) | | | | | |"
        }
    }
}
lappend lines "" "$fax1_pairs pairs of FAx1 points. The written entry is the greater of the two." ""
::udlibtk::write_atomic $report "[join $lines \n]\n"
puts "start_spread: wrote $report ($counted history pairs, $fax1_pairs FAx1 pairs)"
