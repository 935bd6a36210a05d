namespace eval ::char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here ..]]
    variable settle 3               ;# window past the input edge, in calibrated delays plus transitions
    variable steps 200              ;# steps per calibrated delay plus transition, at most
    variable calibration_windows 40 ;# calibration window, in slowest grid transitions
    variable power VDD
    variable ground VSS
}
source [file join $::char::root sim sim.tcl]
source [file join $::char::root sim cells.tcl]
source [file join $::char::here grid.tcl]
source [file join $::char::here waveform.tcl]
source [file join $::char::here liberty.tcl]

# LOGIC

# value (0 or 1) of a Liberty function for a state dict pin -> 0/1
proc ::char::evaluate {function state} {
    if {![regexp {^[A-Za-z0-9_!&|^() \t]+$} $function]} { error "char: function '$function' has an operator outside ! & | ^ ( )" }
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $function] {
        switch -- $token {
            & { append text " && " }
            | { append text " || " }
            ^ { append text " ^ " }
            ! - ( - ) - 0 - 1 { append text $token }
            default {
                if {![dict exists $state $token]} { error "char: function '$function' names $token, which is no input" }
                append text [expr {[dict get $state $token] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr "!!($text)"} value]} { error "char: garbled function '$function'" }
    return $value
}

# every input state, the first pin the most significant
proc ::char::states {pins} {
    set result [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach state $result {
            foreach value {0 1} { lappend next [dict merge $state [dict create $pin $value]] }
        }
        set result $next
    }
    return $result
}

# Liberty when-string ("A&!B")
proc ::char::when {state} {
    set terms {}
    dict for {pin value} $state { lappend terms [expr {$value ? $pin : "!$pin"}] }
    return [join $terms &]
}

# a state in the pin order of the leakage states, so that the when-strings match
proc ::char::ordered {pins state} {
    set result [dict create]
    foreach pin $pins {
        if {![dict exists $state $pin]} { error "char: state [list $state] has no pin $pin" }
        dict set result $pin [dict get $state $pin]
    }
    return $result
}

# Each arc is a dict pin out sense sides. A side is a state of the other inputs under which the pin
# switches the output, with its own sense (positive or negative).
proc ::char::arcs {info} {
    set inputs [dict get $info inputs]
    set arcs {}
    foreach output [dict get $info outputs] {
        set function [dict get $info functions $output]
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set sides {}
            set senses {}
            foreach state [states $others] {
                set low [evaluate $function [dict merge $state [dict create $pin 0]]]
                set high [evaluate $function [dict merge $state [dict create $pin 1]]]
                if {$low == $high} continue
                set sense [expr {$high ? "positive" : "negative"}]
                lappend sides [list $state $sense]
                lappend senses $sense
            }
            if {![llength $sides]} continue
            set unique [lsort -unique $senses]
            set sense [expr {[llength $unique] == 1 ? "[lindex $unique 0]_unate" : "non_unate"}]
            lappend arcs [dict create pin $pin out $output sense $sense sides $sides]
        }
    }
    if {![llength $arcs]} { error "char: the function gives no arc" }
    return $arcs
}

# NETLIST

proc ::char::ports {netlist cell} {
    set text [sim::read_text $netlist]
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports {}
            foreach word $rest { if {[string first = $word] < 0} { lappend ports $word } }
            return $ports
        }
    }
    error "char: no .subckt $cell in $netlist"
}

proc ::char::number {x} { return [format %.6g $x] }

# INPUT EDGE

# PWL points of one input edge from level FROM to level TO, starting at START, for a table transition
# TRANSITION (20% to 80%): the [models] waveform of the configuration, the one signoff drives.
# Each argument is a number or an ngspice expression without braces.
proc ::char::edge_pwl {start transition from to} {
    set points {}
    foreach point [edge_shape] {
        lassign $point time share
        lappend points [expr {$time == 0 ? "{$start}" : "{$start+($transition)*[format %.10g $time]}"}]
        if {$share == 0} {
            lappend points "{$from}"
        } elseif {$share == 1} {
            lappend points "{$to}"
        } else {
            lappend points "{($from)+(($to)-($from))*[format %.10g $share]}"
        }
    }
    return [join $points " "]
}

# DECK

# larger of the two edges' delay plus transition
proc ::char::calibration {arc} {
    return [list \
        "let m_cal = (m_cd1+m_cs1 gt m_cd2+m_cs2) ? m_cd1+m_cs1 : m_cd2+m_cs2" \
        "echo \"cal $arc \$&m_cd1 \$&m_cs1 \$&m_cd2 \$&m_cs2\"" \
        "set cal$arc = \"\$&m_cal\""]
}

# One session per cell and corner: a dict of the deck text and the plan, which says what each echoed
# line means. The netlist path is as the run folder sees it. GRID defaults to the corner's shared grid.
proc ::char::deck {cell corner info ports netlist {grid ""}} {
    variable settle
    variable steps
    variable calibration_windows
    variable power
    variable ground
    set vdd [dict get [sim::corner $corner] vdd]
    set shared [grid $corner]
    if {$grid eq ""} { set grid $shared }
    set trans {}
    foreach value [dict get $grid trans_ns] { lappend trans [number [expr {$value * 1e-9}]] }
    set loads {}
    foreach value [dict get $grid load_ff] { lappend loads [number [expr {$value * 1e-15}]] }
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]

    # ports against the cell list
    foreach port $ports {
        if {$port ni $inputs && $port ni $outputs && $port ne $power && $port ne $ground} {
            error "char: port $port of $cell is neither a pin of the cell list nor $power or $ground"
        }
    }
    foreach port [concat $inputs $outputs $power $ground] {
        if {$port ni $ports} { error "char: $cell has no port $port in its netlist" }
    }
    # ngspice takes a vector and a node of the same name, in any case, for one another (a measure y1
    # replaces the voltage of a port Y1), so the deck's own vectors start with m_ and no port may.
    foreach port $ports {
        if {[string match -nocase m_* $port]} { error "char: port $port of $cell starts with m_, the prefix of the deck's own vectors" }
    }

    set half [number [expr {$vdd / 2.0}]]
    set low [number [expr {0.2 * $vdd}]]
    set high [number [expr {0.8 * $vdd}]]
    set load_min [lindex $loads 0]
    set load_max [lindex $loads end]
    set fastest [lindex $trans 0]
    # The calibration runs at the fastest edge, so its window follows the shared grid: a cell whose own
    # grid reaches milliseconds would otherwise be calibrated in steps longer than its delay.
    set window [number [expr {$calibration_windows * [lindex [dict get $shared trans_ns] end] * 1e-9}]]

    # circuit
    set lines {}
    lappend lines [sim::header $corner "$cell at $corner: characterisation deck written by char/char.tcl"]
    set length [format %.10g [edge_length]]
    lappend lines ".include $netlist"
    lappend lines "* tr: 20% to 80% time of the input edge, which lasts $length tr"
    lappend lines ".param tr=$fastest cl=$load_min t1=[number [expr {$window / 100}]] t2=$window"
    set levels {}
    foreach pin $inputs { lappend levels "${pin}_0=0" "${pin}_1=0" }
    lappend lines ".param [join $levels { }]"
    lappend lines "V$power $power 0 {vdd}"
    lappend lines "V$ground $ground 0 0"
    foreach pin $inputs {
        lappend lines "Vin_$pin $pin 0 PWL(0 {${pin}_0} [edge_pwl t1 tr ${pin}_0 ${pin}_1] [edge_pwl t2 tr ${pin}_1 ${pin}_0])"
    }
    lappend lines "Xdut $ports $cell"
    foreach output $outputs { lappend lines "Cload_$output $output 0 {cl}" }
    lappend lines ".control" "set num_threads=1"

    # leakage
    set plan [dict create leak {} arcs {}]
    lappend lines "* leakage: one operating point per input state"
    set index 0
    foreach state [states $inputs] {
        foreach pin $inputs {
            set level [expr {[dict get $state $pin] ? $vdd : 0}]
            lappend lines "alterparam ${pin}_0=$level" "alterparam ${pin}_1=$level"
        }
        lappend lines "reset" "op" "let m_pleak = -i(v$power) * $vdd" "echo \"leak $index \$&m_pleak\""
        dict set plan leak $index $state
        incr index
    }

    # arcs
    set arc 0
    foreach entry [arcs $info] {
        set pin [dict get $entry pin]
        set output [dict get $entry out]
        foreach side [dict get $entry sides] {
            lassign $side state sense
            incr arc
            # the pin rises on the first edge
            set edge1 [expr {$sense eq "positive" ? "rise" : "fall"}]
            set edge2 [expr {$sense eq "positive" ? "fall" : "rise"}]
            set from1 [expr {$edge1 eq "rise" ? $low : $high}]
            set to1 [expr {$edge1 eq "rise" ? $high : $low}]
            set from2 [expr {$edge2 eq "rise" ? $low : $high}]
            set to2 [expr {$edge2 eq "rise" ? $high : $low}]
            lappend lines "* arc $arc: $pin to $output, side state \"[when $state]\", $sense: $output ${edge1}s as $pin rises, ${edge2}s as $pin falls"
            foreach other $inputs {
                if {$other eq $pin} {
                    lappend lines "alterparam ${other}_0=0" "alterparam ${other}_1=$vdd"
                } else {
                    set level [expr {[dict get $state $other] ? $vdd : 0}]
                    lappend lines "alterparam ${other}_0=$level" "alterparam ${other}_1=$level"
                }
            }
            set delay1 "trig v($pin) val=$half rise=1 targ v($output) val=$half $edge1=1"
            set slew1 "trig v($output) val=$from1 $edge1=1 targ v($output) val=$to1 $edge1=1"

            # calibration
            lappend lines "* calibration: fastest edge, largest load, long windows"
            lappend lines "alterparam tr=$fastest" "alterparam cl=$load_max" "alterparam t1=[number [expr {$window / 100}]]" "alterparam t2=$window" "reset"
            lappend lines "tran [number [expr {$window / 2000}]] [number [expr {2.01 * $window}]] 0 [number [expr {$window / 2000}]]"
            lappend lines "meas tran m_cd1 $delay1" "meas tran m_cs1 $slew1"
            lappend lines "meas tran m_cd2 trig v($pin) val=$half fall=1 td=$window targ v($output) val=$half $edge2=1 td=$window"
            lappend lines "meas tran m_cs2 trig v($output) val=$from2 $edge2=1 td=$window targ v($output) val=$to2 $edge2=1 td=$window"
            lappend lines {*}[calibration $arc]
            lappend lines "destroy all"

            # grid
            lappend lines "let m_il = 0"
            lappend lines "foreach cl $loads"
            lappend lines "  let m_it = 0"
            lappend lines "  foreach tr $trans"
            lappend lines "    let m_s = \$cal$arc * (\$cl + $load_min) / ($load_max + $load_min)"
            lappend lines "    let m_t1 = m_s / 10"
            lappend lines "    let m_t2 = m_t1 + \$tr * $length + $settle * m_s"
            lappend lines "    let m_t3 = m_t2 + \$tr * $length + $settle * m_s"
            # A slow input edge stretches the output edge with it, so the step grows with the edge.
            lappend lines "    let m_tmax = (m_s + \$tr) / $steps"
            lappend lines "    alterparam cl=\$cl" "    alterparam tr=\$tr" "    alterparam t1=\$&m_t1" "    alterparam t2=\$&m_t2" "    reset"
            lappend lines "    let m_tstop = m_t3 + 2 * m_tmax"
            lappend lines "    tran \$&m_tmax \$&m_tstop 0 \$&m_tmax"
            lappend lines "    meas tran m_d1 $delay1" "    meas tran m_s1 $slew1"
            lappend lines "    meas tran m_d2 trig v($pin) val=$half fall=1 td=\$&m_t2 targ v($output) val=$half $edge2=1 td=\$&m_t2"
            lappend lines "    meas tran m_s2 trig v($output) val=$from2 $edge2=1 td=\$&m_t2 targ v($output) val=$to2 $edge2=1 td=\$&m_t2"
            lappend lines "    meas tran m_e1 integ i(v$power) from=\$&m_t1 to=\$&m_t2"
            lappend lines "    meas tran m_e2 integ i(v$power) from=\$&m_t2 to=\$&m_t3"
            lappend lines "    meas tran m_y1 find v($output) at=\$&m_t2"
            lappend lines "    meas tran m_y2 find v($output) at=\$&m_t3"
            lappend lines "    meas tran m_crossing1 when v($pin)=$half rise=1 td=\$&m_t1"
            lappend lines "    meas tran m_charge1 integ i(vin_$pin) from=\$&m_t1 to=\$&m_crossing1"
            lappend lines "    meas tran m_crossing2 when v($pin)=$half fall=1 td=\$&m_t2"
            lappend lines "    meas tran m_charge2 integ i(vin_$pin) from=\$&m_t2 to=\$&m_crossing2"
            lappend lines "    echo \"pt $arc \$&m_it \$&m_il \$&m_d1 \$&m_s1 \$&m_d2 \$&m_s2 \$&m_e1 \$&m_e2 \$&m_y1 \$&m_y2 \$&m_t1 \$&m_t2 \$&m_t3 \$&m_charge1 \$&m_charge2\""
            lappend lines "    destroy all"
            lappend lines "    let m_it = m_it + 1"
            lappend lines "  end"
            lappend lines "  let m_il = m_il + 1"
            lappend lines "end"
            dict set plan arcs $arc [dict create pin $pin out $output state $state sense $sense]
        }
    }
    lappend lines ".endc" ".end"
    return [dict create deck [join $lines \n] plan $plan vdd $vdd trans $trans loads $loads crossing [edge_crossing] \
        capacitance_points [shared_points $grid $shared]]
}

# Indices of the transitions that a grid shares with the corner's shared grid. Pin capacitance is
# the mean over these alone, because the charge drawn before a slow edge's crossing grows with the
# edge, and a cell's longer grid would otherwise move its capacitance.
proc ::char::shared_points {grid shared} {
    set result {}
    set index 0
    foreach value [dict get $grid trans_ns] {
        if {$value in [dict get $shared trans_ns]} { lappend result $index }
        incr index
    }
    if {![llength $result]} { error "char: the grid shares no transition with the corner's shared grid" }
    return $result
}

# REDUCTION

proc ::char::check_number {x what} {
    if {![sim::is_number $x]} { error "char: $what is not a number: '$x'" }
    return $x
}

proc ::char::mean {values} {
    if {![llength $values]} { error "char: mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Internal energy of one edge (J). Leakage is taken off on each side of the input's 50% crossing.
# It excludes the load's C x VDD^2 when the output rises (load > 0 then, else 0).
proc ::char::energy {vdd charge leak_before leak_after start crossing end load} {
    foreach x [list $vdd $charge $leak_before $leak_after $start $crossing $end $load] { check_number $x "an energy term" }
    if {!($start <= $crossing && $crossing <= $end)} { error "char: the crossing $crossing s lies outside the window $start to $end s" }
    return [expr {$vdd * $charge - $leak_before * ($crossing - $start) - $leak_after * ($end - $crossing) - $load * $vdd * $vdd}]
}

# Of several side states' grids (it -> il -> edge -> {delay slew energy}), the entry with the
# greatest delay at each point and output edge, with its own transition and energy.
proc ::char::slowest {grids} {
    if {![llength $grids]} { error "char: no side state to choose from" }
    set result [lindex $grids 0]
    foreach grid [lrange $grids 1 end] {
        dict for {it row} $result {
            dict for {il point} $row {
                dict for {edge entry} $point {
                    if {![dict exists $grid $it $il $edge delay]} { error "char: side states disagree on their grids" }
                    set other [dict get $grid $it $il $edge]
                    if {[dict get $other delay] > [dict get $entry delay]} { dict set result $it $il $edge $other }
                }
            }
        }
    }
    return $result
}

# The record of one session (SI units) from ngspice's output.
proc ::char::reduce {cell corner info run out} {
    set vdd [dict get $run vdd]
    set plan [dict get $run plan]
    set trans [dict get $run trans]
    set loads [dict get $run loads]
    set crossing [dict get $run crossing]
    set inputs [dict get $info inputs]

    # echoed lines
    set leak [dict create]
    set points [dict create]
    foreach line [split $out \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            leak {
                if {[llength $words] != 3} { error "char: garbled line '$line'" }
                dict set leak [lindex $words 1] [check_number [lindex $words 2] "leakage"]
            }
            pt {
                if {[llength $words] != 17} { error "char: garbled line '$line'" }
                foreach x [lrange $words 1 end] { check_number $x "a figure of '$line'" }
                lassign [lrange $words 1 3] arc it il
                dict set points $arc [format %d $it] [format %d $il] [lrange $words 4 end]
            }
        }
    }

    # leakage per state
    set leakage [dict create]
    dict for {index state} [dict get $plan leak] {
        if {![dict exists $leak $index]} { error "char: no leakage for state [when $state]" }
        dict set leakage [when $state] [dict get $leak $index]
    }

    # grid of each side state
    set sides {}
    dict for {arc entry} [dict get $plan arcs] {
        set pin [dict get $entry pin]
        set state [dict get $entry state]
        set edge1 [expr {[dict get $entry sense] eq "positive" ? "rise" : "fall"}]
        set edge2 [expr {$edge1 eq "rise" ? "fall" : "rise"}]
        set leak_low [dict get $leakage [when [ordered $inputs [dict merge $state [dict create $pin 0]]]]]
        set leak_high [dict get $leakage [when [ordered $inputs [dict merge $state [dict create $pin 1]]]]]
        set grid {}
        set rise_caps {}
        set fall_caps {}
        for {set il 0} {$il < [llength $loads]} {incr il} {
            set load [lindex $loads $il]
            for {set it 0} {$it < [llength $trans]} {incr it} {
                if {![dict exists $points $arc $it $il]} { error "char: arc $arc ($pin to [dict get $entry out]) has no point $it $il" }
                lassign [dict get $points $arc $it $il] d1 s1 d2 s2 i1 i2 y1 y2 t1 t2 t3 charge1 charge2
                set middle [expr {[lindex $trans $it] * $crossing}]

                # output at its rail at the end of each window
                foreach {level edge time} [list $y1 $edge1 $t2 $y2 $edge2 $t3] {
                    set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
                    if {abs($level - $rail) > 0.01 * $vdd} {
                        error "char: arc $arc point $it $il: the output is at [format %.4f $level] V at [format %.3g $time] s, not settled to $rail V; the window is short"
                    }
                }

                # internal energy
                set energy1 [energy $vdd [expr {-$i1}] $leak_low $leak_high $t1 [expr {$t1 + $middle}] $t2 [expr {$edge1 eq "rise" ? $load : 0}]]
                set energy2 [energy $vdd [expr {-$i2}] $leak_high $leak_low $t2 [expr {$t2 + $middle}] $t3 [expr {$edge2 eq "rise" ? $load : 0}]]
                set point [dict create]
                dict set point $edge1 [dict create delay $d1 slew $s1 energy $energy1]
                dict set point $edge2 [dict create delay $d2 slew $s2 energy $energy2]
                dict set grid $it $il $point

                # Capacitance is the pin charge up to the pin's 50% crossing, over half the swing. Charge drawn
                # later flows through the coupling to the output (gate-drain overlap and wiring) while this cell's
                # output swings, so it slows neither the driving cell's delay nor its transition.
                if {$it in [dict get $run capacitance_points]} {
                    lappend rise_caps [expr {-$charge1 / ($vdd / 2.0)}]
                    lappend fall_caps [expr {$charge2 / ($vdd / 2.0)}]
                }
            }
        }
        lappend sides [dict create pin $pin out [dict get $entry out] state $state sense [dict get $entry sense] grid $grid \
            cap_rise [mean $rise_caps] cap_fall [mean $fall_caps]]
    }

    # one table set per pin and output
    set arcs {}
    foreach entry [arcs $info] {
        set grids {}
        foreach side $sides {
            if {[dict get $side pin] eq [dict get $entry pin] && [dict get $side out] eq [dict get $entry out]} { lappend grids [dict get $side grid] }
        }
        lappend arcs [dict create pin [dict get $entry pin] out [dict get $entry out] sense [dict get $entry sense] grid [slowest $grids]]
    }

    # pin capacitance, the largest over side states
    set caps [dict create]
    foreach pin $inputs {
        set rise {}
        set fall {}
        foreach side $sides {
            if {[dict get $side pin] eq $pin} {
                lappend rise [dict get $side cap_rise]
                lappend fall [dict get $side cap_fall]
            }
        }
        if {![llength $rise]} { error "char: input $pin switches no output, so it has no measured capacitance" }
        dict set caps $pin [dict create rise [tcl::mathfunc::max {*}$rise] fall [tcl::mathfunc::max {*}$fall]]
    }

    return [dict create cell $cell corner $corner vdd $vdd inputs $inputs outputs [dict get $info outputs] \
        functions [dict get $info functions] trans $trans loads $loads leakage $leakage caps $caps arcs $arcs \
        limits [limits $inputs [dict get $info outputs] $trans $loads]]
}

# design rules: every input to the largest transition, every output to the largest load
proc ::char::limits {inputs outputs trans loads} {
    set result [dict create max_transition {} max_capacitance {}]
    foreach pin $inputs { dict set result max_transition $pin [lindex $trans end] }
    foreach pin $outputs { dict set result max_capacitance $pin [lindex $loads end] }
    return $result
}

proc ::char::limit_lines {limits} {
    set lines {}
    foreach key {max_transition max_capacitance} {
        dict for {pin value} [dict get $limits $key] { lappend lines "$key\t$pin\t[number $value]" }
    }
    return $lines
}

# RECORD

proc ::char::record_text {record seconds} {
    set lines {}
    lappend lines "# generated by tclsh char/char.tcl [dict get $record cell] [dict get $record corner]: record in SI units (s, F, V, W, J)"
    lappend lines "cell\t[dict get $record cell]" "corner\t[dict get $record corner]" "vdd\t[dict get $record vdd]"
    lappend lines "inputs\t[join [dict get $record inputs] { }]" "outputs\t[join [dict get $record outputs] { }]"
    dict for {output function} [dict get $record functions] { lappend lines "function\t$output\t$function" }
    lappend lines "trans\t[join [dict get $record trans] { }]" "loads\t[join [dict get $record loads] { }]"
    dict for {when value} [dict get $record leakage] { lappend lines "leakage\t$when\t[number $value]" }
    dict for {pin cap} [dict get $record caps] { lappend lines "capacitance\t$pin\t[number [dict get $cap rise]]\t[number [dict get $cap fall]]" }
    lappend lines {*}[limit_lines [dict get $record limits]]
    lappend lines "# arc\tpin\toutput\tsense\ttrans index\tload index\tedge\tdelay\ttransition\tinternal energy"
    foreach arc [dict get $record arcs] {
        dict for {it row} [dict get $arc grid] {
            dict for {il point} $row {
                foreach edge {rise fall} {
                    set entry [dict get $point $edge]
                    lappend lines [join [list arc [dict get $arc pin] [dict get $arc out] [dict get $arc sense] $it $il $edge \
                        [number [dict get $entry delay]] [number [dict get $entry slew]] [number [dict get $entry energy]]] \t]
                }
            }
        }
    }
    lappend lines "seconds\t$seconds"
    return "[join $lines \n]\n"
}

# path to `to` from the folder `from`
proc ::char::relative {to from} {
    set target [file split [file normalize $to]]
    set base [file split [file normalize $from]]
    set index 0
    while {$index < [llength $target] && $index < [llength $base] && [lindex $target $index] eq [lindex $base $index]} { incr index }
    set up [lrepeat [expr {[llength $base] - $index}] ..]
    return [file join {*}$up {*}[lrange $target $index end]]
}

# COMMAND LINE

proc ::char::main {arguments} {
    variable root
    if {[llength $arguments] < 2 || [llength $arguments] > 3} { error "usage: tclsh char/char.tcl CELL CORNER ?NETLIST?" }
    lassign $arguments cell corner netlist
    if {$netlist eq ""} { set netlist [file join build extracted $cell.spice] }
    set info [cells::cell $cell]
    set folder [file join $root build char $corner $cell]
    set ports [ports [file join $root $netlist] $cell]
    set run [deck $cell $corner $info $ports [relative [file join $root $netlist] $folder] [grid $corner $cell]]

    set start [clock milliseconds]
    set out [sim::run [dict get $run deck] $folder]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    set record [reduce $cell $corner $info $run $out]
    set path [file join $root build char $corner $cell.tsv]
    liberty::write_file $path [record_text $record $seconds]
    liberty::write_file [file join $root build char $corner $cell.lib] [liberty::cell_group [liberty::read_record $path]]
    puts "char: $cell $corner: $seconds s in one ngspice session, netlist $netlist"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::char::main $argv} message]} { puts stderr $message; exit 1 }
}
