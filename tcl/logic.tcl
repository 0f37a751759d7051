# logic.tcl: a cell's logic from its own ngspice DC runs, and the arcs Liberty names.
#
# Every input vector is simulated: each output's level (within 10% of a rail, or an error)
# gives the truth table; the same deck forces each output to VDD/2 in turn and reads the
# current that drives it, from which characterisation estimates output time constants.
# From the truth table: the function string, and for each output and input the side states
# in which the output follows the input (the Boolean difference), each with its sense.

namespace eval ::udlibtk::logic {}

# Inputs and outputs of a cell, in the netlist's port order; the kit's LEF gives each pin's
# DIRECTION, and VDD and VSS are the supplies.
proc ::udlibtk::logic::pins {cell flavour} {
    set ports [::udlibtk::netlist::ports $cell $flavour]
    set dirs [::udlibtk::cells::lef_directions $cell $flavour]
    set in {}
    set out {}
    foreach p $ports {
        if {$p in {VDD VSS}} { continue }
        if {![dict exists $dirs $p]} { error "udlibtk: port $p of $cell is not a pin of its LEF macro" }
        switch -- [dict get $dirs $p] {
            INPUT  { lappend in $p }
            OUTPUT { lappend out $p }
            default { error "udlibtk: pin $p of $cell has direction [dict get $dirs $p]" }
        }
    }
    if {[llength $out] == 0} { error "udlibtk: $cell has no output" }
    return [list $in $out]
}

# The DC deck for a cell at a flavour and corner; vdd_v, if given, replaces the corner's supply.
proc ::udlibtk::logic::deck {cell flavour corner inputs outputs {vdd_v ""}} {
    set c [::udlibtk::corners::get $corner]
    set vdd [::udlibtk::deck::supply_v $corner $vdd_v]
    set n [llength $inputs]
    set srcs {}
    foreach i $inputs { lappend srcs ".param vin_$i=0" "Vin_$i $i 0 DC {vin_$i}" }
    set forces {}
    foreach o $outputs {
        lappend forces ".param rforce_$o=1e12" "Rforce_$o $o force_$o {rforce_$o}" \
            "Vforce_$o force_$o 0 DC [::udlibtk::deck::spice_number [expr {$vdd / 2.0}]]"
    }
    # Each operating point from a fresh start (alterparam, reset): one started from the
    # solution of another vector or of a forced output can fail to converge (FAx1).
    set vec {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set levels {}
        foreach i $inputs bit [bits $v $n] {
            lappend levels "alterparam vin_$i = [expr {$bit ? $vdd : 0}]"
        }
        lappend vec {*}$levels {*}[lmap o $outputs {expr {"alterparam rforce_$o = 1e12"}}] reset \
            "echo udl vector $v free" "op"
        foreach o $outputs { lappend vec "print v($o)" }
        foreach o $outputs {
            lappend vec {*}[lmap other $outputs {expr {"alterparam rforce_$other = [expr {$other eq $o ? "1e-3" : "1e12"}]"}}] \
                reset "echo udl vector $v force $o" "op" "print i(Vforce_$o)"
        }
    }
    return [::udlibtk::deck::fill logic.sp [dict create \
        CELL $cell CORNER $corner VDD $vdd TEMP [dict get $c temp_c] \
        MODELS [file tail [::udlibtk::ngspice::model_file $corner]] \
        SUBCKT [string trimright [::udlibtk::netlist::subckt_text $cell $flavour] \n] \
        PORTS [join [::udlibtk::netlist::ports $cell $flavour] " "] \
        INPUTS [join $srcs \n] FORCES [join $forces \n] VECTORS [join $vec \n]]]
}

# Bits of vector v, first input most significant: v=2 of (A B) is A=1 B=0.
proc ::udlibtk::logic::bits {v n} {
    set out {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend out [expr {($v >> $k) & 1}] }
    return $out
}

# Truth table and drive from the DC output lines. Returns a dict:
#   inputs outputs vdd_v table: output -> list of 0/1 by vector
#   drive: output -> list of |I| in A by vector (the current with the output at VDD/2)
proc ::udlibtk::logic::read_output {lines inputs outputs vdd origin} {
    set block ""
    set blocks [dict create]
    foreach line $lines {
        if {[regexp {^udl vector (\d+) (free|force \S+)$} [string trim $line] -> v what]} {
            set block "$v $what"
            dict set blocks $block {}
            continue
        }
        if {$block ne ""} { dict lappend blocks $block $line }
    }
    set n [llength $inputs]
    set table [dict create]
    set drive [dict create]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        if {![dict exists $blocks "$v free"]} { error "udlibtk: $origin: no DC result for vector $v" }
        set vals [::udlibtk::ngspice::values [dict get $blocks "$v free"] "$origin vector $v"]
        foreach o $outputs {
            set key v([string tolower $o])
            if {![dict exists $vals $key]} { error "udlibtk: $origin: vector $v printed no level for $o" }
            dict lappend table $o [level [dict get $vals $key] $vdd "$origin vector $v output $o"]
        }
        foreach o $outputs {
            set b "$v force $o"
            if {![dict exists $blocks $b]} { error "udlibtk: $origin: no drive result for $o at vector $v" }
            set vals [::udlibtk::ngspice::values [dict get $blocks $b] "$origin vector $v drive $o"]
            set key i(vforce_[string tolower $o])
            if {![dict exists $vals $key]} { error "udlibtk: $origin: vector $v printed no drive current for $o" }
            set i [dict get $vals $key]
            # A high output pushes current into the source at VDD/2; a low one pulls it out.
            set want [lindex [dict get $table $o] $v]
            if {($want == 1 && $i <= 0) || ($want == 0 && $i >= 0)} {
                error "udlibtk: $origin: output $o at vector $v is $want but its drive current is $i A"
            }
            dict lappend drive $o [expr {abs($i)}]
        }
    }
    return [dict create inputs $inputs outputs $outputs vdd_v $vdd table $table drive $drive]
}

# A DC level as a logic value; within 10% of neither rail is an error.
proc ::udlibtk::logic::level {v vdd origin} {
    if {$v >= 0.9 * $vdd} { return 1 }
    if {$v <= 0.1 * $vdd} { return 0 }
    error "udlibtk: $origin: $v V is within 10% of neither rail"
}

# The cache key of a DC deck: its text with ngspice's version.
proc ::udlibtk::logic::cache_key {text} {
    return [::udlibtk::sha256 "[::udlibtk::ngspice::version]\n$text"]
}

# Whether the DC deck of a full cell name at a corner is cached.
proc ::udlibtk::logic::cached {cell corner} {
    if {![regexp {_ASAP7_75t_(R|L|SL)$} $cell -> flavour]} { return 0 }
    lassign [pins $cell $flavour] inputs outputs
    return [::udlibtk::cache::has logic [cache_key [deck $cell $flavour $corner $inputs $outputs]]]
}

# Run the DC deck (or take it from the cache) and return the logic dict; vdd_v, if given,
# replaces the corner's supply.
proc ::udlibtk::logic::analyse {cell flavour corner rundir {vdd_v ""}} {
    lassign [pins $cell $flavour] inputs outputs
    set text [deck $cell $flavour $corner $inputs $outputs $vdd_v]
    set key [cache_key $text]
    set cached [::udlibtk::cache::get logic $key]
    if {$cached ne ""} {
        set lines $cached
    } else {
        set lines [::udlibtk::ngspice::run $text $rundir]
        ::udlibtk::cache::put logic $key $lines
    }
    set vdd [::udlibtk::deck::supply_v $corner $vdd_v]
    set origin "$cell $flavour $corner logic"
    if {$cached ne ""} { append origin " (cache file [::udlibtk::cache::path logic $key])" }
    if {[catch {read_output $lines $inputs $outputs $vdd $origin} d]} {
        if {$cached ne ""} { append d "; delete the cache file and the DC deck runs again" }
        error $d
    }
    dict set d arcs [arcs $d]
    return $d
}

# --- from the truth table ---------------------------------------------------------------

# Arcs: a list of dicts {output input state sense when sdf_cond} where state is a dict of
# side input -> 0/1, one per side state in which the output follows the input.
proc ::udlibtk::logic::arcs {d} {
    set inputs [dict get $d inputs]
    set n [llength $inputs]
    set out {}
    foreach o [dict get $d outputs] {
        set tt [dict get $d table $o]
        foreach x $inputs {
            set k [lsearch -exact $inputs $x]
            set side [lsearch -all -inline -not -exact $inputs $x]
            set ns [llength $side]
            for {set s 0} {$s < (1 << $ns)} {incr s} {
                set state [dict create]
                foreach p $side b [bits $s $ns] { if {$p ne ""} { dict set state $p $b } }
                set v0 [vector_index $inputs [dict merge $state [dict create $x 0]]]
                set v1 [vector_index $inputs [dict merge $state [dict create $x 1]]]
                set f0 [lindex $tt $v0]
                set f1 [lindex $tt $v1]
                if {$f0 == $f1} { continue }
                set sense [expr {$f1 ? "positive_unate" : "negative_unate"}]
                lappend out [dict create output $o input $x state $state sense $sense \
                    when [when_string $state] sdf_cond [sdf_string $state]]
            }
        }
    }
    return $out
}

proc ::udlibtk::logic::vector_index {inputs assign} {
    set v 0
    foreach i $inputs { set v [expr {($v << 1) | [dict get $assign $i]}] }
    return $v
}

# Liberty's when: "!B", or "(A2 * B1 * !B2)" for several side inputs; "" for none.
proc ::udlibtk::logic::when_string {state} { return [cond_string $state ! *] }

# SDF's condition: "~B", or "(A2 & B1 & ~B2)".
proc ::udlibtk::logic::sdf_string {state} { return [cond_string $state ~ &] }

proc ::udlibtk::logic::cond_string {state not and} {
    set lits {}
    dict for {p b} $state { lappend lits [expr {$b ? $p : "$not$p"}] }
    if {[llength $lits] <= 1} { return [join $lits] }
    return "([join $lits " $and "])"
}

# The function of an output as a minimal sum of products (prime implicants, then a cover
# that takes essential primes first and the widest prime after), in Liberty's notation.
proc ::udlibtk::logic::function_string {inputs tt} {
    set n [llength $inputs]
    set ones {}
    for {set v 0} {$v < (1 << $n)} {incr v} { if {[lindex $tt $v]} { lappend ones $v } }
    if {[llength $ones] == 0} { return "0" }
    if {[llength $ones] == (1 << $n)} { return "1" }
    # An implicant is a string over 0, 1 and - (don't care), first input first.
    set cur {}
    foreach v $ones { lappend cur [join [bits $v $n] ""] }
    set primes {}
    while {[llength $cur] > 0} {
        set next {}
        set used [dict create]
        foreach a $cur {
            foreach b $cur {
                if {$a >= $b} { continue }
                set diff -1
                set count 0
                for {set k 0} {$k < $n} {incr k} {
                    if {[string index $a $k] ne [string index $b $k]} { set diff $k; incr count }
                }
                if {$count == 1 && [string index $a $diff] ne "-" && [string index $b $diff] ne "-"} {
                    set m [string replace $a $diff $diff -]
                    if {$m ni $next} { lappend next $m }
                    dict set used $a 1
                    dict set used $b 1
                }
            }
        }
        foreach a $cur { if {![dict exists $used $a] && $a ni $primes} { lappend primes $a } }
        set cur $next
    }
    # Cover the ones: essential primes first, then the prime covering most uncovered ones.
    set left $ones
    set chosen {}
    while {[llength $left] > 0} {
        set pick ""
        foreach m $left {
            set cp {}
            foreach p $primes { if {[covers $p $m $n]} { lappend cp $p } }
            if {[llength $cp] == 1} { set pick [lindex $cp 0]; break }
        }
        if {$pick eq ""} {
            set best -1
            foreach p [lsort $primes] {
                set c 0
                foreach m $left { if {[covers $p $m $n]} { incr c } }
                if {$c > $best} { set best $c; set pick $p }
            }
        }
        lappend chosen $pick
        set left [lmap m $left {expr {[covers $pick $m $n] ? [continue] : $m}}]
    }
    set terms {}
    foreach p [lsort -decreasing $chosen] {
        set lits {}
        for {set k 0} {$k < $n} {incr k} {
            switch -- [string index $p $k] {
                1 { lappend lits [lindex $inputs $k] }
                0 { lappend lits "![lindex $inputs $k]" }
            }
        }
        lappend terms [expr {[llength $lits] == 1 ? [lindex $lits 0] : "([join $lits { * }])"}]
    }
    return [join $terms " + "]
}

proc ::udlibtk::logic::covers {implicant v n} {
    set b [join [bits $v $n] ""]
    for {set k 0} {$k < $n} {incr k} {
        set c [string index $implicant $k]
        if {$c ne "-" && $c ne [string index $b $k]} { return 0 }
    }
    return 1
}

# --- the transient runs -----------------------------------------------------------------

# One run per switching input and side state; it serves every output that follows that input
# in that state. Returns a list of dicts {id input state outputs: output -> sense}.
proc ::udlibtk::logic::runs {logic} {
    set out {}
    set position [dict create]
    foreach a [dict get $logic arcs] {
        set key [list [dict get $a input] [dict get $a state]]
        if {![dict exists $position $key]} {
            dict set position $key [llength $out]
            set id "[dict get $a input][state_tag [dict get $a state]]"
            lappend out [dict create id $id input [dict get $a input] state [dict get $a state] outputs {}]
        }
        set k [dict get $position $key]
        set run [lindex $out $k]
        dict set run outputs [dict get $a output] [dict get $a sense]
        lset out $k $run
    }
    return $out
}

# A state as a tag for names: {B 0 C 1} -> _B0C1.
proc ::udlibtk::logic::state_tag {state} {
    if {[dict size $state] == 0} { return "" }
    set tag "_"
    dict for {pin bit} $state { append tag $pin$bit }
    return $tag
}
