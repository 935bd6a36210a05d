source [file join [file dirname [file normalize [info script]]] .. sim cells.tcl]

namespace eval ::ring {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable generator "tclsh benches/ring.tcl"
    variable ports {EN TAP VDD VDD_DIV VSS}

    # COUNTS
    # Every time in a deck follows from the ring period that the deck measures in its first runs,
    # so one deck serves tt and ss alike.
    variable stages 19          ;# the NAND2 and 18 inverters
    variable window 32          ;# ring periods of the divide, swing and energy window
    variable divide 16          ;# so the tap's first rise comes within this many ring periods
    variable steps 10           ;# largest time step: a stage delay over this
    variable calibration 3.5    ;# estimated ring periods of the period run
    variable start_fall 3       ;# the window opens at this falling edge of r18
    variable margin 1           ;# ring periods from the window's end to the enable's fall
    variable settle 2           ;# ring periods from the enable's fall to the stop window
    variable quiet 1            ;# ring periods of the stop window
    variable first_span 1e-6    ;# edge search: the first run lasts twice this
    variable doublings 20       ;# edge search: runs at most
    variable search_points 100  ;# edge search: time steps of each run
    variable mask 10            ;# volts pushed onto samples outside a window, far beyond the supply

    # TAP AND CLOCK PATH
    # Each project input on the path: its node, the cell and pin it drives, and the node's period in
    # ring periods. The bench reports the slowest 20% to 80% edge at each pin against its max_transition.
    variable tap_path {
        r18  pts_inv_tap A   1
        clkb pts_inv_clk A   1
        clk  pts_tff     CLK 1
        q1   pts_tff     CLK 2
        q2   pts_tff     CLK 4
        q3   pts_tff     CLK 8
    }
}

# rings of the cell list, one bench each
proc ::ring::variants {{list ""}} {
    variable ports
    set result {}
    foreach cell [cells::of_stage all $list bench] {
        if {![regexp {^pts_ring_(\w+)$} $cell -> variant]} continue
        if {[cells::ports $cell $list] ne $ports} {
            error "ring: $cell has ports '[cells::ports $cell $list]', not '$ports'"
        }
        lappend result $variant
    }
    if {![llength $result]} { error "ring: the cell list holds no pts_ring_* bench cell" }
    return $result
}

# ring nodes r0 ... r18, under an instance prefix such as xdut.
proc ::ring::nodes {prefix} {
    variable stages
    set result {}
    for {set stage 0} {$stage < $stages} {incr stage} { lappend result ${prefix}r$stage }
    return $result
}

# POWER-UP
# The ring starts with exactly one stage in the wrong state: r18 and every even node low, so the
# NAND2 output r0 rises first. r18 rises a half period later, and clk, two buffers on, rises with it.
# With every flop holding Q low in its clock-low state (m and s low), that first clk edge ripples up
# to TAP, so the tap rises on the first ring edge that reaches it.
proc ::ring::initial {prefix flops} {
    set values {}
    set stage 0
    foreach node [nodes $prefix] {
        lappend values "v($node)=[expr {$stage % 2 ? "{vdd}" : "0"}]"
        incr stage
    }
    foreach flop $flops {
        foreach {node value} {m 0 mb {{vdd}} s 0 sb {{vdd}}} { lappend values "v($prefix$flop.$node)=$value" }
    }
    set lines {}
    for {set index 0} {$index < [llength $values]} {incr index 8} {
        lappend lines [expr {$index ? "+ " : ".ic "}][join [lrange $values $index [expr {$index + 7}]] " "]
    }
    return [join $lines \n]
}

# CONTROL BLOCK

# Counted edges of a node in the current plot: vector name, node, fall or rise.
proc ::ring::count {name node direction} {
    set pair [expr {$direction eq "fall" ? "high\[0,n-2\] - high\[1,n-1\]" : "high\[1,n-1\] - high\[0,n-2\]"}]
    return "let high = v($node) gt half\nlet $name = mean(($pair) gt 0)*(n-1)"
}

# Largest max - min of the nodes over the samples where vector gate is 1, into vector name.
proc ::ring::swing {name nodes gate} {
    variable mask
    set line "let swing = vecmax(v(\$node) - $mask*(1 - $gate)) - vecmin(v(\$node) + $mask*(1 - $gate))"
    return [join [list "let $name = 0" "foreach node $nodes" "  $line" "  if swing > $name" "    let $name = swing" "  end" "end"] \n]
}

# the figure that holds the slowest edge at a cell's pin
proc ::ring::edge_figure {cell pin} {
    regsub {^pts_} $cell {} short
    return "edge_${short}_[string tolower $pin]_us"
}

# the tap path's distinct cell pins, in path order
proc ::ring::edge_pins {} {
    variable tap_path
    set pins {}
    foreach {node cell pin periods} $tap_path {
        if {[list $cell $pin] ni $pins} { lappend pins [list $cell $pin] }
    }
    return $pins
}

# The slowest 20% to 80% edge, rising or falling, of each tap-path node over the window, and the
# slowest at each pin. Counting starts a quarter of the node's period after its first crossing in the
# window, between two of its edges, so that the 20% and 80% crossings of one count pair up.
proc ::ring::edges {prefix} {
    variable tap_path
    variable window
    set lines [list "let low = 0.2*supply" "let high = 0.8*supply"]
    set figures {}
    foreach {node cell pin periods} $tap_path {
        set figure [edge_figure $cell $pin]
        if {$figure ni $figures} {
            lappend figures $figure
            lappend lines "let $figure = 0"
        }
        set count [expr {$window / $periods - 1}]
        lappend lines \
            "meas tran edge_mid when v($prefix$node)=\$&half cross=1 td=\$&ring_start" \
            "let edge_from = edge_mid + [expr {$periods / 4.0}]*period" \
            "let edge_count = 1" \
            "while edge_count le $count" \
            "  meas tran edge_low when v($prefix$node)=\$&low rise=\$&edge_count td=\$&edge_from" \
            "  meas tran edge_high when v($prefix$node)=\$&high rise=\$&edge_count td=\$&edge_from" \
            "  let edge = 1e6*(edge_high - edge_low)" \
            "  if edge > $figure" \
            "    let $figure = edge" \
            "  end" \
            "  meas tran edge_high when v($prefix$node)=\$&high fall=\$&edge_count td=\$&edge_from" \
            "  meas tran edge_low when v($prefix$node)=\$&low fall=\$&edge_count td=\$&edge_from" \
            "  let edge = 1e6*(edge_low - edge_high)" \
            "  if edge > $figure" \
            "    let $figure = edge" \
            "  end" \
            "  let edge_count = edge_count + 1" \
            "end"
    }
    return [list [join $lines \n] $figures]
}

proc ::ring::indent {text} {
    return [join [lmap line [split $text \n] { expr {$line eq "" ? "" : "  $line"} }] \n]
}

# The edge search doubles a short run until r18 has fallen once, half a ring period after the
# start, and the tap has risen once. A run of a fixed count of stage delays then measures the period,
# which sets the step and stop time of the one long run. tap is the tap node, or "" for the stages
# alone (no tap, no enable fall, no stop test). In mode divide the enable stays high and the long run
# gives the divide ratio alone, and a tap that stops is reported as a finding rather than an error.
# setup holds control lines that run before the first transient, and nothing resets the circuit
# after them in that mode.
proc ::ring::control {label prefix tap {mode full} {setup ""}} {
    variable stages
    variable window
    variable steps
    variable calibration
    variable start_fall
    variable margin
    variable settle
    variable quiet
    variable first_span
    variable doublings
    variable search_points
    variable divide
    set r18 ${prefix}r[expr {$stages - 1}]
    set delays [expr {2 * $stages}]
    set saved [lmap node [nodes $prefix] { string cat "v($node)" }]
    if {$tap ne ""} {
        variable tap_path
        lappend saved v($tap)
        foreach {node - - -} $tap_path {
            if {"v($prefix$node)" ni $saved} { lappend saved v($prefix$node) }
        }
        lassign [edges $prefix] edge_lines edge_figures
    }
    lappend saved v(VDD) i(VDD)
    if {$tap ne ""} { lappend saved i(VDD_DIV) }
    set persistent {tries found half n high ring_falls tap_rises guess delay step begin enable_fall stop}

    if {$mode ni {full divide} || ($mode eq "divide" && $tap eq "")} { error "ring: no control mode '$mode' for tap '$tap'" }
    set found "ring_falls ge 1"
    set search [count ring_falls $r18 fall]
    set searching "found = 0 and tries < $doublings"
    if {$tap ne ""} {
        append found " and tap_rises ge 1"
        append search \n[count tap_rises $tap rise]
        append searching " and ring_falls le $divide"
    }
    if {$setup ne ""} { set setup "\n$setup" }

    set text [subst {.control
set num_threads=1
save [join $saved " "]

* EDGE SEARCH
* Vectors made before the first run belong to the const plot, so they outlive 'destroy all'.
[join [lmap name $persistent { string cat "let $name = 0" }] \n]$setup
let span = $first_span
while $searching
  let tries = tries + 1
  let span = 2*span
  let step = span/$search_points
  destroy all
  tran \$&step \$&span 0 \$&step
  let half = v(VDD)\[0\]/2
  let n = length(time)
[indent $search]
  if $found
    let found = 1
  end
end
if ring_falls = 0
  echo "Error: $label: r18 did not fall in $doublings doubled runs"
end
}]
    if {$tap ne ""} {
        set verdict [expr {$mode eq "divide" ? "" : "Error: "}]
        append text [subst {if ring_falls > 0 and found = 0
  echo "$verdict$label: the tap did not rise while r18 fell \$&ring_falls times"
end
}]
    }
    append text "if found = 1\n"

    # period run
    set plan [subst {meas tran first_fall when v($r18)=\$&half fall=1
let guess = 2*first_fall}]
    if {$tap ne ""} {
        append plan [subst {
meas tran first_tap when v($tap)=\$&half rise=1
let begin = first_tap}]
    }
    append plan [subst {

* RING PERIOD
let step = guess/$delays/$steps
let span = $calibration*guess
destroy all
tran \$&step \$&span 0 \$&step
meas tran second_fall when v($r18)=\$&half fall=[expr {$start_fall - 1}]
meas tran third_fall when v($r18)=\$&half fall=$start_fall
let guess = third_fall - second_fall
let delay = guess/$delays
let step = delay/$steps
if third_fall > begin
  let begin = third_fall
end}]

    # long run
    if {$mode eq "divide"} {
        append plan [subst {
let stop = begin + [expr {$window + $margin}]*guess
destroy all
tran \$&step \$&stop 0 \$&step
let half = v(VDD)\[0\]/2

* DIVIDE RATIO OVER $window RING PERIODS
meas tran ring_start when v($r18)=\$&half fall=$start_fall
meas tran ring_end when v($r18)=\$&half fall=[expr {$start_fall + $window}]
let period = (ring_end - ring_start)/$window
let period_us = 1e6*period
let n = length(time)
[count tap_rises $tap rise]
if tap_rises ge 3
  meas tran tap_start when v($tap)=\$&half rise=1
  meas tran tap_end when v($tap)=\$&half rise=3
  let tap_period_us = 1e6*(tap_end - tap_start)/2
  let divide_ratio = (tap_end - tap_start)/2/period
  print divide_ratio period_us tap_period_us
else
  echo "$label: the tap rose \$&tap_rises times in the long run"
end}]
        append text [indent $plan]\nend\n.endc
        return $text
    }
    if {$tap ne ""} {
        append plan [subst {
let enable_fall = begin + [expr {$window + $margin}]*guess
let stop = enable_fall + [expr {$settle + $quiet}]*guess
alterparam en_fall = \$&enable_fall
alterparam en_edge = \$&delay
alterparam en_held = 0
reset}]
    } else {
        append plan "\nlet stop = begin + [expr {$window + $margin}]*guess"
    }
    append plan [subst {
destroy all
tran \$&step \$&stop 0 \$&step
let supply = v(VDD)\[0\]
let half = supply/2

* WINDOW OF $window RING PERIODS
meas tran ring_start when v($r18)=\$&half fall=$start_fall
meas tran ring_end when v($r18)=\$&half fall=[expr {$start_fall + $window}]
meas tran ring_charge integ i(VDD) from=\$&ring_start to=\$&ring_end
let period = (ring_end - ring_start)/$window
let period_us = 1e6*period
let frequency_khz = 1e-3/period
let ring_energy_fj = -1e15*supply*ring_charge/$window}]
    if {$tap eq ""} {
        append plan "\nprint period_us frequency_khz ring_energy_fj"
    } else {
        append plan [subst {
meas tran tap_start when v($tap)=\$&half rise=1
meas tran tap_end when v($tap)=\$&half rise=3
meas tran divider_charge integ i(VDD_DIV) from=\$&ring_start to=\$&ring_end
let tap_period = (tap_end - tap_start)/2
let tap_period_us = 1e6*tap_period
let divide_ratio = tap_period/period
let divider_energy_fj = -1e15*supply*divider_charge/$window
let inside = (time ge ring_start) and (time le ring_end)
[swing tap_swing $tap inside]
let tap_swing_pct = 100*tap_swing/supply

* EDGES ON THE TAP AND CLOCK PATH
$edge_lines

* STOP TEST
let still = time ge (enable_fall + $settle*guess)
[swing stopped [concat [nodes $prefix] $tap] still]
let stopped_swing_mv = 1e3*stopped
if ring_end > enable_fall or tap_end > enable_fall
  echo "Error: $label: the window ran past the enable's fall"
end
print divide_ratio tap_swing_pct stopped_swing_mv period_us frequency_khz tap_period_us ring_energy_fj divider_energy_fj [join $edge_figures " "]}]
    }
    append text [indent $plan]\nend\n.endc
    return $text
}

# DECKS

# EN holds at vdd (en_held = 1) through the search and period runs, whatever their length, and falls
# at en_fall only in the long run.
proc ::ring::deck {variant} {
    variable generator
    set cell pts_ring_$variant
    set bench ring_$variant
    set flops {xd1 xd2 xd3 xd4}
    return [join [list \
        "* $bench: $cell with its divide-by-16 tap, written by $generator" \
        ".param vdd=0.3" \
        ".param en_fall=1 en_edge=1n en_held=1" \
        "" \
        "* SUPPLIES AND ENABLE" \
        "VDD VDD 0 {vdd}" \
        "VDD_DIV VDD_DIV 0 {vdd}" \
        "VSS VSS 0 0" \
        "VEN EN 0 PWL(0 {vdd} {en_fall} {vdd} {en_fall+en_edge} {vdd*en_held})" \
        "xdut EN TAP VDD VDD_DIV VSS $cell" \
        "" \
        "* POWER-UP" \
        [initial xdut. $flops] \
        "" \
        [control $bench xdut. TAP] \
        ".end"] \n]\n
}

proc ::ring::alone_deck {} {
    variable generator
    variable stages
    set lines [list \
        "* ring_std_alone: the 19 stages of pts_ring_std without buffer or divider, written by $generator" \
        ".param vdd=0.3" \
        "" \
        "* SUPPLIES AND ENABLE" \
        "VDD VDD 0 {vdd}" \
        "VSS VSS 0 0" \
        "VEN EN 0 {vdd}" \
        "" \
        "* STAGES" \
        "x0 r[expr {$stages - 1}] EN r0 VDD VSS pts_nand2_en"]
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend lines "x$stage r[expr {$stage - 1}] r$stage VDD VSS pts_inv_std"
    }
    lappend lines "" "* POWER-UP" [initial "" {}] "" [control ring_std_alone "" ""] ".end"
    return [join $lines \n]\n
}

# the decks by file name
proc ::ring::decks {{list ""}} {
    set result [dict create]
    foreach variant [variants $list] { dict set result ring_$variant.sp [deck $variant] }
    dict set result ring_std_alone.sp [alone_deck]
    return $result
}

proc ::ring::main {arguments} {
    variable root
    if {[llength $arguments] > 1} { error "usage: tclsh benches/ring.tcl ?FOLDER?" }
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root benches]}]
    file mkdir $folder
    dict for {name text} [decks] {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
        puts [file join $folder $name]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ring::main $argv} message]} { puts stderr $message; exit 1 }
}
