# cache.tcl: the per-point cache of ngspice output.
# An entry is the output lines of one grid point (or of one DC deck), under the SHA-256 of
# the deck that would simulate it alone, closed by the SHA-256 of those lines. Entries are
# written whole, as each point finishes.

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

# The cached lines, or "" when the key is absent. A file is used only whole: its last line
# is the SHA-256 of the rest, and a file that fails is an error naming it, never a value.
proc ::udlibtk::cache::get {kind key} {
    set p [path $kind $key]
    if {![file exists $p]} { return "" }
    set text [::udlibtk::read_file $p]
    if {![regexp {^(.*\n)sha256 ([0-9a-f]{64})\n$} $text -> body digest]} {
        error [damaged $kind $p "its last line is not the SHA-256 of its body"]
    }
    if {[::udlibtk::sha256 $body] ne $digest} {
        error [damaged $kind $p "its body does not match the SHA-256 it ends with"]
    }
    return [split [string trimright $body \n] \n]
}

proc ::udlibtk::cache::damaged {kind path reason} {
    set again [expr {$kind eq "logic" ? "the DC deck runs again" : "the point runs again"}]
    return "udlibtk: cache file $path is damaged: $reason; delete it and $again"
}

proc ::udlibtk::cache::put {kind key lines} {
    set p [path $kind $key]
    file mkdir [file dirname $p]
    set body "[join $lines \n]\n"
    ::udlibtk::write_atomic $p "${body}sha256 [::udlibtk::sha256 $body]\n"
}
