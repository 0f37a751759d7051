# determinism.test: the same runs give the same bytes. BUFx8 R and
# XOR2xp5 R at tt are characterised twice into liberty/ from the rebuild's cache (warm after
# `make rebuild`; filled here otherwise), and git status stays clean.
source [file join [file dirname [info script]] common.tcl]

test determinism-warm-twice {characterising twice from a warm cache leaves git status clean} -body {
    if {[catch {exec git -C $::root rev-parse --is-inside-work-tree}]} { error "not a git work tree" }
    set targets {char/tt/BUFx8_ASAP7_75t_R char/tt/XOR2xp5_ASAP7_75t_R}
    foreach pass {1 2} {
        with_env UDLIBTK_CACHE [file join $::root build rebuilt cache] {
            exec make -C $::root -j2 {*}$targets 2>@1
        }
    }
    exec git -C $::root status --porcelain -- liberty
} -result {}

cleanupTests
