# determinism.test: the same runs give the same bytes. BUFx8 R and XOR2xp5 R at tt are
# characterised twice into build/rebuilt/ from the rebuild's cache (warm after `make
# rebuild`; filled here otherwise) and compared byte for byte with the committed files.
# Nothing is written under liberty/: a developer's uncommitted edit there stays.
source [file join [file dirname [info script]] common.tcl]

set ::rebuilt_cells {BUFx8_ASAP7_75t_R XOR2xp5_ASAP7_75t_R}

test determinism-warm-twice {characterising twice from a warm cache gives the committed bytes, and liberty/ is not written} -setup {
    # A dirty file under liberty/, as a developer's uncommitted edit would leave it
    set dirty [file join $::root liberty ff BUFx8_ASAP7_75t_L.lib]
    set before [::udlibtk::read_file $dirty]
    ::udlibtk::write_atomic $dirty "$before/* an uncommitted edit */\n"
} -body {
    set same {}
    foreach pass {1 2} {
        with_env UDLIBTK_CACHE [file join $::root build rebuilt cache] {
            exec make -C $::root -j2 {*}[lmap c $::rebuilt_cells {expr {"rebuilt/tt/$c"}}] 2>@1
        }
        foreach c $::rebuilt_cells {
            lappend same [expr {[::udlibtk::read_file [file join $::root build rebuilt tt $c.lib]] eq
                [::udlibtk::read_file [file join $::root liberty tt $c.lib]]}]
        }
    }
    list $same [string match "*/\* an uncommitted edit \*/\n" [::udlibtk::read_file $dirty]]
} -cleanup {
    ::udlibtk::write_atomic $dirty $before
} -result {{1 1 1 1} 1}

cleanupTests
