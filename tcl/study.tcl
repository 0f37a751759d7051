# study.tcl: the textbook study report, reports/textbook.md, from the committed fits and runs.
#
# Nothing here simulates. The device fits (fits/devices.txt, make fits) give the equation's
# side; the direct ngspice delays (fits/study_delays.txt, make study-runs) give the other. The
# report is arithmetic on those two files, so make study gives the same bytes wherever it runs.

namespace eval ::udlibtk::study {
    variable flavours {R L SL}
    # The grid point where the load term dominates: fastest input, largest load (positions 1, 7)
    # and where the input slew does: slowest input, smallest load (positions 7, 1).
    variable small_ps 2.0
    variable report_path [file join $::udlibtk::root reports textbook.md]
}

# --- the committed data -------------------------------------------------------------------

# Entries as a dict keyed {cell flavour related_pin table vdd index_1 index_2} -> ps, default
# groups and the NAND2's own arcs only (the study's arcs have no other group).
proc ::udlibtk::study::by_key {entries} {
    set out [dict create]
    foreach e $entries {
        dict with e {}
        dict set out [list $cell $flavour $related_pin $table $vdd_v $index_1 $index_2] $value_ps
    }
    return $out
}

proc ::udlibtk::study::value {data cell flavour related table vdd_v index_1 index_2} {
    set key [list $cell $flavour $related $table $vdd_v $index_1 $index_2]
    if {![dict exists $data $key]} {
        error "udlibtk study: fits/study_delays.txt has no entry $key"
    }
    return [dict get $data $key]
}

# The index values of a cell's runs, sorted, per axis.
proc ::udlibtk::study::axes {entries cell} {
    set one {}
    set two {}
    foreach e $entries {
        if {[dict get $e cell] ne $cell} { continue }
        lappend one [dict get $e index_1]
        lappend two [dict get $e index_2]
    }
    return [list [lsort -real -unique $one] [lsort -real -unique $two]]
}

# The device that drives an output edge: nfets pull down, pfets pull up.
proc ::udlibtk::study::polarity {table} {
    if {$table in {cell_fall fall_transition}} { return n }
    return p
}

# The arcs of the study: {cell related_pin label}
proc ::udlibtk::study::arcs {} {
    return {{INVx1 A INVx1} {NAND2xp5 A {NAND2xp5 A (bottom nfet)}} {NAND2xp5 B {NAND2xp5 B (top nfet)}}
        {BUFx8 A {BUFx8 (second stage)}}}
}

# The parameters of a model card in a model file, as a dict, lower case. Lines after the
# .model line up to the next .model: "+ name = value" pairs and comments.
proc ::udlibtk::study::card {path name} {
    set out [dict create]
    set inside 0
    foreach line [split [::udlibtk::read_file $path] \n] {
        if {[regexp -nocase {^\.model\s+(\S+)} $line -> model]} {
            set inside [expr {[string tolower $model] eq $name}]
        }
        if {!$inside || [string index [string trim $line] 0] eq "*"} { continue }
        foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $line] {
            dict set out [string tolower $key] $value
        }
    }
    if {[dict size $out] == 0} { error "udlibtk study: $path has no model card $name" }
    return $out
}

# The names of the parameters whose values differ between two cards
proc ::udlibtk::study::card_differences {path first second} {
    set a [card $path $first]
    set b [card $path $second]
    set out {}
    foreach key [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $a $key] || ![dict exists $b $key] || [dict get $a $key] ne [dict get $b $key]} {
            lappend out $key
        }
    }
    return $out
}

# --- measures -----------------------------------------------------------------------------

# d ln D / d ln VDD from the runs at VDD 0.665 and 0.735 V, centred on 0.70 V
proc ::udlibtk::study::measured_supply {data cell flavour related table index_1 index_2} {
    set low [value $data $cell $flavour $related $table 0.665 $index_1 $index_2]
    set high [value $data $cell $flavour $related $table 0.735 $index_1 $index_2]
    if {$low <= 0 || $high <= 0} { return "" }
    return [expr {log($high / $low) / log(0.735 / 0.665)}]
}

# d ln D / d ln VDD of D = k C VDD / I_eff from I_eff at 0.665 and 0.735 V, centred on 0.70 V
proc ::udlibtk::study::secant_supply {ieff_low ieff_high} {
    return [expr {1.0 - log($ieff_high / $ieff_low) / log(0.735 / 0.665)}]
}

proc ::udlibtk::study::swept_ieff {flavour polarity vdd_v} {
    return [dict get [::udlibtk::device::ieff_of $flavour $polarity $vdd_v] i_eff]
}

proc ::udlibtk::study::percent {a b} {
    return [expr {100.0 * ($a - $b) / abs($b)}]
}

proc ::udlibtk::study::fmt {x {digits 3}} {
    if {$x eq ""} { return "n/a" }
    return [format %.${digits}f $x]
}

# Per entry of a table, D(V)/D(0.70) at each V; an entry under small_ps at any of them is left out.
# Returns {ratios_by_v left_out}.
proc ::udlibtk::study::ratios {data cell flavour related table axes supplies} {
    variable small_ps
    lassign $axes one two
    set by_v [dict create]
    set left_out 0
    foreach i1 $one {
        foreach i2 $two {
            set values [lmap v [concat 0.700 $supplies] {value $data $cell $flavour $related $table $v $i1 $i2}]
            if {[::tcl::mathfunc::min {*}$values] < $small_ps} { incr left_out; continue }
            foreach v $supplies d [lrange $values 1 end] {
                dict lappend by_v $v [expr {$d / [lindex $values 0]}]
            }
        }
    }
    return [list $by_v $left_out]
}

# Entries of a table that change sign across the supplies, and left-out entries (under small_ps
# at some supply) that move more than 2 ps from their 0.70 V value: {signs moved}
proc ::udlibtk::study::small_entries {data cell flavour related table axes supplies} {
    variable small_ps
    lassign $axes one two
    set signs 0
    set moved 0
    foreach i1 $one {
        foreach i2 $two {
            set values [lmap v $supplies {value $data $cell $flavour $related $table $v $i1 $i2}]
            set low [::tcl::mathfunc::min {*}$values]
            set high [::tcl::mathfunc::max {*}$values]
            if {$low < 0 && $high > 0} { incr signs }
            if {$low < $small_ps} {
                set base [value $data $cell $flavour $related $table 0.700 $i1 $i2]
                if {[::tcl::mathfunc::max {*}[lmap d $values {expr {abs($d - $base)}}]] > 2.0} { incr moved }
            }
        }
    }
    return [list $signs $moved]
}

# The spread of a list of ratios: greatest over least, less one, in percent
proc ::udlibtk::study::spread {values} {
    set low [::tcl::mathfunc::min {*}$values]
    set high [::tcl::mathfunc::max {*}$values]
    return [expr {100.0 * ($high / $low - 1.0)}]
}

# The two terms of the equation at a supply for one device: the load term V / I_eff(V) and the
# slew term h = Vt / V, each over its value at 0.70 V.
proc ::udlibtk::study::terms {fit vdd_v} {
    set load [expr {($vdd_v / [::udlibtk::delay::ieff $fit $vdd_v]) / (0.70 / [::udlibtk::delay::ieff $fit 0.70])}]
    set slew [expr {[::udlibtk::delay::slew_share $fit $vdd_v] / [::udlibtk::delay::slew_share $fit 0.70]}]
    return [list $load $slew]
}

# Per entry, D(V) = a L(V) + b H(V) fitted by least squares over the six supplies; returns the
# worst relative residual in percent over the table's entries.
proc ::udlibtk::study::two_term_residual {data cell flavour related table axes fit supplies} {
    variable small_ps
    lassign $axes one two
    set worst 0.0
    foreach i1 $one {
        foreach i2 $two {
            if {[::tcl::mathfunc::min {*}[lmap v $supplies {value $data $cell $flavour $related $table $v $i1 $i2}]] < $small_ps} { continue }
            set sll 0.0; set slh 0.0; set shh 0.0; set sld 0.0; set shd 0.0
            set rows {}
            foreach v $supplies {
                lassign [terms $fit $v] l h
                set d [value $data $cell $flavour $related $table $v $i1 $i2]
                lappend rows [list $l $h $d]
                set sll [expr {$sll + $l * $l}]; set slh [expr {$slh + $l * $h}]; set shh [expr {$shh + $h * $h}]
                set sld [expr {$sld + $l * $d}]; set shd [expr {$shd + $h * $d}]
            }
            set det [expr {$sll * $shh - $slh * $slh}]
            if {abs($det) < 1e-300} { error "udlibtk study: $cell $flavour $table: the two terms are not independent" }
            set a [expr {($sld * $shh - $shd * $slh) / $det}]
            set b [expr {($sll * $shd - $slh * $sld) / $det}]
            foreach row $rows {
                lassign $row l h d
                set worst [expr {max($worst, abs(($a * $l + $b * $h - $d) / $d) * 100.0)}]
            }
        }
    }
    return $worst
}

# --- the report ---------------------------------------------------------------------------

proc ::udlibtk::study::header_lines {devices_path delays_path} {
    return [list \
        "<!-- Generated by make study (tcl/study.tcl) from fits/devices.txt and fits/study_delays.txt; do not edit. -->" \
        "" \
        "# The textbook study: device fits, the delay equation and the NAND2 stack" \
        "" \
        "Made by \`make study\` from two committed files, with no simulation:" \
        "" \
        "| file | made by | SHA-256 |" \
        "|---|---|---|" \
        "| \`fits/devices.txt\` | \`make fits\` (ngspice DC sweeps, \`templates/iv.sp\`) | [string range [::udlibtk::sha256_file $devices_path] 0 15] |" \
        "| \`fits/study_delays.txt\` | \`make study-runs\` (ngspice transients, [lindex [regexp -inline -line {^# commit: (.*)$} [::udlibtk::read_file $delays_path]] 1]) | [string range [::udlibtk::sha256_file $delays_path] 0 15] |" \
        "" \
        "The textbook is *Fundamentals of Modern VLSI Devices* (Taur and Ning, second edition). The" \
        "project's copy ends at the start of Section 3.2.2, so the relations of Section 5.3 (Sensitivity" \
        "of CMOS Delay to Device Parameters) are known here by their titles; each is stated below in" \
        "the form used, worked out from the drain-current form of \`tcl/device.tcl\`, and no figure is" \
        "taken from the book." \
        ""]
}

proc ::udlibtk::study::temp_of {corner} {
    return [format %g [dict get [::udlibtk::corners::get $corner] temp_c]]
}

proc ::udlibtk::study::fit_section {} {
    variable flavours
    set out [list "## Device fits" "" \
        "One device of each flavour and polarity at the cells' fin count and length. Each corner's" \
        "threshold is at that corner's own temperature, so SS and FF mix process with temperature;" \
        "the other columns are TT's." \
        "The threshold is the linear extrapolation at the greatest transconductance at Vds = 50 mV" \
        "(Section 3.1.2); the other parameters are least-squares fits of the velocity-saturation" \
        "form over the swept range, with the residual (RMS relative error) of each. The biased" \
        "sweeps move no threshold: the kit's BSIM-CMG cards give m - 1 of about 3e-7 per volt of" \
        "source-to-body bias, so the body effect of Section 3.1.4 is absent from these devices, and" \
        "the NAND2 relation below keeps only its raised source. The form is the velocity-saturation" \
        "current with a mobility-degradation term 1 / (1 + theta Vov), which the fit needed to meet" \
        "its 10% residual limit; n shapes the smooth turn-on at threshold and is not the subthreshold" \
        "slope. An EcL of 100 V is the search's bound: the pfets' current shows no velocity" \
        "saturation that the mobility term does not already take." "" \
        "| device | Vt (mV) TT, [temp_of tt] C | Vt SS, [temp_of ss] C | Vt FF, [temp_of ff] C | DIBL (mV/V) | m | n | theta (1/V) | k (mA/V2) | EcL (V) | residual |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach polarity {n p} {
        foreach flavour $flavours {
            set fit [::udlibtk::device::fit_of $flavour $polarity tt]
            set row [list [::udlibtk::device::model_name $flavour $polarity] [fmt [expr {1000 * [dict get $fit vt_v]}] 1]]
            foreach corner {ss ff} {
                lappend row [fmt [expr {1000 * [dict get [::udlibtk::device::fit_of $flavour $polarity $corner] vt_v]}] 1]
            }
            lappend row [fmt [expr {1000 * [dict get $fit dibl]}] 1] [fmt [dict get $fit m] 3] [fmt [dict get $fit n] 3] \
                [fmt [dict get $fit theta_per_v] 3] \
                [fmt [expr {1000 * [dict get $fit k_a_per_v2]}] 3] [fmt [dict get $fit ecl_v] 2] "[fmt [dict get $fit residual_pct] 2]%"
            lappend out "| [join $row { | }] |"
        }
    }
    return [concat $out [list ""]]
}

# The sweeps' own I_eff against the review probe's figures (uA per fin)
proc ::udlibtk::study::ieff_section {} {
    variable flavours
    set probe {
        n {R {8.66 16.98 22.99} L {12.66 22.16 28.67} SL {17.06 27.20 33.74}}
        p {R {6.54 13.62 18.93} L {9.49 17.61 23.50} SL {12.98 21.98 28.27}}
    }
    set out [list "## I_eff against the review probe" "" \
        "I_eff = (I_H + I_L)/2 with I_H = Ids(Vgs = VDD, Vds = VDD/2) and I_L = Ids(Vgs = VDD/2," \
        "Vds = VDD), read from the sweeps (not the fit), in uA per fin, beside the figures of the" \
        "design review's probe, which used the same definition. The last column is the fit's own" \
        "I_eff (what the delay equation uses) against the sweeps'." "" \
        "| device | VDD (V) | this study | probe | difference | the fit's I_eff |" "|---|---|---|---|---|---|"]
    set worst 0.0
    set fit_worst 0.0
    foreach polarity {n p} {
        foreach flavour $flavours {
            foreach v {0.55 0.70 0.80} theirs [dict get $probe $polarity $flavour] {
                set ours [dict get [::udlibtk::device::ieff_of $flavour $polarity $v] i_eff]
                set d [percent $ours $theirs]
                set worst [expr {max($worst, abs($d))}]
                set fit [::udlibtk::device::fit_of $flavour $polarity tt]
                set fitted [expr {[::udlibtk::delay::ieff $fit $v] * 1e6 / $::udlibtk::device::nfin}]
                set fit_worst [expr {max($fit_worst, abs([percent $fitted $ours]))}]
                lappend out "| [::udlibtk::device::model_name $flavour $polarity] | $v | [fmt $ours 2] | $theirs | [fmt $d 2]% | [fmt [percent $fitted $ours] 1]% |"
            }
        }
    }
    lappend out "" "The largest difference from the probe is [fmt $worst 2]%, within the 3% the study allows" \
        "without a reason. The fit's I_eff departs from the sweeps' by up to [fmt $fit_worst 1]%, more at" \
        "higher VDD and more for the pfets; the equation's figures below carry that error." ""
    return $out
}

# The relations beside ngspice, one row each: {flavour relation equation swept ngspice kind},
# where equation is the fitted form's, swept the same relation on the sweeps' own I_eff, and
# kind says whether departures are differences (exponents) or percent (ratios).
proc ::udlibtk::study::relation_rows {data entries} {
    variable flavours
    set rows {}
    foreach flavour $flavours {
        foreach arc [arcs] {
            lassign $arc cell related label
            lassign [axes $entries $cell] one two
            foreach table {cell_fall cell_rise} {
                set polarity [polarity $table]
                set fit [::udlibtk::device::fit_of $flavour $polarity tt]
                set measured [measured_supply $data $cell $flavour $related $table [lindex $one 0] [lindex $two end]]
                if {$cell eq "NAND2xp5" && $table eq "cell_fall"} {
                    # The stack's own I_eff, the switching input's device as the netlist has it
                    set switching [expr {$related eq "A" ? "bottom" : "top"}]
                    set equation [secant_supply [::udlibtk::delay::nand2_ieff $fit 0.665 $switching] \
                        [::udlibtk::delay::nand2_ieff $fit 0.735 $switching]]
                    set swept ""
                    set name "d ln D / d ln VDD, $label $table (the stack's I_eff, centred difference)"
                } else {
                    set equation [::udlibtk::delay::supply_sensitivity $fit 0.70]
                    set swept [secant_supply [swept_ieff $flavour $polarity 0.665] [swept_ieff $flavour $polarity 0.735]]
                    set name "d ln D / d ln VDD, $label $table"
                }
                lappend rows [list $flavour $name $equation $swept $measured abs]
            }
        }
        # Three flavours: delay against R's at one load, fast input
        if {$flavour ne "R"} {
            lassign [axes $entries INVx1] one two
            foreach table {cell_fall cell_rise} {
                set polarity [polarity $table]
                set fit [::udlibtk::device::fit_of $flavour $polarity tt]
                set fit_r [::udlibtk::device::fit_of R $polarity tt]
                set measured [expr {[value $data INVx1 $flavour A $table 0.700 [lindex $one 0] [lindex $two end]] /
                    [value $data INVx1 R A $table 0.700 [lindex $one 0] [lindex $two end]]}]
                set equation [expr {[::udlibtk::delay::ieff $fit_r 0.70] / [::udlibtk::delay::ieff $fit 0.70]}]
                set swept [expr {[swept_ieff R $polarity 0.70] / [swept_ieff $flavour $polarity 0.70]}]
                lappend rows [list $flavour "INVx1 $table, $flavour over R at 0.70 V" $equation $swept $measured pct]
                # The same from R's closed-form d tau / d Vt, to first order in the threshold step
                set per_v [expr {[::udlibtk::delay::threshold_sensitivity $fit_r 0.70 1e-15] / [::udlibtk::delay::tau $fit_r 0.70 1e-15]}]
                set linear [expr {1.0 + $per_v * ([dict get $fit vt_v] - [dict get $fit_r vt_v])}]
                lappend rows [list $flavour "INVx1 $table, $flavour over R, from R's d tau / d Vt to first order" \
                    $linear "" $measured pct]
            }
        }
        # The NAND2 stack: top input against bottom
        set fit [::udlibtk::device::fit_of $flavour n tt]
        lassign [axes $entries NAND2xp5] one two
        set measured [expr {[value $data NAND2xp5 $flavour B cell_fall 0.700 [lindex $one 0] [lindex $two end]] /
            [value $data NAND2xp5 $flavour A cell_fall 0.700 [lindex $one 0] [lindex $two end]]}]
        lappend rows [list $flavour "NAND2xp5 cell_fall, top (B) over bottom (A) at 0.70 V" \
            [::udlibtk::delay::nand2_fall_ratio $fit 0.70] "" $measured pct]
    }
    return $rows
}

proc ::udlibtk::study::departure {measured reference kind} {
    if {$measured eq "" || $reference eq ""} { return "n/a" }
    if {$kind eq "pct"} { return "[fmt [percent $measured $reference] 1]%" }
    return [fmt [expr {$measured - $reference}] 3]
}

proc ::udlibtk::study::relation_section {data entries} {
    set out [list "## The relations beside ngspice" "" \
        "The delay equation is the CV/I form of Section 5.3.1: D = k C VDD / I_eff, with I_eff from" \
        "the fit. Its supply sensitivity d ln D / d ln VDD (Section 5.3.3) is taken in closed form" \
        "from the fit and set beside the runs at 0.665 and 0.735 V, centred on 0.70 V. The three" \
        "flavours act as three thresholds at one size and load: the equation gives a flavour's delay" \
        "over R's as I_eff(R) / I_eff(flavour), and R's closed-form d tau / d Vt (Section 5.3.3) gives" \
        "it to first order in the threshold step. The NAND2 of Section 5.3.5 is two series nfets, the" \
        "upper one with its source raised and its threshold raised by the body effect; the stack" \
        "current is solved from the fit, and the predicted fall delay with the top input switching" \
        "over the bottom is the inverse ratio of the stack's I_eff; the NAND2's fall exponents come from" \
        "the stack's I_eff too. Each row is at the grid point where" \
        "the load term dominates (fastest input slew, largest load of the run's 3 x 3 points)." "" \
        "| flavour | relation | equation (fit) | on the sweeps' I_eff | ngspice | ngspice against the equation | ngspice against the sweeps |" \
        "|---|---|---|---|---|---|---|"]
    foreach row [relation_rows $data $entries] {
        lassign $row flavour relation equation swept measured kind
        lappend out "| $flavour | $relation | [fmt $equation 3] | [fmt $swept 3] | [fmt $measured 3] | [departure $measured $equation $kind] | [departure $measured $swept $kind] |"
    }
    set model [::udlibtk::ngspice::model_file tt]
    lappend out "" \
        "An exponent's departure is the difference of the two; a ratio's is in percent of the relation's." \
        "The column on the sweeps' I_eff takes the same relation with I_eff read from the DC sweeps" \
        "(at 0.665 and 0.735 V for an exponent), so the fit's own error drops out of it; n/a marks" \
        "a relation the sweeps cannot give (the NAND2 stack, the first-order threshold step)." \
        "The three flavours are not three thresholds alone: the TT cards of nmos_rvt and nmos_slvt" \
        "differ in [join [card_differences $model nmos_rvt nmos_slvt] {, }], and those of" \
        "pmos_rvt and pmos_slvt in [join [card_differences $model pmos_rvt pmos_slvt] {, }]; the" \
        "flavour rows carry those differences too. No run with the threshold alone changed was made." ""
    return $out
}

# DR-17 and DR-18: the spread of D(V)/D(0.70) per table, and what the two terms leave
proc ::udlibtk::study::spread_section {data entries} {
    variable flavours
    variable small_ps
    set supplies {0.550 0.600 0.665 0.700 0.735 0.800}
    set out [list "## What scaling must capture" "" \
        "For each table, D(V)/D(0.70) over its 3 x 3 run points, at 0.55, 0.60 and 0.80 V. One factor" \
        "per table can meet 5% only where the spread (greatest over least, less one) is at most" \
        "1.05 / 0.95 - 1 = 10.5%; the 2 ps floor of the tolerance is not counted here." \
        "The last column fits each entry with two terms of the equation over the six supplies," \
        "D(V) = a L(V) + b H(V), where L is the load term V / I_eff(V) and H the input-slew term" \
        "Vt / V, both from the switching device's fit, and gives the worst relative residual: what" \
        "the two terms leave unexplained. It is a fit on the points it is judged on, so it is a" \
        "measure of the form, not a check of scaling. An entry under $small_ps ps at any supply (a" \
        "slow input that lets the output cross first) is left out of the spread and counted; the last" \
        "two columns count the entries whose sign changes between 0.55 and 0.80 V, and the left-out" \
        "entries that move by more than 2 ps from their 0.70 V value at some supply, which a scale" \
        "factor cannot follow either. \"Not ruled out\" means only that the nine run points allow one" \
        "factor; the table's other entries were not run." "" \
        "| cell | flavour | table | spread 0.55 V | spread 0.60 V | spread 0.80 V | one factor | two-term residual | left out | sign changes | left out, moving past 2 ps |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach arc [arcs] {
        lassign $arc cell related label
        set axes [axes $entries $cell]
        foreach flavour $flavours {
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                lassign [ratios $data $cell $flavour $related $table $axes {0.550 0.600 0.800}] by_v left_out
                set spreads [lmap v {0.550 0.600 0.800} {spread [dict get $by_v $v]}]
                set one_factor [expr {[::tcl::mathfunc::max {*}$spreads] > 100.0 * (1.05 / 0.95 - 1.0) ? "cannot" : "not ruled out"}]
                lassign [small_entries $data $cell $flavour $related $table $axes {0.550 0.600 0.700 0.800}] signs moved
                set fit [::udlibtk::device::fit_of $flavour [polarity $table] tt]
                set residual [two_term_residual $data $cell $flavour $related $table $axes $fit $supplies]
                lappend out "| $label | $flavour | $table | [join [lmap s $spreads {format %.1f%% $s}] { | }] | $one_factor | [fmt $residual 1]% | $left_out | $signs | $moved |"
            }
        }
    }
    return [concat $out [list ""]]
}

proc ::udlibtk::study::report_text {{devices_path ""} {delays_path ""}} {
    if {$devices_path eq ""} { set devices_path [file join $::udlibtk::root fits devices.txt] }
    if {$delays_path eq ""} { set delays_path [default_path] }
    ::udlibtk::device::load_fits $devices_path
    set entries [load_delays $delays_path]
    set data [by_key $entries]
    set lines [concat [header_lines $devices_path $delays_path] [fit_section] [ieff_section] \
        [relation_section $data $entries] [spread_section $data $entries]]
    return "[join $lines \n]\n"
}

proc ::udlibtk::study::write_report {{path ""}} {
    variable report_path
    if {$path eq ""} { set path $report_path }
    ::udlibtk::write_atomic $path [report_text]
    return $path
}
