# common.tcl: sourced by every test file. Loads tcltest and the package. Tests that need the kit or the tools fail when they are missing: a check
# that can't run is never a pass.
package require tcltest 2
namespace import ::tcltest::*
::tcltest::configure -verbose {pass skip error} {*}$argv
set ::test_dir [file dirname [file normalize [info script]]]
set ::root [file dirname $::test_dir]
source [file join $::root tcl udlibtk.tcl]
set ::fixtures [file join $::test_dir fixtures]

# Files taken from elsewhere (tests/fixtures, each with a line in its README), and inputs the
# project writes itself (tests/cases).
proc fixture {name} { return [file join $::fixtures $name] }
proc case {name} { return [file join $::test_dir cases $name] }

# A fresh scratch folder under build/test for one test.
proc scratch {name} {
    set d [file join $::root build test $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# Run a proc with an environment variable set (or unset, with value {}) for its duration.
proc with_env {name value body} {
    set had [info exists ::env($name)]
    if {$had} { set old $::env($name) }
    if {$value eq "" } { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    try {
        uplevel 1 $body
    } finally {
        if {$had} { set ::env($name) $old } else { unset -nocomplain ::env($name) }
    }
}
