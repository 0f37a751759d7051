# delay.test: the CV/I delay equation, its sensitivities and the NAND2 stack, on synthetic fits
# and on the committed fits at tt.
source [file join [file dirname [info script]] common.tcl]

# Synthetic fits: an nfet whose I_H end is velocity-saturated at both VDDs, and one whose I_H
# end at 0.7 V is below Vdsat, so both regions of the drain-current form are differentiated.
set ::fit_saturated {vt_v 0.25 dibl 0.05 m 1.2 n 1.3 k_a_per_v2 2e-4 ecl_v 0.6}
set ::fit_linear {vt_v 0.22 dibl 0.03 m 1.1 n 1.25 k_a_per_v2 1.5e-4 ecl_v 1.2}
set ::vdds_v {0.5 0.7}

# The same two with the mobility term and a temperature: kT/q at 100 C and at 0 C
set ::fit_mobility_saturated [dict merge $::fit_saturated {theta_per_v 1.5 temp_c 100}]
set ::fit_mobility_linear [dict merge $::fit_linear {theta_per_v 0.8 temp_c 0}]

# committed fits
set ::committed_vdds_v {0.55 0.70 0.80}
proc committed_fits {} {
    set out [dict create]
    foreach polarity {n p} {
        foreach flavour {R L SL} {
            dict set out [::udlibtk::device::model_name $flavour $polarity] [::udlibtk::device::fit_of $flavour $polarity tt]
        }
    }
    return $out
}

# Central differences at a step of 1e-5 (relative in VDD, absolute in volts of vt_v) agree with
# the closed forms to about 1e-9 on these fits and to 4e-9 on the committed ones; 1e-6 leaves
# room and still catches a wrong term.
set ::step 1e-5
set ::tolerance 1e-6

proc relative_error {value reference} {
    return [expr {abs($value - $reference) / abs($reference)}]
}

proc supply_difference {fit vdd_v} {
    set up_v [expr {$vdd_v * (1.0 + $::step)}]
    set down_v [expr {$vdd_v * (1.0 - $::step)}]
    set up [::udlibtk::delay::tau $fit $up_v 1e-15]
    set down [::udlibtk::delay::tau $fit $down_v 1e-15]
    return [expr {(log($up) - log($down)) / (log($up_v) - log($down_v))}]
}

proc threshold_difference {fit vdd_v c_f} {
    set vt_v [dict get $fit vt_v]
    set up [::udlibtk::delay::tau [dict replace $fit vt_v [expr {$vt_v + $::step}]] $vdd_v $c_f]
    set down [::udlibtk::delay::tau [dict replace $fit vt_v [expr {$vt_v - $::step}]] $vdd_v $c_f]
    return [expr {($up - $down) / (2.0 * $::step)}]
}

# Each fit and VDD whose closed form misses its central difference: {fit vdd relative_error}.
# fits is a dict of name and fit.
proc misses_over {fits vdds_v closed difference args} {
    set out {}
    dict for {name fit} $fits {
        foreach vdd_v $vdds_v {
            set exact [{*}$closed $fit $vdd_v {*}$args]
            set error [relative_error $exact [{*}$difference $fit $vdd_v {*}$args]]
            if {$error > $::tolerance} { lappend out [list $name $vdd_v $error] }
        }
    }
    return $out
}

proc misses {closed difference args} {
    set fits [dict create fit_saturated $::fit_saturated fit_linear $::fit_linear]
    return [misses_over $fits $::vdds_v $closed $difference {*}$args]
}

proc mobility_misses {closed difference args} {
    set fits [dict create fit_mobility_saturated $::fit_mobility_saturated fit_mobility_linear $::fit_mobility_linear]
    return [misses_over $fits $::vdds_v $closed $difference {*}$args]
}

proc committed_misses {closed difference args} {
    return [misses_over [committed_fits] $::committed_vdds_v $closed $difference {*}$args]
}

# Each point {vgs vds} whose slopes of Ids miss central differences: {vgs vds slope relative_error}
proc slope_misses {fit points} {
    set h $::step
    set out {}
    foreach {vgs_v vds_v} $points {
        set slope [::udlibtk::delay::slopes $fit $vgs_v $vds_v]
        set by_vgs [expr {([::udlibtk::device::ids $fit [expr {$vgs_v + $h}] $vds_v] - [::udlibtk::device::ids $fit [expr {$vgs_v - $h}] $vds_v]) / (2.0 * $h)}]
        set by_vds [expr {([::udlibtk::device::ids $fit $vgs_v [expr {$vds_v + $h}]] - [::udlibtk::device::ids $fit $vgs_v [expr {$vds_v - $h}]]) / (2.0 * $h)}]
        foreach key {vgs vds} reference [list $by_vgs $by_vds] {
            set error [relative_error [dict get $slope $key] $reference]
            if {$error > $::tolerance} { lappend out [list $vgs_v $vds_v $key $error] }
        }
    }
    return $out
}

# Planted: supply_sensitivity with the chain factor 1/2 left off I_H's drain slope
proc planted_supply_sensitivity {fit vdd_v} {
    set half_v [expr {$vdd_v / 2.0}]
    lassign [::udlibtk::delay::ends $fit $vdd_v] i_h i_l
    set high [::udlibtk::delay::slopes $fit $vdd_v $half_v]
    set low [::udlibtk::delay::slopes $fit $half_v $vdd_v]
    set di_h [expr {[dict get $high vgs] + [dict get $high vds]}]
    set di_l [expr {[dict get $low vgs] / 2.0 + [dict get $low vds]}]
    return [expr {1.0 - $vdd_v * ($di_h + $di_l) / ($i_h + $i_l)}]
}

# Planted: threshold_sensitivity with the overdrive's slope taken as 1, as above threshold
proc planted_threshold_sensitivity {fit vdd_v c_f} {
    set tau_s [::udlibtk::delay::tau $fit $vdd_v $c_f]
    set m [dict get $fit m]
    set ecl [dict get $fit ecl_v]
    set half_v [expr {$vdd_v / 2.0}]
    set sum 0.0
    set currents 0.0
    foreach {vgs_v vds_v} [list $vdd_v $half_v $half_v $vdd_v] {
        set vov [::udlibtk::device::overdrive $fit $vgs_v $vds_v 0.0]
        set vdsat [expr {(2.0 * $vov / $m) / (1.0 + sqrt(1.0 + 2.0 * $vov / ($m * $ecl)))}]
        set v [expr {min($vds_v, $vdsat)}]
        set sum [expr {$sum - [dict get $fit k_a_per_v2] * $v / (1.0 + $v / $ecl)}]
        set currents [expr {$currents + [::udlibtk::device::ids $fit $vgs_v $vds_v]}]
    }
    return [expr {-$tau_s * $sum / $currents}]
}

# Planted: supply_sensitivity with the slopes of the earlier form, without the mobility term
# and with kT/q at 25 C
proc planted_mobility_supply_sensitivity {fit vdd_v} {
    set half_v [expr {$vdd_v / 2.0}]
    lassign [::udlibtk::delay::ends $fit $vdd_v] i_h i_l
    set earlier [dict remove $fit theta_per_v temp_c]
    set high [::udlibtk::delay::slopes $earlier $vdd_v $half_v]
    set low [::udlibtk::delay::slopes $earlier $half_v $vdd_v]
    set di_h [expr {[dict get $high vgs] + [dict get $high vds] / 2.0}]
    set di_l [expr {[dict get $low vgs] / 2.0 + [dict get $low vds]}]
    return [expr {1.0 - $vdd_v * ($di_h + $di_l) / ($i_h + $i_l)}]
}

# --- delay equation ---------------------------------------------------------------------

test delay-ieff-by-hand {I_eff at 0.7 V is the mean of Ids(0.7, 0.35) and Ids(0.35, 0.7)} -body {
    set fit $::fit_saturated
    # I_H = Ids(0.7, 0.35) = 1.1509972371774719e-5 A, I_L = Ids(0.35, 0.7) = 1.437412470384775e-6 A
    # I_eff = (1.1509972371774719e-5 + 1.437412470384775e-6) / 2 = 6.473692421079747e-6 A
    list [expr {[relative_error [::udlibtk::device::ids $fit 0.7 0.35] 1.1509972371774719e-5] < 1e-12}] \
        [expr {[relative_error [::udlibtk::device::ids $fit 0.35 0.7] 1.437412470384775e-6] < 1e-12}] \
        [expr {[relative_error [::udlibtk::delay::ieff $fit 0.7] 6.473692421079747e-6] < 1e-12}]
} -result {1 1 1}

test delay-ieff-regions {the two fits put I_H in saturation and in the linear region at 0.7 V} -body {
    lmap fit [list $::fit_saturated $::fit_linear] {
        set vov [::udlibtk::device::overdrive $fit 0.7 0.35 0.0]
        set m [dict get $fit m]
        set ecl [dict get $fit ecl_v]
        expr {0.35 < (2.0 * $vov / $m) / (1.0 + sqrt(1.0 + 2.0 * $vov / ($m * $ecl))) ? "linear" : "saturated"}
    }
} -result {saturated linear}

test delay-tau-load {tau doubles exactly when C doubles, and k defaults to 1/2} -body {
    set out {}
    foreach vdd_v $::vdds_v {
        set tau_s [::udlibtk::delay::tau $::fit_saturated $vdd_v 0.5e-15]
        lappend out [expr {[::udlibtk::delay::tau $::fit_saturated $vdd_v 1e-15] == 2.0 * $tau_s}] \
            [expr {[::udlibtk::delay::tau $::fit_saturated $vdd_v 0.5e-15 1.0] == 2.0 * $tau_s}]
    }
    set out
} -result {1 1 1 1}

test delay-tau-supply {tau is k C VDD / I_eff, and goes between two VDDs as VDD / I_eff} -body {
    set fit $::fit_linear
    set ratio [expr {[::udlibtk::delay::tau $fit 0.7 1e-15] / [::udlibtk::delay::tau $fit 0.5 1e-15]}]
    set expected [expr {(0.7 / [::udlibtk::delay::ieff $fit 0.7]) / (0.5 / [::udlibtk::delay::ieff $fit 0.5])}]
    list [expr {[relative_error [::udlibtk::delay::tau $fit 0.7 1e-15] [expr {0.5 * 1e-15 * 0.7 / [::udlibtk::delay::ieff $fit 0.7]}]] < 1e-15}] \
        [expr {[relative_error $ratio $expected] < 1e-12}]
} -result {1 1}

test delay-slew-share {the share is Vt at Vds = VDD over VDD, clamped to 0 below and 1 above} -body {
    # (0.25 - 0.05 * 0.7) / 0.7 = 0.215 / 0.7
    set inside [::udlibtk::delay::slew_share $::fit_saturated 0.7]
    set below [::udlibtk::delay::slew_share [dict replace $::fit_saturated vt_v -0.05] 0.7]
    set above [::udlibtk::delay::slew_share [dict replace $::fit_saturated vt_v 0.8] 0.7]
    list [expr {[relative_error $inside [expr {0.215 / 0.7}]] < 1e-12}] $below $above
} -result {1 0.0 1.0}

# --- sensitivities ----------------------------------------------------------------------

test delay-slopes {the slopes of Ids in Vgs and Vds match central differences in both regions and below threshold} -body {
    set out {}
    foreach {vgs_v vds_v} {0.7 0.35 0.7 0.05 0.35 0.7 0.15 0.5} {
        set fit $::fit_saturated
        set h $::step
        set slope [::udlibtk::delay::slopes $fit $vgs_v $vds_v]
        set by_vgs [expr {([::udlibtk::device::ids $fit [expr {$vgs_v + $h}] $vds_v] - [::udlibtk::device::ids $fit [expr {$vgs_v - $h}] $vds_v]) / (2.0 * $h)}]
        set by_vds [expr {([::udlibtk::device::ids $fit $vgs_v [expr {$vds_v + $h}]] - [::udlibtk::device::ids $fit $vgs_v [expr {$vds_v - $h}]]) / (2.0 * $h)}]
        lappend out [expr {[relative_error [dict get $slope vgs] $by_vgs] < $::tolerance}] \
            [expr {[relative_error [dict get $slope vds] $by_vds] < $::tolerance}]
    }
    set out
} -result {1 1 1 1 1 1 1 1}

test delay-supply-sensitivity {d ln tau / d ln VDD in closed form matches central differences at two VDDs and two fits} -body {
    misses ::udlibtk::delay::supply_sensitivity supply_difference
} -result {}

test delay-threshold-sensitivity {d tau / d vt_v in closed form matches central differences at two VDDs and two fits} -body {
    misses ::udlibtk::delay::threshold_sensitivity threshold_difference 1e-15
} -result {}

test delay-supply-planted {a supply sensitivity without the 1/2 on I_H's drain slope misses at every fit and VDD} -body {
    llength [misses planted_supply_sensitivity supply_difference]
} -result 4

test delay-threshold-planted {a threshold sensitivity that takes the overdrive's slope as 1 misses at every fit and VDD} -body {
    llength [misses planted_threshold_sensitivity threshold_difference 1e-15]
} -result 4

test delay-mobility-regions {the fits with the mobility term still put I_H in saturation and in the linear region at 0.7 V} -body {
    lmap fit [list $::fit_mobility_saturated $::fit_mobility_linear] {
        set vov [::udlibtk::device::overdrive $fit 0.7 0.35 0.0]
        expr {0.35 < [::udlibtk::delay::vdsat $fit $vov] ? "linear" : "saturated"}
    }
} -result {saturated linear}

test delay-mobility-slopes {with theta_per_v and temp_c set the slopes of Ids match central differences in both regions and below threshold} -body {
    set points {0.7 0.35 0.7 0.05 0.35 0.7 0.15 0.5 0.5 0.25}
    concat [slope_misses $::fit_mobility_saturated $points] [slope_misses $::fit_mobility_linear $points]
} -result {}

test delay-mobility-supply-sensitivity {with theta_per_v and temp_c set, d ln tau / d ln VDD matches central differences} -body {
    mobility_misses ::udlibtk::delay::supply_sensitivity supply_difference
} -result {}

test delay-mobility-threshold-sensitivity {with theta_per_v and temp_c set, d tau / d vt_v matches central differences} -body {
    mobility_misses ::udlibtk::delay::threshold_sensitivity threshold_difference 1e-15
} -result {}

test delay-committed-slopes {on the six committed tt fits the slopes of Ids match central differences at each edge end of 0.55, 0.70 and 0.80 V} -body {
    set points {}
    foreach vdd_v $::committed_vdds_v {
        lappend points $vdd_v [expr {$vdd_v / 2.0}] [expr {$vdd_v / 2.0}] $vdd_v
    }
    set out {}
    dict for {name fit} [committed_fits] {
        foreach miss [slope_misses $fit $points] { lappend out [list $name {*}$miss] }
    }
    set out
} -result {}

test delay-committed-supply-sensitivity {on the six committed tt fits d ln tau / d ln VDD matches central differences at 0.55, 0.70 and 0.80 V} -body {
    committed_misses ::udlibtk::delay::supply_sensitivity supply_difference
} -result {}

test delay-committed-threshold-sensitivity {on the six committed tt fits d tau / d vt_v matches central differences at 0.55, 0.70 and 0.80 V} -body {
    committed_misses ::udlibtk::delay::threshold_sensitivity threshold_difference 1e-15
} -result {}

test delay-mobility-planted {slopes without the mobility term and with kT/q at 25 C miss on every committed tt fit and VDD} -body {
    llength [committed_misses planted_mobility_supply_sensitivity supply_difference]
} -result 18

test delay-threshold-sign {a higher threshold slows the edge, and a higher VDD speeds it} -body {
    list [expr {[::udlibtk::delay::threshold_sensitivity $::fit_saturated 0.7 1e-15] > 0}] \
        [expr {[::udlibtk::delay::supply_sensitivity $::fit_saturated 0.7] < 0}]
} -result {1 1}

# --- two-input NAND ---------------------------------------------------------------------

test delay-stack-equal-currents {with a top device of m = 1 and dibl = 0 both devices carry the stack current to 1e-9} -body {
    set fit [dict replace $::fit_saturated m 1.0 dibl 0.0]
    lassign [::udlibtk::delay::stack_current $fit 0.7 0.7 0.7] current vx_v
    set top [::udlibtk::device::ids $fit [expr {0.7 - $vx_v}] [expr {0.7 - $vx_v}]]
    set bottom [::udlibtk::device::ids $fit 0.7 $vx_v]
    list [expr {$vx_v > 0 && $vx_v < 0.7}] [expr {[relative_error $top $bottom] < 1e-9}] \
        [expr {[relative_error $current $top] < 1e-9}] [expr {$current < [::udlibtk::device::ids $fit 0.7 0.7]}]
} -result {1 1 1 1}

test delay-stack-body-effect {with m > 1 the top device's threshold is raised by (m - 1) Vx, and the currents still meet} -body {
    set fit $::fit_saturated
    lassign [::udlibtk::delay::stack_current $fit 0.7 0.7 0.7] current vx_v
    set top_raised [::udlibtk::device::ids $fit [expr {0.7 - $vx_v}] [expr {0.7 - $vx_v}] $vx_v]
    set top_plain [::udlibtk::device::ids $fit [expr {0.7 - $vx_v}] [expr {0.7 - $vx_v}] 0.0]
    set bottom [::udlibtk::device::ids $fit 0.7 $vx_v]
    list [expr {[relative_error $top_raised $bottom] < 1e-9}] [expr {[relative_error $top_plain $bottom] > 1e-3}] \
        [expr {$current < [::udlibtk::device::ids $fit 0.7 0.7]}]
} -result {1 1 1}

test delay-stack-count {bisection to 1e-12 V over 0.7 V takes 40 steps: a count of 39 or 1 fails, 40 converges} -body {
    list [catch {::udlibtk::delay::stack_current $::fit_saturated 0.7 0.7 0.7 -count 1} one] \
        [string match {*no convergence in 1 bisection step (*} $one] \
        [catch {::udlibtk::delay::stack_current $::fit_saturated 0.7 0.7 0.7 -count 39}] \
        [catch {::udlibtk::delay::stack_current $::fit_saturated 0.7 0.7 0.7 -count 40}]
} -result {1 1 1 0}

test delay-nand2-ieff {the NAND2 I_eff is the mean of the both-on I_H and the I_L with the switching gate at VDD/2} -body {
    set fit $::fit_saturated
    set i_h [lindex [::udlibtk::delay::stack_current $fit 0.7 0.7 0.35] 0]
    set top_l [lindex [::udlibtk::delay::stack_current $fit 0.35 0.7 0.7] 0]
    set bottom_l [lindex [::udlibtk::delay::stack_current $fit 0.7 0.35 0.7] 0]
    list [expr {[::udlibtk::delay::nand2_ieff $fit 0.7 top] == ($i_h + $top_l) / 2.0}] \
        [expr {[::udlibtk::delay::nand2_ieff $fit 0.7 bottom] == ($i_h + $bottom_l) / 2.0}]
} -result {1 1}

test delay-nand2-ratio-orders {the fall ratio, top against bottom, is above 1 where top's I_eff is the lower and below 1 where it is the higher} -body {
    set out {}
    foreach fit [list $::fit_linear $::fit_saturated] {
        set top [::udlibtk::delay::nand2_ieff $fit 0.7 top]
        set bottom [::udlibtk::delay::nand2_ieff $fit 0.7 bottom]
        lappend out [expr {$top < $bottom ? "top lower" : "top higher"}] \
            [expr {[::udlibtk::delay::nand2_fall_ratio $fit 0.7] > 1.0}]
    }
    set out
} -result {{top lower} 1 {top higher} 0}

test delay-nand2-body-effect {with no DIBL the body effect alone makes the top input the slower} -body {
    expr {[::udlibtk::delay::nand2_fall_ratio [dict replace $::fit_saturated dibl 0.0] 0.7] > 1.0}
} -result 1

# --- garbled inputs ---------------------------------------------------------------------

test delay-fit-missing-key {a fit without ecl_v is refused, naming the key} -body {
    ::udlibtk::delay::ieff [dict remove $::fit_saturated ecl_v] 0.7
} -returnCodes error -match glob -result {udlibtk: delay::ieff: fit has no ecl_v*}

test delay-fit-garbled {a fit value that is not a number, a fit that is not a dict and an n of zero are refused} -body {
    list [catch {::udlibtk::delay::supply_sensitivity [dict replace $::fit_saturated vt_v 0.2x] 0.7} a] $a \
        [catch {::udlibtk::delay::tau {vt_v 0.25 dibl} 0.7 1e-15} b] $b \
        [catch {::udlibtk::delay::slew_share [dict replace $::fit_saturated n 0] 0.7} c] $c
} -result {1 {udlibtk: delay::supply_sensitivity: fit vt_v '0.2x' is not a finite number} 1 {udlibtk: delay::tau: fit 'vt_v 0.25 dibl' is not a dict} 1 {udlibtk: delay::slew_share: fit n 0 is not above zero}}

test delay-fit-extra-keys {a committed fit, with temp_c, theta_per_v, residual_pct and points, is taken} -body {
    set fit [::udlibtk::device::fit_of R n tt]
    list [expr {[dict exists $fit residual_pct] && [dict exists $fit points]}] \
        [expr {[::udlibtk::delay::tau $fit 0.7 1e-15] > 0}]
} -result {1 1}

test delay-fit-mobility-garbled {a theta_per_v below zero or not a number and a temp_c at absolute zero or not a number are refused} -body {
    list [catch {::udlibtk::delay::tau [dict replace $::fit_mobility_saturated theta_per_v -0.1] 0.7 1e-15} a] $a \
        [catch {::udlibtk::delay::supply_sensitivity [dict replace $::fit_mobility_saturated theta_per_v Inf] 0.7} b] $b \
        [catch {::udlibtk::delay::ieff [dict replace $::fit_mobility_saturated temp_c -273.15] 0.7} c] $c \
        [catch {::udlibtk::delay::ieff [dict replace $::fit_mobility_saturated temp_c hot] 0.7} d] $d
} -result {1 {udlibtk: delay::tau: fit theta_per_v -0.1 is below zero} 1 {udlibtk: delay::supply_sensitivity: fit theta_per_v 'Inf' is not a finite number} 1 {udlibtk: delay::ieff: fit temp_c -273.15 is not above absolute zero} 1 {udlibtk: delay::ieff: fit temp_c 'hot' is not a finite number}}

test delay-arguments {a VDD of zero, a load that is not a number and a k of NaN are refused, each by name} -body {
    list [catch {::udlibtk::delay::ieff $::fit_saturated 0} a] $a \
        [catch {::udlibtk::delay::tau $::fit_saturated 0.7 1fF} b] $b \
        [catch {::udlibtk::delay::threshold_sensitivity $::fit_saturated 0.7 1e-15 NaN} c] $c
} -result {1 {udlibtk: delay::ieff: vdd_v 0 is not above zero} 1 {udlibtk: delay::tau: c_f '1fF' is not a finite number} 1 {udlibtk: delay::threshold_sensitivity: k 'NaN' is not a finite number}}

test delay-stack-arguments {a negative drain, a count of zero, an unknown key and a key without its value are refused} -body {
    lmap extra {{-0.1} {0.7 -count 0} {0.7 -steps 3} {0.7 -count}} {
        catch {::udlibtk::delay::stack_current $::fit_saturated 0.7 0.7 {*}$extra} message
        set message
    }
} -result {{udlibtk: delay::stack_current: vd_v -0.1 is below zero} {udlibtk: delay::stack_current: -count '0' is not a whole number above zero} {udlibtk: delay::stack_current: unknown key '-steps' (known: -count)} {udlibtk: delay::stack_current: key '-count' has no value}}

test delay-nand2-switching {a switching input other than top or bottom is refused} -body {
    ::udlibtk::delay::nand2_ieff $::fit_saturated 0.7 middle
} -returnCodes error -result {udlibtk: delay::nand2_ieff: switching 'middle' is not top or bottom}

cleanupTests
