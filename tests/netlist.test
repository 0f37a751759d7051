# netlist.test: the flattened cell netlist, and the cell list.
source [file join [file dirname [info script]] common.tcl]

test netlist-flat-form {BUFx8: one element a line, no $ comments, N devices without W=, no nesting} -body {
    set lines [::udlibtk::netlist::flatten BUFx8_ASAP7_75t_R R]
    set bad {}
    foreach l $lines {
        if {[string match +* $l] || [string first "\$" $l] >= 0 || [string match -nocase x* $l]
            || [string match -nocase .subckt* $l] || [string match -nocase M* $l] || [regexp -nocase {\sw=} $l]} {
            lappend bad $l
        }
    }
    set devices [lsearch -all -inline -regexp $lines {^N\d+ }]
    list [llength $bad] [llength $devices] [llength [lsearch -all -inline -regexp $devices {nfin=\d}]]
} -result {0 20 20}

test netlist-flat-nodes {inlined parasitic nodes are named after their network and the cell's ports stay} -body {
    set lines [::udlibtk::netlist::flatten BUFx8_ASAP7_75t_R R]
    list [llength [lsearch -all -regexp $lines {PM_A_\d+}]] [llength [lsearch -all -regexp $lines { A( |$)}]] \
        [llength [lsearch -all -regexp $lines {\mvss\M}]]
} -result {^[1-9][0-9]* [1-9][0-9]* 0$} -match regexp

test netlist-flat-same-circuit {a second simulation: flat and nested netlists give the same delay} -setup {
    set d [scratch flat_vs_nested]
} -body {
    set cell BUFx8_ASAP7_75t_R
    set file [::udlibtk::netlist::kit_file R]
    set all [::udlibtk::netlist::subckts $file]
    # The nested netlist: the kit's own PM_ subcircuits and cell, with devices as N and no W=.
    set nested {}
    foreach name [dict keys $all] {
        if {$name ne $cell && ![string match "PM_${cell}%*" $name]} { continue }
        lassign [dict get $all $name] ports body
        lappend nested ".subckt $name [join $ports]"
        foreach w $body {
            if {[string match -nocase m* [lindex $w 0]]} {
                lappend nested [::udlibtk::netlist::device_line $w]
            } else {
                lappend nested [join $w]
            }
        }
        lappend nested ".ends"
    }
    set out {}
    foreach {tag sub} [list flat [::udlibtk::netlist::subckt_text $cell R] nested [join $nested \n]] {
        set deck [join [list "* $tag" ".include \"[::udlibtk::ngspice::model_file tt]\"" $sub \
            "Vvdd VDD 0 0.7" "Vvss VSS 0 0" "X1 VSS VDD A Y $cell" "Cl Y 0 5f" \
            "Va A 0 PWL(0 0 10p 0 30p 0.7)" ".options noinit" ".control" "tran 0.1p 200p" \
            "meas tran d trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 rise=1" ".endc" ".end"] \n]
        set v [::udlibtk::ngspice::values [::udlibtk::ngspice::run $deck [file join $d $tag]] $tag]
        lappend out [dict get $v d]
    }
    lassign $out flat nest
    puts "  flat [expr {$flat * 1e12}] ps, nested [expr {$nest * 1e12}] ps"
    expr {abs($flat - $nest) <= 1e-4 * $nest}
} -result 1

test netlist-unknown-cell {an unknown cell is an error naming the netlist file} -body {
    ::udlibtk::netlist::flatten NOPE_ASAP7_75t_R R
} -returnCodes error -match glob -result {*cell NOPE_ASAP7_75t_R is not in netlist file */asap7sc7p5t_28_R.sp}

test netlist-missing-file {a missing netlist file is an error naming it} -setup {
    set d [scratch no_netlist]
} -body {
    with_env PDK_ROOT $d { ::udlibtk::netlist::kit_file L }
} -returnCodes error -match glob -result {*netlist file */asap7/netlist/asap7sc7p5t_28_L.sp is missing*}

test netlist-no-pdk-root {an unset PDK_ROOT is an error naming it} -body {
    with_env PDK_ROOT {} { ::udlibtk::netlist::kit_file R }
} -returnCodes error -match glob -result {*$PDK_ROOT is not set*}

test cells-list-unknown {a cell list with an unknown base name fails, naming the netlist file} -setup {
    set d [scratch list_unknown]
    set fh [open [file join $d bad.list] w]; puts $fh "BUFx8\nNOPE2xp5"; close $fh
} -body {
    ::udlibtk::cells::expand [::udlibtk::cells::read_list [file join $d bad.list]]
} -returnCodes error -match glob -result {*cell NOPE2xp5_ASAP7_75t_R is not in netlist file */asap7sc7p5t_28_R.sp}

test cells-list-starter {the starter list expands to every flavour and each name is a subcircuit of its flavour's netlist} -body {
    set names {}
    set missing {}
    foreach c [::udlibtk::cells::expand [::udlibtk::cells::read_list [file join $::root cells starter.list]]] {
        lassign $c base flavour name
        lappend names $name
        if {[catch {::udlibtk::netlist::ports $name $flavour} e]} { lappend missing $e }
    }
    list $names $missing
} -result {{FAx1_ASAP7_75t_R FAx1_ASAP7_75t_L FAx1_ASAP7_75t_SL AOI22xp5_ASAP7_75t_R AOI22xp5_ASAP7_75t_L AOI22xp5_ASAP7_75t_SL MAJIxp5_ASAP7_75t_R MAJIxp5_ASAP7_75t_L MAJIxp5_ASAP7_75t_SL OAI21xp5_ASAP7_75t_R OAI21xp5_ASAP7_75t_L OAI21xp5_ASAP7_75t_SL XOR2xp5_ASAP7_75t_R XOR2xp5_ASAP7_75t_L XOR2xp5_ASAP7_75t_SL BUFx8_ASAP7_75t_R BUFx8_ASAP7_75t_L BUFx8_ASAP7_75t_SL NAND2xp5_ASAP7_75t_R NAND2xp5_ASAP7_75t_L NAND2xp5_ASAP7_75t_SL INVx1_ASAP7_75t_R INVx1_ASAP7_75t_L INVx1_ASAP7_75t_SL} {}}

test cells-list-garbled {a line that is not a base name fails} -setup {
    set d [scratch list_garbled]
    set fh [open [file join $d bad.list] w]; puts $fh "BUFx8 XOR2xp5"; close $fh
} -body {
    ::udlibtk::cells::read_list [file join $d bad.list]
} -returnCodes error -match glob -result {*is not a cell base name*}

cleanupTests
