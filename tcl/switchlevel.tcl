# switchlevel.tcl: a cell's nets and transistors as switches, and which nets a vector drives.
#
# Nets are the nodes that the extracted resistors join. A transistor conducts when its gate
# net is at the level that turns it on; a net takes the level of the driven nets it reaches
# through conducting transistors, and the walk repeats until no gate changes. A net that
# reaches no driven net floats: only leakage sets its voltage.

namespace eval ::udlibtk::switchlevel {}

# The cell's nets and devices: a dict with net (node -> net name, the net named by its least
# node in sort order), nodes (net -> its nodes) and devices ({name type drain gate source} each,
# type n or p, as net names).
proc ::udlibtk::switchlevel::circuit {cell flavour} {
    set parent [dict create]
    set devices {}
    set lines [::udlibtk::netlist::flatten $cell $flavour]
    foreach line $lines {
        set words [split $line " "]
        switch -- [string tolower [string index [lindex $words 0] 0]] {
            r { union parent [lindex $words 1] [lindex $words 2] }
            n {
                foreach node [lrange $words 1 4] { find parent $node }
                lappend devices $words
            }
            c { foreach node [lrange $words 1 2] { find parent $node } }
            default { error "udlibtk: $cell: element [lindex $words 0] is not R, C or a transistor" }
        }
    }
    foreach port [::udlibtk::netlist::ports $cell $flavour] { find parent $port }
    set nodes [dict create]
    foreach node [lsort [dict keys $parent]] { dict lappend nodes [find parent $node] $node }
    set net [dict create]
    set named [dict create]
    dict for {root members} $nodes {
        set name [lindex [lsort $members] 0]
        dict set named $name $members
        foreach m $members { dict set net $m $name }
    }
    set out_devices {}
    foreach words $devices {
        lassign $words name drain gate source - model
        if {[string match -nocase nmos* $model]} {
            set type n
        } elseif {[string match -nocase pmos* $model]} {
            set type p
        } else {
            error "udlibtk: $cell: device $name has model $model, neither nmos nor pmos"
        }
        lappend out_devices [list $name $type [dict get $net $drain] [dict get $net $gate] [dict get $net $source]]
    }
    return [dict create net $net nodes $named devices $out_devices]
}

proc ::udlibtk::switchlevel::find {parentvar node} {
    upvar 1 $parentvar parent
    if {![dict exists $parent $node]} { dict set parent $node $node; return $node }
    set root $node
    while {[dict get $parent $root] ne $root} { set root [dict get $parent $root] }
    dict set parent $node $root
    return $root
}

proc ::udlibtk::switchlevel::union {parentvar a b} {
    upvar 1 $parentvar parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra ne $rb} { dict set parent $ra $rb }
}

# The level of every net at an input vector (levels: pin -> 0 or 1): 0, 1, Z (floating) or X
# (reaching both levels). VDD and VSS are 1 and 0.
proc ::udlibtk::switchlevel::levels {circuit levels} {
    set net [dict get $circuit net]
    set value [dict create]
    dict for {name -} [dict get $circuit nodes] { dict set value $name Z }
    set driven [dict create [dict get $net VDD] 1 [dict get $net VSS] 0]
    dict for {pin bit} $levels {
        if {$bit ni {0 1}} { error "udlibtk: level '$bit' of pin $pin is not 0 or 1" }
        dict set driven [dict get $net $pin] $bit
    }
    dict for {name bit} $driven { dict set value $name $bit }
    set devices [dict get $circuit devices]
    for {set pass 0} {$pass <= [llength $devices]} {incr pass} {
        # Conducting devices as an adjacency
        set adjacent [dict create]
        foreach d $devices {
            lassign $d - type drain gate source
            set g [dict get $value $gate]
            if {($type eq "n" && $g eq "1") || ($type eq "p" && $g eq "0")} {
                dict lappend adjacent $drain $source
                dict lappend adjacent $source $drain
            }
        }
        set reach [dict create]
        dict for {name bit} $driven {
            set seen [dict create $name 1]
            set queue [list $name]
            while {[llength $queue]} {
                set queue [lassign $queue at]
                if {![dict exists $adjacent $at]} { continue }
                foreach next [dict get $adjacent $at] {
                    if {[dict exists $seen $next] || [dict exists $driven $next]} { continue }
                    dict set seen $next 1
                    lappend queue $next
                    dict set reach $next $bit [expr {1}]
                }
            }
        }
        set next_value [dict create]
        dict for {name -} $value {
            if {[dict exists $driven $name]} { dict set next_value $name [dict get $driven $name]; continue }
            set r [expr {[dict exists $reach $name] ? [lsort [dict keys [dict get $reach $name]]] : {}}]
            dict set next_value $name [dict get {{} Z 0 0 1 1 {0 1} X} $r]
        }
        if {$next_value eq $value} { return $value }
        set value $next_value
    }
    error "udlibtk: the switch-level walk did not settle"
}

# The floating nets of a cell at a vector: net names, in sort order.
proc ::udlibtk::switchlevel::floating {circuit levels} {
    set out {}
    dict for {name v} [levels $circuit $levels] {
        if {$v eq "Z"} { lappend out $name }
    }
    return [lsort $out]
}
