# pending.tcl: the open list, signoff/pending. One row a line: a key, then its reason.
# Sign-off's own rows are udlibtk:CHECK or udlibtk:CHECK:ITEM; the project's own rows are
# part:PART (a part of the mission not built yet), check:CHECK[:ITEM] (one of its own checks)
# or test:NAME (a failing test kept as a listed miss). An accuracy check never stands on the
# list: a row on sign-off's arcs or reference check, or on the project's own scaled-table or
# path checks, fails, as does a row with no reason or a key of no known form.

namespace eval ::udlibtk::pending {
    variable accuracy_keys {
        {^[^:]+:arcs(:.*)?$}
        {^[^:]+:reference(:.*)?$}
        {^check:scaled_tables(:.*)?$}
        {^check:paths(:.*)?$}
    }
    variable key_forms {
        {^part:[A-Za-z0-9_./+-]+$}
        {^test:[A-Za-z0-9_.-]+$}
        {^check:[a-z_]+(:\S+)?$}
        {^udlibtk:[a-z_]+(:\S+)?$}
    }
}

# Rows of a pending file: a list of {key reason line-number}.
proc ::udlibtk::pending::read_rows {path} {
    if {![file exists $path]} { error "udlibtk: the open list $path is missing (it must exist, even empty)" }
    set rows {}
    set n 0
    foreach line [split [::udlibtk::read_file $path] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {![regexp {^([A-Za-z0-9_*.:/+-]+)\s+(\S.*)$} $t -> key reason]} {
            error "udlibtk: $path:$n: a row is a key and its reason: '$t'"
        }
        if {![key_form $key]} {
            error "udlibtk: $path:$n: key '$key' is of no known form (part:PART, test:NAME, check:CHECK\[:ITEM\] or udlibtk:CHECK\[:ITEM\])"
        }
        lappend rows [list $key $reason $n]
    }
    return $rows
}

proc ::udlibtk::pending::key_form {key} {
    variable key_forms
    foreach re $key_forms {
        if {[regexp $re $key]} { return 1 }
    }
    return 0
}

# Refuse a list on which an accuracy check stands. Returns the number of rows.
proc ::udlibtk::pending::check {path} {
    variable accuracy_keys
    set rows [read_rows $path]
    foreach r $rows {
        lassign $r key reason n
        # A cell or corner left out for a miss stands as NAME:liberty:.../present: allowed.
        foreach re $accuracy_keys {
            if {[regexp $re $key]} {
                error "udlibtk: $path:$n: accuracy check '$key' stands on the open list; it must be met, or the part left out and listed as present"
            }
        }
    }
    return [llength $rows]
}

# Every cell of a list, in each flavour, has its file at every corner, or stands on the open
# list as udlibtk:liberty:CELL/CORNER/present; a row whose file exists must go. Returns the
# rows that stand for missing files, as keys.
proc ::udlibtk::pending::check_present {path cell_list liberty_dir corners} {
    set keys [lmap r [read_rows $path] {lindex $r 0}]
    set missing {}
    foreach c [::udlibtk::cells::expand [::udlibtk::cells::read_list $cell_list]] {
        set cell [lindex $c 2]
        foreach corner $corners {
            set key udlibtk:liberty:$cell/$corner/present
            set exists [file exists [file join $liberty_dir $corner $cell.lib]]
            if {!$exists && $key ni $keys} {
                error "udlibtk: [file join $liberty_dir $corner $cell.lib] is missing and $path has no row $key"
            }
            if {$exists && $key in $keys} {
                error "udlibtk: $path: row $key stands, but [file join $liberty_dir $corner $cell.lib] exists; the row must go"
            }
            if {!$exists} { lappend missing $key }
        }
    }
    return $missing
}

# CI's reading of sign-off's report.json: SIGNOFF PASS is signed off; SIGNOFF OPEN passes CI,
# not signed off, only when every item that failed is one that may stand (a cell or corner left
# out and listed) and carries its open-list reason. Anything else, or a report that cannot be
# read, is an error. Returns {signed_off 0|1 open {ITEM ...}}.
proc ::udlibtk::pending::verdict {report_path} {
    package require json
    if {![file readable $report_path]} { error "udlibtk verdict: sign-off's report $report_path is missing" }
    if {[catch {::json::json2dict [::udlibtk::read_file $report_path]} report]} {
        error "udlibtk verdict: $report_path is not JSON: $report"
    }
    if {[catch {dict size $report}] || ![dict exists $report verdict] || ![dict exists $report checks]} {
        error "udlibtk verdict: $report_path is not a sign-off report.json (it has no 'verdict' and 'checks'; signoff run signoff/udlibtk.toml writes build/signoff/udlibtk/report.json)"
    }
    set verdict [dict get $report verdict]
    set open {}
    dict for {check body} [dict get $report checks] {
        if {![dict exists $body items] || ![string is list [dict get $body items]]} {
            error "udlibtk verdict: $report_path: check $check has no list of items"
        }
        foreach item [dict get $body items] {
            if {![dict exists $item status] || [dict get $item status] eq "pass"} { continue }
            set name "$check:[expr {[dict exists $item name] ? [dict get $item name] : {?}}]"
            set may_stand [expr {[dict exists $item may_stand] && [dict get $item may_stand] eq "true"}]
            set listed [expr {[dict exists $item pending] && [dict get $item pending] ne ""}]
            if {!$may_stand} {
                error "udlibtk verdict: sign-off item $name is [dict get $item status] and may not stand"
            }
            if {!$listed} {
                error "udlibtk verdict: sign-off item $name is [dict get $item status] and has no row on the open list"
            }
            lappend open $name
        }
    }
    switch -- $verdict {
        PASS {
            if {[llength $open]} { error "udlibtk verdict: $report_path says PASS but lists open items: [join $open {, }]" }
            return [dict create signed_off 1 open {}]
        }
        OPEN {
            if {![llength $open]} { error "udlibtk verdict: $report_path says OPEN but no item is open" }
            return [dict create signed_off 0 open $open]
        }
        default { error "udlibtk verdict: sign-off's verdict is $verdict" }
    }
}
