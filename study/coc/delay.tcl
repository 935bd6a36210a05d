namespace eval ::delay {
    variable here [file dirname [file normalize [info script]]]
    variable capacitance 10e-15   ;# F, the fixed load of the formula
    # Stop time as a multiple of the expected delay, per edge. A reversed edge loses its VGS as the
    # capacitor moves and takes up to about 140 times the formula.
    variable multiples {normal 4 reversed 400}
    variable steps 800            ;# the largest time step is the stop time over this count
    # Probe drain levels as fractions of the swing from the start to VDD/2, with their Simpson weights.
    variable fractions {0 0.5 1}
    variable weights {1 4 1}
    variable band {1.00 1.85}
    variable edges {normal reversed}
}

source [file join $::delay::here .. .. sim sim.tcl]
source [file join $::delay::here choice.tcl]

# POINTS

proc ::delay::number {value} {
    expr {[sim::is_number $value] && $value > 0}
}

# A point with its defaults filled in (cap 10 fF, edge normal). NEEDS lists fields that must be
# present beyond device, w and corner. A missing or garbled field is an error.
proc ::delay::complete {point {needs {}}} {
    variable capacitance
    variable edges
    if {[catch {dict size $point}]} { error "delay: a point is not a dict: '$point'" }
    foreach key [list device w corner {*}$needs] {
        if {![dict exists $point $key]} { error "delay: point '$point' has no $key" }
    }
    if {![dict exists $::coc::devices [dict get $point device]]} {
        error "delay: unknown device '[dict get $point device]'"
    }
    if {![dict exists $point cap]} { dict set point cap $capacitance }
    if {![dict exists $point edge]} { dict set point edge normal }
    foreach key [concat w cap [lsearch -all -inline -exact $needs current]] {
        if {![number [dict get $point $key]]} {
            error "delay: point '$point' has $key '[dict get $point $key]', not a positive number"
        }
    }
    if {[dict get $point edge] ni $edges} { error "delay: edge '[dict get $point edge]' is neither normal nor reversed" }
    return $point
}

# Nodes of the timed device (drain gate source body, "out" for the capacitor), its start level and
# the direction of its edge, and the probe's gate, rail and drain start. The probe always sits in
# the normal configuration.
proc ::delay::wiring {device edge vdd} {
    if {[dict get $::coc::devices $device type] eq "n"} {
        lassign [list 0 vdd vdd $vdd] rail top gate normal_start
    } else {
        lassign [list vdd 0 0 0] rail top gate normal_start
    }
    if {$edge eq "normal"} {
        set nodes [list out $gate $rail $rail]
        set start $normal_start
    } else {
        set nodes [list $top $gate out $rail]
        set start [expr {$vdd - $normal_start}]
    }
    return [dict create nodes $nodes start $start direction [expr {$start > $vdd / 2.0 ? "fall" : "rise"}] \
        gate $gate rail $rail normal_start $normal_start]
}

# DECK

# One corner's deck for POINTS (dicts with device w, and cap and edge), each device on its own
# capacitor with its own probe. The control block takes an operating point of every probe at each
# drain level, then runs one transient per point. Each transient's stop time and step follow from
# its probe's current at the start, so every run has the same count of steps.
proc ::delay::corner_deck {corner points} {
    variable multiples
    variable steps
    variable fractions
    set vdd [dict get [sim::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    set lines [list [sim::header $corner "delay check, corner $corner"] "Vdd vdd 0 \{vdd\}"]
    set probes {}
    set sizing {}
    set transients {}

    set index 0
    foreach point $points {
        incr index
        if {[dict exists $point corner] && [dict get $point corner] ne $corner} {
            error "delay: point '$point' is not at corner $corner"
        }
        set point [complete [dict replace $point corner $corner]]
        lassign [lmap key {device w cap edge} { dict get $point $key }] device w cap edge
        set length [dict get $::coc::devices $device l]
        set wires [wiring $device $edge $vdd]
        set nodes [lmap node [dict get $wires nodes] { expr {$node eq "out" ? "out$index" : $node} }]
        set gate [dict get $wires gate]
        set rail [dict get $wires rail]

        # timed device and its load
        lappend lines "* point $index: $device W=$w um, [format %g [expr {$cap * 1e15}]] fF, $edge edge" \
            [sim::device d$index {*}$nodes $device $w $length] \
            "C$index out$index 0 $cap" ".ic v(out$index)=[dict get $wires start]"

        # probe
        lappend lines [sim::device p$index probe$index $gate $rail $rail $device $w $length] \
            "Vprobe$index probe$index 0 [dict get $wires normal_start]"
        lappend probes [list $index $device [dict get $wires normal_start]]

        # transient
        lappend sizing "let stop$index = [dict get $multiples $edge] * $cap * $vdd / (2 * abs(i(vprobe$index)))" \
            "let step$index = stop$index / $steps" \
            "set stop$index = \"\$&stop$index\"" "set step$index = \"\$&step$index\""
        lappend transients "tran \$step$index \$stop$index 0 \$step$index" \
            "meas tran time$index when v(out$index)=$half [dict get $wires direction]=1" \
            "echo \"delay.$index.time = \$&time$index\"" "echo \"delay.$index.stop = \$stop$index\"" "destroy all"
    }

    # probe figures along the swing
    set control [list .control "set num_threads=1"]
    set level 0
    foreach fraction $fractions {
        foreach probe $probes {
            lassign $probe index device normal_start
            lappend control "alter vprobe$index dc = [expr {$normal_start + $fraction * ($half - $normal_start)}]"
        }
        lappend control op
        foreach probe $probes {
            lassign $probe index device
            lappend control "echo \"delay.$index.$level.current = \$&i(vprobe$index)\""
            foreach quantity {capbd cgdo cdd} {
                lappend control "echo \"delay.$index.$level.$quantity = \$&@m.xp$index.msky130_fd_pr__$device\[$quantity\]\""
            }
        }
        if {$level == 0} { lappend control {*}$sizing }
        lappend control "destroy all"
        incr level
    }

    lappend control {*}$transients quit .endc .end
    return [join [concat $lines $control] \n]
}

proc ::delay::deck {device w corner cap edge} {
    return [corner_deck $corner [list [dict create device $device w $w cap $cap edge $edge]]]
}

# RUN

# the delay of a step-driven device into 10 fF by the letter's section 2 (s)
proc ::delay::formula {current vdd} {
    variable capacitance
    if {![number $current]} { error "delay: current '$current' is not a positive number" }
    return [expr {$capacitance * $vdd / (2.0 * $current)}]
}

proc ::delay::measure {measures key} {
    if {![dict exists $measures $key]} { error "delay: ngspice gave no $key" }
    set value [dict get $measures $key]
    if {![sim::is_number $value]} { error "delay: $key is '$value', not a number" }
    return $value
}

# POINTS (dicts with device w corner current, and optionally cap and edge) in one ngspice session
# per corner, each in its own folder under FOLDER. Returns the points in their order, each with
# time, formula and ratio added, and the probe's figures: currents and drain_c (capbd + cgdo + cdd)
# at the levels along the swing, the bounds lower and upper they put on the ratio, and predicted,
# the ratio from their Simpson integral.
proc ::delay::run_all {points folder} {
    variable fractions
    variable weights
    variable capacitance
    if {[llength $points] == 0} { error "delay: no points to run" }
    set points [lmap point $points { complete $point current }]
    set corners {}
    foreach point $points {
        if {[dict get $point corner] ni $corners} { lappend corners [dict get $point corner] }
    }

    set results $points
    foreach corner $corners {
        set vdd [dict get [sim::corner $corner] vdd]
        set positions [lsearch -all -exact [lmap point $points { dict get $point corner }] $corner]
        set members [lmap position $positions { lindex $points $position }]
        set output [sim::run [corner_deck $corner $members] [file join $folder $corner] 1200]
        set measures [sim::measures $output]

        set index 0
        foreach position $positions point $members {
            incr index
            set current [dict get $point current]
            set cap [dict get $point cap]
            set time [measure $measures delay.$index.time]
            if {![number $time]} { error "delay: point $index at $corner has time $time" }
            set formula [formula $current $vdd]

            # probe figures
            set currents {}
            set drain_c {}
            for {set level 0} {$level < [llength $fractions]} {incr level} {
                lappend currents [expr {abs([measure $measures delay.$index.$level.current])}]
                lappend drain_c [tcl::mathop::+ {*}[lmap quantity {capbd cgdo cdd} {
                    measure $measures delay.$index.$level.$quantity }]]
            }
            set lower [expr {($cap + [tcl::mathfunc::min {*}$drain_c]) / $capacitance * $current / [tcl::mathfunc::max {*}$currents]}]
            set upper [expr {($cap + [tcl::mathfunc::max {*}$drain_c]) / $capacitance * $current / [tcl::mathfunc::min {*}$currents]}]
            set sum 0.0
            foreach weight $weights part $drain_c level_current $currents {
                set sum [expr {$sum + $weight * ($cap + $part) / $level_current}]
            }
            set predicted [expr {$current * $sum / ([tcl::mathop::+ {*}$weights] * $capacitance)}]

            dict set point time $time
            dict set point formula $formula
            dict set point ratio [expr {$time / $formula}]
            dict set point stop [measure $measures delay.$index.stop]
            dict set point currents $currents
            dict set point drain_c $drain_c
            dict set point lower $lower
            dict set point upper $upper
            dict set point predicted $predicted
            lset results $position $point
        }
    }
    return $results
}

# BAND

proc ::delay::band {} {
    variable band
    return $band
}

# every result whose ratio lies outside the band; a result without a ratio is an error
proc ::delay::check {results} {
    lassign [band] low high
    set out {}
    foreach result $results {
        if {[catch {dict exists $result ratio} present] || !$present} { error "delay: result '$result' has no ratio" }
        set ratio [dict get $result ratio]
        if {![sim::is_number $ratio]} { error "delay: result has ratio '$ratio', not a number" }
        if {$ratio < $low || $ratio > $high} { lappend out $result }
    }
    return $out
}

# REPORT

proc ::delay::sig {x {digits 3}} {
    if {$x == 0} { return 0 }
    set text [format %.${digits}g $x]
    if {[regexp {^(-?[0-9.]+)e([-+])0*([0-9]+)$} $text -> mantissa sign exponent]} {
        return "${mantissa}e[expr {$sign eq "-" ? "-" : ""}]$exponent"
    }
    return $text
}
proc ::delay::um {x} { regsub {\.?0+$} [format %.3f $x] {} }
proc ::delay::row {cells} { return "| [join $cells { | }] |" }

proc ::delay::normal {result} {
    variable capacitance
    expr {[dict get $result edge] eq "normal" && abs([dict get $result cap] - $capacitance) <= 1e-6 * $capacitance}
}

# the least and greatest of VALUES, as text
proc ::delay::span {values format} {
    set low [format $format [tcl::mathfunc::min {*}$values]]
    set high [format $format [tcl::mathfunc::max {*}$values]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

# Markdown lines for RESULTS of run_all: the normal points' table, the parts of their ratios, why
# they differ from the formula, the band, and any other points.
proc ::delay::report {results} {
    variable capacitance
    variable multiples
    variable steps
    lassign [band] low high
    set normals {}
    set others {}
    foreach result $results {
        foreach key {device w corner current cap edge time formula ratio drain_c currents lower upper predicted} {
            if {![dict exists $result $key]} { error "delay: a result has no $key" }
        }
        if {[normal $result]} { lappend normals $result } else { lappend others $result }
    }
    if {[llength $normals] == 0} { error "delay: no normal 10 fF point to report" }
    set vdd [dict get [sim::corner [dict get [lindex $normals 0] corner]] vdd]
    set load [sig [expr {$capacitance * 1e15}]]
    set lines {}

    lappend lines "## Delay check" ""
    lappend lines "Each device discharges (NMOS, from VDD) or charges (PMOS, from 0) a $load fF capacitor to VDD/2 =\
        [sig [expr {$vdd / 2.0}]] V. Its gate is held at the on bias from t = 0 and its source and body sit at\
        their rail. The time is compared with D = C·VDD/(2I) from the letter \"A gate sizing and transistor fingering\
        strategy for subthreshold CMOS circuits\", section 2, with C = $load fF and I the table's on-current at\
        |VGS| = |VDS| = VDD. Each transient stops at [dict get $multiples normal] times its expected delay and\
        takes at most $steps steps (`study/coc/delay.tcl`, one ngspice session per corner)." ""
    lappend lines [row {device {W (um)} corner {I (nA)} {time (us)} {D (us)} ratio}]
    lappend lines [row {--- ---: --- ---: ---: ---: ---:}]
    foreach result $normals {
        lappend lines [row [list [dict get $result device] [um [dict get $result w]] [dict get $result corner] \
            [sig [expr {[dict get $result current] * 1e9}]] [sig [expr {[dict get $result time] * 1e6}]] \
            [sig [expr {[dict get $result formula] * 1e6}]] [format %.3f [dict get $result ratio]]]]
    }
    lappend lines ""

    # parts of the ratio
    lappend lines "Parts of the ratio, from operating points of a copy of each device with its drain on a source at\
        the start level, halfway and VDD/2. The drain C is capbd + cgdo + cdd at the start. The bounds and the\
        prediction are explained below." ""
    lappend lines [row {device {W (um)} corner {drain C (fF)} {I(VDD/2) / I(VDD)} {I(VDD) / table I} {lower bound} {upper bound} predicted ratio}]
    lappend lines [row {--- ---: --- ---: ---: ---: ---: ---: ---: ---:}]
    set narrow {}
    set wide {}
    set falls {}
    set agreement {}
    set errors {}
    foreach result $normals {
        set currents [dict get $result currents]
        set drain [lindex [dict get $result drain_c] 0]
        set fall [expr {[lindex $currents end] / [lindex $currents 0]}]
        set table [expr {[lindex $currents 0] / [dict get $result current]}]
        lappend lines [row [list [dict get $result device] [um [dict get $result w]] [dict get $result corner] \
            [sig [expr {$drain * 1e15}]] [format %.3f $fall] [format %.4f $table] [format %.3f [dict get $result lower]] \
            [format %.3f [dict get $result upper]] [format %.3f [dict get $result predicted]] [format %.3f [dict get $result ratio]]]]
        if {[dict get $result w] < 1.0} { lappend narrow [dict get $result w] $drain } else { lappend wide [dict get $result w] $drain }
        lappend falls $fall
        lappend agreement [expr {abs($table - 1.0)}]
        lappend errors [expr {abs([dict get $result ratio] / [dict get $result predicted] - 1.0)}]
    }
    lappend lines ""

    # why they differ
    set ratios [lmap result $normals { dict get $result ratio }]
    set temp [dict get [sim::corner [dict get [lindex $normals 0] corner]] temp]
    set thermal [coc::thermal_voltage $temp]
    set saturation [expr {(1.0 - exp(-$vdd / 2.0 / $thermal)) / (1.0 - exp(-$vdd / $thermal))}]
    set opening [expr {[tcl::mathfunc::min {*}$ratios] > 1.0 ? "Every simulated time is longer than D" : "The simulated times differ from D"}]
    set text "$opening, by a ratio of [span $ratios %.3f], for two reasons. The device's own drain junction and\
        gate-drain overlap load the output beside the $load fF:"
    set parts {}
    foreach {name group} [list "at [join [lsort -unique -real [dict keys $narrow]] { and }] um" $narrow \
            "at [join [lsort -unique -real [dict keys $wide]] { and }] um" $wide] {
        if {[llength $group] == 0} continue
        set values [lmap {w c} $group { expr {$c * 1e15} }]
        set shares [lmap value $values { expr {100.0 * $value / ($capacitance * 1e15)} }]
        lappend parts "[span $values %.2f] fF $name, which adds [span $shares %.0f]% to C"
    }
    append text " [join $parts {, and }]."
    append text " The current also falls as |VDS| drops from [sig $vdd] to [sig [expr {$vdd / 2.0}]] V. At VDD/2 it is\
        [span [lmap fall $falls { expr {100.0 * $fall} }] %.0f]% of its value at VDD, while (1 − e^(−VDS/VT)) alone\
        would lower it by [format %.1f [expr {100.0 * (1.0 - $saturation)}]]%, so DIBL makes nearly all of the fall."
    append text " Integrating ($load fF + drain C)/I over the three levels (Simpson's rule) predicts every ratio within\
        [format %.1f [expr {100.0 * [tcl::mathfunc::max {*}$errors]}]]%."
    set difference [tcl::mathfunc::max {*}$agreement]
    if {$difference < 5e-6} {
        append text " The copies' currents at VDD equal the table's to its six printed digits."
    } else {
        append text " The copies' currents at VDD differ from the table's by up to [sig [expr {100.0 * $difference}] 2]%."
    }
    lappend lines $text ""

    # band
    set lowers [lmap result $normals { dict get $result lower }]
    set uppers [lmap result $normals { dict get $result upper }]
    set worst [lindex $normals [lsearch -exact -real $uppers [tcl::mathfunc::max {*}$uppers]]]
    set inside [expr {[tcl::mathfunc::min {*}$lowers] >= $low && [tcl::mathfunc::max {*}$uppers] <= $high}]
    set doubled [lmap result $normals {
        expr {[dict get $result lower] + [dict get $result current] / [tcl::mathfunc::max {*}[dict get $result currents]]}
    }]
    set least_doubled [tcl::mathfunc::min {*}$doubled]
    set unordered {}
    foreach result $normals {
        set drain_c [dict get $result drain_c]
        set currents [dict get $result currents]
        if {$drain_c ne [lsort -real -increasing $drain_c] || $currents ne [lsort -real -decreasing $currents]} {
            lappend unordered "[dict get $result device] at [um [dict get $result w]] um, [dict get $result corner]"
        }
    }
    set order [expr {[llength $unordered] ? "The drain C does not rise, or the current does not fall, steadily over the\
        three levels at [join $unordered {; }], so the bounds there rest on three samples only." :\
        "Over the three levels of every point the drain C rises and the current falls."}]
    lappend lines "### Band" ""
    lappend lines "The ratio must lie within $low to $high. It cannot fall under 1, because the drain capacitance only adds\
        to the load and the current only falls from its table value as |VDS| drops. It cannot exceed\
        (C + the largest drain C)/C times the table's current over the least along the swing, the upper bound\
        above. $order The lower bounds of these points run from [format %.3f [tcl::mathfunc::min {*}$lowers]], the upper\
        bounds up to [format %.3f [tcl::mathfunc::max {*}$uppers]] ([dict get $worst device] at\
        [um [dict get $worst w]] um, [dict get $worst corner]),\
        [expr {$inside ? "so the band holds every point's bounds." : "which the band does not hold."}]\
        A 20 fF load adds 1 to the first factor, which would put the lower bounds at\
        [format %.3f $least_doubled] or more, [expr {$least_doubled > $high ? "above" : "not above"}] the band. A reversed\
        edge (an NMOS follower charging the capacitor from 0, a PMOS discharging it from VDD) loses its VGS as\
        the output moves, and its time is far longer.\
        [expr {$high < 2.0 * $low ? "A factor of 2 in either direction leaves the band." : "A factor of 2 can stay within the band."}]" ""

    set outside [check $normals]
    if {[llength $outside]} {
        lappend lines "Points outside the band: [join [lmap result $outside { string cat [dict get $result device] { at } \
            [um [dict get $result w]] { um, } [dict get $result corner] { (} [format %.3f [dict get $result ratio]] ) }] {; }]." ""
    } else {
        lappend lines "Every point above lies within the band." ""
    }

    # other loads and edges
    if {[llength $others]} {
        lappend lines "Points with another load or the reversed edge:" ""
        lappend lines [row {device {W (um)} corner {C (fF)} edge {time (us)} {D (us)} ratio band}]
        lappend lines [row {--- ---: --- ---: --- ---: ---: ---: ---}]
        foreach result $others {
            lappend lines [row [list [dict get $result device] [um [dict get $result w]] [dict get $result corner] \
                [sig [expr {[dict get $result cap] * 1e15}]] [dict get $result edge] [sig [expr {[dict get $result time] * 1e6}]] \
                [sig [expr {[dict get $result formula] * 1e6}]] [format %.3f [dict get $result ratio]] \
                [expr {[llength [check [list $result]]] ? "outside" : "inside"}]]]
        }
        lappend lines ""
    }
    return $lines
}
