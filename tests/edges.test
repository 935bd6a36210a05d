package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches edge_rows.tcl]
set cases [file join $root tests cases edges]
set scratch [file join $root build tests edges]
file delete -force $scratch
file mkdir $scratch

# SYNTHETIC EDGES
# Each tap-path node is a square wave of linear edges, so a 20% to 80% transition is 0.6 of its
# edge. The ring period is 10 us and every node but the named ones moves in 1 us.

set ring_period 10e-6

# PWL points of a node with one slow edge: the COUNT-th rise or fall (1-based) takes SLOW seconds
proc square {periods {direction rise} {count 0} {slow 0}} {
    set half [expr {$periods * $::ring_period / 2}]
    set points {0 0}
    set time [expr {$half / 2}]
    set rises 0
    set falls 0
    while {$time < 45 * $::ring_period} {
        incr rises
        set edge [expr {$direction eq "rise" && $rises == $count ? $slow : 1e-6}]
        lappend points $time 0 [expr {$time + $edge}] {{vdd}}
        set time [expr {$time + $half}]
        incr falls
        set edge [expr {$direction eq "fall" && $falls == $count ? $slow : 1e-6}]
        lappend points $time {{vdd}} [expr {$time + $edge}] 0
        set time [expr {$time + $half}]
    }
    return "PWL([join $points { }])"
}

# slow edges: node -> {direction count seconds}
proc edge_deck {slow} {
    set lines [list "* synthetic tap path" ".param vdd=0.3"]
    foreach {node - - periods} $::ring::tap_path {
        set shape [expr {[dict exists $slow $node] ? [dict get $slow $node] : {rise 0 0}}]
        lappend lines "V$node $node 0 [square $periods {*}$shape]" "R$node $node 0 1meg"
    }
    lassign [::ring::edges ""] text figures
    lappend lines ".control" "set num_threads=1" "tran 0.05u [expr {45 * $::ring_period}]" \
        "let supply = 0.3" "let half = 0.15" "let ring_start = 0" "let period = $::ring_period" \
        $text "print [join $figures { }]" ".endc" ".end"
    return [join $lines \n]
}

proc edges_of {name slow} {
    set deck [edge_deck $slow]
    set deck [string map [list ".control" ".option [sim::spice_options]\n.control"] $deck]
    set output [sim::run $deck [file join $::scratch $name] 120]
    set values [sim::measures $output {edge_inv_tap_a_us edge_inv_clk_a_us edge_tff_clk_us}]
    return [lmap key {edge_inv_tap_a_us edge_inv_clk_a_us edge_tff_clk_us} { format %.4f [dict get $values $key] }]
}

test edges-1.1 {the slowest edge is found, late in the window, rising or falling, at each pin} -body {
    edges_of late {r18 {rise 25 2.5e-6} clkb {fall 28 3e-6} q2 {rise 6 5e-6}}
} -result {1.5000 1.8000 3.0000}

test edges-1.2 {the slowest edge is found early in the window too} -body {
    edges_of early {r18 {fall 2 2.5e-6} clkb {rise 2 3e-6} clk {fall 3 4e-6}}
} -result {1.5000 1.8000 2.4000}

test edges-1.3 {the flop clock figure is the slowest over its four nodes, in either order} -body {
    list [edges_of q1_slower {clk {rise 5 2e-6} q1 {fall 4 3e-6}}] [edges_of clk_slower {clk {rise 5 3e-6} q1 {fall 4 2e-6}}]
} -result {{0.6000 0.6000 1.8000} {0.6000 0.6000 1.8000}}

test edges-1.4 {a node that stops moving inside the window fails the run} -body {
    set deck [edge_deck {}]
    regsub {Vq3 q3 0 PWL\([^)]*\)} $deck {Vq3 q3 0 0} deck
    set deck [string map [list ".control" ".option [sim::spice_options]\n.control"] $deck]
    sim::run $deck [file join $scratch stopped] 120
} -returnCodes error -match glob -result {sim: ngspice in * said: *}

# WHAT THE RING DECKS MEASURE

test edges-2.1 {every ring deck saves each tap-path node and pairs a low and a high crossing per edge} -body {
    set problems {}
    dict for {name text} [::ring::decks] {
        if {$name eq "ring_std_alone.sp"} continue
        foreach {node - - -} $::ring::tap_path {
            if {![regexp "\nsave \[^\n\]*v\\(xdut\\.$node\\)" $text]} { lappend problems "$name does not save $node" }
            foreach {first second direction} {low high rise high low fall} {
                set pattern "meas tran edge_$first when v\\(xdut\\.$node\\)=\\$&$first $direction=\\$&edge_count td=\\$&edge_from\n\\s*meas tran edge_$second when v\\(xdut\\.$node\\)=\\$&$second $direction=\\$&edge_count"
                if {![regexp $pattern $text]} { lappend problems "$name: no $direction pair on $node" }
            }
        }
        if {![regexp {let low = 0\.2\*supply\s+let high = 0\.8\*supply} $text]} { lappend problems "$name: levels are not 20% and 80%" }
        if {![regexp {print divide_ratio [^\n]* edge_inv_tap_a_us edge_inv_clk_a_us edge_tff_clk_us\n} $text]} { lappend problems "$name does not print the three edge figures" }
    }
    set problems
} -result {}

test edges-2.2 {each node counts the edges of the window less one, and starts a quarter of its period past a crossing} -body {
    set text [dict get [::ring::decks] ring_std.sp]
    set found {}
    foreach {node - - periods} $::ring::tap_path {
        regexp "edge_mid when v\\(xdut\\.$node\\)\[^\n\]*\n\\s*let edge_from = edge_mid \\+ (\[0-9.\]+)\\*period\n\\s*let edge_count = 1\n\\s*while edge_count le (\[0-9\]+)" $text -> quarter count
        lappend found $node $quarter $count
    }
    set found
} -result {r18 0.25 31 clkb 0.25 31 clk 0.25 31 q1 0.5 15 q2 1.0 7 q3 2.0 3}

# ROWS

proc libraries {tt ss} {
    return [dict create tt [liberty::parse [sim::read_text [file join $::cases $tt]]] ss [liberty::parse [sim::read_text [file join $::cases $ss]]]]
}

test edges-3.1 {each ring has one row per pin and corner, its max the pin's max_transition in us} -body {
    set text [::ring::edge_rows [libraries limits_tt.lib limits_ss.lib]]
    set rows {}
    foreach {- name figure max corner} [regexp -all -inline {name = "([^"]+)"\nfigure = "([^"]+)"\nmax = (\S+)\nunit = "us"\ncorners = \["(\w+)"\]} $text] {
        if {[string match ring_std_* $name]} { lappend rows $name $figure $max $corner }
    }
    set rows
} -result {ring_std_edge_inv_tap_a_tt ring_std.edge_inv_tap_a_us 700 tt ring_std_edge_inv_tap_a_ss ring_std.edge_inv_tap_a_us 5000 ss ring_std_edge_inv_clk_a_tt ring_std.edge_inv_clk_a_us 62.5 tt ring_std_edge_inv_clk_a_ss ring_std.edge_inv_clk_a_us 800 ss ring_std_edge_tff_clk_tt ring_std.edge_tff_clk_us 40 tt ring_std_edge_tff_clk_ss ring_std.edge_tff_clk_us 150 ss}

test edges-3.2 {every ring of the cell list gets its six rows} -body {
    set text [::ring::edge_rows [libraries limits_tt.lib limits_ss.lib]]
    list [llength [regexp -all -inline {\[\[spec\]\]} $text]] [expr {6 * [llength [::ring::variants]]}]
} -result {36 36}

test edges-3.3 {a pin without max_transition fails} -body {
    ::ring::edge_rows [libraries no_limit.lib limits_ss.lib]
} -returnCodes error -result {liberty: pts_inv_clk pin A has no max_transition}

test edges-3.4 {a garbled max_transition fails} -body {
    ::ring::edge_rows [libraries limits_tt.lib garbled_limit.lib]
} -returnCodes error -match glob -result {liberty: max_transition of pts_inv_clk A is not a number: 'fast'}

test edges-3.5 {a max_transition below zero fails} -body {
    ::ring::edge_rows [libraries negative_limit.lib limits_ss.lib]
} -returnCodes error -result {liberty: max_transition of pts_inv_clk A is -62500}

test edges-3.6 {a library without the flop fails} -body {
    ::ring::edge_rows [libraries limits_tt.lib no_flop.lib]
} -returnCodes error -result {liberty: the library has 0 cells pts_tff}

test edges-3.7 {the committed rows are the generator's output on the committed Liberty} -body {
    set libraries [dict create]
    foreach corner {tt ss} { dict set libraries $corner [liberty::parse [sim::read_text [file join $root liberty pts_$corner.lib]]] }
    expr {[::ring::edge_rows $libraries] eq [sim::read_text [file join $root signoff ring_edges.toml]]}
} -result 1

test edges-3.8 {the configuration includes the rows} -body {
    regexp {include = \[[^\]]*"signoff/ring_edges.toml"} [sim::read_text [file join $root signoff pts.toml]]
} -result 1

cleanupTests
