# header.test: one header per flavour and corner, read from the kit; other shipped files
# must agree with it in value.
source [file join [file dirname [info script]] common.tcl]

test header-threshold-refused {a header with one threshold changed is refused, naming both files} -body {
    set ao [::udlibtk::header::ao_file R ff]
    set fx [fixture header_threshold_changed.lib]
    set tree [::udlibtk::liberty::read_lib $fx]
    ::udlibtk::header::check_agree [::udlibtk::header::head_tree $ao] $ao $tree $fx
} -returnCodes error -match regexp -result {input_threshold_pct_rise: '50' in .*AO_RVT_FF.*, '45' in .*header_threshold_changed.lib}

test header-threshold-refused-other-order {the same refusal with the files in the other order} -body {
    set ao [::udlibtk::header::ao_file R ff]
    set fx [fixture header_threshold_changed.lib]
    ::udlibtk::header::check_agree [::udlibtk::liberty::read_lib $fx] $fx [::udlibtk::header::head_tree $ao] $ao
} -returnCodes error -match regexp -result {'45' in .*header_threshold_changed.lib, '50' in .*AO_RVT_FF}

test header-ff-bufx8-xor2-accepted {BUFx8_R (INVBUF) with XOR2xp5_R (the 2025 SIMPLE file) at ff is accepted} -body {
    set a [::udlibtk::header::cell_index BUFx8_ASAP7_75t_R R ff]
    set b [::udlibtk::header::cell_index XOR2xp5_ASAP7_75t_R R ff]
    set fa [dict get $a source]
    set fb [dict get $b source]
    list [file tail $fa] [file tail $fb] \
        [::udlibtk::header::check_agree [::udlibtk::header::head_tree $fa] $fa [::udlibtk::header::head_tree $fb] $fb]
} -result {asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz 1}

test header-ff-link-resolved {the SIMPLE RVT FF link is read as the file it names} -body {
    file tail [::udlibtk::header::resolve [file join [::udlibtk::header::kit_dir] asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz]]
} -result {asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz}

test header-values-from-ao {the header's thresholds, voltage and templates come from the AO file} -body {
    set h [::udlibtk::header::load SL ss]
    list [file tail [dict get $h file]] [dict get $h vdd_v] [dict get $h temp_c] [dict get $h in_rise_pct] \
        [dict get $h slew_hi_fall_pct] [dict get $h delay_template] \
        [lsort [lmap it [dict get $h items] {expr {[lindex $it 1] in {lu_table_template power_lut_template} ? [lindex $it 2] : [continue]}}]]
} -result {asap7sc7p5t_AO_SLVT_SS_nldm_211120.lib.gz 0.63 100 50 90 delay_template_7x7_x1 {delay_template_7x7_x1 waveform_template_name}}

test header-same-value {values agree as numbers; names and units as text} -body {
    list [::udlibtk::header::same_value 0.7 0.70] [::udlibtk::header::same_value {"1ps"} {"1ps"}] \
        [::udlibtk::header::same_value {"1ps"} {"1ns"}] [::udlibtk::header::same_value {1,ff} {1,pf}] \
        [::udlibtk::header::same_value 0.77 0.7700001]
} -result {1 1 0 0 0}

test header-same-value-spelling {1.0ps and 1ps are one value in one unit, in both orders; 1ps and 1ns are not} -body {
    list [::udlibtk::header::same_value {"1.0ps"} {"1ps"}] [::udlibtk::header::same_value {"1ps"} {"1.0ps"}] \
        [::udlibtk::header::same_value {"1ps"} {"1ns"}] [::udlibtk::header::same_value {"1ns"} {"1ps"}]
} -result {1 1 0 0}

test header-unit-refused {headers with time_unit 1ps and 1ns are refused in both orders, naming both files} -body {
    set ps [::udlibtk::liberty::parse [::udlibtk::read_file [case merge/threshold_changed.lib]] ps.lib]
    set ns [::udlibtk::liberty::parse [::udlibtk::read_file [case merge/unit_changed.lib]] ns.lib]
    # threshold_changed differs in a threshold too; the unit comes first in the compared facts
    set out {}
    foreach {a fa b fb} [list $ps ps.lib $ns ns.lib $ns ns.lib $ps ps.lib] {
        catch {::udlibtk::header::check_agree $a $fa $b $fb} message
        lappend out [regexp {^udlibtk: shipped headers disagree on time_unit: '1(p|n)s' in (ps|ns).lib, '1(p|n)s' in (ps|ns).lib$} $message]
    }
    set out
} -result {1 1}

test header-no-flow-home {an unset FLOW_HOME is an error naming it} -body {
    with_env FLOW_HOME {} { ::udlibtk::header::load R tt }
} -returnCodes error -match glob -result {*$FLOW_HOME is not set*}

test header-unknown-corner {an unknown corner is an error naming it} -body {
    ::udlibtk::header::load R nocorner
} -returnCodes error -match glob -result {*unknown corner 'nocorner'*}

test header-missing-ao {a kit folder without the AO file is an error naming what is missing} -setup {
    set d [scratch flow_no_ao]
    file mkdir [file join $d platforms asap7 lib NLDM]
} -body {
    with_env FLOW_HOME $d { ::udlibtk::header::load R tt }
} -returnCodes error -match glob -result {*expected one shipped AO file for R tt*}

cleanupTests
