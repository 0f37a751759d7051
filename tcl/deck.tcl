# deck.tcl: SPICE decks from templates with named holes (@NAME@), and the .measure lines.
# A hole left unfilled, or a value given for a hole the template lacks, is an error:
# a deck is never run with a part missing.

namespace eval ::udlibtk::deck {
    # What a point measures, in one place: for each quantity the .measure's name and its
    # text after the name. The name is the Liberty table (or pin attribute) it fills and
    # the pin, so a deck line says which table it fills. A transition is timed on the
    # output's final edge: from the last crossing of its start threshold before the output
    # first reaches the far one (the end measure), so a glitch that crosses the start
    # threshold and comes back is not part of it. Levels check that the output settled;
    # they fill no table.
    variable measures {
        cell_rise        {cell_rise_@PIN@       {trig v(@RELATED@) val=@V_TRIG@ @TRIG_EDGE@=1 td=@TD@ targ v(@PIN@) val=@V_TARG@ rise=1 td=@TD@}}
        cell_fall        {cell_fall_@PIN@       {trig v(@RELATED@) val=@V_TRIG@ @TRIG_EDGE@=1 td=@TD@ targ v(@PIN@) val=@V_TARG@ fall=1 td=@TD@}}
        rise_end         {rise_end_@PIN@        {when v(@PIN@)=@V_HIGH@ rise=1 td=@TD@}}
        fall_end         {fall_end_@PIN@        {when v(@PIN@)=@V_LOW@ fall=1 td=@TD@}}
        rise_transition  {rise_transition_@PIN@ {trig v(@PIN@) val=@V_LOW@ rise=LAST td=@TD@ to=$&rise_end_@PIN@ targ v(@PIN@) val=@V_HIGH@ rise=1 td=@TD@}}
        fall_transition  {fall_transition_@PIN@ {trig v(@PIN@) val=@V_HIGH@ fall=LAST td=@TD@ to=$&fall_end_@PIN@ targ v(@PIN@) val=@V_LOW@ fall=1 td=@TD@}}
        level_start      {level_start_@PIN@     {find v(@PIN@) at=@AT@}}
        level_turn       {level_turn_@PIN@      {find v(@PIN@) at=@AT@}}
        level_end        {level_end_@PIN@       {find v(@PIN@) at=@AT@}}
        rise_capacitance {pin_charge_rise_@PIN@ {integ i(Vin_@PIN@) from=@FROM@ to=@TO@}}
        fall_capacitance {pin_charge_fall_@PIN@ {integ i(Vin_@PIN@) from=@FROM@ to=@TO@}}
    }
}

proc ::udlibtk::deck::template {name} {
    set f [file join $::udlibtk::root templates $name]
    if {![file readable $f]} { error "udlibtk: deck template $f is missing" }
    return [::udlibtk::read_file $f]
}

# Fill the holes of a text; what names the text in errors.
proc ::udlibtk::deck::fill_text {text values what} {
    set map {}
    dict for {k v} $values {
        if {[string first @${k}@ $text] < 0} {
            error "udlibtk: $what has no hole @${k}@"
        }
        lappend map @${k}@ $v
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text hole]} {
        error "udlibtk: $what: hole $hole left unfilled"
    }
    return $text
}

proc ::udlibtk::deck::fill {name values} {
    return [fill_text [template $name] $values "template $name"]
}

# A SPICE number with enough digits that a deck's text fixes its value (12 significant).
proc ::udlibtk::deck::spice_number {x} {
    return [format %.12g $x]
}

proc ::udlibtk::deck::indices {n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out $i }
    return $out
}

# A share of VDD in percent, as volts in a deck.
proc ::udlibtk::deck::volts {vdd percent} {
    return [spice_number [expr {$vdd * $percent / 100.0}]]
}

# The supply of a deck (V, as text): the corner's, or an override. An override equal to the
# corner's VDD gives the corner's own text, so that its decks and cache keys are the corner's.
proc ::udlibtk::deck::supply_v {corner vdd_v} {
    set corner_v [dict get [::udlibtk::corners::get $corner] vdd_v]
    if {$vdd_v eq ""} { return $corner_v }
    if {![::udlibtk::ngspice::finite $vdd_v] || $vdd_v <= 0} {
        error "udlibtk: vdd_v '$vdd_v' is not a supply in volts"
    }
    if {abs($vdd_v - $corner_v) <= 1e-9} { return $corner_v }
    return [spice_number $vdd_v]
}

# The first 16 hex digits of a SHA-256: enough to tell two inputs apart in a first comment.
proc ::udlibtk::deck::short_hash {hex} {
    return [string range $hex 0 15]
}

# --- measures -----------------------------------------------------------------------------

proc ::udlibtk::deck::quantities {} {
    variable measures
    return [dict keys $measures]
}

proc ::udlibtk::deck::measure_entry {quantity} {
    variable measures
    if {![dict exists $measures $quantity]} {
        error "udlibtk: no measure for '$quantity' (known: [join [dict keys $measures] {, }])"
    }
    return [dict get $measures $quantity]
}

# The .measure name of a quantity at a pin, as written in the deck: cell_rise_Y.
proc ::udlibtk::deck::measure_name {quantity pin} {
    return [string map [list @PIN@ $pin] [lindex [measure_entry $quantity] 0]]
}

# One .measure line of the .control block.
proc ::udlibtk::deck::measure_line {quantity pin values} {
    lassign [measure_entry $quantity] name text
    set text [fill_text $text [dict merge [dict create PIN $pin] $values] "measure $quantity"]
    return "meas tran [measure_name $quantity $pin] $text"
}

# --- the characterisation deck ----------------------------------------------------------

# The deck head: everything up to the points, the same for every point of a cell and corner.
# The trapezoidal rule damped (xmu 0.4, against its 0.5) and a current tolerance of 100 pA
# (abstol, against 1 pA): FAx1's floating stack nodes, held by leakage currents of about a
# picoampere, made undamped trapezoidal steps shrink to about 1e-15 s (R tt
# B_A0CI1_from101_0_1), Gear stop on "timestep too small" (SL tt A_B0CI1_1_1), and damped
# steps alone crawl at about 1e-16 s (R tt B_A0CI0_0_2) or stop (L tt A_B1CI0_1_6), runs of
# 2026-12-23. With both, each of these finished within 1.1 times the points of the maximum
# step alone, and the measures they share with a finished run moved by at most 1e-6.
proc ::udlibtk::deck::head {cell flavour corner header logic {vdd_v ""}} {
    set c [::udlibtk::corners::get $corner]
    set vdd [supply_v $corner $vdd_v]
    if {abs([dict get $logic vdd_v] - $vdd) > 1e-9} {
        error "udlibtk: the logic of $cell was read at [dict get $logic vdd_v] V, not at the deck's $vdd V"
    }
    set rise_volts [lindex [dict get $header waveform_rise] 1]
    set fall_volts [lindex [dict get $header waveform_fall] 1]
    set count [llength $rise_volts]
    set inparams {}
    set sources {}
    foreach i [dict get $logic inputs] {
        lappend inparams "b_$i=0 s_$i=0"
        set pwl [list 0 "\{b_$i\}"]
        foreach v $rise_volts k [indices $count] {
            lappend pwl "\{tr$k\}" "\{b_$i+s_$i*[spice_number $v]\}"
        }
        foreach v $fall_volts k [indices $count] {
            lappend pwl "\{tf$k\}" "\{b_$i+s_$i*[spice_number [expr {1.0 - $v}]]\}"
        }
        lappend sources "Vin_$i $i 0 PWL([join $pwl { }])"
    }
    set tparams {}
    foreach k [indices $count] { lappend tparams "tr$k=[expr {$k + 1}]e-9" }
    foreach k [indices $count] { lappend tparams "tf$k=[expr {$k + 101}]e-9" }
    set loads {}
    foreach o [dict get $logic outputs] { lappend loads "Cload_$o $o 0 \{cl\}" }
    set models [::udlibtk::ngspice::model_file $corner]
    set subckt [string trimright [::udlibtk::netlist::subckt_text $cell $flavour] \n]
    return [fill char.sp [dict create \
        CELL $cell CORNER $corner VDD $vdd TEMP [dict get $c temp_c] \
        MODELS [file tail $models] MODELSHA [::udlibtk::sha256_file $models] \
        OSDISHA [::udlibtk::sha256_file [::udlibtk::ngspice::osdi_file]] \
        NETSHA [::udlibtk::sha256 $subckt] NGSPICE [::udlibtk::ngspice::version] \
        SUBCKT $subckt OPTIONS "xmu=0.4 abstol=1e-10" \
        INPARAMS [join $inparams " "] TPARAMS [join $tparams " "] \
        PORTS [join [::udlibtk::netlist::ports $cell $flavour] " "] \
        LOADS [join $loads \n] SOURCES [join $sources \n] POINTS "*udl:points"]]
}

# A deck of some points: the head with their blocks in place of its points marker.
proc ::udlibtk::deck::with_points {head blocks} {
    return [string map [list "*udl:points" [join $blocks \n]] $head]
}

# The .control lines of one point: set its load, state and input edges, reload, run one
# transient, measure both output edges of each output and the input's charge.
proc ::udlibtk::deck::point_block {pid header logic run load_ff timing} {
    set vdd [dict get $logic vdd_v]
    set related [dict get $run input]
    set lines [list "echo udl point $pid begin" "alterparam cl=[spice_number [expr {$load_ff * 1e-15}]]"]
    foreach i [dict get $logic inputs] {
        if {$i eq $related} {
            lappend lines "alterparam b_$i=0" "alterparam s_$i=[spice_number $vdd]"
        } else {
            lappend lines "alterparam b_$i=[spice_number [expr {[dict get $run state $i] ? $vdd : 0}]]" "alterparam s_$i=0"
        }
    }
    foreach k [indices [llength [dict get $timing rise_ps]]] {
        lappend lines "alterparam tr$k=[spice_number [expr {[dict get $timing tr0] + [lindex [dict get $timing rise_ps] $k] * 1e-12}]]"
    }
    foreach k [indices [llength [dict get $timing fall_ps]]] {
        lappend lines "alterparam tf$k=[spice_number [expr {[dict get $timing tf0] + [lindex [dict get $timing fall_ps] $k] * 1e-12}]]"
    }
    # reset removes every breakpoint, so the count limit is set again after it; delete all
    # first, so that no limit of an earlier point stands
    set tmax [spice_number [dict get $timing tmax]]
    lappend lines "reset" "delete all" "stop after [dict get $timing limit]" \
        "tran $tmax [spice_number [dict get $timing tstop]] 0 $tmax"
    set tr0 [spice_number [dict get $timing tr0]]
    set tf0 [spice_number [dict get $timing tf0]]
    # The last level is read one step before the end: ngspice's last time point may fall
    # a rounding short of tstop.
    set tend [spice_number [expr {[dict get $timing tstop] - [dict get $timing tmax]}]]
    dict for {o sense} [dict get $run outputs] {
        # First edge: the input rises; the output rises if positive unate, else falls.
        set first [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set second [expr {$first eq "rise" ? "fall" : "rise"}]
        foreach {edge input_edge td} [list $first rise $tr0 $second fall $tf0] {
            lappend lines [measure_line cell_$edge $o [dict create RELATED $related TD $td \
                V_TRIG [volts $vdd [dict get $header in_${input_edge}_pct]] TRIG_EDGE $input_edge \
                V_TARG [volts $vdd [dict get $header out_${edge}_pct]]]]
            set slew [dict create TD $td V_LOW [volts $vdd [dict get $header slew_lo_${edge}_pct]] \
                V_HIGH [volts $vdd [dict get $header slew_hi_${edge}_pct]]]
            lappend lines [measure_line ${edge}_end $o [dict remove $slew [expr {$edge eq "rise" ? "V_LOW" : "V_HIGH"}]]]
            lappend lines [measure_line ${edge}_transition $o $slew]
        }
        lappend lines [measure_line level_start $o [dict create AT $tr0]] \
            [measure_line level_turn $o [dict create AT $tf0]] \
            [measure_line level_end $o [dict create AT $tend]]
    }
    lappend lines [measure_line rise_capacitance $related [dict create FROM $tr0 TO $tf0]] \
        [measure_line fall_capacitance $related [dict create FROM $tf0 TO $tend]] \
        "echo udl point $pid end" "destroy all"
    return [join $lines \n]
}

# --- what the decks depend on -----------------------------------------------------------

# The deck inputs of a cell at a corner, each as a name and a short text that changes when
# the input does: ngspice's version, the corner, the model and OSDI files, the netlist, the
# templates, the header and index sources, the step settings, and last a digest of every
# point's key. The keys cover the code that writes deck text too, which no other item does.
proc ::udlibtk::deck::inputs {job points} {
    set cell [dict get $job cell]
    set flavour [dict get $job flavour]
    set models [::udlibtk::ngspice::model_file [dict get $job corner]]
    set osdi [::udlibtk::ngspice::osdi_file]
    set out [dict create]
    regexp {ngspice-\S+} [::udlibtk::ngspice::version] version
    dict set out ngspice $version
    set c [::udlibtk::corners::get [dict get $job corner]]
    dict set out corner "[dict get $c name] [dict get $job vdd_v] V [dict get $c temp_c] C"
    dict set out models "[file tail $models] [short_hash [::udlibtk::sha256_file $models]]"
    dict set out osdi "[file tail $osdi] [short_hash [::udlibtk::sha256_file $osdi]]"
    dict set out netlist "[file tail [::udlibtk::netlist::kit_file $flavour]] $cell\
        [short_hash [::udlibtk::sha256 [::udlibtk::netlist::subckt_text $cell $flavour]]]"
    set templates {}
    foreach t {char.sp logic.sp} { lappend templates $t [short_hash [::udlibtk::sha256 [template $t]]] }
    dict set out templates [join $templates " "]
    set header [dict get $job header]
    dict set out header "[file tail [dict get $header file]] [short_hash [::udlibtk::sha256_file [dict get $header file]]]"
    dict set out index "[file tail [dict get $job index_source]] [short_hash [::udlibtk::sha256_file [dict get $job index_source]]]"
    dict set out steps [dict get $job settings]
    set keys [lmap p $points {dict get $p key}]
    dict set out decks "[llength $points] points [short_hash [::udlibtk::sha256 [join $keys \n]]]"
    return $out
}
