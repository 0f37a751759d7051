# roundtrip_lib.tcl: the round trip of one Liberty file, and the shipped files, for
# tests/roundtrip.tcl and tests/roundtrip.test.
namespace eval ::udlibtk::roundtrip {}

# Every shipped NLDM file, a link read once as the file it names.
proc ::udlibtk::roundtrip::shipped_files {} {
    set dir [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
    set files {}
    set seen {}
    foreach f [lsort [glob -directory $dir *.lib *.lib.gz]] {
        set target [file normalize [file join [file dirname $f] [expr {[file type $f] eq "link" ? [file readlink $f] : [file tail $f]}]]]
        if {$target in $seen} { continue }
        lappend seen $target
        lappend files $target
    }
    return [lsort -unique $files]
}

# One file: {file bytes cells parse_s expand_s write_s result}. Every cell is parsed
# before the write, so that the writer writes each group itself, and the tree is set beside
# the one the whole text gives when read as one.
proc ::udlibtk::roundtrip::check_file {path} {
    set bytes [file size $path]
    set t0 [clock milliseconds]
    if {[catch {::udlibtk::liberty::parse [set source [::udlibtk::liberty::read_text $path]] $path} tree]} {
        return [list $path $bytes - - - - "refused: $tree"]
    }
    set t1 [clock milliseconds]
    set tree [::udlibtk::liberty::expand_all $tree]
    set t2 [clock milliseconds]
    set text [::udlibtk::liberty::write_text $tree]
    set t3 [clock milliseconds]
    if {[catch {::udlibtk::liberty::parse $text "$path written"} again]} {
        return [list $path $bytes - - - - "the written text is refused: $again"]
    }
    set cells [llength [::udlibtk::liberty::groups $tree cell]]
    set where [::udlibtk::liberty::first_difference $tree $again]
    set result [expr {$where eq "" ? "identical" : "differs at $where"}]
    # The cells cut out and parsed one by one give the tree the whole text gives
    set whole [::udlibtk::liberty::rewrite [::udlibtk::liberty::strip_comments $source] $path]
    set split [::udlibtk::liberty::first_difference $whole $tree]
    if {$split ne ""} { set result "the cells parsed apart differ from the whole text at $split" }
    return [list $path $bytes $cells {*}[lmap {a b} [list $t0 $t1 $t1 $t2 $t2 $t3] {expr {($b - $a) / 1000.0}}] $result]
}
