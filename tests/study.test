# study.test: the textbook study's report is made from the committed fits and runs alone, and
# its measures are checked by hand and on synthetic data.
source [file join [file dirname [info script]] common.tcl]

test study-report-current {the committed report is what make study writes now from the committed fits and runs} -body {
    expr {[::udlibtk::study::report_text] eq [::udlibtk::read_file [file join $::root reports textbook.md]]}
} -result 1

test study-supply-by-hand {INVx1 R cell_fall at 5 ps and 46.08 fF: d ln D / d ln VDD from the runs at 0.665 and 0.735 V} -body {
    # fits/study_delays.txt: 171.5739 ps at 0.665 V, 153.1004 ps at 0.735 V;
    # ln(153.1004 / 171.5739) / ln(0.735 / 0.665) = -0.113920 / 0.100083 = -1.138252
    set data [::udlibtk::study::by_key [::udlibtk::study::load_delays]]
    format %.5f [::udlibtk::study::measured_supply $data INVx1 R A cell_fall 5 46.08]
} -result -1.13825

test study-spread-orders {the spread is greatest over least, less one, whichever order the ratios come in} -body {
    list [format %.3f [::udlibtk::study::spread {1.0 1.25 1.1}]] [format %.3f [::udlibtk::study::spread {1.25 1.1 1.0}]]
} -result {25.000 25.000}

test study-two-term-exact {an entry made of the two terms exactly leaves no residual; one made otherwise leaves one} -body {
    set fit [::udlibtk::device::fit_of R n tt]
    set supplies {0.550 0.600 0.665 0.700 0.735 0.800}
    set exact [dict create]
    set other [dict create]
    foreach v $supplies {
        lassign [::udlibtk::study::terms $fit $v] load slew
        dict set exact [list X R A cell_fall $v 5 1] [expr {20.0 * $load + 7.0 * $slew}]
        dict set other [list X R A cell_fall $v 5 1] [expr {20.0 * $load * $load + 7.0}]
    }
    list [expr {[::udlibtk::study::two_term_residual $exact X R A cell_fall {5 1} $fit $supplies] < 1e-9}] \
        [expr {[::udlibtk::study::two_term_residual $other X R A cell_fall {5 1} $fit $supplies] > 0.1}]
} -result {1 1}

test study-missing-runs {a missing runs file fails, naming it} -body {
    ::udlibtk::study::report_text "" [file join [scratch study_missing] study_delays.txt]
} -returnCodes error -match glob -result {*study_delays.txt is missing or unreadable (make study-runs writes it)}

test study-missing-fits {a missing fits file fails, naming it} -body {
    ::udlibtk::study::report_text [file join [scratch study_missing_fits] devices.txt]
} -returnCodes error -match glob -result {*devices.txt*}

cleanupTests
