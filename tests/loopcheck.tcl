# loopcheck.tcl: every point of a cell at a corner simulated alone, from the deck whose
# SHA-256 is its cache key, and its printed measures set beside the cached ones, which the
# looped deck printed. Run outside CI (make loopcheck); the last line says how many points
# differ. Usage: tclsh tests/loopcheck.tcl CELL CORNER
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl udlibtk.tcl]
lassign $argv cell corner
set rundir [file join $root build run loopcheck ${cell}_$corner]
set job [::udlibtk::characterise::job $cell $corner $rundir]
set differ 0
set missing 0
set points [::udlibtk::characterise::points $job]
foreach p $points {
    if {![::udlibtk::cache::has point [dict get $p key]]} { incr missing; continue }
    set looped [::udlibtk::ngspice::values [::udlibtk::cache::get point [dict get $p key]] cache]
    set alone [::udlibtk::ngspice::values \
        [::udlibtk::characterise::simulate_alone $job $p [file join $rundir [dict get $p pid]]] alone]
    if {$looped ne $alone} {
        incr differ
        puts "$cell $corner [dict get $p pid]: looped $looped; alone $alone"
    }
    file delete -force [file join $rundir [dict get $p pid]]
}
puts "$cell $corner: [llength $points] points, [expr {[llength $points] - $missing}] compared, $differ differ, $missing not cached"
exit [expr {$differ > 0 || $missing > 0}]
