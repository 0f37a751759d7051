# make_cases.tcl: writes the merge tests' cases from the committed INVx1 R ff file, one
# change each. Run from this folder: tclsh make_cases.tcl
set source ../../../liberty/ff/INVx1_ASAP7_75t_R.lib
set fh [open $source]
set original [read $fh]
close $fh
# The stamp goes: the body no longer matches it, and the first line names the change
set body [string range $original [expr {[string first "*/" $original] + 3}] end]

proc case {name change old new count} {
    global body
    set found [llength [regexp -all -inline -indices -- [regsub -all {[][\\.*+?(){}^$|]} $old {\\&}] $body]]
    if {$found != $count} { error "make_cases: '$old' is found $found times in INVx1_ASAP7_75t_R.lib, not $count" }
    set text "/* Written by make_cases.tcl from liberty/ff/INVx1_ASAP7_75t_R.lib with one change: $change */\n"
    append text [string map [list $old $new] $body]
    set fh [open $name w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
}

case threshold_changed.lib "input_threshold_pct_rise 50 made 45." \
    "input_threshold_pct_rise : 50;" "input_threshold_pct_rise : 45;" 1
case unit_changed.lib "time_unit 1ps made 1ns." \
    {time_unit : "1ps";} {time_unit : "1ns";} 1
case time_unit_spelled.lib "time_unit 1ps spelled 1.0ps, which Liberty does not allow." \
    {time_unit : "1ps";} {time_unit : "1.0ps";} 1
case load_unit_in_pf.lib "capacitive_load_unit (1,ff) spelled (0.001,pf), the same scale." \
    {capacitive_load_unit (1,ff);} {capacitive_load_unit (0.001,pf);} 1
case template_changed.lib "the last index_2 entry of lu_table_template delay_template_7x7_x1 made 40 (from 46.08)." \
    {index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");} {index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 40");} 1
# The default driver waveform is the normalized_driver_waveform with no driver_waveform_name
regexp {\n  normalized_driver_waveform \(waveform_template_name\) \{\n    index_1[^\}]*\}} $body default_waveform
case waveform_removed.lib "the normalized_driver_waveform with no driver_waveform_name removed, which its input pin takes." \
    $default_waveform "" 1
case conditions_renamed.lib "operating_conditions PVT_0P77V_0C renamed ff_0p77v_0c, its values kept." \
    PVT_0P77V_0C ff_0p77v_0c 2
case time_unit_pss.lib "time_unit 1ps made 1pss, a unit Liberty does not define." \
    {time_unit : "1ps";} {time_unit : "1pss";} 1
case load_unit_ff2.lib "capacitive_load_unit (1,ff) made (1,fF2), a unit Liberty does not define." \
    {capacitive_load_unit (1,ff);} {capacitive_load_unit (1,fF2);} 1
