# deck.tcl: SPICE deck templates with named holes (@NAME@), filled from a dict.
# A hole left unfilled, or a value given for a hole the template lacks, is an error:
# a deck is never run with a part missing.

namespace eval ::udlibtk::deck {}

proc ::udlibtk::deck::template {name} {
    set f [file join $::udlibtk::root templates $name]
    if {![file readable $f]} { error "udlibtk: deck template $f is missing" }
    return [::udlibtk::read_file $f]
}

proc ::udlibtk::deck::fill {name values} {
    set text [template $name]
    set map {}
    dict for {k v} $values {
        if {[string first @${k}@ $text] < 0} {
            error "udlibtk: template $name has no hole @${k}@"
        }
        lappend map @${k}@ $v
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text hole]} {
        error "udlibtk: template $name: hole $hole left unfilled"
    }
    return $text
}

# A SPICE number with enough digits that a deck's text fixes its value (12 significant).
proc ::udlibtk::deck::sn {x} {
    return [format %.12g $x]
}
