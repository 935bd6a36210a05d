namespace eval ::liberty {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here ..]]
    variable delay_template pts_delay
    variable energy_template pts_energy
    variable constraint_template pts_constraint
    # The Verilog specify delays are the table entries at this point, counted from 0. At tt it is a
    # 500 ns transition, the grid value nearest the fall transition of pts_inv_std at fan-out 1
    # (0.54 us), and a 15 fF load, fan-out 3 of pts_inv_std. Neither index is at the edge of its table.
    variable verilog_point {1 1}
    # A clock pin's max_transition lies at least this share below the slowest clock edge at which its
    # flop still toggled once a cycle. That edge is found with the stated input edge on the nominal
    # netlist, while a real driver's edge has its own shape and every device its own mismatch.
    variable clock_guard 0.2
}
source [file join $::liberty::root sim sim.tcl]
source [file join $::liberty::root sim cells.tcl]
source [file join $::liberty::here grid.tcl]
source [file join $::liberty::here waveform.tcl]

proc ::liberty::number {x what} {
    if {![sim::is_number $x]} { error "liberty: $what is not a number: '$x'" }
    return $x
}

proc ::liberty::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.part $path
}

# RECORD

# every line of a record but blanks and comments: where, key, tab-separated fields
proc ::liberty::record_lines {path} {
    set result {}
    set line_number 0
    foreach line [split [sim::read_text $path] \n] {
        incr line_number
        if {$line eq "" || [string match #* $line]} continue
        set fields [split $line \t]
        lappend result "$path line $line_number" [lindex $fields 0] $fields
    }
    return $result
}

# the lines every record shares; 0 for a key that is not one of them
proc ::liberty::common_field {record_name key fields where} {
    upvar 1 $record_name record
    switch -- $key {
        cell - corner {
            if {[llength $fields] != 2} { error "liberty: $where: garbled $key" }
            dict set record $key [lindex $fields 1]
        }
        vdd {
            if {[llength $fields] != 2} { error "liberty: $where: garbled vdd" }
            dict set record vdd [number [lindex $fields 1] "$where: vdd"]
        }
        inputs - outputs { dict set record $key [lindex $fields 1] }
        trans - loads {
            set values [lindex $fields 1]
            if {[llength $fields] != 2 || ![llength $values]} { error "liberty: $where: garbled $key" }
            foreach x $values { number $x "$where: $key" }
            dict set record $key $values
        }
        function {
            if {[llength $fields] != 3} { error "liberty: $where: garbled function" }
            dict set record functions [lindex $fields 1] [lindex $fields 2]
        }
        leakage {
            if {[llength $fields] != 3} { error "liberty: $where: garbled leakage" }
            dict set record leakage [lindex $fields 1] [number [lindex $fields 2] "$where: leakage"]
        }
        capacitance {
            if {[llength $fields] != 4} { error "liberty: $where: garbled capacitance" }
            dict set record caps [lindex $fields 1] [dict create \
                rise [number [lindex $fields 2] "$where: capacitance"] fall [number [lindex $fields 3] "$where: capacitance"]]
        }
        max_transition - max_capacitance {
            if {[llength $fields] != 3} { error "liberty: $where: garbled $key" }
            set value [number [lindex $fields 2] "$where: $key"]
            if {!($value > 0 && $value < Inf)} { error "liberty: $where: $key $value is not a positive number" }
            dict set record limits $key [lindex $fields 1] $value
        }
        default { return 0 }
    }
    return 1
}

proc ::liberty::read_record {path} {
    set record [dict create arcs {} functions {} leakage {} caps {} limits {}]
    set seen {}
    foreach {where key fields} [record_lines $path] {
        switch -- $key {
            arc {
                if {[llength $fields] != 10} { error "liberty: $where: garbled arc line" }
                lassign $fields - pin out sense it il edge delay slew energy
                if {$sense ni {positive_unate negative_unate non_unate}} { error "liberty: $where: garbled sense $sense" }
                if {$edge ni {rise fall}} { error "liberty: $where: garbled edge $edge" }
                if {![string is digit -strict $it] || ![string is digit -strict $il]} { error "liberty: $where: garbled index" }
                foreach x [list $delay $slew $energy] { number $x "$where: arc figure" }
                if {$slew <= 0} { error "liberty: $where: transition $slew s is not positive" }
                set arc [list $pin $out]
                dict set record arcs $arc sense $sense
                dict set record arcs $arc grid $it $il $edge [dict create delay $delay slew $slew energy $energy]
            }
            seconds { }
            default {
                if {![common_field record $key $fields $where]} { error "liberty: $where: unknown line '$key'" }
            }
        }
        lappend seen $key
    }
    foreach key {cell corner vdd inputs outputs trans loads function leakage capacitance max_transition max_capacitance arc} {
        if {$key ni $seen} { error "liberty: $path has no $key" }
    }

    # every table full, every pin with a capacitance, every state with a leakage
    dict for {arc entry} [dict get $record arcs] {
        for {set it 0} {$it < [llength [dict get $record trans]]} {incr it} {
            for {set il 0} {$il < [llength [dict get $record loads]]} {incr il} {
                foreach edge {rise fall} {
                    if {![dict exists $entry grid $it $il $edge]} { error "liberty: $path: arc $arc lacks $edge at point $it $il" }
                }
            }
        }
    }
    foreach pin [dict get $record inputs] {
        if {![dict exists $record caps $pin]} { error "liberty: $path: input $pin has no capacitance" }
    }
    foreach output [dict get $record outputs] {
        if {![dict exists $record functions $output]} { error "liberty: $path: output $output has no function" }
    }
    set states [dict size [dict get $record leakage]]
    set want [expr {1 << [llength [dict get $record inputs]]}]
    if {$states != $want} { error "liberty: $path: $states leakage states, want $want" }
    limit_pins $record $path
    return $record
}

# DESIGN RULES

# every input with a max_transition and every output with a max_capacitance, and no other pin
proc ::liberty::limit_pins {record path} {
    foreach {key pins} [list max_transition [dict get $record inputs] max_capacitance [dict get $record outputs]] {
        foreach pin $pins {
            if {![dict exists $record limits $key $pin]} { error "liberty: $path: $pin has no $key" }
        }
        foreach pin [dict keys [dict get $record limits $key]] {
            if {$pin ni $pins} { error "liberty: $path: $key of $pin, which is no [expr {$key eq "max_transition" ? "input" : "output"}]" }
        }
    }
}

# Every limit lies within its characterised range, and a clock's at least the guard below the slowest
# edge at which its flop still worked.
proc ::liberty::check_limits {record} {
    variable clock_guard
    set cell [dict get $record cell]
    foreach {key index unit scale} [list max_transition trans ns 1e9 max_capacitance loads fF 1e15] {
        set low [lindex [dict get $record $index] 0]
        set high [lindex [dict get $record $index] end]
        dict for {pin value} [dict get $record limits $key] {
            if {$value < $low || $value > $high} {
                error "liberty: $cell: $key of $pin, [format_value [expr {$value * $scale}]] $unit, lies outside the characterised [format_value [expr {$low * $scale}]] to [format_value [expr {$high * $scale}]] $unit"
            }
        }
    }
    if {[dict exists $record failure]} {
        set clock [dict get $record failure pin]
        set bound [expr {(1 - $clock_guard) * [dict get $record failure pass]}]
        set value [dict get $record limits max_transition $clock]
        if {$value > $bound * (1 + 1e-6)} {
            error "liberty: $cell: max_transition of $clock, [format_value [expr {$value * 1e9}]] ns, exceeds [expr {round($clock_guard * 100)}]% below the slowest working clock edge, [format_value [expr {$bound * 1e9}]] ns"
        }
    }
}

proc ::liberty::max_transition {record pin} {
    return "    max_transition : [format_value [expr {[dict get $record limits max_transition $pin] * 1e9}]];\n"
}

proc ::liberty::max_capacitance {record pin} {
    return "    max_capacitance : [format_value [expr {[dict get $record limits max_capacitance $pin] * 1e15}]];\n"
}

# WRITER

proc ::liberty::format_value {x} { return [format %.5g $x] }

proc ::liberty::quoted_list {values} { return "\"[join $values {, }]\"" }

# values are rows of index_1 (transition), each across index_2 (load)
proc ::liberty::table {indent name template record arc key edge scale} {
    set trans {}
    foreach x [dict get $record trans] { lappend trans [format_value [expr {$x * 1e9}]] }
    set loads {}
    foreach x [dict get $record loads] { lappend loads [format_value [expr {$x * 1e15}]] }
    set rows {}
    for {set it 0} {$it < [llength $trans]} {incr it} {
        set row {}
        for {set il 0} {$il < [llength $loads]} {incr il} {
            lappend row [format_value [expr {[dict get $arc grid $it $il $edge $key] * $scale}]]
        }
        lappend rows [quoted_list $row]
    }
    set pad [string repeat " " $indent]
    set text "$pad$name ($template) \{\n"
    append text "$pad  index_1 ([quoted_list $trans]);\n"
    append text "$pad  index_2 ([quoted_list $loads]);\n"
    append text "$pad  values ([join $rows ", \\\n$pad          "]);\n"
    append text "$pad\}\n"
    return $text
}

# cell group without area, which library adds from the LEF
proc ::liberty::cell_group {record} {
    variable delay_template
    variable energy_template
    set cell [dict get $record cell]
    check_limits $record
    set text "cell ($cell) \{\n"

    # leakage in pW, the cell's the mean over equally likely states
    set sum 0.0
    dict for {when value} [dict get $record leakage] { set sum [expr {$sum + $value}] }
    append text "  cell_leakage_power : [format_value [expr {$sum / [dict size [dict get $record leakage]] * 1e12}]];\n"
    dict for {when value} [dict get $record leakage] {
        append text "  leakage_power () \{\n    when : \"$when\";\n    value : [format_value [expr {$value * 1e12}]];\n    related_pg_pin : VDD;\n  \}\n"
    }
    append text "  pg_pin (VDD) \{\n    pg_type : primary_power;\n    voltage_name : \"VDD\";\n  \}\n"
    append text "  pg_pin (VSS) \{\n    pg_type : primary_ground;\n    voltage_name : \"VSS\";\n  \}\n"

    # inputs in fF
    foreach pin [dict get $record inputs] {
        set rise [expr {[dict get $record caps $pin rise] * 1e15}]
        set fall [expr {[dict get $record caps $pin fall] * 1e15}]
        append text "  pin ($pin) \{\n    direction : input;\n    related_power_pin : VDD;\n    related_ground_pin : VSS;\n"
        append text "    capacitance : [format_value [expr {($rise + $fall) / 2}]];\n    rise_capacitance : [format_value $rise];\n    fall_capacitance : [format_value $fall];\n"
        append text "[max_transition $record $pin]  \}\n"
    }

    # outputs: delays in ns, energies in fJ
    foreach output [dict get $record outputs] {
        append text "  pin ($output) \{\n    direction : output;\n    function : \"[dict get $record functions $output]\";\n"
        append text "    related_power_pin : VDD;\n    related_ground_pin : VSS;\n[max_capacitance $record $output]"
        set found 0
        dict for {key arc} [dict get $record arcs] {
            lassign $key pin out
            if {$out ne $output} continue
            incr found
            append text "    timing () \{\n      related_pin : \"$pin\";\n      timing_sense : [dict get $arc sense];\n      timing_type : combinational;\n"
            append text [table 6 cell_rise $delay_template $record $arc delay rise 1e9]
            append text [table 6 rise_transition $delay_template $record $arc slew rise 1e9]
            append text [table 6 cell_fall $delay_template $record $arc delay fall 1e9]
            append text [table 6 fall_transition $delay_template $record $arc slew fall 1e9]
            append text "    \}\n"
            append text "    internal_power () \{\n      related_pin : \"$pin\";\n"
            append text [table 6 rise_power $energy_template $record $arc energy rise 1e15]
            append text [table 6 fall_power $energy_template $record $arc energy fall 1e15]
            append text "    \}\n"
        }
        if {!$found} { error "liberty: $cell: output $output has no arc" }
        append text "  \}\n"
    }
    append text "\}\n"
    return $text
}

# SEQUENTIAL RECORD

# The record that char/seq.tcl writes for a flop with a clear.
proc ::liberty::read_seq_record {path} {
    set record [dict create arcs {} functions {} leakage {} caps {} constraints {} limits {}]
    set seen {}
    foreach {where key fields} [record_lines $path] {
        switch -- $key {
            flop {
                if {[llength $fields] != 6} { error "liberty: $where: garbled flop" }
                dict set record flop [dict create state [lindex $fields 1] inverted [lindex $fields 2] \
                    next_state [lindex $fields 3] clocked_on [lindex $fields 4] clear [lindex $fields 5]]
            }
            arc {
                if {[llength $fields] != 10} { error "liberty: $where: garbled arc line" }
                lassign $fields - pin out type it il edge delay slew energy
                if {$type ni {rising_edge clear}} { error "liberty: $where: garbled timing type $type" }
                if {$edge ni {rise fall} || ($type eq "clear" && $edge ne "fall")} { error "liberty: $where: garbled edge $edge" }
                if {![string is digit -strict $it] || ![string is digit -strict $il]} { error "liberty: $where: garbled index" }
                foreach x [list $delay $slew $energy] { number $x "$where: arc figure" }
                if {$slew <= 0} { error "liberty: $where: transition $slew s is not positive" }
                dict set record arcs [list $pin $out $type] grid $it $il $edge [dict create delay $delay slew $slew energy $energy]
            }
            constraint {
                if {[llength $fields] != 8} { error "liberty: $where: garbled constraint" }
                lassign $fields - kind pin related edge it value fail
                if {$kind ni {recovery removal pulse_clock_high pulse_clock_low pulse_reset_high}} { error "liberty: $where: garbled constraint kind $kind" }
                if {$edge ni {rise fall}} { error "liberty: $where: garbled edge $edge" }
                if {![string is digit -strict $it]} { error "liberty: $where: garbled index" }
                number $value "$where: constraint value"
                if {$fail ne "none"} { number $fail "$where: failing trial" }
                dict set record constraints $kind pin $pin
                dict set record constraints $kind related $related
                dict set record constraints $kind edge $edge
                dict set record constraints $kind values $it $value
            }
            failure {
                if {[llength $fields] != 4} { error "liberty: $where: garbled failure" }
                lassign $fields - pin pass fail
                foreach x [list $pass $fail] { number $x "$where: failure edge" }
                if {!(0 < $pass && $pass < $fail && $fail < Inf)} { error "liberty: $where: the working edge $pass s does not lie below the failing edge $fail s" }
                dict set record failure [dict create pin $pin pass $pass fail $fail]
            }
            seconds { }
            default {
                if {![common_field record $key $fields $where]} { error "liberty: $where: unknown line '$key'" }
            }
        }
        lappend seen $key
    }
    foreach key {cell corner vdd inputs outputs trans loads function flop leakage capacitance max_transition max_capacitance failure arc constraint} {
        if {$key ni $seen} { error "liberty: $path has no $key" }
    }

    # every table full, every pin with a capacitance, both states with a leakage
    set flop [dict get $record flop]
    set output [lindex [dict get $record outputs] 0]
    set count_trans [llength [dict get $record trans]]
    foreach {type edges} {rising_edge {rise fall} clear fall} {
        set pin [dict get $flop [expr {$type eq "clear" ? "clear" : "clocked_on"}]]
        if {![dict exists $record arcs [list $pin $output $type]]} { error "liberty: $path has no $type arc from $pin to $output" }
        set entry [dict get $record arcs [list $pin $output $type]]
        for {set it 0} {$it < $count_trans} {incr it} {
            for {set il 0} {$il < [llength [dict get $record loads]]} {incr il} {
                foreach edge $edges {
                    if {![dict exists $entry grid $it $il $edge]} { error "liberty: $path: $type arc lacks $edge at point $it $il" }
                }
            }
        }
    }
    foreach kind {recovery removal pulse_clock_high pulse_clock_low pulse_reset_high} {
        if {![dict exists $record constraints $kind]} { error "liberty: $path has no $kind constraint" }
        for {set it 0} {$it < $count_trans} {incr it} {
            if {![dict exists $record constraints $kind values $it]} { error "liberty: $path: $kind lacks transition $it" }
        }
    }
    foreach pin [dict get $record inputs] {
        if {![dict exists $record caps $pin]} { error "liberty: $path: input $pin has no capacitance" }
    }
    foreach when [list !$output $output] {
        if {![dict exists $record leakage $when]} { error "liberty: $path: no leakage for state $when" }
    }
    if {[dict size [dict get $record leakage]] != 2} { error "liberty: $path: [dict size [dict get $record leakage]] leakage states, want 2" }
    limit_pins $record $path
    if {[dict get $record failure pin] ne [dict get $flop clocked_on]} {
        error "liberty: $path: the failure edge is of [dict get $record failure pin], not of the clock [dict get $flop clocked_on]"
    }
    return $record
}

# one constraint table over the related pin's transition, in ns
proc ::liberty::constraint_table {indent name record kind} {
    variable constraint_template
    set trans {}
    foreach x [dict get $record trans] { lappend trans [format_value [expr {$x * 1e9}]] }
    set row {}
    for {set it 0} {$it < [llength $trans]} {incr it} {
        lappend row [format_value [expr {[dict get $record constraints $kind values $it] * 1e9}]]
    }
    set pad [string repeat " " $indent]
    return "$pad$name ($constraint_template) \{\n$pad  index_1 ([quoted_list $trans]);\n$pad  values ([quoted_list $row]);\n$pad\}\n"
}

proc ::liberty::input_pin {record pin extra} {
    set rise [expr {[dict get $record caps $pin rise] * 1e15}]
    set fall [expr {[dict get $record caps $pin fall] * 1e15}]
    set text "  pin ($pin) \{\n    direction : input;\n$extra    related_power_pin : VDD;\n    related_ground_pin : VSS;\n"
    append text "    capacitance : [format_value [expr {($rise + $fall) / 2}]];\n    rise_capacitance : [format_value $rise];\n    fall_capacitance : [format_value $fall];\n"
    append text [max_transition $record $pin]
    return $text
}

proc ::liberty::constraint_group {record related type tables} {
    set text "    timing () \{\n      related_pin : \"$related\";\n      timing_type : $type;\n"
    foreach {name kind} $tables { append text [constraint_table 6 $name $record $kind] }
    append text "    \}\n"
    return $text
}

# cell group of a flop with a clear, without area
proc ::liberty::seq_cell_group {record} {
    variable delay_template
    variable energy_template
    set cell [dict get $record cell]
    set flop [dict get $record flop]
    set clock [dict get $flop clocked_on]
    set clear [dict get $flop clear]
    set output [lindex [dict get $record outputs] 0]
    check_limits $record
    set text "cell ($cell) \{\n"
    append text "  /* Constraints are bisected in ngspice on the smallest load, both pins at the index_1 transition,\n"
    append text "   * and taken between 50% crossings. Each value is the shortest trial that worked, and a trial that\n"
    append text "   * failed lies less than 30% of it (or a tenth of the least CLK-to-Q delay) below it. Recovery:\n"
    append text "   * RESET falls, then CLK rises, and Q must toggle. Removal: CLK rises, then RESET falls, and Q\n"
    append text "   * must stay low. Pulse width: the shortest pulse after which Q has toggled (CLK) or cleared\n"
    append text "   * (RESET). A pulse that works with no plateau is given as its own edge. */\n"

    # leakage in pW per state of Q, the cell's the mean
    set sum 0.0
    dict for {when value} [dict get $record leakage] { set sum [expr {$sum + $value}] }
    append text "  cell_leakage_power : [format_value [expr {$sum / [dict size [dict get $record leakage]] * 1e12}]];\n"
    dict for {when value} [dict get $record leakage] {
        append text "  leakage_power () \{\n    when : \"$when\";\n    value : [format_value [expr {$value * 1e12}]];\n    related_pg_pin : VDD;\n  \}\n"
    }
    append text "  pg_pin (VDD) \{\n    pg_type : primary_power;\n    voltage_name : \"VDD\";\n  \}\n"
    append text "  pg_pin (VSS) \{\n    pg_type : primary_ground;\n    voltage_name : \"VSS\";\n  \}\n"
    append text "  ff ([dict get $flop state], [dict get $flop inverted]) \{\n    next_state : \"[dict get $flop next_state]\";\n"
    append text "    clocked_on : \"$clock\";\n    clear : \"$clear\";\n  \}\n"

    # clock: high and low pulse widths
    append text [input_pin $record $clock "    clock : true;\n"]
    append text [constraint_group $record $clock min_pulse_width {rise_constraint pulse_clock_high fall_constraint pulse_clock_low}]
    append text "  \}\n"

    # clear: recovery and removal on its falling edge, high pulse width
    append text [input_pin $record $clear ""]
    append text [constraint_group $record $clock recovery_rising {fall_constraint recovery}]
    append text [constraint_group $record $clock removal_rising {fall_constraint removal}]
    append text [constraint_group $record $clear min_pulse_width {rise_constraint pulse_reset_high}]
    append text "  \}\n"

    # output: delays in ns, energies in fJ
    append text "  pin ($output) \{\n    direction : output;\n    function : \"[dict get $record functions $output]\";\n"
    append text "    related_power_pin : VDD;\n    related_ground_pin : VSS;\n[max_capacitance $record $output]"
    set edge_arc [dict get $record arcs [list $clock $output rising_edge]]
    append text "    timing () \{\n      related_pin : \"$clock\";\n      timing_type : rising_edge;\n"
    append text [table 6 cell_rise $delay_template $record $edge_arc delay rise 1e9]
    append text [table 6 rise_transition $delay_template $record $edge_arc slew rise 1e9]
    append text [table 6 cell_fall $delay_template $record $edge_arc delay fall 1e9]
    append text [table 6 fall_transition $delay_template $record $edge_arc slew fall 1e9]
    append text "    \}\n"
    # RESET rising makes Q fall, so the clear arc is negative unate.
    set clear_arc [dict get $record arcs [list $clear $output clear]]
    append text "    timing () \{\n      related_pin : \"$clear\";\n      timing_sense : negative_unate;\n      timing_type : clear;\n"
    append text [table 6 cell_fall $delay_template $record $clear_arc delay fall 1e9]
    append text [table 6 fall_transition $delay_template $record $clear_arc slew fall 1e9]
    append text "    \}\n"
    append text "    internal_power () \{\n      related_pin : \"$clock\";\n"
    append text [table 6 rise_power $energy_template $record $edge_arc energy rise 1e15]
    append text [table 6 fall_power $energy_template $record $edge_arc energy fall 1e15]
    append text "    \}\n  \}\n\}\n"
    return $text
}

# SIZE W BY H of the cell's MACRO, in um^2
proc ::liberty::lef_area {path cell} {
    set text [sim::read_text $path]
    if {![regexp "MACRO\\s+$cell\\s(.*?)END\\s+$cell" $text -> body]} { error "liberty: $path has no MACRO $cell" }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} { error "liberty: MACRO $cell in $path has no SIZE" }
    number $width "$path: SIZE width"
    number $height "$path: SIZE height"
    if {$width <= 0 || $height <= 0} { error "liberty: MACRO $cell in $path has SIZE $width BY $height" }
    return [format %.6g [expr {$width * $height}]]
}

# SEQUENTIAL adds the constraint template and names the flop's writer, only where a flop is present.
proc ::liberty::header {corner command {sequential 0}} {
    variable delay_template
    variable energy_template
    variable constraint_template
    variable verilog_point
    variable clock_guard
    set conditions [sim::corner $corner]
    set vdd [dict get $conditions vdd]
    set temp [dict get $conditions temp]
    set grid [char::grid $corner]
    set trans [quoted_list [dict get $grid trans_ns]]
    set loads [quoted_list [dict get $grid load_ff]]
    set name "[dict get $conditions process]_[format %03d [expr {int($temp)}]]C_[string map {. v} [format %.2f $vdd]]"
    lassign $verilog_point row column
    return [string cat \
"/* pts_$corner: subtle-stacks subthreshold slices, corner $corner ([dict get $conditions process], $vdd V, $temp C).
 * Generated by: $command (from build/char/$corner/CELL.lib, written by tclsh char/char.tcl CELL $corner
 * on the netlist of signoff extract, and the area of build/lef/CELL.lef).
 * Thresholds: delay from 50% of the input to 50% of the output; transition from 20% to 80% of the
 * supply (80% to 20% falling). Driver: the \[models\] waveform of signoff/pts.toml, which goes from rail
 * to rail in [format %.4g [char::edge_length]] transitions.
 * Internal energy (rise_power, fall_power, fJ): the energy that VDD gives over the edge, less leakage,
 * less the load's C x VDD^2 where VDD charges the load. Leakage with the configuration's gmin.
 * Design rules: an input's max_transition is its largest characterised transition, and a flop clock's
 * is also at least [expr {round($clock_guard * 100)}]% below the slowest clock edge at which the flop still toggled once a cycle.
 * An output's max_capacitance is its largest characterised load. Tables whose index_1 runs past the
 * templates' belong to the cells of the rings' tap path.
 * Verilog specify delays are the entries at index_1 number [expr {$row + 1}], index_2 number [expr {$column + 1}].[expr {$sequential ? "\n * Flops: build/char/$corner/CELL.lib written by tclsh char/seq.tcl CELL $corner." : ""}] */
library (pts_$corner) \{
  technology (cmos);
  delay_model : table_lookup;
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  current_unit : \"1nA\";
  pulling_resistance_unit : \"1kohm\";
  leakage_power_unit : \"1pW\";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : $vdd;
  nom_temperature : $temp;
  operating_conditions ($name) \{
    process : 1;
    voltage : $vdd;
    temperature : $temp;
  \}
  default_operating_conditions : $name;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDD, $vdd);
  voltage_map (VSS, 0);
  lu_table_template ($delay_template) \{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ($trans);
    index_2 ($loads);
  \}
  power_lut_template ($energy_template) \{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ($trans);
    index_2 ($loads);
  \}
[expr {$sequential ? "  lu_table_template ($constraint_template) \{\n    variable_1 : related_pin_transition;\n    index_1 ($trans);\n  \}\n" : ""}]"]
}

proc ::liberty::library {corner cells fragments lefs command} {
    variable constraint_template
    set texts {}
    set sequential 0
    foreach cell $cells {
        set fragment [sim::read_text [file join $fragments $cell.lib]]
        if {[string first "($constraint_template)" $fragment] >= 0} { set sequential 1 }
        lappend texts $fragment
    }
    set text [header $corner $command $sequential]
    foreach cell $cells fragment $texts {
        set path [file join $fragments $cell.lib]
        if {![regexp "^cell \\($cell\\) \\\{\n" $fragment]} { error "liberty: $path does not start with the cell group of $cell" }
        if {[string index [string trimright $fragment] end] ne "\}"} { error "liberty: $path is cut short" }
        set area [lef_area [file join $lefs $cell.lef] $cell]
        set fragment [string map [list "cell ($cell) \{\n" "cell ($cell) \{\n  area : $area;\n"] $fragment]
        foreach line [split [string trimright $fragment] \n] { append text "  $line\n" }
    }
    # Parse the whole once, so that a garbled fragment fails here and not in signoff.
    parse "$text\}\n"
    append text "\}\n"
    return $text
}

# READER

# group: dict type args attrs children, attrs a list of {name value}
proc ::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^']+|[(){}:;,]} $text]
    set index 0
    set top [parse_body tokens index 1]
    if {[llength [dict get $top children]] != 1} { error "liberty: want one library group" }
    return [lindex [dict get $top children] 0]
}

proc ::liberty::parse_body {tokens_name index_name outer} {
    upvar 1 $tokens_name tokens $index_name index
    set group [dict create attrs {} children {}]
    set count [llength $tokens]
    while {$index < $count} {
        set token [lindex $tokens $index]
        if {$token eq "\}"} {
            if {$outer} { error "liberty: unbalanced '\}'" }
            incr index
            return $group
        }
        set name $token
        incr index
        set next [lindex $tokens $index]
        if {$next eq ":"} {
            incr index
            set value [lindex $tokens $index]
            incr index
            if {[lindex $tokens $index] ne ";"} { error "liberty: attribute $name lacks ';'" }
            incr index
            dict lappend group attrs [list $name [string trim $value \"]]
        } elseif {$next eq "("} {
            incr index
            set arguments {}
            while {$index < $count && [lindex $tokens $index] ne ")"} {
                set argument [lindex $tokens $index]
                if {$argument ne ","} { lappend arguments [string trim $argument \"] }
                incr index
            }
            if {$index >= $count} { error "liberty: '(' of $name is not closed" }
            incr index
            set after [lindex $tokens $index]
            if {$after eq ";"} {
                incr index
                dict lappend group attrs [list $name $arguments]
            } elseif {$after eq "\{"} {
                incr index
                set child [parse_body tokens index 0]
                dict set child type $name
                dict set child args $arguments
                dict lappend group children $child
            } else {
                error "liberty: $name (...) is followed by '$after'"
            }
        } else {
            error "liberty: unexpected '$next' after $name"
        }
    }
    if {!$outer} { error "liberty: a group is not closed" }
    return $group
}

proc ::liberty::children {group type {argument ""}} {
    set result {}
    foreach child [dict get $group children] {
        if {[dict get $child type] eq $type && ($argument eq "" || [lindex [dict get $child args] 0] eq $argument)} { lappend result $child }
    }
    return $result
}

proc ::liberty::attr {group name} {
    foreach attribute [dict get $group attrs] { if {[lindex $attribute 0] eq $name} { return [lindex $attribute 1] } }
    error "liberty: [dict get $group type] has no $name"
}

# rows of index_1, each across index_2
proc ::liberty::values {table} {
    set rows {}
    foreach text [attr $table values] {
        set row {}
        foreach x [split $text ,] {
            set x [string trim $x]
            number $x "a table value"
            lappend row $x
        }
        lappend rows $row
    }
    return $rows
}

# max_transition of a cell's input pin in a parsed library, in the library's time unit
proc ::liberty::pin_max_transition {library cell pin} {
    set groups [children $library cell $cell]
    if {[llength $groups] != 1} { error "liberty: the library has [llength $groups] cells $cell" }
    set pins [children [lindex $groups 0] pin $pin]
    if {[llength $pins] != 1} { error "liberty: $cell has no pin $pin" }
    if {[catch {attr [lindex $pins 0] max_transition} value]} { error "liberty: $cell pin $pin has no max_transition" }
    number $value "max_transition of $cell $pin"
    if {$value <= 0} { error "liberty: max_transition of $cell $pin is $value" }
    return $value
}

# COMMAND LINE

# The whole library, or with STAGE the library of that stage's cells, which the stage's sign-off run
# reads, because signoff judges every cell of the libraries it is given.
proc ::liberty::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} { error "usage: tclsh char/liberty.tcl CORNER ?STAGE?" }
    lassign $arguments corner stage
    if {$stage eq ""} {
        set cells [cells::of_stage all "" liberty]
        set name pts_$corner.lib
    } else {
        set cells [cells::of_stage $stage "" liberty]
        set name pts_${stage}_$corner.lib
    }
    if {![llength $cells]} { error "liberty: stage $stage has no cell with Liberty" }
    set text [library $corner $cells [file join $root build char $corner] [file join $root build lef] [string trim "tclsh char/liberty.tcl $corner $stage"]]
    write_file [file join $root build lib $name] $text
    puts "liberty: wrote build/lib/$name ([llength $cells] cells)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::liberty::main $argv} message]} { puts stderr $message; exit 1 }
}
