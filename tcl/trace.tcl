# trace.tcl: the deck and .measure line behind one entry of a library that udlibtk wrote.
#
# The cell's job is built again from the present inputs, its point decks and their keys
# with it, and the library's first comment must list the same deck inputs; otherwise the
# deck shown would not be the one that made the entry. The entry is then rebuilt from the
# cached output of every point that feeds it, with the writer's own procs, and set beside
# the table. Nothing is simulated but the cell's DC logic deck and its start decks when
# they are not cached, and, with -run, the entry's points again in fresh run folders.
# An entry of a scaled library is traced in the tt library it was scaled from, then through
# scale's arithmetic with every number shown; -run sets the direct deck at its supply beside it.

namespace eval ::udlibtk::trace {
    namespace path ::udlibtk::liberty
    variable delay_tables {cell_rise cell_fall rise_transition fall_transition}
    variable pin_tables {capacitance rise_capacitance fall_capacitance}
}

# Trace one entry. opts is a dict of the command's keys without their dashes: lib cell pin
# table, and for a timing table related_pin index_1 index_2 and when or default; run and
# rundir. Returns a dict that describes the entry, its points and their decks; its key
# verdict is "agrees", "not cached" or the reason the table differs.
proc ::udlibtk::trace::entry {opts} {
    variable delay_tables
    variable pin_tables
    set lib [dict get $opts lib]
    set table [dict get $opts table]
    if {$table ni [concat $delay_tables $pin_tables]} {
        error "udlibtk trace: unknown -table '$table' (known: [join [concat $delay_tables $pin_tables] {, }])"
    }
    # An envelope's entry is traced in the corner library it came from
    if {[::udlibtk::envelope::written_by_envelope $lib]} {
        return [envelope_entry $opts]
    }
    # A scaled library's entry is traced in its tt base, then through its arc's model
    if {[written_by_scale $lib]} {
        return [scaled_library_entry $opts]
    }
    # A merged or subset library carries each cell's record in its first comment
    if {[::udlibtk::merge::carries_records $lib]} {
        set stamp [::udlibtk::merge::record $lib [dict get $opts cell]]
    } else {
        set stamp [::udlibtk::stamp::read $lib]
    }
    set tree [read_lib $lib]
    set cell [dict get $opts cell]
    set pin [dict get $opts pin]
    lassign [cell_and_pin $lib $tree $cell [dict get $stamp cell] $pin] cell_group pin_group
    check_keys $opts

    set corner [dict get $stamp corner]
    set rundir [dict get $opts rundir]
    set logic_cached [::udlibtk::logic::cached $cell $corner]
    set job [::udlibtk::characterise::job $cell $corner [file join $rundir logic]]
    set points [::udlibtk::characterise::points $job]
    ::udlibtk::stamp::check $lib [dict get $stamp inputs] [::udlibtk::deck::inputs $job $points]

    set result [dict create lib $lib cell $cell corner $corner pin $pin table $table \
        logic_cached $logic_cached run [dict get $opts run]]
    if {[dict exists $stamp checked]} {
        dict set result checked [dict get $stamp checked]
        dict set result source [dict get $stamp source]
    }
    if {$table in $pin_tables} {
        return [dict merge $result [capacitance $opts $job $points $pin_group]]
    }
    return [dict merge $result [delay $opts $job $points $tree $pin_group]]
}

# The cell and pin groups an entry is in, the cell being the one the first comment is for:
# {cell_group pin_group}.
proc ::udlibtk::trace::cell_and_pin {lib tree cell recorded_cell pin} {
    set cells [lmap c [groups $tree cell] {names $c}]
    if {$cell ni $cells} {
        error "udlibtk trace: $lib has no cell '$cell' (cells: [join $cells {, }])"
    }
    if {$cell ne $recorded_cell} {
        error "udlibtk trace: $lib: its first comment is for cell $recorded_cell, not $cell"
    }
    set cell_group [lindex [groups $tree cell $cell] 0]
    set pin_group [lindex [groups $cell_group pin $pin] 0]
    if {$pin_group eq ""} {
        error "udlibtk trace: cell $cell has no pin '$pin' (pins: [join [lmap p [groups $cell_group pin] {names $p}] {, }])"
    }
    return [list $cell_group $pin_group]
}

# The keys a table takes: none of the timing keys for a pin attribute, the related pin and
# both index values for a timing table.
proc ::udlibtk::trace::check_keys {opts} {
    variable pin_tables
    set table [dict get $opts table]
    if {$table in $pin_tables} {
        foreach key {related_pin when default index_1 index_2} {
            if {[dict exists $opts $key]} { error "udlibtk trace: -$key is not taken with the pin attribute $table" }
        }
        return
    }
    foreach key {related_pin index_1 index_2} {
        if {![dict exists $opts $key]} { error "udlibtk trace: -$key is required for table $table" }
    }
}

# --- an envelope's entry -------------------------------------------------------------------

# The corner and grid point an envelope's entry came from, found as the envelope finds it from
# its inputs as they stand (each checked against the SHA-256 its first comment records), then
# that corner's entry traced. Returns the corner's trace with the key envelope added.
proc ::udlibtk::trace::envelope_entry {opts} {
    variable pin_tables
    set lib [dict get $opts lib]
    set text [read_text $lib]
    set banner [banner $text]
    if {![regexp -line {^\s*body sha256: ([0-9a-f]{64})$} $banner -> recorded]
        || [::udlibtk::sha256 [::udlibtk::merge::body_of $text]] ne $recorded} {
        error "udlibtk trace: $lib: its body no longer matches the SHA-256 its first comment records (it was changed after udlibtk envelope wrote it)"
    }
    set corners {}
    foreach corner_file [::udlibtk::envelope::corner_files $lib] {
        lassign $corner_file corner path
        lappend corners [list $corner $path [read_lib $path]]
    }

    set tree [read_lib $lib]
    set cell [dict get $opts cell]
    set table [dict get $opts table]
    set pin [dict get $opts pin]
    set groups {}
    foreach item [concat [list [list envelope $lib $tree]] $corners] {
        lassign $item corner path corner_tree
        set cell_group [::udlibtk::merge::cell_group $corner_tree $cell]
        if {$cell_group eq ""} { error "udlibtk trace: $path has no cell '$cell'" }
        set pin_group [lindex [groups $cell_group pin $pin] 0]
        if {$pin_group eq ""} { error "udlibtk trace: cell $cell has no pin '$pin' in $path" }
        lappend groups [list $corner $path $corner_tree $cell_group $pin_group]
    }
    set found [dict create lib $lib corners [lmap c $corners {lrange $c 0 1}] table $table]

    # A pin capacitance: the greatest of the corners
    if {$table in $pin_tables} {
        set values [lmap g [lrange $groups 1 end] {attr [lindex $g 4] $table}]
        set from [lsearch -exact -real $values [tcl::mathfunc::max {*}$values]]
        lassign [lindex $corners $from] corner path
        dict set found corner $corner
        dict set found values $values
        dict set found written [attr [lindex $groups 0 4] $table]
        set inner [entry [dict replace $opts lib $path]]
        dict set inner envelope $found
        return $inner
    }

    # A timing table: the envelope's rule over the corners' tables of the same arc
    foreach key {related_pin index_1 index_2} {
        if {![dict exists $opts $key]} { error "udlibtk trace: -$key is required for table $table" }
    }
    set when [expr {[dict exists $opts when] ? [dict get $opts when] : ""}]
    set default [expr {[dict exists $opts default] && [dict get $opts default]}]
    set inputs [::udlibtk::envelope::input_pins [lindex $groups 0 3]]
    set tables {}
    foreach g $groups {
        lassign $g corner path corner_tree cell_group pin_group
        set timing [timing_group $pin_group [dict get $opts related_pin] $when $default $inputs]
        set table_group [lindex [groups $timing $table] 0]
        if {$table_group eq ""} { error "udlibtk trace: $path: the timing group has no $table table" }
        lappend tables [list $corner_tree $table_group "$path: cell $cell pin $pin, $table"]
    }
    lassign [lindex $tables 0] - envelope_table
    set axis_1 [table_index $tree $envelope_table index_1]
    set axis_2 [table_index $tree $envelope_table index_2]
    set i1 [position $axis_1 [dict get $opts index_1] index_1 input_net_transition]
    set i2 [position $axis_2 [dict get $opts index_2] index_2 total_output_net_capacitance]
    set written [lindex [rows [complex $envelope_table values]] $i1 $i2]
    lassign [::udlibtk::envelope::greatest_table [lrange $tables 1 end]] rows origins
    set rebuilt [lindex $rows $i1 $i2]
    if {$rebuilt ne $written} {
        error "udlibtk trace: $lib: $table at index_1 [lindex $axis_1 $i1], index_2 [lindex $axis_2 $i2] holds $written, but its corners give $rebuilt"
    }
    lassign [lindex $origins [expr {$i1 * [llength $axis_2] + $i2}]] from j1 j2
    lassign [lindex $corners $from] corner path
    set corner_data [::udlibtk::envelope::table_data {*}[lindex $tables $from+1]]
    if {![::udlibtk::envelope::same_axis [lindex $corner_data 0] $axis_1] || ![::udlibtk::envelope::same_axis [lindex $corner_data 1] $axis_2]} {
        error "udlibtk trace: $lib: $table at index_1 [lindex $axis_1 $i1], index_2 [lindex $axis_2 $i2] ($written) was read\
            from corner $corner ($path) by interpolation between its grid points, which are not the envelope's;\
            trace that library's entries around index_1 [lindex $axis_1 $j1], index_2 [lindex $axis_2 $j2]"
    }
    dict set found corner $corner
    dict set found point [list [lindex $axis_1 $i1] [lindex $axis_2 $i2]]
    dict set found from_point [list [lindex $axis_1 $j1] [lindex $axis_2 $j2]]
    dict set found values [lmap t [lrange $tables 1 end] {lindex [rows [complex [lindex $t 1] values]] $i1 $i2}]
    dict set found written $written
    set inner [entry [dict replace $opts lib $path index_1 [lindex $axis_1 $j1] index_2 [lindex $axis_2 $j2]]]
    dict set inner envelope $found
    return $inner
}

proc ::udlibtk::trace::report_envelope {found} {
    set corners [dict get $found corners]
    set out [list "trace of [dict get $found lib], an envelope of corners [join [lmap c $corners {lindex $c 0}] {, }];\
        each corner's library as the SHA-256 in its first comment records it"]
    set values [lmap c $corners v [dict get $found values] {expr {"[lindex $c 0] $v"}}]
    set table [dict get $found table]
    if {[dict exists $found point]} {
        lassign [dict get $found point] x y
        lassign [dict get $found from_point] fx fy
        lappend out "  $table at index_1 $x, index_2 $y holds [dict get $found written]; the corners there: [join $values {, }]"
        if {[list $fx $fy] eq [list $x $y]} {
            lappend out "  it is corner [dict get $found corner]'s entry at that point, the greatest; traced below in its library"
        } else {
            lappend out "  it is corner [dict get $found corner]'s entry at index_1 $fx, index_2 $fy, the greatest at a point of no greater index (the table falls towards this point); traced below in its library"
        }
    } else {
        lappend out "  $table holds [dict get $found written]; the corners: [join $values {, }]"
        lappend out "  it is corner [dict get $found corner]'s, the greatest; traced below in its library"
    }
    return [join $out \n]
}

# --- an entry of a scaled library ----------------------------------------------------------

proc ::udlibtk::trace::written_by_scale {path} {
    return [regexp -line {^\s*written by: udlibtk scale$} [banner [read_text $path]]]
}

# A file that a scaled library's first comment names, under the work tree, with the SHA-256
# the comment records; any other file would not be the one the entries were scaled from.
proc ::udlibtk::trace::recorded_file {lib what name recorded} {
    set path [file join $::udlibtk::root $name]
    if {![file isfile $path]} {
        error "udlibtk trace: $lib: its $what $name does not exist (recorded sha256 $recorded)"
    }
    set now [::udlibtk::sha256_file $path]
    if {$now ne $recorded} {
        error "udlibtk trace: $lib: its $what $name has changed since the library was scaled (recorded sha256 $recorded, now $now)"
    }
    return $path
}

# The first comment of a scaled library, checked: its body, base and fit as it records them.
# Returns a dict {cell flavour vdd_v base base_name base_sha256 base_digest fit fit_name
# fit_sha256 values_from capacitance pincap_name pincap_sha256 check}; pincap_name is "" where
# the pin capacitances are the tt library's, check "" where the comment names no check.
proc ::udlibtk::trace::scale_record {lib} {
    ::udlibtk::stamp::check_body $lib
    set banner [banner [read_text $lib]]
    set forms {
        base        {scale base}                    {(\S+) sha256 ([0-9a-f]{64})}
        base_digest {scale base deck inputs sha256} {([0-9a-f]{64})}
        fit         {scale fit}                     {(\S+) sha256 ([0-9a-f]{64})}
        vdd_v       {scale supply}                  {([0-9]+\.[0-9]+) V}
        values_from {scale model values}            {(.+)}
        capacitance {scale capacitance}             {(.+)}
    }
    set found [dict create]
    foreach {key label form} $forms {
        set match [regexp -line -inline "^\\s*$label: $form\$" $banner]
        if {$match eq ""} { error "udlibtk trace: $lib: its first comment has no '$label:' line" }
        dict set found $key [lrange $match 1 end]
    }
    # The check's results decide only whether a cell is written, not its entries
    set check ""
    regexp -line {^\s*scale check: (.+)$} $banner -> check
    lassign [dict get $found base] base_name base_sha256
    lassign [dict get $found fit] fit_name fit_sha256
    if {![regexp {^liberty/tt/(.+_ASAP7_75t_(R|L|SL))\.lib$} $base_name -> cell flavour]} {
        error "udlibtk trace: $lib: its first comment names the base $base_name, which is no committed tt library"
    }
    set base [recorded_file $lib base $base_name $base_sha256]
    set fit [recorded_file $lib fit $fit_name $fit_sha256]
    # Run from the work tree, the base's trace names it as the comment does
    if {[file normalize $base_name] eq $base} { set base $base_name }
    set base_digest [lindex [dict get $found base_digest] 0]
    set digest [dict get [::udlibtk::stamp::read $base] digest]
    if {$digest ne $base_digest} {
        error "udlibtk trace: $lib: its base $base_name records deck inputs sha256 $digest, not the $base_digest its first comment gives"
    }
    set capacitance [lindex [dict get $found capacitance] 0]
    set pincap_name ""
    set pincap_sha256 ""
    regexp {^measured at [0-9.]+ V, (\S+) sha256 ([0-9a-f]{64})$} $capacitance -> pincap_name pincap_sha256
    return [dict create cell $cell flavour $flavour vdd_v [lindex [dict get $found vdd_v] 0] \
        base $base base_name $base_name base_sha256 $base_sha256 base_digest $base_digest \
        fit $fit fit_name $fit_name fit_sha256 $fit_sha256 values_from [lindex [dict get $found values_from] 0] \
        capacitance $capacitance pincap_name $pincap_name pincap_sha256 $pincap_sha256 check $check]
}

# Trace one entry of a scaled library: the tt entry it was scaled from, traced in the base
# library with the same keys, then the arithmetic of scale's writer with every number shown.
proc ::udlibtk::trace::scaled_library_entry {opts} {
    variable pin_tables
    set lib [dict get $opts lib]
    set table [dict get $opts table]
    set record [scale_record $lib]
    set tree [read_lib $lib]
    set cell [dict get $opts cell]
    set pin [dict get $opts pin]
    lassign [cell_and_pin $lib $tree $cell [dict get $record cell] $pin] cell_group pin_group
    check_keys $opts

    set result [dict create lib $lib cell $cell corner [::udlibtk::scale::corner_name [dict get $record vdd_v]] \
        pin $pin table $table run [dict get $opts run] scaled $record]
    if {$table in $pin_tables} {
        return [dict merge $result [scaled_capacitance $opts $record $pin_group]]
    }
    return [dict merge $result [scaled_delay $opts $record $tree $cell_group $pin_group]]
}

# A delay or slew entry of a scaled library, from the base entry of each arc behind its
# group, the fit's model values at the grid point and the input's threshold time.
proc ::udlibtk::trace::scaled_delay {opts record tree cell_group pin_group} {
    set pin [names $pin_group]
    set table [dict get $opts table]
    set related [dict get $opts related_pin]
    set when [expr {[dict exists $opts when] ? [dict get $opts when] : ""}]
    set default [expr {[dict exists $opts default] && [dict get $opts default]}]
    set inputs [::udlibtk::envelope::input_pins $cell_group]
    set group [timing_group $pin_group $related $when $default $inputs]
    set group_when [attr $group when ""]
    set table_group [lindex [groups $group $table] 0]
    if {$table_group eq ""} { error "udlibtk trace: the timing group has no $table table" }
    set axis_1 [table_index $tree $table_group index_1]
    set axis_2 [table_index $tree $table_group index_2]
    set i1 [position $axis_1 [dict get $opts index_1] index_1 input_net_transition]
    set i2 [position $axis_2 [dict get $opts index_2] index_2 total_output_net_capacitance]
    set table_text [lindex [rows [complex $table_group values]] $i1 $i2]

    # The arcs behind the group: its own, or every side state of the related pin for a default
    set arcs {}
    foreach arc [::udlibtk::scale::library_arcs [dict get $record base]] {
        if {[dict get $arc output] ne $pin || [dict get $arc related] ne $related} { continue }
        if {$group_when ne "" && [when_function [dict get $arc when] $inputs] ne [when_function $group_when $inputs]} { continue }
        lappend arcs $arc
    }
    if {[llength $arcs] == 0} { error "udlibtk trace: [dict get $record base_name] has no arc $related -> $pin for this group" }

    set base [entry [dict replace $opts lib [dict get $record base] run 0]]

    # The fit file as the writer loads it: the device tables are compared only where the
    # model values at the supply are integrated from the terms
    set vdd_v [dict get $record vdd_v]
    set flavour [dict get $record flavour]
    set integrated [expr {[format %.3f $vdd_v] ne [format %.3f $::udlibtk::scale::scaled_vdd_v]}]
    set fit [::udlibtk::scale::load_fit $flavour [dict get $record fit] $integrated]
    set header [::udlibtk::header::load $flavour tt]
    set states [lmap arc $arcs {scaled_state $fit $arc $header $vdd_v $table $axis_1 $axis_2 $i1 $i2}]
    set values [lmap s $states {dict get $s value_ps}]
    set value [tcl::mathfunc::max {*}$values]
    set own [verdict $value $table_text]
    set verdict $own
    if {$own eq "agrees" && [string match "differs: *" [dict get $base verdict]]} {
        set verdict "the base entry differs: [string range [dict get $base verdict] 9 end]"
    }
    set result [dict create related_pin $related when $group_when timing_sense [attr $group timing_sense ""] \
        position [list $i1 $i2] size [list [llength $axis_1] [llength $axis_2]] \
        index_1 [lindex $axis_1 $i1] index_2 [lindex $axis_2 $i2] table_text $table_text \
        states $states greatest [slowest $values] value_ps $value scaled_verdict $own base $base verdict $verdict]
    if {[dict get $opts run]} {
        dict set result direct [direct_at_supply [dict get $record cell] $vdd_v $arcs $pin $table \
            $axis_1 $axis_2 $i1 $i2 [dict get $opts rundir] $value]
    }
    return $result
}

# One arc's scaled entry at a grid point with the numbers that give it: a dict {when key sense
# stages terms input_edge threshold_pct slew_ps t50_ps base_text model_base model_v k count
# from_fit value_ps}; k is the value's place in the model lines (i1 * columns + i2, from 0).
proc ::udlibtk::trace::scaled_state {fit arc header vdd_v table axis_1 axis_2 i1 i2} {
    set key [::udlibtk::scale::arc_key $arc]
    set name [::udlibtk::scale::arc_name $arc]
    if {![dict exists $fit arcs $key]} { error "udlibtk trace: the fit file holds no arc $key" }
    lassign [dict get $arc tables $table] index_1 index_2 rows
    if {![::udlibtk::timing::same_index $index_1 $axis_1] || ![::udlibtk::timing::same_index $index_2 $axis_2]} {
        error "udlibtk trace: $name: the scaled $table table's index is not its base's"
    }
    set fit_arc [dict get $fit arcs $key]
    set sense [dict get $fit_arc sense]
    set k [expr {$i1 * [llength $index_2] + $i2}]
    lassign [dict get [::udlibtk::scale::arc_model_values $fit $arc $vdd_v] $table] model_base model_v
    set edge [::udlibtk::scale::input_edge $sense $table]
    set slew [lindex $index_1 $i1]
    set t50 [::udlibtk::scale::t50_ps $header $edge $slew]
    set base_text [lindex $rows $i1 $i2]
    set what "$name $table at $slew ps, [lindex $index_2 $i2] fF, [format %.2f $vdd_v] V"
    set value [::udlibtk::scale::scaled_entry $table $base_text [lindex $model_base $k] [lindex $model_v $k] $t50 $what]
    return [dict create when [dict get $arc when] key $key sense $sense stages [dict get $fit_arc stages] \
        terms [dict get $fit_arc terms] input_edge $edge threshold_pct [dict get $header in_${edge}_pct] \
        slew_ps $slew t50_ps $t50 base_text $base_text model_base [lindex $model_base $k] model_v [lindex $model_v $k] \
        k $k count [llength $model_base] from_fit [dict exists $fit model $key [format %.3f $vdd_v]] value_ps $value]
}

# The entry's direct decks at the supply, from the check's job, each point simulated alone
# in a fresh run folder: a dict {runs slowest value_ps slew_derate error_ps bound_ps share},
# runs one dict a point {when pid start folder printed value_ps}.
proc ::udlibtk::trace::direct_at_supply {cell vdd_v arcs pin table axis_1 axis_2 i1 i2 rundir scaled_ps} {
    set job [::udlibtk::scalecheck::job $cell $vdd_v]
    lassign [dict get $job index $pin] built_1 built_2
    if {![::udlibtk::timing::same_index $axis_1 $built_1] || ![::udlibtk::timing::same_index $axis_2 $built_2]} {
        error "udlibtk trace: the $table table's index is not the one the direct decks at $vdd_v V are built on"
    }
    set points [::udlibtk::scalecheck::points $job $vdd_v]
    set name [::udlibtk::deck::measure_name $table $pin]
    set runs {}
    foreach arc $arcs {
        set state [lsort -stride 2 [dict get $arc state]]
        set at [lmap p $points {
            expr {[dict get $p run input] eq [dict get $arc related] && [lsort -stride 2 [dict get $p run state]] eq $state
                && [dict get $p i1] == $i1 && [dict get $p i2] == $i2 ? $p : [continue]}
        }]
        if {[llength $at] == 0} {
            error "udlibtk trace: the check takes no point of [::udlibtk::scale::arc_name $arc] at\
                [lindex $axis_1 $i1] ps, [lindex $axis_2 $i2] fF at $vdd_v V"
        }
        foreach p $at {
            set again [rerun $job $p $rundir]
            lappend runs [dict create when [dict get $arc when] pid [dict get $p pid] start [dict get $p start name] \
                folder [dict get $again folder] printed [::udlibtk::measure::printed_line [dict get $again lines] $name] \
                value_ps [dict get $again values $pin $table]]
        }
    }
    set values [lmap r $runs {dict get $r value_ps}]
    set value [tcl::mathfunc::max {*}$values]
    return [dict create runs $runs slowest [slowest $values] value_ps $value \
        slew_derate [dict get $job header slew_derate] error_ps [expr {$scaled_ps - $value}] \
        bound_ps [expr {max(0.05 * abs($value), 2.0)}] share [::udlibtk::scalecheck::share $scaled_ps $value]]
}

# A pin capacitance of a scaled library: measured at its supply, and then traced on the
# check's job there as the file of capacitances was written from it, or the tt library's,
# and then traced in that library.
proc ::udlibtk::trace::scaled_capacitance {opts record pin_group} {
    set lib [dict get $opts lib]
    set cell [dict get $record cell]
    set pin [names $pin_group]
    set table [dict get $opts table]
    set table_text [attr $pin_group $table]
    if {[dict get $record pincap_name] eq ""} {
        set base [entry [dict replace $opts lib [dict get $record base]]]
        set out [dict create table_text $table_text base $base verdict [dict get $base verdict]]
        if {[dict get $base table_text] ne $table_text} {
            dict set out verdict "differs: the tt library holds [dict get $base table_text], the scaled library $table_text"
        }
        if {[dict exists $base rerun]} { dict set out rerun [dict get $base rerun] }
        return $out
    }

    set vdd_v [dict get $record vdd_v]
    set name [dict get $record pincap_name]
    set path [recorded_file $lib "file of capacitances" $name [dict get $record pincap_sha256]]
    set measured [::udlibtk::scale::load_pincap $path]
    if {![dict exists $measured $cell $pin $table]} { error "udlibtk trace: $name has no $table of $cell pin $pin" }
    set file_text [dict get $measured $cell $pin $table]
    set job [::udlibtk::scalecheck::job $cell $vdd_v]
    set points [::udlibtk::scalecheck::points $job $vdd_v]

    # The file's deck line records the inputs of the points at the smallest load
    set smallest [lmap p $points {expr {[dict get $p i2] == 0 ? $p : [continue]}}]
    set now [::udlibtk::sha256 [::udlibtk::scale::pincap_deck_inputs_text $job $smallest]]
    if {![regexp -line "^deck $cell \\S+ sha256 (\[0-9a-f\]{64}) points" [::udlibtk::read_file $path] -> recorded]} {
        error "udlibtk trace: $name has no deck line of $cell"
    }
    if {$recorded ne $now} {
        error "udlibtk trace: $name: the decks of $cell at $vdd_v V are no longer the ones its capacitances were measured on\
            (recorded sha256 $recorded, now $now)"
    }
    set out [capacitance $opts $job $points $pin_group]
    dict set out measured [dict create name $name file_text $file_text deck_sha256 $recorded]
    if {$file_text ne $table_text} {
        dict set out verdict "differs: $name holds $file_text, the scaled library $table_text"
    }
    return $out
}

# --- finding the entry ------------------------------------------------------------------

# A when string as its truth table over the cell's inputs (a list of 0 and 1, one per input
# vector, first input most significant), so that "!B", "(!B)" and "~B" are one condition.
proc ::udlibtk::trace::when_function {when inputs} {
    if {[string trim $when] eq ""} { return [lrepeat [expr {1 << [llength $inputs]}] 1] }
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!~*&+|^()]|\S} $when] {
        switch -- $token {
            ! - ~ { append expression " !" }
            * - & { append expression " &&" }
            + - | { append expression " ||" }
            ^ - ( - ) { append expression " $token" }
            default {
                if {$token ni $inputs} {
                    error "udlibtk trace: when '$when' names '$token', which is not an input ([join $inputs {, }])"
                }
                append expression " \$bit($token)"
            }
        }
    }
    set out {}
    for {set v 0} {$v < (1 << [llength $inputs])} {incr v} {
        foreach input $inputs value [::udlibtk::logic::bits $v [llength $inputs]] { set bit($input) $value }
        if {[catch {expr $expression} value]} { error "udlibtk trace: when '$when' is not a Boolean expression of the inputs" }
        lappend out [expr {$value ? 1 : 0}]
    }
    return $out
}

# The timing group of a pin for a related pin: the one whose when is the given condition,
# the one with no when (default), or the only one there is.
proc ::udlibtk::trace::timing_group {pin_group related when default inputs} {
    set pin [names $pin_group]
    set of_related {}
    set related_pins {}
    foreach g [groups $pin_group timing] {
        set r [attr $g related_pin ""]
        lappend related_pins $r
        if {$r eq $related} { lappend of_related $g }
    }
    if {[llength $of_related] == 0} {
        error "udlibtk trace: pin $pin has no timing group with -related_pin '$related' (related pins: [join [lsort -unique $related_pins] {, }])"
    }
    set whens [lmap g $of_related {expr {[attr $g when ""] eq "" ? "(none)" : [attr $g when]}}]
    if {$when ne "" && $default} { error "udlibtk trace: give -when or -default, not both" }
    if {$when eq "" && !$default} {
        if {[llength $of_related] == 1} { return [lindex $of_related 0] }
        error "udlibtk trace: pin $pin has [llength $of_related] timing groups related to $related (when: [join $whens {, }]); give -when or -default"
    }
    foreach g $of_related {
        set w [attr $g when ""]
        if {$default && $w eq ""} { return $g }
        if {!$default && $w ne "" && [when_function $w $inputs] eq [when_function $when $inputs]} { return $g }
    }
    set asked [expr {$default ? "with no when (-default)" : "with -when '$when'"}]
    error "udlibtk trace: pin $pin has no timing group related to $related $asked (when: [join $whens {, }])"
}

# The index values of a table: its own index line, else its template's.
proc ::udlibtk::trace::table_index {tree table_group which} {
    set own [complex $table_group $which ""]
    if {$own ne ""} { return [numbers $own] }
    set template [lindex [groups $tree lu_table_template [names $table_group]] 0]
    if {$template eq ""} { error "udlibtk trace: no lu_table_template [names $table_group]" }
    return [numbers [complex $template $which]]
}

# The position of a value on an axis, matched as a number.
proc ::udlibtk::trace::position {axis value key variable} {
    if {![string is double -strict $value]} { error "udlibtk trace: -$key '$value' is not a number" }
    set k 0
    foreach x $axis {
        if {abs($x - $value) <= 1e-6 * max(abs($x), 1e-12)} { return $k }
        incr k
    }
    error "udlibtk trace: -$key $value is not a point of the table's $key ($variable: [join $axis {, }])"
}

# What a point's deck and cache give for one quantity at one pin: the deck, its key, the
# .measure line and its line number, and when cached the printed line and the values.
proc ::udlibtk::trace::point_record {job p quantity pin} {
    set deck [::udlibtk::deck::with_points [::udlibtk::characterise::head_of $job $p] [list [dict get $p block]]]
    set key [dict get $p key]
    if {[::udlibtk::sha256 $deck] ne $key} { error "udlibtk trace: point [dict get $p pid]: its deck does not hash to its key" }
    set name [::udlibtk::deck::measure_name $quantity $pin]
    set deck_lines [split $deck \n]
    set n [lsearch -regexp $deck_lines "^meas tran $name "]
    set record [dict create pid [dict get $p pid] when [::udlibtk::logic::when_string [dict get $p run state]] \
        slew_ps [dict get $p slew_ps] load_ff [dict get $p load_ff] key $key deck $deck \
        cache_file [::udlibtk::cache::path point $key] measure_name $name \
        measure_line [lindex $deck_lines $n] measure_line_number [expr {$n + 1}] cached 0]
    # A transition's start crossing is bounded by its end measure, a line of its own
    if {[regexp {^(rise|fall)_transition$} $quantity -> edge]} {
        set end_name [::udlibtk::deck::measure_name ${edge}_end $pin]
        set m [lsearch -regexp $deck_lines "^meas tran $end_name "]
        dict set record end_name $end_name
        dict set record end_line [lindex $deck_lines $m]
        dict set record end_line_number [expr {$m + 1}]
    }
    if {[::udlibtk::cache::has point $key]} {
        dict set record cached 1
        dict set record printed [::udlibtk::measure::printed_line [::udlibtk::cache::get point $key] $name]
        if {[dict exists $record end_name]} {
            dict set record end_printed [::udlibtk::measure::printed_line [::udlibtk::cache::get point $key] $end_name]
        }
        dict set record values [::udlibtk::characterise::point_values $job $p]
    }
    return $record
}

# A point simulated again in a fresh run folder: {folder lines values}.
proc ::udlibtk::trace::rerun {job p rundir} {
    set folder [file join $rundir "run_[dict get $p pid]_[pid]"]
    file delete -force $folder
    set lines [::udlibtk::characterise::simulate_alone $job $p $folder]
    set values [::udlibtk::characterise::values_of $job $p $lines "point [dict get $p pid] run again in $folder"]
    return [dict create folder $folder lines $lines values $values]
}

# The verdict of a value against the table's text: the writer's formatter must give it.
proc ::udlibtk::trace::verdict {value table_text {cached ""}} {
    if {[num $value] eq $table_text} { return agrees }
    if {$cached ne "" && [num $cached] eq $table_text && abs($value - $cached) <= 1e-5 * abs($cached)} {
        return "differs only across a rounding boundary (cached [format %.9g $cached], fresh [format %.9g $value])"
    }
    return "differs: [num $value] is not the table's $table_text"
}

# --- a delay or slew entry --------------------------------------------------------------

proc ::udlibtk::trace::delay {opts job points tree pin_group} {
    set pin [names $pin_group]
    set table [dict get $opts table]
    set related [dict get $opts related_pin]
    set when [expr {[dict exists $opts when] ? [dict get $opts when] : ""}]
    set default [expr {[dict exists $opts default] && [dict get $opts default]}]
    set inputs [dict get $job logic inputs]
    set group [timing_group $pin_group $related $when $default $inputs]
    set group_when [attr $group when ""]
    set table_group [lindex [groups $group $table] 0]
    if {$table_group eq ""} { error "udlibtk trace: the timing group has no $table table" }
    set rows [rows [complex $table_group values]]
    set axis_1 [table_index $tree $table_group index_1]
    set axis_2 [table_index $tree $table_group index_2]
    lassign [dict get $job index $pin] built_1 built_2
    foreach which {1 2} {
        if {![::udlibtk::timing::same_index [set axis_$which] [set built_$which]]} {
            error "udlibtk trace: the $table table's index_$which ([join [set axis_$which] {, }]) is not the one its decks were built on ([join [set built_$which] {, }])"
        }
    }
    set i1 [position $axis_1 [dict get $opts index_1] index_1 input_net_transition]
    set i2 [position $axis_2 [dict get $opts index_2] index_2 total_output_net_capacitance]
    set table_text [lindex $rows $i1 $i2]

    # The side states behind the group: its own, or every state of the arc for a default.
    set records {}
    foreach a [dict get $job logic arcs] {
        if {[dict get $a output] ne $pin || [dict get $a input] ne $related} { continue }
        if {$group_when ne "" && [when_function [dict get $a when] $inputs] ne [when_function $group_when $inputs]} { continue }
        set id "$related[::udlibtk::logic::state_tag [dict get $a state]]"
        # One point a start: the operating point, or each history where it has none
        set at [::udlibtk::characterise::at_grid $points $id $i1 $i2]
        if {[llength $at] == 0} { error "udlibtk trace: [dict get $job cell] has no point ${id}_${i1}_${i2}" }
        foreach p $at {
            set record [point_record $job $p $table $pin]
            dict set record start [dict get $p start name]
            if {[dict get $record cached]} { dict set record value_ps [dict get $record values $pin $table] }
            lappend records $record
        }
    }
    if {[llength $records] == 0} { error "udlibtk trace: the cell's logic has no arc $related -> $pin for this group" }
    set result [dict create related_pin $related when $group_when timing_sense [attr $group timing_sense ""] \
        position [list $i1 $i2] size [list [llength $axis_1] [llength $axis_2]] \
        index_1 [lindex $axis_1 $i1] index_2 [lindex $axis_2 $i2] table_text $table_text \
        slew_derate [dict get $job header slew_derate] records $records]

    if {[lsearch -exact [lmap r $records {dict get $r cached}] 0] < 0} {
        set slowest [slowest [lmap r $records {dict get $r value_ps}]]
        dict set result slowest $slowest
        dict set result value_ps [dict get [lindex $records [lindex $slowest 0]] value_ps]
        dict set result verdict [verdict [dict get $result value_ps] $table_text]
    } else {
        dict set result verdict "not cached"
    }
    if {[dict get $opts run]} {
        set fresh {}
        foreach r $records {
            set p [::udlibtk::characterise::find_point $points [dict get $r pid] [dict get $job cell]]
            set again [rerun $job $p [dict get $opts rundir]]
            dict set again printed [::udlibtk::measure::printed_line [dict get $again lines] [dict get $r measure_name]]
            dict set again value_ps [dict get $again values $pin $table]
            lappend fresh $again
        }
        set slowest [slowest [lmap f $fresh {dict get $f value_ps}]]
        set value [dict get [lindex $fresh [lindex $slowest 0]] value_ps]
        set cached [expr {[dict exists $result value_ps] ? [dict get $result value_ps] : ""}]
        dict set result rerun [dict create runs $fresh slowest $slowest value_ps $value \
            verdict [verdict $value $table_text $cached]]
    }
    return $result
}

# The positions of the greatest of some values (several when they tie): the writer takes
# each entry of a default group from the greatest of its states.
proc ::udlibtk::trace::slowest {values} {
    set greatest [tcl::mathfunc::max {*}$values]
    return [lsearch -all -exact -real $values $greatest]
}

# --- a pin capacitance ------------------------------------------------------------------

# Per state the points at the smallest load; the value rebuilt by the writer's own proc.
proc ::udlibtk::trace::capacitance {opts job points pin_group} {
    set pin [names $pin_group]
    set table [dict get $opts table]
    if {[attr $pin_group direction ""] ne "input"} {
        error "udlibtk trace: pin $pin is not an input; $table is traced on input pins"
    }
    set table_text [attr $pin_group $table]
    set runs [lmap r [::udlibtk::logic::runs [dict get $job logic]] {expr {[dict get $r input] eq $pin ? $r : [continue]}}]
    set feeding [lmap p $points {expr {[dict get $p run input] eq $pin && [dict get $p i2] == 0 ? $p : [continue]}}]
    set records {}
    set values [dict create]
    foreach p $feeding {
        set record [point_record $job $p rise_capacitance $pin]
        set fall [point_record $job $p fall_capacitance $pin]
        dict set record fall_measure_line [dict get $fall measure_line]
        if {[dict get $record cached]} {
            dict set record fall_printed [dict get $fall printed]
            dict set values [dict get $p pid] [dict get $record values]
        }
        lappend records $record
    }
    set result [dict create table_text $table_text records $records]
    if {[dict size $values] == [llength $feeding]} {
        lassign [::udlibtk::characterise::slower_start $feeding $values] firsts slower
        dict set result rebuilt [rebuild_capacitance $pin $runs $firsts $slower $table]
        dict set result verdict [verdict [dict get $result rebuilt value] $table_text]
    } else {
        dict set result verdict "not cached"
    }
    if {[dict get $opts run]} {
        set fresh [dict create]
        foreach p $feeding {
            dict set fresh [dict get $p pid] [dict get [rerun $job $p [dict get $opts rundir]] values]
        }
        lassign [::udlibtk::characterise::slower_start $feeding $fresh] firsts slower
        set rebuilt [rebuild_capacitance $pin $runs $firsts $slower $table]
        set cached [expr {[dict exists $result rebuilt] ? [dict get $result rebuilt value] : ""}]
        dict set result rerun [dict create points [dict size $fresh] rebuilt $rebuilt \
            verdict [verdict [dict get $rebuilt value] $table_text $cached]]
    }
    return $result
}

# A pin's capacitances from its points' values, by the writer's proc, with each state's
# medians to name the state: {rise fall capacitance value medians_rise medians_fall}.
proc ::udlibtk::trace::rebuild_capacitance {pin runs points values table} {
    lassign [::udlibtk::timing::pin_capacitance $pin $runs $points $values] rise fall
    set out [dict create rise_capacitance $rise fall_capacitance $fall capacitance [expr {max($rise, $fall)}]]
    dict set out value [dict get $out $table]
    foreach edge {rise fall} {
        set medians {}
        foreach run $runs {
            set caps {}
            foreach p $points {
                if {[dict get $p run id] eq [dict get $run id]} { lappend caps [dict get $values [dict get $p pid] cap $edge] }
            }
            lappend medians [::udlibtk::logic::when_string [dict get $run state]] [::udlibtk::timing::median $caps]
        }
        dict set out medians_$edge $medians
    }
    return $out
}

# --- the report ---------------------------------------------------------------------------

proc ::udlibtk::trace::start_text {start} {
    if {$start eq "op"} { return "started from the operating point" }
    return "started from the history $start (its .ic lines are in the deck)"
}

proc ::udlibtk::trace::state_text {when} {
    return [expr {$when eq "" ? "none" : $when}]
}

proc ::udlibtk::trace::deck_lines {record} {
    return [list "---- deck of point [dict get $record pid] (its SHA-256 is the cache key) ----" \
        [string trimright [dict get $record deck] \n] "---- end of deck ----"]
}

# The report of a traced entry as a user reads it: the deck first, then what stands behind
# the entry, and last the verdict.
proc ::udlibtk::trace::report {result} {
    if {[dict exists $result scaled]} { return [report_scaled $result] }
    if {[dict exists $result position]} { return [report_delay $result] }
    return [report_capacitance $result]
}

proc ::udlibtk::trace::report_head {result} {
    set out {}
    if {[dict exists $result envelope]} { set out [split [report_envelope [dict get $result envelope]] \n] }
    lappend out "trace of [dict get $result lib]"
    lappend out "  deck inputs: as the library's first comment records them"
    if {[dict exists $result checked]} {
        if {[dict get $result checked] eq "source"} {
            lappend out "  cell group: the same as in its source [dict get $result source]"
        } else {
            lappend out "  cell group: checked by its digests only; its source per-cell file [dict get $result source] is absent"
        }
    }
    if {![dict get $result logic_cached]} {
        lappend out "  the cell's DC logic deck was not cached and was run now: the decks are built from its drive currents"
    }
    return $out
}

proc ::udlibtk::trace::report_delay {result} {
    set table [dict get $result table]
    set records [dict get $result records]
    set out {}
    # The deck of the state the entry came from; every state's deck while that is not known.
    if {[dict exists $result slowest]} {
        set shown [lindex $records [lindex [dict get $result slowest] 0]]
        lappend out {*}[deck_lines $shown]
    } else {
        foreach r $records { lappend out {*}[deck_lines $r] }
    }
    lappend out {*}[report_head $result]
    set when [dict get $result when]
    set group [expr {$when eq "" ? "the timing group with no when" : "the timing group with when \"$when\""}]
    lappend out "  cell [dict get $result cell] at [dict get $result corner]; pin [dict get $result pin], related_pin [dict get $result related_pin], $group ([dict get $result timing_sense])"
    lassign [dict get $result position] i1 i2
    lassign [dict get $result size] n1 n2
    lappend out "  $table at index_1 (input_net_transition) [dict get $result index_1] ps, point [expr {$i1 + 1}] of $n1;\
        index_2 (total_output_net_capacitance) [dict get $result index_2] fF, point [expr {$i2 + 1}] of $n2"
    set derate [dict get $result slew_derate]
    set arithmetic [expr {[string match *_transition $table] ? "(targ - trig) x 1e12 / slew_derate $derate" : "(targ - trig) x 1e12"}]
    if {[llength $records] > 1} {
        lappend out "  the entry is the greatest of its side states, and of a state's starts where it has several:"
    }
    foreach r $records {
        lappend out "  side state [state_text [dict get $r when]]: point [dict get $r pid], [start_text [dict get $r start]], cache key [dict get $r key]"
        if {[dict exists $r end_line]} {
            lappend out "    .measure at deck line [dict get $r end_line_number]: [dict get $r end_line]"
        }
        lappend out "    .measure at deck line [dict get $r measure_line_number]: [dict get $r measure_line]"
        if {[dict get $r cached]} {
            if {[dict exists $r end_printed]} { lappend out "    ngspice printed: [dict get $r end_printed]" }
            lappend out "    ngspice printed: [dict get $r printed]"
            lappend out "    $arithmetic = [format %.7g [dict get $r value_ps]] ps"
        } else {
            lappend out "    not cached ([dict get $r cache_file] is absent): this deck has not been run here"
        }
    }
    if {[dict exists $result slowest]} {
        if {[llength $records] > 1} {
            lappend out "  greatest: [join [lmap k [dict get $result slowest] {expr {"side state [state_text [dict get [lindex $records $k] when]] ([dict get [lindex $records $k] pid])"}}] { and }]"
        }
        lappend out "  written to 4 digits: [num [dict get $result value_ps]]; the table holds [dict get $result table_text]: [dict get $result verdict]"
    } else {
        lappend out "  the table holds [dict get $result table_text]; not every point behind it is cached, so its value and state are not rebuilt here: -run runs them"
    }
    if {[dict exists $result rerun]} {
        set again [dict get $result rerun]
        foreach f [dict get $again runs] r $records {
            lappend out "  run again in [dict get $f folder] (side state [state_text [dict get $r when]]):"
            lappend out "    ngspice printed: [dict get $f printed]"
        }
        if {[llength $records] > 1} {
            lappend out "  greatest when run again: side state [join [lmap k [dict get $again slowest] {state_text [dict get [lindex $records $k] when]}] { and }]"
        }
        lappend out "  fresh value [format %.7g [dict get $again value_ps]] ps, written [num [dict get $again value_ps]]; the table holds [dict get $result table_text]: [dict get $again verdict]"
    }
    return [join $out \n]
}

proc ::udlibtk::trace::report_capacitance {result} {
    return [join [concat [report_head $result] [capacitance_lines $result]] \n]
}

# The points, charges and rebuilt value of a pin capacitance, one line a list element.
proc ::udlibtk::trace::capacitance_lines {result} {
    set table [dict get $result table]
    set records [dict get $result records]
    set out {}
    lappend out "  cell [dict get $result cell] at [dict get $result corner]; pin [dict get $result pin], $table"
    lappend out "  by charge over swing: each side state's median over its points at the smallest load, then the greatest over states; capacitance is the greater of rise and fall"
    set first [lindex $records 0]
    lappend out "  .measure lines, one pair in each point's deck: [dict get $first measure_line]"
    lappend out "                                               [dict get $first fall_measure_line]"
    foreach r $records {
        lappend out "  side state [state_text [dict get $r when]], point [dict get $r pid] (slew [dict get $r slew_ps] ps, load [dict get $r load_ff] fF), cache key [dict get $r key]"
        if {[dict get $r cached]} {
            lappend out "    [dict get $r printed]  -> rise [format %.7g [dict get $r values cap rise]] fF"
            lappend out "    [dict get $r fall_printed]  -> fall [format %.7g [dict get $r values cap fall]] fF"
        } else {
            lappend out "    not cached"
        }
    }
    if {[dict exists $result rebuilt]} {
        set rebuilt [dict get $result rebuilt]
        foreach edge {rise fall} {
            set medians [lmap {w m} [dict get $rebuilt medians_$edge] {expr {"[state_text $w] [format %.7g $m]"}}]
            lappend out "  ${edge}_capacitance [format %.7g [dict get $rebuilt ${edge}_capacitance]] fF (medians: [join $medians {, }])"
        }
        lappend out "  $table written to 4 digits: [num [dict get $rebuilt value]]; the table holds [dict get $result table_text]: [dict get $result verdict]"
    } else {
        lappend out "  the table holds [dict get $result table_text]; not every point behind it is cached, so it is not rebuilt here: -run runs them"
    }
    if {[dict exists $result rerun]} {
        set again [dict get $result rerun]
        lappend out "  run again, [dict get $again points] points each in a fresh run folder: $table [format %.7g [dict get $again rebuilt value]] fF, written [num [dict get $again rebuilt value]]; the table holds [dict get $result table_text]: [dict get $again verdict]"
    }
    return $out
}

# --- the report of a scaled library's entry ------------------------------------------------

# The base entry's report first, then the scaling behind the entry and last the verdict.
proc ::udlibtk::trace::report_scaled {result} {
    set out {}
    if {[dict exists $result base]} { lappend out [report [dict get $result base]] }
    set record [dict get $result scaled]
    set supply [format %.2f [dict get $record vdd_v]]
    lappend out "trace of [dict get $result lib], written by udlibtk scale at $supply V"
    lappend out "  base: [dict get $record base_name] sha256 [dict get $record base_sha256], as its first comment records it;\
        deck inputs sha256 [dict get $record base_digest]"
    lappend out "  fit: [dict get $record fit_name] sha256 [dict get $record fit_sha256], as its first comment records it"
    if {[dict get $record check] ne ""} {
        lappend out "  check: [dict get $record check], as its first comment records it (not compared: it decides only whether the cell is written)"
    }
    if {[dict exists $result position]} {
        lappend out {*}[scaled_delay_lines $result]
    } else {
        lappend out {*}[scaled_capacitance_lines $result]
    }
    return [join $out \n]
}

# The formula of one state's scaled entry with its numbers put in, and its value.
proc ::udlibtk::trace::formula_text {table state supply} {
    set base [dict get $state base_text]
    set model_base [format %.9g [dict get $state model_base]]
    set model_v [format %.9g [dict get $state model_v]]
    set t50 [format %.9g [dict get $state t50_ps]]
    set value [format %.9g [dict get $state value_ps]]
    if {[string match cell_* $table]} {
        return "(base + t50) x model($supply V) / model(0.70 V) - t50 = ($base + $t50) x $model_v / $model_base - $t50 = $value ps"
    }
    return "base x model($supply V) / model(0.70 V) = $base x $model_v / $model_base = $value ps"
}

proc ::udlibtk::trace::scaled_delay_lines {result} {
    set record [dict get $result scaled]
    set supply [format %.2f [dict get $record vdd_v]]
    set table [dict get $result table]
    set states [dict get $result states]
    set when [dict get $result when]
    set group [expr {$when eq "" ? "the timing group with no when" : "the timing group with when \"$when\""}]
    set out {}
    lappend out "  base entry, traced above: [dict get $result base verdict]"
    lappend out "  model values: [dict get $record values_from]"
    lappend out "  cell [dict get $result cell] at [dict get $result corner]; pin [dict get $result pin],\
        related_pin [dict get $result related_pin], $group ([dict get $result timing_sense])"
    lassign [dict get $result position] i1 i2
    lassign [dict get $result size] n1 n2
    lappend out "  $table at index_1 (input_net_transition) [dict get $result index_1] ps, point [expr {$i1 + 1}] of $n1;\
        index_2 (total_output_net_capacitance) [dict get $result index_2] fF, point [expr {$i2 + 1}] of $n2"
    if {[llength $states] > 1} {
        lappend out "  the entry is the greatest of its side states' scaled entries:"
    }
    foreach s $states {
        set terms [join [lmap {name value} [dict get $s terms] {expr {"$name $value"}}] {, }]
        set stages [dict get $s stages]
        lappend out "  side state [state_text [dict get $s when]]: fit arc [dict get $s key], [dict get $s sense],\
            $stages stage[expr {$stages == 1 ? "" : "s"}]; terms $terms"
        lappend out "    base entry: [dict get $s base_text] ps, the tt library's"
        set from [expr {[dict get $s from_fit] ? "the fit file's" : "integrated from the terms at $supply V"}]
        lappend out "    model $table, value [expr {[dict get $s k] + 1}] of [dict get $s count] on the arc's model lines (i1 x $n2 + i2 + 1):\
            0.70 V [format %.9g [dict get $s model_base]] ps, $supply V [format %.9g [dict get $s model_v]] ps ($from);\
            ratio [format %.6g [expr {[dict get $s model_v] / [dict get $s model_base]}]]"
        if {[string match cell_* $table]} {
            lappend out "    t50: the input's [dict get $s input_edge] at [dict get $s slew_ps] ps crosses [dict get $s threshold_pct]%\
                [format %.9g [dict get $s t50_ps]] ps after its waveform's start"
        }
        lappend out "    [formula_text $table $s $supply]"
    }
    if {[llength $states] > 1} {
        lappend out "  greatest: [join [lmap k [dict get $result greatest] {expr {"side state [state_text [dict get [lindex $states $k] when]]"}}] { and }]"
    }
    lappend out "  written to 4 digits: [num [dict get $result value_ps]]; the table holds [dict get $result table_text]: [dict get $result scaled_verdict]"
    if {[dict exists $result direct]} {
        set direct [dict get $result direct]
        set derate [dict get $direct slew_derate]
        set arithmetic [expr {[string match *_transition $table] ? "(targ - trig) x 1e12 / slew_derate $derate" : "(targ - trig) x 1e12"}]
        lappend out "  direct at $supply V, the check's decks, each point alone in a fresh run folder:"
        foreach r [dict get $direct runs] {
            lappend out "  side state [state_text [dict get $r when]]: point [dict get $r pid], [start_text [dict get $r start]], run in [dict get $r folder]"
            lappend out "    ngspice printed: [dict get $r printed]"
            lappend out "    $arithmetic = [format %.7g [dict get $r value_ps]] ps"
        }
        set runs [dict get $direct runs]
        if {[llength $runs] > 1} {
            lappend out "  greatest direct: [join [lmap k [dict get $direct slowest] {expr {"side state [state_text [dict get [lindex $runs $k] when]] ([dict get [lindex $runs $k] pid])"}}] { and }]"
        }
        set share [dict get $direct share]
        lappend out "  direct [format %.7g [dict get $direct value_ps]] ps beside the scaled [format %.7g [dict get $result value_ps]] ps:\
            scaled less direct [format %+.4g [dict get $direct error_ps]] ps, [format %.3g $share] of the bound\
            (5% or 2 ps, whichever is larger: [format %.4g [dict get $direct bound_ps]] ps); [expr {$share <= 1.0 ? "within the bound" : "outside the bound"}]"
    }
    return $out
}

proc ::udlibtk::trace::scaled_capacitance_lines {result} {
    set record [dict get $result scaled]
    set supply [format %.2f [dict get $record vdd_v]]
    set table [dict get $result table]
    set out {}
    if {![dict exists $result measured]} {
        lappend out "  pin capacitances: the tt library's, measured at 0.70 V; the base entry is traced above"
        lappend out "  cell [dict get $result cell] at [dict get $result corner]; pin [dict get $result pin], $table:\
            the tt library holds [dict get $result base table_text], the scaled library [dict get $result table_text]: [dict get $result verdict]"
        return $out
    }
    set measured [dict get $result measured]
    lappend out "  pin capacitances: measured at $supply V, [dict get $measured name] sha256 [dict get $record pincap_sha256],\
        as its first comment records it; the file's deck line of [dict get $result cell] ([dict get $measured deck_sha256])\
        is what the decks here give"
    lappend out "  [dict get $measured name] holds $table [dict get $measured file_text] for pin [dict get $result pin]"
    lappend out {*}[capacitance_lines $result]
    return $out
}
