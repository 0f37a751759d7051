# corners.tcl: the corner table of the architecture's section 1.
# name  models  vdd_v  temp_c  shipped-file corner tag. The scaled corner joins the table with
# the scale command that makes its library.
namespace eval ::udlibtk::corners {
    variable table {
        tt      7nm_TT.pm  0.70  25   TT
        ss      7nm_SS.pm  0.63  100  SS
        ff      7nm_FF.pm  0.77  0    FF
    }
}

proc ::udlibtk::corners::names {} {
    variable table
    set out {}
    foreach {n m v t k} $table { lappend out $n }
    return $out
}

# One corner as a dict: name models vdd_v temp_c kit_tag.
proc ::udlibtk::corners::get {name} {
    variable table
    foreach {n m v t k} $table {
        if {$n eq $name} {
            return [dict create name $n models $m vdd_v $v temp_c $t kit_tag $k]
        }
    }
    error "udlibtk: unknown corner '$name' (known: [join [names] {, }])"
}

# The kit's flavour tags: R = RVT, L = LVT, SL = SLVT.
proc ::udlibtk::corners::kit_flavour {flavour} {
    switch -- $flavour {
        R  { return RVT }
        L  { return LVT }
        SL { return SLVT }
        default { error "udlibtk: unknown flavour '$flavour' (known: R, L, SL)" }
    }
}

# The device model suffix of a flavour: nmos_rvt, pmos_lvt, ...
proc ::udlibtk::corners::device_suffix {flavour} {
    return [string tolower [kit_flavour $flavour]]
}
