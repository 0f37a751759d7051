# delay.tcl: the CV/I delay equation, its sensitivities and the two-input NAND stack.
#
# An edge's delay is k C VDD / I_eff, where I_eff is the mean of the switching device's current
# at the edge's two ends, I_H = Ids(VDD, VDD/2) and I_L = Ids(VDD/2, VDD), from a fit of
# device.tcl. The sensitivities are the equation's own derivatives, taken in closed form through
# device.tcl's drain-current form. The NAND2 stack current is solved for its internal node.

namespace eval ::udlibtk::delay {
    variable fit_keys {vt_v dibl m n k_a_per_v2 ecl_v}
    variable positive_keys {m n k_a_per_v2 ecl_v}

    # Bisection of the stack's internal node
    variable bisection_count 100
    variable vx_tolerance_v 1e-12
}

# --- arguments --------------------------------------------------------------------------

proc ::udlibtk::delay::number {caller name value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} x] || $x != $x || abs($x) > 1.7976931348623157e308} {
        error "udlibtk: delay::$caller: $name '$value' is not a finite number"
    }
    return $x
}

proc ::udlibtk::delay::positive {caller name value} {
    set x [number $caller $name $value]
    if {$x <= 0} { error "udlibtk: delay::$caller: $name $value is not above zero" }
    return $x
}

proc ::udlibtk::delay::check_fit {caller fit} {
    variable fit_keys
    variable positive_keys
    if {[catch {dict size $fit}]} { error "udlibtk: delay::$caller: fit '$fit' is not a dict" }
    foreach key $fit_keys {
        if {![dict exists $fit $key]} { error "udlibtk: delay::$caller: fit has no $key (it needs $fit_keys)" }
        if {$key in $positive_keys} {
            positive $caller "fit $key" [dict get $fit $key]
        } else {
            number $caller "fit $key" [dict get $fit $key]
        }
    }
    if {[dict exists $fit theta_per_v]} {
        set theta [number $caller "fit theta_per_v" [dict get $fit theta_per_v]]
        if {$theta < 0} { error "udlibtk: delay::$caller: fit theta_per_v $theta is below zero" }
    }
    if {[dict exists $fit temp_c]} {
        set temp_c [number $caller "fit temp_c" [dict get $fit temp_c]]
        if {$temp_c <= -273.15} { error "udlibtk: delay::$caller: fit temp_c $temp_c is not above absolute zero" }
    }
}

# --- delay equation ---------------------------------------------------------------------

# The edge's two ends: {I_H I_L} (A)
proc ::udlibtk::delay::ends {fit vdd_v} {
    set half_v [expr {$vdd_v / 2.0}]
    return [list [::udlibtk::device::ids $fit $vdd_v $half_v] [::udlibtk::device::ids $fit $half_v $vdd_v]]
}

proc ::udlibtk::delay::ieff {fit vdd_v} {
    check_fit ieff $fit
    set vdd_v [positive ieff vdd_v $vdd_v]
    lassign [ends $fit $vdd_v] i_h i_l
    return [expr {($i_h + $i_l) / 2.0}]
}

# k is 1/2 by default: the output moves VDD/2 to its 50% point at the mean current.
proc ::udlibtk::delay::tau {fit vdd_v c_f {k 0.5}} {
    check_fit tau $fit
    set vdd_v [positive tau vdd_v $vdd_v]
    set c_f [positive tau c_f $c_f]
    set k [positive tau k $k]
    set i_eff [ieff $fit $vdd_v]
    return [expr {$k * $c_f * $vdd_v / $i_eff}]
}

# Share of a linear input ramp spent before the switching device conducts: Vt / VDD, with Vt
# at Vds = VDD since the output stands at its rail until then. Voltages are magnitudes, so a
# falling input to a pfet has the same share. A threshold below zero spends none of the ramp
# and one above VDD all of it.
proc ::udlibtk::delay::slew_share {fit vdd_v} {
    check_fit slew_share $fit
    set vdd_v [positive slew_share vdd_v $vdd_v]
    set vt_v [::udlibtk::device::vt $fit $vdd_v 0.0]
    return [expr {min(1.0, max(0.0, $vt_v / $vdd_v))}]
}

# --- sensitivities ----------------------------------------------------------------------

# Saturation voltage at an overdrive, as device::ids takes it
proc ::udlibtk::delay::vdsat {fit vov_v} {
    set m [dict get $fit m]
    return [expr {(2.0 * $vov_v / $m) / (1.0 + sqrt(1.0 + 2.0 * $vov_v / ($m * [dict get $fit ecl_v])))}]
}

# Slopes of Ids at vsb 0: {vgs dI/dVgs vds dI/dVds} (A/V). With v = min(Vds, Vdsat),
# s = 2 n kT/q at the fit's temp_c and theta = theta_per_v (0 when the fit has none):
#   overdrive  dVov/dVgs = 1 / (1 + exp(-x)), x = (Vgs - Vt) / s; dVov/dVds = dibl dVov/dVgs
#   current    dI/dVov = k / (1 + theta Vov) v / (1 + v / EcL) - theta I / (1 + theta Vov) in
#              both regions: Vdsat is where the linear-region current peaks in Vds, so its own
#              move with Vov adds nothing to first order
#   drain      dI/dVds at fixed Vov = k / (1 + theta Vov) (Vov - m v - m v^2 / (2 EcL))
#              / (1 + v / EcL)^2 below Vdsat, zero above it (the bracket is zero at Vdsat, so
#              the slope is continuous)
# dI/dvt_v is -dI/dVgs, since the threshold enters only through Vgs - Vt.
proc ::udlibtk::delay::slopes {fit vgs_v vds_v} {
    set m [dict get $fit m]
    set ecl [dict get $fit ecl_v]
    set theta 0.0
    if {[dict exists $fit theta_per_v]} { set theta [dict get $fit theta_per_v] }
    set s [expr {2.0 * [dict get $fit n] * [::udlibtk::device::phi_t $fit]}]
    set x [expr {($vgs_v - [::udlibtk::device::vt $fit $vds_v 0.0]) / $s}]
    set vov [::udlibtk::device::overdrive $fit $vgs_v $vds_v 0.0]
    set i [::udlibtk::device::ids $fit $vgs_v $vds_v 0.0]

    # overdrive
    set dvov_dvgs [expr {$x > 40 ? 1.0 : exp($x) / (1.0 + exp($x))}]
    set dvov_dvds [expr {[dict get $fit dibl] * $dvov_dvgs}]

    # current
    set vdsat [vdsat $fit $vov]
    set v [expr {min($vds_v, $vdsat)}]
    set mobility [expr {[dict get $fit k_a_per_v2] / (1.0 + $theta * $vov)}]
    set di_dvov [expr {$mobility * $v / (1.0 + $v / $ecl) - $theta * $i / (1.0 + $theta * $vov)}]

    # drain
    set di_dvds 0.0
    if {$vds_v < $vdsat} {
        set di_dvds [expr {$mobility * ($vov - $m * $v - $m * $v * $v / (2.0 * $ecl)) / ((1.0 + $v / $ecl) ** 2)}]
    }

    return [dict create vgs [expr {$di_dvov * $dvov_dvgs}] vds [expr {$di_dvov * $dvov_dvds + $di_dvds}]]
}

# d ln tau / d ln VDD = 1 - (VDD / I_eff) dI_eff/dVDD, where along the edge's ends
#   dI_H/dVDD = dI/dVgs + dI/dVds / 2   at (VDD, VDD/2)
#   dI_L/dVDD = dI/dVgs / 2 + dI/dVds   at (VDD/2, VDD)
proc ::udlibtk::delay::supply_sensitivity {fit vdd_v} {
    check_fit supply_sensitivity $fit
    set vdd_v [positive supply_sensitivity vdd_v $vdd_v]
    set half_v [expr {$vdd_v / 2.0}]
    lassign [ends $fit $vdd_v] i_h i_l
    set high [slopes $fit $vdd_v $half_v]
    set low [slopes $fit $half_v $vdd_v]
    set di_h [expr {[dict get $high vgs] + [dict get $high vds] / 2.0}]
    set di_l [expr {[dict get $low vgs] / 2.0 + [dict get $low vds]}]
    return [expr {1.0 - $vdd_v * ($di_h + $di_l) / ($i_h + $i_l)}]
}

# d tau / d vt_v (s/V) = -(tau / I_eff) dI_eff/dvt_v, where dI/dvt_v = -dI/dVgs at each end
proc ::udlibtk::delay::threshold_sensitivity {fit vdd_v c_f {k 0.5}} {
    check_fit threshold_sensitivity $fit
    set vdd_v [positive threshold_sensitivity vdd_v $vdd_v]
    set c_f [positive threshold_sensitivity c_f $c_f]
    set k [positive threshold_sensitivity k $k]
    set tau_s [tau $fit $vdd_v $c_f $k]
    set half_v [expr {$vdd_v / 2.0}]
    lassign [ends $fit $vdd_v] i_h i_l
    set di_h [expr {-[dict get [slopes $fit $vdd_v $half_v] vgs]}]
    set di_l [expr {-[dict get [slopes $fit $half_v $vdd_v] vgs]}]
    return [expr {-$tau_s * ($di_h + $di_l) / ($i_h + $i_l)}]
}

# --- two-input NAND ---------------------------------------------------------------------

# Current of two series nfets of one fit: the bottom one from ground to the internal node Vx,
# the top one from Vx to the drain, its Vgs and Vds lowered by Vx and its threshold raised by
# the body effect at Vsb = Vx. Returns {current vx}. The bottom current rises from zero at
# Vx = 0 and the top current falls to zero at Vx = vd_v, so bisection on Vx finds the one
# crossing; -count bounds its steps.
proc ::udlibtk::delay::stack_current {fit vg_top_v vg_bottom_v vd_v args} {
    variable bisection_count
    variable vx_tolerance_v
    check_fit stack_current $fit
    set vg_top_v [number stack_current vg_top_v $vg_top_v]
    set vg_bottom_v [number stack_current vg_bottom_v $vg_bottom_v]
    set vd_v [number stack_current vd_v $vd_v]
    if {$vd_v < 0} { error "udlibtk: delay::stack_current: vd_v $vd_v is below zero" }
    if {[llength $args] % 2} { error "udlibtk: delay::stack_current: key '[lindex $args end]' has no value" }
    set count $bisection_count
    foreach {key value} $args {
        switch -- $key {
            -count {
                if {![string is integer -strict $value] || $value < 1} {
                    error "udlibtk: delay::stack_current: -count '$value' is not a whole number above zero"
                }
                set count $value
            }
            default { error "udlibtk: delay::stack_current: unknown key '$key' (known: -count)" }
        }
    }

    set lo_v 0.0
    set hi_v $vd_v
    set steps 0
    while {$hi_v - $lo_v > $vx_tolerance_v} {
        if {$steps == $count} {
            set noun [expr {$count == 1 ? "step" : "steps"}]
            error "udlibtk: delay::stack_current: no convergence in $count bisection $noun (Vx between $lo_v and $hi_v V, tolerance $vx_tolerance_v V)"
        }
        incr steps
        set vx_v [expr {($lo_v + $hi_v) / 2.0}]
        lassign [stack_branches $fit $vg_top_v $vg_bottom_v $vd_v $vx_v] i_top i_bottom
        if {$i_bottom > $i_top} { set hi_v $vx_v } else { set lo_v $vx_v }
    }

    set vx_v [expr {($lo_v + $hi_v) / 2.0}]
    lassign [stack_branches $fit $vg_top_v $vg_bottom_v $vd_v $vx_v] i_top i_bottom
    return [list [expr {($i_top + $i_bottom) / 2.0}] $vx_v]
}

# Each device's current at one internal-node voltage: {top bottom} (A)
proc ::udlibtk::delay::stack_branches {fit vg_top_v vg_bottom_v vd_v vx_v} {
    set i_top [::udlibtk::device::ids $fit [expr {$vg_top_v - $vx_v}] [expr {$vd_v - $vx_v}] $vx_v]
    set i_bottom [::udlibtk::device::ids $fit $vg_bottom_v $vx_v 0.0]
    return [list $i_top $i_bottom]
}

# I_eff of the NAND2 pull-down when the top or the bottom input switches: I_H with both gates
# at VDD and the drain at VDD/2, I_L with the switching gate at VDD/2, the other at VDD and the
# drain at VDD. The internal node's own charge is left out.
proc ::udlibtk::delay::nand2_ieff {fit vdd_v switching} {
    if {$switching ni {top bottom}} {
        error "udlibtk: delay::nand2_ieff: switching '$switching' is not top or bottom"
    }
    check_fit nand2_ieff $fit
    set vdd_v [positive nand2_ieff vdd_v $vdd_v]
    set half_v [expr {$vdd_v / 2.0}]
    set i_h [lindex [stack_current $fit $vdd_v $vdd_v $half_v] 0]
    if {$switching eq "top"} {
        set i_l [lindex [stack_current $fit $half_v $vdd_v $vdd_v] 0]
    } else {
        set i_l [lindex [stack_current $fit $vdd_v $half_v $vdd_v] 0]
    }
    return [expr {($i_h + $i_l) / 2.0}]
}

# Predicted NAND2 cell_fall ratio, top input switching against bottom: at one load and VDD
# the delays stand as the inverse of their I_eff.
proc ::udlibtk::delay::nand2_fall_ratio {fit vdd_v} {
    check_fit nand2_fall_ratio $fit
    positive nand2_fall_ratio vdd_v $vdd_v
    return [expr {[nand2_ieff $fit $vdd_v bottom] / [nand2_ieff $fit $vdd_v top]}]
}
