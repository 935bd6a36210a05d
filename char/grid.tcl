namespace eval ::char {
    # Loads span fan-out 1 to 15 of pts_inv_std, whose input A is 5.27 fF at tt on the netlist of signoff
    # extract. Transitions run in steps of 5 from 0.2 times the fastest output transition of pts_inv_std at
    # tt (fall at 5 fF, 0.54 us) to about its slowest (rise at 80 fF, 11.3 us). The ss transitions are
    # the tt ones times 3.2, because pts_inv_std's ss delays are 2.9 to 3.6 times its tt delays.
    variable grids {
        tt {trans_ns {100 500 2500 12500} load_ff {5 15 35 80}}
        ss {trans_ns {320 1600 8000 40000} load_ff {5 15 35 80}}
    }

    # The cells of the rings' tap path carry the shared transitions on in steps of 5 until they pass
    # the slowest edge that a ring bench gives their inputs ("Cells of the first release", section
    # "Design rules").
    variable longer {
        pts_inv_tap {tt {62500 312500 1562500} ss {200000 1000000 5000000}}
        pts_inv_clk {tt {62500 312500} ss {200000 1000000}}
        pts_tff {tt {62500} ss {200000}}
    }
}

# The shared grid of a corner, or with CELL that cell's own. Each index is a rising list of
# positive numbers.
proc ::char::grid {corner {cell ""}} {
    variable grids
    variable longer
    if {![dict exists $grids $corner]} { error "char: no index grid for corner $corner" }
    set grid [dict get $grids $corner]
    if {$cell ne "" && [dict exists $longer $cell]} {
        if {![dict exists $longer $cell $corner]} { error "char: $cell has longer transitions, but none at corner $corner" }
        dict lappend grid trans_ns {*}[dict get $longer $cell $corner]
    }
    foreach key {trans_ns load_ff} {
        set previous 0
        foreach value [dict get $grid $key] {
            if {![string is double -strict $value] || $value <= $previous} {
                error "char: grid $corner[expr {$cell eq "" ? "" : " of $cell"}] $key is not a rising list of positive numbers"
            }
            set previous $value
        }
    }
    return $grid
}
