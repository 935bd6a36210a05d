namespace eval ::split {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable command "tclsh study/split/split.tcl"
    variable corners {tt ss}
    variable columns {cell device type rule built}
    variable digits 4             ;# significant digits of a written delay; the faster form is chosen on them
    variable tolerance 1e-6       ;# um, between total widths

    # Bench timing in expected stage delays. The expected delay is the largest first entry (least
    # input transition and load) of cell_rise and cell_fall of the chains' cells in the committed Liberty.
    variable lead 2               ;# input low before its rising edge
    variable ramp 1               ;# input ramp into the shaping stage
    variable slot 20              ;# input held high, then low, for this long
    variable steps 50             ;# largest time step: the expected delay over this count

    # Every measured delay must span this many largest steps, and every stage output must lie
    # within this fraction of the supply from its rail at the end of each slot.
    variable least_steps 20
    variable settled 0.05
}

source [file join $::split::root sim sim.tcl]

# INPUTS

# a path relative to the work tree where it lies inside it
proc ::split::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# rows of results/decisions.tsv as dicts of the columns this study needs
proc ::split::read_decisions {path} {
    variable columns
    set lines [lsearch -all -inline -not -regexp [split [sim::read_text $path] \n] {^(#|\s*$)}]
    if {[llength $lines] < 2} { error "split: $path has no rows" }
    set header [split [lindex $lines 0] \t]
    foreach column $columns {
        if {$column ni $header} { error "split: $path has no column $column" }
    }
    set rows {}
    set seen {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} { error "split: $path: a row has [llength $fields] fields: $line" }
        set row [dict create]
        foreach column $header field $fields {
            if {$column in $columns} { dict set row $column $field }
        }
        if {[dict get $row rule] ni {split keep}} { error "split: $path: rule '[dict get $row rule]' is neither split nor keep" }
        if {![regexp {^[np]fet_\w+$} [dict get $row type]]} { error "split: $path: garbled type '[dict get $row type]'" }
        if {[dict get $row built] ne "one gate" && ![regexp {^\d+ x [0-9.]+ um$} [dict get $row built]]} {
            error "split: $path: garbled built form '[dict get $row built]'"
        }
        set key [list [dict get $row cell] [dict get $row device]]
        if {$key in $seen} { error "split: $path lists $key twice" }
        lappend seen $key
        lappend rows $row
    }
    return $rows
}

# the subcircuit of a netlist: dict cell ports devices, each device {model width}
proc ::split::read_netlist {path} {
    set cell ""
    set devices {}
    foreach line [split [sim::read_text $path] \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            if {$cell ne ""} { error "split: $path holds more than one subcircuit" }
            set cell $name
            set ports [regexp -all -inline {\S+} $ports]
        } elseif {[string match -nocase X* $line]} {
            if {![regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s.*\mw=([0-9.eE+-]+)\s} "$line " -> model width]
                || ![sim::is_number $width] || $width <= 0} {
                error "split: $path: garbled device line: $line"
            }
            lappend devices [list $model $width]
        }
    }
    if {$cell eq ""} { error "split: $path holds no subcircuit" }
    if {[lsort $ports] ne [lsort {A Y VDD VSS}]} { error "split: $cell in $path has ports '$ports', not A Y VDD VSS" }
    return [dict create cell $cell ports $ports devices $devices]
}

# finger widths of one device type in a netlist
proc ::split::fingers {netlist type} {
    set widths {}
    foreach device [dict get $netlist devices] {
        if {[lindex $device 0] eq $type} { lappend widths [lindex $device 1] }
    }
    return $widths
}

proc ::split::total {widths} {
    return [expr {[llength $widths] ? [tcl::mathop::+ {*}$widths] : 0.0}]
}

proc ::split::finger_text {widths} {
    set unique [lsort -unique -real $widths]
    if {[llength $unique] == 1} { return "[llength $widths] x [format %g $unique] um" }
    return [join [lmap width $widths { format %g $width }] " + "]
}

# PAIRS

# Every row's device split and unsplit, the other device as the row's cell builds it. A form is
# the row's own cell where that cell has it, else the first cell of the decisions that does.
proc ::split::pairs {rows} {
    set forms [dict create]
    foreach row $rows {
        dict set forms [dict get $row cell] [dict get $row device] [expr {[dict get $row built] eq "one gate" ? "gate" : "split"}]
    }
    set devices [lsort -unique [lmap row $rows { dict get $row device }]]
    dict for {cell form} $forms {
        if {[lsort [dict keys $form]] ne $devices} { error "split: $cell does not list every device ([join $devices { }])" }
    }

    set pairs {}
    foreach row $rows {
        set cell [dict get $row cell]
        set device [dict get $row device]
        set pair [dict create cell $cell device $device type [dict get $row type] rule [dict get $row rule] \
            edge [expr {[string match n* [dict get $row type]] ? "fall" : "rise"}]]
        foreach {role shape} {split split unsplit gate} {
            set wanted [dict replace [dict get $forms $cell] $device $shape]
            set found ""
            foreach candidate [linsert [dict keys $forms] 0 $cell] {
                if {[dict get $forms $candidate] eq $wanted} { set found $candidate; break }
            }
            if {$found eq ""} { error "split: no cell builds $device of $cell's sizing as $shape" }
            dict set pair $role $found
        }
        lappend pairs $pair
    }
    return $pairs
}

# The two forms must differ only in the row's device: K > 1 fingers against one gate of the same
# total width, every other device type equal in count and width.
proc ::split::check_pair {pair netlists} {
    set type [dict get $pair type]
    set split [dict get $netlists [dict get $pair split]]
    set unsplit [dict get $netlists [dict get $pair unsplit]]
    set name "[dict get $pair cell] [dict get $pair device]"
    set split_widths [fingers $split $type]
    set unsplit_widths [fingers $unsplit $type]
    if {[llength $split_widths] < 2} { error "split: $name: [dict get $split cell] has [llength $split_widths] $type fingers, not 2 or more" }
    if {[llength $unsplit_widths] != 1} { error "split: $name: [dict get $unsplit cell] has [llength $unsplit_widths] $type devices, not one gate" }
    if {abs([total $split_widths] - [total $unsplit_widths]) > $::split::tolerance} {
        error "split: $name: $type totals [total $split_widths] um in [dict get $split cell] and [total $unsplit_widths] um in [dict get $unsplit cell]"
    }
    set others [lsort -unique [lmap device [concat [dict get $split devices] [dict get $unsplit devices]] { lindex $device 0 }]]
    foreach other $others {
        if {$other eq $type} continue
        set one [lsort -real [fingers $split $other]]
        set two [lsort -real [fingers $unsplit $other]]
        if {[llength $one] != [llength $two] || abs([total $one] - [total $two]) > $::split::tolerance} {
            error "split: $name: [dict get $split cell] and [dict get $unsplit cell] differ in $other ([finger_text $one] against [finger_text $two])"
        }
    }
    dict set pair split_fingers [finger_text $split_widths]
    dict set pair unsplit_fingers [finger_text $unsplit_widths]
    return $pair
}

# the first values of a cell's cell_rise and cell_fall tables, in seconds
proc ::split::liberty_delays {path cell} {
    set text [sim::read_text $path]
    if {![regexp {time_unit\s*:\s*"1([num]?s)"} $text -> unit]} { error "split: $path states no time unit of 1 ns, 1 us or 1 ms" }
    set scale [dict get {ns 1e-9 us 1e-6 ms 1e-3 s 1} $unit]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} { error "split: $path has no cell $cell" }
    set next [string first "\n  cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$next < 0 ? "end" : $next}]]
    set delays {}
    foreach table {cell_rise cell_fall} {
        if {![regexp [string cat $table {\s*\([^)]*\)\s*\{[^\}]*values\s*\(\s*"([^,"]+)}] $body -> value]
            || ![sim::is_number [string trim $value]] || $value <= 0} {
            error "split: $path: no $table value for $cell"
        }
        lappend delays [expr {[string trim $value] * $scale}]
    }
    return $delays
}

# BENCH

# Chains, one per pair of driving cell and stage: a shaping stage, the driver and the load are the
# row's cell, so each stage is driven by and drives a stage of its own sizing.
proc ::split::chains {pairs} {
    set chains {}
    foreach pair $pairs {
        foreach role {split unsplit} {
            set chain [list [dict get $pair cell] [dict get $pair $role]]
            if {$chain ni $chains} { lappend chains $chain }
        }
    }
    return $chains
}

# times of the bench (s) from the expected stage delay
proc ::split::timing {expected} {
    variable lead
    variable ramp
    variable slot
    variable steps
    set rise_at [expr {$lead * $expected}]
    set fall_at [expr {$rise_at + ($ramp + $slot) * $expected}]
    return [dict create expected $expected ramp [expr {$ramp * $expected}] rise_at $rise_at fall_at $fall_at \
        stop [expr {$fall_at + ($ramp + $slot) * $expected}] step [expr {$expected / $steps}]]
}

# One corner's deck: every chain in one transient, both input edges
proc ::split::deck {corner chains netlist_paths timing} {
    set vdd [dict get [sim::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]
    dict with timing {}
    foreach name {rise_at ramp fall_at stop step} { set $name [format %.6g [set $name]] }
    set lines [list [sim::header $corner "split versus unsplit, corner $corner"]]
    foreach cell [lsort -unique [concat {*}$chains]] {
        lappend lines ".include [file normalize [dict get $netlist_paths $cell]]"
    }
    lappend lines "Vdd vdd 0 \{vdd\}" \
        "Vin in 0 PULSE(0 \{vdd\} $rise_at $ramp $ramp [format %.6g [expr {$fall_at - $rise_at - $ramp}]] [format %.6g [expr {4 * $stop}]])"

    set saves {}
    set measures {}
    set index 0
    foreach chain $chains {
        incr index
        lassign $chain driver stage
        lappend lines "* chain $index: $stage driven by and driving $driver" \
            "Xshape$index in s$index vdd 0 $driver" \
            "Xdrive$index s$index a$index vdd 0 $driver" \
            "Xstage$index a$index y$index vdd 0 $stage" \
            "Xload$index y$index z$index vdd 0 $driver"
        lappend saves "v(a$index)" "v(y$index)" "v(z$index)"

        # both edges of the stage, and every output at the end of each slot
        lappend measures \
            "meas tran fall$index trig v(a$index) val=$half rise=1 targ v(y$index) val=$half fall=1" \
            "meas tran rise$index trig v(a$index) val=$half fall=1 targ v(y$index) val=$half rise=1"
        set names [list fall$index rise$index]
        foreach {slot_end when} [list first $fall_at last $stop] {
            foreach node {a y z} {
                lappend measures "meas tran ${node}_$slot_end$index find v($node$index) at=$when"
                lappend names ${node}_$slot_end$index
            }
        }
        foreach name $names { lappend measures "echo \"split.$name = \$&$name\"" }
    }

    set control [list .control "set num_threads=1" "save [join $saves]" "tran $step $stop 0 $step" \
        "let points = length(time)" "echo \"split.points = \$&points\"" {*}$measures quit .endc .end]
    return [join [concat $lines $control] \n]
}

# Checks a corner's measures (dict of the split.* figures) and returns each chain's fall and rise
# delays. Outputs at the end of a slot must sit at their rails, or the next edge starts early.
proc ::split::verdicts {measures chains timing vdd} {
    variable least_steps
    variable settled
    set step [dict get $timing step]
    set results {}
    set index 0
    foreach chain $chains {
        incr index
        set figures [dict create]
        foreach name [list fall rise a_first y_first z_first a_last y_last z_last] {
            set key split.$name$index
            if {![dict exists $measures $key]} { error "split: chain $index ([join $chain { in }]): ngspice gave no $name" }
            set value [dict get $measures $key]
            if {![sim::is_number $value]} { error "split: chain $index: $name is '$value'" }
            dict set figures $name $value
        }
        foreach edge {fall rise} {
            set delay [dict get $figures $edge]
            if {$delay <= 0} { error "split: chain $index ([join $chain { in }]): $edge delay $delay s" }
            if {$delay < $least_steps * $step} {
                error "split: chain $index ([join $chain { in }]): $edge delay [format %.4g $delay] s spans fewer than $least_steps steps of [format %.4g $step] s"
            }
        }
        # a, y and z sit high, low, high after the rising input, and the other way after the falling one
        foreach {name level} [list a_first $vdd y_first 0 z_first $vdd a_last 0 y_last $vdd z_last 0] {
            if {abs([dict get $figures $name] - $level) > $settled * $vdd} {
                error "split: chain $index ([join $chain { in }]): $name is [format %.4g [dict get $figures $name]] V, not within [expr {100 * $settled}]% of $level V at the end of its slot"
            }
        }
        dict set results $chain [dict create fall [dict get $figures fall] rise [dict get $figures rise]]
    }
    return $results
}

# COMPARISON

# A delay as written in the report (us)
proc ::split::written {seconds} {
    variable digits
    return [format %.${digits}g [expr {$seconds * 1e6}]]
}

# The faster of two written delays. Equal delays give unsplit, the way the rule keeps a device on
# equal COC.
proc ::split::faster {split unsplit} {
    foreach value [list $split $unsplit] {
        if {![sim::is_number $value] || $value <= 0} { error "split: delay '$value' is not a positive number" }
    }
    return [expr {$split < $unsplit ? "split" : "unsplit"}]
}

proc ::split::rule_form {rule} {
    switch -- $rule {
        split { return split }
        keep { return unsplit }
    }
    error "split: rule '$rule' is neither split nor keep"
}

proc ::split::difference {split unsplit} {
    return [format %+.2f [expr {100.0 * ($split - $unsplit) / $unsplit}]]
}

# RUN

proc ::split::run_corner {corner pairs netlist_paths liberty folder} {
    set chains [chains $pairs]
    set expected 0.0
    foreach cell [lsort -unique [concat {*}$chains]] {
        set expected [tcl::mathfunc::max $expected {*}[liberty_delays $liberty $cell]]
    }
    set timing [timing $expected]
    set vdd [dict get [sim::corner $corner] vdd]
    set start [clock milliseconds]
    set output [sim::run [deck $corner $chains $netlist_paths $timing] [file join $folder $corner] 1200]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set measures [sim::measures $output split.points]
    set delays [verdicts $measures $chains $timing $vdd]

    set rows {}
    foreach pair $pairs {
        set edge [dict get $pair edge]
        set split [written [dict get $delays [list [dict get $pair cell] [dict get $pair split]] $edge]]
        set unsplit [written [dict get $delays [list [dict get $pair cell] [dict get $pair unsplit]] $edge]]
        set faster [faster $split $unsplit]
        lappend rows [dict merge $pair [dict create corner $corner split_us $split unsplit_us $unsplit faster $faster \
            difference [difference $split $unsplit] chose [expr {[rule_form [dict get $pair rule]] eq $faster ? "yes" : "no"}]]]
    }
    return [dict create rows $rows timing $timing seconds $seconds points [expr {int([dict get $measures split.points])}] \
        chains [llength $chains] liberty $liberty]
}

# REPORT

proc ::split::row {cells} { return "| [join $cells { | }] |" }

proc ::split::us {seconds} { return [format %.4g [expr {$seconds * 1e6}]] }

proc ::split::report {runs pairs paths state seconds} {
    variable command
    variable corners
    variable lead
    variable ramp
    variable slot
    variable steps
    variable least_steps
    variable settled
    variable digits
    set lines {}
    lappend lines "# Split versus unsplit" ""
    lappend lines "Generated by `$command` at commit $state. Netlists read:\
        [join [lmap cell [lsort [dict keys [dict get $paths netlists]]] { string cat ` [shown [dict get $paths netlists $cell]] ` }] {, }].\
        Decisions: `[shown [dict get $paths decisions]]`. Deck and output: `[shown [dict get $paths folder]]`." ""

    lappend lines "Each row of the decisions is one device of one sizing. We simulate that stage with the device split\
        and unsplit at equal total width, the other device built as the row's cell builds it, on Magic-extracted\
        netlists. The two forms are two cells of the library, given below. The stage sits as in a ring of its\
        own sizing: it is driven by a stage of the row's cell, which is itself driven by a stage of the row's cell\
        from a ramp, and it drives one stage of the row's cell whose output is open (a fan-out of one and nothing\
        else). Both forms see the same driver and load cells. The delay runs from 50% of the stage's input to\
        50% of its output, on the edge the device drives: the falling output for the nfet (M1), the rising\
        output for the pfet (M2)." ""
    lappend lines [row {cell device type edge {split form} {unsplit form} {split fingers} {unsplit fingers}}]
    lappend lines [row {--- --- --- --- --- --- --- ---}]
    foreach pair $pairs {
        lappend lines [row [list [dict get $pair cell] [dict get $pair device] [dict get $pair type] [dict get $pair edge] \
            [dict get $pair split] [dict get $pair unsplit] [dict get $pair split_fingers] [dict get $pair unsplit_fingers]]]
    }
    lappend lines ""

    foreach corner $corners {
        set run [dict get $runs $corner]
        lappend lines "## $corner" ""

        # range of the change per device type
        set changes [dict create]
        foreach entry [dict get $run rows] {
            dict lappend changes [dict get $entry type] [dict get $entry difference]
        }
        set parts [lmap type [dict keys $changes] {
            set values [lsort -real [dict get $changes $type]]
            set range [expr {[lindex $values 0] eq [lindex $values end] ? [lindex $values 0] : "[lindex $values 0]% to [lindex $values end]"}]
            string cat "splitting $type changes the delay of the edge it drives by $range%"
        }]
        lappend lines "At $corner, [join $parts {, and }]." ""
        lappend lines [row {cell device rule {split (us)} {unsplit (us)} faster {split − unsplit (%)} {rule chose faster}}]
        lappend lines [row {--- --- --- ---: ---: --- ---: ---}]
        foreach entry [dict get $run rows] {
            lappend lines [row [lmap key {cell device rule split_us unsplit_us faster difference chose} { dict get $entry $key }]]
        }
        lappend lines ""
    }

    lappend lines "## Misses" ""
    lappend lines "A miss is a row where the rule's form is the slower one. Delays are compared as written, to $digits\
        significant digits, and equal delays count the unsplit form as the faster, as the rule keeps a device\
        whose COC equals COC_INWE." ""
    set misses {}
    foreach corner $corners {
        foreach entry [dict get $runs $corner rows] {
            if {[dict get $entry chose] eq "no"} {
                lappend misses "- `[dict get $entry cell]-[dict get $entry device]-$corner`: the rule says\
                    [dict get $entry rule], the [dict get $entry faster] form is faster (split [dict get $entry split_us] us,\
                    unsplit [dict get $entry unsplit_us] us)."
            }
        }
    }
    if {[llength $misses]} { lappend lines {*}$misses } else { lappend lines "None." }
    lappend lines ""

    lappend lines "## Run" ""
    lappend lines "One ngspice session per corner runs every chain in one transient, with the kit's combined models and\
        the configuration's options. The input is held low for $lead expected stage delays, ramps up over $ramp,\
        stays high for $slot, ramps down and stays low for $slot more. The expected delay is the largest first\
        entry (least input transition and load) of cell_rise and cell_fall of the chains' cells in the committed Liberty, and\
        the largest step is that delay over $steps. A run fails when a measured delay spans fewer than\
        $least_steps largest steps, or when a stage's input, output or load output lies more than\
        [expr {round(100 * $settled)}]% of the supply from its rail at the end of a slot." ""
    lappend lines [row {corner chains {expected delay (us)} {stop (us)} {largest step (ns)} points {ngspice wall time (s)}}]
    lappend lines [row {--- ---: ---: ---: ---: ---: ---:}]
    foreach corner $corners {
        set run [dict get $runs $corner]
        set timing [dict get $run timing]
        lappend lines [row [list $corner [dict get $run chains] [us [dict get $timing expected]] [us [dict get $timing stop]] \
            [format %.4g [expr {[dict get $timing step] * 1e9}]] [dict get $run points] [format %.1f [dict get $run seconds]]]]
    }
    lappend lines "" "The whole script took [format %.1f $seconds] s of wall time on one core."
    return [join $lines \n]
}

# READER

# The report's rows for ROWS (dicts with cell and device) at CORNERS: dict "cell device corner" ->
# dict rule split unsplit faster difference chose. A missing, repeated or garbled row is an error,
# as is a faster form or verdict that does not follow from the delays.
proc ::split::read_report {path rows {corners {tt ss}}} {
    set text [sim::read_text $path]
    set corner ""
    set entries [dict create]
    foreach line [split $text \n] {
        if {[regexp {^## (\S+)\s*$} $line -> heading]} {
            set corner [expr {$heading in $corners ? $heading : ""}]
            continue
        }
        if {$corner eq "" || ![string match |* $line] || [string match {| cell *} $line] || [string match {| ---*} $line]} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
        if {[llength $cells] != 8} { error "split: $path: garbled row at $corner: $line" }
        lassign $cells cell device rule split unsplit faster difference chose
        set key [list $cell $device $corner]
        if {[dict exists $entries $key]} { error "split: $path lists $key twice" }
        foreach {name value} [list split $split unsplit $unsplit] {
            if {![sim::is_number $value] || $value <= 0} { error "split: $path: $key has a garbled $name delay '$value'" }
        }
        if {[faster $split $unsplit] ne $faster} { error "split: $path: $key names $faster faster, the delays say [faster $split $unsplit]" }
        set chosen [expr {[rule_form $rule] eq $faster ? "yes" : "no"}]
        if {$chose ne $chosen} { error "split: $path: $key says '$chose' where the rule chose the faster form: $chosen" }
        if {![sim::is_number $difference] || abs($difference - [difference $split $unsplit]) > 0.006} {
            error "split: $path: $key has difference '$difference', the delays give [difference $split $unsplit]"
        }
        dict set entries $key [dict create rule $rule split $split unsplit $unsplit faster $faster difference $difference chose $chose]
    }
    set result [dict create]
    foreach corner $corners {
        foreach row $rows {
            set key [list [dict get $row cell] [dict get $row device] $corner]
            if {![dict exists $entries $key]} { error "split: $path has no row $key" }
            if {[dict get $entries $key rule] ne [dict get $row rule]} {
                error "split: $path: $key says rule [dict get $entries $key rule], the decisions say [dict get $row rule]"
            }
            dict set result $key [dict get $entries $key]
        }
    }
    if {[dict size $entries] != [dict size $result]} { error "split: $path has rows the decisions do not list" }
    return $result
}

# MAIN

proc ::split::main {arguments} {
    variable root
    variable corners
    set start [clock milliseconds]
    set decisions [file join $root results decisions.tsv]
    set out [file join $root build study split.md]
    set folder [file join $root build split]
    set usage "split: usage: tclsh study/split/split.tcl ?-decisions PATH? ?-out PATH? ?-folder DIR?"
    if {[llength $arguments] % 2} { error $usage }
    foreach {option value} $arguments {
        switch -- $option {
            -decisions { set decisions $value }
            -out       { set out $value }
            -folder    { set folder $value }
            default    { error $usage }
        }
    }
    set state [sim::commit_name $root]

    # pairs and their netlists
    set rows [read_decisions $decisions]
    set pairs [pairs $rows]
    set netlist_paths [dict create]
    set netlists [dict create]
    foreach pair $pairs {
        foreach role {cell split unsplit} {
            set cell [dict get $pair $role]
            if {[dict exists $netlists $cell]} continue
            set path [file join $root build extracted $cell.spice]
            set netlist [read_netlist $path]
            if {[dict get $netlist cell] ne $cell} { error "split: $path holds [dict get $netlist cell], not $cell" }
            dict set netlist_paths $cell $path
            dict set netlists $cell $netlist
        }
    }
    set pairs [lmap pair $pairs { check_pair $pair $netlists }]

    # one session per corner
    file delete -force $folder
    set runs [dict create]
    foreach corner $corners {
        set liberty [file join $root liberty pts_$corner.lib]
        dict set runs $corner [run_corner $corner $pairs $netlist_paths $liberty $folder]
        puts "split: $corner in [format %.1f [dict get $runs $corner seconds]] s, [dict get $runs $corner points] points"
    }

    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set text [report $runs $pairs [dict create netlists $netlist_paths decisions $decisions folder $folder] $state $seconds]

    # Written beside the target and renamed, so a failed run leaves no half file.
    file mkdir [file dirname $out]
    set handle [open $out.part w]
    puts $handle $text
    close $handle
    file rename -force $out.part $out
    read_report $out $rows $corners
    puts "split: wrote [shown $out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {split::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
