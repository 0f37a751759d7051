# device.test: the I-V sweeps, the threshold and drain-current fits, and the committed fits file.
source [file join [file dirname [info script]] common.tcl]

set ::iv_case [case device/nmos_rvt_tt_iv.out]
set ::iv_lines [split [::udlibtk::read_file $::iv_case] \n]

# A copy of the case's lines in a scratch file of its own.
proc iv_file {name lines} {
    set path [file join [scratch device_$name] $name.out]
    ::udlibtk::write_atomic $path [join $lines \n]
    return $path
}

# Sweeps of the plan's shape drawn from the form itself, each current times
# 1 + noise(sweep, row).
proc synthetic_sweeps {fit {noise {}}} {
    set out {}
    foreach s [::udlibtk::device::plan] {
        set vgs {}
        set ids {}
        for {set k 0} {$k < [::udlibtk::device::steps $s]} {incr k} {
            set v [expr {$k * [dict get $s vgs_step_v]}]
            set i [::udlibtk::device::ids $fit $v [dict get $s vds_v] [dict get $s vsb_v]]
            if {$noise ne ""} { set i [expr {$i * (1.0 + [{*}$noise $s $k])}] }
            lappend vgs $v
            lappend ids $i
        }
        lappend out [dict merge $s [dict create vgs $vgs ids $ids]]
    }
    return $out
}

set ::known [dict create temp_c 25 vt_v 0.25 dibl 0.03 m 1.05 n 1.3 theta_per_v 1.5 \
    k_a_per_v2 2.2e-3 ecl_v 2.0]

# --- sweeps -----------------------------------------------------------------------------

test device-sweep-case {nmos_rvt's output at tt reads whole: every sweep of the plan, 5 mV apart, 2.5 mV on the I_L sweeps of 0.665 and 0.735 V} -body {
    set sweeps [::udlibtk::device::read_sweep_file $::iv_case n]
    list [llength $sweeps] [llength [dict get [lindex $sweeps 0] ids]] [llength [dict get [lindex $sweeps 3] ids]] \
        [dict get [lindex $sweeps 7] vds_v] [lmap k {16 17} {llength [dict get [lindex $sweeps $k] ids]}]
} -result {18 171 101 0.70 {267 295}}

test device-ieff-by-hand {I_eff at 0.70 V from two currents ngspice printed} -body {
    # Sweep 13 (Vds = 0.35 V) row 140 (Vgs = 0.70 V) prints -9.55727855e-05 A: I_H.
    # Sweep 7 (Vds = 0.70 V) row 70 (Vgs = 0.35 V) prints -6.29534861e-06 A: I_L.
    # (95.5727855 + 6.29534861) uA / 2 / 3 fins = 16.97802235 uA per fin.
    set e [::udlibtk::device::ieff [::udlibtk::device::read_sweep_file $::iv_case n] 0.70]
    list [format %.6f [expr {[dict get $e i_h] * 1e6}]] [format %.6f [expr {[dict get $e i_l] * 1e6}]] \
        [format %.6f [expr {[dict get $e i_eff] * 1e6}]]
} -result {31.857595 2.098450 16.978022}

test device-ieff-by-hand-off-list {I_eff at 0.665 V, off the Vds = VDD list, from two currents ngspice printed} -body {
    # Sweep 12 (Vds = 0.3325 V) row 133 (Vgs = 0.665 V) prints -8.54463719e-05 A: I_H.
    # Sweep 16 (Vds = 0.665 V, 2.5 mV steps) row 133 (Vgs = 0.3325 V) prints -4.18417721e-06 A: I_L.
    # (85.4463719 + 4.18417721) uA / 2 / 3 fins = 14.93842485 uA per fin.
    set e [::udlibtk::device::ieff [::udlibtk::device::read_sweep_file $::iv_case n] 0.665]
    list [format %.6f [expr {[dict get $e i_h] * 1e6}]] [format %.6f [expr {[dict get $e i_l] * 1e6}]] \
        [format %.6f [expr {[dict get $e i_eff] * 1e6}]]
} -result {28.482124 1.394726 14.938425}

test device-ieff-between-points {I_eff at a VDD the sweeps did not simulate is an error} -body {
    ::udlibtk::device::ieff [::udlibtk::device::read_sweep_file $::iv_case n] 0.72
} -returnCodes error -match glob -result {*no sweep at Vds = 0.36 V*}

test device-sweep-garbled {a garbled row fails, naming the file and line} -body {
    set lines $::iv_lines
    set i [lsearch -exact $lines "udl sweep 7 vds=0.7 vsb=0 vgs_stop=0.7 vgs_step=0.005 begin"]
    set j [lsearch -start $i -regexp $lines {^70\t}]
    lset lines $j [string map {-6.29534861e-06 -6.29#34861e-06} [lindex $lines $j]]
    catch {::udlibtk::device::read_sweep_file [iv_file garbled $lines] n} err
    list [expr {$j + 1}] $err
} -match glob -result {1135 {*/garbled.out: line 1135: garbled row in sweep 7:*}}

test device-sweep-truncated {an output cut off inside a sweep fails, naming the file} -body {
    ::udlibtk::device::read_sweep_file [iv_file truncated [lrange $::iv_lines 0 1499]] n
} -returnCodes error -match glob -result {*/truncated.out: sweep 9 has no end*}

test device-sweep-row-missing {a sweep short of a row fails, naming the file} -body {
    set i [lsearch -exact $::iv_lines "udl sweep 3 vds=0.5 vsb=0 vgs_stop=0.5 vgs_step=0.005 begin"]
    set j [lsearch -start $i -regexp $::iv_lines {^100\t}]
    ::udlibtk::device::read_sweep_file [iv_file short [lreplace $::iv_lines $j $j]] n
} -returnCodes error -match glob -result {*/short.out: line *: sweep 3 has 100 rows, expected 101*}

test device-sweep-sign {an nfet drain current of the wrong sign fails} -body {
    set i [lsearch -regexp $::iv_lines {^70\t3\.500000000e-01\t-6\.29534861e-06}]
    set lines [lreplace $::iv_lines $i $i [string map {-6.29534861e-06 6.29534861e-06} [lindex $::iv_lines $i]]]
    ::udlibtk::device::read_sweep_file [iv_file sign $lines] n
} -returnCodes error -match glob -result {*/sign.out: line *: sweep 7 row 70: drain current 6.29534861e-06 A has the wrong sign*}

test device-deck-pfet {a pfet's deck drives its gate, drain and body with the opposite sign} -body {
    set text [::udlibtk::device::deck R p tt]
    list [regexp {\nN1 d g 0 b pmos_rvt L=2e-08 nfin=3\n} $text] [regexp {\nalter Vd dc=-0.05\nalter Vb dc=0.1\ndc Vg 0 -0.85 -0.005\n} $text]
} -result {1 1}

test device-geometry {the sweeps' fin count and length are those of INVx1's devices in each flavour} -body {
    set found {}
    foreach flavour {R L SL} {
        foreach line [split [::udlibtk::netlist::subckt_text INVx1_ASAP7_75t_$flavour $flavour] \n] {
            if {[regexp {^N\S+ \S+ \S+ \S+ \S+ ([np]mos_\w+) L=(\S+) nfin=(\d+)$} $line -> model length nfin]} {
                lappend found [list $model [expr {$length == $::udlibtk::device::length_m}] [expr {$nfin == $::udlibtk::device::nfin}]]
            }
        }
    }
    set found
} -result {{nmos_rvt 1 1} {pmos_rvt 1 1} {nmos_lvt 1 1} {pmos_lvt 1 1} {nmos_slvt 1 1} {pmos_slvt 1 1}}

# --- thresholds -------------------------------------------------------------------------

# A rising curve whose transconductance has two peaks, the larger one at index large: the
# current is the trapezoidal integral of the transconductance over a 10 mV grid.
proc two_peaks {large small} {
    set vgs {}
    set ids {}
    set i 0.0
    set before 0.0
    for {set k 0} {$k <= 100} {incr k} {
        set v [expr {$k * 0.01}]
        set gm [expr {2.0 * exp(-pow(($v - $large * 0.01) / 0.05, 2)) + exp(-pow(($v - $small * 0.01) / 0.05, 2))}]
        if {$k > 0} { set i [expr {$i + ($before + $gm) / 2.0 * 0.01}] }
        set before $gm
        lappend vgs $v
        lappend ids $i
    }
    return [list $vgs $ids]
}

test device-gm-peak-larger-first {the greatest transconductance is the larger peak when it comes first} -body {
    lindex [::udlibtk::device::gm_peak {*}[two_peaks 30 70]] 0
} -result 30

test device-gm-peak-larger-second {the greatest transconductance is the larger peak when it comes second} -body {
    lindex [::udlibtk::device::gm_peak {*}[two_peaks 70 30]] 0
} -result 70

test device-body-effect {m from the intercepts' rise with source-to-body bias: a synthetic device with m = 1.05 gives it} -body {
    format %.9f [dict get [::udlibtk::device::thresholds [synthetic_sweeps $::known] synthetic] m]
} -result 1.050000000

test device-threshold-case {nmos_rvt at tt: the threshold by extrapolation, no body effect to 1e-5, DIBL in mV/V} -body {
    set t [::udlibtk::device::thresholds [::udlibtk::device::read_sweep_file $::iv_case n] nmos_rvt]
    list [format %.4f [dict get $t vt_v]] [expr {abs([dict get $t m] - 1.0) < 1e-5}] [format %.1f [expr {[dict get $t dibl] * 1e3}]]
} -result {0.2871 1 26.4}

# --- the fit ----------------------------------------------------------------------------

test device-fit-synthetic {the form's parameters come back from a curve it drew, each within 0.1%} -body {
    set base [dict filter $::known key temp_c vt_v dibl m]
    set fit [::udlibtk::device::fit_form [synthetic_sweeps $::known] $base synthetic]
    set out {}
    foreach key {n theta_per_v k_a_per_v2 ecl_v} {
        set error [expr {abs([dict get $fit $key] / [dict get $::known $key] - 1.0)}]
        lappend out $key [expr {$error < 1e-3 ? "ok" : "off by [format %.3g $error]"}]
    }
    lappend out residual [expr {[dict get $fit residual_pct] < 0.01}]
} -result {n ok theta_per_v ok k_a_per_v2 ok ecl_v ok residual 1}

test device-fit-noisy {the same curve with 15% noise, past the 10% limit, is refused naming the device} -body {
    set base [dict filter $::known key temp_c vt_v dibl m]
    ::udlibtk::device::fit_form [synthetic_sweeps $::known {apply {{s k} {expr {$k % 2 ? 0.15 : -0.15}}}}] $base nmos_noisy
} -returnCodes error -match glob -result {*fit of nmos_noisy misses its sweeps by *% RMS, past the limit of 10.0%}

test device-fit-just-past-limit {the same curve with 10.1% noise, a residual just past the 10% limit, is refused} -body {
    set base [dict filter $::known key temp_c vt_v dibl m]
    ::udlibtk::device::fit_form [synthetic_sweeps $::known {apply {{s k} {expr {$k % 2 ? 0.101 : -0.101}}}}] $base nmos_noisy
} -returnCodes error -match glob -result {*fit of nmos_noisy misses its sweeps by 10.0?% RMS, past the limit of 10.0%}

# 25% on I_H alone, the last row of each Vds = VDD/2 sweep.
proc ih_only {sweep k} {
    set vdd [dict get $sweep vgs_stop_v]
    set last [expr {[::udlibtk::device::steps $sweep] - 1}]
    expr {abs([dict get $sweep vds_v] - $vdd / 2.0) < 1e-9 && $k == $last ? 0.25 : 0.0}
}

test device-fit-sees-ieff-points {the same curve with I_H 25% high at each I_eff supply is refused} -body {
    set base [dict filter $::known key temp_c vt_v dibl m]
    ::udlibtk::device::fit_form [synthetic_sweeps $::known ih_only] $base nmos_ih
} -returnCodes error -match glob -result {*fit of nmos_ih misses *}

# --- the committed fits -----------------------------------------------------------------

test device-fits-committed {fits/devices.txt reads, its recorded hashes match, every device at every corner} -body {
    set fits [::udlibtk::device::load_fits]
    list [lsort [dict keys $fits]] [lsort -unique [concat {*}[lmap d [dict keys $fits] {dict keys [dict get $fits $d]}]]] \
        [lsort [dict keys [::udlibtk::device::fit_of R n]]]
} -result {{nmos_lvt nmos_rvt nmos_slvt pmos_lvt pmos_rvt pmos_slvt} {ff ss tt} {dibl ecl_v k_a_per_v2 m n points residual_pct temp_c theta_per_v vt_v}}

test device-vt-order {thresholds at tt fall from R to L to SL for each polarity} -body {
    lmap polarity {n p} {
        set r [dict get [::udlibtk::device::fit_of R $polarity] vt_v]
        set l [dict get [::udlibtk::device::fit_of L $polarity] vt_v]
        set sl [dict get [::udlibtk::device::fit_of SL $polarity] vt_v]
        expr {$r > $l && $l > $sl}
    }
} -result {1 1}

test device-ieff-committed {the committed I_eff of nmos_rvt at each I_eff supply is the case's} -body {
    set sweeps [::udlibtk::device::read_sweep_file $::iv_case n]
    lmap vdd {0.55 0.665 0.70 0.735 0.80} {
        set committed [dict get [::udlibtk::device::ieff_of R n $vdd] i_eff]
        set case [expr {[dict get [::udlibtk::device::ieff $sweeps $vdd] i_eff] * 1e6}]
        list [format %.2f $committed] [expr {abs($committed - $case) < 1e-4}]
    }
} -result {{8.66 1} {14.94 1} {16.98 1} {19.06 1} {22.99 1}}

test device-fits-stale {a recorded hash that differs from the file fails asking for make fits} -body {
    set text [::udlibtk::read_file [file join $::root fits devices.txt]]
    regsub {(sha256 templates/iv.sp )[0-9a-f]} $text {\10} text
    set path [file join [scratch device_stale] devices.txt]
    ::udlibtk::write_atomic $path $text
    ::udlibtk::device::load_fits $path
} -returnCodes error -match glob -result {*devices.txt: templates/iv.sp has changed since the fits were made*run make fits}

# The committed fits file with one line changed, in a scratch file of its own.
proc fits_with {name pattern replacement} {
    set text [::udlibtk::read_file [file join $::root fits devices.txt]]
    if {![regsub -line $pattern $text $replacement text]} { error "no line matches '$pattern'" }
    set path [file join [scratch device_$name] devices.txt]
    ::udlibtk::write_atomic $path $text
    return $path
}

test device-fits-stale-project {a changed corners.tcl, ngspice.tcl or deck.tcl fails naming it} -body {
    lmap name {corners.tcl tcl/ngspice.tcl tcl/deck.tcl} {
        set path [fits_with stale_project "^(sha256 [string map {. \\.} $name] ).*\$" "\\1[string repeat 0 64]"]
        catch {::udlibtk::device::load_fits $path} err
        string match "*devices.txt: $name has changed since the fits were made*run make fits" $err
    }
} -result {1 1 1}

test device-fits-ngspice-version {fits made by another ngspice fail asking for make fits} -body {
    ::udlibtk::device::load_fits [fits_with ngspice_version {^# \*\* ngspice-\d+} {# ** ngspice-44}]
} -returnCodes error -match glob -result {*devices.txt: the fits were made with '** ngspice-44 *', ngspice is now '*'; run make fits}

test device-fits-commit {the commit line is read for its form, not compared} -body {
    set other [::udlibtk::device::load_fits [fits_with commit_other {^# commit: .*$} "# commit: [string repeat 0 40] (work tree modified)"]]
    catch {::udlibtk::device::load_fits [fits_with commit_garbled {^# commit: .*$} {# commit: HEAD}]} err
    list [expr {$other eq [::udlibtk::device::load_fits]}] [string match {*devices.txt: line 2: expected '# commit: HASH'*run make fits} $err]
} -result {1 1}

test device-fits-garbled {a garbled fit line fails naming the file and line} -body {
    set lines [split [::udlibtk::read_file [file join $::root fits devices.txt]] \n]
    set i [lsearch -regexp $lines {^fit pmos_lvt ss }]
    lset lines $i [regsub {vt_v=0\.} [lindex $lines $i] {vt_v=0.x}]
    set path [file join [scratch device_garbled_fits] devices.txt]
    ::udlibtk::write_atomic $path [join $lines \n]
    catch {::udlibtk::device::load_fits $path} err
    string match "*devices.txt: line [expr {$i + 1}]: garbled line 'fit pmos_lvt ss *" $err
} -result 1

test device-fit-of-flavour {an unknown flavour is an error naming it} -body {
    ::udlibtk::device::fit_of X n
} -returnCodes error -result {udlibtk: unknown flavour 'X' (known: R, L, SL)}

cleanupTests
