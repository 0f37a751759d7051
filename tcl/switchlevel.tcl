# switchlevel.tcl: a cell's nets and transistors as switches, and which nets a vector drives.
#
# Nets are the nodes that the extracted resistors join. A transistor conducts when its gate
# net is at the level that turns it on; a net takes the level of the driven nets it reaches
# through conducting transistors, and the walk repeats until no gate changes. A net that
# reaches no driven net floats: only leakage sets its voltage.

namespace eval ::udlibtk::switchlevel {}

# The cell's nets and devices: a dict with net (node -> net name, the net named by its least
# node in sort order), nodes (net -> its nodes) and devices ({name type drain gate source nfin}
# each, type n or p, as net names).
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
        if {![regexp -nocase {(?:^| )nfin=([0-9]+)(?: |$)} [join $words " "] -> nfin]} {
            error "udlibtk: $cell: device $name has no nfin"
        }
        lappend out_devices [list $name $type [dict get $net $drain] [dict get $net $gate] [dict get $net $source] $nfin]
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

# --- the equivalent circuit of an arc ---------------------------------------------------

# The stages between a switching input and an output in a side state (state: side pin -> 0 or
# 1), in the order they switch, the output's last. A stage is a net that switches with the
# input and is a gate or the output; a switching net that is neither is a node inside a stack.
# Each stage has the network that holds it at its level with the input at 0 (chain0) and at 1
# (chain1). A list of dicts {net level0 level1 chain0 chain1 driver}; driver is the latest
# switching net that gates the stage. A net that floats or fights in either state, a network
# that is not one series chain of parallel groups, or stages that gate each other is an error
# naming the arc.
proc ::udlibtk::switchlevel::stages {circuit input state output} {
    set what "arc $input -> $output when [::udlibtk::logic::when_string $state]"
    set net [dict get $circuit net]
    set in_net [dict get $net $input]
    set out_net [dict get $net $output]
    set levels0 [levels $circuit [dict merge $state [dict create $input 0]]]
    set levels1 [levels $circuit [dict merge $state [dict create $input 1]]]
    set fixed [list [dict get $net VDD] [dict get $net VSS] $in_net]
    dict for {pin -} $state { lappend fixed [dict get $net $pin] }
    set gates [dict create]
    foreach d [dict get $circuit devices] { dict set gates [lindex $d 3] 1 }

    # Stage nets
    set switching {}
    foreach n [lsort [dict keys $levels0]] {
        set v0 [dict get $levels0 $n]
        set v1 [dict get $levels1 $n]
        if {$n in $fixed || $v0 eq $v1 || !([dict exists $gates $n] || $n eq $out_net)} { continue }
        if {$v0 ni {0 1} || $v1 ni {0 1}} {
            error "udlibtk: $what: net $n is $v0 with $input at 0 and $v1 at 1, so no stage holds it"
        }
        lappend switching $n
    }
    if {$out_net ni $switching} { error "udlibtk: $what: the output does not switch" }

    # Each stage's two networks and the switching nets that gate them
    set chains [dict create]
    set gated [dict create]
    foreach n $switching {
        set inputs_of {}
        foreach k {0 1} {
            set chain [chain $circuit [set levels$k] $n [concat $fixed $switching] "$what, net $n with $input at $k"]
            dict set chains $n $k $chain
            foreach group $chain {
                foreach d $group {
                    set g [lindex $d 2]
                    if {($g eq $in_net || $g in $switching) && $g ni $inputs_of} { lappend inputs_of $g }
                }
            }
        }
        dict set gated $n $inputs_of
    }

    # The stages the output needs, each after the nets that gate it
    set order {}
    set visiting [dict create]
    order_stages $out_net $in_net $gated order visiting $what
    set out {}
    foreach n $order {
        set position [lmap g [dict get $gated $n] {expr {$g eq $in_net ? -1 : [lsearch -exact $order $g]}}]
        set driver [lindex [dict get $gated $n] [lsearch -exact $position [tcl::mathfunc::max {*}$position]]]
        lappend out [dict create net $n level0 [dict get $levels0 $n] level1 [dict get $levels1 $n] \
            chain0 [dict get $chains $n 0] chain1 [dict get $chains $n 1] driver $driver]
    }
    return $out
}

proc ::udlibtk::switchlevel::order_stages {n in_net gated ordervar visitingvar what} {
    upvar 1 $ordervar order $visitingvar visiting
    if {$n in $order} { return }
    if {[dict exists $visiting $n]} { error "udlibtk: $what: stage $n gates itself through other stages" }
    dict set visiting $n 1
    foreach g [dict get $gated $n] {
        if {$g ne $in_net} { order_stages $g $in_net $gated order visiting $what }
    }
    lappend order $n
}

# The conducting network that joins a net to the rail of its level, as a series chain from the
# net to the rail: a list of groups, each the parallel devices {name type gate nfin} between
# two nodes. Only nodes inside stacks (no gate, no port, not driven) lie between; devices that
# lead nowhere are left out. stops: the nets a path may not pass through.
proc ::udlibtk::switchlevel::chain {circuit levels n stops what} {
    set net [dict get $circuit net]
    set rail [dict get $net [expr {[dict get $levels $n] ? "VDD" : "VSS"}]]
    set gates [dict create]
    foreach d [dict get $circuit devices] { dict set gates [lindex $d 3] 1 }
    set edges {}
    foreach d [dict get $circuit devices] {
        lassign $d name type drain gate source nfin
        set g [dict get $levels $gate]
        if {!(($type eq "n" && $g eq "1") || ($type eq "p" && $g eq "0"))} { continue }
        set ok 1
        foreach t [list $drain $source] {
            if {$t eq $n || $t eq $rail} { continue }
            if {$t in $stops || [dict exists $gates $t]} { set ok 0 }
        }
        if {$ok && $drain ne $source} {
            lappend edges [list $drain $source [list [list [list $name $type $gate $nfin]]]]
        }
    }

    # Dangling nodes out, then series and parallel steps until one edge is left
    for {set pass 0} {$pass < 4 * [llength [dict get $circuit devices]] + 4} {incr pass} {
        set degree [dict create]
        foreach e $edges { foreach t [lrange $e 0 1] { dict incr degree $t } }
        set dangling [lmap {t c} $degree {expr {$t ne $n && $t ne $rail && $c < 2 ? $t : [continue]}}]
        if {[llength $dangling]} {
            set edges [lmap e $edges {expr {[lindex $e 0] in $dangling || [lindex $e 1] in $dangling ? [continue] : $e}}]
            continue
        }
        if {[llength $edges] == 0} { error "udlibtk: $what: no conducting path to the rail" }
        if {[llength $edges] == 1} {
            lassign [lindex $edges 0] a b groups
            if {$a eq $n && $b eq $rail} { return $groups }
            if {$b eq $n && $a eq $rail} { return [lreverse $groups] }
        }
        set merged [merge_parallel $edges $what]
        if {$merged ne $edges} { set edges $merged; continue }
        set merged [merge_series $edges $n $rail $degree]
        if {$merged eq $edges} {
            error "udlibtk: $what: the network to the rail is not one series chain of parallel groups"
        }
        set edges $merged
    }
    error "udlibtk: $what: the network to the rail did not reduce"
}

# Two edges between the same nodes become one group, if each is a single group.
proc ::udlibtk::switchlevel::merge_parallel {edges what} {
    for {set i 0} {$i < [llength $edges]} {incr i} {
        lassign [lindex $edges $i] a b gi
        for {set j [expr {$i + 1}]} {$j < [llength $edges]} {incr j} {
            lassign [lindex $edges $j] c d gj
            if {!(($a eq $c && $b eq $d) || ($a eq $d && $b eq $c))} { continue }
            if {[llength $gi] != 1 || [llength $gj] != 1} {
                error "udlibtk: $what: paths of different stacks in parallel between $a and $b"
            }
            set group [concat [lindex $gi 0] [lindex $gj 0]]
            return [lreplace [lreplace $edges $j $j] $i $i [list $a $b [list $group]]]
        }
    }
    return $edges
}

# Two edges that meet at a node inside a stack, and nothing else there, become one chain.
proc ::udlibtk::switchlevel::merge_series {edges n rail degree} {
    dict for {t count} $degree {
        if {$t eq $n || $t eq $rail || $count != 2} { continue }
        set at {}
        for {set i 0} {$i < [llength $edges]} {incr i} {
            if {$t in [lrange [lindex $edges $i] 0 1]} { lappend at $i }
        }
        lassign $at i j
        lassign [lindex $edges $i] a b gi
        lassign [lindex $edges $j] c d gj
        # Orient both edges through t: a -> t, t -> d
        if {$a eq $t} { lassign [list $b $a [lreverse $gi]] a b gi }
        if {$d eq $t} { lassign [list $d $c [lreverse $gj]] c d gj }
        return [lreplace [lreplace $edges $j $j] $i $i [list $a $d [concat $gi $gj]]]
    }
    return $edges
}
