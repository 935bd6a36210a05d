# liberty: the Liberty writer, and a small Liberty reader for the Verilog writer and the tests.
#
#   tclsh char/liberty.tcl CORNER      (from the project's root)
#
# Writes build/lib/pts_CORNER.lib: the library header and the cell group of every cell of cells.tsv,
# read from build/char/CORNER/CELL.lib (written by char/char.tcl), with the area of build/lef/CELL.lef.
# Units: time 1 ns, capacitance 1 fF, voltage 1 V, current 1 nA, leakage 1 pW; energy in the internal
# power tables is capacitance x voltage^2, so 1 fJ.
package provide pts_liberty 1.0

namespace eval ::liberty {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here ..]]
    variable delay_template pts_delay
    variable energy_template pts_energy
    # The specify delays of char/verilog.tcl and the note in each header.
    variable verilog_point {1 1}
}
if {![namespace exists ::sim]} { source [file join $::liberty::root sim sim.tcl] }
if {[info procs ::char::grid] eq ""} { source [file join $::liberty::here grid.tcl] }

proc ::liberty::number {x what} {
    if {![string is double -strict $x]} { error "liberty: $what is not a number: '$x'" }
    return $x
}

# A record written by char::record_text, as a dict; a missing or garbled figure is an error.
proc ::liberty::read_record {path} {
    set r [dict create arcs {} functions {} leakage {} caps {}]
    set seen {}
    set n 0
    foreach line [split [sim::read_text $path] \n] {
        incr n
        if {$line eq "" || [string match #* $line]} continue
        set f [split $line \t]
        set key [lindex $f 0]
        set where "$path line $n"
        switch -- $key {
            cell - corner { if {[llength $f] != 2} { error "liberty: $where: garbled $key" }; dict set r $key [lindex $f 1] }
            vdd { if {[llength $f] != 2} { error "liberty: $where: garbled vdd" }; dict set r vdd [number [lindex $f 1] "$where: vdd"] }
            inputs - outputs { dict set r $key [lindex $f 1] }
            trans - loads {
                set v [lindex $f 1]
                if {[llength $f] != 2 || ![llength $v]} { error "liberty: $where: garbled $key" }
                foreach x $v { number $x "$where: $key" }
                dict set r $key $v
            }
            function { if {[llength $f] != 3} { error "liberty: $where: garbled function" }; dict set r functions [lindex $f 1] [lindex $f 2] }
            leakage { if {[llength $f] != 3} { error "liberty: $where: garbled leakage" }; dict set r leakage [lindex $f 1] [number [lindex $f 2] "$where: leakage"] }
            capacitance {
                if {[llength $f] != 4} { error "liberty: $where: garbled capacitance" }
                dict set r caps [lindex $f 1] [dict create rise [number [lindex $f 2] "$where: capacitance"] fall [number [lindex $f 3] "$where: capacitance"]]
            }
            arc {
                if {[llength $f] != 10} { error "liberty: $where: garbled arc line" }
                lassign $f - pin out sense it il edge delay slew energy
                if {$sense ni {positive_unate negative_unate non_unate}} { error "liberty: $where: garbled sense $sense" }
                if {$edge ni {rise fall}} { error "liberty: $where: garbled edge $edge" }
                if {![string is digit -strict $it] || ![string is digit -strict $il]} { error "liberty: $where: garbled index" }
                foreach x [list $delay $slew $energy] { number $x "$where: arc figure" }
                if {$slew <= 0} { error "liberty: $where: transition $slew s is not positive" }
                set k [list $pin $out]
                dict set r arcs $k sense $sense
                dict set r arcs $k grid $it $il $edge [dict create delay $delay slew $slew energy $energy]
            }
            seconds { }
            default { error "liberty: $where: unknown line '$key'" }
        }
        lappend seen $key
    }
    foreach k {cell corner vdd inputs outputs trans loads function leakage capacitance arc} {
        if {$k ni $seen} { error "liberty: $path has no $k" }
    }
    # every table full, every pin with a capacitance, every state with a leakage
    set nt [llength [dict get $r trans]]
    set nl [llength [dict get $r loads]]
    dict for {k a} [dict get $r arcs] {
        for {set it 0} {$it < $nt} {incr it} {
            for {set il 0} {$il < $nl} {incr il} {
                foreach edge {rise fall} {
                    if {![dict exists $a grid $it $il $edge]} { error "liberty: $path: arc $k lacks $edge at point $it $il" }
                }
            }
        }
    }
    foreach p [dict get $r inputs] {
        if {![dict exists $r caps $p]} { error "liberty: $path: input $p has no capacitance" }
    }
    foreach o [dict get $r outputs] {
        if {![dict exists $r functions $o]} { error "liberty: $path: output $o has no function" }
    }
    set want [expr {1 << [llength [dict get $r inputs]]}]
    if {[dict size [dict get $r leakage]] != $want} { error "liberty: $path: [dict size [dict get $r leakage]] leakage states, want $want" }
    return $r
}

proc ::liberty::fmt {x} { return [format %.5g $x] }

proc ::liberty::quoted_list {l} { return "\"[join $l {, }]\"" }

# One table group: name (template) { index_1; index_2; values }, values[it][il] from the grid.
proc ::liberty::table {indent name template rec arc key edge scale} {
    set ti {}
    foreach x [dict get $rec trans] { lappend ti [fmt [expr {$x * 1e9}]] }
    set li {}
    foreach x [dict get $rec loads] { lappend li [fmt [expr {$x * 1e15}]] }
    set rows {}
    for {set it 0} {$it < [llength $ti]} {incr it} {
        set row {}
        for {set il 0} {$il < [llength $li]} {incr il} {
            lappend row [fmt [expr {[dict get $arc grid $it $il $edge $key] * $scale}]]
        }
        lappend rows [quoted_list $row]
    }
    set p [string repeat " " $indent]
    set t "$p$name ($template) \{\n"
    append t "$p  index_1 ([quoted_list $ti]);\n"
    append t "$p  index_2 ([quoted_list $li]);\n"
    append t "$p  values ([join $rows ", \\\n$p          "]);\n"
    append t "$p\}\n"
    return $t
}

# The cell group of one record, without area (liberty::library adds it from the LEF).
proc ::liberty::cell_group {rec} {
    variable delay_template
    variable energy_template
    set cell [dict get $rec cell]
    set vdd [dict get $rec vdd]
    set t "cell ($cell) \{\n"
    # leakage in pW
    set sum 0.0
    dict for {w v} [dict get $rec leakage] { set sum [expr {$sum + $v}] }
    append t "  cell_leakage_power : [fmt [expr {$sum / [dict size [dict get $rec leakage]] * 1e12}]];\n"
    dict for {w v} [dict get $rec leakage] {
        append t "  leakage_power () \{\n    when : \"$w\";\n    value : [fmt [expr {$v * 1e12}]];\n    related_pg_pin : VDD;\n  \}\n"
    }
    append t "  pg_pin (VDD) \{\n    pg_type : primary_power;\n    voltage_name : \"VDD\";\n  \}\n"
    append t "  pg_pin (VSS) \{\n    pg_type : primary_ground;\n    voltage_name : \"VSS\";\n  \}\n"
    set lmax [fmt [expr {[lindex [dict get $rec loads] end] * 1e15}]]
    foreach p [dict get $rec inputs] {
        set c [dict get $rec caps $p]
        set r [expr {[dict get $c rise] * 1e15}]
        set f [expr {[dict get $c fall] * 1e15}]
        append t "  pin ($p) \{\n    direction : input;\n    related_power_pin : VDD;\n    related_ground_pin : VSS;\n"
        append t "    capacitance : [fmt [expr {($r + $f) / 2}]];\n    rise_capacitance : [fmt $r];\n    fall_capacitance : [fmt $f];\n  \}\n"
    }
    foreach o [dict get $rec outputs] {
        append t "  pin ($o) \{\n    direction : output;\n    function : \"[dict get $rec functions $o]\";\n"
        append t "    related_power_pin : VDD;\n    related_ground_pin : VSS;\n    max_capacitance : $lmax;\n"
        set found 0
        dict for {k arc} [dict get $rec arcs] {
            lassign $k pin out
            if {$out ne $o} continue
            incr found
            append t "    timing () \{\n      related_pin : \"$pin\";\n      timing_sense : [dict get $arc sense];\n      timing_type : combinational;\n"
            append t [table 6 cell_rise $delay_template $rec $arc delay rise 1e9]
            append t [table 6 rise_transition $delay_template $rec $arc slew rise 1e9]
            append t [table 6 cell_fall $delay_template $rec $arc delay fall 1e9]
            append t [table 6 fall_transition $delay_template $rec $arc slew fall 1e9]
            append t "    \}\n"
            append t "    internal_power () \{\n      related_pin : \"$pin\";\n"
            append t [table 6 rise_power $energy_template $rec $arc energy rise 1e15]
            append t [table 6 fall_power $energy_template $rec $arc energy fall 1e15]
            append t "    \}\n"
        }
        if {!$found} { error "liberty: $cell: output $o has no arc" }
        append t "  \}\n"
    }
    append t "\}\n"
    return $t
}

# The area of a cell from its LEF: SIZE W BY H, in um^2.
proc ::liberty::lef_area {path cell} {
    set t [sim::read_text $path]
    if {![regexp "MACRO\\s+$cell\\s(.*?)END\\s+$cell" $t -> body]} { error "liberty: $path has no MACRO $cell" }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]} { error "liberty: MACRO $cell in $path has no SIZE" }
    number $w "$path: SIZE width"
    number $h "$path: SIZE height"
    if {$w <= 0 || $h <= 0} { error "liberty: MACRO $cell in $path has SIZE $w BY $h" }
    return [format %.6g [expr {$w * $h}]]
}

# The library header of a corner, up to the cells.
proc ::liberty::header {corner command} {
    variable delay_template
    variable energy_template
    variable verilog_point
    set c [sim::corner $corner]
    set vdd [dict get $c vdd]
    set temp [dict get $c temp]
    set g [char::grid $corner]
    set ti [quoted_list [dict get $g trans_ns]]
    set li [quoted_list [dict get $g load_ff]]
    set oc "[dict get $c process]_[format %03d [expr {int($temp)}]]C_[string map {. v} [format %.2f $vdd]]"
    lassign $verilog_point pi pj
    return [string cat \
"/* pts_$corner: subtle-stacks subthreshold slices, corner $corner ([dict get $c process], $vdd V, $temp C).
 * Generated by: $command (from build/char/$corner/CELL.lib, written by tclsh char/char.tcl CELL $corner
 * on the netlist of signoff extract, and the area of build/lef/CELL.lef).
 * Thresholds: delay from 50% of the input to 50% of the output; transition from 20% to 80% of the
 * supply (80% to 20% falling). Driver: a straight ramp from rail to rail lasting transition / 0.6.
 * Internal energy (rise_power, fall_power, fJ): the energy that VDD gives over the edge, less leakage,
 * less the load's C x VDD^2 where VDD charges the load. Leakage with the configuration's gmin.
 * Verilog specify delays are the entries at index_1 number [expr {$pi + 1}], index_2 number [expr {$pj + 1}]. */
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
  operating_conditions ($oc) \{
    process : 1;
    voltage : $vdd;
    temperature : $temp;
  \}
  default_operating_conditions : $oc;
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
    index_1 ($ti);
    index_2 ($li);
  \}
  power_lut_template ($energy_template) \{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ($ti);
    index_2 ($li);
  \}
"]
}

# The whole library of a corner: header and each cell's fragment with its LEF area.
proc ::liberty::library {corner cells fragdir lefdir command} {
    set t [header $corner $command]
    foreach cell $cells {
        set frag [sim::read_text [file join $fragdir $cell.lib]]
        if {![regexp "^cell \\($cell\\) \\\{\n" $frag]} { error "liberty: [file join $fragdir $cell.lib] does not start with the cell group of $cell" }
        if {[string index [string trimright $frag] end] ne "\}"} { error "liberty: [file join $fragdir $cell.lib] is cut short" }
        set area [lef_area [file join $lefdir $cell.lef] $cell]
        set frag [string map [list "cell ($cell) \{\n" "cell ($cell) \{\n  area : $area;\n"] $frag]
        foreach line [split [string trimright $frag] \n] { append t "  $line\n" }
    }
    # one parse of the whole, so that a garbled fragment fails here and not in signoff
    parse "$t\}\n"
    append t "\}\n"
    return $t
}

# --- reader ---

# Parse Liberty text into a group: dict type args attrs children (attrs a list of {name value}).
proc ::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all {\\\n} $text " " text
    set toks [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^']+|[(){}:;,]} $text]
    set i 0
    set top [parse_body toks i 1]
    if {[llength [dict get $top children]] != 1} { error "liberty: want one library group" }
    return [lindex [dict get $top children] 0]
}

proc ::liberty::parse_body {tv iv outer} {
    upvar 1 $tv toks $iv i
    set g [dict create attrs {} children {}]
    set n [llength $toks]
    while {$i < $n} {
        set tok [lindex $toks $i]
        if {$tok eq "\}"} {
            if {$outer} { error "liberty: unbalanced '\}'" }
            incr i
            return $g
        }
        set name $tok
        incr i
        set next [lindex $toks $i]
        if {$next eq ":"} {
            incr i
            set val [lindex $toks $i]
            incr i
            if {[lindex $toks $i] ne ";"} { error "liberty: attribute $name lacks ';'" }
            incr i
            dict lappend g attrs [list $name [string trim $val \"]]
        } elseif {$next eq "("} {
            incr i
            set args {}
            while {$i < $n && [lindex $toks $i] ne ")"} {
                set a [lindex $toks $i]
                if {$a ne ","} { lappend args [string trim $a \"] }
                incr i
            }
            if {$i >= $n} { error "liberty: '(' of $name is not closed" }
            incr i
            set after [lindex $toks $i]
            if {$after eq ";"} {
                incr i
                dict lappend g attrs [list $name $args]
            } elseif {$after eq "\{"} {
                incr i
                set child [parse_body toks i 0]
                dict set child type $name
                dict set child args $args
                dict lappend g children $child
            } else {
                error "liberty: $name (...) is followed by '$after'"
            }
        } else {
            error "liberty: unexpected '$next' after $name"
        }
    }
    if {!$outer} { error "liberty: a group is not closed" }
    return $g
}

proc ::liberty::children {g type {arg ""}} {
    set r {}
    foreach c [dict get $g children] {
        if {[dict get $c type] eq $type && ($arg eq "" || [lindex [dict get $c args] 0] eq $arg)} { lappend r $c }
    }
    return $r
}

proc ::liberty::attr {g name} {
    foreach a [dict get $g attrs] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    error "liberty: [dict get $g type] has no $name"
}

# values of a table group as a list of rows (index_1) of numbers (index_2)
proc ::liberty::values {tbl} {
    set rows {}
    foreach r [attr $tbl values] {
        set row {}
        foreach x [split $r ,] {
            set x [string trim $x]
            number $x "a table value"
            lappend row $x
        }
        lappend rows $row
    }
    return $rows
}

proc ::liberty::main {argv} {
    variable root
    if {[llength $argv] != 1} { error "usage: tclsh char/liberty.tcl CORNER" }
    set corner [lindex $argv 0]
    if {[info procs ::char::cells] eq ""} { source [file join $root char char.tcl] }
    set cells [dict keys [char::cells]]
    set t [library $corner $cells [file join $root build char $corner] [file join $root build lef] "tclsh char/liberty.tcl $corner"]
    set out [file join $root build lib pts_$corner.lib]
    file mkdir [file dirname $out]
    set f [open $out.part w]
    puts -nonewline $f $t
    close $f
    file rename -force $out.part $out
    puts "liberty: wrote build/lib/pts_$corner.lib ([llength $cells] cells)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::liberty::main $argv} msg]} { puts stderr $msg; exit 1 }
}
