namespace eval ::char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here ..]]
    variable thresholds {0.2 0.8}  ;# the library's slew thresholds, share of swing
    variable cut 0.005             ;# share of swing left off each end of a measured edge
    variable tolerance 0.004       ;# largest share error of the simplified edge
}
if {[info commands ::sim::header] eq ""} { source [file join $::char::root sim sim.tcl] }

# READER

# The [models] waveform of a configuration as a list of {time share}. The value may run over
# several lines until its brackets close.
proc ::char::read_waveform {{path ""}} {
    if {$path eq ""} { set path $::sim::config }
    set table ""
    set value ""
    set open 0
    foreach line [split [sim::read_text $path] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$open} {
            append value $line
        } elseif {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> name]} {
            set table $name
            continue
        } elseif {$table eq "models" && [regexp {^waveform\s*=\s*(.*)$} $line -> value]} {
            set open 1
        } else {
            continue
        }
        set depth [expr {[regexp -all {\[} $value] - [regexp -all {\]} $value]}]
        if {$depth <= 0} { set open 0; break }
    }
    if {$value eq ""} { error "char: no \[models\] waveform in $path" }
    if {$open} { error "char: the \[models\] waveform in $path is not closed" }

    set text [regsub -all {\s+} $value ""]
    set pair {\[[^][,]+,[^][,]+\]}
    if {![regexp "^\\\[($pair,)*$pair,?\\\]\$" $text]} { error "char: garbled \[models\] waveform in $path: $value" }
    set points {}
    foreach {- time share} [regexp -all -inline {\[([^][,]+),([^][,]+)\]} $text] {
        foreach x [list $time $share] {
            if {![sim::is_number $x]} { error "char: \[models\] waveform in $path has '$x', which is no number" }
        }
        lappend points [list $time $share]
    }
    check_waveform $points $path
    return $points
}

# Times must rise and shares must not fall, from exactly 0 to exactly 1.
proc ::char::check_waveform {points where} {
    if {[llength $points] < 2} { error "char: the waveform in $where has fewer than two points" }
    if {[lindex $points 0 1] != 0} { error "char: the waveform in $where starts at share [lindex $points 0 1], not 0" }
    if {[lindex $points end 1] != 1} { error "char: the waveform in $where ends at share [lindex $points end 1], not 1" }
    set previous {}
    foreach point $points {
        lassign $point time share
        if {$share < 0 || $share > 1} { error "char: the waveform in $where has share $share outside 0 to 1" }
        if {$previous ne ""} {
            lassign $previous before level
            if {$time <= $before} { error "char: the waveform in $where has time $time after $before" }
            if {$share < $level} { error "char: the waveform in $where falls from share $level to $share" }
        }
        set previous $point
    }
}

# first time the waveform reaches a share, on its straight segments
proc ::char::share_time {points share} {
    lassign [lindex $points 0] before level
    if {$share <= $level} { return $before }
    foreach point [lrange $points 1 end] {
        lassign $point time next
        if {$next >= $share} { return [expr {$before + ($time - $before) * ($share - $level) / double($next - $level)}] }
        set before $time
        set level $next
    }
    error "char: the waveform never reaches share $share"
}

# The waveform with its time counted from its first point in units of the 20% to 80% time, so that
# a table transition times each time gives the edge.
proc ::char::edge_shape {{path ""}} { return [in_transitions [read_waveform $path]] }

proc ::char::in_transitions {points} {
    variable thresholds
    lassign $thresholds low high
    set span [expr {[share_time $points $high] - [share_time $points $low]}]
    if {$span <= 0} { error "char: the waveform's 20% to 80% time is not positive" }
    set start [lindex $points 0 0]
    lmap point $points { list [expr {([lindex $point 0] - $start) / $span}] [lindex $point 1] }
}

# edge length and the input's 50% crossing, in table transitions
proc ::char::edge_length {{path ""}} { return [lindex [edge_shape $path] end 0] }
proc ::char::edge_crossing {{path ""}} { return [share_time [edge_shape $path] 0.5] }

# NORMALISATION

# One measured edge (times in s, levels in V) as {time share} in units of its own 20% to 80% time,
# from where it has left its first rail by the cut to where it is within the cut of the other rail.
# The two ends are set to exactly 0 and 1.
proc ::char::normalise {times levels vdd} {
    variable thresholds
    variable cut
    if {[llength $times] != [llength $levels] || [llength $times] < 2} { error "char: an edge needs as many times as levels, two at least" }
    set rising [expr {[lindex $levels end] > [lindex $levels 0]}]
    set samples {}
    foreach time $times level $levels {
        lappend samples [list $time [expr {$rising ? $level / double($vdd) : 1.0 - $level / double($vdd)}]]
    }

    # ends
    set first -1
    set last -1
    set index 0
    foreach sample $samples {
        if {$first < 0 && [lindex $sample 1] >= $cut} { set first [expr {max($index - 1, 0)}] }
        if {$first >= 0 && [lindex $sample 1] >= 1.0 - $cut} { set last $index; break }
        incr index
    }
    if {$first < 0 || $last < 0} { error "char: the edge does not run from within [expr {100 * $cut}]% of one rail to within it of the other" }
    set edge [lrange $samples $first $last]
    for {set index 1} {$index < [llength $edge]} {incr index} {
        if {[lindex $edge $index 1] < [lindex $edge $index-1 1] - $cut} { error "char: the edge turns back at [lindex $edge $index 0] s" }
    }

    # time in 20% to 80% units from the first point
    lassign $thresholds low high
    set span [expr {[share_time $edge $high] - [share_time $edge $low]}]
    set start [lindex $edge 0 0]
    set result {}
    foreach sample $edge {
        set share [expr {min(max([lindex $sample 1], 0.0), 1.0)}]
        lappend result [list [expr {([lindex $sample 0] - $start) / $span}] $share]
    }
    lset result 0 1 0.0
    lset result end 1 1.0
    return $result
}

# an edge with its 50% crossing at time 0
proc ::char::centred {edge} {
    set middle [share_time $edge 0.5]
    return [lmap point $edge { list [expr {[lindex $point 0] - $middle}] [lindex $point 1] }]
}

# The mean of two normalised edges, taken in time at each share so that it stays monotonic, each on
# its own 50% crossing. The result is counted from its first point in its own 20% to 80% time.
proc ::char::mean_edge {first second {count 400}} {
    variable thresholds
    set shifted [list [centred $first] [centred $second]]
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        set share [expr {double($index) / $count}]
        set time [expr {([share_time [lindex $shifted 0] $share] + [share_time [lindex $shifted 1] $share]) / 2.0}]
        if {[llength $result] && $time <= [lindex $result end 0]} continue
        lappend result [list $time $share]
    }
    lassign $thresholds low high
    set span [expr {[share_time $result $high] - [share_time $result $low]}]
    set start [lindex $result 0 0]
    return [lmap point $result { list [expr {([lindex $point 0] - $start) / $span}] [lindex $point 1] }]
}

# share of a piecewise-linear edge at a time
proc ::char::share_at {points time} {
    if {$time <= [lindex $points 0 0]} { return [lindex $points 0 1] }
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous before level
        lassign $point after next
        if {$time <= $after} { return [expr {$level + ($next - $level) * ($time - $before) / double($after - $before)}] }
    }
    return [lindex $points end 1]
}

# Fewest points (Douglas and Peucker) that hold the edge within the tolerance of swing.
proc ::char::simplify {points {limit ""}} {
    variable tolerance
    if {$limit eq ""} { set limit $tolerance }
    set keep [dict create 0 1 [expr {[llength $points] - 1}] 1]
    set spans [list [list 0 [expr {[llength $points] - 1}]]]
    while {[llength $spans]} {
        set spans [lassign $spans span]
        lassign $span from to
        lassign [lindex $points $from] time0 share0
        lassign [lindex $points $to] time1 share1
        set worst -1
        set error 0
        for {set index [expr {$from + 1}]} {$index < $to} {incr index} {
            lassign [lindex $points $index] time share
            set line [expr {$share0 + ($share1 - $share0) * ($time - $time0) / double($time1 - $time0)}]
            if {abs($share - $line) > $error} { set error [expr {abs($share - $line)}]; set worst $index }
        }
        if {$error > $limit} {
            dict set keep $worst 1
            lappend spans [list $from $worst] [list $worst $to]
        }
    }
    return [lmap index [lsort -integer [dict keys $keep]] { lindex $points $index }]
}

# largest share error of a simplified edge against the edge it came from
proc ::char::shape_error {points simple} {
    set error 0
    foreach point $points { set error [expr {max($error, abs([share_at $simple [lindex $point 0]] - [lindex $point 1]))}] }
    foreach point $simple { set error [expr {max($error, abs([share_at $points [lindex $point 0]] - [lindex $point 1]))}] }
    return $error
}

# CONFIGURATION

proc ::char::waveform_value {points} {
    set pairs [lmap point $points { format {[%s, %s]} [format %.4g [lindex $point 0]] [format %.4g [lindex $point 1]] }]
    return "\[[join $pairs {, }]\]"
}

# The configuration's text with its [models] waveform and the line above it replaced, or with a
# [models] table added at the end. Other lines are left as they are.
proc ::char::config_with {text comment value} {
    set lines [split [string trimright $text \n] \n]
    set table ""
    set models -1
    set line_index -1
    set index 0
    foreach line $lines {
        set bare [string trim $line]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $bare -> name]} {
            set table $name
            if {$name eq "models"} { set models $index }
        } elseif {$table eq "models" && [regexp {^waveform\s*=} $bare]} {
            set line_index $index
        }
        incr index
    }
    set entry [list "# $comment" "waveform = $value"]
    if {$line_index >= 0} {
        if {[string match {\[*} [lindex $lines $line_index end]] || ![regexp {\]\s*(#.*)?$} [lindex $lines $line_index]]} {
            error "char: the \[models\] waveform spans lines, so it is not rewritten"
        }
        set from $line_index
        if {[string match "# written by tclsh char/waveform.tcl*" [string trim [lindex $lines $line_index-1]]]} { incr from -1 }
        set lines [lreplace $lines $from $line_index {*}$entry]
    } elseif {$models >= 0} {
        set lines [linsert $lines [expr {$models + 1}] {*}$entry]
    } else {
        lappend lines "" {[models]} {*}$entry
    }
    return "[join $lines \n]\n"
}

# BENCH

# A ramp shapes the edge into pts_inv_std (shape), which drives a pts_inv_std (driver), which drives
# the pts_inv_std under test (dut) with its load. Node b is the driver's output. Levels are saved
# every step for the generator, and delays and transitions measured for the test.
proc ::char::waveform_bench {corner netlist {driver_load 0} {load 10e-15} {title ""}} {
    set vdd [dict get [sim::corner $corner] vdd]
    if {$title eq ""} { set title "pts_inv_std driven by pts_inv_std at $corner: edge bench written by char/waveform.tcl" }
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set step 5e-9
    set lines [list [sim::header $corner $title] ".include $netlist"]
    lappend lines "VVDD VDD 0 {vdd}" "VVSS VSS 0 0"
    lappend lines "Vin in 0 PWL(0 0 5u 0 6u {vdd} 60u {vdd} 61u 0)"
    lappend lines "Xshape in a VDD VSS pts_inv_std" "Xdriver a b VDD VSS pts_inv_std" "Xdut b y VDD VSS pts_inv_std"
    lappend lines "Cdriver b 0 $driver_load" "Cload y 0 $load"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran $step 120u 0 $step"
    lappend lines "wrdata edge.txt v(b)"
    # b rises in the first half and falls in the second
    lappend lines "meas tran m_b_rise trig v(b) val=$low rise=1 targ v(b) val=$high rise=1"
    lappend lines "meas tran m_b_fall trig v(b) val=$high fall=1 targ v(b) val=$low fall=1"
    lappend lines "meas tran m_y_fall trig v(b) val=$half rise=1 targ v(y) val=$half fall=1"
    lappend lines "meas tran m_y_rise trig v(b) val=$half fall=1 targ v(y) val=$half rise=1"
    lappend lines "meas tran m_y_slew_fall trig v(y) val=$high fall=1 targ v(y) val=$low fall=1"
    lappend lines "meas tran m_y_slew_rise trig v(y) val=$low rise=1 targ v(y) val=$high rise=1"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The two edges of node b from the bench's wrdata file: dict rise fall, each {times levels}. The
# windows follow the input's PWL in waveform_bench.
proc ::char::bench_edges {path} {
    set rise {{} {}}
    set fall {{} {}}
    foreach line [split [sim::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || ![string is double -strict [lindex $words 0]]} continue
        if {[llength $words] != 2 || ![sim::is_number [lindex $words 0]] || ![sim::is_number [lindex $words 1]]} { error "char: garbled line '$line' in $path" }
        lassign $words time level
        if {$time < 5e-6 || $time >= 115e-6} continue
        set which [expr {$time < 60e-6 ? "rise" : "fall"}]
        lassign [set $which] times levels
        lappend times $time
        lappend levels $level
        set $which [list $times $levels]
    }
    if {[llength [lindex $rise 0]] < 100 || [llength [lindex $fall 0]] < 100} { error "char: too few samples of node b in $path" }
    return [dict create rise $rise fall $fall]
}

# COMMAND LINE

proc ::char::waveform_main {arguments} {
    variable root
    if {[llength $arguments]} { error "usage: tclsh char/waveform.tcl" }
    set corner tt
    set netlist [file join $root build extracted pts_inv_std.spice]
    if {![file readable $netlist]} { error "char: no $netlist (make build/extracted/pts_inv_std.spice)" }
    set folder [file join $root build char waveform]
    set out [sim::run [waveform_bench $corner $netlist] $folder]
    sim::measures $out {m_b_rise m_b_fall}
    set vdd [dict get [sim::corner $corner] vdd]

    set edges [bench_edges [file join $folder edge.txt]]
    set rise [normalise {*}[dict get $edges rise] $vdd]
    set fall [normalise {*}[dict get $edges fall] $vdd]
    set mean [mean_edge $rise $fall]
    set value [waveform_value [in_transitions [simplify $mean]]]

    # the value as written, against the mean
    set points [lmap {- time share} [regexp -all -inline {\[([^][,]+), ([^][,]+)\]} $value] { list $time $share }]
    check_waveform $points "the generator's value"
    set error [shape_error $mean [in_transitions $points]]
    if {$error > 0.01} { error "char: the written edge is [format %.4f $error] of swing off the measured one" }

    # configuration
    set comment "written by tclsh char/waveform.tcl: the mean of the rising and falling output edges of pts_inv_std driving pts_inv_std at $corner, time in 20% to 80% transitions"
    set path [file join $root signoff pts.toml]
    set text [config_with [sim::read_text $path] $comment $value]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    if {[read_waveform $path] ne $points} { error "char: $path does not read back as the written waveform" }
    puts "waveform: [llength $points] points within [format %.4f $error] of swing, [format %.3f [lindex $points end 0]] transitions long, into signoff/pts.toml"
    foreach {name edge} [list rising $rise falling $fall] {
        set apart [shape_error [centred $edge] [centred $mean]]
        puts "waveform: the $name edge lasts [format %.3f [lindex $edge end 0]] transitions and lies within [format %.4f $apart] of swing of the mean"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::char::waveform_main $argv} message]} { puts stderr $message; exit 1 }
}
