package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char char.tcl]
set scratch [file join $root build tests char]
file mkdir $scratch
set cases [file join $root tests cases]

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Decks are made with a straight-ramp waveform, which keeps the hand figures short. Tests 1.26 to 1.28
# and 5.19 take other waveforms.
set project_config $sim::config
set ramp_config [write ramp.toml "\[spice\]\noptions = \"[sim::spice_options]\"\n\n\[models\]\nwaveform = \[\[0, 0\], \[1, 1\]\]\n"]
set three_config [write three.toml "\[spice\]\noptions = \"[sim::spice_options]\"\n\n\[models\]\nwaveform = \[\[0, 0\], \[1, 0.7\], \[3, 1\]\]\n"]
set sim::config $ramp_config

set inv [dict create stage core inputs A outputs Y functions {Y !A}]
set inv_ports {A Y VDD VSS}
set buffer [dict create stage core inputs A outputs Y functions {Y A}]
set nand2 [dict create stage core inputs {A B} outputs Y functions {Y !(A&B)}]
set xor [dict create stage core inputs {A B} outputs Y functions {Y A^B}]

proc inv_deck {corner} {
    char::deck pts_inv_std $corner $::inv [char::ports [file join $::cases char_inv.spice] pts_inv_std] ../../../tests/cases/char_inv.spice
}
proc deck_of {info} {
    char::deck x tt $info [concat [dict get $info inputs] [dict get $info outputs] VDD VSS] x.spice
}
# the deck's lines that match a pattern, leading blanks trimmed
proc lines_of {deck pattern} {
    lmap line [regexp -all -inline -line "^\\s*$pattern.*\$" $deck] { string trim $line }
}

# DECK

test char-1.1 {every deck carries the configuration's [spice] options and one thread} -body {
    set result {}
    foreach corner {tt ss} {
        set deck [dict get [inv_deck $corner] deck]
        lappend result [expr {[string first ".option [sim::spice_options]\n" $deck] >= 0}] \
            [regexp -line {^set num_threads=1$} $deck] [regexp -all -line {^\.control$} $deck]
    }
    set result
} -result {1 1 1 1 1 1}

test char-1.2 {the options are the configuration's gmin of 1e-15 S} -body {
    regexp -line {^\.option gmin=1e-15} [dict get [inv_deck tt] deck]
} -result 1

test char-1.3 {a configuration without [spice] options fails the deck} -setup {
    set saved $sim::config
    set sim::config [file join $cases char_no_options.toml]
} -body {
    inv_deck tt
} -cleanup {
    set sim::config $saved
} -returnCodes error -match glob -result {*no \[spice\] options*}

test char-1.4 {the grid loops hold the corner's indices in seconds and farads} -body {
    set deck [dict get [inv_deck ss] deck]
    list [regexp -line {^foreach cl 5e-15 1.5e-14 3.5e-14 8e-14$} $deck] \
         [regexp -line {^  foreach tr 3.2e-07 1.6e-06 8e-06 4e-05$} $deck]
} -result {1 1}

test char-1.5 {one session: alterparam and reset in loops, one tran per grid point and one calibration} -body {
    set deck [dict get [inv_deck tt] deck]
    list [regexp -all -line {^\s*tran } $deck] [regexp -all -line {^\s*reset$} $deck] [regexp -all -line {^\s*alterparam tr=\$tr$} $deck]
} -result {2 4 1}

test char-1.6 {each window follows the calibration, scaled by load: 3 times it past the input edge, steps of 1/200 of it and the edge} -body {
    lines_of [dict get [inv_deck tt] deck] {let m_(?:s|t1|t2|t3|tmax|tstop) =}
} -result {{let m_s = $cal1 * ($cl + 5e-15) / (8e-14 + 5e-15)} {let m_t1 = m_s / 10} {let m_t2 = m_t1 + $tr * 1.666666667 + 3 * m_s} {let m_t3 = m_t2 + $tr * 1.666666667 + 3 * m_s} {let m_tmax = (m_s + $tr) / 200} {let m_tstop = m_t3 + 2 * m_tmax}}

test char-1.7 {a straight ramp lasts the transition over 0.6 (20% to 80%)} -body {
    lines_of [dict get [inv_deck tt] deck] {\* tr:}
} -result {{* tr: 20% to 80% time of the input edge, which lasts 1.666666667 tr}}

test char-1.8 {a netlist without the cell's port VSS fails} -body {
    char::deck pts_inv_std tt $inv {A Y VDD} x.spice
} -returnCodes error -match glob -result {*has no port VSS*}

test char-1.9 {a netlist port that is no pin fails} -body {
    char::deck pts_inv_std tt $inv {A Y VDD VSS VPB} x.spice
} -returnCodes error -match glob -result {*port VPB*}

test char-1.10 {ports are read from the .subckt line, parameters left out} -body {
    char::ports [write p.spice ".subckt pts_inv_std A Y\n+ VDD VSS w=1\n.ends\n"] pts_inv_std
} -result {A Y VDD VSS}

test char-1.11 {a continuation line with no blank after '+' still splits the ports} -body {
    char::ports [write p2.spice ".subckt pts_inv_std A Y\n+VDD VSS\n.ends\n"] pts_inv_std
} -result {A Y VDD VSS}

test char-1.12 {a netlist without the cell fails} -body {
    char::ports [file join $cases char_inv.spice] pts_nand2_en
} -returnCodes error -match glob -result {*no .subckt pts_nand2_en*}

test char-1.13 {a corner without a grid fails} -body {
    char::grid ff
} -returnCodes error -match glob -result {*no index grid*}

test char-1.14 {a grid with a repeated value or a zero fails} -setup {
    set saved $char::grids
    set char::grids {repeat {trans_ns {100 100} load_ff {5}} zero {trans_ns {100} load_ff {0 5}}}
} -body {
    list [catch {char::grid repeat} first] $first [catch {char::grid zero} second] $second
} -cleanup {
    set char::grids $saved
} -result {1 {char: grid repeat trans_ns is not a rising list of positive numbers} 1 {char: grid zero load_ff is not a rising list of positive numbers}}

# ngspice would take a measure named y1 for the voltage of a port Y1
set x2 [dict create stage core inputs {A0 A1} outputs {Y0 Y1} functions {Y0 !A0 Y1 !A1}]
set x2_ports {A0 A1 Y0 Y1 VDD VSS}

test char-1.15 {every vector the deck makes starts with m_, so none is a port of pts_inv_std_x2} -body {
    set deck [dict get [char::deck pts_inv_std_x2 tt $x2 $x2_ports x.spice] deck]
    set bad {}
    foreach {- name} [regexp -all -inline -line {^\s*(?:let|meas tran) (\S+)} $deck] {
        if {![string match m_* $name] || [lsearch -nocase $x2_ports $name] >= 0} { lappend bad $name }
    }
    list [regexp -all -line {^\s*meas tran m_y1 find v\(Y[01]\)} $deck] $bad
} -result {4 {}}

test char-1.16 {a port that starts with m_ fails} -body {
    char::deck x tt [dict create inputs A outputs m_y functions {m_y !A}] {A m_y VDD VSS} x.spice
} -returnCodes error -match glob -result {*port m_y of x starts with m_*}

test char-1.17 {inverter: delays at 50% of 0.3 V, transitions 80% to 20% falling on the rise of A, 20% to 80% rising} -body {
    lines_of [dict get [inv_deck tt] deck] {meas tran m_[ds][12] }
} -result {{meas tran m_d1 trig v(A) val=0.15 rise=1 targ v(Y) val=0.15 fall=1} {meas tran m_s1 trig v(Y) val=0.24 fall=1 targ v(Y) val=0.06 fall=1} {meas tran m_d2 trig v(A) val=0.15 fall=1 td=$&m_t2 targ v(Y) val=0.15 rise=1 td=$&m_t2} {meas tran m_s2 trig v(Y) val=0.06 rise=1 td=$&m_t2 targ v(Y) val=0.24 rise=1 td=$&m_t2}}

test char-1.18 {buffer: the output rises on the first edge and falls on the second} -body {
    lines_of [dict get [deck_of $buffer] deck] {meas tran m_[ds][12] }
} -result {{meas tran m_d1 trig v(A) val=0.15 rise=1 targ v(Y) val=0.15 rise=1} {meas tran m_s1 trig v(Y) val=0.06 rise=1 targ v(Y) val=0.24 rise=1} {meas tran m_d2 trig v(A) val=0.15 fall=1 td=$&m_t2 targ v(Y) val=0.15 fall=1 td=$&m_t2} {meas tran m_s2 trig v(Y) val=0.24 fall=1 td=$&m_t2 targ v(Y) val=0.06 fall=1 td=$&m_t2}}

test char-1.19 {supply energy and the output's level are taken over each edge's own window} -body {
    lines_of [dict get [inv_deck tt] deck] {meas tran m_[ey][12] }
} -result {{meas tran m_e1 integ i(vVDD) from=$&m_t1 to=$&m_t2} {meas tran m_e2 integ i(vVDD) from=$&m_t2 to=$&m_t3} {meas tran m_y1 find v(Y) at=$&m_t2} {meas tran m_y2 find v(Y) at=$&m_t3}}

test char-1.29 {pin charge up to the pin's own 50% crossing after each window's start: rising on the first edge, falling on the second} -body {
    list [lines_of [dict get [inv_deck tt] deck] {meas tran m_c(?:rossing|harge)[12] }] \
        [lines_of [dict get [deck_of $buffer] deck] {meas tran m_crossing[12] }]
} -result {{{meas tran m_crossing1 when v(A)=0.15 rise=1 td=$&m_t1} {meas tran m_charge1 integ i(vin_A) from=$&m_t1 to=$&m_crossing1} {meas tran m_crossing2 when v(A)=0.15 fall=1 td=$&m_t2} {meas tran m_charge2 integ i(vin_A) from=$&m_t2 to=$&m_crossing2}} {{meas tran m_crossing1 when v(A)=0.15 rise=1 td=$&m_t1} {meas tran m_crossing2 when v(A)=0.15 fall=1 td=$&m_t2}}}

test char-1.20 {calibration: fastest edge, largest load, windows of 40 times the slowest transition (500 us at tt)} -body {
    set deck [dict get [inv_deck tt] deck]
    list [lines_of $deck {\.param tr=}] [lines_of $deck {alterparam (?:tr|cl|t1|t2)=[0-9]}] [lines_of $deck {tran [0-9]}] \
        [lines_of $deck {meas tran m_c[ds]2 }]
} -result {{{.param tr=1e-07 cl=5e-15 t1=5e-06 t2=0.0005}} {{alterparam tr=1e-07} {alterparam cl=8e-14} {alterparam t1=5e-06} {alterparam t2=0.0005}} {{tran 2.5e-07 0.001005 0 2.5e-07}} {{meas tran m_cd2 trig v(A) val=0.15 fall=1 td=0.0005 targ v(Y) val=0.15 rise=1 td=0.0005} {meas tran m_cs2 trig v(Y) val=0.06 rise=1 td=0.0005 targ v(Y) val=0.24 rise=1 td=0.0005}}}

test char-1.21 {NAND2 leakage: one operating point per state, A the more significant; power is -i(VDD) x 0.3 V} -body {
    set run [deck_of $nand2]
    set deck [dict get $run deck]
    set start [string first "* leakage" $deck]
    set block [string range $deck $start [expr {[string first "* arc 1" $deck] - 1}]]
    list [dict get $run plan leak] [lines_of $block {alterparam }] [llength [lines_of $block op]] \
        [lsort -unique [lines_of $block {let m_pleak}]] [lines_of $block echo]
} -result {{0 {A 0 B 0} 1 {A 0 B 1} 2 {A 1 B 0} 3 {A 1 B 1}} {{alterparam A_0=0} {alterparam A_1=0} {alterparam B_0=0} {alterparam B_1=0} {alterparam A_0=0} {alterparam A_1=0} {alterparam B_0=0.3} {alterparam B_1=0.3} {alterparam A_0=0.3} {alterparam A_1=0.3} {alterparam B_0=0} {alterparam B_1=0} {alterparam A_0=0.3} {alterparam A_1=0.3} {alterparam B_0=0.3} {alterparam B_1=0.3}} 4 {{let m_pleak = -i(vVDD) * 0.3}} {{echo "leak 0 $&m_pleak"} {echo "leak 1 $&m_pleak"} {echo "leak 2 $&m_pleak"} {echo "leak 3 $&m_pleak"}}}

test char-1.22 {NAND2: the arc of B holds A high and swings B from 0 to 0.3 V} -body {
    set deck [dict get [deck_of $nand2] deck]
    set start [string first "* arc 2" $deck]
    lrange [lines_of [string range $deck $start end] {alterparam [AB]_}] 0 3
} -result {{alterparam A_0=0.3} {alterparam A_1=0.3} {alterparam B_0=0} {alterparam B_1=0.3}}

test char-1.23 {inverter circuit: supplies, the input's edges between its two levels, the cell and its load} -body {
    set deck [dict get [char::deck pts_inv_std tt $inv $inv_ports x.spice] deck]
    split [string range $deck [string first ".include" $deck] [expr {[string first ".control" $deck] - 2}]] \n
} -result {{.include x.spice} {* tr: 20% to 80% time of the input edge, which lasts 1.666666667 tr} {.param tr=1e-07 cl=5e-15 t1=5e-06 t2=0.0005} {.param A_0=0 A_1=0} {VVDD VDD 0 {vdd}} {VVSS VSS 0 0} {Vin_A A 0 PWL(0 {A_0} {t1} {A_0} {t1+(tr)*1.666666667} {A_1} {t2} {A_1} {t2+(tr)*1.666666667} {A_0})} {Xdut A Y VDD VSS pts_inv_std} {Cload_Y Y 0 {cl}}}

test char-1.26 {three-point waveform: each input edge takes its points, and the windows its length of 2.172 transitions} -setup {
    set sim::config $three_config
} -body {
    set deck [dict get [char::deck pts_inv_std tt $inv $inv_ports x.spice] deck]
    list [lines_of $deck {Vin_A }] [lines_of $deck {let m_t2 =}]
} -cleanup {
    set sim::config $ramp_config
} -result {{{Vin_A A 0 PWL(0 {A_0} {t1} {A_0} {t1+(tr)*0.724137931} {(A_0)+((A_1)-(A_0))*0.7} {t1+(tr)*2.172413793} {A_1} {t2} {A_1} {t2+(tr)*0.724137931} {(A_1)+((A_0)-(A_1))*0.7} {t2+(tr)*2.172413793} {A_0})}} {{let m_t2 = m_t1 + $tr * 2.172413793 + 3 * m_s}}}

test char-1.27 {the project's deck drives the input with the configuration's waveform} -setup {
    set sim::config $project_config
} -body {
    set deck [dict get [char::deck pts_inv_std tt $inv $inv_ports x.spice] deck]
    string equal [lindex [lines_of $deck {Vin_A }] 0] "Vin_A A 0 PWL(0 {A_0} [char::edge_pwl t1 tr A_0 A_1] [char::edge_pwl t2 tr A_1 A_0])"
} -cleanup {
    set sim::config $ramp_config
} -result 1

test char-1.28 {a configuration without a waveform fails the deck} -setup {
    set sim::config [write no_waveform.toml "\[spice\]\noptions = \"[sim::spice_options]\"\n"]
} -body {
    inv_deck tt
} -cleanup {
    set sim::config $ramp_config
} -returnCodes error -match glob -result {*no \[models\] waveform*}

test char-1.24 {inverter grid loop: loads outside, transitions inside, one echoed line a point in the order reduce reads} -body {
    set deck [dict get [inv_deck tt] deck]
    set loop [string range $deck [string first "let m_il = 0" $deck] end]
    lmap line [split $loop \n] { if {[regexp {^\s*(meas|let m_(s|t1|t2|t3|tmax|tstop) )} $line]} continue; string trim $line }
} -result {{let m_il = 0} {foreach cl 5e-15 1.5e-14 3.5e-14 8e-14} {let m_it = 0} {foreach tr 1e-07 5e-07 2.5e-06 1.25e-05} {alterparam cl=$cl} {alterparam tr=$tr} {alterparam t1=$&m_t1} {alterparam t2=$&m_t2} reset {tran $&m_tmax $&m_tstop 0 $&m_tmax} {echo "pt 1 $&m_it $&m_il $&m_d1 $&m_s1 $&m_d2 $&m_s2 $&m_e1 $&m_e2 $&m_y1 $&m_y2 $&m_t1 $&m_t2 $&m_t3 $&m_charge1 $&m_charge2"} {destroy all} {let m_it = m_it + 1} end {let m_il = m_il + 1} end .endc .end}

# CALIBRATION

# ngspice -b fails a deck that runs no analysis, so this deck runs one operating point.
test char-1.25 {the calibration takes the larger edge's delay plus transition, in both orders, in ngspice} -body {
    set lines [list [sim::header tt "calibration choice"] "Vtie tie 0 0.3" "Rtie tie 0 1e6" ".control" "set num_threads=1" "op"]
    foreach {arc cd1 cs1 cd2 cs2} {1 3e-6 1e-6 1e-6 2e-6  2 1e-6 1.5e-6 2e-6 3e-6} {
        lappend lines "let m_cd1 = $cd1" "let m_cs1 = $cs1" "let m_cd2 = $cd2" "let m_cs2 = $cs2"
        lappend lines {*}[char::calibration $arc]
    }
    lappend lines {echo "chosen $cal1 $cal2"} ".endc" ".end"
    set out [sim::run [join $lines \n] [file join $scratch calibration]]
    if {![regexp -line {^chosen (\S+) (\S+)$} $out -> first second]} { error "no chosen line in $out" }
    list [format %g $first] [format %g $second]
} -result {4e-06 5e-06}

# LOGIC

test char-2.1 {the inverter has one negative arc with one side state} -body {
    set arcs [char::arcs $inv]
    list [llength $arcs] [dict get [lindex $arcs 0] pin] [dict get [lindex $arcs 0] sense] [llength [dict get [lindex $arcs 0] sides]]
} -result {1 A negative_unate 1}

test char-2.2 {a NAND2 has two negative arcs, each with the other input high} -body {
    lmap arc [char::arcs $nand2] { list [dict get $arc pin] [dict get $arc sense] [dict get $arc sides] }
} -result {{A negative_unate {{{B 1} negative}}} {B negative_unate {{{A 1} negative}}}}

test char-2.3 {an XOR has non-unate arcs, each with a positive and a negative side state} -body {
    lmap arc [char::arcs $xor] { list [dict get $arc pin] [dict get $arc sense] [dict get $arc sides] }
} -result {{A non_unate {{{B 0} positive} {{B 1} negative}}} {B non_unate {{{A 0} positive} {{A 1} negative}}}}

test char-2.4 {a function with an unknown operator fails} -body {
    char::arcs [dict create inputs A outputs Y functions {Y A'}]
} -returnCodes error -match glob -result {*operator*}

test char-2.5 {a function naming no input fails} -body {
    char::arcs [dict create inputs A outputs Y functions {Y !B}]
} -returnCodes error -match glob -result {*names B*}

test char-2.6 {a garbled function fails} -body {
    char::arcs [dict create inputs A outputs Y functions {Y (A&}]
} -returnCodes error -match glob -result {*garbled function*}

test char-2.7 {two outputs: each output has its own arc, with the other input's two states as sides} -body {
    lmap arc [char::arcs $x2] { list [dict get $arc pin] [dict get $arc out] [dict get $arc sense] [llength [dict get $arc sides]] }
} -result {{A0 Y0 negative_unate 2} {A1 Y1 negative_unate 2}}

test char-2.8 {a function of constants gives no arc and fails} -body {
    char::arcs [dict create inputs A outputs Y functions {Y 1}]
} -returnCodes error -match glob -result {*gives no arc*}

test char-2.9 {the truth table of A&!B|C^1, and when-strings in the pin order given} -body {
    list [lmap state [char::states {A B C}] { char::evaluate {A&!B|C^1} $state }] \
        [char::when [char::ordered {A B} {B 1 A 0}]]
} -result {{1 0 1 0 1 1 1 0} !A&B}

test char-2.10 {a state without one of the pins fails} -body {
    char::ordered {A B} {A 1}
} -returnCodes error -match glob -result {*has no pin B*}

# SLOWEST SIDE STATE

proc entry {delay slew energy} { dict create delay $delay slew $slew energy $energy }
proc one_point {rise fall} { dict create 0 [dict create 0 [dict create rise $rise fall $fall]] }

test char-3.1 {the slower side state wins, in the first order} -body {
    set grid [char::slowest [list [one_point [entry 2.0 5 7] [entry 1.0 3 9]] [one_point [entry 1.0 4 8] [entry 0.5 2 1]]]]
    dict get $grid 0 0
} -result {rise {delay 2.0 slew 5 energy 7} fall {delay 1.0 slew 3 energy 9}}

test char-3.2 {the slower side state wins, in the other order} -body {
    set grid [char::slowest [list [one_point [entry 1.0 4 8] [entry 0.5 2 1]] [one_point [entry 2.0 5 7] [entry 1.0 3 9]]]]
    dict get $grid 0 0
} -result {rise {delay 2.0 slew 5 energy 7} fall {delay 1.0 slew 3 energy 9}}

test char-3.3 {each edge takes its own slowest state} -body {
    set grid [char::slowest [list [one_point [entry 2.0 5 7] [entry 0.5 2 1]] [one_point [entry 1.0 4 8] [entry 1.0 3 9]]]]
    dict get $grid 0 0
} -result {rise {delay 2.0 slew 5 energy 7} fall {delay 1.0 slew 3 energy 9}}

test char-3.4 {no side state fails} -body {
    char::slowest {}
} -returnCodes error -match glob -result {*no side state*}

test char-3.5 {side states with different grids fail} -body {
    char::slowest [list [one_point [entry 1 1 1] [entry 1 1 1]] [dict create 0 [dict create 1 {}]]]
} -returnCodes error -match glob -result {*disagree*}

# INTERNAL ENERGY

test char-4.1 {rising output: supply energy less leakage on each side of the crossing, less C VDD^2} -body {
    # 0.3 V x 3e-15 C = 9e-16 J, less 1 pW x 2 us, 2 pW x 8 us and 5 fF x 0.09 V^2
    format %.6g [char::energy 0.3 3e-15 1e-12 2e-12 0 2e-6 1e-5 5e-15]
} -result 4.32e-16

test char-4.2 {falling output: no load term} -body {
    format %.6g [char::energy 0.3 1e-16 1e-12 2e-12 0 2e-6 1e-5 0]
} -result 1.2e-17

test char-4.3 {a crossing just past the window's end fails} -body {
    char::energy 0.3 1e-16 1e-12 2e-12 0 1.0000001e-5 1e-5 0
} -returnCodes error -match glob -result {*outside the window*}

test char-4.4 {a crossing just before the window's start fails} -body {
    char::energy 0.3 1e-16 1e-12 2e-12 1e-6 0.9999999e-6 1e-5 0
} -returnCodes error -match glob -result {*outside the window*}

test char-4.5 {a crossing at either end of the window passes} -body {
    list [format %.6g [char::energy 0.3 1e-16 1e-12 2e-12 0 0 1e-5 0]] [format %.6g [char::energy 0.3 1e-16 1e-12 2e-12 0 1e-5 1e-5 0]]
} -result {1e-17 2e-17}

test char-4.6 {a garbled energy term fails} -body {
    char::energy 0.3 nan? 1e-12 2e-12 0 2e-6 1e-5 0
} -returnCodes error -match glob -result {*not a number*}

# REDUCTION

# A made-up ngspice output for a run. Leakage of state k is (k + 1) pW. At arc a, point it il:
#   delay d1 = a us + it x 100 ns + il x 10 ns (or base's delay for a), d2 = d1 + 5 ns, slews twice these
#   supply charge -(11.0 + 0.1 it + 0.01 il) fC on edge 1, -(13.0 + 0.1 it + 0.01 il) fC on edge 2
#   pin charge up to the pin's 50% crossing -0.66 fC x rise x (1 + it/100 + il/1000) on edge 1, 0.48 fC x fall
#   x the same on edge 2
#   windows from 1 us to 21 us to 41 us
# options: charge (a -> {rise R fall F}), skip ({a it il}), y1 and y2 (output levels), base (a -> delay)
proc fake_out {run {options {}}} {
    set vdd [dict get $run vdd]
    set lines {}
    dict for {index state} [dict get $run plan leak] { lappend lines "leak $index [expr {1e-12 * ($index + 1)}]" }
    dict for {arc entry} [dict get $run plan arcs] {
        set positive [expr {[dict get $entry sense] eq "positive"}]
        set rise 1.0
        set fall 1.0
        if {[dict exists $options charge $arc]} { dict with options charge $arc {} }
        for {set il 0} {$il < 4} {incr il} {
            for {set it 0} {$it < 4} {incr it} {
                if {[dict exists $options skip] && "$arc $it $il" eq [dict get $options skip]} continue
                set base [expr {[dict exists $options base $arc] ? [dict get $options base $arc] : $arc * 1e-6}]
                set d1 [format %.6g [expr {$base + $it * 1e-7 + $il * 1e-8}]]
                set d2 [format %.6g [expr {$d1 + 5e-9}]]
                set e1 [expr {-(1.1e-14 + $it * 1e-16 + $il * 1e-17)}]
                set e2 [expr {-(1.3e-14 + $it * 1e-16 + $il * 1e-17)}]
                set spread [expr {1 + $it / 100.0 + $il / 1000.0}]
                set charge1 [expr {-0.66e-15 * $rise * $spread}]
                set charge2 [expr {0.48e-15 * $fall * $spread}]
                set y1 [expr {[dict exists $options y1] ? [dict get $options y1] : ($positive ? $vdd : 0)}]
                set y2 [expr {[dict exists $options y2] ? [dict get $options y2] : ($positive ? 0 : $vdd)}]
                lappend lines "pt $arc $it $il $d1 [format %.6g [expr {2 * $d1}]] $d2 [format %.6g [expr {2 * $d2}]] $e1 $e2 $y1 $y2 1e-6 2.1e-5 4.1e-5 $charge1 $charge2"
            }
        }
    }
    return [join $lines \n]
}
proc reduced {info {options {}}} {
    set run [deck_of $info]
    char::reduce x tt $info $run [fake_out $run $options]
}
proc energies {record it il} {
    set arc [lindex [dict get $record arcs] 0]
    lmap edge {rise fall} { format %.6g [dict get $arc grid $it $il $edge energy] }
}

test char-5.1 {delays and transitions are the measured ones at their point (2, 3)} -body {
    set arc [lindex [dict get [reduced $inv] arcs] 0]
    lmap key {delay slew} { list [dict get $arc grid 2 3 fall $key] [dict get $arc grid 2 3 rise $key] }
} -result {{1.23e-06 1.235e-06} {2.46e-06 2.47e-06}}

test char-5.2 {the record's leakage is per state, the first pin the most significant} -body {
    list [dict get [reduced $inv] leakage] [dict get [reduced $xor] leakage]
} -result {{!A 1e-12 A 2e-12} {!A&!B 1e-12 !A&B 2e-12 A&!B 3e-12 A&B 4e-12}}

test char-5.3 {inverter energy at 500 ns and 35 fF, each edge by hand} -body {
    # half ramp 500 ns / 1.2 = 416.67 ns, rest of each window 19.583 us
    # fall: 0.3 V x 11.12 fC = 3.336 fJ, less 1 pW x 416.67 ns and 2 pW x 19.583 us
    # rise: 0.3 V x 13.12 fC = 3.936 fJ, less 2 pW x 416.67 ns, 1 pW x 19.583 us and 35 fF x 0.09 V^2
    energies [reduced $inv] 1 2
} -result {7.65583e-16 3.29642e-15}

test char-5.19 {three-point waveform: leakage splits at the input's 50% crossing, 0.5172 transitions into the edge} -setup {
    set sim::config $three_config
} -body {
    # crossing 500 ns x 0.5172 = 258.62 ns, rest of each window 19.741 us
    # fall: 3.336 fJ less 1 pW x 258.62 ns and 2 pW x 19.741 us
    # rise: 3.936 fJ less 2 pW x 258.62 ns, 1 pW x 19.741 us and 3.15 fJ
    energies [reduced $inv] 1 2
} -cleanup {
    set sim::config $ramp_config
} -result {7.65741e-16 3.29626e-15}

test char-5.4 {buffer energy at 500 ns and 35 fF: the load term falls on the first edge} -body {
    # rise: 3.336 fJ less 1 pW x 416.67 ns, 2 pW x 19.583 us and 3.15 fJ
    # fall: 3.936 fJ less 2 pW x 416.67 ns and 1 pW x 19.583 us
    energies [reduced $buffer] 1 2
} -result {1.46417e-16 3.91558e-15}

test char-5.5 {XOR pin B energy at 500 ns and 35 fF, from the slower side state A=1 with A&!B and A&B leakage} -body {
    # fall: 3.336 fJ less 3 pW x 416.67 ns and 4 pW x 19.583 us
    # rise: 3.936 fJ less 4 pW x 416.67 ns, 3 pW x 19.583 us and 3.15 fJ
    set arc [lindex [dict get [reduced $xor] arcs] 1]
    list [dict get $arc pin] [lmap edge {rise fall} { format %.6g [dict get $arc grid 1 2 $edge energy] }]
} -result {B {7.25583e-16 3.25642e-15}}

test char-5.6 {pin capacitance: charge to the pin's 50% crossing over half the swing, each edge the mean over the grid} -body {
    # rise 0.66 fC x 1.0165 / 0.15 V, fall 0.48 fC x 1.0165 / 0.15 V
    set caps [dict get [reduced $inv] caps A]
    list [format %.6g [dict get $caps rise]] [format %.6g [dict get $caps fall]]
} -result {4.4726e-15 3.2528e-15}

test char-5.20 {the deck integrates pin current only up to the pin's own 50% crossing, on each arc of a NAND2} -body {
    set charges [lines_of [dict get [deck_of $nand2] deck] {meas tran \S+ integ i\(vin_}]
    list [llength $charges] [lsearch -all -inline -not -regexp $charges {to=\$&m_crossing[12]$}]
} -result {4 {}}

test char-5.21 {a point line whose charge to the crossing is no number fails} -body {
    set run [inv_deck tt]
    set out [fake_out $run]
    regexp -line {^pt 1 0 0 .*$} $out line
    char::reduce pts_inv_std tt $inv $run [string map [list $line "[join [lrange $line 0 end-1]] none"] $out]
} -returnCodes error -match glob -result {*a figure of 'pt 1 0 0 *' is not a number: 'none'}

test char-5.22 {a figure of nan or inf is refused with the figure's name, a plain number passes} -body {
    set results {}
    foreach value {nan NaN inf -Inf 0x1p3 1e400} {
        catch {char::check_number $value "leakage"} message
        lappend results $message
    }
    lappend results [char::check_number -1.5e-12 "leakage"]
} -result {{char: leakage is not a number: 'nan'} {char: leakage is not a number: 'NaN'} {char: leakage is not a number: 'inf'} {char: leakage is not a number: '-Inf'} {char: leakage is not a number: '0x1p3'} {char: leakage is not a number: '1e400'} -1.5e-12}

test char-5.23 {a point line with a delay of nan fails} -body {
    set run [inv_deck tt]
    set out [fake_out $run]
    regexp -line {^pt 1 0 0 .*$} $out line
    char::reduce pts_inv_std tt $inv $run [string map [list $line [join [lreplace $line 4 4 nan]]] $out]
} -returnCodes error -match glob -result {*a figure of 'pt 1 0 0 *' is not a number: 'nan'}

test char-5.7 {the larger side state's capacitance wins on each edge, in both orders} -body {
    set result {}
    foreach charges {{1 {rise 2.0 fall 1.0} 2 {rise 1.0 fall 1.5}} {1 {rise 1.0 fall 1.5} 2 {rise 2.0 fall 1.0}}} {
        set caps [dict get [reduced $xor [dict create charge $charges]] caps A]
        lappend result [format %.6g [dict get $caps rise]] [format %.6g [dict get $caps fall]]
    }
    set result
} -result {8.9452e-15 4.8792e-15 8.9452e-15 4.8792e-15}

test char-5.8 {a missing grid point fails} -body {
    reduced $inv {skip {1 2 3}}
} -returnCodes error -match glob -result {*has no point 2 3*}

test char-5.9 {a garbled point line fails} -body {
    set run [inv_deck tt]
    char::reduce pts_inv_std tt $inv $run "[fake_out $run]\npt 1 0 0 1e-6 oops"
} -returnCodes error -match glob -result {*garbled line*}

test char-5.10 {a point line with one figure too many or too few fails} -body {
    set run [inv_deck tt]
    set out [fake_out $run]
    regexp -line {^pt 1 0 0 .*$} $out line
    list [catch {char::reduce pts_inv_std tt $inv $run [string map [list $line "$line 0"] $out]} first] $first \
        [catch {char::reduce pts_inv_std tt $inv $run [string map [list $line [join [lrange $line 0 end-1]]] $out]} second] $second
} -result {1 {char: garbled line 'pt 1 0 0 1e-06 2e-06 1.005e-06 2.01e-06 -1.1e-14 -1.3e-14 0 0.3 1e-6 2.1e-5 4.1e-5 -6.6e-16 4.8e-16 0'} 1 {char: garbled line 'pt 1 0 0 1e-06 2e-06 1.005e-06 2.01e-06 -1.1e-14 -1.3e-14 0 0.3 1e-6 2.1e-5 4.1e-5 -6.6e-16'}}

test char-5.11 {a missing leakage state fails} -body {
    set run [inv_deck tt]
    set out [fake_out $run]
    regsub -line {^leak 1 .*$} $out "" out
    char::reduce pts_inv_std tt $inv $run $out
} -returnCodes error -match glob -result {*no leakage for state A*}

test char-5.12 {a falling output 1.1% of the supply above ground at its window's end fails} -body {
    reduced $inv {y1 0.0033}
} -returnCodes error -match glob -result {*at 0.0033 V at 2.1e-05 s, not settled*}

test char-5.13 {a falling output 0.9% of the supply above ground passes} -body {
    dict size [reduced $inv {y1 0.0027}]
} -result 12

test char-5.14 {a rising output 1.1% of the supply below VDD at its window's end fails} -body {
    reduced $inv {y2 0.2967}
} -returnCodes error -match glob -result {*at 0.2967 V at 4.1e-05 s, not settled*}

test char-5.15 {a rising output 0.9% of the supply below VDD passes} -body {
    dict size [reduced $inv {y2 0.2973}]
} -result 12

test char-5.16 {XOR: the table takes the slower side state at each point (arc 2 slower)} -body {
    # arcs 1 and 2 are pin A under B=0 and B=1; delays grow with the arc's number
    set arc [lindex [dict get [reduced $xor] arcs] 0]
    list [dict get $arc sense] [dict get $arc grid 0 0 rise delay] [dict get $arc grid 0 0 fall delay]
} -result {non_unate 2.005e-06 2e-06}

test char-5.17 {XOR: the table takes the slower side state at each point (arc 1 slower)} -body {
    set arc [lindex [dict get [reduced $xor {base {1 3e-6 2 1e-6}}] arcs] 0]
    list [dict get $arc grid 0 0 rise delay] [dict get $arc grid 0 0 fall delay]
} -result {3e-06 3.005e-06}

test char-5.18 {the record's text is read back to the same figures} -body {
    set run [inv_deck tt]
    set record [char::reduce pts_inv_std tt $inv $run [fake_out $run]]
    set text [char::record_text $record 1.0]
    set back [liberty::read_record [write record.tsv $text]]
    list [lindex [split $text \n] 0] [dict get $back arcs {A Y} grid 3 1 fall delay] [dict get $back caps A] [dict get $back leakage A]
} -result {{# generated by tclsh char/char.tcl pts_inv_std tt: record in SI units (s, F, V, W, J)} 1.31e-06 {rise 4.4726e-15 fall 3.2528e-15} 2e-12}

# COMMAND LINE

test char-6.1 {the netlist path is relative to the run folder} -body {
    char::relative /a/b/build/extracted/x.spice /a/b/build/char/tt/x
} -result ../../../extracted/x.spice

test char-6.2 {a cell outside the cell list fails before any run} -body {
    exec tclsh char/char.tcl nocell tt
} -returnCodes error -match glob -result {*nocell is not in the cell list*}

test char-6.3 {a missing corner argument fails} -body {
    exec tclsh char/char.tcl pts_inv_std
} -returnCodes error -match glob -result {usage: *}

set sim::config $project_config
cleanupTests
