# udlibtk.tcl: the package's root; sources each part. One part a file, one step a proc.
package require Tcl 8.6

namespace eval ::udlibtk {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable version 0.1
}

# An environment variable the flow needs; a clear error when it is unset or empty.
proc ::udlibtk::require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "udlibtk: \$$name is not set (it must point at the installed kit or flow)"
    }
    return $::env($name)
}

# The file an output path names, checked before anything is simulated or written: a link is
# followed to its target, and a directory, a device, a pipe or a missing folder is an error
# naming the path.
proc ::udlibtk::output_path {path} {
    set target [resolved $path]
    if {[file exists $target]} {
        set type [file type $target]
        if {$type eq "directory"} { error "udlibtk: output $path is a directory" }
        if {$type ne "file"} {
            set kind [dict get {characterSpecial "a character device" blockSpecial "a block device"
                fifo "a pipe (fifo)" socket "a socket"} $type]
            error "udlibtk: output $path is $kind, not a file"
        }
    }
    set folder [file dirname $target]
    if {![file isdirectory $folder]} {
        error "udlibtk: the folder of output $path ($folder) does not exist"
    }
    return $target
}

# A path with every link on it followed: the file that reading or writing it reaches
proc ::udlibtk::resolved {path} {
    set target [file normalize $path]
    for {set hops 0} {![catch {file type $target} type] && $type eq "link" && $hops < 40} {incr hops} {
        set target [file normalize [file join [file dirname $target] [file readlink $target]]]
    }
    return $target
}

# The commands that may write under liberty/, the committed libraries
namespace eval ::udlibtk { variable LIBERTY_WRITERS {characterise scale} }

# An output checked against the command's inputs before anything is read: the file it
# reaches, links followed and the path spelled any way, is none of theirs (nor the same file
# under another name), and it lies under liberty/ only for characterise and scale. inputs is
# a list of {key path}. Returns the output's target, as output_path does.
proc ::udlibtk::output_for {cmd out inputs} {
    variable LIBERTY_WRITERS
    set target [output_path $out]
    set reaches [expr {[file normalize $out] eq $target ? "" : " (it reaches $target)"}]
    foreach {key input} $inputs {
        set source [resolved $input]
        set same [expr {$source eq $target}]
        if {!$same && [file exists $source] && [file exists $target]} {
            file stat $source a
            file stat $target b
            set same [expr {$a(dev) == $b(dev) && $a(ino) == $b(ino)}]
        }
        if {$same} {
            error "udlibtk $cmd: the output $out is the input $key $input$reaches; write to another file"
        }
    }
    set committed [file normalize [file join $::udlibtk::root liberty]]
    if {$cmd ni $LIBERTY_WRITERS && [string first $committed/ $target] == 0} {
        error "udlibtk $cmd: the output $out lies under liberty/$reaches, where only [join $LIBERTY_WRITERS { and }] write; write it elsewhere, such as build/"
    }
    return $target
}

# Write a file whole or not at all: the text goes to a temporary beside the file (beside a
# link's target, so that the link stays a link), then is renamed over it.
proc ::udlibtk::write_atomic {path text {translation lf}} {
    set target [output_path $path]
    set tmp $target.tmp[pid]
    set fh [open $tmp w]
    if {$translation eq "binary"} {
        fconfigure $fh -translation binary
    } else {
        fconfigure $fh -translation lf -encoding utf-8
    }
    if {[catch {puts -nonewline $fh $text} err]} {
        close $fh
        file delete -force $tmp
        error $err
    }
    close $fh
    file rename -force $tmp $target
}

proc ::udlibtk::read_file {path} {
    set fh [open $path r]
    fconfigure $fh -encoding utf-8
    set text [read $fh]
    close $fh
    return $text
}

# SHA-256 of a text, through coreutils (tcllib's pure-Tcl sha256 takes 0.2 s per 100 KB).
proc ::udlibtk::sha256 {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# SHA-256 of a file's bytes.
proc ::udlibtk::sha256_file {path} {
    if {![file readable $path]} { error "udlibtk: cannot read $path to hash it" }
    return [lindex [exec sha256sum $path] 0]
}

# The commit of the work tree, marked when tracked files differ from it: what a generated
# file names as the source of its figures.
proc ::udlibtk::commit {} {
    set root $::udlibtk::root
    if {[catch {exec git -C $root rev-parse HEAD} head] || ![regexp {^[0-9a-f]{40}$} $head]} {
        error "udlibtk: cannot read the commit of $root: $head"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        error "udlibtk: cannot read the state of the work tree $root: $changes"
    }
    return [expr {$changes eq "" ? $head : "$head (work tree modified)"}]
}

source [file join $::udlibtk::root corners.tcl]
foreach part {liberty cells netlist switchlevel logic header cache ngspice deck stimulus measure timing stamp start characterise trace pending edit merge envelope report device delay ivtable study_runs anchors study scale scale_file scalecheck scale_pincap scale_lib libcmds} {
    source [file join [file dirname [info script]] $part.tcl]
}
package provide udlibtk $::udlibtk::version
