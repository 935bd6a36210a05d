namespace eval ::effort {
    variable kinds {inverter nand2 nor2}
}

# a plain decimal number (no NaN, Inf or hex), or an error naming WHAT
proc ::effort::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "effort: $what is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# GATES

# Logical effort of a gate whose unit form has the unit inverter's drive, the inverter's nfet
# being 1 wide and its pfet RATIO wide (W_P / W_N).
proc ::effort::logical_effort {kind ratio} {
    set ratio [number $ratio "the P/N ratio"]
    if {$ratio <= 0} { error "effort: the P/N ratio must be positive, not $ratio" }
    switch -- $kind {
        inverter { return 1.0 }
        nand2    { return [expr {(2.0 + $ratio) / (1.0 + $ratio)}] }
        nor2     { return [expr {(1.0 + 2.0 * $ratio) / (1.0 + $ratio)}] }
        default  { error "effort: no gate '$kind' (known: $::effort::kinds)" }
    }
}

# Parasitic delay in units of the inverter's. The unit NAND2 and NOR2 both put 2 (1 + r) of
# diffusion width on the output against the inverter's 1 + r, whatever r is.
proc ::effort::parasitic {kind} {
    switch -- $kind {
        inverter { return 1.0 }
        nand2    { return 2.0 }
        nor2     { return 2.0 }
        default  { error "effort: no gate '$kind' (known: $::effort::kinds)" }
    }
}

# one path stage {g b p} for gate KIND at RATIO, branching effort B, inverter parasitic P_INV
proc ::effort::stage {kind ratio {branching 1.0} {p_inv 1.0}} {
    set p_inv [number $p_inv "the inverter's parasitic delay"]
    return [list [logical_effort $kind $ratio] $branching [expr {[parasitic $kind] * $p_inv}]]
}

# PATH

# Sizes a path of STAGES, each {g b p} from input to output, for electrical effort H = C_out / C_in
# with C_out = LOAD. Returns a dict: G B H F N f P D, c_in (each stage's input capacitance, input
# first, in LOAD's unit) and delays (f + p of each stage). A stage's input capacitance is
# g b C_out / f, where C_out is the next stage's input capacitance, or LOAD for the last.
proc ::effort::path {stages electrical {load 1.0}} {
    if {[llength $stages] == 0} { error "effort: the path has no stages" }
    set electrical [number $electrical "the electrical effort H"]
    if {$electrical <= 0} { error "effort: the electrical effort H must be positive, not $electrical" }
    set load [number $load "the load"]
    if {$load <= 0} { error "effort: the load must be positive, not $load" }

    # stage efforts
    set logical 1.0
    set branching 1.0
    set parasitics 0.0
    set checked {}
    set index 0
    foreach stage $stages {
        incr index
        if {[llength $stage] != 3} { error "effort: stage $index is not {g b p}: '$stage'" }
        lassign $stage g b p
        set g [number $g "stage $index's logical effort"]
        set b [number $b "stage $index's branching effort"]
        set p [number $p "stage $index's parasitic delay"]
        if {$g <= 0} { error "effort: stage $index's logical effort must be positive, not $g" }
        if {$b < 1} { error "effort: stage $index's branching effort must be 1 or more, not $b" }
        if {$p < 0} { error "effort: stage $index's parasitic delay must not be negative, not $p" }
        set logical [expr {$logical * $g}]
        set branching [expr {$branching * $b}]
        set parasitics [expr {$parasitics + $p}]
        lappend checked [list $g $b $p]
    }

    # path effort and delay
    set count [llength $checked]
    set effort [expr {$logical * $branching * $electrical}]
    set stage_effort [expr {pow($effort, 1.0 / $count)}]
    set delay [expr {$count * $stage_effort + $parasitics}]

    # input capacitances, backward from the load
    set c_in {}
    set c_out $load
    foreach stage [lreverse $checked] {
        lassign $stage g b p
        set c_out [expr {$g * $b * $c_out / $stage_effort}]
        set c_in [linsert $c_in 0 $c_out]
    }
    set delays [lmap stage $checked { expr {$stage_effort + [lindex $stage 2]} }]

    return [dict create G $logical B $branching H $electrical F $effort N $count f $stage_effort \
        P $parasitics D $delay c_in $c_in delays $delays]
}
