# pincap.test: pin capacitance checked by a second simulation. Sign-off compares it only
# within a factor of 1.35; here the input of BUFx8 R at tt is driven through a 10 kOhm
# resistor by a slow step (another waveform and window than characterisation's), and the
# charge it takes while rising and gives back while falling, over the swing, is set beside
# the committed rise_capacitance and fall_capacitance. Charge between two settled states
# does not depend on the path between them, so the two must agree closely.
source [file join [file dirname [info script]] common.tcl]

test pincap-second-simulation {BUFx8 R tt: committed pin capacitances within 3% of a resistor-driven run} -setup {
    set d [scratch pincap]
} -body {
    set cell BUFx8_ASAP7_75t_R
    set lib [::udlibtk::liberty::read_lib [file join $::root liberty tt $cell.lib]]
    set pin [lindex [::udlibtk::liberty::groups [lindex [::udlibtk::liberty::groups $lib cell] 0] pin A] 0]
    set crise [::udlibtk::liberty::attr $pin rise_capacitance]
    set cfall [::udlibtk::liberty::attr $pin fall_capacitance]
    set deck [join [list "* second simulation of pin capacitance" \
        ".include \"[::udlibtk::ngspice::model_file tt]\"" [::udlibtk::netlist::subckt_text $cell R] \
        "Vvdd VDD 0 0.7" "Vvss VSS 0 0" "X1 VSS VDD A Y $cell" "Cl Y 0 5.76f" \
        "Vs S 0 PWL(0 0 10p 0 11p 0.7 2n 0.7 2.001n 0)" "Rs S A 10k" ".options noinit" ".control" \
        "tran 1p 4n 0 1p" \
        "meas tran q1 integ i(Vs) from=0 to=2n" "meas tran q2 integ i(Vs) from=2n to=3.99n" \
        "meas tran va1 find v(A) at=1.99n" "meas tran va2 find v(A) at=3.99n" ".endc" ".end"] \n]
    set v [::udlibtk::ngspice::values [::udlibtk::ngspice::run $deck $d] pincap]
    # The input must have settled at each rail for the charge to be the whole swing's.
    if {abs([dict get $v va1] - 0.7) > 0.001 || abs([dict get $v va2]) > 0.001} { error "input not settled: $v" }
    set r [expr {-[dict get $v q1] / 0.7 * 1e15}]
    set f [expr {[dict get $v q2] / 0.7 * 1e15}]
    puts "  committed rise $crise fF, fall $cfall fF; resistor-driven rise [format %.4f $r] fF, fall [format %.4f $f] fF"
    list [expr {abs($r - $crise) <= 0.03 * $r}] [expr {abs($f - $cfall) <= 0.03 * $f}]
} -result {1 1}

cleanupTests
