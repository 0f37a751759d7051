# ngspice.tcl: run one deck in its own run folder with one ngspice thread, and read what it
# printed. Any ngspice error, a failed or missing .measure, a non-finite value or an
# unknown warning ends the run with an error naming the deck and its line: no default, ever.
# There is no wall-clock time-out; ngspice's own iteration counts bound each analysis. The
# run folder's .spiceinit deselects the transient operating point (optran, which ngspice-45
# turns on by default): an operating point that Newton, gmin stepping and source stepping
# all fail to find ends the run with an error, instead of a 10 us pseudo-transient that
# took 53 s for one point of FAx1 (run of 2026-12-23) and whose result no check compares.

namespace eval ::udlibtk::ngspice {
    variable version ""
    # Warnings the kit's model cards always raise in ngspice's OSDI BSIM-CMG: these
    # parameters are Spectre or HSPICE options that the Verilog-A model does not define.
    variable known_warning {^(Warning: Model issue on line \d+ :|\s*\.model [np]mos_\w+ bsimcmg_va .*|unrecognized parameter \((version|coremod|capmod|nseg)\) - ignored)$}
}

# ngspice's version banner, part of every cache key.
proc ::udlibtk::ngspice::version {} {
    variable version
    if {$version eq ""} {
        if {[auto_execok ngspice] eq ""} { error "udlibtk: ngspice is not on PATH" }
        catch {exec ngspice -v} out
        if {![regexp {ngspice-(\d+)} $out -> major]} { error "udlibtk: cannot read ngspice's version from: $out" }
        set version [string trim [lindex [regexp -inline {\*\* ngspice-[^\n]*} $out] 0]]
    }
    return $version
}

# The OSDI line of the run folder's .spiceinit: BSIM-CMG is loaded from the kit.
proc ::udlibtk::ngspice::osdi_file {} {
    ::udlibtk::require_env PDK_ROOT
    set f [file join $::env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]
    if {![file readable $f]} { error "udlibtk: the BSIM-CMG OSDI model $f is missing" }
    return $f
}

# The run folder's .spiceinit: the OSDI model, one thread, and optran deselected (its
# fourth field, the step, is 0; the first three keep the first Newton try, gmin stepping and
# source stepping on).
proc ::udlibtk::ngspice::spiceinit {} {
    return "osdi [osdi_file]\nset num_threads=1\noptran 1 1 1 0 1e-6 0\n"
}

proc ::udlibtk::ngspice::model_file {corner} {
    ::udlibtk::require_env PDK_ROOT
    set m [dict get [::udlibtk::corners::get $corner] models]
    set f [file join $::env(PDK_ROOT) asap7 models ngspice $m]
    if {![file readable $f]} { error "udlibtk: the model file $f is missing" }
    return $f
}

# Decks include their model file by name, so that a deck's text, and the cache key made
# from it, does not change with where the kit is installed: each corner's model file is
# linked into the run folder under that name.
proc ::udlibtk::ngspice::link_models {rundir} {
    foreach corner [::udlibtk::corners::names] {
        set f [model_file $corner]
        set link [file join $rundir [file tail $f]]
        file delete -force $link
        file link -symbolic $link $f
    }
}

# Run a deck. rundir is the worker's own folder. online, if given, is a command prefix
# called as {*}$online STATE LINE with each output line as it arrives, returning the next
# state (so a caller can store finished points while the run goes on); state is its first.
# Returns the list of output lines. Errors name the deck file and, where known, its line.
proc ::udlibtk::ngspice::run {deck_text rundir {online ""} {state ""}} {
    set rundir [file normalize $rundir]
    file mkdir $rundir
    set deck [file join $rundir deck.sp]
    ::udlibtk::write_atomic $deck $deck_text
    ::udlibtk::write_atomic [file join $rundir .spiceinit] [spiceinit]
    link_models $rundir
    set log [file join $rundir deck.log]
    # CI counts the ngspice runs of each step: one line a run, with the points its deck holds.
    if {[info exists ::env(UDLIBTK_RUNLOG)] && $::env(UDLIBTK_RUNLOG) ne ""} {
        set npts [regexp -all -line {^echo udl point \S+ begin$} $deck_text]
        set rl [open $::env(UDLIBTK_RUNLOG) a]
        puts $rl "$deck points=$npts"
        close $rl
    }
    set lines {}
    # ngspice reads .spiceinit from its working folder: it starts in the run folder (env -C),
    # while this process keeps its own, so relative paths of the caller stay right.
    set fh [open [list | env -C $rundir stdbuf -oL ngspice -b deck.sp 2>@1] r]
    fconfigure $fh -buffering line
    set rc [catch {
        while {[gets $fh line] >= 0} {
            foreach piece [unglue $line] {
                lappend lines $piece
                if {$online ne ""} { set state [{*}$online $state $piece] }
            }
        }
    } err opts]
    if {$rc} {
        # The caller stopped reading (an error in its handler): stop ngspice too.
        catch {exec kill {*}[pid $fh]}
        catch {close $fh}
        set lf [open $log w]; puts $lf [join $lines \n]; close $lf
        return -options $opts $err
    }
    set rc [catch {close $fh} err]
    set lf [open $log w]; puts $lf [join $lines \n]; close $lf
    if {$rc} {
        # close reports a non-zero exit; the output still says why, so look there first.
        check_output $lines $deck $deck_text
        error "udlibtk: ngspice failed on $deck: $err (log $log)"
    }
    check_output $lines $deck $deck_text
    return $lines
}

# A singular matrix on the first Newton try of an operating point, which dynamic gmin
# stepping then carries to a solution: the next two lines say so. Anything else stands.
proc ::udlibtk::ngspice::recovered {lines k} {
    return [expr {[regexp {^Warning: singular matrix:} [string trim [lindex $lines $k]]]
        && [string trim [lindex $lines $k+1]] eq "Note: Starting dynamic gmin stepping"
        && [string trim [lindex $lines $k+2]] eq "Note: Dynamic gmin stepping completed"}]
}

# ngspice writes its notes and warnings to stderr and the rest to stdout; merged, a note can
# land at the end of a line whose line end has not come yet ("udl vector 12 force YNote: ...").
# Such a line is cut back into its two.
proc ::udlibtk::ngspice::unglue {line} {
    regsub -all {(\S)((?:Note|Warning|Error): )} $line "\\1\n\\2" line
    return [split $line \n]
}

# The deck line that holds a text, for error messages: "deck.sp:LINE".
proc ::udlibtk::ngspice::deck_line {deck deck_text needle} {
    set n 0
    set needle [string tolower [string trim $needle]]
    foreach l [split $deck_text \n] {
        incr n
        if {$needle ne "" && [string first $needle [string tolower $l]] >= 0} { return "$deck:$n" }
    }
    return $deck
}

# Refuse output that shows an error, a failed measure, an unknown warning or a non-finite value.
# point, if given, names the point that the lines belong to.
proc ::udlibtk::ngspice::check_output {lines deck deck_text {point ""}} {
    variable known_warning
    # An analysis that stopped first: its measures fail after it, for want of data. A
    # transient cut at its count limit prints this and the control block goes on, so the
    # measures after it can still print values of a cut vector.
    foreach line $lines {
        set l [string trim $line]
        regexp {^udl point (\S+) begin$} $l -> point
        if {[regexp {simulation interrupted|condition met: stop} $l]} {
            set where [expr {$point eq "" ? "" : " at point $point"}]
            error "udlibtk: the transient$where in $deck reached its count limit\
                ([string trim [lindex [regexp -inline -line {^stop after \d+} [point_text $deck_text $point]] 0]]): $l"
        }
        if {[regexp -nocase {operating point could not be simulated|timestep too small} $l]} {
            error "udlibtk: ngspice error in $deck: $l"
        }
    }
    # Then a failed measure: ngspice prints an error line before it that names less
    foreach line $lines {
        if {[regexp {^\s*(meas\S*\s.*\S)\s+failed!} $line -> what]} {
            error "udlibtk: measure failed at [deck_line $deck $deck_text $what]: [string trim $line]"
        }
    }
    set count [llength $lines]
    for {set k 0} {$k < $count} {incr k} {
        set l [string trim [lindex $lines $k]]
        if {[recovered $lines $k]} { continue }
        if {[regexp -nocase {^error|\serror[: ]} $l] || [regexp -nocase {^fatal|aborted|doAnalyses:|singular matrix|timestep too small} $l]} {
            error "udlibtk: ngspice error in $deck: $l"
        }
        if {[regexp -nocase {warning} $l] && ![regexp $known_warning $l]} {
            error "udlibtk: ngspice warning in $deck: $l"
        }
        if {[regexp {^(\S+)\s+=\s+(\S+)} $l -> name value] && ![finite $value]} {
            error "udlibtk: non-finite value $name = $value at [deck_line $deck $deck_text $name]"
        }
    }
}

# The control lines of one point of a looped deck, or the whole deck for no point.
proc ::udlibtk::ngspice::point_text {deck_text point} {
    if {$point eq ""} { return $deck_text }
    set begin [string first "echo udl point $point begin" $deck_text]
    set end [string first "echo udl point $point end" $deck_text]
    if {$begin < 0 || $end < $begin} { return $deck_text }
    return [string range $deck_text $begin $end]
}

proc ::udlibtk::ngspice::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# The name = value pairs of a block of output lines, as a dict. A value that is not a
# finite number is an error; so is a name given twice.
proc ::udlibtk::ngspice::values {lines origin} {
    set d [dict create]
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][\w.()]*)\s+=\s+(\S+)} $line -> name value]} {
            if {![finite $value]} { error "udlibtk: $origin: non-finite value $name = $value" }
            if {[dict exists $d $name]} { error "udlibtk: $origin: $name printed twice" }
            dict set d $name $value
        }
    }
    return $d
}
