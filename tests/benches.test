package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches ring.tcl]
source [file join $root sim sim.tcl]
source [file join $root char liberty.tcl]
set scratch [file join $root build tests benches]
file delete -force $scratch
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# [[bench]] entries of a configuration file: name and deck
proc bench_decks {path} {
    set result [dict create]
    set inside 0
    set name ""
    foreach line [split [sim::read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            set inside [expr {$line eq {[[bench]]}}]
            set name ""
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
            set name $value
        } elseif {$inside && $name ne "" && [regexp {^deck\s*=\s*"([^"]+)"} $line -> value]} {
            dict set result $name $value
        }
    }
    return $result
}

# node = value pairs of a deck's .ic lines
proc initial_values {deck} {
    set text [regsub -all {\n\+} [lindex [regexp -inline {\n\.ic [^\n]*(?:\n\+[^\n]*)*} $deck] 0] " "]
    set result [dict create]
    foreach {- node value} [regexp -all -inline {v\(([^)]+)\)=(\S+)} $text] { dict set result $node $value }
    return $result
}

source [file join $root tests standin.tcl]

# Ideal gates with a delay of R C ln 2 = 0.693 us each, for the stages-alone deck. Each gate draws
# vdd / 19 Meg from VDD.
set ideal_stages {
.subckt pts_inv_std A Y VDD VSS
B1 drive VSS V = 0.15*(1 - tanh(200*(v(A) - 0.15)))
R1 drive Y 1Meg
C1 Y VSS 1p
Rload VDD VSS 19Meg
.ends
.subckt pts_nand2_en A EN Y VDD VSS
B1 drive VSS V = 0.3 - 0.075*(1 + tanh(200*(v(A) - 0.15)))*(1 + tanh(200*(v(EN) - 0.15)))
R1 drive Y 1Meg
C1 Y VSS 1p
Rload VDD VSS 19Meg
.ends}

proc run_standin {name args} {
    set deck [string map {" pts_ring_std\n" " standin_ring\n" "\n.end\n" "\n"} [ring::deck std]]
    append deck ".option [sim::spice_options]\n" [standin {*}$args] "\n.end\n"
    return [sim::measures [sim::run $deck [file join $::scratch $name] 120]]
}

proc figures {values names} {
    return [lmap name $names { format %.4g [dict get $values $name] }]
}

set ring_figures {divide_ratio tap_swing_pct stopped_swing_mv period_us frequency_khz tap_period_us ring_energy_fj divider_energy_fj}

# GENERATOR

test benches-1.1 {every committed deck equals the generator's output} -body {
    set stale {}
    dict for {name text} [ring::decks] {
        set path [file join benches $name]
        if {![file readable $path] || [sim::read_text $path] ne $text} { lappend stale $name }
    }
    set stale
} -result {}

test benches-1.2 {benches/ holds no deck that the generator does not write} -body {
    set extra {}
    foreach path [glob -nocomplain -directory benches *.sp] {
        if {![dict exists [ring::decks] [file tail $path]]} { lappend extra [file tail $path] }
    }
    set extra
} -result {}

test benches-1.3 {each ring of the cell list has its bench on its own deck, and so do the stages alone} -body {
    set wanted [dict create ring_std_alone benches/ring_std_alone.sp]
    foreach variant [ring::variants] { dict set wanted ring_$variant benches/ring_$variant.sp }
    set given [bench_decks signoff/benches.toml]
    list [lsort -stride 2 -index 0 $given] [expr {[dict size $wanted] == 7}] [expr {[lsort -stride 2 -index 0 $wanted] eq [lsort -stride 2 -index 0 $given]}]
} -match glob -result {* 1 1}

test benches-1.4 {the cells' bench keys name benches of the configuration} -body {
    set keys [regexp -all -inline -line {^bench\s*=\s*"([^"]+)"} [sim::read_text signoff/cells-more.toml]]
    set names [dict keys [bench_decks signoff/benches.toml]]
    set missing {}
    foreach {- key} $keys { if {$key ni $names} { lappend missing $key } }
    list [expr {[llength $keys] / 2}] $missing
} -result {6 {}}

test benches-1.5 {a ring whose ports differ from the contract fails} -body {
    ring::variants [write other_ports.tsv "pts_ring_std\tmore\tEN\tTAP\tbench\tVDD VSS\n"]
} -returnCodes error -match glob -result {*pts_ring_std has ports 'EN TAP VDD VSS', not 'EN TAP VDD VDD_DIV VSS'*}

test benches-1.6 {a cell list without a ring fails} -body {
    ring::variants [write no_ring.tsv "pts_inv_std\tcore\tA\tY\tY=!A\n"]
} -returnCodes error -match glob -result {*holds no pts_ring_* bench cell*}

test benches-1.7 {a ring cell with a Liberty function is not taken for a bench} -body {
    ring::variants [write mixed.tsv "pts_ring_std\tmore\tEN\tTAP\tbench\tVDD VDD_DIV VSS\npts_ring_fast\tmore\tEN\tTAP\tTAP=EN\tVDD VDD_DIV VSS\n"]
} -result std

test benches-1.8 {every deck's title line names its generator} -body {
    set missing {}
    dict for {name text} [ring::decks] {
        if {![string match "\\* *written by tclsh benches/ring.tcl" [lindex [split $text \n] 0]]} { lappend missing $name }
    }
    set missing
} -result {}

# DECKS

test benches-2.1 {a ring deck feeds the ring and the divider from separate sources at vdd} -body {
    set deck [ring::deck npts]
    lmap pattern {{^xdut EN TAP VDD VDD_DIV VSS pts_ring_npts$} {^VDD VDD 0 \{vdd\}$} {^VDD_DIV VDD_DIV 0 \{vdd\}$} {^VSS VSS 0 0$}} {
        regexp -line $pattern $deck
    }
} -result {1 1 1 1}

test benches-2.2 {the ring nodes start alternating, r18 and the even nodes low, so clk starts low} -body {
    set values [initial_values [ring::deck std]]
    set levels {}
    for {set stage 0} {$stage < 19} {incr stage} {
        lappend levels [string map {0 low {{vdd}} high} [dict get $values xdut.r$stage]]
    }
    list [lsort -unique [lmap {even odd} [concat $levels none] { list $even $odd }]] [lindex $levels end]
} -result {{{low high} {low none}} low}

test benches-2.3 {every flop starts with Q low in its clock-low state: m and s low, mb and sb high} -body {
    set values [initial_values [ring::deck hd]]
    lsort -unique [lmap flop {xd1 xd2 xd3 xd4} {
        lmap node {m mb s sb} { string map {0 low {{vdd}} high} [dict get $values xdut.$flop.$node] }
    }]
} -result {{low high low high}}

test benches-2.4 {the stages alone close r18 through the NAND2 and have no divider} -body {
    set deck [ring::alone_deck]
    set chain 1
    for {set stage 1} {$stage < 19} {incr stage} {
        if {![regexp -line "^x$stage r[expr {$stage - 1}] r$stage VDD VSS pts_inv_std\$" $deck]} { set chain 0 }
    }
    list [regexp -line {^x0 r18 EN r0 VDD VSS pts_nand2_en$} $deck] $chain \
        [regexp {VDD_DIV|TAP|pts_tff} $deck] [dict size [initial_values $deck]]
} -result {1 1 0 19}

test benches-2.5 {a ring deck prints each figure exactly once, and the stages alone their three} -body {
    list [lmap name $ring_figures { regexp -all -line "^\\s*print .*\\m$name\\M" [ring::deck opt] }] \
        [lmap name {period_us frequency_khz ring_energy_fj tap_period_us} { regexp -all -line "^\\s*print .*\\m$name\\M" [ring::alone_deck] }]
} -result {{1 1 1 1 1 1 1 1} {1 1 1 0}}

test benches-2.6 {every run of a deck is sized from the measured period, never by a stated time} -body {
    list [regexp -all -line {^\s*tran \$&step \$&(span|stop) 0 \$&step$} [ring::deck std]] \
        [regexp -all -line {^\s*tran } [ring::deck std]]
} -result {3 3}

# WHAT THE COMMITTED DECKS MEASURE
# These read the decks that signoff runs, so that a generator change committed with its
# regenerated decks still has to keep the edges, counts and steps below.

set committed [lmap {name path} [bench_decks signoff/benches.toml] { list $name [sim::read_text $path] }]

# "meas tran NAME when v(NODE)=$&half EDGE=COUNT" lines of a deck as NAME {NODE EDGE COUNT}
proc crossings {text} {
    set result {}
    foreach {- name node edge count} [regexp -all -inline -line {^\s*meas tran (\w+) when v\(([\w.]+)\)=\$&half (rise|fall)=(\d+)$} $text] {
        lappend result $name [list $node $edge $count]
    }
    return $result
}

# the figure of a deck line matching PATTERN, whose one group is the figure
proc figure {text pattern} {
    set found [regexp -all -inline -line $pattern $text]
    if {[llength $found] != 2} { error "[expr {[llength $found] / 2}] lines match $pattern" }
    return [lindex $found 1]
}

test benches-4.1 {each ring deck times r18's falls and the tap's rises: the first of each, r18's second and third, the window's third and 35th, the tap's third} -body {
    set results [dict create]
    foreach entry $committed {
        lassign $entry name text
        if {$name ne "ring_std_alone"} { dict lappend results [crossings $text] $name }
    }
    list [dict keys $results] [llength [lindex [dict values $results] 0]]
} -result {{{first_fall {xdut.r18 fall 1} first_tap {TAP rise 1} second_fall {xdut.r18 fall 2} third_fall {xdut.r18 fall 3} ring_start {xdut.r18 fall 3} ring_end {xdut.r18 fall 35} tap_start {TAP rise 1} tap_end {TAP rise 3}}} 6}

test benches-4.2 {the stages alone time r18's falls the same way and nothing else} -body {
    crossings [lindex [lsearch -inline -index 0 $committed ring_std_alone] 1]
} -result {first_fall {r18 fall 1} second_fall {r18 fall 2} third_fall {r18 fall 3} ring_start {r18 fall 3} ring_end {r18 fall 35}}

# Window counts: the period, the ring energy and the divider energy are taken over the falls of r18
# between ring_start and ring_end and divided by their count, the tap period over the tap's rises.
test benches-4.3 {every deck averages period and energy over a window of 32 ring periods, the tap period over 2} -body {
    set results {}
    foreach entry $committed {
        lassign $entry name text
        set edges [crossings $text]
        set window [expr {[lindex [dict get $edges ring_end] 2] - [lindex [dict get $edges ring_start] 2]}]
        set result [list $name $window \
            [figure $text {^\s*let period = \(ring_end - ring_start\)/(\d+)$}] \
            [regexp -line {^\s*meas tran ring_charge integ i\(VDD\) from=\$&ring_start to=\$&ring_end$} $text] \
            [figure $text {^\s*let ring_energy_fj = -1e15\*supply\*ring_charge/(\d+)$}]]
        if {$name ne "ring_std_alone"} {
            lappend result [regexp -line {^\s*meas tran divider_charge integ i\(VDD_DIV\) from=\$&ring_start to=\$&ring_end$} $text] \
                [figure $text {^\s*let divider_energy_fj = -1e15\*supply\*divider_charge/(\d+)$}] \
                [expr {[lindex [dict get $edges tap_end] 2] - [lindex [dict get $edges tap_start] 2]}] \
                [figure $text {^\s*let tap_period = \(tap_end - tap_start\)/(\d+)$}] \
                [expr {[figure $text {^\s*let enable_fall = begin \+ (\d+)\*guess$}] > $window}]
        }
        lappend results $result
    }
    lsort -unique [lmap result $results { lrange $result 1 end }]
} -result {{32 32 1 32} {32 32 1 32 1 32 2 2 1}}

# A stage delay is the ring's period over twice its stage count. r18 first falls half a period
# after power-up, so the period run takes twice that time as the period, and the long run takes the
# period that the period run measured between two falls.
test benches-4.4 {every run after the edge search steps by a tenth of a stage delay, from the period the deck measures} -body {
    set results {}
    foreach entry $committed {
        lassign $entry name text
        set stages [llength [regexp -all -inline {v\((?:xdut\.)?r\d+\)=} [lindex [regexp -inline {\n\.ic [^\n]*(?:\n\+[^\n]*)*} $text] 0]]]
        set sizing [lmap line [regexp -all -inline -line {^\s*(?:let (?:step|delay|guess) = .*|tran .*)$} $text] {
            string map [list /[expr {2 * $stages}] /2N] [string trim $line]
        }]
        lappend results [list $stages $sizing]
    }
    lsort -unique $results
} -result {{19 {{let guess = 0} {let delay = 0} {let step = 0} {let step = span/100} {tran $&step $&span 0 $&step} {let guess = 2*first_fall} {let step = guess/2N/10} {tran $&step $&span 0 $&step} {let guess = third_fall - second_fall} {let delay = guess/2N} {let step = delay/10} {tran $&step $&stop 0 $&step}}}}

# FIGURES ON AN IDEAL STAND-IN

test benches-3.1 {a stand-in of period 10 us dividing by 16 gives its own figures} -body {
    figures [run_standin nominal] $ring_figures
} -result {16 100 0 10 100 160 900 300}

test benches-3.17 {the stand-in's edges on the tap path are 0.6 of its twentieth of a stage delay, within 1%} -body {
    set values [run_standin edges]
    set expected [expr {0.6 * 10.0 / 38 / 20}]
    lmap name {edge_inv_tap_a_us edge_inv_clk_a_us edge_tff_clk_us} { expr {abs([dict get $values $name] / $expected - 1) < 0.01} }
} -result {1 1 1}

test benches-3.2 {a divider that divides by 8 gives 8} -body {
    figures [run_standin by8 divide 8] {divide_ratio tap_period_us}
} -result {8 80}

test benches-3.3 {a tap from 0.03 V to the supply swings 90%, one from 0.031 V less} -body {
    list [figures [run_standin low30 low 0.03] tap_swing_pct] [figures [run_standin low31 low 0.031] tap_swing_pct]
} -result {90 89.67}

test benches-3.4 {the stopped swing is the greatest, on a ring node} -body {
    figures [run_standin ring_larger wiggle {r5 0.02 TAP 0.005}] stopped_swing_mv
} -result 40

test benches-3.5 {the stopped swing is the greatest, on the tap} -body {
    figures [run_standin tap_larger wiggle {r5 0.005 TAP 0.02}] stopped_swing_mv
} -result 40

test benches-3.6 {a tap that first rises after the window's first ring edge leaves the figures as they are} -body {
    figures [run_standin late_tap tap_delay 2.8] {divide_ratio period_us tap_period_us ring_energy_fj}
} -result {16 10 160 900}

test benches-3.7 {a ring that never oscillates fails} -body {
    run_standin still period 1e3
} -returnCodes error -match glob -result {*ring_std: r18 did not fall in 20 doubled runs*}

test benches-3.8 {a tap that never moves fails} -body {
    run_standin no_tap tap_delay 1e6
} -returnCodes error -match glob -result {*ring_std: the tap did not rise while r18 fell * times*}

test benches-3.10 {a ring whose r18 first falls within the last doubled run, at 0.98 s, is measured} -body {
    figures [run_standin slowest period 2.0 tap_delay 0.51] {divide_ratio period_us}
} -result {16 2e+06}

test benches-3.11 {a ring whose r18 first falls just after the last doubled run, at 1.07 s, fails} -body {
    run_standin too_slow period 2.2 tap_delay 0.51
} -returnCodes error -match glob -result {*ring_std: r18 did not fall in 20 doubled runs*}

# The long run's time vector gives the step that ngspice took at most, against the stage delay
# that follows from the period measured on it.
test benches-3.12 {the long run's largest time step is a tenth of a stage delay} -body {
    set probe "  let gaps = time\[1,length(time)-1\] - time\[0,length(time)-2\]\n  let step_share = vecmax(gaps)/(period/38)\n  print step_share\n"
    set deck [string map [list " pts_ring_std\n" " standin_ring\n" "\n.end\n" "\n" "  print divide_ratio" "$probe  print divide_ratio"] [ring::deck std]]
    append deck ".option [sim::spice_options]\n" [standin] "\n.end\n"
    figures [sim::measures [sim::run $deck [file join $scratch step] 120]] step_share
} -result 0.1

test benches-3.9 {the stages alone, as ideal gates, give a period of 38 R C ln 2 and their resistors' energy} -body {
    set deck [string map {"\n.end\n" "\n"} [ring::alone_deck]]
    append deck ".option [sim::spice_options]\n" $ideal_stages "\n.end\n"
    set values [sim::measures [sim::run $deck [file join $scratch alone] 120]]
    set period [dict get $values period_us]
    list [expr {abs($period / (38 * log(2)) - 1) < 0.02}] \
        [format %.4g [expr {[dict get $values ring_energy_fj] / (0.09 / 1e6 * $period * 1e-6 * 1e15)}]] \
        [format %.4g [expr {[dict get $values frequency_khz] * $period}]]
} -result {1 1 1000}

# STEP AGAINST THE DIVIDER
# The long run's largest step is a tenth of a stage delay, which follows the ring and not the
# divider. A step longer than a tenth of the flop's least clock-to-Q leaves the flop's internal
# edges unresolved, and under the kit's mismatch models a flop of pts_ring_hd at ss then settled
# into its other state between two time points, which a step four times finer did not do.
proc least_clock_to_q {corner} {
    set library [liberty::parse [sim::read_text [file join liberty pts_$corner.lib]]]
    set cells [liberty::children $library cell pts_tff]
    if {[llength $cells] != 1} { error "pts_tff is not in pts_$corner.lib once" }
    set least {}
    foreach pin [liberty::children [lindex $cells 0] pin Q] {
        foreach timing [liberty::children $pin timing] {
            if {[liberty::attr $timing related_pin] ne "CLK"} continue
            foreach name {cell_rise cell_fall} {
                foreach row [liberty::values [lindex [liberty::children $timing $name] 0]] {
                    foreach value $row { if {$least eq "" || $value < $least} { set least $value } }
                }
            }
        }
    }
    if {$least eq ""} { error "pts_tff has no clock-to-Q in pts_$corner.lib" }
    return [expr {$least * 1e-3}]
}

test benches-5.1 {each ring bench's largest step is at most a tenth of the divider flop's least clock-to-Q} -body {
    set coarse {}
    set lines [lrange [split [string trim [sim::read_text results/rings.tsv]] \n] 2 end]
    if {![llength $lines]} { error "results/rings.tsv has no rows" }
    foreach line $lines {
        lassign [split $line \t] ring corner period
        set step [expr {$period / (2 * $ring::stages) / $ring::steps}]
        if {$step > [least_clock_to_q $corner] / 10} { lappend coarse "$ring $corner [format %.3g $step] us" }
    }
    set coarse
} -result {}

cleanupTests
