# cache.tcl: the per-point cache of ngspice output.
# An entry is the output lines of one grid point (or of one DC deck), under the SHA-256 of
# the deck that would simulate it alone. Entries are written whole, as each point finishes.

namespace eval ::udlibtk::cache {}

proc ::udlibtk::cache::dir {} {
    if {[info exists ::env(UDLIBTK_CACHE)] && $::env(UDLIBTK_CACHE) ne ""} {
        return [file normalize $::env(UDLIBTK_CACHE)]
    }
    return [file join $::udlibtk::root build cache]
}

proc ::udlibtk::cache::path {kind key} {
    return [file join [dir] $kind [string range $key 0 1] $key.out]
}

proc ::udlibtk::cache::has {kind key} {
    return [file exists [path $kind $key]]
}

# The cached lines, or "" when the key is absent.
proc ::udlibtk::cache::get {kind key} {
    set p [path $kind $key]
    if {![file exists $p]} { return "" }
    return [split [string trimright [::udlibtk::read_file $p] \n] \n]
}

proc ::udlibtk::cache::put {kind key lines} {
    ::udlibtk::write_atomic [path $kind $key] "[join $lines \n]\n"
}
