# envelope.test: the worst-case envelope, its interpolation and its path check. A missing tool fails.
source [file join [file dirname [info script]] common.tcl]

proc envelope_case {name} { return [case [file join envelope $name]] }
proc merged {flavour corner} {
    set lib [file join $::root build lib udlibtk_${flavour}_${corner}.lib]
    if {![file isfile $lib]} { error "$lib does not exist (make merge writes it)" }
    return $lib
}

# Run bin/udlibtk; returns {rc output}, without Tcl's note on the exit status.
proc udl {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root bin udlibtk] {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} $out "" out
    return [list $rc $out]
}

# The path check in the sta shell with settings NAME=VALUE; returns {rc output}.
proc envelope_check {settings} {
    if {[auto_execok sta] eq ""} { error "sta is not on PATH" }
    set rc [catch {exec env {*}$settings sta -no_init -exit [file join $::root sta envelope.tcl] 2>@1} out]
    return [list $rc $out]
}

# A table's rows, by cell, pin, related pin and table: the first group of that arc, or with
# default 1 its group with no when
proc table_rows {path cell pin related table {default 0}} {
    set tree [::udlibtk::liberty::read_lib $path]
    set c [lindex [::udlibtk::liberty::groups $tree cell $cell] 0]
    set p [lindex [::udlibtk::liberty::groups $c pin $pin] 0]
    foreach t [::udlibtk::liberty::groups $p timing] {
        if {$default && [::udlibtk::liberty::attr $t when ""] ne ""} { continue }
        if {[::udlibtk::liberty::attr $t related_pin] eq $related} {
            return [::udlibtk::liberty::rows [::udlibtk::liberty::complex [lindex [::udlibtk::liberty::groups $t $table] 0] values]]
        }
    }
    error "$path: no $table of $cell $pin related to $related"
}

proc pin_attr {path cell pin name} {
    set tree [::udlibtk::liberty::read_lib $path]
    set c [lindex [::udlibtk::liberty::groups $tree cell $cell] 0]
    return [::udlibtk::liberty::attr [lindex [::udlibtk::liberty::groups $c pin $pin] 0] $name]
}

# A copy of a library at a corner of its own: its operating conditions 1 C warmer, so that the
# envelope does not take it for the same corner
proc other_corner {in out} {
    set text [::udlibtk::read_file $in]
    regexp {operating_conditions \((PVT_[^)]*)\)} $text -> name
    regexp {nom_temperature : ([0-9.]+);} $text -> temp
    set warmer [expr {$temp + 1}]
    set text [string map [list $name ${name}_warmer "nom_temperature : $temp;" "nom_temperature : $warmer;" \
        "    temperature : $temp;" "    temperature : $warmer;"] $text]
    ::udlibtk::write_atomic $out $text
    return $out
}

# A 3 x 3 table whose four corners all differ: index_1 10 20 40, index_2 1 2 4
set ::grid_table {{10 20 40} {1 2 4} {{1 2 4} {3 5 8} {6 9 15}}}

# --- interpolation ---------------------------------------------------------------------------

test envelope-interpolate-first-interval {off the grid in both axes, in the first interval of each} -body {
    # t = (15 - 10) / 10 = 0.5, u = (1.5 - 1) / 1 = 0.5: 0.25 x (1 + 2 + 3 + 5) = 2.75
    ::udlibtk::envelope::interpolate $::grid_table 15 1.5 t
} -result 2.75

test envelope-interpolate-last-interval {off the grid in both axes, in the last interval of each, at unequal weights} -body {
    # t = (35 - 20) / 20 = 0.75, u = (3.5 - 2) / 2 = 0.75:
    # 0.0625 x 5 + 0.1875 x 8 + 0.1875 x 9 + 0.5625 x 15 = 0.3125 + 1.5 + 1.6875 + 8.4375 = 11.9375
    ::udlibtk::envelope::interpolate $::grid_table 35 3.5 t
} -result 11.9375

test envelope-interpolate-mixed-intervals {the last interval of index_1 and the first of index_2, then the reverse} -body {
    # (30, 1.25): t = 0.5, u = 0.25: 0.375 x 3 + 0.125 x 5 + 0.375 x 6 + 0.125 x 9 = 1.125 + 0.625 + 2.25 + 1.125 = 5.125
    # (12, 3): t = 0.2, u = 0.5: 0.4 x 2 + 0.4 x 4 + 0.1 x 5 + 0.1 x 8 = 0.8 + 1.6 + 0.5 + 0.8 = 3.7
    list [::udlibtk::envelope::interpolate $::grid_table 30 1.25 t] [format %.6g [::udlibtk::envelope::interpolate $::grid_table 12 3 t]]
} -result {5.125 3.7}

test envelope-interpolate-on-grid {a grid point and the table's last corner give their entries} -body {
    list [::udlibtk::envelope::interpolate $::grid_table 20 2 t] [::udlibtk::envelope::interpolate $::grid_table 40 4 t] \
        [::udlibtk::envelope::interpolate $::grid_table 10 1 t]
} -result {5.0 15.0 1.0}

test envelope-interpolate-outside {a point past either end of either axis is refused, not extrapolated} -body {
    lmap point {{41 2} {9 2} {20 4.01} {20 0.5}} {
        lassign $point x y
        catch {::udlibtk::envelope::interpolate $::grid_table $x $y "cell X"} message
        regexp {lies outside the table's range .*; envelope does not extrapolate} $message
    }
} -result {1 1 1 1}

test envelope-num-up {an interpolated entry is written to 4 digits rounded up, never below the value} -body {
    lmap x {27.183673 27.18 1.23449 -1.23456 9.99961 0.0123451 95.0} {::udlibtk::envelope::num_up $x}
} -result {27.19 27.18 1.235 -1.234 10 0.01235 95}

# --- the envelope of two small corners -------------------------------------------------------

test envelope-greatest-both-orders {each entry is the greater of two corners whichever comes first, with unequal entries either way} -body {
    set d [scratch envelope_orders]
    set out {}
    foreach order {{slow fast} {fast slow}} {
        set f [file join $d [join $order _].lib]
        lassign [udl envelope -out $f -name e {*}[lmap n $order {envelope_case $n.lib}]] rc message
        if {$rc} { error $message }
        # slow cell_rise (5 ps, 1 fF) is 10 and fast 11; at (80 ps, 16 fF) slow 80 and fast 79
        set rows [table_rows $f INV Y A cell_rise]
        lappend out [lindex $rows 0 0] [lindex $rows 2 2] [lindex [table_rows $f INV Y A cell_fall] 2 2]
    }
    set out
} -result {11 80 73.5 11 80 73.5}

test envelope-capacitance {each pin capacitance is the greatest of the corners and max_capacitance the least, in both orders} -body {
    set d [scratch envelope_capacitance]
    set out {}
    foreach order {{slow fast} {fast slow}} {
        set f [file join $d [join $order _].lib]
        udl envelope -out $f -name e {*}[lmap n $order {envelope_case $n.lib}]
        # capacitance slow 0.50 fast 0.55; fall_capacitance slow 0.48 fast 0.45; max_capacitance 16 and 12
        lappend out [pin_attr $f INV A capacitance] [pin_attr $f INV A fall_capacitance] [pin_attr $f INV Y max_capacitance]
    }
    set out
} -result {0.55 0.48 12 0.55 0.48 12}

test envelope-other-grid {a corner on another grid is read at the first corner's points by bilinear interpolation, rounded up} -body {
    set d [scratch envelope_grid]
    set f [file join $d e.lib]
    udl envelope -out $f -name e [envelope_case slow.lib] [envelope_case fast_other_grid.lib]
    # fast_other_grid cell_rise at (20 ps, 4 fF), on its grid 5 40 80 x 1 8 16: t = 15/35, u = 3/7,
    # (16 x 12 + 12 x 30 + 12 x 20 + 9 x 60) / 49 = 1332 / 49 = 27.18367, above slow's 25: 27.19.
    # At (5 ps, 1 fF) its 12 is above slow's 10; at (80 ps, 16 fF) its 95 is above slow's 80.
    set rows [table_rows $f INV Y A cell_rise]
    list [lindex $rows 1 1] [lindex $rows 0 0] [lindex $rows 2 2] [::udlibtk::liberty::numbers \
        [::udlibtk::liberty::complex [lindex [::udlibtk::liberty::groups [::udlibtk::liberty::read_lib $f] lu_table_template delay_3x3] 0] index_1]]
} -result {27.19 12 95 {5 20 80}}

# A listed miss: the envelope is taken at the first corner's grid points only, so between them
# it can lie below a corner on a finer grid. Slow cell_rise at 1 fF is 10, 14 and 30 ps at 5, 20
# and 80 ps; fast_finer_grid's is 9, 10, 13, 25 and 29 at 5, 10, 20, 40 and 80 ps. The envelope's
# points are 10, 14 and 30, so at 40 ps OpenSTA reads 14 + 16 / 3 = 19.33 ps from it, and 25 ps
# from the fast corner.
test envelope-bounds-finer-grid {between the first corner's grid points the envelope is not below a corner on a finer grid} -body {
    set d [scratch envelope_finer]
    set f [file join $d e.lib]
    lassign [udl envelope -out $f -name e [envelope_case slow.lib] [envelope_case fast_finer_grid.lib]] rc message
    if {$rc} { error $message }
    set tree [::udlibtk::liberty::read_lib $f]
    set fast [::udlibtk::liberty::read_lib [envelope_case fast_finer_grid.lib]]
    set table {}
    foreach lib [list $tree $fast] {
        set pin [lindex [::udlibtk::liberty::groups [lindex [::udlibtk::liberty::groups $lib cell INV] 0] pin Y] 0]
        set group [lindex [::udlibtk::liberty::groups [lindex [::udlibtk::liberty::groups $pin timing] 0] cell_rise] 0]
        lappend table [::udlibtk::envelope::table_data $lib $group INV]
    }
    lassign $table enveloped corner
    expr {[::udlibtk::envelope::interpolate $enveloped 40 1 e] >= [::udlibtk::envelope::interpolate $corner 40 1 fast]}
} -result 1

test envelope-outside-range-refused {a corner whose grid does not reach the first corner's last point is refused, naming the file, cell and table} -body {
    set d [scratch envelope_narrow]
    set narrow [file join $d fast_narrow.lib]
    ::udlibtk::write_atomic $narrow [string map {{index_1 ("5, 40, 80");} {index_1 ("5, 40, 60");}} \
        [::udlibtk::read_file [envelope_case fast_other_grid.lib]]]
    lassign [udl envelope -out [file join $d e.lib] -name e [envelope_case slow.lib] $narrow] rc message
    list $rc [regexp {build/test/envelope_narrow/fast_narrow.lib: cell INV pin Y, timing related to A with no when, cell_rise, index_1: 80 lies outside the table's range 5 to 60} $message] \
        [file exists [file join $d e.lib]]
} -result {1 1 0}

test envelope-falls-with-slew {a table that falls as an index rises takes the greater entry of a smaller index, and says where it came from} -body {
    set table {{5 10} {1 2} {{10 20} {8 25}}}
    lassign [::udlibtk::envelope::greatest_table [list [list {} {} t]]] rows origins
    list $rows $origins
} -setup {
    # greatest_table reads each table through table_data; one in-memory table stands in
    rename ::udlibtk::envelope::table_data ::udlibtk::envelope::table_data_kept
    proc ::udlibtk::envelope::table_data {tree table where} { return {{5 10} {1 2} {{10 20} {8 25}}} }
} -cleanup {
    rename ::udlibtk::envelope::table_data {}
    rename ::udlibtk::envelope::table_data_kept ::udlibtk::envelope::table_data
} -result {{{10 20} {10 25}} {{0 0 0} {0 0 1} {0 0 0} {0 1 1}}}

test envelope-cell-left-out {a cell absent at one corner is left out of the envelope and listed, never enveloped over the corners left} -body {
    set d [scratch envelope_left_out]
    set fast [file join $d fast_no_buf.lib]
    set text [::udlibtk::read_file [envelope_case fast.lib]]
    ::udlibtk::write_atomic $fast [string range $text 0 [string first "  cell (BUF)" $text]-1]\}\n
    set f [file join $d e.lib]
    lassign [udl envelope -out $f -name e [envelope_case slow.lib] $fast] rc message
    set tree [::udlibtk::liberty::read_lib $f]
    list $rc [lmap c [::udlibtk::liberty::groups $tree cell] {::udlibtk::liberty::names $c}] \
        [regexp {left out: BUF, absent in build/test/envelope_left_out/fast_no_buf.lib} $message] \
        [regexp {cells left out \(absent at some corner\):\n\s+BUF, absent in build/test/envelope_left_out/fast_no_buf.lib} [::udlibtk::read_file $f]]
} -result {0 INV 1 1}

test envelope-threshold-refused {a threshold that differs is refused in both orders, naming both files and values} -body {
    set d [scratch envelope_threshold]
    set changed [file join $d fast_threshold.lib]
    ::udlibtk::write_atomic $changed [string map {{input_threshold_pct_rise : 50;} {input_threshold_pct_rise : 40;}} \
        [::udlibtk::read_file [envelope_case fast.lib]]]
    set out {}
    foreach order [list [list [envelope_case slow.lib] $changed] [list $changed [envelope_case slow.lib]]] {
        lassign [udl envelope -out [file join $d e.lib] -name e {*}$order] rc message
        lappend out $rc [regexp {^udlibtk envelope: (\S+) and (\S+) differ in input_threshold_pct_rise: '(50|40)' in \1, '(50|40)' in \2; envelope does not pick one$} $message]
    }
    lappend out [file exists [file join $d e.lib]]
} -result {1 1 1 1 0}

test envelope-unit-refused {a time unit that differs is refused, naming the unit} -body {
    set d [scratch envelope_unit]
    set changed [file join $d fast_ns.lib]
    ::udlibtk::write_atomic $changed [string map {{time_unit : "1ps";} {time_unit : "1ns";}} [::udlibtk::read_file [envelope_case fast.lib]]]
    lassign [udl envelope -out [file join $d e.lib] -name e [envelope_case slow.lib] $changed] rc message
    list $rc [regexp {differ in time_unit: '1ps' in tests/cases/envelope/slow.lib, '1ns' in build/test/envelope_unit/fast_ns.lib; envelope does not pick one} $message]
} -result {1 1}

test envelope-arc-missing-refused {an arc present at one corner only is refused, naming the cell, pin and arc} -body {
    set d [scratch envelope_arc]
    set text [::udlibtk::read_file [envelope_case fast.lib]]
    set at [string first "related_pin : \"A\";" $text]
    set changed [file join $d fast_arc.lib]
    ::udlibtk::write_atomic $changed [string replace $text $at [expr {$at + 17}] {related_pin : "B";}]
    set out {}
    foreach order [list [list [envelope_case slow.lib] $changed] [list $changed [envelope_case slow.lib]]] {
        lassign [udl envelope -out [file join $d e.lib] -name e {*}$order] rc message
        lappend out $rc [regexp {cell INV pin Y has a timing group related to (A|B) with no when in \S+ but not in \S+} $message]
    }
    set out
} -result {1 1 1 1}

test envelope-same-corner-refused {two inputs of one corner are refused} -body {
    lassign [udl envelope -out [file join [scratch envelope_same] e.lib] -name e [envelope_case slow.lib] [envelope_case slow.lib]] rc message
    list $rc $message
} -result {1 {udlibtk envelope: two inputs are of one corner (ss, ss)}}

test envelope-arguments {a missing input, too few inputs and a bad name are refused before anything is written} -body {
    set d [scratch envelope_arguments]
    set out {}
    foreach args [list [list -out $d/e.lib -name e [envelope_case slow.lib] $d/none.lib] \
                       [list -out $d/e.lib -name e [envelope_case slow.lib]] \
                       [list -out $d/e.lib -name 9e [envelope_case slow.lib] [envelope_case fast.lib]] \
                       [list -out $d/none/e.lib -name e [envelope_case slow.lib] [envelope_case fast.lib]]] {
        lassign [udl envelope {*}$args] rc message
        lappend out $rc [string range $message 0 [string first " " $message 18]-1]
    }
    lappend out [file exists $d/e.lib]
} -result {1 {udlibtk envelope: input} 1 {udlibtk envelope: give} 1 {udlibtk envelope: -name} 1 {udlibtk: the folder} 0}

# --- the committed libraries -----------------------------------------------------------------

test envelope-make {make envelope writes each flavour's envelope of ss, tt and ff, on the ss grid, with per-corner counts in its header} -body {
    set out {}
    foreach flavour {R L SL} {
        set target build/lib/udlibtk_${flavour}_envelope.lib
        set f [file join $::root $target]
        file delete $f
        lassign [list [catch {exec make -C $::root --no-print-directory $target 2>@1} message] $message] rc message
        if {$rc} { error $message }
        set text [::udlibtk::read_file $f]
        lappend out [regexp {corner ss: build/lib/udlibtk_\w+_ss.lib \(PVT_0P63V_100C: process 1, 0.63 V, 100 C\) sha256 [0-9a-f]{64}\n\s+corner tt: .*\n\s+corner ff: } $text] \
            [regexp {cell_rise: ss 3087, tt 0, ff 0} $text] [regexp {capacitance: ss 0, tt 0, ff 19} $text] \
            [llength [::udlibtk::liberty::groups [::udlibtk::liberty::read_lib $f] cell]]
    }
    set out
} -result {1 1 1 8 1 1 1 8 1 1 1 8}

test envelope-entry-is-a-corner-entry {an envelope entry on the common grid is a corner's entry as written, to its digits} -body {
    set f [file join $::root build lib udlibtk_R_envelope.lib]
    set enveloped [table_rows $f XOR2xp5_ASAP7_75t_R Y A cell_rise]
    set ss [table_rows [merged R ss] XOR2xp5_ASAP7_75t_R Y A cell_rise]
    list [lindex $enveloped 3 4] [lindex $ss 3 4] [lindex $enveloped 6 6] [lindex $ss 6 6]
} -match regexp -result {^(\S+) \1 (\S+) \2$}

# A corner made to exceed ss: tt with every MAJIxp5 R delay times 1.6, so that the check
# has a corner other than ss to meet and the counts show entries from it.
test envelope-other-corner-wins {with a corner above ss on the carry path, the envelope takes its entries and meets its arrivals} -body {
    set d [scratch envelope_other_corner]
    set lib [merged R tt]
    foreach related {A B C} {
        foreach table {cell_rise cell_fall} {
            set next [file join $d tt_${related}_$table.lib]
            lassign [udl edit -lib $lib -out $next -cells MAJIxp5_ASAP7_75t_R -pin Y -related_pin $related -multiply $table -by 1.6] rc message
            if {$rc} { error $message }
            set lib $next
        }
    }
    set hot [other_corner $lib [file join $d tt_hot.lib]]
    set f [file join $d udlibtk_R_envelope.lib]
    lassign [udl envelope -out $f -name udlibtk_R_envelope [merged R ss] $hot [merged R ff]] rc message
    if {$rc} { error $message }
    regexp {cell_rise: ss (\d+), PVT_0P7V_25C_warmer (\d+), ff (\d+)} $message -> from_ss from_hot from_ff
    lassign [envelope_check [list UDLIBTK_FLAVOURS=R UDLIBTK_LIB_DIR=$d UDLIBTK_OUT=$d]] rc out
    set report [::udlibtk::read_file [file join $d envelope_R.txt]]
    # The hot corner arrives after ss at cout on the carry chain
    regexp {cin -> cout \(rise at cout\)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> at_envelope at_ss at_hot
    list $rc [expr {$from_hot > 0}] [expr {$at_hot > $at_ss}] [expr {$at_envelope >= $at_hot}]
} -result {0 1 1 1}

test envelope-falls-path {a corner with the smaller slew into a delay that falls with slew arrives later; the envelope still meets it} -body {
    set d [scratch envelope_falls]
    set a [file join $d a.lib]
    udl merge -out $a -name falls_a [file join $::root liberty tt INVx1_ASAP7_75t_SL.lib] [file join $::root liberty tt AOI22xp5_ASAP7_75t_SL.lib]
    lassign [udl edit -lib $a -out [file join $d b_tt.lib] -cells INVx1_ASAP7_75t_SL -pin Y -related_pin A -multiply rise_transition -by 0.5] rc message
    if {$rc} { error $message }
    set b [other_corner [file join $d b_tt.lib] [file join $d b.lib]]
    lassign [udl envelope -out [file join $d udlibtk_SL_envelope.lib] -name falls_envelope $a $b] rc message
    if {$rc} { error $message }
    lassign [envelope_check [list UDLIBTK_FLAVOURS=SL UDLIBTK_LIB_DIR=$d UDLIBTK_NETLIST_DIR=[envelope_case {}] \
        UDLIBTK_SDC=[envelope_case falls.sdc] UDLIBTK_TOP=falls UDLIBTK_OUT=$d UDLIBTK_PATHS=[list {in out fall}]]] rc out
    regexp {in -> out \(fall at out\)\s+(\S+)\s+(\S+)\s+(\S+)} [::udlibtk::read_file [file join $d envelope_SL.txt]] -> at_envelope at_a at_b
    # Corner b, whose inverter gives AOI22xp5 the smaller slew, arrives over 5 ps after a, though no
    # entry of b is greater than a's; with a's tables as they stand the envelope would be a.
    list $rc [expr {$at_b - $at_a > 5}] [expr {$at_envelope >= $at_b}]
} -result {0 1 1}

# --- trace -------------------------------------------------------------------------------

test envelope-trace-entry {trace of an envelope entry names the corner and point it came from, then traces that corner's entry} -body {
    lassign [udl trace -lib [file join $::root build lib udlibtk_R_envelope.lib] -cell XOR2xp5_ASAP7_75t_R -pin Y \
        -related_pin B -default -table cell_rise -index_1 40 -index_2 0.36] rc out
    set ss [lindex [table_rows [merged R ss] XOR2xp5_ASAP7_75t_R Y B cell_rise] 3 0]
    list $rc [regexp "cell_rise at index_1 40, index_2 0.36 holds $ss; the corners there: ss $ss, tt \\S+, ff \\S+" $out] \
        [regexp {it is corner ss's entry at that point, the greatest; traced below in its library\ntrace of \S+/build/lib/udlibtk_R_ss.lib} $out] \
        [regexp {cell XOR2xp5_ASAP7_75t_R at ss; pin Y, related_pin B, the timing group with no when} $out]
} -result {0 1 1 1}

test envelope-trace-capacitance {trace of an envelope's pin capacitance names the corner whose value is the greatest} -body {
    lassign [udl trace -lib [file join $::root build lib udlibtk_R_envelope.lib] -cell INVx1_ASAP7_75t_R -pin A -table capacitance] rc out
    set ff [pin_attr [merged R ff] INVx1_ASAP7_75t_R A capacitance]
    list $rc [regexp "capacitance holds $ff; the corners: ss \\S+, tt \\S+, ff $ff\n  it is corner ff's" $out] \
        [regexp {cell INVx1_ASAP7_75t_R at ff; pin A, capacitance} $out]
} -result {0 1 1}

test envelope-trace-raised {trace of an entry taken from a smaller index says so and traces the corner's entry at that index} -body {
    set f [file join $::root build lib udlibtk_R_envelope.lib]
    set rows [table_rows $f AOI22xp5_ASAP7_75t_R Y B1 rise_transition 1]
    set ss [table_rows [merged R ss] AOI22xp5_ASAP7_75t_R Y B1 rise_transition 1]
    # The first entry that differs from ss's own at its point
    set found ""
    foreach axis_1 {5 10 20 40 80 160 320} row $rows ss_row $ss {
        foreach axis_2 {0.36 0.72 1.44 2.88 5.76 11.52 23.04} value $row own $ss_row {
            if {$value ne $own && $found eq ""} { set found [list $axis_1 $axis_2 $value] }
        }
    }
    if {$found eq ""} { error "no AOI22xp5 R B1 rise_transition entry of the envelope is taken from a smaller index" }
    lassign $found x y value
    lassign [udl trace -lib $f -cell AOI22xp5_ASAP7_75t_R -pin Y -related_pin B1 -default -table rise_transition -index_1 $x -index_2 $y] rc out
    list $rc [regexp "rise_transition at index_1 $x, index_2 $y holds $value; .*\n  it is corner ss's entry at index_1 (\\S+), index_2 (\\S+), the greatest at a point of no greater index" $out]
} -result {0 1}

test envelope-trace-changed {trace refuses an envelope whose body was changed after it was written} -body {
    set d [scratch envelope_trace_changed]
    set f [file join $d e.lib]
    udl envelope -out $f -name e [envelope_case slow.lib] [envelope_case fast.lib]
    ::udlibtk::write_atomic $f [string map {{area : 0.04;} {area : 0.05;}} [::udlibtk::read_file $f]]
    lassign [udl trace -lib $f -cell INV -pin A -table capacitance] rc out
    list $rc $out
} -match glob -result {1 {udlibtk trace: */e.lib: its body no longer matches the SHA-256 its first comment records (it was changed after udlibtk envelope wrote it)}}

# --- the path check --------------------------------------------------------------------------

test envelope-shortfall-just-past {an arrival 0.1 ps short of a corner's fails, naming the path and corner; equal passes} -body {
    set path {cin cout rise}
    list [::udlibtk::envelope::shortfalls [dict create $path 100.0] [dict create ss [dict create $path 100.1]] [list $path]] \
        [::udlibtk::envelope::shortfalls [dict create $path 100.1] [dict create ss [dict create $path 100.1]] [list $path]]
} -result {{{{cin cout rise} ss 100.0 100.1 0.09999999999999432}} {}}

test envelope-shortfall-orders {unequal corner arrivals in both orders: the later corner is the one named} -body {
    set path {cin cout rise}
    set out {}
    foreach corners [list [dict create ss [dict create $path 120.0] tt [dict create $path 90.0]] \
                          [dict create tt [dict create $path 90.0] ss [dict create $path 120.0]]] {
        lappend out [lmap s [::udlibtk::envelope::shortfalls [dict create $path 110.0] $corners [list $path]] {lindex $s 1}]
        lappend out [llength [::udlibtk::envelope::shortfalls [dict create $path 125.0] $corners [list $path]]]
    }
    set out
} -result {ss 0 ss 0}

test envelope-shortfall-missing {a path without an arrival, or an arrival that is no number, fails naming the path} -body {
    set path {cin cout rise}
    set out {}
    foreach {envelope corners} [list {} [dict create ss [dict create $path 1]] \
                                     [dict create $path 1] [dict create ss {}] \
                                     [dict create $path 1] [dict create ss [dict create $path x]] \
                                     [dict create $path 1] {}] {
        catch {::udlibtk::envelope::shortfalls $envelope $corners [list $path]} message
        lappend out $message
    }
    set out
} -result {{udlibtk envelope check: the envelope has no arrival for path cin -> cout (rise at cout)} {udlibtk envelope check: corner ss has no arrival for path cin -> cout (rise at cout)} {udlibtk envelope check: arrival 'x' of path cin -> cout (rise at cout) is not a number} {udlibtk envelope check: no corner arrivals to compare}}

foreach flavour {R L SL} {
    test envelope-path-check-$flavour "on the mapped $flavour adder no corner arrives later than the envelope on any path of the list, and OpenSTA warns of nothing" -body {
        set d [scratch envelope_check_$flavour]
        lassign [envelope_check [list UDLIBTK_FLAVOURS=$flavour UDLIBTK_OUT=$d]] rc out
        set report [::udlibtk::read_file [file join $d envelope_$flavour.txt]]
        list $rc [regexp "envelope check $flavour: 20 paths, no corner arrives later than the envelope" $out] \
            [llength [regexp -all -inline -line {^\S+ -> \S+ \((?:rise|fall) at \S+\)} $report]]
    } -result {0 1 20}
}

test envelope-check-changed-input {an input changed since the envelope was made is refused, naming it} -body {
    set d [scratch envelope_changed]
    set a [file join $d a.lib]
    set b [file join $d b.lib]
    file copy [envelope_case slow.lib] $a
    file copy [envelope_case fast.lib] $b
    udl envelope -out [file join $d udlibtk_R_envelope.lib] -name e $a $b
    set fh [open $b a]; puts $fh " "; close $fh
    lassign [envelope_check [list UDLIBTK_FLAVOURS=R UDLIBTK_LIB_DIR=$d UDLIBTK_OUT=$d]] rc out
    list $rc [regexp {corner ff's library \S+/b.lib has changed since the envelope was made from it} $out]
} -result {1 1}

test envelope-check-missing-envelope {a missing envelope library fails, naming it} -body {
    set d [scratch envelope_missing]
    lassign [envelope_check [list UDLIBTK_FLAVOURS=R UDLIBTK_LIB_DIR=$d UDLIBTK_OUT=$d]] rc out
    list $rc [regexp {envelope check: \S+/udlibtk_R_envelope.lib does not exist \(make envelope writes it\)} $out]
} -result {1 1}

# --- the planted fault -----------------------------------------------------------------------

test envelope-fault-keeps-faster {with the envelope keeping the faster of two corner values, the path check fails and names a path and corner} -body {
    set copy [scratch envelope_fault]
    foreach f [exec git -C $::root ls-files] {
        file mkdir [file join $copy [file dirname $f]]
        file copy -force [file join $::root $f] [file join $copy $f]
    }
    file mkdir [file join $copy build]
    file copy [file join $::root build lib] [file join $copy build lib]
    exec git -C $copy init -q
    exec git -C $copy apply [file join $::root tests faults envelope_keeps_faster.patch]
    set rc [catch {exec make -C $copy --no-print-directory -B envelope envelope-check 2>@1} out]
    list $rc [regexp {the envelope is faster than a corner on \d+ paths} $out] \
        [regexp {R cin -> sum\[3\] \(rise at sum\[3\]\): corner ss arrives at [0-9.]+ ps, the envelope at [0-9.]+ ps} $out]
} -result {1 1 1}

cleanupTests
