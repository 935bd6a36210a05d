# STAND-IN RING
# Ideal sources in place of pts_ring_std: each ring node a pulse of the given period, shifted one
# stage delay per stage, held at its stop level (plus a given sine of that period) once EN is low.
# clkb and clk follow r18, and q1 to q3 are pulses of 2, 4 and 8 ring periods; every edge takes a
# twentieth of a stage delay.
# The tap is a pulse of period divide times the ring's, and resistors load VDD (1 Meg) and VDD_DIV
# (3 Meg), so the energies per period are vdd^2 P / R.
proc standin {args} {
    set options [dict merge {period 10e-6 divide 16 low 0 wiggle {} tap_delay 0.6} $args]
    set period [dict get $options period]
    set wiggle [dict get $options wiggle]
    set lines [list ".subckt standin_ring EN TAP VDD VDD_DIV VSS" ".param delay=[expr {$period / 38.0}] half=0.15"]
    for {set stage 0} {$stage < 19} {incr stage} {
        lassign [expr {$stage % 2 ? {0 0.3} : {0.3 0}}] first second
        set amplitude [expr {[dict exists $wiggle r$stage] ? [dict get $wiggle r$stage] : 0}]
        lappend lines "Vpulse$stage pulse$stage VSS PULSE($first $second {[expr {$stage + 0.5}]*delay} {delay/20} {delay/20} {[expr {$period / 2}]-delay/20} $period)" \
            "B$stage r$stage VSS V = v(EN) > half ? v(pulse$stage) : $first + $amplitude*sin(2*pi*time/$period)"
    }
    set amplitude [expr {[dict exists $wiggle TAP] ? [dict get $wiggle TAP] : 0}]
    set tap_period [expr {[dict get $options divide] * $period}]
    lappend lines "Vtap pulse_tap VSS PULSE([dict get $options low] 0.3 [expr {[dict get $options tap_delay] * $period}] {delay/20} {delay/20} [expr {$tap_period / 2}] $tap_period)" \
        "Btap TAP VSS V = v(EN) > half ? v(pulse_tap) : 0.3 + $amplitude*sin(2*pi*time/$period)" \
        "Rring VDD VSS 1Meg" "Rdivider VDD_DIV VSS 3Meg" \
        "Bclkb clkb VSS V = 0.3 - v(r18)" "Bclk clk VSS V = v(r18)"
    foreach {node periods} {q1 2 q2 4 q3 8} {
        lappend lines "V$node $node VSS PULSE(0 0.3 {0.5*delay} {delay/20} {delay/20} {[expr {$periods * $period / 2}]-delay/20} [expr {$periods * $period}])"
    }
    foreach flop {xd1 xd2 xd3 xd4} { lappend lines "$flop VSS standin_flop" }
    lappend lines ".ends" ".subckt standin_flop VSS" "Rm m VSS 1Meg" "Rmb mb VSS 1Meg" "Rs s VSS 1Meg" "Rsb sb VSS 1Meg" ".ends"
    return [join $lines \n]
}
