# start.test: the switch-level walk and how each run of a deck starts: from the operating
# point where ngspice finds it, else from the histories one input change earlier.
source [file join [file dirname [info script]] common.tcl]

proc walk {cell bits} {
    set c [::udlibtk::switchlevel::circuit $cell R]
    lassign [::udlibtk::logic::pins $cell R] inputs outputs
    set levels [dict create]
    foreach i $inputs b [split $bits ""] { dict set levels $i $b }
    set v [::udlibtk::switchlevel::levels $c $levels]
    return [list [lmap o $outputs {dict get $v [dict get $c net $o]}] [::udlibtk::switchlevel::floating $c $levels]]
}

# --- the switch-level walk ---------------------------------------------------------------

test switchlevel-inv {INVx1: the output is the inverse of the input and no net floats} -body {
    list [walk INVx1_ASAP7_75t_R 0] [walk INVx1_ASAP7_75t_R 1]
} -result {{1 {}} {0 {}}}

test switchlevel-maji {MAJIxp5 (inputs B C A): with A = 1 and B = C = 0 the stack net N_9_1 floats; with B = 0, C = 1, A = 0 none does} -body {
    list [walk MAJIxp5_ASAP7_75t_R 001] [walk MAJIxp5_ASAP7_75t_R 010]
} -result {{1 N_9_1} {1 {}}}

test switchlevel-fax1-floats {FAx1 floats a net at every vector, and at 001 and 011 the stack nets of the issue's probe} -body {
    set out {}
    for {set v 0} {$v < 8} {incr v} {
        lappend out [llength [lindex [walk FAx1_ASAP7_75t_R [join [::udlibtk::logic::bits $v 3] {}]] 1]]
    }
    list $out [lindex [walk FAx1_ASAP7_75t_R 001] 1] [lindex [walk FAx1_ASAP7_75t_R 011] 1]
} -result {{4 2 1 2 2 1 2 4} {N_12_1 N_13_1} {N_16_1 N_17_1}}

test switchlevel-fax1-logic {FAx1's outputs by the switch-level walk equal its truth table from the DC runs, at every vector} -body {
    set logic [::udlibtk::logic::read_output [split [::udlibtk::read_file [case fax1_R_tt_logic.out]] \n] \
        {A B CI} {CON SN} 0.7 fax1_R_tt_logic.out]
    set bad {}
    for {set v 0} {$v < 8} {incr v} {
        set walked [lindex [walk FAx1_ASAP7_75t_R [join [::udlibtk::logic::bits $v 3] {}]] 0]
        set dc [list [lindex [dict get $logic table CON] $v] [lindex [dict get $logic table SN] $v]]
        if {$walked ne $dc} { lappend bad "$v: $walked against $dc" }
    }
    set bad
} -result {}

test switchlevel-bad-level {a level that is not 0 or 1 fails, naming the pin} -body {
    ::udlibtk::switchlevel::levels [::udlibtk::switchlevel::circuit INVx1_ASAP7_75t_R R] [dict create A z]
} -returnCodes error -result {udlibtk: level 'z' of pin A is not 0 or 1}

# --- which runs start from a history -----------------------------------------------------

proc fax1_job {} {
    return [::udlibtk::characterise::job FAx1_ASAP7_75t_R tt [file join [scratch start_fax1] logic]]
}

test start-fax1-runs-op {FAx1 R tt with the decks' settings: every run's first vector has an operating point from which the lead steps on, so every run starts from it} -body {
    set out {}
    dict for {id starts} [dict get [fax1_job] starts] {
        if {[lmap s $starts {dict get $s name}] ne "op"} { lappend out $id }
    }
    set out
} -result {}

test start-histories-where-op-fails {where a first vector's start fails (here 001 and 011, by a stand-in for the start test), its runs start from each neighbour whose start holds} -body {
    rename ::udlibtk::start::op_found ::udlibtk::start::op_found_real
    proc ::udlibtk::start::op_found {job vector rundir} { return [expr {$vector ni {1 3}}] }
    try {
        set out {}
        dict for {id starts} [dict get [fax1_job] starts] {
            set names [lmap s $starts {dict get $s name}]
            if {$names ne "op"} { lappend out $id $names }
        }
    } finally {
        rename ::udlibtk::start::op_found {}
        rename ::udlibtk::start::op_found_real ::udlibtk::start::op_found
    }
    lsort -stride 2 $out
} -result {A_B0CI1 {from101 from000} A_B1CI1 {from111 from010} B_A0CI1 {from101 from000}}

test start-no-history {a first vector whose start fails, with no neighbour whose start holds, fails naming the run and vector} -body {
    rename ::udlibtk::start::op_found ::udlibtk::start::op_found_real
    proc ::udlibtk::start::op_found {job vector rundir} { return [expr {$vector != 1 && $vector != 5 && $vector != 3 && $vector != 0}] }
    try {
        fax1_job
    } finally {
        rename ::udlibtk::start::op_found {}
        rename ::udlibtk::start::op_found_real ::udlibtk::start::op_found
    }
} -returnCodes error -match glob -result {udlibtk: FAx1_ASAP7_75t_R run * ngspice finds no operating point at its first vector 001 (A B CI) nor at any vector one input change from it}

test start-other-cells-op {every run of the other cells of the list starts from the operating point, so their decks are as before} -body {
    set out {}
    foreach base {AOI22xp5 MAJIxp5 XOR2xp5} {
        set job [::udlibtk::characterise::job ${base}_ASAP7_75t_R tt [file join [scratch start_$base] logic]]
        dict for {id starts} [dict get $job starts] {
            if {[lmap s $starts {dict get $s name}] ne "op"} { lappend out "$base $id" }
        }
    }
    set out
} -result {}

# FAx1 R tt's run A_B0CI1 started from the history 000 -> 001 (CI rises), its points.
proc history_points {} {
    set job [fax1_job]
    set run [lindex [lmap r [::udlibtk::logic::runs [dict get $job logic]] {expr {[dict get $r id] eq "A_B0CI1" ? $r : [continue]}}] 0]
    set start [::udlibtk::start::history_start $job $run 0 [scratch start_history]]
    dict set job starts A_B0CI1 [list [dict create name op from "" text "" ic ""] $start]
    return [list $job [::udlibtk::characterise::points $job]]
}

test start-history-head {a history's head has its comment and .ic lines before .control, every node of the cell once, and its point's key differs from the operating-point point's} -body {
    lassign [history_points] job points
    set p [::udlibtk::characterise::find_point $points A_B0CI1_from000_0_0 FAx1_ASAP7_75t_R]
    set q [::udlibtk::characterise::find_point $points A_B0CI1_0_0 FAx1_ASAP7_75t_R]
    set head [::udlibtk::characterise::head_of $job $p]
    set lines [split $head \n]
    set first_ic [lsearch -regexp $lines {^\.ic }]
    set control [lsearch -exact $lines .control]
    set nodes [regexp -all -inline {v\(([^)]+)\)=} [join [lsearch -all -inline -regexp $lines {^\.ic }] " "]]
    set nodes [lmap {- n} $nodes {set n}]
    list [string match "\* Start: .ic of every node at the levels that 000 (A B CI) leaves when CI rises to 001, read *" [lindex $lines $first_ic-1]] \
        [expr {$first_ic < $control}] [expr {[llength $nodes] == [llength [lsort -unique $nodes]]}] \
        [expr {[lsort $nodes] eq [lsort [::udlibtk::start::nodes $job]]}] [expr {"x1.n_12_1" in $nodes && "con" in $nodes && "a" ni $nodes}] \
        [expr {[dict get $p key] ne [dict get $q key]}] [expr {[::udlibtk::characterise::head_of $job $q] eq [dict get $job head]}]
} -result {1 1 1 1 1 1 1}

test start-history-point {a FAx1 point run from its history gives settled values, within 5% of the same point from the operating point} -body {
    lassign [history_points] job points
    set p [::udlibtk::characterise::find_point $points A_B0CI1_from000_0_0 FAx1_ASAP7_75t_R]
    set q [::udlibtk::characterise::find_point $points A_B0CI1_0_0 FAx1_ASAP7_75t_R]
    set vp [::udlibtk::characterise::values_of $job $p [::udlibtk::characterise::simulate_alone $job $p [scratch start_point]] "test"]
    set vq [::udlibtk::characterise::values_of $job $q [::udlibtk::characterise::simulate_alone $job $q [scratch start_point_op]] "test"]
    set worst 0
    foreach o {CON SN} {
        foreach t {cell_rise cell_fall rise_transition fall_transition} {
            set worst [expr {max($worst, abs([dict get $vp $o $t] / [dict get $vq $o $t] - 1))}]
        }
    }
    expr {$worst < 0.05}
} -result 1

test start-not-one-apart {a change between vectors two inputs apart fails, naming both} -body {
    set job [fax1_job]
    set run [lindex [::udlibtk::logic::runs [dict get $job logic]] 0]
    ::udlibtk::start::change $job $run 0 3
} -returnCodes error -result {udlibtk: vectors 000 (A B CI) and 011 (A B CI) are not one input apart}

test start-history-unsettled {a history whose outputs have not reached a rail fails, naming the history and output} -body {
    set job [fax1_job]
    dict set job settings settle_frac 1e-12
    set run [lindex [::udlibtk::logic::runs [dict get $job logic]] 0]
    ::udlibtk::start::history $job $run 0 1 [scratch start_unsettled]
} -returnCodes error -match glob -result {udlibtk: the history from 000 to 001 (A B CI) of FAx1_ASAP7_75t_R (cache *): output * has not settled within *% of a rail}

test start-op-cache-garbled {a start cache entry that holds neither answer fails, naming its file} -setup {
    set d [scratch start_garbled]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        set job [::udlibtk::characterise::job INVx1_ASAP7_75t_R tt [file join $d logic]]
        set key [::udlibtk::sha256 [::udlibtk::start::op_deck $job 0]]
        ::udlibtk::cache::put start $key [list maybe]
        ::udlibtk::start::op_found $job 0 $d
    }
} -returnCodes error -match glob -result {udlibtk: cache file */start/*.out is damaged: it holds neither found nor not found; delete it*}

# --- the slower of two starts ------------------------------------------------------------

proc start_point {pid start} {
    return [dict create pid $pid run [dict create id A] start [dict create name $start] i1 0 i2 0]
}
proc start_values {rise fall cap} {
    return [dict create Y [dict create cell_rise $rise cell_fall $fall] cap [dict create rise $cap fall $cap]]
}

test start-slower-both-orders {each entry is the greater of two starts, whichever start comes first} -body {
    set points [list [start_point A_fromX_0_0 fromX] [start_point A_fromY_0_0 fromY]]
    lassign [::udlibtk::characterise::slower_start $points [dict create A_fromX_0_0 [start_values 10 21 1.0] A_fromY_0_0 [start_values 11 20 1.1]]] p1 v1
    lassign [::udlibtk::characterise::slower_start $points [dict create A_fromX_0_0 [start_values 11 20 1.1] A_fromY_0_0 [start_values 10 21 1.0]]] p2 v2
    list [llength $p1] [dict get $v1 A_fromX_0_0] [dict get $v2 A_fromX_0_0]
} -result {1 {Y {cell_rise 11 cell_fall 21} cap {rise 1.1 fall 1.1}} {Y {cell_rise 11 cell_fall 21} cap {rise 1.1 fall 1.1}}}

test start-slower-negative {of two negative delays the slower is the one nearer zero} -body {
    set points [list [start_point A_fromX_0_0 fromX] [start_point A_fromY_0_0 fromY]]
    lassign [::udlibtk::characterise::slower_start $points [dict create A_fromX_0_0 [start_values -2.0 1 1] A_fromY_0_0 [start_values -1.5 1 1]]] p v
    dict get $v A_fromX_0_0 Y cell_rise
} -result -1.5

cleanupTests
