# pending.test: the open list's own check. An accuracy check standing on it fails; a cell
# left out for a miss may stand; a garbled or missing list fails.
source [file join [file dirname [info script]] common.tcl]

proc list_of {text} {
    set d [scratch pending]
    set f [file join $d pending]
    ::udlibtk::write_atomic $f $text
    return $f
}

test pending-committed {every row of the committed open list is a key of a known form and a reason, and the list passes its check} -body {
    set path [file join $::root signoff pending]
    set bad {}
    foreach row [::udlibtk::pending::read_rows $path] {
        lassign $row key reason
        if {![regexp {^(part:[A-Za-z0-9_./+-]+|test:[A-Za-z0-9_.-]+|check:[a-z_]+(:\S+)?|udlibtk:[a-z_]+(:\S+)?)$} $key] || [string trim $reason] eq ""} {
            lappend bad $key
        }
    }
    list $bad [expr {[::udlibtk::pending::check $path] == [llength [::udlibtk::pending::read_rows $path]]}]
} -result {{} 1}

test pending-old-key {a row keyed brief: (the form before part:) fails} -body {
    ::udlibtk::pending::check [list_of "brief:scale not built yet\n"]
} -returnCodes error -match glob -result {*key 'brief:scale' is of no known form*}

test pending-empty {an empty list passes, with no rows} -body {
    ::udlibtk::pending::check [list_of "# nothing open\n"]
} -result 0

test pending-arcs-refused {a row on sign-off's arcs check fails} -body {
    ::udlibtk::pending::check [list_of "udlibtk:arcs:XOR2xp5_ASAP7_75t_R/tt 6% over\n"]
} -returnCodes error -match glob -result {*accuracy check 'udlibtk:arcs:XOR2xp5_ASAP7_75t_R/tt'*}

test pending-reference-refused {a row on the kit median fails} -body {
    ::udlibtk::pending::check [list_of "udlibtk:reference 26% median\n"]
} -returnCodes error -match glob -result {*accuracy check*}

test pending-own-accuracy-refused {a row on the project's own scaled-table or path check fails} -body {
    list [catch {::udlibtk::pending::check [list_of "check:scaled_tables:SL 6%\n"]}] \
        [catch {::udlibtk::pending::check [list_of "check:paths 7% on path 3\n"]}]
} -result {1 1}

test pending-present-allowed {a cell left out for a miss stands by name as present} -body {
    ::udlibtk::pending::check [list_of "# a comment\n\nudlibtk:liberty:XOR2xp5_ASAP7_75t_SL/ff/present arcs 7.1% over at ff\n"]
} -result 1

test pending-no-reason {a row with no reason fails} -body {
    ::udlibtk::pending::check [list_of "part:scale\n"]
} -returnCodes error -match glob -result {*a row is a key and its reason*}

test pending-garbled-key {a key without a colon fails} -body {
    ::udlibtk::pending::check [list_of "scale not built\n"]
} -returnCodes error -match glob -result {*key 'scale' is of no known form*}

test pending-missing {a missing list fails} -body {
    ::udlibtk::pending::check [file join [scratch pending_missing] pending]
} -returnCodes error -match glob -result {*is missing*}

# --- a cell left out of a corner ----------------------------------------------------------

# A copy of liberty/ with one file taken out.
proc liberty_without {name corner cell} {
    set d [file join [scratch present_$name] liberty]
    file mkdir $d
    foreach k {tt ss ff} { file copy [file join $::root liberty $k] [file join $d $k] }
    file delete [file join $d $corner $cell.lib]
    return $d
}

# The check on a list that holds the given rows and the project's own present rows, so that a
# cell the project has left out stays listed in the copy.
proc present_check {pending_text liberty_dir} {
    set own [lmap r [::udlibtk::pending::read_rows [file join $::root signoff pending]] {
        expr {[regexp {^udlibtk:liberty:.*/present$} [lindex $r 0]] ? "[lindex $r 0] [lindex $r 1]" : [continue]}
    }]
    set missing [::udlibtk::pending::check_present [list_of "$pending_text[join [lmap r $own {string cat $r \n}] {}]"] \
        [file join $::root cells starter.list] $liberty_dir {tt ss ff}]
    return [lmap key $missing { expr {[lsearch -glob $own "$key *"] >= 0 ? [continue] : $key} }]
}

test pending-present-committed {every starter cell has its file at every corner or its present row, and no other present row stands} -body {
    set path [file join $::root signoff pending]
    set rows [lmap r [::udlibtk::pending::read_rows $path] {
        expr {[regexp {^udlibtk:liberty:.*/present$} [lindex $r 0]] ? [lindex $r 0] : [continue]}
    }]
    set missing [::udlibtk::pending::check_present $path [file join $::root cells starter.list] \
        [file join $::root liberty] {tt ss ff tt_0p60}]
    expr {[lsort $missing] eq [lsort $rows]}
} -result 1

test pending-present-missing {a cell's file taken out of a corner with no row fails, naming the file and the row it needs} -body {
    present_check "part:x not built\n" [liberty_without norow ss NAND2xp5_ASAP7_75t_R]
} -returnCodes error -match glob -result {*/ss/NAND2xp5_ASAP7_75t_R.lib is missing and * has no row udlibtk:liberty:NAND2xp5_ASAP7_75t_R/ss/present}

test pending-present-listed {the same with its row passes and returns the row} -body {
    present_check "udlibtk:liberty:NAND2xp5_ASAP7_75t_R/ss/present its ss arcs missed\n" [liberty_without row ss NAND2xp5_ASAP7_75t_R]
} -result {udlibtk:liberty:NAND2xp5_ASAP7_75t_R/ss/present}

test pending-present-stale {a present row for a file that exists fails: the row must go} -body {
    present_check "udlibtk:liberty:INVx1_ASAP7_75t_L/ff/present stale\n" [file join $::root liberty]
} -returnCodes error -match glob -result {*row udlibtk:liberty:INVx1_ASAP7_75t_L/ff/present stands, but */ff/INVx1_ASAP7_75t_L.lib exists; the row must go}

# --- CI's reading of sign-off's verdict ---------------------------------------------------

proc verdict_of {name} { ::udlibtk::pending::verdict [case signoff/$name] }

test verdict-pass {SIGNOFF PASS is signed off} -body {
    verdict_of pass.json
} -result {signed_off 1 open {}}

test verdict-open-listed {SIGNOFF OPEN with only a listed cell left out passes CI, not signed off} -body {
    verdict_of open_listed.json
} -result {signed_off 0 open liberty:NAND2xp5_ASAP7_75t_R/ss/present}

test verdict-open-not-may-stand {an open item that may not stand fails, whether it comes after or before one that may} -body {
    list [catch {verdict_of open_not_may_stand_last.json} a] $a [catch {verdict_of open_not_may_stand_first.json} b] $b
} -result {1 {udlibtk verdict: sign-off item liberty:XOR2xp5_ASAP7_75t_R/tt/sense is fail and may not stand} 1 {udlibtk verdict: sign-off item liberty:XOR2xp5_ASAP7_75t_R/tt/sense is fail and may not stand}}

test verdict-open-unlisted {an item that may stand but has no open-list row fails} -body {
    verdict_of open_unlisted.json
} -returnCodes error -result {udlibtk verdict: sign-off item liberty:INVx1_ASAP7_75t_L/ff/present is fail and has no row on the open list}

test verdict-fail {SIGNOFF FAIL fails} -body {
    verdict_of fail.json
} -returnCodes error -result {udlibtk verdict: sign-off's verdict is FAIL}

test verdict-partial {SIGNOFF PARTIAL (checks left out) fails} -body {
    verdict_of partial.json
} -returnCodes error -result {udlibtk verdict: sign-off's verdict is PARTIAL}

test verdict-pass-with-open {a PASS that lists an open item fails} -body {
    verdict_of pass_with_open.json
} -returnCodes error -match glob -result {*says PASS but lists open items: liberty:NAND2xp5_ASAP7_75t_R/ss/present}

test verdict-garbled {a report that is not JSON fails} -body {
    verdict_of garbled.json
} -returnCodes error -match glob -result {*garbled.json is not JSON*}

test verdict-missing {a missing report fails} -body {
    ::udlibtk::pending::verdict [file join [scratch verdict_missing] report.json]
} -returnCodes error -match glob -result {*sign-off's report */report.json is missing}

cleanupTests
