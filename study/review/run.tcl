#!/usr/bin/env tclsh
# The short runs for the five cases of the plan's second review.
# Usage, from the project's root: tclsh study/review/run.tcl CASE   (CASE = case1 ... case5)
# Each simulated part is one deck: sim::header for the corner, then the circuit body of
# study/review/caseN_*.cir, run by sim::run in build/review/CASE/PART. Prints "name = value".
# The header is written here because ngspice does not expand $PDK_ROOT in a .lib line.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root sim sim.tcl]
cd $root

proc say {name value} { puts [format "%s = %s" $name $value] }

# Run one deck and print its measures as PART.NAME = VALUE, with its wall time.
proc run_part {case part cir corner} {
    variable ::here
    set body [::sim::read_text [file join $::here $cir]]
    set deck "[::sim::header $corner "review $case $part ($cir, $corner)"]\n$body"
    set dir [file join build review $case $part]
    set t0 [clock milliseconds]
    set out [::sim::run $deck $dir]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    set m [::sim::measures $out]
    dict for {k v} $m { say $part.$k $v }
    say $part.wall_s [format %.1f $dt]
    return $m
}

# Measures of an earlier run of this driver, for the cases that are calculations.
proc earlier {case part} {
    set f [file join build review $case $part ngspice.out]
    if {![file readable $f]} { error "review: no $f; run 'tclsh study/review/run.tcl $case' first" }
    return [::sim::measures [::sim::read_text $f]]
}

proc case1 {} {
    # The chain's clock is its ring's node: a dual-edge flop has half a ring period
    # from one edge to the next. 19 stages: T_ring = 2 * 19 * t_d.
    set r [earlier case4 ring]
    set td [dict get $r td]
    set tring [expr {2 * 19 * $td}]
    say td_ns [format %.1f [expr {$td * 1e9}]]
    say ring_period_us [format %.2f [expr {$tring * 1e6}]]
    say half_period_us [format %.2f [expr {$tring / 2 * 1e6}]]
    say half_period_stage_delays 19
    say tap_period_us [format %.1f [expr {32 * $tring * 1e6}]]
    # A flop shows in the errors row only when clock-to-Q plus setup exceeds the half period.
    # A flop 50 % slower shows only when its unslowed clock-to-Q plus setup exceeded 19 / 1.5 t_d.
    say fail_needs_cq_plus_setup_stage_delays 19
    say slower_by_50pct_seen_above_stage_delays [format %.1f [expr {19 / 1.5}]]
    # The stand-in latch of case 3 gives a clock-to-Q plus setup for scale.
    set l [earlier case3 latch]
    set cq [dict get $l c2q_ref]
    set su [dict get $l tdc_10pct]
    say standin_cq_plus_setup_ns [format %.1f [expr {($cq + $su) * 1e9}]]
    say standin_cq_plus_setup_stage_delays [format %.2f [expr {($cq + $su) / $td}]]
    say standin_x1p5_stage_delays [format %.2f [expr {1.5 * ($cq + $su) / $td}]]
    say standin_slowdown_to_fail [format %.2f [expr {19 * $td / ($cq + $su)}]]
}

proc case2 {} { run_part case2 width case2_width.cir tt }
proc case3 {} { run_part case3 latch case3_latch.cir tt }
proc case4 {} {
    run_part case4 ring case4_ring.cir tt
    run_part case4 pad case4_pad.cir tt
}

proc case5 {} {
    # The plan, section 8: budget lines in core-minutes.
    set lines {install 2 views 6 char 25 study 12 signoff_models 20 signoff_benches 30 signoff_drawn_faults 10 own_tests 3}
    set total 0
    dict for {k v} $lines { incr total $v }
    say budget_total $total
    say budget_bar 120
    # Stages 1 to 3 run signoff on their cells, stage 4 runs it whole on the same cells.
    set twice_all [expr {$total + 20 + 30 + 10}]
    set twice_min [expr {$total + 20 + 30}]
    say double_run_total_max $twice_all
    say double_run_total_min $twice_min
    # Ring line: 6 rings x 2 corners at 0.5 min for 16 ring periods; the bench takes
    # its divide ratio over 2 tap periods = 32 ring periods.
    set ring16 [expr {6 * 2 * 0.5}]
    set ring32 [expr {6 * 2 * 0.5 * 32 / 16.0}]
    say ring_line_16_periods $ring16
    say ring_line_32_periods $ring32
    say benches_line_32_periods [expr {30 - $ring16 + $ring32}]
    say total_once_32_periods [expr {$total - $ring16 + $ring32}]
    say total_twice_min_32_periods [expr {$twice_min + 2 * ($ring32 - $ring16)}]
    say total_twice_max_32_periods [expr {$twice_all + 2 * ($ring32 - $ring16)}]
}

if {$argc != 1 || [info procs [lindex $argv 0]] eq "" || ![regexp {^case[1-5]$} [lindex $argv 0]]} {
    puts stderr "usage: tclsh study/review/run.tcl case1|case2|case3|case4|case5"
    exit 2
}
[lindex $argv 0]
