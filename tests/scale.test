# scale.test: the switch-level model behind scale: lookup, the equivalent circuit, the
# integration against a hand calculation and at four times its steps, the fit and its file.
source [file join [file dirname [info script]] common.tcl]

set S ::udlibtk::scale

# A 3 x 3 table whose values all differ: I = 1 + 2 vgs + 3 vds + 5 vgs vds on vgs 0, 0.5, 1
# and vds 0, 0.25, 0.5, bent at the middle node so no plane fits it.
proc small_table {} {
    set currents {}
    foreach vds {0 0.25 0.5} {
        foreach vgs {0 0.5 1.0} {
            set i [expr {1.0 + 2.0 * $vgs + 3.0 * $vds + 5.0 * $vgs * $vds}]
            if {$vgs == 0.5 && $vds == 0.25} { set i [expr {$i + 0.7}] }
            lappend currents $i
        }
    }
    return [list 0.0 0.5 3 0.0 0.25 3 $currents]
}

# --- lookup -----------------------------------------------------------------------------

test scale-lookup-inner {off the grid in both axes in the first cell: the bilinear value by hand} -body {
    # corners of cell (0,0): c00 1, c10 2, c01 1.75, c11 3.375 + 0.7 (bent); u = 0.4, w = 0.6
    lassign [${S}::lookup [small_table] 0.2 0.15] i di_dvgs di_dvds
    list [format %.6f $i] [format %.6f $di_dvgs] [format %.6f $di_dvds]
} -result [list [format %.6f [expr {0.6*0.4*1 + 0.4*0.4*2 + 0.6*0.6*1.75 + 0.4*0.6*4.075}]] \
    [format %.6f [expr {(0.4*(2-1) + 0.6*(4.075-1.75)) / 0.5}]] [format %.6f [expr {(0.6*(1.75-1) + 0.4*(4.075-2)) / 0.25}]]]

test scale-lookup-last-interval {off the grid in the last interval of both axes} -body {
    # cell (1,1): c00 4.075 (bent), c10 1+2+0.75+1.25 = 5, c01 1+1+1.5+1.25 = 4.75, c11 1+2+1.5+2.5 = 7
    lassign [${S}::lookup [small_table] 0.9 0.45] i
    format %.6f $i
} -result [format %.6f [expr {0.2*0.2*4.075 + 0.8*0.2*5.0 + 0.2*0.8*4.75 + 0.8*0.8*7.0}]]

test scale-lookup-end-point {the table's last point reads its own value} -body {
    format %.6f [lindex [${S}::lookup [small_table] 1.0 0.5] 0]
} -result 7.000000

test scale-lookup-outside {a point just past each edge is an error, never a clamp} -body {
    set out {}
    foreach {vgs vds} {1.0000001 0.2 -0.0000001 0.2 0.5 0.5000001} {
        lappend out [catch {${S}::lookup [small_table] $vgs $vds} message] [string match "*outside its range*" $message]
    }
    set out
} -result {1 1 1 1 1 1}

test scale-lookup-exchange {a negative vds exchanges source and drain: I(vgs, vds) = -I(vgs - vds, -vds)} -body {
    lassign [${S}::lookup [small_table] 0.4 -0.1] i di_dvgs di_dvds
    lassign [${S}::lookup [small_table] 0.5 0.1] j dj_dvgs dj_dvds
    list [expr {abs($i + $j) < 1e-12}] [expr {abs($di_dvgs + $dj_dvgs) < 1e-12}] [expr {abs($di_dvds - ($dj_dvgs + $dj_dvds)) < 1e-12}]
} -result {1 1 1}

# --- the equivalent circuit -------------------------------------------------------------

proc stages_of {cell input state output} {
    regexp {_(R|L|SL)$} $cell -> flavour
    set circuit [::udlibtk::switchlevel::circuit $cell $flavour]
    set out {}
    foreach s [::udlibtk::switchlevel::stages $circuit $input $state $output] {
        lappend out [list [dict get $s level0] [dict get $s level1] [llength [dict get $s chain0]] [llength [dict get $s chain1]]]
    }
    return $out
}

test scale-stages-inv {INVx1: one stage, one device up and one down} -body {
    stages_of INVx1_ASAP7_75t_R A {} Y
} -result {{1 0 1 1}}

test scale-stages-nand2 {NAND2xp5 A with B high: one stage, two nfets down, one pfet up} -body {
    stages_of NAND2xp5_ASAP7_75t_R A {B 1} Y
} -result {{1 0 1 2}}

test scale-stages-bufx8 {BUFx8: two stages, the inner node first} -body {
    stages_of BUFx8_ASAP7_75t_R A {} Y
} -result {{1 0 1 1} {0 1 1 1}}

test scale-stages-aoi22 {AOI22xp5 A1 with A2 high, B1 and B2 low: two deep both ways} -body {
    stages_of AOI22xp5_ASAP7_75t_R A1 {A2 1 B1 0 B2 0} Y
} -result {{1 0 2 2}}

test scale-stages-fax1-sn {FAx1 SN through CON: two stages} -body {
    stages_of FAx1_ASAP7_75t_R A {B 0 CI 1} SN
} -result {{1 0 2 2} {0 1 2 2}}

# A made-up cell: nodes as nets, devices {name type drain gate source nfin}.
proc made_circuit {devices} {
    set net [dict create]
    set nodes [dict create]
    foreach d $devices {
        foreach n [list [lindex $d 2] [lindex $d 3] [lindex $d 4]] { dict set net $n $n; dict set nodes $n [list $n] }
    }
    foreach n {VDD VSS} { dict set net $n $n; dict set nodes $n [list $n] }
    return [dict create net $net nodes $nodes devices $devices]
}

test scale-stages-bridge {a bridge in the pull-down is no chain: an error naming the arc} -body {
    # Y to VSS through a bridge of five nfets; A gates both that join Y
    set c [made_circuit {
        {N1 n Y A x 1} {N2 n Y A z 1} {N3 n x B VSS 1} {N4 n z B VSS 1} {N5 n x B z 1}
        {P1 p Y A VDD 1}
    }]
    list [catch {::udlibtk::switchlevel::stages $c A {B 1} Y} message] $message
} -result {1 {udlibtk: arc A -> Y when B, net Y with A at 1: the network to the rail is not one series chain of parallel groups}}

test scale-stages-floating {an output that floats in one state is an error naming the arc and net} -body {
    set c [made_circuit {{N1 n Y A VSS 1} {P1 p Y B VDD 1}}]
    list [catch {::udlibtk::switchlevel::stages $c A {B 1} Y} message] $message
} -result {1 {udlibtk: arc A -> Y when B: net Y is Z with A at 0 and 0 at 1, so no stage holds it}}

# --- the model on the device tables -----------------------------------------------------

# The R and SL device currents from make ivtables (build/ivtables); missing tables fail.
proc devices_of {flavour {fits_path ""}} { return [${::S}::devices $flavour tt $fits_path] }

# A header of one ramp, slew 5 ps, whose edge lasts a femtosecond: a step.
proc step_header {} {
    set waveform {{5} {0 1} {{0 0.001}}}
    return [dict create waveform_rise $waveform waveform_fall $waveform in_rise_pct 50 in_fall_pct 50 \
        out_rise_pct 50 out_fall_pct 50 slew_lo_rise_pct 10 slew_hi_rise_pct 90 slew_lo_fall_pct 10 \
        slew_hi_fall_pct 90 slew_derate 1]
}

# The delay from VDD to half of it (or from 0) of a node of capacitance c_f discharged (or
# charged) by a device of fins with its gate fully on: the integral of C dV / I(V) by Simpson.
proc hand_delay_ps {table fins c_f vdd polarity} {
    set n 2000
    set h [expr {$vdd / 2.0 / $n}]
    set sum 0.0
    for {set k 0} {$k <= $n} {incr k} {
        # nfet: the node at V = VDD/2 .. VDD drains through vds = V; pfet: the node at
        # VDD/2 - ... charges through vsd = VDD - V, the same integral over vds
        set vds [expr {$vdd / 2.0 + $k * $h}]
        set i [expr {$fins * [lindex [${::S}::lookup $table $vdd $vds] 0]}]
        set w [expr {$k == 0 || $k == $n ? 1 : ($k % 2 ? 4 : 2)}]
        set sum [expr {$sum + $w * $c_f / $i}]
    }
    return [expr {$sum * $h / 3.0 * 1e12}]
}

test scale-hand-step-inv {a step into 46.08 fF on INVx1 R at 0.70 V: the model's falling and rising delays against the integral of C dV / I over the nfet and the pfet table, within 1%} -body {
    set arc [dict create cell INVx1_ASAP7_75t_R flavour R output Y related A when "" state {}]
    lassign [${S}::arc_stages $arc] stages outputs in_net
    set devices [devices_of R]
    set terms [dict create pulldown_1 1.0 pullup_1 1.0 c_1_ff 1e-9 c_miller_ff 1e-9]
    set circuit [${S}::edge_circuit $stages $terms $devices 46.08 0.70 $outputs $in_net]
    set fall [dict get [${S}::edge $circuit [step_header] rise 5 0.70 step] delay_ps]
    set rise [dict get [${S}::edge $circuit [step_header] fall 5 0.70 step] delay_ps]
    set hand_fall [hand_delay_ps [lindex [dict get $devices n] 0] 3 46.08e-15 0.70 n]
    set hand_rise [hand_delay_ps [lindex [dict get $devices p] 0] 3 46.08e-15 0.70 p]
    list [expr {abs($fall / $hand_fall - 1) < 0.01}] [expr {abs($rise / $hand_rise - 1) < 0.01}] \
        [expr {abs($rise / $hand_fall - 1) > 0.05}] [format "%.1f/%.1f %.1f/%.1f" $fall $hand_fall $rise $hand_rise]
} -match glob -result {1 1 1 *}

test scale-outside-table {a supply that reads the device table outside its range is an error naming the edge} -body {
    set arc [dict create cell INVx1_ASAP7_75t_R flavour R output Y related A when "" state {}]
    set model [${S}::arc_model $arc [devices_of R]]
    list [catch {${S}::point_values $model [dict get $model start] 40 5.76 1.5} message] [string match "*outside its range*" $message]
} -result {1 1}

# The committed terms of an arc of a flavour's fit file.
proc committed_terms {flavour key} {
    set fit [${::S}::load_fit $flavour]
    return [dict get $fit arcs $key terms]
}

# The committed terms of every arc of a flavour: key -> terms.
proc committed_terms_all {flavour} {
    set out [dict create]
    dict for {key a} [dict get [${::S}::load_fit $flavour] arcs] { dict set out $key [dict get $a terms] }
    return $out
}

test scale-step-count {at the largest load and the first slew, 0.55 V, both edges of a fixed list of SL arcs (one and two stages, stacks two and three deep): the committed step count against four times it, within 0.1%} -body {
    lassign [${S}::steps_check SL [committed_terms_all SL] largest] worst edges where
    list $edges [expr {$worst < 0.001 ? "within" : "[format %.4f%% [expr {100 * $worst}]] at $where"}]
} -result {22 within}

test scale-step-count-smallest-load {at the smallest load and the last slew, 0.55 V, the same arcs: the committed step count against four times it, within 0.1%} -body {
    lassign [${S}::steps_check SL [committed_terms_all SL] smallest] worst edges where
    list $edges [expr {$worst < 0.001 ? "within" : "[format %.4f%% [expr {100 * $worst}]] at $where"}]
} -result {22 within}

# A copy of fits/devices.txt with one device's tt threshold raised by 10 mV.
proc moved_threshold {device} {
    set copy [file join [scratch scale_threshold_$device] devices.txt]
    set text [::udlibtk::read_file [file join $::root fits devices.txt]]
    regexp "fit $device tt temp_c=25 vt_v=(\[0-9.\]+)" $text -> vt
    set text [string map [list "fit $device tt temp_c=25 vt_v=$vt" "fit $device tt temp_c=25 vt_v=[expr {$vt + 0.010}]"] $text]
    ::udlibtk::write_atomic $copy $text
    return $copy
}

test scale-threshold-moves-sl {SL's fitted nfet or pfet threshold raised 10 mV in a copy of fits/devices.txt moves SL's falling or rising delay by more than 0.25% (the flavour's current factor is fitted again on the moved threshold), and leaves R's} -body {
    set terms {pulldown_1 1 pullup_1 1 c_1_ff 0.1 c_miller_ff 0.1}
    set out {}
    foreach {device table} {nmos_slvt cell_fall pmos_slvt cell_rise} {
        set copy [moved_threshold $device]
        foreach flavour {SL R} {
            set arc [dict create cell INVx1_ASAP7_75t_$flavour flavour $flavour output Y related A when "" state {}]
            set a [${S}::point_values [${S}::arc_model $arc [devices_of $flavour]] $terms 40 5.76 0.60]
            set b [${S}::point_values [${S}::arc_model $arc [devices_of $flavour $copy]] $terms 40 5.76 0.60]
            set moved [expr {abs([dict get $b delay_$table] / [dict get $a delay_$table] - 1)}]
            lappend out "$device $flavour [expr {$flavour eq "SL" ? $moved > 0.0025 : $moved < 1e-9}]"
        }
    }
    set out
} -result {{nmos_slvt SL 1} {nmos_slvt R 1} {pmos_slvt SL 1} {pmos_slvt R 1}}

# --- scaled entries ---------------------------------------------------------------------

test scale-scaled-delay {a delay is scaled with the input's threshold time added and taken off; a transition by the ratio} -body {
    list [${S}::scaled_entry cell_rise 10.0 20.0 30.0 5.0 x] [${S}::scaled_entry rise_transition 10.0 20.0 30.0 5.0 x]
} -result {17.5 15.0}

test scale-scaled-sign {a model time that is not positive is an error naming the entry} -body {
    list [catch {${S}::scaled_entry cell_fall -0.9 -1.0 6.4 148.0 "NAND2xp5 SL A 320 ps 0.72 fF"} message] $message
} -result {1 {udlibtk scale: NAND2xp5 SL A 320 ps 0.72 fF: the model's cell_fall time is -1.0 ps, not positive}}

test scale-when-state {Liberty's when as a side state; a when that is no product of pins fails} -body {
    list [${S}::when_state "(A2 * !B1)"] [${S}::when_state ""] [catch {${S}::when_state "A2 + B1"} message] $message
} -result {{A2 1 B1 0} {} 1 {udlibtk scale: when 'A2 + B1' is not a product of pins}}

# --- the fit ----------------------------------------------------------------------------

test scale-fit-recovers {observations made by the model with known terms: the fit from its start recovers them within 1%} -body {
    set arc [dict create cell INVx1_ASAP7_75t_R flavour R output Y related A when "" state {}]
    set model [${S}::arc_model $arc [devices_of R]]
    set known [dict create pulldown_1 1.12 pullup_1 0.88 c_1_ff 0.21 c_miller_ff 0.15]
    set observations {}
    foreach vdd {0.55 0.70} {
        foreach {slew load} {10 1.44 160 23.04} {
            set v [${S}::point_values $model $known $slew $load $vdd]
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                set value [expr {[string match cell_* $table] ? [dict get $v delay_$table] : [dict get $v $table]}]
                lappend observations [list $vdd $slew $load $table $value]
            }
        }
    }
    set fit [${S}::fit_arc $model $observations]
    set out {}
    dict for {name value} $known {
        if {abs([dict get $fit terms $name] / $value - 1) > 0.01} { lappend out "$name [dict get $fit terms $name]" }
    }
    set out
} -result {}

# --- the committed fit files ------------------------------------------------------------

test scale-fit-files {each flavour's fit file reads whole against the present sources and device tables, and holds every arc of every committed tt library} -body {
    set out {}
    foreach flavour {R L SL} {
        set fit [${S}::load_fit $flavour]
        set want 0
        foreach lib [${S}::libraries $flavour] {
            foreach a [${S}::library_arcs $lib] {
                incr want
                if {![dict exists $fit arcs [${S}::arc_key $a]]} { lappend out "$flavour: no arc [${S}::arc_key $a]" }
            }
        }
        lappend out $flavour [expr {[dict size [dict get $fit arcs]] == $want}]
    }
    set out
} -result {R 1 L 1 SL 1}

test scale-fit-arcs-within-bound {every arc of every flavour reproduces its own 108 fitted values (its 0.70 V entries and anchors) within the 5%/2 ps bound} -body {
    set out {}
    foreach flavour {R L SL} {
        dict for {key a} [dict get [${S}::load_fit $flavour] arcs] {
            if {[dict get $a worst] > 1.0} { lappend out "[join $key { }] [format %.2f [dict get $a worst]]" }
        }
    }
    set out
} -result {}

# The report's error of one entry by hand from the committed files: INVx1 R A cell_fall at
# 40 ps, 5.76 fF and 0.600 V, a negative-unate arc, so its input rises.
test scale-report-error-hand {the report's scaled entry and error at one point, by hand from the committed 0.70 V entry, the model values, t50 and the study's direct run} -body {
    set key {INVx1_ASAP7_75t_R Y A default}
    set fit [${S}::load_fit R "" 0]
    set arc [lindex [${S}::library_arcs [file join $::root liberty tt INVx1_ASAP7_75t_R.lib]] 0]
    lassign [dict get $arc tables cell_fall] index_1 index_2 rows
    set i [lsearch -real $index_1 40]
    set j [lsearch -real $index_2 5.76]
    set base [lindex $rows $i $j]
    set n [expr {$i * [llength $index_2] + $j}]
    set m70 [lindex [dict get $fit model $key 0.700 cell_fall] $n]
    set m60 [lindex [dict get $fit model $key 0.600 cell_fall] $n]
    # the driver waveform's 50% at 40 ps: between 0.437223 at 17 ps and 0.533203 at 21.5 ps
    set t50 [expr {17.0 + (0.5 - 0.437223) / (0.533203 - 0.437223) * 4.5}]
    set direct ""
    foreach e [::udlibtk::study::load_delays] {
        if {[dict get $e cell] eq "INVx1" && [dict get $e flavour] eq "R" && [dict get $e table] eq "cell_fall"
                && [dict get $e vdd_v] eq "0.600" && [dict get $e index_1] == 40 && [dict get $e index_2] == 5.76} {
            set direct $e
        }
    }
    set hand [expr {($base + $t50) * $m60 / $m70 - $t50}]
    set errors [${S}::entry_errors [dict create R $fit] [list $direct] {0.600}]
    set e [lindex $errors 0]
    list [llength $errors] [expr {abs([dict get $e scaled] - $hand) < 1e-9}] \
        [expr {abs([dict get $e error] - abs($hand - [dict get $direct value_ps]) / max(0.05 * [dict get $direct value_ps], 2.0)) < 1e-12}]
} -result {1 1 1}

test scale-report-worst-both-orders {the report keeps the worse of two entries of one table, in either order} -body {
    set fit [${S}::load_fit R "" 0]
    set pair {}
    foreach e [::udlibtk::study::load_delays] {
        if {[dict get $e cell] eq "INVx1" && [dict get $e flavour] eq "R" && [dict get $e table] eq "cell_fall"
                && [dict get $e vdd_v] eq "0.600" && [dict get $e index_2] == 5.76 && [dict get $e index_1] in {5 40}} {
            lappend pair $e
        }
    }
    set out {}
    foreach order [list $pair [lreverse $pair]] {
        set both [lindex [${S}::entry_errors [dict create R $fit] $order {0.600}] 0]
        set each [lmap e $order {dict get [lindex [${S}::entry_errors [dict create R $fit] [list $e] {0.600}] 0] error}]
        lappend out [expr {[dict get $both error] == max([lindex $each 0], [lindex $each 1]) && [lindex $each 0] != [lindex $each 1]}]
    }
    set out
} -result {1 1}

# A damaged copy of R's fit file: one change made by a map on its text.
proc damaged_fit {name change} {
    set text [::udlibtk::read_file [${::S}::fit_path R]]
    set path [file join [scratch scale_fit_$name] scale_R.txt]
    ::udlibtk::write_atomic $path [{*}$change $text]
    return $path
}
proc cut_last {text} { return [string range $text 0 end-3] }
proc garble_value {text} { return [regsub {(model \S+ \S+ \S+ \S+ 0\.700 cell_rise )[0-9.]+} $text {\1x.5}] }
proc recount {text} { return [regsub {# end: (\d+) arcs} $text {# end: 1 arcs}] }
proc other_hash {text} { return [regsub {(# sha256 fits/anchors_R.txt )[0-9a-f]} $text {\1z}] }
proc other_ngspice {text} { return [regsub {# ngspice: [^\n]*} $text {# ngspice: ** ngspice-44 : Circuit level simulation program}] }
proc short_row {text} { return [regsub {(model \S+ \S+ \S+ \S+ 0\.600 cell_fall [^\n]*),[^,\n]+\n} $text "\\1\n"] }

foreach {name change pattern} {
    cut cut_last {*ends inside a line*}
    garbled garble_value {*is not a number*}
    count recount {*the end line counts 1 arcs*}
    hash other_hash {*expected the sha256 line of fits/anchors_R.txt*}
    short short_row {*48 values, not 49*}
    ngspice other_ngspice {*swept by another ngspice*}
} {
    test scale-fit-file-$name "a fit file with one fault ($name) fails naming it" -body [list apply {{change pattern} {
        set path [damaged_fit $change $change]
        list [catch {${::S}::load_fit R $path} message] [string match $pattern $message]
    }} $change $pattern] -result {1 1}
}

test scale-fit-file-missing {a missing fit file fails, naming what writes it} -body {
    list [catch {${S}::load_fit R [file join [scratch scale_fit_missing] none.txt]} message] [string match "*make scale-fit writes it*" $message]
} -result {1 1}

# A fixed sample of entries, integrated again: the committed model values, to their six digits.
test scale-model-values-again {a fixed sample of entries integrated again gives the committed model values} -body {
    set sample {
        R INVx1 Y A default 0.700 0 6
        R BUFx8 Y A default 0.600 3 3
        L NAND2xp5 Y B A 0.700 6 0
        SL NAND2xp5 Y A B 0.600 6 1
        SL FAx1 SN A (!B*CI) 0.600 2 2
        L AOI22xp5 Y A1 (A2*!B2*!B1) 0.700 1 5
    }
    set out {}
    foreach {flavour base output related when vdd i j} $sample {
        set cell ${base}_ASAP7_75t_$flavour
        set key [list $cell $output $related $when]
        set fit [${S}::load_fit $flavour]
        set arc ""
        foreach a [${S}::library_arcs [file join $::root liberty tt $cell.lib]] {
            if {[${S}::arc_key $a] eq $key} { set arc $a }
        }
        if {$arc eq ""} { error "no arc $key in the committed $cell" }
        set model [${S}::arc_model $arc [devices_of $flavour]]
        lassign [dict get $arc tables cell_rise] index_1 index_2
        set v [${S}::point_values $model [dict get $fit arcs $key terms] [lindex $index_1 $i] [lindex $index_2 $j] $vdd]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set committed [lindex [dict get $fit model $key $vdd $table] [expr {$i * [llength $index_2] + $j}]]
            if {[format %.6g [dict get $v $table]] ne $committed} {
                lappend out "$key $vdd $table at ($i, $j): [format %.6g [dict get $v $table]], committed $committed"
            }
        }
    }
    set out
} -result {}

cleanupTests
