# device.tcl: I-V sweeps of the kit's six devices and the fits of their drain current.
#
# The drain-current form is the velocity-saturation model with a smooth turn-on. A fit is a
# dict: vt_v (threshold by linear extrapolation at Vds = 50 mV), dibl (threshold drop per volt
# of Vds), m (body-effect coefficient: the threshold rises by (m - 1) per volt of source-to-body
# bias), n (subthreshold slope factor), k_a_per_v2 (mobility times gate capacitance times W/L,
# for the device's fins) and ecl_v (critical field times channel length). Voltages and
# currents are magnitudes, so one form serves nfets and pfets.

namespace eval ::udlibtk::device {
    # kT/q at 25 C
    variable phi_t_v [expr {1.380649e-23 * 298.15 / 1.602176634e-19}]
}

# Threshold at a drain and source-to-body bias
proc ::udlibtk::device::vt {fit vds_v vsb_v} {
    dict with fit {}
    return [expr {$vt_v - $dibl * $vds_v + ($m - 1.0) * $vsb_v}]
}

# Gate overdrive, smoothed through threshold so that the current turns on as exp(overdrive /
# (n kT/q)) below it and as the overdrive above it.
proc ::udlibtk::device::overdrive {fit vgs_v vds_v vsb_v} {
    variable phi_t_v
    set s [expr {2.0 * [dict get $fit n] * $phi_t_v}]
    set x [expr {($vgs_v - [vt $fit $vds_v $vsb_v]) / $s}]
    if {$x > 40} { return [expr {$x * $s}] }
    return [expr {$s * log(1.0 + exp($x))}]
}

# Drain current (A) at Vgs, Vds and source-to-body bias: below the saturation voltage
# k (Vov Vds - m Vds^2 / 2) / (1 + Vds / EcL); above it, the current at the saturation voltage,
# Vdsat = (2 Vov / m) / (1 + sqrt(1 + 2 Vov / (m EcL))).
proc ::udlibtk::device::ids {fit vgs_v vds_v {vsb_v 0.0}} {
    set vov [overdrive $fit $vgs_v $vds_v $vsb_v]
    set m [dict get $fit m]
    set ecl [dict get $fit ecl_v]
    set vdsat [expr {(2.0 * $vov / $m) / (1.0 + sqrt(1.0 + 2.0 * $vov / ($m * $ecl)))}]
    set v [expr {min($vds_v, $vdsat)}]
    return [expr {[dict get $fit k_a_per_v2] * ($vov * $v - $m * $v * $v / 2.0) / (1.0 + $v / $ecl)}]
}
