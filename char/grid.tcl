namespace eval ::char {
    # Loads span fan-out 1 to 15 of pts_inv_std, whose input A is 5.27 fF at tt on the netlist of signoff
    # extract. Transitions run in steps of 5 from 0.2 times the fastest output transition of pts_inv_std at
    # tt (fall at 5 fF, 0.54 us) to about its slowest (rise at 80 fF, 11.3 us). The ss transitions are
    # the tt ones times 3.2, because pts_inv_std's ss delays are 2.9 to 3.6 times its tt delays.
    variable grids {
        tt {trans_ns {100 500 2500 12500} load_ff {5 15 35 80}}
        ss {trans_ns {320 1600 8000 40000} load_ff {5 15 35 80}}
    }
}

# each index a rising list of positive numbers
proc ::char::grid {corner} {
    variable grids
    if {![dict exists $grids $corner]} { error "char: no index grid for corner $corner" }
    set grid [dict get $grids $corner]
    foreach key {trans_ns load_ff} {
        set previous 0
        foreach value [dict get $grid $key] {
            if {![string is double -strict $value] || $value <= $previous} { error "char: grid $corner $key is not a rising list of positive numbers" }
            set previous $value
        }
    }
    return $grid
}
