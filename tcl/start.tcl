# start.tcl: how each run of a characterisation deck starts.
#
# A run starts from the operating point of its first vector (the switching input low, the
# side inputs at their state) where ngspice finds it and a short transient steps on from it.
# Where not (FAx1's inner stack nodes are held only by leakage), the run starts from the levels that a vector one input
# change earlier leaves: each neighbouring vector whose operating point is found gives one
# history, a short transient of that change, and every node of the cell gets .ic at the
# levels read at its end. Each history is run and the slower entry is written.

namespace eval ::udlibtk::start {}

# The levels of a vector as a dict input -> 0 or 1.
proc ::udlibtk::start::levels {inputs vector} {
    set out [dict create]
    foreach i $inputs bit [::udlibtk::logic::bits $vector [llength $inputs]] { dict set out $i $bit }
    return $out
}

# The vector of a run's first edge: the switching input low, the side inputs at their state.
proc ::udlibtk::start::first_vector {logic run} {
    return [::udlibtk::logic::vector_index [dict get $logic inputs] \
        [dict merge [dict get $run state] [dict create [dict get $run input] 0]]]
}

proc ::udlibtk::start::vector_text {inputs vector} {
    return "[join [::udlibtk::logic::bits $vector [llength $inputs]] {}] ([join $inputs { }])"
}

# --- the operating point of a vector -----------------------------------------------------

# The start test's transient: n_lead of the job's smallest maximum step, over its runs at
# their smallest slew and load. Returns {tmax_s tstop_s limit}.
proc ::udlibtk::start::test_timing {job} {
    set logic [dict get $job logic]
    set settings [dict get $job settings]
    set tmax ""
    foreach run [::udlibtk::logic::runs $logic] {
        set o [lindex [dict keys [dict get $run outputs]] 0]
        lassign [dict get $job index $o] index_1 index_2
        set t [::udlibtk::stimulus::point_timing $settings [dict get $job header] $logic $run \
            [lindex $index_1 0] [lindex $index_2 0] [dict get $job cell_cap_f]]
        if {$tmax eq "" || [dict get $t tmax] < $tmax} { set tmax [dict get $t tmax] }
    }
    set n [dict get $settings n_lead]
    return [list $tmax [expr {$n * $tmax}] [expr {int(ceil([dict get $settings n_limit] * $n))}]]
}

# The deck that tests the start of one vector with the characterisation deck's head: its
# operating point, then a transient of n_lead maximum steps with the inputs held.
proc ::udlibtk::start::op_deck {job vector} {
    set logic [dict get $job logic]
    set vdd [dict get $logic vdd_v]
    lassign [test_timing $job] tmax tstop limit
    set lines {}
    dict for {i bit} [levels [dict get $logic inputs] $vector] {
        lappend lines "alterparam b_$i=[::udlibtk::deck::spice_number [expr {$bit ? $vdd : 0}]]" "alterparam s_$i=0"
    }
    set tmax [::udlibtk::deck::spice_number $tmax]
    lappend lines "echo udl start $vector begin" reset "delete all" "stop after $limit" \
        "tran $tmax [::udlibtk::deck::spice_number $tstop] 0 $tmax" \
        "echo udl start $vector end"
    return [::udlibtk::deck::with_points [dict get $job head] [list [join $lines \n]]]
}

# Whether a vector's start holds (cached): ngspice finds its operating point and runs a
# transient of n_lead maximum steps from it. FAx1 R tt at 001, with a 10 TOhm shunt on every
# node in a probe, found an operating point from which no step converged. Only ngspice's own operating-point, step and
# count-limit errors count as a failed start; any other error stands.
proc ::udlibtk::start::op_found {job vector rundir} {
    set deck [op_deck $job $vector]
    set key [::udlibtk::sha256 $deck]
    set cached [::udlibtk::cache::get start $key]
    if {$cached ne ""} {
        switch -- [lindex $cached 0] {
            found { return 1 }
            "not found" { return 0 }
            default { error [::udlibtk::cache::damaged start [::udlibtk::cache::path start $key] "it holds neither found nor not found"] }
        }
    }
    if {[catch {::udlibtk::ngspice::run $deck [file join $rundir op_$vector]} err]} {
        if {![regexp {operating point could not be simulated|reached its count limit|[Tt]imestep too small|Too many iterations} $err]} {
            error $err
        }
        ::udlibtk::cache::put start $key [list "not found" $err]
        return 0
    }
    ::udlibtk::cache::put start $key [list found]
    return 1
}

# --- a history ---------------------------------------------------------------------------

# Every node of the cell that a deck can set with .ic: the flattened cell's nodes but the
# supplies and inputs, as the deck names them (x1.node inside, the output ports as they are).
proc ::udlibtk::start::nodes {job} {
    set cell [dict get $job cell]
    set logic [dict get $job logic]
    set circuit [::udlibtk::switchlevel::circuit $cell [dict get $job flavour]]
    set out {}
    foreach node [lsort [dict keys [dict get $circuit net]]] {
        if {$node in {VDD VSS} || $node in [dict get $logic inputs]} { continue }
        if {$node in [dict get $logic outputs]} {
            lappend out [string tolower $node]
        } else {
            lappend out x1.[string tolower $node]
        }
    }
    return $out
}

# The change from vector from to vector to (one input apart): the input, its edge, the pseudo
# run whose time constant sets the transient, and the transient's timing at the run's
# smallest slew and load.
proc ::udlibtk::start::change {job run from to} {
    set logic [dict get $job logic]
    set inputs [dict get $logic inputs]
    set a [levels $inputs $from]
    set b [levels $inputs $to]
    set changed [lmap i $inputs {expr {[dict get $a $i] != [dict get $b $i] ? $i : [continue]}}]
    if {[llength $changed] != 1} {
        error "udlibtk: vectors [vector_text $inputs $from] and [vector_text $inputs $to] are not one input apart"
    }
    set input [lindex $changed 0]
    set state [dict remove $b $input]
    set outputs [dict create]
    foreach o [dict get $logic outputs] { dict set outputs $o positive_unate }
    set pseudo [dict create id change input $input state $state outputs $outputs]
    set o [lindex [dict keys [dict get $run outputs]] 0]
    lassign [dict get $job index $o] index_1 index_2
    set timing [::udlibtk::stimulus::point_timing [dict get $job settings] [dict get $job header] $logic $pseudo \
        [lindex $index_1 0] [lindex $index_2 0] [dict get $job cell_cap_f]]
    set edge [expr {[dict get $b $input] ? "rises" : "falls"}]
    return [dict create input $input edge $edge levels $b load_ff [lindex $index_2 0] timing $timing]
}

# The short transient of a change: from the operating point of the earlier vector, the input
# moves with the driver waveform, and every node is read when a point's second edge would
# start (n_tau estimated time constants after the edge).
proc ::udlibtk::start::history_deck {job change nodes} {
    set logic [dict get $job logic]
    set vdd [dict get $logic vdd_v]
    set timing [dict get $change timing]
    set input [dict get $change input]
    set lines [list "alterparam cl=[::udlibtk::deck::spice_number [expr {[dict get $change load_ff] * 1e-15}]]"]
    dict for {i bit} [dict get $change levels] {
        if {$i eq $input} {
            # A falling change is the rising waveform mirrored: the header's two are one table
            set base [expr {$bit ? 0 : $vdd}]
            set swing [expr {$bit ? $vdd : -$vdd}]
            lappend lines "alterparam b_$i=[::udlibtk::deck::spice_number $base]" "alterparam s_$i=[::udlibtk::deck::spice_number $swing]"
        } else {
            lappend lines "alterparam b_$i=[::udlibtk::deck::spice_number [expr {$bit ? $vdd : 0}]]" "alterparam s_$i=0"
        }
    }
    set tread [expr {[dict get $timing tf0] - [dict get $timing tmax]}]
    set tstop [dict get $timing tf0]
    foreach k [::udlibtk::deck::indices [llength [dict get $timing rise_ps]]] {
        lappend lines "alterparam tr$k=[::udlibtk::deck::spice_number [expr {[dict get $timing tr0] + [lindex [dict get $timing rise_ps] $k] * 1e-12}]]"
    }
    # The second edge after the stop time, so that it never starts
    foreach k [::udlibtk::deck::indices [llength [dict get $timing fall_ps]]] {
        lappend lines "alterparam tf$k=[::udlibtk::deck::spice_number [expr {2 * $tstop + [lindex [dict get $timing fall_ps] $k] * 1e-12}]]"
    }
    set tmax [::udlibtk::deck::spice_number [dict get $timing tmax]]
    set limit [expr {int(ceil([dict get $job settings n_limit] * $tstop / [dict get $timing tmax]))}]
    lappend lines "echo udl point history begin" reset "delete all" "stop after $limit" \
        "tran $tmax [::udlibtk::deck::spice_number $tstop] 0 $tmax"
    set k 0
    foreach node $nodes {
        lappend lines "meas tran start_$k find v($node) at=[::udlibtk::deck::spice_number $tread]"
        incr k
    }
    lappend lines "echo udl point history end"
    return [::udlibtk::deck::with_points [dict get $job head] [list [join $lines \n]]]
}

# The levels a change leaves (cached): node -> volts. The outputs must have settled within
# settle_frac of a rail, as a point's first edge must.
proc ::udlibtk::start::history {job run from to rundir} {
    set nodes [nodes $job]
    set change [change $job $run $from $to]
    set deck [history_deck $job $change $nodes]
    set key [::udlibtk::sha256 $deck]
    set lines [::udlibtk::cache::get start $key]
    if {$lines eq ""} {
        set lines [::udlibtk::ngspice::run $deck [file join $rundir history_${from}_$to]]
        ::udlibtk::cache::put start $key $lines
    }
    set inputs [dict get $job logic inputs]
    set origin "the history from [join [::udlibtk::logic::bits $from [llength $inputs]] {}] to [vector_text $inputs $to]\
        of [dict get $job cell] (cache [::udlibtk::cache::path start $key])"
    set values [::udlibtk::ngspice::values $lines $origin]
    set out [dict create]
    set k 0
    foreach node $nodes {
        if {![dict exists $values start_$k]} { error "udlibtk: $origin: no level of $node (measure start_$k)" }
        dict set out $node [dict get $values start_$k]
        incr k
    }
    set vdd [dict get $job logic vdd_v]
    set frac [dict get $job settings settle_frac]
    foreach o [dict get $job logic outputs] {
        set v [dict get $out [string tolower $o]]
        if {min(abs($v), abs($vdd - $v)) > $frac * $vdd} {
            error "udlibtk: $origin: output $o at $v V has not settled within [expr {$frac * 100}]% of a rail"
        }
    }
    return [dict create change $change levels $out]
}

# --- the starts of a job -----------------------------------------------------------------

# The starts of each run: run id -> list of starts, each a dict {name from text ic}. The start
# "op" is the operating point; a history is named fromVECTOR.
proc ::udlibtk::start::starts {job rundir} {
    set logic [dict get $job logic]
    set inputs [dict get $logic inputs]
    set n [llength $inputs]
    set found [dict create]
    set out [dict create]
    foreach run [::udlibtk::logic::runs $logic] {
        set first [first_vector $logic $run]
        if {![dict exists $found $first]} { dict set found $first [op_found $job $first $rundir] }
        if {[dict get $found $first]} {
            dict set out [dict get $run id] [list [dict create name op from "" text "" ic ""]]
            continue
        }
        set starts {}
        for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
            set from [expr {$first ^ (1 << $k)}]
            if {![dict exists $found $from]} { dict set found $from [op_found $job $from $rundir] }
            if {![dict get $found $from]} { continue }
            lappend starts [history_start $job $run $from $rundir]
        }
        if {[llength $starts] == 0} {
            error "udlibtk: [dict get $job cell] run [dict get $run id]: ngspice finds no operating point at its first vector\
                [vector_text $inputs $first] nor at any vector one input change from it"
        }
        dict set out [dict get $run id] $starts
    }
    return $out
}

# The start of a run from the history of one neighbouring vector.
proc ::udlibtk::start::history_start {job run from rundir} {
    set first [first_vector [dict get $job logic] $run]
    set h [history $job $run $from $first $rundir]
    set n [llength [dict get $job logic inputs]]
    return [dict create name from[join [::udlibtk::logic::bits $from $n] {}] from $from \
        text [start_comment $job $h $from $first] ic [ic_lines [dict get $h levels]]]
}

proc ::udlibtk::start::start_comment {job history from to} {
    set change [dict get $history change]
    set inputs [dict get $job logic inputs]
    set read_s [expr {[dict get $change timing tf0] - [dict get $change timing tmax] - [dict get $change timing tr0]}]
    return "* Start: .ic of every node at the levels that [vector_text $inputs $from] leaves when\
        [dict get $change input] [dict get $change edge] to [join [::udlibtk::logic::bits $to [llength $inputs]] {}],\
        read [::udlibtk::deck::spice_number $read_s] s after the edge began"
}

# .ic lines, six nodes a line.
proc ::udlibtk::start::ic_lines {levels} {
    set out {}
    set items {}
    dict for {node v} $levels {
        lappend items "v($node)=[::udlibtk::deck::spice_number $v]"
        if {[llength $items] == 6} { lappend out ".ic [join $items { }]"; set items {} }
    }
    if {[llength $items]} { lappend out ".ic [join $items { }]" }
    return [join $out \n]
}

# The deck head of a start: the job's head, with a history's comment and .ic lines before
# the control block.
proc ::udlibtk::start::head {job start} {
    set head [dict get $job head]
    if {[dict get $start name] eq "op"} { return $head }
    set at [string first "\n.control\n" $head]
    if {$at < 0} { error "udlibtk: the deck head has no .control line" }
    return "[string range $head 0 $at][dict get $start text]\n[dict get $start ic]\n[string range $head [expr {$at + 1}] end]"
}
