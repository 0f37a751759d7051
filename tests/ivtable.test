# ivtable.test: the device tables behind scale, their lookup and the flavour factors.
source [file join [file dirname [info script]] common.tcl]

# A 3 x 3 table whose cells' four corners all differ: Vgs 0, 0.5, 1 V; Vds 0, 0.4, 0.8 V.
#   Vds = 0    1  2  4
#   Vds = 0.4  3  7 12
#   Vds = 0.8  5 11 20
set ::small [dict create vgs0_v 0.0 dvgs_v 0.5 nvgs 3 vds0_v 0.0 dvds_v 0.4 nvds 3 \
    currents {1 2 4 3 7 12 5 11 20}]

proc rounded {values} { lmap v $values {format %.6f $v} }

# Central differences of the lookup at a point: {dI/dVgs dI/dVds}.
proc differences {table vgs_v vds_v} {
    set h 1e-6
    set dg [expr {([lindex [::udlibtk::ivtable::current $table [expr {$vgs_v + $h}] $vds_v] 0]
        - [lindex [::udlibtk::ivtable::current $table [expr {$vgs_v - $h}] $vds_v] 0]) / (2 * $h)}]
    set dd [expr {([lindex [::udlibtk::ivtable::current $table $vgs_v [expr {$vds_v + $h}]] 0]
        - [lindex [::udlibtk::ivtable::current $table $vgs_v [expr {$vds_v - $h}]] 0]) / (2 * $h)}]
    return [list $dg $dd]
}

# --- lookup -----------------------------------------------------------------------------

test ivtable-bilinear-first-cell {a point off the grid in both axes, in the first cell} -body {
    # t = 0.4, u = 0.25: I = .45 * 1 + .3 * 2 + .15 * 3 + .1 * 7 = 2.2;
    # dI/dVgs = (.75 * 1 + .25 * 4) / 0.5 = 3.5; dI/dVds = (.6 * 2 + .4 * 5) / 0.4 = 8
    rounded [::udlibtk::ivtable::current $::small 0.2 0.1]
} -result {2.200000 3.500000 8.000000}

test ivtable-bilinear-last-cell {a point in the last interval of each axis} -body {
    # t = 0.8, u = 0.75 on 7, 12, 11, 20: I = .05 * 7 + .2 * 12 + .15 * 11 + .6 * 20 = 16.4;
    # dI/dVgs = (.25 * 5 + .75 * 9) / 0.5 = 16; dI/dVds = (.2 * 4 + .8 * 8) / 0.4 = 18
    rounded [::udlibtk::ivtable::current $::small 0.9 0.7]
} -result {16.400000 16.000000 18.000000}

test ivtable-bilinear-last-point {the table's last point lies in its last cell} -body {
    # t = u = 1: dI/dVgs = (20 - 11) / 0.5 = 18; dI/dVds = (20 - 12) / 0.4 = 20
    rounded [::udlibtk::ivtable::current $::small 1.0 0.8]
} -result {20.000000 18.000000 20.000000}

test ivtable-derivatives {the derivatives are those of the lookup itself, inside a cell and across the exchange} -body {
    lmap point {{0.2 0.1} {0.9 0.7} {0.6 -0.3}} {
        lassign [::udlibtk::ivtable::current $::small {*}$point] - dg dd
        lassign [differences $::small {*}$point] ng nd
        expr {abs($dg - $ng) < 1e-6 && abs($dd - $nd) < 1e-6}
    }
} -result {1 1 1}

test ivtable-exchange {at Vds < 0 source and drain exchange: I(0.6, -0.3) = -I(0.9, 0.3)} -body {
    # I(0.9, 0.3): t = 0.8, u = 0.75 on 2, 4, 7, 12 gives 9.15, dI/dVgs 8.5, dI/dVds 18.5;
    # so -9.15, -8.5 and 8.5 + 18.5 = 27
    list [rounded [::udlibtk::ivtable::current $::small 0.9 0.3]] [rounded [::udlibtk::ivtable::current $::small 0.6 -0.3]]
} -result {{9.150000 8.500000 18.500000} {-9.150000 -8.500000 27.000000}}

test ivtable-edges-inside {each edge itself is inside} -body {
    # the last: -I(1.0, 0.5) = -(.75 * 12 + .25 * 20)
    lmap point {{0 0.4} {1.0 0.4} {0.5 0} {0.5 0.8} {0.5 -0.5}} {
        rounded [lindex [::udlibtk::ivtable::current $::small {*}$point] 0]
    }
} -result {3.000000 12.000000 2.000000 11.000000 -14.000000}

test ivtable-edges-outside {a point just outside each edge fails, naming the point and the range} -body {
    lmap point {{-1e-6 0.4} {1.000001 0.4} {0.5 0.800001} {1.0 -1e-6} {-0.3 -0.800001}} {
        catch {::udlibtk::ivtable::current $::small {*}$point} err
        set err
    }
} -result {{udlibtk: Vgs = -1e-6 V, Vds = 0.4 V is outside the table (Vgs 0 to 1 V, Vds 0 to 0.8 V)} {udlibtk: Vgs = 1.000001 V, Vds = 0.4 V is outside the table (Vgs 0 to 1 V, Vds 0 to 0.8 V)} {udlibtk: Vgs = 0.5 V, Vds = 0.800001 V is outside the table (Vgs 0 to 1 V, Vds 0 to 0.8 V)} {udlibtk: Vgs = 1.0 V, Vds = -1e-6 V (exchanged: Vgs = 1.000001 V, Vds = 1e-06 V) is outside the table (Vgs 0 to 1 V, Vds 0 to 0.8 V)} {udlibtk: Vgs = -0.3 V, Vds = -0.800001 V (exchanged: Vgs = 0.500001 V, Vds = 0.800001 V) is outside the table (Vgs 0 to 1 V, Vds 0 to 0.8 V)}}

# --- the table file ---------------------------------------------------------------------

# The small table written as nmos_rvt at tt, its lines changed by script (a lambda on the line
# list), read back.
proc small_file {name {script {}}} {
    set path [file join [scratch ivtable_$name] tt nmos_rvt.txt]
    file mkdir [file dirname $path]
    ::udlibtk::ivtable::write_table $path [dict merge $::small {device nmos_rvt corner tt}]
    if {$script ne ""} {
        set lines [split [string trimright [::udlibtk::read_file $path] \n] \n]
        ::udlibtk::write_atomic $path [join [apply [list lines $script] $lines] \n]\n
    }
    return $path
}

test ivtable-file-round-trip {a written table reads back whole, in the same layout} -body {
    set table [::udlibtk::ivtable::read_table [small_file round_trip]]
    list [dict get $table currents] [dict get $table nvgs] [dict get $table vds0_v] [dict get $table device] [dict get $table corner]
} -result {{1 2 4 3 7 12 5 11 20} 3 0 nmos_rvt tt}

test ivtable-file-lines {the file's lines: head, version, device, sources, grid, rows and end} -body {
    set lines [split [::udlibtk::read_file [small_file lines]] \n]
    list [lindex $lines 0] [lmap l [lrange $lines 3 6] {lindex $l 1}] [lrange $lines 7 end]
} -result {{# generated by make ivtables from tcl/ivtable.tcl; do not edit} {templates/ivtable.sp tcl/ivtable.tcl asap7/models/ngspice/7nm_TT.pm asap7/models/osdi/bsimcmg.osdi} {{grid vgs0_v=0 dvgs_v=0.5 nvgs=3 vds0_v=0 dvds_v=0.4 nvds=3} {ids_a_per_fin vds_v=0 1 2 4} {ids_a_per_fin vds_v=0.4 3 7 12} {ids_a_per_fin vds_v=0.8 5 11 20} {end 9} {}}}

test ivtable-file-cut {a row cut short fails, naming the file and line} -body {
    ::udlibtk::ivtable::read_table [small_file cut {lset lines 9 {ids_a_per_fin vds_v=0.4 3 7}; set lines}]
} -returnCodes error -match glob -result {udlibtk: */ivtable_cut/tt/nmos_rvt.txt: line 10: row 1 has 2 currents, the grid has nvgs=3}

test ivtable-file-not-a-number {a value that is not a number fails, naming the file and line} -body {
    ::udlibtk::ivtable::read_table [small_file number {lset lines 10 {ids_a_per_fin vds_v=0.8 5 1x 20}; set lines}]
} -returnCodes error -match glob -result {udlibtk: */ivtable_number/tt/nmos_rvt.txt: line 11: row 2: '1x' is not a current}

test ivtable-file-no-end {a file without its end line fails, naming the file} -body {
    ::udlibtk::ivtable::read_table [small_file no_end {lrange $lines 0 end-1}]
} -returnCodes error -match glob -result {udlibtk: */ivtable_no_end/tt/nmos_rvt.txt: no end line (the file stops at line 11)}

test ivtable-file-end-count {an end line whose count differs from the rows fails} -body {
    ::udlibtk::ivtable::read_table [small_file end_count {lset lines end {end 8}; set lines}]
} -returnCodes error -match glob -result {udlibtk: */ivtable_end_count/tt/nmos_rvt.txt: line 12: the end line counts 8 currents, the rows hold 9}

test ivtable-file-row-missing {a row left out fails where the grid expects it} -body {
    ::udlibtk::ivtable::read_table [small_file row_missing {lreplace $lines 9 9}]
} -returnCodes error -match glob -result {udlibtk: */ivtable_row_missing/tt/nmos_rvt.txt: line 10: row 1 is at vds_v=0.8, the grid puts it at 0.4}

test ivtable-file-grid-mismatch {a grid that does not match the rows fails: more points an axis, or another step} -body {
    set more [catch {::udlibtk::ivtable::read_table [small_file grid_count {lset lines 7 [string map {nvgs=3 nvgs=4} [lindex $lines 7]]; set lines}]} a]
    set step [catch {::udlibtk::ivtable::read_table [small_file grid_step {lset lines 7 [string map {dvds_v=0.4 dvds_v=0.5} [lindex $lines 7]]; set lines}]} b]
    list $more [string match {*/ivtable_grid_count/tt/nmos_rvt.txt: line 9: row 0 has 3 currents, the grid has nvgs=4} $a] \
        $step [string match {*/ivtable_grid_step/tt/nmos_rvt.txt: line 10: row 1 is at vds_v=0.4, the grid puts it at 0.5} $b]
} -result {1 1 1 1}

test ivtable-file-text-after-end {text after the end line fails} -body {
    ::udlibtk::ivtable::read_table [small_file after_end {lappend lines {end 9}}]
} -returnCodes error -match glob -result {udlibtk: */ivtable_after_end/tt/nmos_rvt.txt: line 13: text after the end line}

test ivtable-file-stale {a source whose SHA-256 differs, or another ngspice, fails asking for make ivtables} -body {
    set source [catch {::udlibtk::ivtable::read_table [small_file stale {lset lines 4 "sha256 tcl/ivtable.tcl [string repeat 0 64]"; set lines}]} a]
    set version [catch {::udlibtk::ivtable::read_table [small_file version {lset lines 1 {# ** ngspice-44 : Circuit level simulation program}; set lines}]} b]
    list $source [string match {*/nmos_rvt.txt: tcl/ivtable.tcl has changed since the table was made (sha256 0000*, now *); run make ivtables} $a] \
        $version [string match {*/nmos_rvt.txt: line 2: the table was made with '** ngspice-44 *', ngspice is now '*'; run make ivtables} $b]
} -result {1 1 1 1}

test ivtable-file-head {a file without the generated head fails} -body {
    ::udlibtk::ivtable::read_table [small_file head {lreplace $lines 0 0}]
} -returnCodes error -match glob -result {udlibtk: */ivtable_head/tt/nmos_rvt.txt: line 1: not a device table written by make ivtables}

test ivtable-file-missing {a missing table fails asking for make ivtables, for the reader and for its SHA-256} -body {
    set folder [scratch ivtable_missing]
    catch {::udlibtk::ivtable::table tt nmos_rvt $folder} a
    catch {::udlibtk::ivtable::sha256 tt nmos_rvt $folder} b
    list [string match {udlibtk: the device table */ivtable_missing/tt/nmos_rvt.txt is missing; run make ivtables} $a] \
        [string match {udlibtk: the device table */ivtable_missing/tt/nmos_rvt.txt is missing; run make ivtables} $b]
} -result {1 1}

test ivtable-file-other-device {a file that holds another device than its name fails} -body {
    set path [small_file other_device]
    set text [::udlibtk::read_file $path]
    file delete $path
    ::udlibtk::write_atomic [file join [file dirname $path] nmos_lvt.txt] $text
    ::udlibtk::ivtable::table tt nmos_lvt [file dirname [file dirname $path]]
} -returnCodes error -match glob -result {*/nmos_lvt.txt holds nmos_rvt at tt, not nmos_lvt at tt; run make ivtables}

test ivtable-sha256 {the SHA-256 of a table is its file's} -body {
    set path [small_file sha256]
    expr {[::udlibtk::ivtable::sha256 tt nmos_rvt [file dirname [file dirname $path]]] eq [lindex [exec sha256sum $path] 0]}
} -result 1

test ivtable-unknown-device {an unknown device is an error naming it} -body {
    ::udlibtk::ivtable::table_path tt nmos_hvt
} -returnCodes error -result {udlibtk: unknown device 'nmos_hvt' (known: nmos_rvt, nmos_lvt, nmos_slvt, pmos_rvt, pmos_lvt, pmos_slvt)}

# --- the factor fit ---------------------------------------------------------------------

# A reference on Vgs 0 to 1 V and Vds 0 to 0.9 V, I = (Vgs + 0.1)^2 Vds (0.2 + Vds), and an own
# table on Vgs 0.2 to 0.9 V and Vds 0 to 0.85 V, both in the window and one step past each of
# its edges, that is factor times the reference shifted by shift_v, times 1 + bump(vgs, vds).
proc reference_table {} {
    set currents {}
    for {set j 0} {$j < 19} {incr j} {
        for {set i 0} {$i < 11} {incr i} {
            set vgs [expr {$i * 0.1}]
            set vds [expr {$j * 0.05}]
            lappend currents [expr {($vgs + 0.1) ** 2 * $vds * (0.2 + $vds)}]
        }
    }
    return [dict create vgs0_v 0.0 dvgs_v 0.1 nvgs 11 vds0_v 0.0 dvds_v 0.05 nvds 19 currents $currents]
}

proc own_table {reference factor shift_v {bump {}}} {
    set currents {}
    for {set j 0} {$j < 18} {incr j} {
        for {set i 0} {$i < 8} {incr i} {
            set vgs [expr {0.2 + $i * 0.1}]
            set vds [expr {$j * 0.05}]
            set current [expr {$factor * [lindex [::udlibtk::ivtable::current $reference [expr {$vgs - $shift_v}] $vds] 0]}]
            if {$bump ne ""} { set current [expr {$current * (1.0 + [{*}$bump $i $j])}] }
            lappend currents $current
        }
    }
    return [dict create vgs0_v 0.2 dvgs_v 0.1 nvgs 8 vds0_v 0.0 dvds_v 0.05 nvds 18 currents $currents]
}

# Twice the current one step past each edge of the window: Vgs 0.2 and 0.9 V, Vds 0 and 0.85 V.
proc past_window {i j} { expr {$i == 0 || $i == 7 || $j == 0 || $j == 17 ? 1.0 : 0.0} }

test ivtable-factor-known {the factor fit recovers a known factor and shift off the grid, the window's edges in and one step past them out} -body {
    set reference [reference_table]
    set fit [::udlibtk::ivtable::factor_fit $reference [own_table $reference 1.07 -0.03 past_window] -0.03]
    list [format %.9f [dict get $fit factor]] [format %.6f [dict get $fit rms_pct]] [format %.6f [dict get $fit worst_pct]] [dict get $fit points]
} -result {1.070000000 0.000000 0.000000 96}

# Two points off by +3% and -1% (Vgs 0.4 V, Vds 0.2 V and Vgs 0.7 V, Vds 0.6 V), in either order.
proc two_bumps {first second i j} {
    if {$i == 2 && $j == 4} { return $first }
    if {$i == 5 && $j == 12} { return $second }
    return 0.0
}

test ivtable-factor-worst {worst_pct is the greatest relative error, the point off by 3%, whichever of two unequal errors comes first} -body {
    set reference [reference_table]
    lmap bumps {{0.03 -0.01} {-0.01 0.03}} {
        set fit [::udlibtk::ivtable::factor_fit $reference [own_table $reference 1.0 0.0 [list two_bumps {*}$bumps]] 0.0]
        # The error of a point off by e is factor / (1 + e) - 1.
        set a [dict get $fit factor]
        list [expr {abs([dict get $fit worst_pct] - 100.0 * abs($a / 1.03 - 1.0)) < 1e-9}] [format %.2f [dict get $fit worst_pct]]
    }
} -result {{1 2.89} {1 2.89}}

test ivtable-factor-not-positive {an own current at or below 0 in the window fails, naming the point} -body {
    set reference [reference_table]
    set own [own_table $reference 1.0 0.0]
    dict set own currents [lreplace [dict get $own currents] [expr {4 * 8 + 2}] [expr {4 * 8 + 2}] 0.0]
    ::udlibtk::ivtable::factor_fit $reference $own 0.0
} -returnCodes error -match glob -result {udlibtk: factor fit: the own current at Vgs = 0.4* V, Vds = 0.2 V is 0.0 A, not above 0}

# --- the sweeps -------------------------------------------------------------------------

test ivtable-deck-pfet {a pfet's deck drives its gate and drain with the opposite sign} -body {
    set text [::udlibtk::ivtable::deck pmos_rvt tt]
    list [regexp {\nN1 d g 0 0 pmos_rvt L=2e-08 nfin=3\n} $text] [regexp {\ndc Vg 0.6 -1.2 -0.01 Vd 0 -1.2 -0.01\n} $text] \
        [regexp {\ndc Vg -0.6 1.2 0.01 Vd 0 1.2 0.01\n} [::udlibtk::ivtable::deck nmos_rvt tt]]
} -result {1 1 1}

# The tables the checks below need, swept into a scratch folder: nmos_rvt, pmos_rvt and
# nmos_slvt at tt.
set ::swept [scratch ivtable_swept]
foreach device {nmos_rvt pmos_rvt nmos_slvt} {
    ::udlibtk::ivtable::run $device tt $::swept [file join $::swept run_$device]
}
set ::log_lines [split [::udlibtk::read_file [file join $::swept run_nmos_rvt deck.log]] \n]

# nmos_rvt's output with its lines changed, read as the sweep.
proc read_changed {script} {
    set lines [apply [list lines $script] $::log_lines]
    ::udlibtk::ivtable::read_sweep $lines n [::udlibtk::ivtable::grid] deck.log
}

# The log line of a row of the sweep
proc row_line {k} { lsearch -regexp $::log_lines "^$k\t" }

test ivtable-sweep-reads {the nmos_rvt output reads whole; the table file holds its currents to ten digits} -body {
    set currents [read_changed {set lines}]
    set worst 0.0
    foreach a $currents b [dict get [::udlibtk::ivtable::table tt nmos_rvt $::swept] currents] {
        set worst [expr {max($worst, abs($a - $b) / max(abs($a), 1e-30))}]
    }
    list [llength $currents] [expr {$worst < 1e-9}]
} -result {21901 1}

test ivtable-sweep-row-missing {a row left out of the output fails, naming the line} -body {
    set k [row_line 6464]
    list [expr {$k + 1}] [catch {read_changed "lreplace \$lines $k $k"} err] $err
} -match glob -result {* 1 {udlibtk: deck.log: line *: row 6465, expected row 6464}}

test ivtable-sweep-not-a-number {a value that is not a number fails, naming the line} -body {
    set k [row_line 6464]
    catch {read_changed [list lset lines $k [regsub {e-0(\d)\s*$} [lindex $::log_lines $k] {x-0\1}]]} err
    string match "udlibtk: deck.log: line [expr {$k + 1}]: garbled row '6464\t*x-0*'" $err
} -result 1

test ivtable-sweep-off-grid {a row at another drain voltage fails, naming the line} -body {
    set k [row_line 6464]
    catch {read_changed [list lset lines $k [string map {3.500000000e-01 3.600000000e-01} [lindex $::log_lines $k]]]} err
    string match "udlibtk: deck.log: line [expr {$k + 1}]: row 6464 is at Vg = 6.9*e-01 V, Vd = 3.600000000e-01 V; expected Vg = 0.69 V, Vd = 0.35 V" $err
} -result 1

test ivtable-sweep-short {an output that stops short of the grid fails} -body {
    set k [row_line 21000]
    catch {read_changed "lrange \$lines 0 $k"} err
    expr {$err eq "udlibtk: deck.log: 21001 rows of 21901; the output stops at line [expr {$k + 1}]"}
} -result 1

test ivtable-sweep-sign {an nfet drain current of the wrong sign fails; one inside the noise floor does not} -body {
    set k [row_line 6464]
    set wrong [catch {read_changed [list lset lines $k [regsub {\t-(\S+)\s*$} [lindex $::log_lines $k] "\t\\1"]]} err]
    # Vgs = -0.6 V, Vds = 0.35 V carries well under a nanoampere
    set j [row_line 6335]
    set noise [catch {read_changed [list lset lines $j [regsub {\t-?(\S+)\s*$} [lindex $::log_lines $j] "\t1e-10"]]}]
    list $wrong [string match "udlibtk: deck.log: line [expr {$k + 1}]: row 6464: drain current * A has the wrong sign" $err] $noise
} -result {1 1 0}

# --- the tables against the I_eff sweeps ------------------------------------------------

# Relative difference of a table's current at a point and a current in uA per fin.
proc off_by {table vgs_v vds_v current_ua} {
    expr {[lindex [::udlibtk::ivtable::current $table $vgs_v $vds_v] 0] * 1e6 / $current_ua - 1.0}
}

test ivtable-ih {nmos_rvt and pmos_rvt at (0.70 V, 0.35 V) within 0.5% of the committed I_H of the 1-D sweeps} -body {
    lmap polarity {n p} device {nmos_rvt pmos_rvt} {
        set table [::udlibtk::ivtable::table tt $device $::swept]
        set i_h [dict get [::udlibtk::device::ieff_of R $polarity 0.70] i_h]
        # the point on the grid, at index j * nvgs + i
        set k [expr {35 * 181 + 130}]
        list [format %.1f $i_h] [expr {abs([off_by $table 0.70 0.35 $i_h]) < 0.005}] \
            [expr {abs([lindex [dict get $table currents] $k] / [lindex [::udlibtk::ivtable::current $table 0.70 0.35] 0] - 1.0) < 1e-9}]
    }
} -result {{31.9 1 1} {25.2 1 1}}

test ivtable-ih-past-limit {the same check fails on the nmos_rvt table 0.6% high or low} -body {
    set table [::udlibtk::ivtable::table tt nmos_rvt $::swept]
    set i_h [dict get [::udlibtk::device::ieff_of R n 0.70] i_h]
    lmap scale {1.006 0.994} {
        dict set table currents [lmap i [dict get [::udlibtk::ivtable::table tt nmos_rvt $::swept] currents] {expr {$i * $scale}}]
        expr {abs([off_by $table 0.70 0.35 $i_h]) < 0.005}
    }
} -result {0 0}

# --- flavours ---------------------------------------------------------------------------

# fits/devices.txt with nmos_slvt's threshold at tt 10 mV higher, in a scratch file.
proc fits_sl_raised {} {
    set text [::udlibtk::read_file [file join $::root fits devices.txt]]
    if {![regexp -line {^fit nmos_slvt tt .*vt_v=(\S+) } $text -> vt]} { error "no nmos_slvt tt fit" }
    regsub -line "^(fit nmos_slvt tt .*vt_v=)$vt " $text "\\1[format %.8g [expr {$vt + 0.010}]] " text
    set path [file join [scratch ivtable_fits] devices.txt]
    ::udlibtk::write_atomic $path $text
    return $path
}

test ivtable-flavour-sl {SL's shift is its threshold less R's; its current is the factor times R's at the shifted Vgs} -body {
    set model [::udlibtk::ivtable::load tt n SL "" $::swept]
    set shift [expr {[dict get [::udlibtk::device::fit_of SL n tt] vt_v] - [dict get [::udlibtk::device::fit_of R n tt] vt_v]}]
    set by_hand [expr {[dict get $model factor] * [lindex [::udlibtk::ivtable::current [dict get $model reference] [expr {0.70 - $shift}] 0.35] 0]}]
    list [expr {[dict get $model shift_v] == $shift}] [format %.1f [expr {$shift * 1e3}]] \
        [expr {[lindex [::udlibtk::ivtable::flavour_current $model 0.70 0.35] 0] == $by_hand}] \
        [expr {[dict get $model factor] > 1.0 && [dict get $model factor] < 1.1}] [dict get $model points]
} -result {1 -128.6 1 1 3876}

test ivtable-flavour-r {R is the reference itself: shift 0, factor 1, not fitted} -body {
    set model [::udlibtk::ivtable::load tt n R "" $::swept]
    list [dict get $model shift_v] [dict get $model factor] [dict get $model points] \
        [expr {[::udlibtk::ivtable::flavour_current $model 0.55 0.2] eq [::udlibtk::ivtable::current [::udlibtk::ivtable::table tt nmos_rvt $::swept] 0.55 0.2]}]
} -result {0.0 1.0 0 1}

test ivtable-flavour-threshold-moved {SL's nmos threshold 10 mV higher moves SL's shift and current, and leaves R's} -body {
    set fits [fits_sl_raised]
    set before [::udlibtk::ivtable::load tt n SL "" $::swept]
    set after [::udlibtk::ivtable::load tt n SL $fits $::swept]
    set r_before [::udlibtk::ivtable::load tt n R "" $::swept]
    set r_after [::udlibtk::ivtable::load tt n R $fits $::swept]
    set i_before [lindex [::udlibtk::ivtable::flavour_current $before 0.70 0.35] 0]
    set i_after [lindex [::udlibtk::ivtable::flavour_current $after 0.70 0.35] 0]
    list [format %.6f [expr {[dict get $after shift_v] - [dict get $before shift_v]}]] [expr {abs($i_after / $i_before - 1.0) > 1e-3}] \
        [expr {[::udlibtk::ivtable::flavour_current $r_after 0.70 0.35] eq [::udlibtk::ivtable::flavour_current $r_before 0.70 0.35]}] \
        [dict get $r_after shift_v] [dict get $r_after factor]
} -result {0.010000 1 1 0.0 1.0}

test ivtable-flavour-missing-table {a flavour whose own table is missing fails asking for make ivtables} -body {
    ::udlibtk::ivtable::load tt p SL "" $::swept
} -returnCodes error -match glob -result {udlibtk: the device table */ivtable_swept/tt/pmos_slvt.txt is missing; run make ivtables}

cleanupTests
