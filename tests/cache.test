# cache.test: the per-point cache (design review DR-9). A run cut after some points keeps
# them; run again it simulates only the rest; a new index point runs only the new points.
source [file join [file dirname [info script]] common.tcl]

proc bufx8_points {index} {
    set cell BUFx8_ASAP7_75t_R
    set h [::udlibtk::header::load R tt]
    set logic [::udlibtk::logic::analyse $cell R tt [file join [scratch cache_logic] logic]]
    set head [::udlibtk::characterise::deck_head $cell R tt $h $logic]
    set pts [::udlibtk::characterise::points $cell R tt $h $logic $index $head]
    return [list $head $pts]
}

# Stop reading the run after n points have been stored, as a cut run would stop.
proc cut_after {n} {
    rename ::udlibtk::characterise::on_line ::udlibtk::characterise::on_line_real
    set ::stored 0
    proc ::udlibtk::characterise::on_line {line} [string map [list @N@ $n] {
        ::udlibtk::characterise::on_line_real $line
        if {[regexp {^udl point \S+ end$} [string trim $line]] && [incr ::stored] >= @N@} {
            error "cut after @N@ points"
        }
    }]
}
proc uncut {} {
    rename ::udlibtk::characterise::on_line {}
    rename ::udlibtk::characterise::on_line_real ::udlibtk::characterise::on_line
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
    expr {[dict get $p key] eq [::udlibtk::sha256 [string map [list "*udl:points" [dict get $p block]] $head]]}
} -result 1

test cache-alone-equals-looped {a point simulated alone gives the same values as in the looped deck} -setup {
    set d [scratch cache_alone]
} -body {
    with_env UDLIBTK_CACHE [file join $d cache] {
        lassign [bufx8_points [dict create Y {{5 10} {5.76}}]] head pts
        ::udlibtk::characterise::run_points $head $pts [file join $d run]
        set p [lindex $pts 1]
        set logic [::udlibtk::logic::analyse BUFx8_ASAP7_75t_R R tt [file join $d logic]]
        set looped [::udlibtk::characterise::point_values $p $logic [::udlibtk::header::load R tt]]
    }
    set alone [::udlibtk::characterise::point_alone BUFx8_ASAP7_75t_R tt [dict get $p pid] \
        $::udlibtk::characterise::N_STEP [file join $d alone]]
    expr {[dict get $looped Y] eq [dict get $alone Y]}
} -result 1

cleanupTests
