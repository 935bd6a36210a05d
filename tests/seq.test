package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char seq.tcl]
set scratch [file join $root build tests seq]
file mkdir $scratch
set cases [file join $root tests cases]
set standin [file join $cases seq_tff_standin.spice]
set info [dict create stage seq inputs {CLK RESET} outputs Q functions {Q IQ}]
set ports {CLK RESET Q VDD VSS}

source [file join $root tests needs.tcl]
set extracted [file join $root build extracted pts_tff.spice]
set record_path [file join $root build char tt pts_tff.tsv]
needs drawn-seq build/extracted/pts_tff.spice
needs char-seq build/char/tt/pts_tff.tsv {build/extracted/pts_tff.spice char/seq.tcl char/char.tcl char/waveform.tcl char/liberty.tcl sim/sim.tcl signoff/pts.toml}

proc deck_text {} { dict get [seq::deck pts_tff tt $::info $::ports x.spice] deck }
proc lines_matching {pattern} { regexp -all -inline -line -- $pattern [deck_text] }

# A bare deck around bisection lines, whose trial is a formula of m_x. Batch ngspice wants one
# analysis, so an operating point comes first.
proc bisect_run {name bisections} {
    set lines [list "* bisection test" ".option [sim::spice_options]" "V1 a 0 1" "R1 a 0 1" ".control" "set num_threads=1" "op"]
    foreach {label low high formula} $bisections {
        lappend lines {*}[seq::bisection $label $low $high 8 [list "let m_value = m_x" "let m_ok = $formula"]]
    }
    lappend lines ".endc" ".end"
    set out [sim::run [join $lines \n] [file join $::scratch $name]]
    set found [dict create]
    foreach line [split $out \n] {
        if {[lindex $line 0] eq "bisect"} { dict set found [lindex $line 1] [lrange $line 2 end] }
    }
    return $found
}

# BISECTION

test seq-1.1 {bisection, passing above 0.37 in 0 to 1: the two trials lie within 1/256 about it} -body {
    lassign [dict get [bisect_run above {above 0 1 {m_x ge 0.37}}] above] ok_low ok_high pass fail
    list $ok_low $ok_high [expr {$pass >= 0.37 && $fail < 0.37 && $pass - $fail <= 1.0 / 256 + 1e-12}]
} -result {0 1 1}

test seq-1.2 {bisection, passing below 0.37 in 0 to 1: the two trials lie within 1/256 about it} -body {
    lassign [dict get [bisect_run below {below 0 1 {m_x le 0.37}}] below] ok_low ok_high pass fail
    list $ok_low $ok_high [expr {$pass <= 0.37 && $fail > 0.37 && $fail - $pass <= 1.0 / 256 + 1e-12}]
} -result {1 0 1}

test seq-1.3 {bisection passing at both ends stops there and reports the low end} -body {
    dict get [bisect_run both {both 0.25 1 {m_x ge 0.1}}] both
} -result {1 1 0.25 0}

test seq-1.4 {bracket: the passing and failing trials of a bisection} -body {
    seq::bracket "recovery 0" 0 1 -8.5e-07 -1.1e-06 0
} -result {pass -8.5e-07 fail -1.1e-06}

test seq-1.5 {bracket: a constraint passing at both ends fails} -body {
    seq::bracket "removal 0" 1 1 1e-06 0 0
} -returnCodes error -result {seq: removal 0: the bracket's ends both pass, so there is nothing to bisect}

test seq-1.6 {bracket: both ends failing fails, a pulse too} -body {
    seq::bracket "pulse_clock_high 2" 0 0 0 4e-06 1
} -returnCodes error -match glob -result {*both fail*}

test seq-1.7 {bracket: a pulse passing at its shortest has no failing trial} -body {
    seq::bracket "pulse_clock_low 2" 1 1 4.17e-06 0 1
} -result {pass 4.17e-06 fail none}

test seq-1.8 {bracket: a garbled figure fails} -body {
    seq::bracket "recovery 0" 0 1 x -1e-06 0
} -returnCodes error -match glob -result {*not a number*}

# 30% SHORT

test seq-2.1 {a value of 10 with its failing trial at 7.5 fails 30% short (7)} -body {
    seq::fails_short 10 7.5 0.3 0
} -result 1

test seq-2.2 {just past the limit: a failing trial at 6.9 lies below 7} -body {
    seq::fails_short 10 6.9 0.3 0
} -result 0

test seq-2.3 {a negative value: -10 fails short at -13} -body {
    list [seq::fails_short -10 -12.9 0.3 0] [seq::fails_short -10 -13.1 0.3 0]
} -result {1 0}

test seq-2.4 {near zero the floor (a tenth of the least delay) sets the margin, in both orders} -body {
    list [seq::fails_short 1 0.5 0.3 0.6] [seq::fails_short 1 0.5 0.3 0.4]
} -result {1 0}

test seq-2.5 {a pulse without a failing trial passes} -body {
    seq::fails_short 4e-06 none 0.3 0
} -result 1

# DECK

test seq-3.1 {the deck carries the configuration's options and one thread} -body {
    list [llength [lines_matching {^\.option gmin=1e-15$}]] [llength [lines_matching {^set num_threads=1$}]]
} -result {1 1}

test seq-3.2 {run sizing: calibration half period 40 times the slowest transition (500 us at tt), 2000 steps each} -body {
    lines_matching {^(?:let m_h = 0\.0005|tran 2\.5e-07 0\.00375 0 2\.5e-07)$}
} -result {{let m_h = 0.0005} {tran 2.5e-07 0.00375 0 2.5e-07}}

test seq-3.3 {run sizing: arc half periods are 4 load-scaled calibrations past the input edge, steps of 1/200} -body {
    lines_matching {^    let m_(?:s|h|tmax) = .*$}
} -result [list {    let m_s = $cal * ($cl + 5e-15) / (8e-14 + 5e-15)} "    let m_h = \$tr * [format %.10g [char::edge_length]] + 4 * m_s" {    let m_tmax = m_s / 200}]

test seq-3.4 {run sizing: 28 bisections of 8 halvings (clock pulses from both states), brackets of one calibration plus the input edge} -body {
    list [llength [lines_matching {^while m_k lt 8 and m_dir ne 0$}]] [llength [lines_matching {^let m_b = \$cal \+ m_edge$}]] \
        [llength [lines_matching {^let m_low = -m_b$}]] [llength [lines_matching {^let m_low = 0$}]]
} -result {28 4 8 20}

test seq-3.5 {one session: one calibration tran, one in the grid loop, and in each bisection one for each end and one in its loop} -body {
    llength [lines_matching {^\s*tran }]
} -result [expr {1 + 1 + 28 * 3}]

test seq-3.6 {the input edges are char::edge_pwl's} -body {
    set deck [deck_text]
    list [string first [char::edge_pwl c1 trc 0 vdd] $deck] [string first [char::edge_pwl r1 trr vdd 0] $deck]
} -match glob -result {[0-9]* [0-9]*}

test seq-3.7 {a function other than IQ fails} -body {
    seq::deck pts_tff tt [dict replace $info functions {Q !IQ}] $ports x.spice
} -returnCodes error -result {seq: output Q has function '!IQ', not IQ}

test seq-3.8 {a third input fails} -body {
    seq::deck pts_tff tt [dict replace $info inputs {CLK RESET D}] $ports x.spice
} -returnCodes error -match glob -result {*a clock and a clear input*}

test seq-3.9 {a netlist without RESET fails} -body {
    seq::deck pts_tff tt $info {CLK Q VDD VSS} x.spice
} -returnCodes error -result {seq: pts_tff has no port RESET in its netlist}

test seq-3.11 {pin charge up to each edge's own 50% crossing, from each edge's start (the first reset edge starts at 0)} -body {
    lines_matching {^    meas tran m_(?:clock|reset)_c.*$}
} -result {{    meas tran m_clock_crossing1 when v(CLK)=0.15 rise=1 td=$&m_a1} {    meas tran m_clock_charge1 integ i(vin_CLK) from=$&m_a1 to=$&m_clock_crossing1} {    meas tran m_clock_crossing2 when v(CLK)=0.15 fall=1 td=$&m_a2} {    meas tran m_clock_charge2 integ i(vin_CLK) from=$&m_a2 to=$&m_clock_crossing2} {    meas tran m_reset_crossing1 when v(RESET)=0.15 fall=1} {    meas tran m_reset_charge1 integ i(vin_RESET) from=0 to=$&m_reset_crossing1} {    meas tran m_reset_crossing2 when v(RESET)=0.15 rise=1 td=$&m_a6} {    meas tran m_reset_charge2 integ i(vin_RESET) from=$&m_a6 to=$&m_reset_crossing2}}

test seq-3.10 {a netlist port that is no pin fails} -body {
    seq::deck pts_tff tt $info {CLK RESET Q D VDD VSS} x.spice
} -returnCodes error -match glob -result {*port D of pts_tff is neither*}

# REDUCTION

set run [seq::deck pts_tff tt $info $ports x.spice]
set canned [file join $cases seq_standin_tt.txt]
proc canned_text {} {
    set handle [open $::canned]
    set text [read $handle]
    close $handle
    return $text
}
proc canned_with {pattern replacement} {
    set text [canned_text]
    if {![regsub -line -- $pattern $text $replacement text]} { error "test: pattern $pattern matched nothing" }
    return $text
}

test seq-4.1 {the canned output of the stand-in reduces to a full record} -body {
    set record [seq::reduce pts_tff tt $info $run [canned_text]]
    list [llength [dict get $record arcs]] [llength [dict get $record constraints]] [dict keys [dict get $record leakage]] [dict keys [dict get $record caps]]
} -result {48 20 {!Q Q} {CLK RESET}}

# The canned output with every point line's figures FIRST to LAST replaced by the list FIGURES, or
# multiplied by FACTOR where FIGURES is empty. Figures count from 1 after the word pt.
proc canned_figures {first last figures {factor 1}} {
    set lines {}
    foreach line [split [canned_text] \n] {
        if {[lindex $line 0] eq "pt"} {
            set values [expr {[llength $figures] ? $figures : [lmap x [lrange $line $first $last] { expr {$x * $factor} }]}]
            set line [join [lreplace $line $first $last {*}$values]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}
proc capacitances {out} {
    set caps [dict get [seq::reduce pts_tff tt $::info $::run $out] caps]
    lmap {pin edge} {CLK rise CLK fall RESET rise RESET fall} { format %.6g [dict get $caps $pin $edge] }
}

test seq-4.10 {pin capacitance: charge to the pin's 50% crossing over half the swing, each edge by hand} -body {
    # CLK rise 1.5 fC / 0.15 V, fall 1.65 fC / 0.15 V; RESET rise 1.05 fC / 0.15 V, fall 1.2 fC / 0.15 V
    capacitances [canned_figures 17 20 {-1.5e-15 1.65e-15 1.2e-15 -1.05e-15}]
} -result {1e-14 1.1e-14 7e-15 8e-15}

test seq-4.11 {the deck integrates pin current only up to each edge's own 50% crossing} -body {
    set charges [lines_matching {^\s*meas tran \S+ integ i\(vin_.*$}]
    list [llength $charges] [lsearch -all -inline -not -regexp $charges {to=\$&m_(?:clock|reset)_crossing[12]$}]
} -result {4 {}}

test seq-4.12 {a point line whose charge to the crossing is no number fails} -body {
    seq::reduce pts_tff tt $info $run [canned_with {^(pt 0 0 (\S+ ){17})\S+$} {\1none}]
} -returnCodes error -match glob -result {*a figure of 'pt 0 0 *' is not a number: 'none'}

test seq-4.2 {a point line with a figure missing fails} -body {
    seq::reduce pts_tff tt $info $run [canned_with {^(pt 0 0 \S+) \S+} {\1}]
} -returnCodes error -match glob -result {*garbled line*}

test seq-4.3 {a missing bisection fails} -body {
    seq::reduce pts_tff tt $info $run [canned_with {^bisect removal 1 .*$} ""]
} -returnCodes error -result {seq: no bisection of removal at transition 1}

test seq-4.4 {no leakage line fails} -body {
    seq::reduce pts_tff tt $info $run [canned_with {^leak .*$} ""]
} -returnCodes error -result {seq: no leakage line in the output}

test seq-4.5 {an output short of its rail at the end of a half period fails} -body {
    seq::reduce pts_tff tt $info $run [canned_with {^(pt 1 2 (\S+ ){10})\S+} {\10.2}]
} -returnCodes error -match glob -result {*point 1 2: Q is at 0.2000 V*not settled*}

test seq-4.6 {a clock pulse takes the longer of its two states, in both orders} -body {
    set short {pass 2e-06 fail 1.9e-06}
    set long {pass 3e-06 fail 2.9e-06}
    list [seq::longest [list $short $long]] [seq::longest [list $long $short]]
} -result {{pass 3e-06 fail 2.9e-06} {pass 3e-06 fail 2.9e-06}}

test seq-4.7 {no bisection to choose from fails} -body {
    seq::longest {}
} -returnCodes error -result {seq: no bisection to choose from}

test seq-4.8 {a missing bisection of the second state of a clock pulse fails} -body {
    seq::reduce pts_tff tt $info $run [canned_with {^bisect pulse_clock_low_from_low 2 .*$} ""]
} -returnCodes error -result {seq: no bisection of pulse_clock_low_from_low at transition 2}

test seq-4.9 {a failing trial more than 30% short of the value fails} -body {
    seq::reduce pts_tff tt $info $run [canned_with {^bisect pulse_reset_high 0 0 1 (\S+) \S+$} {bisect pulse_reset_high 0 0 1 \1 1e-09}]
} -returnCodes error -match glob -result {*pulse_reset_high at transition 0*does not fail 30% short*}

# RECORD FROM THE COMMAND LINE

# seq::main with its ngspice session replaced by the canned output after 700 ms, writing under a
# scratch root instead of the work tree.
test seq-4.13 {the record gives the session's wall time in tenths of a second} -setup {
    # The canned session is the stand-in's on the shared grid, so the flop's longer transitions are
    # left out, and the clear from CLK low and the failure search answer beside it.
    set saved_longer $char::longer
    set char::longer {}
    rename ::sim::run ::sim::saved_run
    proc ::sim::run {deck folder args} {
        after 700
        set text [canned_text]
        for {set it 0} {$it < 4} {incr it} {
            for {set il 0} {$il < 4} {incr il} { append text "\nclear_low $it $il 1e-09 3e-06 0.2999 6e-05" }
        }
        return "$text\nbisect failure CLK 1 0 0.000248779 0.000250488\n"
    }
    set saved_root $seq::root
    set seq::root [file join $scratch main]
    file delete -force $seq::root
} -body {
    seq::main [list pts_tff tt $standin]
    set record [sim::read_text [file join $seq::root build char tt pts_tff.tsv]]
    regexp -line {^seconds\t(\S+)$} $record -> seconds
    list [expr {$seconds >= 0.7 && $seconds < 60}] [regexp {^\d+\.\d$} $seconds] \
        [file exists [file join $seq::root build char tt pts_tff.lib]]
} -cleanup {
    rename ::sim::run {}
    rename ::sim::saved_run ::sim::run
    set seq::root $saved_root
    set char::longer $saved_longer
} -match glob -output {seq: pts_tff tt: * s in one ngspice session*} -result {1 1 1}

# THE BUILD'S RECORD

# A second deck, written here with its own sources, measures CLK to Q rising on the extracted flop
# that the build characterised, at an input transition TRANSITION (s) and load LOAD (F).
proc reference_delay {transition load} {
    set length [expr {$transition * [char::edge_length]}]
    set clock_at [expr {60e-6 + 2 * $length}]
    set lines [list [sim::header tt "pts_tff: reference clock-to-Q deck"] ".include $::extracted" \
        "VVDD VDD 0 0.3" "VVSS VSS 0 0" \
        "VRESET RESET 0 PWL(0 0.3 1e-06 0.3 [expr {1e-06 + $transition / 0.6}] 0)" \
        "VCLK CLK 0 PWL(0 0 [char::edge_pwl $clock_at $transition 0 0.3])" \
        "X1 CLK RESET Q VDD VSS pts_tff" "C1 Q 0 $load" \
        ".control" "set num_threads=1" "tran 2e-08 [expr {$clock_at + $length + 100e-6}]" \
        "meas tran reference trig v(CLK) val=0.15 rise=1 targ v(Q) val=0.15 rise=1" ".endc" ".end"]
    dict get [sim::measures [sim::run [join $lines \n] [file join $::scratch reference]] reference] reference
}

test seq-5.1 {the build's pts_tff record at tt: clock-to-Q rising at the second transition and load within 2% of the reference deck} -body {
    set record [liberty::read_seq_record $record_path]
    set delay [dict get $record arcs {CLK Q rising_edge} grid 1 1 rise delay]
    set reference [reference_delay [lindex [dict get $record trans] 1] [lindex [dict get $record loads] 1]]
    list [dict get $record cell] [dict get $record corner] [expr {abs($delay / $reference - 1) < 0.02 ? "within" : "$delay s against $reference s"}]
} -result {pts_tff tt within}

cleanupTests
