namespace eval ::seq {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here ..]]
    variable settle 4               ;# half clock period past the input edge, in load-scaled calibrated delays plus transitions
    variable steps 200              ;# time steps per load-scaled calibrated delay plus transition, at most
    variable calibration_windows 40 ;# calibration half period, in slowest grid transitions
    variable bisections 8           ;# halvings of each constraint's bracket
    variable settled 0.1            ;# an output within this share of the swing of its rail has settled
    variable glitch 0.3             ;# a held output that moves by this share of the swing has lost its value
    variable margin 0.3             ;# a constraint must fail this share of its value short of it
    variable failure_span 8         ;# the failure search's bracket ends this many largest grid transitions up
    variable failure_halvings 8     ;# halvings of that bracket
    variable power VDD
    variable ground VSS
    # clock edges, rise and fall in turn from low, and reset edges, fall and rise in turn from high
    variable clock_edges 6
    variable reset_edges 3
}
source [file join $::seq::root char char.tcl]

# LOGIC

# The flop as the cell list states it: Q=IQ, two inputs in the order clock, clear.
proc ::seq::flop {info} {
    set inputs [dict get $info inputs]
    set outputs [dict get $info outputs]
    if {[llength $inputs] != 2 || [llength $outputs] != 1} { error "seq: a toggle flop has a clock and a clear input and one output, not '$inputs' and '$outputs'" }
    lassign $inputs clock clear
    set output [lindex $outputs 0]
    set function [dict get $info functions $output]
    if {$function ne "IQ"} { error "seq: output $output has function '$function', not IQ" }
    return [dict create clock $clock clear $clear output $output]
}

# BISECTION

# Control lines that halve the bracket LOW..HIGH (vectors) COUNT times. TRIAL runs one point with
# m_x as the trial value and sets m_ok (1 passes) and m_value (the measured constraint), leaving
# the const plot current. The ends are tried first, the high one first so that a bracket passing
# at both ends reports the low end. The echoed line is "bisect NAME ok_low ok_high pass fail" with
# the measured values of the last passing and failing trials (0 where there was none).
proc ::seq::bisection {name low high count trial} {
    set lines {}
    lappend lines "let m_low = $low" "let m_high = $high" "let m_passv = 0" "let m_failv = 0"
    foreach end {high low} {
        lappend lines "let m_x = m_$end" {*}$trial "let m_ok$end = m_ok" "if m_ok gt 0.5" "  let m_passv = m_value" "else" "  let m_failv = m_value" "end"
    }
    # direction: 1 passes above, -1 below, 0 when both ends agree
    lappend lines "let m_dir = 0"
    lappend lines "if m_oklow lt 0.5 and m_okhigh gt 0.5" "  let m_dir = 1" "end"
    lappend lines "if m_oklow gt 0.5 and m_okhigh lt 0.5" "  let m_dir = -1" "end"
    lappend lines "let m_k = 0"
    lappend lines "while m_k lt $count and m_dir ne 0"
    lappend lines "  let m_x = (m_low + m_high) / 2"
    foreach line $trial { lappend lines "  $line" }
    lappend lines "  if m_ok gt 0.5" "    let m_passv = m_value" "  else" "    let m_failv = m_value" "  end"
    lappend lines "  if (m_ok gt 0.5) eq (m_dir gt 0)" "    let m_high = m_x" "  else" "    let m_low = m_x" "  end"
    lappend lines "  let m_k = m_k + 1" "end"
    lappend lines "echo \"bisect $name \$&m_oklow \$&m_okhigh \$&m_passv \$&m_failv\""
    return $lines
}

# The ends of one bisection, checked: one end passes and the other fails, except that a pulse may
# pass at its shortest (fail is then "none"). A dict pass fail.
proc ::seq::bracket {name ok_low ok_high pass fail may_pass_low} {
    foreach x [list $ok_low $ok_high $pass $fail] { char::check_number $x "a figure of the bisection of $name" }
    if {$ok_low > 0.5 && $ok_high > 0.5 && $may_pass_low} { return [dict create pass $pass fail none] }
    if {($ok_low > 0.5) == ($ok_high > 0.5)} {
        error "seq: $name: the bracket's ends [expr {$ok_low > 0.5 ? "both pass" : "both fail"}], so there is nothing to bisect"
    }
    return [dict create pass $pass fail $fail]
}

# DECK

proc ::seq::sources {clock clear} {
    variable clock_edges
    variable reset_edges
    set clock_points "0 0"
    for {set edge 1} {$edge <= $clock_edges} {incr edge} {
        lassign [expr {$edge % 2 ? {0 vdd} : {vdd 0}}] from to
        append clock_points " " [char::edge_pwl c$edge trc $from $to]
    }
    set reset_points "0 {vdd}"
    for {set edge 1} {$edge <= $reset_edges} {incr edge} {
        lassign [expr {$edge % 2 ? {vdd 0} : {0 vdd}}] from to
        append reset_points " " [char::edge_pwl r$edge trr $from $to]
    }
    return [list "Vin_$clock $clock 0 PWL($clock_points)" "Vin_$clear $clear 0 PWL($reset_points)"]
}

# alterparam lines for the edge times (ngspice expressions over vectors); edges not given lie past the end
proc ::seq::timing {clocks resets far} {
    variable clock_edges
    variable reset_edges
    set lines {}
    foreach {prefix times count} [list c $clocks $clock_edges r $resets $reset_edges] {
        for {set edge 1} {$edge <= $count} {incr edge} {
            if {$edge <= [llength $times]} {
                lappend lines "let m_e = [lindex $times [expr {$edge - 1}]]"
            } else {
                lappend lines "let m_e = $far + $edge * m_h"
            }
            lappend lines "alterparam $prefix$edge=\$&m_e"
        }
    }
    return $lines
}

# One session per cell and corner: a dict of the deck text and what the reducer needs. GRID
# defaults to the corner's shared grid.
proc ::seq::deck {cell corner info ports netlist {grid ""}} {
    variable settle
    variable steps
    variable calibration_windows
    variable bisections
    variable settled
    variable glitch
    variable power
    variable ground
    set pins [flop $info]
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set output [dict get $pins output]
    set vdd [dict get [sim::corner $corner] vdd]
    if {$grid eq ""} { set grid [char::grid $corner] }
    set trans [lmap value [dict get $grid trans_ns] { char::number [expr {$value * 1e-9}] }]
    set loads [lmap value [dict get $grid load_ff] { char::number [expr {$value * 1e-15}] }]

    # ports against the cell list
    foreach port $ports {
        if {$port ni [list $clock $clear $output $power $ground]} { error "seq: port $port of $cell is neither a pin of the cell list nor $power or $ground" }
        if {[string match -nocase m_* $port]} { error "seq: port $port of $cell starts with m_, the prefix of the deck's own vectors" }
    }
    foreach port [list $clock $clear $output $power $ground] {
        if {$port ni $ports} { error "seq: $cell has no port $port in its netlist" }
    }

    set half [char::number [expr {$vdd / 2.0}]]
    set low [char::number [expr {0.2 * $vdd}]]
    set high [char::number [expr {0.8 * $vdd}]]
    set load_min [lindex $loads 0]
    set load_max [lindex $loads end]
    set window [char::number [expr {$calibration_windows * [lindex $trans end]}]]
    set near_low [char::number [expr {$settled * $vdd}]]
    set near_high [char::number [expr {(1 - $settled) * $vdd}]]
    set held [char::number [expr {$glitch * $vdd}]]
    set length [format %.10g [char::edge_length]]

    # circuit
    set lines {}
    lappend lines [sim::header $corner "$cell at $corner: characterisation deck written by char/seq.tcl"]
    lappend lines ".include $netlist"
    set params {}
    foreach {prefix count} [list c $::seq::clock_edges r $::seq::reset_edges] {
        for {set edge 1} {$edge <= $count} {incr edge} { lappend params "$prefix$edge=[expr {$edge * 1e-3}]" }
    }
    lappend lines ".param trc=[lindex $trans 0] trr=[lindex $trans 0] cl=$load_min [join $params { }]"
    lappend lines "V$power $power 0 {vdd}" "V$ground $ground 0 0"
    lappend lines {*}[sources $clock $clear]
    lappend lines "Xdut $ports $cell"
    lappend lines "Cload_$output $output 0 {cl}"
    lappend lines ".control" "set num_threads=1"

    # CALIBRATION
    # Slowest input edge, largest load and half periods of the calibration window. The same run gives the
    # leakage of each state, averaged over the last quarter of each half period.
    lappend lines "* calibration: slowest edge, largest load, long half periods; leakage per state"
    lappend lines "let m_h = $window"
    lappend lines "alterparam trc=[lindex $trans end]" "alterparam trr=[lindex $trans end]" "alterparam cl=$load_max"
    lappend lines {*}[timing {m_h 2*m_h 3*m_h 4*m_h 5*m_h 6*m_h} {m_h/2 6.5*m_h} "8*m_h"]
    lappend lines "reset"
    lappend lines "tran [char::number [expr {$window / 2000}]] [char::number [expr {7.5 * $window}]] 0 [char::number [expr {$window / 2000}]]"
    lappend lines "meas tran m_cd1 trig v($clock) val=$half rise=1 targ v($output) val=$half rise=1"
    lappend lines "meas tran m_cs1 trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
    lappend lines "meas tran m_cd2 trig v($clock) val=$half rise=2 targ v($output) val=$half fall=1"
    lappend lines "meas tran m_cs2 trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
    lappend lines "meas tran m_cd3 trig v($clear) val=$half rise=1 targ v($output) val=$half fall=2"
    lappend lines "meas tran m_cs3 trig v($output) val=$high fall=2 targ v($output) val=$low fall=2"
    # states: Q high with CLK high, Q high with CLK low, Q low with CLK high, Q low with CLK low
    set state 0
    foreach start {1.75 2.75 3.75 4.75} {
        incr state
        lappend lines "meas tran m_leak$state avg i(v$power) from=[char::number [expr {$start * $window}]] to=[char::number [expr {($start + 0.25) * $window}]]"
    }
    lappend lines "let m_cal = (m_cd1 + m_cs1 gt m_cd2 + m_cs2) ? m_cd1 + m_cs1 : m_cd2 + m_cs2"
    lappend lines "let m_cal = (m_cd3 + m_cs3 gt m_cal) ? m_cd3 + m_cs3 : m_cal"
    lappend lines "echo \"cal \$&m_cd1 \$&m_cs1 \$&m_cd2 \$&m_cs2 \$&m_cd3 \$&m_cs3\""
    lappend lines "echo \"leak \$&m_leak1 \$&m_leak2 \$&m_leak3 \$&m_leak4\""
    lappend lines "set cal = \"\$&m_cal\""
    lappend lines "destroy all"

    # TIMING ARCS
    # Per grid point: reset released at once, and after a calibrated delay three clock periods (Q
    # rises, falls, rises), then reset rises with the clock high (Q falls). Times count from m_o.
    lappend lines "* arcs: CLK rising to Q rising and falling, RESET rising to Q falling"
    lappend lines "let m_il = 0"
    lappend lines "foreach cl $loads"
    lappend lines "  let m_it = 0"
    lappend lines "  foreach tr $trans"
    lappend lines "    let m_s = \$cal * (\$cl + $load_min) / ($load_max + $load_min)"
    lappend lines "    let m_h = \$tr * $length + $settle * m_s"
    lappend lines "    let m_o = \$tr * $length + \$cal"
    lappend lines "    let m_tmax = m_s / $steps"
    lappend lines "    alterparam cl=\$cl" "    alterparam trc=\$tr" "    alterparam trr=\$tr"
    foreach line [timing {m_o+m_h m_o+2*m_h m_o+3*m_h m_o+4*m_h m_o+5*m_h} {m_tmax m_o+6*m_h} m_o+8*m_h] { lappend lines "    $line" }
    lappend lines "    reset"
    lappend lines "    let m_a7 = m_o + 7 * m_h"
    lappend lines "    let m_tstop = m_a7 + 2 * m_tmax"
    lappend lines "    tran \$&m_tmax \$&m_tstop 0 \$&m_tmax"
    lappend lines "    meas tran m_d1 trig v($clock) val=$half rise=1 targ v($output) val=$half rise=1"
    lappend lines "    meas tran m_s1 trig v($output) val=$low rise=1 targ v($output) val=$high rise=1"
    lappend lines "    meas tran m_d2 trig v($clock) val=$half rise=2 targ v($output) val=$half fall=1"
    lappend lines "    meas tran m_s2 trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
    lappend lines "    meas tran m_d3 trig v($clear) val=$half rise=1 targ v($output) val=$half fall=2"
    lappend lines "    meas tran m_s3 trig v($output) val=$high fall=2 targ v($output) val=$low fall=2"

    # supply energy over each edge's half period
    foreach count {1 2 3 4 5 6} {
        lappend lines "    let m_a$count = m_o + $count * m_h"
    }
    lappend lines "    meas tran m_e1 integ i(v$power) from=\$&m_a1 to=\$&m_a2"
    lappend lines "    meas tran m_e2 integ i(v$power) from=\$&m_a3 to=\$&m_a4"

    # pin charge up to each edge's own 50% crossing
    lappend lines "    meas tran m_clock_crossing1 when v($clock)=$half rise=1 td=\$&m_a1"
    lappend lines "    meas tran m_clock_charge1 integ i(vin_$clock) from=\$&m_a1 to=\$&m_clock_crossing1"
    lappend lines "    meas tran m_clock_crossing2 when v($clock)=$half fall=1 td=\$&m_a2"
    lappend lines "    meas tran m_clock_charge2 integ i(vin_$clock) from=\$&m_a2 to=\$&m_clock_crossing2"
    lappend lines "    meas tran m_reset_crossing1 when v($clear)=$half fall=1"
    lappend lines "    meas tran m_reset_charge1 integ i(vin_$clear) from=0 to=\$&m_reset_crossing1"
    lappend lines "    meas tran m_reset_crossing2 when v($clear)=$half rise=1 td=\$&m_a6"
    lappend lines "    meas tran m_reset_charge2 integ i(vin_$clear) from=\$&m_a6 to=\$&m_reset_crossing2"

    # output level at the end of each half period that follows a change of Q
    lappend lines "    meas tran m_y1 find v($output) at=\$&m_a2"
    lappend lines "    meas tran m_y2 find v($output) at=\$&m_a4"
    lappend lines "    meas tran m_y3 find v($output) at=\$&m_a6"
    lappend lines "    meas tran m_y4 find v($output) at=\$&m_a7"
    lappend lines "    echo \"pt \$&m_it \$&m_il \$&m_d1 \$&m_s1 \$&m_d2 \$&m_s2 \$&m_d3 \$&m_s3 \$&m_e1 \$&m_e2 \$&m_y1 \$&m_y2 \$&m_y3 \$&m_y4 \$&m_o \$&m_h \$&m_clock_charge1 \$&m_clock_charge2 \$&m_reset_charge1 \$&m_reset_charge2\""
    lappend lines "    destroy all"
    lappend lines "    let m_it = m_it + 1"
    lappend lines "  end"
    lappend lines "  let m_il = m_il + 1"
    lappend lines "end"

    # CONSTRAINTS
    # Each is bisected on the smallest load, both pins at the grid transition. Each trial value m_x
    # moves one edge; the measured value is taken between the 50% crossings. The bracket spans one
    # calibrated delay plus transition each way (pulses: from an edge with no plateau to one).
    # A clock pulse is bisected from both states of Q, because storing a 1 and a 0 differ.
    set kinds [dict create \
        recovery [list pin $clear related $clock edge fall trials recovery] \
        removal [list pin $clear related $clock edge fall trials removal] \
        pulse_clock_high [list pin $clock related $clock edge rise trials {pulse_clock_high pulse_clock_high_from_high}] \
        pulse_clock_low [list pin $clock related $clock edge fall trials {pulse_clock_low pulse_clock_low_from_low}] \
        pulse_reset_high [list pin $clear related $clear edge rise trials pulse_reset_high]]
    set trials {}
    dict for {kind entry} $kinds { lappend trials {*}[dict get $entry trials] }
    lappend lines "* constraints: $bisections halvings each, on the smallest load"
    lappend lines "alterparam cl=$load_min"
    set it 0
    foreach tr $trans {
        lappend lines "alterparam trc=$tr" "alterparam trr=$tr"
        lappend lines "let m_edge = $tr * $length" "let m_h = m_edge + $settle * \$cal" "let m_b = \$cal + m_edge" "let m_tmax = \$cal / $steps"
        lappend lines "set edgetime = \"\$&m_edge\"" "set half = \"\$&m_h\"" "set span = \"\$&m_b\""
        foreach kind $trials {
            set name "$kind $it"
            set trial {}
            switch -- $kind {
                recovery {
                    # reset released at 2 spans, the clock rising m_x later: Q must rise
                    lappend trial {*}[timing {2*m_b+m_x} {2*m_b} "4*m_b+4*m_h"]
                    set stop "2*m_b + m_x + m_h"
                    set measures [list "meas tran m_t1 when v($clear)=$half fall=1" "meas tran m_t2 when v($clock)=$half rise=1" \
                        "let m_value = m_t2 - m_t1" "meas tran m_y find v($output) at=\$&m_stop" "let m_ok = m_y gt $near_high"]
                    set bracket {-m_b m_b}
                }
                removal {
                    # clock rising at 2 spans, reset released m_x later: Q must stay low
                    lappend trial {*}[timing {2*m_b} {2*m_b+m_x} "4*m_b+4*m_h"]
                    set stop "2*m_b + m_x + m_h"
                    set measures [list "meas tran m_t1 when v($clock)=$half rise=1" "meas tran m_t2 when v($clear)=$half fall=1" \
                        "let m_value = m_t2 - m_t1" "meas tran m_y max v($output)" "let m_ok = m_y lt $held"]
                    set bracket {-m_b m_b}
                }
                pulse_clock_high {
                    # from Q low, a clock pulse with a plateau of m_x: Q must rise
                    lappend trial {*}[timing {2*m_h 2*m_h+m_edge+m_x} {m_h} "4*m_h+m_b"]
                    set stop "3*m_h + m_edge + m_x"
                    set measures [list "meas tran m_t1 when v($clock)=$half rise=1" "meas tran m_t2 when v($clock)=$half fall=1" \
                        "let m_value = m_t2 - m_t1" "meas tran m_y find v($output) at=\$&m_stop" "let m_ok = m_y gt $near_high"]
                    set bracket {0 m_b}
                }
                pulse_clock_low {
                    # Q raised by the first rise, then a low clock pulse with a plateau of m_x: Q must fall
                    lappend trial {*}[timing {m_h 2*m_h 2*m_h+m_edge+m_x} {m_h/4} "4*m_h+m_b"]
                    set stop "3*m_h + m_edge + m_x"
                    set measures [list "meas tran m_t1 when v($clock)=$half fall=1" "meas tran m_t2 when v($clock)=$half rise=2" \
                        "let m_value = m_t2 - m_t1" "meas tran m_y find v($output) at=\$&m_stop" "let m_ok = m_y lt $near_low"]
                    set bracket {0 m_b}
                }
                pulse_clock_high_from_high {
                    # Q raised by a clock period, then a clock pulse with a plateau of m_x: Q must fall
                    lappend trial {*}[timing {m_h 2*m_h 3*m_h 3*m_h+m_edge+m_x} {m_h/4} "4*m_h+m_b"]
                    set stop "4*m_h + m_edge + m_x"
                    set measures [list "meas tran m_t1 when v($clock)=$half rise=2" "meas tran m_t2 when v($clock)=$half fall=2" \
                        "let m_value = m_t2 - m_t1" "meas tran m_y find v($output) at=\$&m_stop" "let m_ok = m_y lt $near_low"]
                    set bracket {0 m_b}
                }
                pulse_clock_low_from_low {
                    # Q raised and lowered by two rises, then a low clock pulse with a plateau of m_x: Q must rise
                    lappend trial {*}[timing {m_h 2*m_h 3*m_h 4*m_h 4*m_h+m_edge+m_x} {m_h/4} "5*m_h+m_b"]
                    set stop "5*m_h + m_edge + m_x"
                    set measures [list "meas tran m_t1 when v($clock)=$half fall=2" "meas tran m_t2 when v($clock)=$half rise=3" \
                        "let m_value = m_t2 - m_t1" "meas tran m_y find v($output) at=\$&m_stop" "let m_ok = m_y gt $near_high"]
                    set bracket {0 m_b}
                }
                pulse_reset_high {
                    # Q raised by a clock period, then a reset pulse with a plateau of m_x: Q must fall
                    lappend trial {*}[timing {m_h 2*m_h} {m_h/4 3*m_h 3*m_h+m_edge+m_x} "4*m_h+m_b"]
                    set stop "4*m_h + m_edge + m_x"
                    set measures [list "meas tran m_t1 when v($clear)=$half rise=1" "meas tran m_t2 when v($clear)=$half fall=2" \
                        "let m_value = m_t2 - m_t1" "meas tran m_y find v($output) at=\$&m_stop" "let m_ok = m_y lt $near_low"]
                    set bracket {0 m_b}
                }
            }
            lappend trial "reset" "let m_stop = $stop" "let m_end = m_stop + m_tmax" "tran \$&m_tmax \$&m_end 0 \$&m_tmax" {*}$measures
            # back to the const plot, carrying the verdict and the measured value
            lappend trial "set ok = \"\$&m_ok\"" "set value = \"\$&m_value\"" "destroy all" "let m_ok = \$ok" "let m_value = \$value" \
                "let m_edge = \$edgetime" "let m_h = \$half" "let m_b = \$span" "let m_tmax = \$cal / $steps"
            lassign $bracket from to
            lappend lines "* $name" {*}[bisection $name $from $to $bisections $trial]
        }
        incr it
    }
    lappend lines ".endc" ".end"
    return [dict create deck [join $lines \n] vdd $vdd trans $trans loads $loads pins $pins kinds $kinds \
        length $length crossing [char::edge_crossing] capacitance_points [char::shared_points $grid [char::grid $corner]]]
}

# CLEAR FROM CLOCK LOW

# Control lines for the clear arc with CLK low, which the deck's arcs take with CLK high. At a slow
# RESET edge the low clock is the slower side state, and the arcs check of signoff takes the slowest.
# Per grid point: RESET released at once, one clock period on the fastest edge raises Q, and RESET
# rises once CLK has fallen. Steps and the window after RESET rises are those of the deck's arcs.
proc ::seq::clear_from_low {run} {
    variable settle
    variable steps
    set vdd [dict get $run vdd]
    set loads [dict get $run loads]
    set clear [dict get $run pins clear]
    set output [dict get $run pins output]
    set half [char::number [expr {$vdd / 2.0}]]
    set low [char::number [expr {0.2 * $vdd}]]
    set high [char::number [expr {0.8 * $vdd}]]
    set load_min [lindex $loads 0]
    set load_max [lindex $loads end]
    set length [dict get $run length]

    set lines [list "* clear arc from CLK low" "let m_il = 0" "foreach cl $loads" "  let m_it = 0" "  foreach tr [dict get $run trans]"]
    set fastest [lindex [dict get $run trans] 0]
    lappend lines "    let m_s = \$cal * (\$cl + $load_min) / ($load_max + $load_min)" "    let m_h = \$tr * $length + $settle * m_s" \
        "    let m_p = $fastest * $length + $settle * m_s" "    let m_o = \$tr * $length + \$cal" "    let m_tmax = m_s / $steps" \
        "    alterparam cl=\$cl" "    alterparam trc=$fastest" "    alterparam trr=\$tr"
    foreach line [timing {m_o+m_p m_o+2*m_p} {m_tmax m_o+3*m_p} m_o+3*m_p+2*m_h] { lappend lines "    $line" }
    lappend lines "    reset" "    let m_a3 = m_o + 3 * m_p" "    let m_a4 = m_a3 + m_h" "    let m_tstop = m_a4 + 2 * m_tmax" \
        "    tran \$&m_tmax \$&m_tstop 0 \$&m_tmax" \
        "    meas tran m_d3 trig v($clear) val=$half rise=1 targ v($output) val=$half fall=1" \
        "    meas tran m_s3 trig v($output) val=$high fall=1 targ v($output) val=$low fall=1" \
        "    meas tran m_y3 find v($output) at=\$&m_a3" "    meas tran m_y4 find v($output) at=\$&m_a4" \
        "    echo \"clear_low \$&m_it \$&m_il \$&m_d3 \$&m_s3 \$&m_y3 \$&m_y4\"" "    destroy all" \
        "    let m_it = m_it + 1" "  end" "  let m_il = m_il + 1" "end"
    return $lines
}

# The record's clear arcs, each point the slower of CLK high (the deck's) and CLK low (OUT's
# clear_low lines), with its own transition.
proc ::seq::slower_clear {record out} {
    variable settled
    set vdd [dict get $record vdd]
    set found [dict create]
    foreach line [split $out \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "clear_low"} continue
        if {[llength $words] != 7} { error "seq: garbled line '$line'" }
        foreach x [lrange $words 1 end] { char::check_number $x "a figure of '$line'" }
        lassign [lrange $words 1 end] it il delay slew before after
        set it [format %d $it]
        set il [format %d $il]
        if {$before < (1 - $settled) * $vdd || $after > $settled * $vdd} {
            error "seq: clear from CLK low at point $it $il: Q is at [format %.4f $before] V before RESET rises and [format %.4f $after] V half a period after"
        }
        dict set found $it $il [list $delay $slew]
    }
    set arcs {}
    foreach arc [dict get $record arcs] {
        lassign $arc pin output type it il edge delay slew energy
        if {$type eq "clear"} {
            if {![dict exists $found $it $il]} { error "seq: no clear arc from CLK low at point $it $il" }
            lassign [dict get $found $it $il] low_delay low_slew
            if {$low_delay > $delay} { set arc [list $pin $output $type $it $il $edge $low_delay $low_slew $energy] }
        }
        lappend arcs $arc
    }
    dict set record arcs $arcs
    return $record
}

# FAILURE EDGE

# Control lines that bisect for the slowest clock edge at which the flop still toggles exactly once
# a cycle, between the largest grid transition, which must pass, and FAILURE_SPAN times it, which
# must fail. Each trial releases RESET at once on the fastest edge and runs three clock cycles from
# Q low on the smallest load. Q must stand within the settled share of its rail at the start of
# every later clock edge and at the end (high, high, low, low, high, high) and cross its midpoint
# three times, so a flop that toggles on both edges, not at all, or glitches fails. The lines run in
# the characterisation's session, after the constraints, and read its calibration.
proc ::seq::failure_search {run} {
    variable settle
    variable steps
    variable settled
    variable failure_span
    variable failure_halvings
    set vdd [dict get $run vdd]
    set trans [dict get $run trans]
    set output [dict get $run pins output]
    set half [char::number [expr {$vdd / 2.0}]]
    set near_low [char::number [expr {$settled * $vdd}]]
    set near_high [char::number [expr {(1 - $settled) * $vdd}]]
    set length [dict get $run length]

    set trial [list "alterparam cl=[lindex [dict get $run loads] 0]" "alterparam trc=\$&m_x" "alterparam trr=[lindex $trans 0]" \
        "let m_edge = m_x * $length" "let m_h = m_edge + $settle * \$cal" "let m_tmax = (m_edge + \$cal) / $steps"]
    lappend trial {*}[timing {m_h 2*m_h 3*m_h 4*m_h 5*m_h 6*m_h} {m_tmax} "8*m_h"]
    lappend trial "reset" "let m_end = 7 * m_h + 2 * m_tmax" "tran \$&m_tmax \$&m_end 0 \$&m_tmax"
    set checks {}
    foreach count {2 3 4 5 6 7} level {high high low low high high} {
        lappend trial "let m_at = $count * m_h" "meas tran m_y$count find v($output) at=\$&m_at"
        lappend checks [expr {$level eq "high" ? "(m_y$count gt $near_high)" : "(m_y$count lt $near_low)"}]
    }
    lappend trial "let m_above = v($output) gt $half" "let m_n = length(time)" \
        "let m_crossings = mean(abs(m_above\[1,m_n-1\] - m_above\[0,m_n-2\])) * (m_n - 1)" \
        "let m_ok = [join $checks { and }] and (abs(m_crossings - 3) lt 0.5)" "let m_value = m_x"
    # back to the const plot, carrying the verdict
    lappend trial "set ok = \"\$&m_ok\"" "set value = \"\$&m_value\"" "destroy all" "let m_ok = \$ok" "let m_value = \$value"

    set largest [lindex $trans end]
    set lines [list "* failure edge: $failure_halvings halvings of the clock transition from [char::number $largest] s to $failure_span times it"]
    lappend lines {*}[bisection "failure [dict get $run pins clock]" $largest [char::number [expr {$failure_span * $largest}]] $failure_halvings $trial]
    return $lines
}

# the deck of a run with control lines added at the end of its control block
proc ::seq::session {deck lines} {
    set at [string last "\n.endc\n" $deck]
    if {$at < 0} { error "seq: the deck has no .endc line" }
    return "[string range $deck 0 $at][join $lines \n][string range $deck $at end]"
}

# The failure search's ends from the session's output: a dict pin pass fail, the slowest clock
# transition that worked and the fastest that failed (s).
proc ::seq::failure_edge {out clock} {
    set found {}
    foreach line [split $out \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] ne "bisect failure"} continue
        if {[llength $words] != 7 || [lindex $words 2] ne $clock} { error "seq: garbled line '$line'" }
        lappend found [lrange $words 3 end]
    }
    if {[llength $found] != 1} { error "seq: [llength $found] failure searches of $clock in the output, want 1" }
    lassign [lindex $found 0] ok_low ok_high pass fail
    foreach x [list $ok_low $ok_high $pass $fail] { char::check_number $x "a figure of the failure search" }
    if {$ok_low != 0 && $ok_low != 1 || $ok_high != 0 && $ok_high != 1} { error "seq: the failure search's verdicts are $ok_low and $ok_high, not 0 or 1" }
    if {!$ok_low} { error "seq: the flop fails at its largest grid transition, so the grid runs past its failure edge" }
    if {$ok_high} { error "seq: the flop still works at the failure search's slowest edge, [char::number $pass] s" }
    if {!(0 < $pass && $pass < $fail && $fail < Inf)} { error "seq: the failure search's working edge $pass s does not lie below its failing edge $fail s" }
    return [dict create pin $clock pass $pass fail $fail]
}

# Design rules: every input to the largest transition, the clock also the guard below its failure
# edge, the output to the largest load.
proc ::seq::limits {record failure} {
    set largest [lindex [dict get $record trans] end]
    set clock [dict get $failure pin]
    set guarded [expr {(1 - $liberty::clock_guard) * [dict get $failure pass]}]
    set limits [char::limits [dict get $record inputs] [dict get $record outputs] [dict get $record trans] [dict get $record loads]]
    dict set limits max_transition $clock [char::number [expr {min($largest, $guarded)}]]
    return $limits
}

# REDUCTION

# of several bisections' ends, the one with the longest passing value
proc ::seq::longest {ends} {
    if {![llength $ends]} { error "seq: no bisection to choose from" }
    set result [lindex $ends 0]
    foreach entry [lrange $ends 1 end] {
        if {[dict get $entry pass] > [dict get $result pass]} { set result $entry }
    }
    return $result
}

# Whether the value V, with the failing trial at FAIL, fails MARGIN short of it: V less the larger
# of MARGIN x |V| and FLOOR lies at or below FAIL. A pulse without a failing trial passes at its
# shortest and has no such point.
proc ::seq::fails_short {value fail margin floor} {
    if {$fail eq "none"} { return 1 }
    set short [expr {$value - max($margin * abs($value), $floor)}]
    return [expr {$short <= $fail}]
}

proc ::seq::reduce {cell corner info run out} {
    variable settled
    variable margin
    set vdd [dict get $run vdd]
    set trans [dict get $run trans]
    set loads [dict get $run loads]
    set pins [dict get $run pins]
    set clock [dict get $pins clock]
    set clear [dict get $pins clear]
    set output [dict get $pins output]

    # echoed lines
    set points [dict create]
    set bisected [dict create]
    set leak {}
    foreach line [split $out \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            leak {
                if {[llength $words] != 5} { error "seq: garbled line '$line'" }
                foreach x [lrange $words 1 end] { char::check_number $x "leakage" }
                set leak [lrange $words 1 end]
            }
            pt {
                if {[llength $words] != 21} { error "seq: garbled line '$line'" }
                foreach x [lrange $words 1 end] { char::check_number $x "a figure of '$line'" }
                dict set points [format %d [lindex $words 1]] [format %d [lindex $words 2]] [lrange $words 3 end]
            }
            bisect {
                if {[llength $words] != 7} { error "seq: garbled line '$line'" }
                dict set bisected [lindex $words 1] [lindex $words 2] [lrange $words 3 end]
            }
        }
    }
    if {![llength $leak]} { error "seq: no leakage line in the output" }

    # leakage per state of Q, the mean over the clock's two levels
    lassign $leak high_clock_high high_clock_low low_clock_high low_clock_low
    set leakage [dict create]
    dict set leakage !$output [expr {-($low_clock_high + $low_clock_low) / 2 * $vdd}]
    dict set leakage $output [expr {-($high_clock_high + $high_clock_low) / 2 * $vdd}]
    set leak_low [dict get $leakage !$output]
    set leak_high [dict get $leakage $output]

    # arcs
    set arcs {}
    set clock_caps {rise {} fall {}}
    set clear_caps {rise {} fall {}}
    set least_delay ""
    for {set il 0} {$il < [llength $loads]} {incr il} {
        set load [lindex $loads $il]
        for {set it 0} {$it < [llength $trans]} {incr it} {
            if {![dict exists $points $it $il]} { error "seq: no arc point $it $il" }
            lassign [dict get $points $it $il] d1 s1 d2 s2 d3 s3 e1 e2 y1 y2 y3 y4 origin half \
                clock_charge1 clock_charge2 reset_charge1 reset_charge2
            foreach {level rail count} [list $y1 $vdd 2 $y2 0 4 $y3 $vdd 6 $y4 0 7] {
                if {abs($level - $rail) > $settled * $vdd} {
                    error "seq: point $it $il: $output is at [format %.4f $level] V at [format %.3g [expr {$origin + $count * $half}]] s, not settled to $rail V; the half period is short"
                }
            }
            set crossing [expr {[lindex $trans $it] * [dict get $run crossing]}]
            set first [expr {$origin + $half}]
            set second [expr {$origin + 3 * $half}]
            set energy_rise [char::energy $vdd [expr {-$e1}] $leak_low $leak_high $first [expr {$first + $crossing}] [expr {$first + $half}] $load]
            set energy_fall [char::energy $vdd [expr {-$e2}] $leak_high $leak_low $second [expr {$second + $crossing}] [expr {$second + $half}] 0]
            lappend arcs [list $clock $output rising_edge $it $il rise $d1 $s1 $energy_rise]
            lappend arcs [list $clock $output rising_edge $it $il fall $d2 $s2 $energy_fall]
            lappend arcs [list $clear $output clear $it $il fall $d3 $s3 0]

            # pin charge to its own 50% crossing, over half the swing, on the shared transitions
            if {$it in [dict get $run capacitance_points]} {
                dict lappend clock_caps rise [expr {-$clock_charge1 / ($vdd / 2.0)}]
                dict lappend clock_caps fall [expr {$clock_charge2 / ($vdd / 2.0)}]
                dict lappend clear_caps fall [expr {$reset_charge1 / ($vdd / 2.0)}]
                dict lappend clear_caps rise [expr {-$reset_charge2 / ($vdd / 2.0)}]
            }
            foreach delay [list $d1 $d2] {
                if {$least_delay eq "" || $delay < $least_delay} { set least_delay $delay }
            }
        }
    }
    set caps [dict create]
    foreach {pin charges} [list $clock $clock_caps $clear $clear_caps] {
        dict set caps $pin [dict create rise [char::mean [dict get $charges rise]] fall [char::mean [dict get $charges fall]]]
    }

    # constraints, the longer of their trials, each failing 30% short of its value
    set constraints {}
    dict for {kind entry} [dict get $run kinds] {
        for {set it 0} {$it < [llength $trans]} {incr it} {
            set found {}
            foreach trial [dict get $entry trials] {
                if {![dict exists $bisected $trial $it]} { error "seq: no bisection of $trial at transition $it" }
                lappend found [bracket "$trial $it" {*}[dict get $bisected $trial $it] [string match pulse_* $kind]]
            }
            set ends [longest $found]
            set value [dict get $ends pass]
            set fail [dict get $ends fail]
            if {![fails_short $value $fail $margin [expr {0.1 * $least_delay}]]} {
                error "seq: $kind at transition $it: [char::number $value] s passes and [char::number $fail] s fails, so the value does not fail [expr {round($margin * 100)}]% short of it"
            }
            lappend constraints [list $kind [dict get $entry pin] [dict get $entry related] [dict get $entry edge] $it $value $fail]
        }
    }

    return [dict create cell $cell corner $corner vdd $vdd inputs [list $clock $clear] outputs [list $output] \
        functions [dict create $output IQ] flop [list IQ IQN !IQ $clock $clear] trans $trans loads $loads \
        leakage $leakage caps $caps arcs $arcs constraints $constraints]
}

# RECORD

proc ::seq::record_text {record seconds} {
    set lines {}
    lappend lines "# generated by tclsh char/seq.tcl [dict get $record cell] [dict get $record corner]: record in SI units (s, F, V, W, J)"
    lappend lines "cell\t[dict get $record cell]" "corner\t[dict get $record corner]" "vdd\t[dict get $record vdd]"
    lappend lines "inputs\t[join [dict get $record inputs] { }]" "outputs\t[join [dict get $record outputs] { }]"
    dict for {output function} [dict get $record functions] { lappend lines "function\t$output\t$function" }
    lappend lines "flop\t[join [dict get $record flop] \t]"
    lappend lines "trans\t[join [dict get $record trans] { }]" "loads\t[join [dict get $record loads] { }]"
    dict for {when value} [dict get $record leakage] { lappend lines "leakage\t$when\t[char::number $value]" }
    dict for {pin cap} [dict get $record caps] { lappend lines "capacitance\t$pin\t[char::number [dict get $cap rise]]\t[char::number [dict get $cap fall]]" }
    set failure [dict get $record failure]
    lappend lines "# failure\tclock\tslowest working edge\tfastest failing edge"
    lappend lines "failure\t[dict get $failure pin]\t[char::number [dict get $failure pass]]\t[char::number [dict get $failure fail]]"
    lappend lines {*}[char::limit_lines [dict get $record limits]]
    lappend lines "# arc\tpin\toutput\ttiming type\ttrans index\tload index\tedge\tdelay\ttransition\tinternal energy"
    foreach arc [dict get $record arcs] {
        lassign $arc pin output type it il edge delay slew energy
        lappend lines [join [list arc $pin $output $type $it $il $edge [char::number $delay] [char::number $slew] [char::number $energy]] \t]
    }
    lappend lines "# constraint\tkind\tpin\trelated pin\tedge\ttrans index\tvalue (passes)\tfailing trial"
    foreach constraint [dict get $record constraints] {
        lassign $constraint kind pin related edge it value fail
        set fail [expr {$fail eq "none" ? "none" : [char::number $fail]}]
        lappend lines [join [list constraint $kind $pin $related $edge $it [char::number $value] $fail] \t]
    }
    lappend lines "seconds\t$seconds"
    return "[join $lines \n]\n"
}

# COMMAND LINE

proc ::seq::main {arguments} {
    variable root
    if {[llength $arguments] < 2 || [llength $arguments] > 3} { error "usage: tclsh char/seq.tcl CELL CORNER ?NETLIST?" }
    lassign $arguments cell corner netlist
    if {$netlist eq ""} { set netlist [file join build extracted $cell.spice] }
    set info [cells::cell $cell]
    set folder [file join $root build char $corner $cell]
    set path [file join $root $netlist]
    if {[file pathtype $netlist] eq "absolute"} { set path $netlist }
    set ports [char::ports $path $cell]
    set run [deck $cell $corner $info $ports [char::relative $path $folder] [char::grid $corner $cell]]

    set start [clock milliseconds]
    set out [sim::run [session [dict get $run deck] [concat [clear_from_low $run] [failure_search $run]]] $folder 7200]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    set record [slower_clear [reduce $cell $corner $info $run $out] $out]
    dict set record failure [failure_edge $out [dict get $run pins clock]]
    dict set record limits [limits $record [dict get $record failure]]
    set record_path [file join $root build char $corner $cell.tsv]
    liberty::write_file $record_path [record_text $record $seconds]
    liberty::write_file [file join $root build char $corner $cell.lib] [liberty::seq_cell_group [liberty::read_seq_record $record_path]]
    puts "seq: $cell $corner: $seconds s in one ngspice session, netlist $netlist"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::seq::main $argv} message]} { puts stderr $message; exit 1 }
}
