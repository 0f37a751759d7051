# scale.tcl: the switch-level model of each arc and its fit.
#
# An arc's stages come from the netlist (switchlevel::stages). Each stage is a node with the
# load and a parasitic capacitance, its two networks of devices drawn from the device tables,
# and the nodes inside those stacks; its gates follow the input's driver waveform or an
# earlier stage. Each stage is integrated by the trapezoidal rule with Newton on its node
# voltages, at a fixed step count an edge, and delay and slew are read at the library's
# thresholds. A few terms an arc that do not vary with the supply are fitted on its 0.70 V
# entries and anchors, so the supply enters only through the device currents.

namespace eval ::udlibtk::scale {
    # Steps an edge, Newton's iteration limit and tolerance, settling steps before the edge,
    # and the window: the driver waveform and span_tau estimated stage time constants. A
    # window the output does not cross is doubled, at most grow times.
    variable steps 300
    variable newton_max 40
    variable newton_tol_v 1e-7
    variable newton_clip_v 0.1
    variable settle_steps 24
    variable span_tau 3.0
    variable grow 4
    variable start_ff_per_fin 0.05
    variable tables {cell_rise cell_fall rise_transition fall_transition}
}

# --- the device tables ------------------------------------------------------------------

# A table in the integrator's form: {vgs0 dvgs nvgs vds0 dvds nvds currents}.
proc ::udlibtk::scale::table_list {table} {
    return [list [dict get $table vgs0_v] [dict get $table dvgs_v] [dict get $table nvgs] \
        [dict get $table vds0_v] [dict get $table dvds_v] [dict get $table nvds] [dict get $table currents]]
}

# The current of the table at (vgs, vds) per fin, with its two derivatives, by bilinear
# interpolation; a negative vds runs the device with source and drain exchanged. A point
# outside the table is an error, never a clamp.
proc ::udlibtk::scale::lookup {tbl vgs vds} {
    lassign $tbl g0 dg ng d0 dd nd cur
    set flip [expr {$vds < 0.0}]
    if {$flip} {
        set vgs [expr {$vgs - $vds}]
        set vds [expr {-$vds}]
    }
    set fx [expr {($vgs - $g0) / $dg}]
    set fy [expr {($vds - $d0) / $dd}]
    set i [expr {int(floor($fx))}]
    set j [expr {int(floor($fy))}]
    if {$i == $ng - 1 && $fx <= $ng - 1 + 1e-9} { set i [expr {$ng - 2}] }
    if {$j == $nd - 1 && $fy <= $nd - 1 + 1e-9} { set j [expr {$nd - 2}] }
    if {$i < 0 || $i > $ng - 2 || $j < 0 || $j > $nd - 2} {
        error "udlibtk scale: device table read at vgs [format %.4f $vgs] V, vds [format %.4f $vds] V,\
            outside its range (vgs [format %.3f $g0] to [format %.3f [expr {$g0 + ($ng - 1) * $dg}]] V,\
            vds [format %.3f $d0] to [format %.3f [expr {$d0 + ($nd - 1) * $dd}]] V)"
    }
    set u [expr {$fx - $i}]
    set w [expr {$fy - $j}]
    set k [expr {$j * $ng + $i}]
    set c00 [lindex $cur $k]
    set c10 [lindex $cur $k+1]
    set c01 [lindex $cur [expr {$k + $ng}]]
    set c11 [lindex $cur [expr {$k + $ng + 1}]]
    set current [expr {(1.0 - $u) * (1.0 - $w) * $c00 + $u * (1.0 - $w) * $c10 + (1.0 - $u) * $w * $c01 + $u * $w * $c11}]
    set d_vgs [expr {((1.0 - $w) * ($c10 - $c00) + $w * ($c11 - $c01)) / $dg}]
    set d_vds [expr {((1.0 - $u) * ($c01 - $c00) + $u * ($c11 - $c10)) / $dd}]
    if {$flip} { return [list [expr {-$current}] [expr {-$d_vgs}] [expr {$d_vgs + $d_vds}]] }
    return [list $current $d_vgs $d_vds]
}

# --- the circuit of an edge -------------------------------------------------------------

# The terms an arc's stages take, in order: per stage k (from 1) pulldown_k and pullup_k (the
# networks' strengths as ratios to the netlist's fins) and c_k_ff (the node's parasitic); the
# last stage's c_miller_ff (input to output); c_int_ff (each node inside a stack) where a
# stack is deeper than one. A stage whose node carries no load keeps pulldown_k at 1: only the
# ratio of its strengths to its capacitance shows, so the capacitance takes it.
proc ::udlibtk::scale::term_names {stages outputs} {
    set names {}
    set deep 0
    set k 0
    foreach stage $stages {
        incr k
        if {[dict get $stage net] in $outputs} { lappend names pulldown_$k }
        lappend names pullup_$k c_${k}_ff
        foreach c {chain0 chain1} { if {[llength [dict get $stage $c]] > 1} { set deep 1 } }
    }
    lappend names c_miller_ff
    if {$deep} { lappend names c_int_ff }
    return $names
}

# Starting values of the terms: strengths at the netlist's fins, a node's capacitance at
# start_ff_per_fin for each fin whose gate, drain or source it joins, the Miller and stack
# terms at 0.1 fF.
proc ::udlibtk::scale::term_start {names stages circuit} {
    variable start_ff_per_fin
    set out [dict create]
    foreach n $names {
        if {[regexp {^c_(\d+)_ff$} $n -> k]} {
            set net [dict get [lindex $stages $k-1] net]
            set fins 0
            foreach d [dict get $circuit devices] {
                lassign $d - - drain gate source nfin
                foreach t [list $drain $gate $source] { if {$t eq $net} { incr fins $nfin } }
            }
            dict set out $n [expr {max(0.1, $start_ff_per_fin * $fins)}]
        } elseif {[string match pull* $n]} {
            dict set out $n 1.0
        } else {
            dict set out $n 0.1
        }
    }
    return $out
}

# The integrator's form of an edge's stages: per stage its node's capacitance (F), Miller
# capacitance and driver, the capacitance of the nodes inside its stacks, and its groups. A
# group joins two of the stage's unknowns (0: the node; -1: the rail) and holds devices
# {type gate multiplier}: gate is a signal (0 the input, k stage k) or "on"; the multiplier is
# strength times fins times the flavour's current factor. devices: n and p -> {table shift_v
# factor}. outputs: the cell's output nets.
proc ::udlibtk::scale::edge_circuit {stages terms devices load_ff vdd_v outputs in_net} {
    set signals [list $in_net]
    foreach stage $stages { lappend signals [dict get $stage net] }
    set out {}
    set k 0
    foreach stage $stages {
        incr k
        set node_ff [dict get $terms c_${k}_ff]
        if {[dict get $stage net] in $outputs} { set node_ff [expr {$node_ff + $load_ff}] }
        set last [expr {$k == [llength $stages]}]
        set miller_ff [expr {$last ? [dict get $terms c_miller_ff] : 0.0}]
        set driver [lsearch -exact $signals [dict get $stage driver]]
        set int_ff [expr {[dict exists $terms c_int_ff] ? [dict get $terms c_int_ff] : 0.0}]
        set groups {}
        set unknowns 1
        foreach c {chain0 chain1} level {level0 level1} {
            set chain [dict get $stage $c]
            set rail_v [expr {[dict get $stage $level] ? $vdd_v : 0.0}]
            set type [expr {[dict get $stage $level] ? "p" : "n"}]
            set strength [expr {[dict exists $terms pulldown_$k] || $type eq "p"
                ? [dict get $terms [expr {$type eq "n" ? "pulldown_$k" : "pullup_$k"}]] : 1.0}]
            set m [llength $chain]
            for {set i 0} {$i < $m} {incr i} {
                set a [expr {$i == 0 ? 0 : $unknowns + $i - 1}]
                set b [expr {$i == $m - 1 ? -1 : $unknowns + $i}]
                set group_devices {}
                foreach d [lindex $chain $i] {
                    lassign $d name dtype gate nfin
                    if {$dtype ne $type} {
                        error "udlibtk scale: stage [dict get $stage net]: device $name is $dtype in a network to the [expr {$type eq "n" ? "VSS" : "VDD"}] rail"
                    }
                    set s [lsearch -exact $signals $gate]
                    if {$s < 0} { set s on }
                    lassign [dict get $devices $type] table shift_v factor
                    lappend group_devices [list $type $s [expr {$strength * $nfin * $factor}] $table $shift_v]
                }
                lappend groups [list $a $b $rail_v $group_devices]
            }
            incr unknowns [expr {$m - 1}]
        }
        lappend out [dict create node_f [expr {($node_ff + $miller_ff) * 1e-15}] miller_f [expr {$miller_ff * 1e-15}] \
            driver $driver int_f [expr {$int_ff * 1e-15}] unknowns $unknowns groups $groups \
            level0 [dict get $stage level0] level1 [dict get $stage level1]]
    }
    return $out
}

# --- integration ------------------------------------------------------------------------

# The currents into each unknown of a stage and their Jacobian, at voltages y with gate
# voltages gates (a signal's voltage by index) and vdd. Returns {F dF}, dF a flat n x n list.
proc ::udlibtk::scale::currents {groups y gates vdd n} {
    set F [lrepeat $n 0.0]
    set dF [lrepeat [expr {$n * $n}] 0.0]
    foreach group $groups {
        lassign $group a b rail_v devices
        set va [lindex $y $a]
        set vb [expr {$b < 0 ? $rail_v : [lindex $y $b]}]
        set J 0.0
        set dJa 0.0
        set dJb 0.0
        foreach d $devices {
            lassign $d type s mult table shift
            if {$s eq "on"} {
                set vg [expr {$type eq "n" ? $vdd : 0.0}]
            } else {
                set vg [lindex $gates $s]
            }
            # a is the node's side, b the rail's; J flows from a to b
            if {$type eq "n"} {
                lassign [lookup $table [expr {$vg - $vb - $shift}] [expr {$va - $vb}]] I Ig Id
                set J [expr {$J + $mult * $I}]
                set dJa [expr {$dJa + $mult * $Id}]
                set dJb [expr {$dJb - $mult * ($Ig + $Id)}]
            } else {
                lassign [lookup $table [expr {$vb - $vg - $shift}] [expr {$vb - $va}]] I Ig Id
                set J [expr {$J - $mult * $I}]
                set dJa [expr {$dJa + $mult * $Id}]
                set dJb [expr {$dJb - $mult * ($Ig + $Id)}]
            }
        }
        lset F $a [expr {[lindex $F $a] - $J}]
        lset dF [expr {$a * $n + $a}] [expr {[lindex $dF [expr {$a * $n + $a}]] - $dJa}]
        if {$b >= 0} {
            lset F $b [expr {[lindex $F $b] + $J}]
            lset dF [expr {$b * $n + $b}] [expr {[lindex $dF [expr {$b * $n + $b}]] + $dJb}]
            lset dF [expr {$a * $n + $b}] [expr {[lindex $dF [expr {$a * $n + $b}]] - $dJb}]
            lset dF [expr {$b * $n + $a}] [expr {[lindex $dF [expr {$b * $n + $a}]] + $dJa}]
        }
    }
    return [list $F $dF]
}

# Solve the dense n x n system A x = r (A a flat list) by elimination with partial pivoting.
proc ::udlibtk::scale::solve {A r n} {
    if {$n == 1} { return [list [expr {[lindex $r 0] / [lindex $A 0]}]] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $A [expr {$i * $n + $c}]]) > abs([lindex $A [expr {$p * $n + $c}]])} { set p $i }
        }
        if {$p != $c} {
            for {set j 0} {$j < $n} {incr j} {
                set t [lindex $A [expr {$c * $n + $j}]]
                lset A [expr {$c * $n + $j}] [lindex $A [expr {$p * $n + $j}]]
                lset A [expr {$p * $n + $j}] $t
            }
            set t [lindex $r $c]
            lset r $c [lindex $r $p]
            lset r $p $t
        }
        set pivot [lindex $A [expr {$c * $n + $c}]]
        if {$pivot == 0.0} { error "udlibtk scale: singular Newton matrix" }
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $A [expr {$i * $n + $c}]] / $pivot}]
            if {$f == 0.0} { continue }
            for {set j $c} {$j < $n} {incr j} {
                lset A [expr {$i * $n + $j}] [expr {[lindex $A [expr {$i * $n + $j}]] - $f * [lindex $A [expr {$c * $n + $j}]]}]
            }
            lset r $i [expr {[lindex $r $i] - $f * [lindex $r $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set s [expr {$s - [lindex $A [expr {$i * $n + $j}]] * [lindex $x $j]}]
        }
        lset x $i [expr {$s / [lindex $A [expr {$i * $n + $i}]]}]
    }
    return $x
}

# One implicit step of a stage from y0 (with currents F0) over h: trapezoidal (theta 0.5) or
# backward Euler (theta 1). caps: per unknown (F); push: the Miller charge's current into the
# node. Returns {y F}.
proc ::udlibtk::scale::step {groups caps y0 F0 gates vdd n h theta push guess what} {
    variable newton_max
    variable newton_tol_v
    variable newton_clip_v
    set y $guess
    for {set it 0} {$it < $newton_max} {incr it} {
        lassign [currents $groups $y $gates $vdd $n] F dF
        set r {}
        set A {}
        for {set i 0} {$i < $n} {incr i} {
            set ci [expr {[lindex $caps $i] / $h}]
            lappend r [expr {-($ci * ([lindex $y $i] - [lindex $y0 $i]) - $theta * [lindex $F $i]
                - (1.0 - $theta) * [lindex $F0 $i] - ($i == 0 ? $push : 0.0))}]
            for {set j 0} {$j < $n} {incr j} {
                lappend A [expr {($i == $j ? $ci : 0.0) - $theta * [lindex $dF [expr {$i * $n + $j}]]}]
            }
        }
        set dy [solve $A $r $n]
        set biggest 0.0
        for {set i 0} {$i < $n} {incr i} {
            set d [lindex $dy $i]
            if {$d > $newton_clip_v} { set d $newton_clip_v } elseif {$d < -$newton_clip_v} { set d [expr {-$newton_clip_v}] }
            lset y $i [expr {[lindex $y $i] + $d}]
            set biggest [expr {max($biggest, abs($d))}]
        }
        # The currents of the last iterate stand for the converged ones: the step moved
        # every node by less than the tolerance.
        if {$biggest < $newton_tol_v} { return [list $y $F] }
    }
    error "udlibtk scale: $what: Newton did not converge in $newton_max iterations"
}

# A stage settled before the edge, with its gates at their first voltages: backward-Euler
# steps of growing length from its node at its first level and each node inside a stack at
# its group's rail. Returns the stage's state {y F}.
proc ::udlibtk::scale::stage_start {stage gates vdd what} {
    variable settle_steps
    set n [dict get $stage unknowns]
    set groups [dict get $stage groups]
    if {$n > 1 && [dict get $stage int_f] <= 0.0} { error "udlibtk scale: $what: a node inside a stack has no capacitance" }
    set y [lrepeat $n [expr {[dict get $stage level0] ? $vdd : 0.0}]]
    foreach group $groups {
        lassign $group a b rail_v
        if {$b > 0} { lset y $b $rail_v }
    }
    lassign [currents $groups $y $gates $vdd $n] F
    set caps [stage_caps $stage]
    set h 1e-13
    for {set k 0} {$k < $settle_steps} {incr k} {
        lassign [step $groups $caps $y $F $gates $vdd $n $h 1.0 0.0 $y "$what, settling"] y F
        set h [expr {$h * 2.5}]
    }
    return [list $y $F]
}

proc ::udlibtk::scale::stage_caps {stage} {
    set caps [list [dict get $stage node_f]]
    for {set i 1} {$i < [dict get $stage unknowns]} {incr i} { lappend caps [dict get $stage int_f] }
    return $caps
}

# The driver waveform of an input edge at a slew: its times (s) and voltages.
proc ::udlibtk::scale::input_points {header edge slew_ps vdd} {
    set waveform [dict get $header waveform_$edge]
    set times_ps [::udlibtk::stimulus::waveform_times $waveform $slew_ps]
    set volts [lindex $waveform 1]
    set t0 [lindex $times_ps 0]
    set out {}
    foreach t $times_ps v $volts {
        set v [expr {$edge eq "rise" ? $v * $vdd : (1.0 - $v) * $vdd}]
        lappend out [expr {($t - $t0) * 1e-12}] $v
    }
    return $out
}

# A piecewise-linear waveform {t v t v ...} at each time; after its end it holds its last value.
proc ::udlibtk::scale::pwl_at {points times} {
    set out {}
    set k 0
    set n [expr {[llength $points] / 2}]
    foreach t $times {
        while {$k < $n - 2 && $t > [lindex $points [expr {2 * $k + 2}]]} { incr k }
        set t0 [lindex $points [expr {2 * $k}]]
        set v0 [lindex $points [expr {2 * $k + 1}]]
        set t1 [lindex $points [expr {2 * $k + 2}]]
        set v1 [lindex $points [expr {2 * $k + 3}]]
        if {$t >= $t1} {
            lappend out $v1
        } elseif {$t <= $t0} {
            lappend out $v0
        } else {
            lappend out [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $out
}

# The time grid of an edge: steps equal steps over the span, and the driver waveform's own
# corners, so that a fast input edge is resolved whatever the step.
proc ::udlibtk::scale::grid {points span steps} {
    set times {}
    for {set k 0} {$k <= $steps} {incr k} { lappend times [expr {$span * $k / $steps}] }
    foreach {t v} $points { if {$t < $span} { lappend times $t } }
    set out {}
    set last -1.0
    foreach t [lsort -real $times] {
        if {$t - $last > 1e-6 * $span / $steps} { lappend out $t; set last $t }
    }
    return $out
}

# The time a waveform crosses a level in a direction (rise or fall), by linear
# interpolation between steps; "" if it never does.
proc ::udlibtk::scale::crossing {times values level direction} {
    for {set k 1} {$k < [llength $values]} {incr k} {
        set a [lindex $values $k-1]
        set b [lindex $values $k]
        if {($direction eq "rise" && $a < $level && $b >= $level) || ($direction eq "fall" && $a > $level && $b <= $level)} {
            set t0 [lindex $times $k-1]
            set t1 [lindex $times $k]
            return [expr {$t0 + ($t1 - $t0) * ($level - $a) / ($b - $a)}]
        }
    }
    return ""
}

# A stage's time constant estimate (s): its node's capacitance times VDD over the current of
# the network to rail_v (the one that holds the node at the edge's end) with every gate on, at
# vds = VDD, shared by its depth: its weakest group's current over its count of groups.
proc ::udlibtk::scale::stage_tau {stage vdd rail_v} {
    set weakest ""
    set depth 0
    foreach group [dict get $stage groups] {
        lassign $group a b group_rail_v devices
        if {$group_rail_v != $rail_v} { continue }
        set g 0.0
        foreach d $devices {
            lassign $d type s mult table shift
            set g [expr {$g + $mult * [lindex [lookup $table [expr {$vdd - $shift}] $vdd] 0]}]
        }
        if {$weakest eq "" || $g < $weakest} { set weakest $g }
        incr depth
    }
    if {$weakest eq "" || $weakest <= 0.0} { error "udlibtk scale: a network has no current with its gates on" }
    return [expr {[dict get $stage node_f] * $vdd * $depth / $weakest}]
}

# One edge of an arc: the input's edge (rise or fall) at a slew and load. header: the
# library's thresholds and driver waveform. The stages step together on one grid, steps
# equal steps over the driver waveform and span_tau estimated time constants, until the
# output has crossed its far slew threshold; the grid runs on past that window at the same
# step, up to grow times it. Returns a dict: delay_ps, transition_ps, t50_ps (the input's
# threshold time from the waveform's start), time_ps (delay plus t50), edge (the output's)
# and steps (those run).
proc ::udlibtk::scale::edge {circuit header input_edge slew_ps vdd what} {
    variable steps
    variable span_tau
    variable grow
    set points [input_points $header $input_edge $slew_ps $vdd]
    set wave_s [lindex $points end-1]
    set up [expr {$input_edge eq "rise"}]
    set tau 0.0
    foreach stage $circuit {
        set end_v [expr {[dict get $stage [expr {$up ? "level1" : "level0"}]] ? $vdd : 0.0}]
        set tau [expr {$tau + [stage_tau $stage $vdd $end_v]}]
    }
    set last [lindex $circuit end]
    set from [dict get $last [expr {$up ? "level0" : "level1"}]]
    set to [dict get $last [expr {$up ? "level1" : "level0"}]]
    if {$from == $to} { error "udlibtk scale: $what: the output does not switch" }
    set out_edge [expr {$to ? "rise" : "fall"}]
    set in_level [expr {[dict get $header in_${input_edge}_pct] / 100.0 * $vdd}]
    set out_level [expr {[dict get $header out_${out_edge}_pct] / 100.0 * $vdd}]
    set low [expr {[dict get $header slew_lo_${out_edge}_pct] / 100.0 * $vdd}]
    set high [expr {[dict get $header slew_hi_${out_edge}_pct] / 100.0 * $vdd}]
    set far [expr {$out_edge eq "rise" ? $high : $low}]
    set span [expr {$wave_s + $span_tau * $tau}]
    set times [grid $points [expr {$grow * $span}] [expr {$grow * $steps}]]
    set input [pwl_at $points $times]

    # Each stage's waveform runs from level0 to level1 for a rising input, the other way
    # for a falling one
    set stages {}
    set wave(0) $input
    set s 0
    foreach stage $circuit {
        if {!$up} {
            set stage [dict merge $stage [dict create level0 [dict get $stage level1] level1 [dict get $stage level0]]]
        }
        set gates {}
        for {set i 0} {$i <= $s} {incr i} { lappend gates [lindex $wave($i) 0] }
        lassign [stage_start $stage $gates $vdd $what] y($s) F($s)
        set previous($s) $y($s)
        lappend stages [dict merge $stage [dict create caps [stage_caps $stage]]]
        incr s
        set wave($s) [list [lindex $y([expr {$s - 1}]) 0]]
    }
    set count [llength $stages]

    # The Miller term joins the last stage to its driver: where that is a stage, it loads the
    # driver's node too. Each step then runs twice from the driver on, the second time with
    # the output's slope of this step, so the two nodes meet as one trapezoidal step would.
    set back -1
    set miller_f [dict get [lindex $stages end] miller_f]
    set driver [dict get [lindex $stages end] driver]
    if {$driver >= 1 && $miller_f > 0.0} {
        set back [expr {$driver - 1}]
        set stage [lindex $stages $back]
        dict set stage caps [lreplace [dict get $stage caps] 0 0 [expr {[lindex [dict get $stage caps] 0] + $miller_f}]]
        lset stages $back $stage
    }

    # Backward Euler on the steps that start at the input's first and last corners: the
    # trapezoidal rule leaves a stiff stack node ringing from step to step after a kink
    set first_s [lindex $points 0]
    set last_s [lindex $points end-1]
    set after 0
    for {set k 1} {$k < [llength $times]} {incr k} {
        set t0 [lindex $times $k-1]
        set h [expr {[lindex $times $k] - $t0}]
        set theta [expr {$t0 == $first_s || $t0 == $last_s ? 1.0 : 0.5}]
        for {set s 0} {$s < $count} {incr s} {
            set start($s) [list $y($s) $F($s) $previous($s)]
        }
        for {set pass 0} {$pass < ($back >= 0 ? 2 : 1)} {incr pass} {
            for {set s [expr {$pass ? $back : 0}]} {$s < $count} {incr s} {
                lassign $start($s) y($s) F($s) previous($s)
                set stage [lindex $stages $s]
                set gates {}
                for {set i 0} {$i <= $s} {incr i} { lappend gates [lindex $wave($i) $k] }
                set driver [dict get $stage driver]
                set push [expr {[dict get $stage miller_f] * ([lindex $wave($driver) $k] - [lindex $wave($driver) $k-1]) / $h}]
                if {$s == $back} {
                    if {$pass} {
                        set slope [expr {([lindex $wave($count) $k] - [lindex $wave($count) $k-1]) / $h}]
                    } elseif {$k >= 2} {
                        set slope [expr {([lindex $wave($count) $k-1] - [lindex $wave($count) $k-2])
                            / ([lindex $times $k-1] - [lindex $times $k-2])}]
                    } else {
                        set slope 0.0
                    }
                    set push [expr {$push + $miller_f * $slope}]
                }
                set guess [lmap a $y($s) b $previous($s) {expr {2.0 * $a - $b}}]
                set previous($s) $y($s)
                lassign [step [dict get $stage groups] [dict get $stage caps] $y($s) $F($s) $gates $vdd \
                    [dict get $stage unknowns] $h $theta $push $guess "$what, step $k"] y($s) F($s)
                if {$pass} {
                    lset wave([expr {$s + 1}]) $k [lindex $y($s) 0]
                } else {
                    lappend wave([expr {$s + 1}]) [lindex $y($s) 0]
                }
            }
        }
        # A step past the far threshold: later steps change nothing before it
        set v [lindex $y([expr {$count - 1}]) 0]
        if {($out_edge eq "rise" ? $v >= $far : $v <= $far) && [incr after] > 1} { break }
    }
    set output $wave($count)
    set times [lrange $times 0 [expr {[llength $output] - 1}]]
    set t_in [crossing [dict keys $points] [dict values $points] $in_level $input_edge]
    set t_out [crossing $times $output $out_level $out_edge]
    set t_low [crossing $times $output $low $out_edge]
    set t_high [crossing $times $output $high $out_edge]
    if {$t_in eq "" || $t_out eq "" || $t_low eq "" || $t_high eq ""} {
        error "udlibtk scale: $what: the output did not cross its thresholds within\
            [format %.4g [expr {[lindex $times end] * 1e12}]] ps ([llength $times] steps)"
    }
    set transition [expr {abs($t_high - $t_low) / double([dict get $header slew_derate])}]
    return [dict create edge $out_edge delay_ps [expr {($t_out - $t_in) * 1e12}] \
        transition_ps [expr {$transition * 1e12}] t50_ps [expr {$t_in * 1e12}] \
        time_ps [expr {$t_out * 1e12}] steps [expr {[llength $times] - 1}] span_ps [expr {$span * 1e12}]]
}

# --- arcs and their measured entries ----------------------------------------------------

# A side state from Liberty's when: "(A2 * !B1)" -> {A2 1 B1 0}; "" -> {}.
proc ::udlibtk::scale::when_state {when} {
    set state [dict create]
    set text [string map {( "" ) "" " " ""} $when]
    if {$text eq ""} { return $state }
    foreach literal [split $text *] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $literal -> not pin]} {
            error "udlibtk scale: when '$when' is not a product of pins"
        }
        dict set state $pin [expr {$not eq "" ? 1 : 0}]
    }
    return $state
}

# The arcs of a committed library's cell: one a timing group with a when, or the group
# without one where the cell has a single input. Each a dict {cell flavour output related when
# state tables}, tables: table -> {index_1 index_2 rows}.
proc ::udlibtk::scale::library_arcs {path} {
    variable tables
    set L ::udlibtk::liberty
    set tree [${L}::read_lib $path]
    set cell_group [lindex [${L}::groups $tree cell] 0]
    set cell [${L}::names $cell_group]
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} { error "udlibtk scale: $path: cell $cell is not an ASAP7 cell" }
    set inputs {}
    foreach pin [${L}::groups $cell_group pin] {
        if {[${L}::attr $pin direction ""] eq "input"} { lappend inputs [${L}::names $pin] }
    }
    set out {}
    foreach pin [${L}::groups $cell_group pin] {
        foreach g [${L}::groups $pin timing] {
            set when [${L}::attr $g when ""]
            if {$when eq "" && [llength $inputs] > 1} { continue }
            set arc [dict create cell $cell flavour $flavour output [${L}::names $pin] \
                related [${L}::attr $g related_pin] when $when state [when_state $when] tables {}]
            foreach table $tables {
                set t [lindex [${L}::groups $g $table] 0]
                if {$t eq ""} { error "udlibtk scale: $path: $cell pin [${L}::names $pin] related_pin [dict get $arc related] when '$when' has no $table" }
                set template [lindex [${L}::groups $tree lu_table_template [${L}::names $t]] 0]
                set index {}
                foreach axis {index_1 index_2} {
                    set text [${L}::complex $t $axis ""]
                    if {$text eq ""} { set text [${L}::complex $template $axis] }
                    lappend index [${L}::numbers $text]
                }
                dict set arc tables $table [list {*}$index [${L}::rows [${L}::complex $t values]]]
            }
            lappend out $arc
        }
    }
    return $out
}

# The table an output edge fills: rise -> cell_rise and rise_transition.
proc ::udlibtk::scale::edge_tables {edge} {
    return [list cell_$edge ${edge}_transition]
}

# The equivalent circuit of an arc from its cell's netlist: {stages outputs in_net}.
proc ::udlibtk::scale::arc_stages {arc} {
    set cell [dict get $arc cell]
    set flavour [dict get $arc flavour]
    set circuit [::udlibtk::switchlevel::circuit $cell $flavour]
    set net [dict get $circuit net]
    set stages [::udlibtk::switchlevel::stages $circuit [dict get $arc related] [dict get $arc state] [dict get $arc output]]
    lassign [::udlibtk::logic::pins $cell $flavour] inputs outputs
    return [list $stages [lmap o $outputs {dict get $net $o}] [dict get $net [dict get $arc related]] $circuit]
}

# The netlist's fins of each stage's networks, a dict {pulldown fins pullup fins} a stage:
# the fins its driver gates in the deepest group that holds such a device.
proc ::udlibtk::scale::stage_fins {stages} {
    set out {}
    foreach stage $stages {
        set fins [dict create]
        foreach c {chain0 chain1} level {level0 level1} {
            set side [expr {[dict get $stage $level] ? "pullup" : "pulldown"}]
            set sum 0
            foreach group [dict get $stage $c] {
                set driven 0
                foreach d $group {
                    if {[lindex $d 2] eq [dict get $stage driver]} { incr driven [lindex $d 3] }
                }
                if {$driven > 0} { set sum $driven }
            }
            dict set fins $side $sum
        }
        lappend out $fins
    }
    return $out
}

# --- the model of an arc ----------------------------------------------------------------

# The device currents of a flavour at a corner for the integrator: n and p -> {table shift_v
# factor}, from the R tables placed by the fitted thresholds (ivtable::load), with the
# flavour's fits (fits/devices.txt unless fits_path) and tables (build/ivtables unless folder).
proc ::udlibtk::scale::devices {flavour {corner tt} {fits_path ""} {folder ""}} {
    set out [dict create]
    foreach polarity {n p} {
        set m [::udlibtk::ivtable::load $corner $polarity $flavour $fits_path $folder]
        dict set out $polarity [list [table_list [dict get $m reference]] [dict get $m shift_v] [dict get $m factor]]
    }
    return $out
}

# An arc's model: the arc with its stages, the cell's output nets, the input's net, the
# term names and the header of its flavour at tt.
proc ::udlibtk::scale::arc_model {arc devices} {
    lassign [arc_stages $arc] stages outputs in_net circuit
    set names [term_names $stages $outputs]
    return [dict merge $arc [dict create stages $stages outputs $outputs in_net $in_net \
        names $names start [term_start $names $stages $circuit] devices $devices \
        header [::udlibtk::header::load [dict get $arc flavour] tt]]]
}

proc ::udlibtk::scale::arc_name {arc} {
    set state [::udlibtk::logic::state_tag [dict get $arc state]]
    return "[dict get $arc cell] [dict get $arc output] [dict get $arc related][expr {$state eq "" ? "" : " $state"}]"
}

# The model at one point and supply: a dict table -> value, delays as delay plus the input's
# threshold time (time_ps), transitions as they are; and t50 -> {rise t50 fall t50}.
proc ::udlibtk::scale::point_values {model terms slew_ps load_ff vdd_v} {
    set circuit [edge_circuit [dict get $model stages] $terms [dict get $model devices] $load_ff $vdd_v \
        [dict get $model outputs] [dict get $model in_net]]
    set out [dict create]
    foreach input_edge {rise fall} {
        set what "[arc_name $model], input $input_edge at $slew_ps ps, $load_ff fF, $vdd_v V"
        set r [edge $circuit [dict get $model header] $input_edge $slew_ps $vdd_v $what]
        lassign [edge_tables [dict get $r edge]] delay transition
        dict set out $delay [dict get $r time_ps]
        dict set out $transition [dict get $r transition_ps]
        dict set out delay_$delay [dict get $r delay_ps]
        dict set out t50_$delay [dict get $r t50_ps]
    }
    return $out
}

# The input's threshold time from its waveform's start at a slew, for an input edge.
proc ::udlibtk::scale::t50_ps {header input_edge slew_ps} {
    set points [input_points $header $input_edge $slew_ps 1.0]
    return [expr {1e12 * [crossing [dict keys $points] [dict values $points] \
        [expr {[dict get $header in_${input_edge}_pct] / 100.0}] $input_edge]}]
}

# --- the fit ----------------------------------------------------------------------------

namespace eval ::udlibtk::scale {
    # Gauss-Newton with Levenberg's damping on the logarithms of the terms: iterations, the
    # finite-difference step, the first damping and the largest step (a factor of e).
    variable fit_iterations 8
    variable fit_delta 0.02
    variable fit_damping 0.01
    variable fit_clip 1.0
    # 1-based positions of the fit's points on each axis, and the anchors' supplies
    variable positions {1 4 7}
    variable base_vdd_v 0.70
    variable anchor_vdd_v {0.55 0.80}
}

# The observations an arc is fitted on: {vdd_v slew_ps load_ff table value_ps}, from its
# committed 0.70 V tables at the positions and from the flavour's anchors.
proc ::udlibtk::scale::observations {model anchors} {
    variable positions
    variable base_vdd_v
    variable anchor_vdd_v
    variable tables
    set out {}
    foreach table $tables {
        lassign [dict get $model tables $table] index_1 index_2 rows
        foreach i $positions {
            foreach j $positions {
                lappend out [list $base_vdd_v [lindex $index_1 $i-1] [lindex $index_2 $j-1] $table \
                    [lindex $rows $i-1 $j-1]]
            }
        }
    }
    set when [string map {" " ""} [dict get $model when]]
    if {$when eq ""} { set when default }
    regexp {^(.+)_ASAP7_75t_} [dict get $model cell] -> base
    set found 0
    foreach e $anchors {
        if {[dict get $e cell] ne $base || [dict get $e pin] ne [dict get $model output]
            || [dict get $e related_pin] ne [dict get $model related] || [dict get $e when] ne $when} { continue }
        lappend out [list [expr {double([dict get $e vdd_v])}] [dict get $e index_1] [dict get $e index_2] \
            [dict get $e table] [dict get $e value_ps]]
        incr found
    }
    set want [expr {[llength $positions] ** 2 * [llength $tables] * [llength $anchor_vdd_v]}]
    if {$found != $want} {
        error "udlibtk scale: [arc_name $model]: the anchors hold $found entries, not $want"
    }
    return $out
}

# Residuals of the model against observations, each as a share of the 5%/2 ps bound;
# delays are compared as delays.
proc ::udlibtk::scale::residuals {model terms observations} {
    set computed [dict create]
    set out {}
    foreach o $observations {
        lassign $o vdd slew load table value
        set key [list $vdd $slew $load]
        if {![dict exists $computed $key]} { dict set computed $key [point_values $model $terms $slew $load $vdd] }
        set v [dict get $computed $key]
        set m [expr {[string match cell_* $table] ? [dict get $v delay_$table] : [dict get $v $table]}]
        lappend out [expr {($m - $value) / max(0.05 * abs($value), 2.0)}]
    }
    return $out
}

proc ::udlibtk::scale::terms_of {names theta} {
    set out [dict create]
    foreach n $names t $theta { dict set out $n [expr {exp($t)}] }
    return $out
}

# Fit an arc's terms. Returns a dict: terms, cost_start and cost (sums of squared residuals),
# worst (the greatest residual), evaluations, rejected (damped steps not taken), failed
# (trials the model could not run), iterations (those run) and seconds. The fit stops early
# when an iteration's three damped trials all cost more.
proc ::udlibtk::scale::fit_arc {model observations} {
    variable fit_iterations
    variable fit_delta
    variable fit_damping
    variable fit_clip
    set start_ms [clock milliseconds]
    set names [dict get $model names]
    set theta [lmap n $names {expr {log([dict get $model start $n])}}]
    set r [residuals $model [terms_of $names $theta] $observations]
    set cost [::udlibtk::device::sumsq $r]
    set cost_start $cost
    set evaluations 1
    set rejected 0
    set failed 0
    set lambda $fit_damping
    set p [llength $names]
    for {set it 0} {$it < $fit_iterations} {incr it} {
        # Jacobian by forward differences, backward where the model cannot run forward
        set columns {}
        for {set k 0} {$k < $p} {incr k} {
            set delta $fit_delta
            set t [lreplace $theta $k $k [expr {[lindex $theta $k] + $delta}]]
            incr evaluations
            if {[catch {residuals $model [terms_of $names $t] $observations} rk]} {
                set delta [expr {-$fit_delta}]
                set t [lreplace $theta $k $k [expr {[lindex $theta $k] + $delta}]]
                incr evaluations
                set rk [residuals $model [terms_of $names $t] $observations]
            }
            lappend columns [lmap a $rk b $r {expr {($a - $b) / $delta}}]
        }
        set A {}
        set g {}
        for {set i 0} {$i < $p} {incr i} {
            set row {}
            for {set j 0} {$j < $p} {incr j} { lappend row [::udlibtk::device::dot [lindex $columns $i] [lindex $columns $j]] }
            lappend A $row
            lappend g [expr {-[::udlibtk::device::dot [lindex $columns $i] $r]}]
        }
        set taken 0
        for {set attempt 0} {$attempt < 3} {incr attempt} {
            set damped $A
            for {set i 0} {$i < $p} {incr i} {
                lset damped $i $i [expr {[lindex $A $i $i] * (1.0 + $lambda) + 1e-12}]
            }
            set flat [concat {*}$damped]
            set step [solve $flat $g $p]
            set trial [lmap t $theta d $step {expr {$t + max(-$fit_clip, min($fit_clip, $d))}}]
            incr evaluations
            # A trial the model cannot run (Newton or a table read fails) is counted and
            # damped like one that costs more
            if {[catch {residuals $model [terms_of $names $trial] $observations} rt]} {
                incr failed
            } elseif {[set ct [::udlibtk::device::sumsq $rt]] < $cost} {
                set theta $trial
                set r $rt
                set cost $ct
                set lambda [expr {$lambda / 3.0}]
                set taken 1
                break
            }
            incr rejected
            set lambda [expr {$lambda * 10.0}]
        }
        # Three damped trials that all cost more: the fit has converged as far as it can
        if {!$taken} { break }
    }
    set worst 0.0
    foreach x $r { set worst [expr {max($worst, abs($x))}] }
    return [dict create terms [terms_of $names $theta] cost_start $cost_start cost $cost worst $worst \
        evaluations $evaluations rejected $rejected failed $failed iterations [expr {min($it + 1, $fit_iterations)}] seconds [expr {([clock milliseconds] - $start_ms) / 1000.0}]]
}
