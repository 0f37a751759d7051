# characterise.tcl: a cell at a flavour and corner, from its own ngspice runs to Liberty.
#
# A job is a dict that holds everything one cell and corner needs: the header, the cell's
# index values, its logic, the step settings and the deck head. Its points are run in one
# looped deck, each stored in the cache as it finishes, and their values become the cell's
# Liberty groups.

namespace eval ::udlibtk::characterise {}

# The job of a cell at a corner; settings, if given, replace the default step settings, and
# vdd_v, if given, replaces the corner's supply (its models and temperature stay).
proc ::udlibtk::characterise::job {cell corner rundir {settings ""} {vdd_v ""}} {
    if {![regexp {^(.+)_ASAP7_75t_(R|L|SL)$} $cell -> base flavour]} {
        error "udlibtk: '$cell' is not a full ASAP7 cell name (BASE_ASAP7_75t_R, _L or _SL)"
    }
    # The netlist first: an unknown cell is named against the netlist file.
    ::udlibtk::netlist::ports $cell $flavour
    set header [::udlibtk::header::load $flavour $corner]
    ::udlibtk::header::check_combinational $cell $flavour $corner
    set cell_index [::udlibtk::header::cell_index $cell $flavour $corner]
    set vdd_v [::udlibtk::deck::supply_v $corner $vdd_v]
    set logic [::udlibtk::logic::analyse $cell $flavour $corner [file join $rundir logic] $vdd_v]
    if {$settings eq ""} { set settings [::udlibtk::stimulus::settings] }
    set job [dict create cell $cell flavour $flavour corner $corner vdd_v $vdd_v header $header \
        index [dict get $cell_index index] index_source [dict get $cell_index source] \
        logic $logic settings $settings \
        cell_cap_f [::udlibtk::stimulus::cell_cap_f $cell $flavour] \
        head [::udlibtk::deck::head $cell $flavour $corner $header $logic $vdd_v]]
    dict set job starts [::udlibtk::start::starts $job [file join $rundir start]]
    return $job
}

# The deck head of a point: the job's, with its start.
proc ::udlibtk::characterise::head_of {job p} {
    return [::udlibtk::start::head $job [dict get $p start]]
}

# Every point of a job: a list of dicts {pid run start i1 i2 slew_ps load_ff block key timing}.
# A point's key is the SHA-256 of the deck that simulates it alone, its start included. A
# run with histories has a point of each at every grid point: RUN_fromVECTOR_I1_I2.
proc ::udlibtk::characterise::points {job} {
    set header [dict get $job header]
    set logic [dict get $job logic]
    set out {}
    foreach run [::udlibtk::logic::runs $logic] {
        # Every output of a run shares one grid: the first output's index.
        set o [lindex [dict keys [dict get $run outputs]] 0]
        lassign [dict get $job index $o] index_1 index_2
        foreach start [dict get $job starts [dict get $run id]] {
            set head [::udlibtk::start::head $job $start]
            set tag [expr {[dict get $start name] eq "op" ? "" : "_[dict get $start name]"}]
            set i1 0
            foreach slew_ps $index_1 {
                set i2 0
                foreach load_ff $index_2 {
                    set pid "[dict get $run id]${tag}_${i1}_${i2}"
                    set timing [::udlibtk::stimulus::point_timing [dict get $job settings] $header $logic $run \
                        $slew_ps $load_ff [dict get $job cell_cap_f]]
                    set block [::udlibtk::deck::point_block $pid $header $logic $run $load_ff $timing]
                    set alone [::udlibtk::deck::with_points $head [list $block]]
                    lappend out [dict create pid $pid run $run start $start i1 $i1 i2 $i2 slew_ps $slew_ps \
                        load_ff $load_ff block $block key [::udlibtk::sha256 $alone] timing $timing]
                    incr i2
                }
                incr i1
            }
        }
    }
    return $out
}

# The points of a run at one grid point, one a start.
proc ::udlibtk::characterise::at_grid {points run_id i1 i2} {
    return [lmap p $points {expr {[dict get $p run id] eq $run_id && [dict get $p i1] == $i1 && [dict get $p i2] == $i2 ? $p : [continue]}}]
}

# Where a run has several starts, each grid point takes the slower of them: every delay,
# slew and input charge the greatest. Returns {points values}: the first start's points,
# with the values so taken.
proc ::udlibtk::characterise::slower_start {points values} {
    set firsts {}
    set merged [dict create]
    set seen [dict create]
    foreach p $points {
        set at [list [dict get $p run id] [dict get $p i1] [dict get $p i2]]
        set v [dict get $values [dict get $p pid]]
        if {![dict exists $seen $at]} {
            dict set seen $at [dict get $p pid]
            lappend firsts $p
            dict set merged [dict get $p pid] $v
            continue
        }
        set pid [dict get $seen $at]
        set m [dict get $merged $pid]
        dict for {what quantities} $v {
            dict for {name x} $quantities {
                if {$x > [dict get $m $what $name]} { dict set m $what $name $x }
            }
        }
        dict set merged $pid $m
    }
    return [list $firsts $merged]
}

# Run the points not yet cached in one looped deck; each point is stored as it finishes.
# Returns the number of points simulated.
proc ::udlibtk::characterise::run_points {head points rundir {label ""}} {
    set todo [dict create]
    foreach p $points {
        if {![::udlibtk::cache::has point [dict get $p key]]} {
            dict set todo [dict get $p pid] [dict create key [dict get $p key] block [dict get $p block]]
        }
    }
    if {$label ne ""} {
        puts stderr "udlibtk characterise: $label: [llength $points] points, [expr {[llength $points] - [dict size $todo]}]\
            from the cache, [dict size $todo] to simulate"
    }
    if {[dict size $todo] == 0} { return 0 }
    set deck_text [::udlibtk::deck::with_points $head [lmap {pid p} $todo {dict get $p block}]]
    set deck_path [file join [file normalize $rundir] deck.sp]
    # A progress line at each tenth of the points, by count
    set every [expr {max(1, ([dict size $todo] + 9) / 10)}]
    set context [dict create todo $todo deck_path $deck_path deck_text $deck_text label $label every $every]
    ::udlibtk::ngspice::run $deck_text $rundir [list ::udlibtk::characterise::collect $context] \
        [dict create current "" lines {} done 0]
    dict for {pid p} $todo {
        if {![::udlibtk::cache::has point [dict get $p key]]} {
            error "udlibtk: point $pid printed no result in $deck_path"
        }
    }
    return [dict size $todo]
}

# One output line of a looped deck: gathers a point's lines and stores them, checked, when
# its end marker arrives. state is {current lines done}; returns the next state.
proc ::udlibtk::characterise::collect {context state line} {
    set current [dict get $state current]
    if {[regexp {^udl point (\S+) begin$} [string trim $line] -> pid]} {
        return [dict replace $state current $pid lines {}]
    }
    if {$current eq ""} { return $state }
    if {[regexp {^udl point (\S+) end$} [string trim $line] -> pid]} {
        if {$pid ne $current} { error "udlibtk: point $pid ended inside point $current" }
        set lines [dict get $state lines]
        set deck_path [dict get $context deck_path]
        set deck_text [dict get $context deck_text]
        set p [dict get $context todo $pid]
        ::udlibtk::ngspice::check_output $lines $deck_path $deck_text $pid
        ::udlibtk::measure::check_printed $pid [dict get $p block] $lines $deck_path $deck_text
        ::udlibtk::cache::put point [dict get $p key] $lines
        set done [expr {[dict get $state done] + 1}]
        set total [dict size [dict get $context todo]]
        if {[dict get $context label] ne "" && ($done % [dict get $context every] == 0 || $done == $total)} {
            puts stderr "udlibtk characterise: [dict get $context label]: $done of $total points simulated"
        }
        return [dict replace $state current "" lines {} done $done]
    }
    dict lappend state lines $line
    return $state
}

# The values of a cached point, checked. A point is stored only after its measures were
# checked, so a measure missing here means the cache file named in the error was damaged.
proc ::udlibtk::characterise::point_values {job p} {
    set key [dict get $p key]
    set origin "point [dict get $p pid] (cache [::udlibtk::cache::path point $key])"
    if {![::udlibtk::cache::has point $key]} { error "udlibtk: $origin is not cached" }
    set lines [::udlibtk::cache::get point $key]
    if {[catch {values_of $job $p $lines $origin} values]} {
        error "$values; delete the cache file and the point runs again"
    }
    return $values
}

# The Liberty values of a point of a job from its printed lines; origin names them in errors.
proc ::udlibtk::characterise::values_of {job p lines origin} {
    return [::udlibtk::measure::point_values $lines $origin \
        [dict get $p run] [dict get $job logic] [dict get $job header] [dict get $job settings]]
}

# Characterise one cell at a corner. Returns a dict: text (the Liberty), simulated (points
# run now), points (all), logic.
proc ::udlibtk::characterise::cell {cell corner rundir} {
    set job [job $cell $corner $rundir]
    set points [points $job]
    # One looped deck a start: a history's .ic lines are in its head
    set simulated 0
    set names {}
    foreach p $points {
        if {[dict get $p start name] ni $names} { lappend names [dict get $p start name] }
    }
    foreach name $names {
        set of_start [lmap p $points {expr {[dict get $p start name] eq $name ? $p : [continue]}}]
        set folder [expr {$name eq "op" ? "tran" : "tran_$name"}]
        set label [expr {$name eq "op" ? "$cell $corner" : "$cell $corner $name"}]
        incr simulated [run_points [head_of $job [lindex $of_start 0]] $of_start [file join $rundir $folder] $label]
    }
    set values [dict create]
    foreach p $points { dict set values [dict get $p pid] [point_values $job $p] }
    set all_points $points
    lassign [slower_start $points $values] points values
    set header [dict get $job header]
    set inputs [::udlibtk::deck::inputs $job $points]
    # Default groups are left out only where the file would otherwise pass the size limit
    foreach defaults {1 0} {
        set cell_group [::udlibtk::timing::cell_group $cell [dict get $job flavour] $header \
            [dict get $job logic] [dict get $job index] $points $values $defaults]
        set library [::udlibtk::timing::library $cell $corner $header $cell_group]
        set body [::udlibtk::liberty::write_text $library]
        set text "/* [::udlibtk::stamp::text $cell $corner $inputs $body] */\n$body"
        if {[string length $text] < $::udlibtk::liberty::MAX_BYTES} { break }
    }
    return [dict create text $text simulated $simulated points [llength $all_points] \
        logic [dict get $job logic] no_default [::udlibtk::timing::missing_defaults $cell_group]]
}

# One point of a job simulated alone in its own run folder, uncached. Returns its printed
# lines between the point's markers.
proc ::udlibtk::characterise::simulate_alone {job p rundir} {
    set deck [::udlibtk::deck::with_points [head_of $job $p] [list [dict get $p block]]]
    set lines [::udlibtk::ngspice::run $deck $rundir]
    set body {}
    set inside 0
    foreach line $lines {
        if {[string trim $line] eq "udl point [dict get $p pid] begin"} { set inside 1; continue }
        if {[string trim $line] eq "udl point [dict get $p pid] end"} { set inside 0; continue }
        if {$inside} { lappend body $line }
    }
    ::udlibtk::measure::check_printed [dict get $p pid] [dict get $p block] $body [file join $rundir deck.sp] $deck
    return $body
}

# One point simulated alone, uncached, with a given step count: for the step test.
proc ::udlibtk::characterise::point_alone {cell corner pid n_step rundir} {
    set settings [dict replace [::udlibtk::stimulus::settings] n_step $n_step]
    set job [job $cell $corner $rundir $settings]
    set p [find_point [points $job] $pid $cell]
    return [values_of $job $p [simulate_alone $job $p $rundir] "point $pid alone in $rundir"]
}

proc ::udlibtk::characterise::find_point {points pid cell} {
    foreach p $points {
        if {[dict get $p pid] eq $pid} { return $p }
    }
    error "udlibtk: $cell has no point $pid"
}
