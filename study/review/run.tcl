set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root sim sim.tcl]
cd $root

proc say {name value} { puts [format "%s = %s" $name $value] }

# DECKS

# The header goes in here because ngspice does not expand $PDK_ROOT in a .lib line. A circuit line
# "@device NAME DRAIN GATE SOURCE BODY MODEL W L" becomes the kit device with its diffusion.
proc deck {case part circuit corner} {
    set lines [list [::sim::header $corner "review $case $part ($circuit, $corner)"]]
    foreach line [split [::sim::read_text [file join $::here $circuit]] \n] {
        if {[regexp {^@device\s} $line]} {
            if {[llength $line] != 9} { error "review: $circuit: garbled device line '$line'" }
            set line [::sim::device {*}[lrange $line 1 end]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# RUNS

# one deck, its measures printed as PART.NAME = VALUE with its wall time
proc run_part {case part circuit corner} {
    set folder [file join build review $case $part]
    set start [clock milliseconds]
    set output [::sim::run [deck $case $part $circuit $corner] $folder]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set measures [::sim::measures $output]
    dict for {name value} $measures { say $part.$name $value }
    say $part.wall_s [format %.1f $seconds]
    return $measures
}

# measures of an earlier run, for the cases that are calculations
proc earlier {case part} {
    set path [file join build review $case $part ngspice.out]
    if {![file readable $path]} { error "review: no $path; run 'tclsh study/review/run.tcl $case' first" }
    return [::sim::measures [::sim::read_text $path]]
}

# CASES

proc case1 {} {
    # The chain is taken to clock from its ring's node, so a dual-edge flop has half a ring period
    # from one edge to the next. The 19-stage period is 2 x 19 x t_d, the NAND2 enable counted as
    # one inverter.
    set ring [earlier case4 ring]
    set td [dict get $ring td]
    set ring_period [expr {2 * 19 * $td}]
    say td_ns [format %.1f [expr {$td * 1e9}]]
    say ring_period_us [format %.2f [expr {$ring_period * 1e6}]]
    say half_period_us [format %.2f [expr {$ring_period / 2 * 1e6}]]
    say half_period_stage_delays 19
    say tap_period_us [format %.1f [expr {32 * $ring_period * 1e6}]]
    # A flop shows in the errors row only when clock-to-Q plus setup exceeds the half period.
    # A flop 50 % slower shows only when its unslowed clock-to-Q plus setup exceeded 19 / 1.5 t_d.
    say fail_needs_cq_plus_setup_stage_delays 19
    say slower_by_50pct_seen_above_stage_delays [format %.1f [expr {19 / 1.5}]]
    # The stand-in latch of case 3 gives a clock-to-Q plus setup for scale.
    set latch [earlier case3 latch]
    set clock_to_q [dict get $latch c2q_ref]
    set setup [dict get $latch tdc_10pct]
    set sum [expr {$clock_to_q + $setup}]
    say standin_cq_plus_setup_ns [format %.1f [expr {$sum * 1e9}]]
    say standin_cq_plus_setup_stage_delays [format %.2f [expr {$sum / $td}]]
    say standin_x1p5_stage_delays [format %.2f [expr {1.5 * $sum / $td}]]
    say standin_slowdown_to_fail [format %.2f [expr {19 * $td / $sum}]]
}

proc case2 {} { run_part case2 width case2_width.cir tt }
proc case3 {} { run_part case3 latch case3_latch.cir tt }
proc case4 {} {
    run_part case4 ring case4_ring.cir tt
    run_part case4 pad case4_pad.cir tt
}

proc case5 {} {
    # budget lines in core-minutes
    set lines {install 2 views 6 char 25 study 12 signoff_models 20 signoff_benches 30 signoff_drawn_faults 10 own_tests 3}
    set total 0
    dict for {name minutes} $lines { incr total $minutes }
    say budget_total $total
    say budget_bar 120
    # Stages 1 to 3 run signoff on their cells, stage 4 runs it whole on the same cells.
    set twice_all [expr {$total + 20 + 30 + 10}]
    set twice_min [expr {$total + 20 + 30}]
    say double_run_total_max $twice_all
    say double_run_total_min $twice_min
    # The ring line counts 6 rings x 2 corners at 0.5 min for 16 ring periods, but the bench takes
    # its divide ratio over 2 tap periods, 32 ring periods.
    set ring16 [expr {6 * 2 * 0.5}]
    set ring32 [expr {6 * 2 * 0.5 * 32 / 16.0}]
    say ring_line_16_periods $ring16
    say ring_line_32_periods $ring32
    say benches_line_32_periods [expr {30 - $ring16 + $ring32}]
    say total_once_32_periods [expr {$total - $ring16 + $ring32}]
    say total_twice_min_32_periods [expr {$twice_min + 2 * ($ring32 - $ring16)}]
    say total_twice_max_32_periods [expr {$twice_all + 2 * ($ring32 - $ring16)}]
}

# MAIN

if {$argc != 1 || [info procs [lindex $argv 0]] eq "" || ![regexp {^case[1-5]$} [lindex $argv 0]]} {
    puts stderr "usage: tclsh study/review/run.tcl case1|case2|case3|case4|case5"
    exit 2
}
[lindex $argv 0]
