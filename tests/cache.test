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

cleanupTests
