namespace eval ::ringsta {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable command "tclsh study/rings/sta.tcl"
    variable corners {tt ss}
    variable stages 18            ;# inverters after the enable NAND2
    variable kit_inverter sky130_fd_sc_hd__inv_1
    variable tap_buffer pts_inv_tap   ;# the divider's only gate on r18
    variable enable_nand pts_nand2_en

    # OpenSTA breaks combinational loops, so the loop is opened at the NAND2's A and timed from an
    # input port. Each pass drives that port with the transitions r18 had in the pass before.
    variable passes 3
    variable first_transition 500 ;# ns, the first pass's input transition
    variable settled 0.001        ;# largest change of r18's transitions in the last pass, as a fraction
    variable columns {ring corner inverter rising_start_us falling_start_us half_period_us period_us r18_rise_ns r18_fall_ns table_edge_ns}
}

source [file join $::ringsta::root sim sim.tcl]
source [file join $::ringsta::root sim cells.tcl]
source [file join $::ringsta::root char liberty.tcl]
source [file join $::ringsta::here table.tcl]

proc ::ringsta::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# RINGS

# bench cells pts_ring_V with their inverter: pts_inv_V, or the kit's for hd
proc ::ringsta::rings {{cell_list ""}} {
    variable kit_inverter
    set result {}
    foreach cell [cells::of_stage all $cell_list bench] {
        if {![regexp {^pts_ring_(\w+)$} $cell -> sizing]} continue
        lappend result $cell [expr {$sizing eq "hd" ? $kit_inverter : "pts_inv_$sizing"}]
    }
    if {![llength $result]} { error "sta: the cell list has no ring" }
    return $result
}

# The 19 stages from the port start to r18, with r18 loaded as in the ring: a second enable NAND2
# in place of x0 and the divider's tap buffer xb1.
proc ::ringsta::netlist {ring inverter} {
    variable stages
    variable tap_buffer
    variable enable_nand
    set lines [list "module ${ring}_open (start, EN, r18);" "    input start, EN;" "    output r18;"]
    set wires {}
    for {set index 0} {$index < $stages} {incr index} { lappend wires r$index }
    lappend lines "    wire [join $wires {, }], load_y, clkb;"
    lappend lines "    $enable_nand x0 (.A(start), .EN(EN), .Y(r0));"
    for {set index 1} {$index <= $stages} {incr index} {
        lappend lines "    $inverter x$index (.A(r[expr {$index - 1}]), .Y(r$index));"
    }
    lappend lines "    $enable_nand x0_load (.A(r$stages), .EN(EN), .Y(load_y));"
    lappend lines "    $tap_buffer xb1 (.A(r$stages), .Y(clkb));"
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# OpenSTA commands: one line "pass N rising falling r18_rise r18_fall" a pass, in ns
proc ::ringsta::script {ring liberty netlist wiring} {
    variable passes
    variable first_transition
    set lines [list "read_liberty {$liberty}" "read_verilog {$netlist}" "link_design ${ring}_open"]

    # OpenSTA 3.1.0 still takes the NAND2's output transition from the EN arc when EN is held high,
    # read at a zero input transition and extrapolated, so that arc is disabled as well.
    lappend lines "set_case_analysis 1 \[get_ports EN\]"
    lappend lines "set_disable_timing -from EN -to Y \[get_cells {x0 x0_load}\]"

    # wiring, fF
    dict for {net capacitance} $wiring {
        lappend lines "set_load [format %.4f $capacitance] \[get_nets $net\]"
    }

    lappend lines "proc loop_delay {edge} {"
    lappend lines "    set path \[find_timing_paths -unconstrained -\${edge}_from \[get_ports start\] -to \[get_ports r18\]\]"
    lappend lines "    if {\[llength \$path\] != 1} { error \"no path from a \$edge at start to r18\" }"
    lappend lines "    return \[get_property \[lindex \[get_property \$path points\] end\] arrival\]"
    lappend lines "}"
    lappend lines "set rise $first_transition"
    lappend lines "set fall $first_transition"
    lappend lines "for {set pass 1} {\$pass <= $passes} {incr pass} {"
    lappend lines "    set_input_transition -rise \$rise \[get_ports start\]"
    lappend lines "    set_input_transition -fall \$fall \[get_ports start\]"
    lappend lines "    set rising \[loop_delay rise\]"
    lappend lines "    set falling \[loop_delay fall\]"
    lappend lines "    set rise \[get_property \[get_ports r18\] slew_max_rise\]"
    lappend lines "    set fall \[get_property \[get_ports r18\] slew_max_fall\]"
    lappend lines "    puts \"pass \$pass \$rising \$falling \$rise \$fall\""
    lappend lines "}"
    lappend lines "puts done"
    return "[join $lines \n]\n"
}

# the pass lines of an OpenSTA log, each checked, and the figures of the last
proc ::ringsta::read_log {text what} {
    variable passes
    variable settled
    if {[regexp -line {^(Error|Warning).*$} $text line]} { error "sta: $what: OpenSTA said: $line" }
    if {![regexp -line {^done$} $text]} { error "sta: $what: OpenSTA stopped before its last pass" }
    set rows {}
    foreach {- pass numbers} [regexp -all -inline -line {^pass (\d+) (.*)$} $text] {
        set numbers [split [string trim $numbers]]
        if {[llength $numbers] != 4} { error "sta: $what: garbled pass line '$numbers'" }
        foreach number $numbers {
            if {![rings::is_number $number] || $number <= 0} { error "sta: $what: pass $pass has '$number', not a positive number" }
        }
        lappend rows $numbers
    }
    if {[llength $rows] != $passes} { error "sta: $what: [llength $rows] passes, not $passes" }
    lassign [lindex $rows end-1] - - rise_before fall_before
    lassign [lindex $rows end] rising falling rise fall
    foreach {now before edge} [list $rise $rise_before rise $fall $fall_before fall] {
        if {abs($now - $before) > $settled * $before} {
            error "sta: $what: r18's $edge transition still moved from $before to $now ns in the last pass"
        }
    }
    return [dict create rising $rising falling $falling rise $rise fall $fall]
}

# The least last index_1 of the delay tables of these cells: past it OpenSTA extrapolates.
proc ::ringsta::table_edge {library cells} {
    set edge ""
    foreach cell $cells {
        set groups [liberty::children $library cell $cell]
        if {[llength $groups] != 1} { error "sta: the library has [llength $groups] cell groups $cell" }
        foreach pin [liberty::children [lindex $groups 0] pin] {
            foreach timing [liberty::children $pin timing] {
                foreach name {cell_rise cell_fall rise_transition fall_transition} {
                    foreach table [liberty::children $timing $name] {
                        set last [string trim [lindex [split [lindex [liberty::attr $table index_1] 0] ,] end]]
                        liberty::number $last "index_1 of $cell $name"
                        if {$edge eq "" || $last < $edge} { set edge $last }
                    }
                }
            }
        }
    }
    if {$edge eq ""} { error "sta: no delay table in the library for [join $cells {, }]" }
    return $edge
}

# WIRING

# Capacitance on each net of an extracted netlist in fF. A capacitor between two nets is counted in
# full on each, as if its other side were grounded, so coupling between ring nets that switch in
# opposite directions is understated.
proc ::ringsta::net_capacitance {path cell} {
    if {![file readable $path]} { error "sta: cannot read [shown $path]" }
    set text [sim::read_text $path]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} { error "sta: [shown $path] has no .subckt $cell" }
    set total [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {[*]*} $line] || [regexp -nocase {^(\.subckt|\.ends|x)\S*(\s|$)} $line]} continue
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> first second value]
                || ![sim::is_number $value] || $value < 0 || $first eq $second} {
            error "sta: [shown $path] line $number: cannot read '$line'"
        }
        foreach net [list $first $second] {
            dict set total $net [expr {([dict exists $total $net] ? [dict get $total $net] : 0) + $value * 1e15}]
        }
    }
    return $total
}

# Wire capacitance of r0 … r18 in fF: each net's capacitance in the ring's extracted netlist less the
# parasitics of the pins on it in the cells' own extracted netlists, which the Liberty already holds.
proc ::ringsta::wiring {ring inverter folder} {
    variable stages
    variable tap_buffer
    variable enable_nand
    set nets [net_capacitance [file join $folder $ring.spice] $ring]
    set own [dict create]
    foreach cell [lsort -unique [list $enable_nand $inverter $tap_buffer]] {
        dict set own $cell [net_capacitance [file join $folder $cell.spice] $cell]
    }

    # pins on each net
    set pins [dict create r0 [list $enable_nand Y $inverter A]]
    for {set index 1} {$index < $stages} {incr index} { dict set pins r$index [list $inverter Y $inverter A] }
    dict set pins r$stages [list $inverter Y $enable_nand A $tap_buffer A]

    set result [dict create]
    dict for {net cell_pins} $pins {
        if {![dict exists $nets $net]} { error "sta: [shown [file join $folder $ring.spice]] has no capacitance on $net" }
        set wire [dict get $nets $net]
        foreach {cell pin} $cell_pins {
            if {![dict exists $own $cell $pin]} { error "sta: [shown [file join $folder $cell.spice]] has no capacitance on $pin" }
            set wire [expr {$wire - [dict get $own $cell $pin]}]
        }
        if {$wire < 0} { error "sta: $ring: $net has [format %.4f [dict get $nets $net]] fF, less than its pins' own" }
        dict set result $net $wire
    }
    return $result
}

# PREDICTION

# One pass around the loop is 19 inversions, half a period, so the period is the loop delay from a
# rising input plus that from a falling one.
proc ::ringsta::predict {ring inverter corner liberty folder wiring} {
    variable tap_buffer
    variable enable_nand
    if {[sim::on_path sta] eq ""} { error "sta: no sta (OpenSTA) on PATH" }
    file mkdir $folder
    set netlist [file join $folder $ring.v]
    set script [file join $folder ${ring}_$corner.tcl]
    set log [file join $folder ${ring}_$corner.log]
    set handle [open $netlist w]; puts -nonewline $handle [netlist $ring $inverter]; close $handle
    set handle [open $script w]; puts -nonewline $handle [script $ring $liberty $netlist $wiring]; close $handle
    if {[catch {exec sta -no_init -no_splash -exit $script > $log 2>@1} message]} {
        error "sta: $ring at $corner: OpenSTA failed ([string trim $message]); see [shown $log]"
    }
    set found [read_log [sim::read_text $log] "$ring at $corner"]
    set period [expr {[dict get $found rising] + [dict get $found falling]}]
    set edge [table_edge [liberty::parse [sim::read_text $liberty]] [lsort -unique [list $enable_nand $inverter $tap_buffer]]]
    return [dict create inverter $inverter table_edge_ns $edge \
        rising_start_us [expr {[dict get $found rising] / 1000.0}] \
        falling_start_us [expr {[dict get $found falling] / 1000.0}] \
        half_period_us [expr {$period / 2000.0}] period_us [expr {$period / 1000.0}] \
        r18_rise_ns [dict get $found rise] r18_fall_ns [dict get $found fall]]
}

# TABLE

proc ::ringsta::table_text {predictions state libraries extracted} {
    variable command
    variable columns
    variable passes
    variable first_transition
    set lines [list "# generated by `$command` at commit $state from [join [lmap path $libraries { shown $path }] { and }]\
        and the wiring of [shown $extracted]; OpenSTA, $passes passes from $first_transition ns; none: no Liberty of the inverter at 0.3 V"]
    lappend lines [join $columns \t]
    foreach entry $predictions {
        lassign $entry ring corner figures
        set row [list $ring $corner [dict get $figures inverter]]
        foreach column [lrange $columns 3 end] {
            lappend row [expr {[dict exists $figures $column] ? [format %.6g [dict get $figures $column]] : "none"}]
        }
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

# {ring {corner {column value ...}}}; a ring with no prediction has none in every figure
proc ::ringsta::read_table {path} {
    variable columns
    set table [dict create]
    foreach entry [rings::table_rows $path $columns sta] {
        lassign $entry number fields
        lassign $fields ring corner
        set values [lrange $fields 3 end]
        set none [llength [lsearch -all -exact $values none]]
        if {$none != 0 && $none != [llength $values]} { error "sta: $path line $number: some figures are none and some are not" }
        set row [dict create inverter [lindex $fields 2] predicted [expr {$none == 0}]]
        foreach column [lrange $columns 3 end] value $values {
            if {$value ne "none" && (![rings::is_number $value] || $value <= 0)} {
                error "sta: $path line $number: $column '$value' is not a positive number"
            }
            dict set row $column $value
        }
        dict set table $ring $corner $row
    }
    return $table
}

# the commit that the table's header names
proc ::ringsta::table_commit {path} {
    if {![regexp -line {^# generated by `[^`]*` at commit ([0-9a-f]+(?: with uncommitted changes)?) from } [sim::read_text $path] -> state]} {
        error "sta: $path names no commit in its header"
    }
    return $state
}

# MAIN

proc ::ringsta::main {arguments} {
    variable root
    variable corners
    variable stages
    variable kit_inverter
    set out [file join $root build rings sta.tsv]
    set folder [file join $root build rings sta]
    set liberty_folder [file join $root liberty]
    set extracted [file join $root build extracted]
    set usage "sta: usage: tclsh study/rings/sta.tcl ?-out PATH? ?-folder DIR? ?-liberty DIR?"
    if {[llength $arguments] % 2} { error $usage }
    foreach {option value} $arguments {
        switch -- $option {
            -out     { set out $value }
            -folder  { set folder $value }
            -liberty { set liberty_folder $value }
            default  { error $usage }
        }
    }
    set state [sim::commit_name $root]
    set libraries [lmap corner $corners { file normalize [file join $liberty_folder pts_$corner.lib] }]
    foreach library $libraries {
        if {![file readable $library]} { error "sta: cannot read [shown $library]" }
    }

    set predictions {}
    foreach {ring inverter} [rings] {
        set wiring {}
        if {$inverter ne $kit_inverter} {
            set wiring [wiring $ring $inverter $extracted]
            set chain [lrange [dict values $wiring] 0 end-1]
            puts [format "%s: wiring %.3f to %.3f fF on r0 to r[expr {$stages - 1}], %.3f fF on r$stages" $ring \
                [tcl::mathfunc::min {*}$chain] [tcl::mathfunc::max {*}$chain] [dict get $wiring r$stages]]
        }
        foreach corner $corners liberty $libraries {
            if {$inverter eq $kit_inverter} {
                puts "$ring $corner: no prediction, because no Liberty of $inverter at 0.3 V is committed (the kit's is for its 1.8 V corners)"
                lappend predictions [list $ring $corner [dict create inverter $inverter]]
                continue
            }
            set figures [predict $ring $inverter $corner $liberty $folder $wiring]
            lappend predictions [list $ring $corner $figures]
            set line [format "%s %s: half period %.3f us (from a rising input %.3f us, from a falling one %.3f us), period %.3f us" \
                $ring $corner [dict get $figures half_period_us] [dict get $figures rising_start_us] \
                [dict get $figures falling_start_us] [dict get $figures period_us]]
            if {max([dict get $figures r18_rise_ns], [dict get $figures r18_fall_ns]) > [dict get $figures table_edge_ns]} {
                append line ", extrapolated: r18's transition is past the tables' last [dict get $figures table_edge_ns] ns"
            }
            puts $line
        }
    }

    set text [table_text $predictions $state $libraries $extracted]
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $out.part $out
    read_table $out
    puts "sta: wrote [shown $out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ringsta::main $argv} message]} { puts stderr $message; exit 1 }
}
