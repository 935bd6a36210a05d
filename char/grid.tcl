# char grid: the index values of every table, one set per corner, read by char.tcl and liberty.tcl.
#
# Loads span fan-out 1 to 15 of pts_inv_std, whose input A is 5.27 fF at tt on the netlist of signoff
# extract: 5, 15, 35 and 80 fF. Transitions (20% to 80%) run from 0.2 times the fastest output
# transition of pts_inv_std at tt (fall at 5 fF: 0.54 us) to about its slowest (rise at 80 fF: 11.3 us),
# in steps of 5. ss transitions are the tt ones times 3.2: pts_inv_std's ss delays are 2.9 to 3.6 times
# its tt delays at equal indices (tclsh char/char.tcl pts_inv_std tt, then ss).
namespace eval ::char {
    variable grids {
        tt {trans_ns {100 500 2500 12500} load_ff {5 15 35 80}}
        ss {trans_ns {320 1600 8000 40000} load_ff {5 15 35 80}}
    }
}

# The grid of a corner as a dict: trans_ns and load_ff, each a rising list of positive numbers.
proc ::char::grid {corner} {
    variable grids
    if {![dict exists $grids $corner]} { error "char: no index grid for corner $corner" }
    set g [dict get $grids $corner]
    foreach k {trans_ns load_ff} {
        set prev 0
        foreach v [dict get $g $k] {
            if {![string is double -strict $v] || $v <= $prev} { error "char: grid $corner $k is not a rising list of positive numbers" }
            set prev $v
        }
    }
    return $g
}
