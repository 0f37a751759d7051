# characterise.tcl: a cell at a flavour and corner, from its own ngspice runs to Liberty.
#
# The grid is the cell's own shipped index values (slew x load); the header is the AO
# file's. One transient per side state and grid point measures both output edges: the
# switching input rises (first edge) and falls (second edge). The window and the maximum
# step are counts: the edges stand N_TAU estimated output time constants apart, and the
# step is a fraction of the faster of the input edge and that time constant.

namespace eval ::udlibtk::characterise {
    # Edges stand this many estimated output time constants apart (e^-12: settled to 6 ppm
    # on the estimate; the settle check below still refuses a point that has not settled).
    variable N_TAU 12
    # Steps across the estimated output time constant (40 moved a fall slew of XOR2xp5 by
    # 0.28% against 80; 80 moved it 0.04% against 160).
    variable N_STEP 80
    # Settled means within this share of VDD of the rail.
    variable SETTLE_FRAC 0.01
    # Time before the first edge, in maximum steps.
    variable N_LEAD 20
}

# --- the runs of a cell -----------------------------------------------------------------

# One run per switching input and side state; it serves every output that follows that input
# in that state. Returns a list of dicts {id input state outputs: output -> sense}.
proc ::udlibtk::characterise::runs {logic} {
    set runs {}
    set index [dict create]
    foreach a [dict get $logic arcs] {
        set key [list [dict get $a input] [dict get $a state]]
        if {![dict exists $index $key]} {
            dict set index $key [llength $runs]
            set id "[dict get $a input][state_tag [dict get $a state]]"
            lappend runs [dict create id $id input [dict get $a input] state [dict get $a state] outputs {}]
        }
        set k [dict get $index $key]
        set r [lindex $runs $k]
        dict set r outputs [dict get $a output] [dict get $a sense]
        lset runs $k $r
    }
    return $runs
}

# A state as a tag for names: {B 0 C 1} -> _B0C1.
proc ::udlibtk::characterise::state_tag {state} {
    if {[dict size $state] == 0} { return "" }
    set t "_"
    dict for {p b} $state { append t $p$b }
    return $t
}

# --- waveform, window and step ---------------------------------------------------------

# Times of the driver waveform for a slew (ps): the row of that slew, or rows interpolated
# linearly between the two nearest slews; outside the table's slews is an error.
proc ::udlibtk::characterise::waveform_times {wf slew_ps} {
    lassign $wf slews volts rows
    set n [llength $slews]
    for {set i 0} {$i < $n} {incr i} {
        set s [lindex $slews $i]
        if {abs($s - $slew_ps) <= 1e-9 * $s} { return [lindex $rows $i] }
        if {$i > 0 && $slew_ps > [lindex $slews $i-1] && $slew_ps < $s} {
            set s0 [lindex $slews $i-1]
            set f [expr {($slew_ps - $s0) / double($s - $s0)}]
            return [lmap a [lindex $rows $i-1] b [lindex $rows $i] {expr {$a + $f * ($b - $a)}}]
        }
    }
    error "udlibtk: slew $slew_ps ps lies outside the driver waveform's slews ($slews)"
}

# Sum of the extracted capacitance of the flattened cell, in F: a count from its netlist.
proc ::udlibtk::characterise::cell_cap_f {cell flavour} {
    set sum 0.0
    foreach line [::udlibtk::netlist::flatten $cell $flavour] {
        if {[string match -nocase c* $line]} {
            set v [lindex $line 3]
            if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> num unit]} {
                error "udlibtk: $cell: capacitor value '$v' is not a number"
            }
            set scale [dict get {f 1e-15 p 1e-12 a 1e-18 n 1e-9 "" 1.0} [string tolower $unit]]
            set sum [expr {$sum + $num * $scale}]
        }
    }
    return $sum
}

# The estimated output time constant of a run at a load (s): the slowest of the drive
# resistances of its outputs' final states, (VDD/2)/I at VDD/2, times the load plus the
# cell's own extracted capacitance; and the cell's slowest such resistance times its own
# capacitance, for the stages inside it.
proc ::udlibtk::characterise::tau_s {logic run cl_f cell_cap} {
    set vdd [dict get $logic vdd_v]
    set inputs [dict get $logic inputs]
    set r_max 0.0
    foreach bit {0 1} {
        set v [::udlibtk::logic::vector_index $inputs [dict merge [dict get $run state] [dict create [dict get $run input] $bit]]]
        foreach o [dict keys [dict get $run outputs]] {
            set r [expr {$vdd / 2.0 / [lindex [dict get $logic drive $o] $v]}]
            set r_max [expr {max($r_max, $r)}]
        }
    }
    set r_cell 0.0
    foreach o [dict get $logic outputs] {
        foreach i [dict get $logic drive $o] { set r_cell [expr {max($r_cell, $vdd / 2.0 / $i)}] }
    }
    return [expr {$r_max * ($cl_f + $cell_cap) + $r_cell * $cell_cap}]
}

# The time the maximum step divides: the estimated output time constant. The input's
# waveform corners are breakpoints, so a fast input edge is resolved whatever the step; an
# output faster than its input (a slow slew into a small load) needs the step of its own
# time constant (a step from the input edge moved such a slew by 2.5%).
proc ::udlibtk::characterise::step_base {wave tau} {
    return $tau
}

# The timing of one point: times in s.
proc ::udlibtk::characterise::point_timing {h logic run slew_ps cl_ff cell_cap} {
    variable N_TAU
    variable N_STEP
    variable N_LEAD
    set rise [waveform_times [dict get $h waveform_rise] $slew_ps]
    set fall [waveform_times [dict get $h waveform_fall] $slew_ps]
    set wave_r [expr {[lindex $rise end] * 1e-12}]
    set wave_f [expr {[lindex $fall end] * 1e-12}]
    set tau [tau_s $logic $run [expr {$cl_ff * 1e-15}] $cell_cap]
    set tmax [expr {[step_base [expr {min($wave_r, $wave_f)}] $tau] / $N_STEP}]
    set tr0 [expr {$N_LEAD * $tmax}]
    set tf0 [expr {$tr0 + $wave_r + $N_TAU * $tau}]
    set tstop [expr {$tf0 + $wave_f + $N_TAU * $tau}]
    return [dict create rise_ps $rise fall_ps $fall tau $tau tmax $tmax tr0 $tr0 tf0 $tf0 tstop $tstop]
}

# --- the deck ---------------------------------------------------------------------------

# The deck head: everything up to the points, the same for every point of a cell and corner.
proc ::udlibtk::characterise::deck_head {cell flavour corner h logic} {
    set c [::udlibtk::corners::get $corner]
    set vdd [dict get $c vdd_v]
    set inputs [dict get $logic inputs]
    set npts [llength [lindex [dict get $h waveform_rise] 1]]
    set inparams {}
    set sources {}
    foreach i $inputs {
        lappend inparams "b_$i=0 s_$i=0"
        set pwl [list 0 "\{b_$i\}"]
        foreach v [lindex [dict get $h waveform_rise] 1] k [iota $npts] {
            lappend pwl "\{tr$k\}" "\{b_$i+s_$i*[::udlibtk::deck::sn $v]\}"
        }
        foreach v [lindex [dict get $h waveform_fall] 1] k [iota $npts] {
            lappend pwl "\{tf$k\}" "\{b_$i+s_$i*[::udlibtk::deck::sn [expr {1.0 - $v}]]\}"
        }
        lappend sources "Vin_$i $i 0 PWL([join $pwl { }])"
    }
    set tparams {}
    foreach k [iota $npts] { lappend tparams "tr$k=[expr {$k + 1}]e-9" }
    foreach k [iota $npts] { lappend tparams "tf$k=[expr {$k + 101}]e-9" }
    set loads {}
    foreach o [dict get $logic outputs] { lappend loads "Cload_$o $o 0 \{cl\}" }
    set models [::udlibtk::ngspice::model_file $corner]
    set subckt [string trimright [::udlibtk::netlist::subckt_text $cell $flavour] \n]
    return [::udlibtk::deck::fill char.sp [dict create \
        CELL $cell CORNER $corner VDD $vdd TEMP [dict get $c temp_c] \
        MODELS $models MODELSHA [::udlibtk::sha256 [::udlibtk::read_file $models]] \
        NETSHA [::udlibtk::sha256 $subckt] NGSPICE [::udlibtk::ngspice::version] \
        SUBCKT $subckt OPTIONS "" \
        INPARAMS [join $inparams " "] TPARAMS [join $tparams " "] \
        PORTS [join [::udlibtk::netlist::ports $cell $flavour] " "] \
        LOADS [join $loads \n] SOURCES [join $sources \n] POINTS "*udl:points"]]
}

proc ::udlibtk::characterise::iota {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $i }
    return $out
}

# The .control lines of one point: set its parameters, reload, run, measure.
proc ::udlibtk::characterise::point_block {pid h logic run slew_ps cl_ff tm} {
    set vdd [dict get $logic vdd_v]
    set sn ::udlibtk::deck::sn
    set x [dict get $run input]
    set lines [list "echo udl point $pid begin" "alterparam cl=[$sn [expr {$cl_ff * 1e-15}]]"]
    foreach i [dict get $logic inputs] {
        if {$i eq $x} {
            lappend lines "alterparam b_$i=0" "alterparam s_$i=[$sn $vdd]"
        } else {
            lappend lines "alterparam b_$i=[$sn [expr {[dict get $run state $i] ? $vdd : 0}]]" "alterparam s_$i=0"
        }
    }
    foreach k [iota [llength [dict get $tm rise_ps]]] {
        lappend lines "alterparam tr$k=[$sn [expr {[dict get $tm tr0] + [lindex [dict get $tm rise_ps] $k] * 1e-12}]]"
    }
    foreach k [iota [llength [dict get $tm fall_ps]]] {
        lappend lines "alterparam tf$k=[$sn [expr {[dict get $tm tf0] + [lindex [dict get $tm fall_ps] $k] * 1e-12}]]"
    }
    set tmax [$sn [dict get $tm tmax]]
    lappend lines "reset" "tran $tmax [$sn [dict get $tm tstop]] 0 $tmax"
    set vin_r [$sn [expr {$vdd * [dict get $h in_rise_pct] / 100.0}]]
    set vin_f [$sn [expr {$vdd * [dict get $h in_fall_pct] / 100.0}]]
    set tf0 [$sn [dict get $tm tf0]]
    set tr0 [$sn [dict get $tm tr0]]
    set tstop [$sn [dict get $tm tstop]]
    # The last level is read one step before the end: ngspice's last time point may fall
    # a rounding short of tstop.
    set tend [$sn [expr {[dict get $tm tstop] - [dict get $tm tmax]}]]
    dict for {o sense} [dict get $run outputs] {
        # First edge: the input rises; the output rises if positive unate, else falls.
        set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set e2 [expr {$e1 eq "rise" ? "fall" : "rise"}]
        foreach {n e trig_edge td} [list 1 $e1 rise $tr0 2 $e2 fall $tf0] {
            set vth [$sn [expr {$vdd * [dict get $h out_${e}_pct] / 100.0}]]
            set vin [expr {$trig_edge eq "rise" ? $vin_r : $vin_f}]
            lappend lines "meas tran d${n}_$o trig v($x) val=$vin $trig_edge=1 td=$td targ v($o) val=$vth $e=1 td=$td"
            set lo [$sn [expr {$vdd * [dict get $h slew_lo_${e}_pct] / 100.0}]]
            set hi [$sn [expr {$vdd * [dict get $h slew_hi_${e}_pct] / 100.0}]]
            if {$e eq "rise"} {
                lappend lines "meas tran t${n}_$o trig v($o) val=$lo rise=1 td=$td targ v($o) val=$hi rise=1 td=$td"
            } else {
                lappend lines "meas tran t${n}_$o trig v($o) val=$hi fall=1 td=$td targ v($o) val=$lo fall=1 td=$td"
            }
        }
        lappend lines "meas tran v0_$o find v($o) at=$tr0" "meas tran v1_$o find v($o) at=$tf0" \
            "meas tran v2_$o find v($o) at=$tend"
    }
    lappend lines "meas tran q1 integ i(Vin_$x) from=$tr0 to=$tf0" \
        "meas tran q2 integ i(Vin_$x) from=$tf0 to=$tend" \
        "echo udl point $pid end" "destroy all"
    return [join $lines \n]
}

# --- running the points -----------------------------------------------------------------

# Every point of a cell: a list of dicts {pid run i1 i2 slew_ps cl_ff block key}.
proc ::udlibtk::characterise::points {cell flavour corner h logic index head} {
    set cell_cap [cell_cap_f $cell $flavour]
    set out {}
    foreach run [runs $logic] {
        # Every output of a run shares one grid: the first output's index.
        set o [lindex [dict keys [dict get $run outputs]] 0]
        lassign [dict get $index $o] idx1 idx2
        set i1 0
        foreach slew $idx1 {
            set i2 0
            foreach cl $idx2 {
                set pid "[dict get $run id]_${i1}_${i2}"
                set tm [point_timing $h $logic $run $slew $cl $cell_cap]
                set block [point_block $pid $h $logic $run $slew $cl $tm]
                set alone [string map [list "*udl:points" $block] $head]
                lappend out [dict create pid $pid run $run i1 $i1 i2 $i2 slew_ps $slew cl_ff $cl \
                    block $block key [::udlibtk::sha256 $alone] timing $tm]
                incr i2
            }
            incr i1
        }
    }
    return $out
}

# Run the points not yet cached in one looped deck; each point is stored as it finishes.
# Returns the number of points simulated.
proc ::udlibtk::characterise::run_points {head points rundir} {
    set todo {}
    foreach p $points {
        if {![file exists [::udlibtk::cache::path point [dict get $p key]]]} { lappend todo $p }
    }
    if {[llength $todo] == 0} { return 0 }
    set blocks {}
    set ::udlibtk::characterise::pending [dict create]
    foreach p $todo {
        lappend blocks [dict get $p block]
        dict set ::udlibtk::characterise::pending [dict get $p pid] [dict create key [dict get $p key] block [dict get $p block]]
    }
    set deck [string map [list "*udl:points" [join $blocks \n]] $head]
    set ::udlibtk::characterise::current ""
    set ::udlibtk::characterise::deck_text $deck
    set ::udlibtk::characterise::deck_path [file join $rundir deck.sp]
    ::udlibtk::ngspice::run $deck $rundir ::udlibtk::characterise::on_line
    foreach p $todo {
        if {![file exists [::udlibtk::cache::path point [dict get $p key]]]} {
            error "udlibtk: point [dict get $p pid] printed no result in [file join $rundir deck.sp]"
        }
    }
    return [llength $todo]
}

# Called with each output line of a looped deck: gathers a point's lines and stores them,
# checked, when its end marker arrives.
proc ::udlibtk::characterise::on_line {line} {
    variable current
    variable lines
    variable pending
    variable deck_text
    variable deck_path
    if {[regexp {^udl point (\S+) begin$} [string trim $line] -> pid]} {
        set current $pid
        set lines {}
        return
    }
    if {$current eq ""} { return }
    if {[regexp {^udl point (\S+) end$} [string trim $line] -> pid]} {
        if {$pid ne $current} { error "udlibtk: point $pid ended inside point $current" }
        ::udlibtk::ngspice::check_output $lines $deck_path $deck_text
        check_measures $pid [dict get $pending $pid block] $lines $deck_path $deck_text
        ::udlibtk::cache::put point [dict get $pending $pid key] $lines
        set current ""
        return
    }
    lappend lines $line
}

# Every .measure of a point's block printed its value: a measure that printed nothing is an
# error naming the deck and the measure's line, and the point is not stored.
proc ::udlibtk::characterise::check_measures {pid block lines deck deck_text} {
    set v [::udlibtk::ngspice::values $lines "point $pid of $deck"]
    foreach name [measure_names $block] {
        if {![dict exists $v $name]} {
            # The line of this point's own measure: the first after its begin marker.
            set dl [split $deck_text \n]
            set b [lsearch -exact $dl "echo udl point $pid begin"]
            set n [lsearch -start [expr {max($b, 0)}] -regexp $dl "(?i)^meas tran $name "]
            set at [expr {$n >= 0 ? "$deck:[expr {$n + 1}]" : $deck}]
            error "udlibtk: point $pid: measure $name printed no value at $at"
        }
    }
}

# The names of a block's measures, lower case as ngspice prints them.
proc ::udlibtk::characterise::measure_names {block} {
    set names {}
    foreach {- name} [regexp -all -inline -line {^meas tran (\S+) } $block] { lappend names [string tolower $name] }
    return $names
}

# The measured values of a point, checked: every measure present, finite and physical. A
# point is stored only after check_measures, so a measure missing here means the cache file
# named in the error was damaged after it was written.
proc ::udlibtk::characterise::point_values {p logic h} {
    variable SETTLE_FRAC
    set lines [::udlibtk::cache::get point [dict get $p key]]
    set origin "point [dict get $p pid] (cache [::udlibtk::cache::path point [dict get $p key]])"
    set v [::udlibtk::ngspice::values $lines $origin]
    set vdd [dict get $logic vdd_v]
    set run [dict get $p run]
    set res [dict create]
    dict for {o sense} [dict get $run outputs] {
        set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set e2 [expr {$e1 eq "rise" ? "fall" : "rise"}]
        foreach name [list d1_$o t1_$o d2_$o t2_$o v0_$o v1_$o v2_$o] {
            if {![dict exists $v [string tolower $name]]} { error "udlibtk: $origin: measure $name is missing" }
        }
        set d1 [expr {[dict get $v [string tolower d1_$o]] * 1e12}]
        set t1 [expr {[dict get $v [string tolower t1_$o]] * 1e12}]
        set d2 [expr {[dict get $v [string tolower d2_$o]] * 1e12}]
        set t2 [expr {[dict get $v [string tolower t2_$o]] * 1e12}]
        # Settled: the output starts, turns and ends within SETTLE_FRAC of its rails.
        set start [expr {$e1 eq "rise" ? 0.0 : $vdd}]
        set mid [expr {$vdd - $start}]
        foreach {name want} [list v0_$o $start v1_$o $mid v2_$o $start] {
            set got [dict get $v [string tolower $name]]
            if {abs($got - $want) > $SETTLE_FRAC * $vdd} {
                error "udlibtk: $origin: output $o has not settled ($name = $got V, rail $want V)"
            }
        }
        foreach {name x} [list d1 $d1 d2 $d2] {
            if {$x <= 0 || $x > 1e6} { error "udlibtk: $origin: $name of $o = $x ps is outside the physical range" }
        }
        foreach {name x} [list t1 $t1 t2 $t2] {
            if {$x <= 0 || $x > 1e6} { error "udlibtk: $origin: $name of $o = $x ps is outside the physical range" }
        }
        set derate [expr {double([dict get $h slew_derate])}]
        dict set res $o cell_$e1 $d1
        dict set res $o ${e1}_transition [expr {$t1 / $derate}]
        dict set res $o cell_$e2 $d2
        dict set res $o ${e2}_transition [expr {$t2 / $derate}]
    }
    # Pin capacitance by charge over swing (fF): the charge the input source gives while rising
    # and takes back while falling.
    foreach name {q1 q2} {
        if {![dict exists $v $name]} { error "udlibtk: $origin: measure $name is missing" }
    }
    set q1 [dict get $v q1]
    set q2 [dict get $v q2]
    set crise [expr {-$q1 / $vdd * 1e15}]
    set cfall [expr {$q2 / $vdd * 1e15}]
    if {$crise <= 0 || $cfall <= 0} {
        error "udlibtk: $origin: input charge has the wrong sign (q1 = $q1, q2 = $q2)"
    }
    dict set res cap [dict create rise $crise fall $cfall]
    return $res
}

# --- tables and Liberty groups ------------------------------------------------------------

# Tables of one run and output: table name -> rows (index_1 major), in ps.
proc ::udlibtk::characterise::run_tables {run o points values n1 n2} {
    set t [dict create]
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        set rows {}
        for {set i 0} {$i < $n1} {incr i} { lappend rows [lrepeat $n2 {}] }
        dict set t $name $rows
    }
    foreach p $points {
        if {[dict get $p run id] ne [dict get $run id]} { continue }
        set v [dict get $values [dict get $p pid] $o]
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            set rows [dict get $t $name]
            lset rows [dict get $p i1] [dict get $p i2] [dict get $v $name]
            dict set t $name $rows
        }
    }
    dict for {name rows} $t {
        foreach r $rows { foreach x $r { if {$x eq ""} { error "udlibtk: run [dict get $run id] lacks a point of $name" } } }
    }
    return $t
}

# The entry-wise greatest of several tables of one shape (the slowest state, DR-5).
proc ::udlibtk::characterise::table_max {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
        if {[llength $t] != [llength $out] || [llength [lindex $t 0]] != [llength [lindex $out 0]]} {
            error "udlibtk: tables of different shapes cannot be merged"
        }
        set out [lmap ra $out rb $t {lmap a $ra b $rb {expr {max($a, $b)}}}]
    }
    return $out
}

# The default sense of an input over its states: shared, else non_unate.
proc ::udlibtk::characterise::default_sense {senses} {
    set u [lsort -unique $senses]
    if {[llength $u] == 1} { return [lindex $u 0] }
    return non_unate
}

# A table group in the compact layout (DR-4): index lines only where they differ from the
# template's; values to 4 significant digits.
proc ::udlibtk::characterise::table_group {name h idx1 idx2 rows} {
    set L ::udlibtk::liberty
    set items {}
    # Index values are the shipped file's, written as their text.
    if {![same_index $idx1 [dict get $h delay_index_1]]} {
        lappend items [${L}::cplx index_1 [${L}::quoted_list $idx1]]
    }
    if {![same_index $idx2 [dict get $h delay_index_2]]} {
        lappend items [${L}::cplx index_2 [${L}::quoted_list $idx2]]
    }
    set strs {}
    foreach r $rows { lappend strs [${L}::quoted_list [lmap x $r {${L}::num $x}]] }
    lappend items [${L}::cplx values [join $strs ", "]]
    return [${L}::group $name [dict get $h delay_template] $items]
}

proc ::udlibtk::characterise::same_index {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-9 * max(1.0, abs($x))} { return 0 } }
    return 1
}

proc ::udlibtk::characterise::timing_group {related sense when sdf tables h idx1 idx2} {
    set L ::udlibtk::liberty
    set items [list [${L}::simple related_pin "\"$related\""]]
    if {$sdf ne ""} { lappend items [${L}::simple sdf_cond "\"$sdf\""] }
    lappend items [${L}::simple timing_sense $sense] [${L}::simple timing_type combinational]
    if {$when ne ""} { lappend items [${L}::simple when "\"$when\""] }
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        lappend items [table_group $name $h $idx1 $idx2 [dict get $tables $name]]
    }
    return [${L}::group timing "" $items]
}

# The cell group from the logic, the points and their values.
proc ::udlibtk::characterise::cell_group {cell flavour h logic index points values} {
    set L ::udlibtk::liberty
    set inputs [dict get $logic inputs]
    set runs [runs $logic]
    set items [list [${L}::simple area [${L}::num [::udlibtk::cells::area $cell $flavour]]]]
    lappend items [${L}::group pg_pin VDD [list [${L}::simple pg_type primary_power] [${L}::simple voltage_name "\"VDD\""]]]
    lappend items [${L}::group pg_pin VSS [list [${L}::simple pg_type primary_ground] [${L}::simple voltage_name "\"VSS\""]]]
    foreach i $inputs {
        # Pin capacitance: the median over the input's points at the smallest load, then the
        # greatest over its states.
        set cr {}
        set cf {}
        foreach run $runs {
            if {[dict get $run input] ne $i} { continue }
            set r {}
            set f {}
            foreach p $points {
                if {[dict get $p run id] ne [dict get $run id] || [dict get $p i2] != 0} { continue }
                lappend r [dict get $values [dict get $p pid] cap rise]
                lappend f [dict get $values [dict get $p pid] cap fall]
            }
            lappend cr [median $r]
            lappend cf [median $f]
        }
        set crise [tcl::mathfunc::max {*}$cr]
        set cfall [tcl::mathfunc::max {*}$cf]
        lappend items [${L}::group pin $i [list \
            [${L}::simple direction input] \
            [${L}::simple related_ground_pin VSS] [${L}::simple related_power_pin VDD] \
            [${L}::simple capacitance [${L}::num [expr {max($crise, $cfall)}]]] \
            [${L}::simple rise_capacitance [${L}::num $crise]] \
            [${L}::simple fall_capacitance [${L}::num $cfall]] \
            [${L}::simple input_voltage default_VDD_VSS_input]]]
    }
    foreach o [dict get $logic outputs] {
        lassign [dict get $index $o] idx1 idx2
        set n1 [llength $idx1]
        set n2 [llength $idx2]
        set pitems [list [${L}::simple direction output] \
            [${L}::simple function "\"[::udlibtk::logic::function_string $inputs [dict get $logic table $o]]\""] \
            [${L}::simple related_ground_pin VSS] [${L}::simple related_power_pin VDD] \
            [${L}::simple max_capacitance [lindex $idx2 end]] \
            [${L}::simple output_voltage default_VDD_VSS_output]]
        foreach i $inputs {
            set state_tables {}
            set senses {}
            set whens {}
            foreach a [dict get $logic arcs] {
                if {[dict get $a output] ne $o || [dict get $a input] ne $i} { continue }
                set run [lindex $runs [lsearch -exact [lmap r $runs {dict get $r id}] "$i[state_tag [dict get $a state]]"]]
                set t [run_tables $run $o $points $values $n1 $n2]
                lappend state_tables $t
                lappend senses [dict get $a sense]
                lappend whens [dict get $a when]
                lappend pitems [timing_group $i [dict get $a sense] [dict get $a when] [dict get $a sdf_cond] $t $h $idx1 $idx2]
            }
            if {[llength $state_tables] == 0} { continue }
            # With conditional groups, one default per input: the slowest state per output edge.
            if {[lsearch -exact $whens ""] < 0} {
                set dt [dict create]
                foreach name {cell_rise rise_transition cell_fall fall_transition} {
                    dict set dt $name [table_max [lmap t $state_tables {dict get $t $name}]]
                }
                lappend pitems [timing_group $i [default_sense $senses] "" "" $dt $h $idx1 $idx2]
            }
        }
        lappend items [${L}::group pin $o $pitems]
    }
    return [${L}::group cell $cell $items]
}

proc ::udlibtk::characterise::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n == 0} { error "udlibtk: median of no values" }
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# The whole library of one cell and corner: the flavour's header and the cell.
proc ::udlibtk::characterise::library {cell corner h cellgroup} {
    return [::udlibtk::liberty::group library udlibtk_${cell}_$corner \
        [concat [dict get $h items] [list $cellgroup]]]
}

# The library's first comment: generated, and by which command (DR-8).
proc ::udlibtk::characterise::banner {cell corner} {
    return "Generated by udlibtk from its own ngspice runs; do not edit. Remade only by\n   make characterise (bin/udlibtk characterise -cell $cell -corner $corner).\n   Header from the kit's shipped AO library of this flavour and corner; index values\n   from the cell's own shipped file; every table entry from tcl/characterise.tcl."
}

# --- the step ---------------------------------------------------------------------------

# Characterise one cell at a corner. Returns a dict: text (the Liberty), simulated (points
# run now), points (all), logic.
proc ::udlibtk::characterise::cell {cell corner rundir} {
    if {![regexp {^(.+)_ASAP7_75t_(R|L|SL)$} $cell -> base flavour]} {
        error "udlibtk: '$cell' is not a full ASAP7 cell name (BASE_ASAP7_75t_R, _L or _SL)"
    }
    # The netlist first: an unknown cell is named against the netlist file.
    ::udlibtk::netlist::ports $cell $flavour
    set h [::udlibtk::header::load $flavour $corner]
    set ix [::udlibtk::header::cell_index $cell $flavour $corner]
    set logic [::udlibtk::logic::analyse $cell $flavour $corner [file join $rundir logic]]
    set head [deck_head $cell $flavour $corner $h $logic]
    set points [points $cell $flavour $corner $h $logic [dict get $ix index] $head]
    set n [run_points $head $points [file join $rundir tran]]
    set values [dict create]
    foreach p $points { dict set values [dict get $p pid] [point_values $p $logic $h] }
    set cg [cell_group $cell $flavour $h $logic [dict get $ix index] $points $values]
    set lib [library $cell $corner $h $cg]
    return [dict create text [::udlibtk::liberty::write_text $lib [banner $cell $corner]] \
        simulated $n points [llength $points] logic $logic]
}

# One point simulated alone, uncached, with a given step count: for the step test.
proc ::udlibtk::characterise::point_alone {cell corner pid n_step rundir} {
    variable N_STEP
    regexp {^(.+)_ASAP7_75t_(R|L|SL)$} $cell -> base flavour
    set h [::udlibtk::header::load $flavour $corner]
    set ix [::udlibtk::header::cell_index $cell $flavour $corner]
    set logic [::udlibtk::logic::analyse $cell $flavour $corner [file join $rundir logic]]
    set head [deck_head $cell $flavour $corner $h $logic]
    set keep $N_STEP
    set N_STEP $n_step
    try {
        set points [points $cell $flavour $corner $h $logic [dict get $ix index] $head]
    } finally {
        set N_STEP $keep
    }
    set p [lsearch -inline -exact -index 1 [lmap q $points {list $q [dict get $q pid]}] $pid]
    if {$p eq ""} { error "udlibtk: $cell has no point $pid" }
    set p [lindex $p 0]
    set lines [::udlibtk::ngspice::run [string map [list "*udl:points" [dict get $p block]] $head] $rundir]
    set key [dict get $p key]
    set saved [::udlibtk::cache::dir]
    set tmpcache [file join $rundir cache]
    set ::env(UDLIBTK_CACHE) $tmpcache
    try {
        set body {}
        set on 0
        foreach l $lines {
            if {[string match "udl point * begin" [string trim $l]]} { set on 1; continue }
            if {[string match "udl point * end" [string trim $l]]} { set on 0; continue }
            if {$on} { lappend body $l }
        }
        ::udlibtk::cache::put point $key $body
        set v [point_values $p $logic $h]
    } finally {
        set ::env(UDLIBTK_CACHE) $saved
    }
    return $v
}
