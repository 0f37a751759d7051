# cache.test: the per-point cache. A run cut after some points keeps them; run again it
# simulates only the rest; a new index point runs only the new points.
source [file join [file dirname [info script]] common.tcl]

# BUFx8 R at tt on a small index of its own: the job's head and its points.
proc bufx8_points {index} {
    set job [::udlibtk::characterise::job BUFx8_ASAP7_75t_R tt [scratch cache_logic]]
    dict set job index $index
    return [list [dict get $job head] [::udlibtk::characterise::points $job] $job]
}

# Stop reading the run after n points have been stored, as a cut run would stop.
proc cut_after {n} {
    rename ::udlibtk::characterise::collect ::udlibtk::characterise::collect_real
    set ::stored 0
    proc ::udlibtk::characterise::collect {context state line} [string map [list @N@ $n] {
        set state [::udlibtk::characterise::collect_real $context $state $line]
        if {[regexp {^udl point \S+ end$} [string trim $line]] && [incr ::stored] >= @N@} {
            error "cut after @N@ points"
        }
        return $state
    }]
}
proc uncut {} {
    rename ::udlibtk::characterise::collect {}
    rename ::udlibtk::characterise::collect_real ::udlibtk::characterise::collect
}

test cache-cut-resume {a deck cut after two of four points resumes with only the other two} -setup {
    set d [scratch cache_cut]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        lassign [bufx8_points [dict create Y {{5 10} {5.76 11.52}}]] head pts
        cut_after 2
        set cut [catch {::udlibtk::characterise::run_points $head $pts [file join $d run]} msg]
        uncut
        set kept [llength [glob -nocomplain -directory [file join $d cache point] */*.out]]
        set rest [::udlibtk::characterise::run_points $head $pts [file join $d run]]
        set again [::udlibtk::characterise::run_points $head $pts [file join $d run]]
    }
    list $cut $msg $kept $rest $again
} -result {1 {cut after 2 points} 2 2 0}

test cache-new-index-point {a new slew index point runs only its own points} -setup {
    set d [scratch cache_new]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        lassign [bufx8_points [dict create Y {{5 10} {5.76}}]] head pts
        set first [::udlibtk::characterise::run_points $head $pts [file join $d run]]
        lassign [bufx8_points [dict create Y {{5 10 20} {5.76}}]] head pts
        set second [::udlibtk::characterise::run_points $head $pts [file join $d run]]
    }
    list $first $second
} -result {2 1}

test cache-key-is-the-deck {a point's key is the SHA-256 of the deck that simulates it alone} -body {
    lassign [bufx8_points [dict create Y {{5} {5.76}}]] head pts
    set p [lindex $pts 0]
    expr {[dict get $p key] eq [::udlibtk::sha256 [::udlibtk::deck::with_points $head [list [dict get $p block]]]]}
} -result 1

test cache-alone-equals-looped {a point simulated alone gives the same values as in the looped deck} -setup {
    set d [scratch cache_alone]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        lassign [bufx8_points [dict create Y {{5 10} {5.76}}]] head pts job
        ::udlibtk::characterise::run_points $head $pts [file join $d run]
        set p [lindex $pts 1]
        set looped [::udlibtk::characterise::point_values $job $p]
    }
    set alone [::udlibtk::characterise::point_alone BUFx8_ASAP7_75t_R tt [dict get $p pid] \
        [dict get [::udlibtk::stimulus::settings] n_step] [file join $d alone]]
    expr {[dict get $looped Y] eq [dict get $alone Y]}
} -result 1

# --- integrity -----------------------------------------------------------------------
# One point of BUFx8 R at tt on the committed index, simulated into a cache of its own; its
# file is then damaged three ways, each of which must fail, never give a value.

proc integrity_setup {} {
    set d [scratch cache_integrity]
    set ::integrity_cache [file join $d cache]
    with_env UDLIBTK_CACHE $::integrity_cache {
        set job [::udlibtk::characterise::job BUFx8_ASAP7_75t_R tt [file join $d logic]]
        set p [::udlibtk::characterise::find_point [::udlibtk::characterise::points $job] A_0_0 BUFx8_ASAP7_75t_R]
        ::udlibtk::characterise::run_points [dict get $job head] [list $p] [file join $d run]
    }
    set ::integrity_job $job
    set ::integrity_point $p
    set ::integrity_file [file join $::integrity_cache point [string range [dict get $p key] 0 1] [dict get $p key].out]
    set ::integrity_text [::udlibtk::read_file $::integrity_file]
}

proc integrity_values {} {
    with_env UDLIBTK_CACHE $::integrity_cache {
        return [::udlibtk::characterise::point_values $::integrity_job $::integrity_point]
    }
}

# The cell_rise_y line's value with its exponent one decade lower.
proc edit_exponent {text} {
    regexp -line {^(cell_rise_y\s+=\s+\S+e-)(\d+)(.*)$} $text line head exponent tail
    string map [list $line "$head[expr {$exponent + 1}]$tail"] $text
}

test cache-integrity-undamaged {an undamaged cache file reads, and its delay is its target less its trigger} -setup {
    integrity_setup
} -body {
    set ps [dict get [integrity_values] Y cell_rise]
    regexp -line {^cell_rise_y\s+=\s+(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)} $::integrity_text -> value target trigger
    list [expr {$ps > 1 && $ps < 100}] [expr {abs($ps - ($target - $trigger) * 1e12) < 1e-3}]
} -result {1 1}

test cache-integrity-exponent {a cached delay whose exponent was edited is refused by the file's SHA-256} -setup {
    integrity_setup
} -body {
    ::udlibtk::write_atomic $::integrity_file [edit_exponent $::integrity_text]
    integrity_values
} -returnCodes error -match glob -result {*cache file *.out is damaged: its body does not match the SHA-256 it ends with; delete it and the point runs again}

test cache-integrity-exponent-restamped {an edited delay under a fresh SHA-256 is refused by its trigger and target times} -setup {
    integrity_setup
} -body {
    regexp {^(.*\n)sha256 [0-9a-f]{64}\n$} [edit_exponent $::integrity_text] -> body
    ::udlibtk::write_atomic $::integrity_file "${body}sha256 [::udlibtk::sha256 $body]\n"
    integrity_values
} -returnCodes error -match glob -result {*cell_rise_Y = *e-12 s is not its target less its trigger time*delete the cache file and the point runs again}

test cache-integrity-cut {a cache file whose last line was cut is refused} -setup {
    integrity_setup
} -body {
    ::udlibtk::write_atomic $::integrity_file [string range $::integrity_text 0 end-40]
    integrity_values
} -returnCodes error -match glob -result {*cache file *.out is damaged: its last line is not the SHA-256 of its body; delete it*}

test cache-integrity-rerun {a cut file deleted runs its point again and gives the committed entry} -setup {
    integrity_setup
} -body {
    ::udlibtk::write_atomic $::integrity_file [string range $::integrity_text 0 end-40]
    file delete $::integrity_file
    with_env UDLIBTK_CACHE $::integrity_cache {
        set simulated [::udlibtk::characterise::run_points [dict get $::integrity_job head] [list $::integrity_point] [file join [scratch cache_integrity_rerun] run]]
    }
    set tree [::udlibtk::liberty::read_lib [file join $::root liberty tt BUFx8_ASAP7_75t_R.lib]]
    set timing [lindex [::udlibtk::liberty::groups [lindex [::udlibtk::liberty::groups [lindex [::udlibtk::liberty::groups $tree cell] 0] pin Y] 0] timing] 0]
    set committed [lindex [::udlibtk::liberty::rows [::udlibtk::liberty::complex [lindex [::udlibtk::liberty::groups $timing cell_rise] 0] values]] 0 0]
    list $simulated [expr {[::udlibtk::liberty::num [dict get [integrity_values] Y cell_rise]] eq $committed}]
} -result {1 1}

test cache-integrity-logic {a damaged cached DC deck is an error naming its cache file} -setup {
    set d [scratch cache_integrity_logic]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        ::udlibtk::logic::analyse BUFx8_ASAP7_75t_R R tt [file join $d run]
        set file [lindex [glob -directory [file join $d cache logic] */*.out] 0]
        ::udlibtk::write_atomic $file [string range [::udlibtk::read_file $file] 0 end-40]
        ::udlibtk::logic::analyse BUFx8_ASAP7_75t_R R tt [file join $d run]
    }
} -returnCodes error -match glob -result {*cache file *logic*.out is damaged*delete it and the DC deck runs again}

cleanupTests
