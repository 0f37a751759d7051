# layout.test: the per-cell file layout keeps FAx1 and AOI22xp5 under 50 KB once power is
# written. The mock-up is each committed file with the groups power will add: a
# power_lut_template, an internal_power group per input and output (rise_power and
# fall_power on the delay grid, 4 significant digits) and a leakage_power group per input
# vector, written by the library writer and measured.
source [file join [file dirname [info script]] common.tcl]
namespace eval ::layout { namespace path ::udlibtk::liberty }

# A table of a timing group's shape with power-like values: its cell_rise entries times 1e-3,
# so that each entry has the 4 significant digits and about the length a power entry has.
proc ::layout::power_table {name timing} {
    set cell_rise [lindex [groups $timing cell_rise] 0]
    set rows [rows [complex $cell_rise values]]
    set strings [lmap r $rows {expr {"\"[join [lmap x $r {num [expr {abs($x) * 1e-3 + 1e-4}]}] ,]\""}}]
    return [group $name energy_template_7x7 [list [complex_attribute values [join $strings ", "]]]]
}

proc ::layout::mockup {path} {
    set tree [read_lib $path]
    set type [lindex $tree 1]
    set lib_names [names $tree]
    set items [::udlibtk::liberty::items $tree]
    set cell_at [lsearch -exact -index 1 $items cell]
    set cell [lindex $items $cell_at]
    set cell_name [names $cell]
    set cell_items [::udlibtk::liberty::items $cell]
    set template [lsearch -inline -exact -index 1 $items lu_table_template]
    set power_template [group power_lut_template energy_template_7x7 [lmap it [::udlibtk::liberty::items $template] {
        expr {[lindex $it 1] in {variable_1 variable_2 index_1 index_2} ? $it : [continue]}}]]
    set inputs {}
    foreach p [groups $cell pin] {
        if {[attr $p direction] eq "input"} { lappend inputs [names $p] }
    }
    set new_items {}
    foreach it $cell_items {
        if {[lindex $it 0] eq "G" && [lindex $it 1] eq "pin" && [attr $it direction] eq "output"} {
            set pin_items [::udlibtk::liberty::items $it]
            foreach i $inputs {
                set timing [lindex [lmap t [groups $it timing] {expr {[string trim [attr $t related_pin] \"] eq $i ? $t : [continue]}}] 0]
                lappend pin_items [group internal_power "" [list [simple related_pin "\"$i\""] \
                    [power_table rise_power $timing] [power_table fall_power $timing]]]
            }
            set it [group pin [names $it] $pin_items]
        }
        lappend new_items $it
    }
    set n [llength $inputs]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set lits [lmap i $inputs b [::udlibtk::logic::bits $v $n] {expr {$b ? $i : "!$i"}}]
        lappend new_items [group leakage_power "" [list [simple value [num [expr {1.234e-3 * ($v + 1)}]]] \
            [simple when "\"[join $lits { * }]\""] [simple related_pg_pin VDD]]]
    }
    set items [linsert $items $cell_at $power_template]
    lset items [expr {$cell_at + 1}] [list G cell $cell_name $new_items]
    set text [::udlibtk::liberty::write_text [list G $type $lib_names $items]]
    set banner_length [expr {[string first "*/" [read_text $path]] + 3}]
    return [list [expr {[string length $text] + $banner_length}] [llength $inputs] [expr {1 << $n}]]
}

set ::layout_files {}
foreach corner {tt ss ff} {
    foreach flavour {R L SL} {
        foreach base {FAx1 AOI22xp5} {
            lappend ::layout_files [file join $::root liberty $corner ${base}_ASAP7_75t_$flavour.lib]
        }
    }
}

test layout-mockup-with-power {FAx1 and AOI22xp5 with six (four) internal_power groups and eight (sixteen) leakage states stay under 50,000 bytes at every flavour and corner} -body {
    set over {}
    foreach f $::layout_files {
        lassign [::layout::mockup $f] bytes
        if {$bytes >= $::udlibtk::liberty::MAX_BYTES} { lappend over "[file tail [file dirname $f]]/[file tail $f] $bytes" }
    }
    set over
} -result {}

test layout-mockup-largest {the largest mock-up, for the README's figure} -body {
    set largest 0
    foreach f $::layout_files {
        lassign [::layout::mockup $f] bytes
        if {$bytes > $largest} { set largest $bytes; set which $f }
    }
    puts "largest mock-up: [file tail [file dirname $which]]/[file tail $which] $largest bytes"
    expr {$largest > 40000}
} -result 1

test layout-rows-without-blanks {values rows of a written table carry no blank after a comma} -body {
    set text [::udlibtk::read_file [file join $::root liberty tt INVx1_ASAP7_75t_R.lib]]
    # The timing tables, after the header's driver waveform, which keeps the kit's layout
    set text [string range $text [string first "cell (INVx1" $text] end]
    list [regexp {values \( \\\n"[^"]*, } $text] [regexp {values \( \\\n"[0-9.e-]+,[0-9]} $text]
} -result {0 1}

test layout-fax1-no-default {FAx1's files leave out the default groups, and only those: every state keeps its when group} -body {
    set out {}
    foreach corner {tt ss ff} {
        foreach flavour {R L SL} {
            set cell [lindex [::udlibtk::liberty::groups [::udlibtk::liberty::read_lib [file join $::root liberty $corner FAx1_ASAP7_75t_$flavour.lib]] cell] 0]
            lappend out "[llength [::udlibtk::timing::missing_defaults $cell]] [llength [lmap t [concat {*}[lmap p [::udlibtk::liberty::groups $cell pin] {::udlibtk::liberty::groups $p timing}]] {expr {[::udlibtk::liberty::attr $t when ""] ne "" ? 1 : [continue]}}]]"
        }
    }
    lsort -unique $out
} -result {{6 18}}

cleanupTests
