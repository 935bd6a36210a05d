# Tests of char/char.tcl: the deck writer (options, one thread, the grid), the cell list and arcs,
# the slowest side state, internal energy, and the reduction of ngspice's output to a record.
# No ngspice run: decks are written and read, and outputs are made up here.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char char.tcl]
set tmp [file join $root build tests char]
file mkdir $tmp
set cases [file join $root tests cases]

proc write {name text} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

set inv [dict create stage core inputs A outputs Y functions {Y !A}]
set inv_ports {A Y VDD VSS}
proc inv_deck {corner} {
    char::deck pts_inv_std $corner $::inv [char::ports [file join $::cases char_inv.spice] pts_inv_std] ../../../tests/cases/char_inv.spice
}

# --- the deck writer ---

test char-1.1 {every deck carries the configuration's [spice] options and one thread} -body {
    set r {}
    foreach c {tt ss} {
        set d [dict get [inv_deck $c] deck]
        lappend r [expr {[string first ".option [sim::spice_options]\n" $d] >= 0}] \
                  [regexp -line {^set num_threads=1$} $d] [regexp -all -line {^\.control$} $d]
    }
    set r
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
    set d [dict get [inv_deck ss] deck]
    list [regexp -line {^foreach cl 5e-15 1.5e-14 3.5e-14 8e-14$} $d] \
         [regexp -line {^  foreach tr 3.2e-07 1.6e-06 8e-06 4e-05$} $d]
} -result {1 1}

test char-1.5 {one session: alterparam and reset in loops, one tran per grid point and one calibration} -body {
    set d [dict get [inv_deck tt] deck]
    list [regexp -all -line {^\s*tran } $d] [regexp -all -line {^\s*reset$} $d] [regexp -all -line {^\s*alterparam tr=\$tr$} $d]
} -result {2 4 1}

test char-1.6 {the largest step follows the expected delay, not a fixed nanosecond} -body {
    set d [dict get [inv_deck tt] deck]
    list [regexp -line {^    let m_tmax = m_s / 200$} $d] [regexp -line {^    tran \$&m_tmax \$&m_tstop 0 \$&m_tmax$} $d]
} -result {1 1}

test char-1.7 {the straight ramp lasts the transition over 0.6 (20% to 80%)} -body {
    regexp -line {^\.param tr=\S+ tramp=\{tr/0.6\}} [dict get [inv_deck tt] deck]
} -result 1

test char-1.8 {a netlist without the cell's port VSS fails} -body {
    char::deck pts_inv_std tt $inv {A Y VDD} x.spice
} -returnCodes error -match glob -result {*has no port VSS*}

test char-1.9 {a netlist port that is no pin fails} -body {
    char::deck pts_inv_std tt $inv {A Y VDD VSS VPB} x.spice
} -returnCodes error -match glob -result {*port VPB*}

test char-1.10 {ports are read from the .subckt line, parameters left out} -body {
    char::ports [write p.spice ".subckt pts_inv_std A Y\n+ VDD VSS w=1\n.ends\n"] pts_inv_std
} -result {A Y VDD VSS}

test char-1.11 {a netlist without the cell fails} -body {
    char::ports [file join $cases char_inv.spice] pts_nand2_en
} -returnCodes error -match glob -result {*no .subckt pts_nand2_en*}

test char-1.12 {a corner without a grid fails} -body {
    char::grid ff
} -returnCodes error -match glob -result {*no index grid*}

# Two outputs Y0, Y1: ngspice would take a measure named y1 for the port Y1's voltage.
set x2 [dict create stage core inputs {A0 A1} outputs {Y0 Y1} functions {Y0 !A0 Y1 !A1}]
set x2_ports {A0 A1 Y0 Y1 VDD VSS}

test char-1.13 {every vector the deck makes starts with m_, so none is a port of pts_inv_std_x2} -body {
    set d [dict get [char::deck pts_inv_std_x2 tt $x2 $x2_ports x.spice] deck]
    set bad {}
    foreach {- n} [regexp -all -inline -line {^\s*(?:let|meas tran) (\S+)} $d] {
        if {![string match m_* $n] || [lsearch -nocase $x2_ports $n] >= 0} { lappend bad $n }
    }
    list [regexp -all -line {^\s*meas tran m_y1 find v\(Y[01]\)} $d] $bad
} -result {4 {}}

test char-1.14 {a port that starts with m_ fails} -body {
    char::deck x tt [dict create inputs A outputs m_y functions {m_y !A}] {A m_y VDD VSS} x.spice
} -returnCodes error -match glob -result {*port m_y of x starts with m_*}

# --- the cell list and the arcs ---

test char-2.1 {the cell list gives pts_inv_std's pins and function} -body {
    set i [char::cell pts_inv_std]
    list [dict get $i inputs] [dict get $i outputs] [dict get $i functions]
} -result {A Y {Y !A}}

test char-2.2 {a cell-list line of four columns fails} -body {
    char::cells [write c1.tsv "x\tcore\tA\tY\n"]
} -returnCodes error -match glob -result {*want 5*}

test char-2.3 {an output without a function fails} -body {
    char::cells [write c2.tsv "x\tcore\tA\tY Z\tY=!A\n"]
} -returnCodes error -match glob -result {*output Z has no function*}

test char-2.4 {the inverter has one negative arc with one side state} -body {
    set a [char::arcs $inv]
    list [llength $a] [dict get [lindex $a 0] pin] [dict get [lindex $a 0] sense] [llength [dict get [lindex $a 0] sides]]
} -result {1 A negative_unate 1}

test char-2.5 {a NAND2 has two negative arcs, each with the other input high} -body {
    set a [char::arcs [dict create inputs {A B} outputs Y functions {Y !(A&B)}]]
    lmap x $a { list [dict get $x pin] [dict get $x sense] [dict get $x sides] }
} -result {{A negative_unate {{{B 1} negative}}} {B negative_unate {{{A 1} negative}}}}

test char-2.6 {an XOR has non-unate arcs with two side states} -body {
    set a [char::arcs [dict create inputs {A B} outputs Y functions {Y A^B}]]
    list [dict get [lindex $a 0] sense] [llength [dict get [lindex $a 0] sides]]
} -result {non_unate 2}

test char-2.7 {a function with an unknown operator fails} -body {
    char::arcs [dict create inputs A outputs Y functions {Y A'}]
} -returnCodes error -match glob -result {*operator*}

test char-2.8 {a function naming no input fails} -body {
    char::arcs [dict create inputs A outputs Y functions {Y !B}]
} -returnCodes error -match glob -result {*names B*}

test char-2.9 {a garbled function fails} -body {
    char::arcs [dict create inputs A outputs Y functions {Y (A&}]
} -returnCodes error -match glob -result {*garbled function*}

test char-2.10 {a cell-list line with two outputs gives each its function and its arcs} -body {
    set i [dict get [char::cells [write c3.tsv "pts_inv_std_x2\tcore\tA0,A1\tY0,Y1\tY0=!A0,Y1=!A1\n"]] pts_inv_std_x2]
    list [dict get $i inputs] [dict get $i outputs] [dict get $i functions] \
        [lmap a [char::arcs $i] { list [dict get $a pin] [dict get $a out] [dict get $a sense] [llength [dict get $a sides]] }]
} -result {{A0 A1} {Y0 Y1} {Y0 !A0 Y1 !A1} {{A0 Y0 negative_unate 2} {A1 Y1 negative_unate 2}}}

test char-2.11 {a two-output line whose second function has no '=' fails} -body {
    char::cells [write c4.tsv "pts_inv_std_x2\tcore\tA0,A1\tY0,Y1\tY0=!A0,Y1!A1\n"]
} -returnCodes error -match glob -result {*garbled function 'Y1!A1'*}

# --- the slowest side state ---

proc pt {d s e} { dict create delay $d slew $s energy $e }
proc grid1 {rise fall} { dict create 0 [dict create 0 [dict create rise $rise fall $fall]] }

test char-3.1 {the slower side state wins, in the first order} -body {
    set g [char::slowest [list [grid1 [pt 2.0 5 7] [pt 1.0 3 9]] [grid1 [pt 1.0 4 8] [pt 0.5 2 1]]]]
    dict get $g 0 0
} -result {rise {delay 2.0 slew 5 energy 7} fall {delay 1.0 slew 3 energy 9}}

test char-3.2 {the slower side state wins, in the other order} -body {
    set g [char::slowest [list [grid1 [pt 1.0 4 8] [pt 0.5 2 1]] [grid1 [pt 2.0 5 7] [pt 1.0 3 9]]]]
    dict get $g 0 0
} -result {rise {delay 2.0 slew 5 energy 7} fall {delay 1.0 slew 3 energy 9}}

test char-3.3 {each edge takes its own slowest state} -body {
    set g [char::slowest [list [grid1 [pt 2.0 5 7] [pt 0.5 2 1]] [grid1 [pt 1.0 4 8] [pt 1.0 3 9]]]]
    list [dict get $g 0 0 rise delay] [dict get $g 0 0 fall delay]
} -result {2.0 1.0}

test char-3.4 {no side state fails} -body {
    char::slowest {}
} -returnCodes error -match glob -result {*no side state*}

test char-3.5 {side states with different grids fail} -body {
    char::slowest [list [grid1 [pt 1 1 1] [pt 1 1 1]] [dict create 0 [dict create 1 {}]]]
} -returnCodes error -match glob -result {*disagree*}

# --- internal energy ---

test char-4.1 {rising output: supply energy less leakage on each side of the crossing, less C VDD^2} -body {
    # 0.3 V x 3e-15 C = 9e-16 J; leakage 1e-12 W x 2e-6 s and 2e-12 W x 8e-6 s; 5 fF x 0.09 V^2
    format %.6g [char::energy 0.3 3e-15 1e-12 2e-12 0 2e-6 1e-5 5e-15]
} -result 4.32e-16

test char-4.2 {falling output: no load term} -body {
    format %.6g [char::energy 0.3 1e-16 1e-12 2e-12 0 2e-6 1e-5 0]
} -result 1.2e-17

test char-4.3 {a crossing just past the window's end fails} -body {
    char::energy 0.3 1e-16 1e-12 2e-12 0 1.0000001e-5 1e-5 0
} -returnCodes error -match glob -result {*outside the window*}

test char-4.4 {a garbled energy term fails} -body {
    char::energy 0.3 nan? 1e-12 2e-12 0 2e-6 1e-5 0
} -returnCodes error -match glob -result {*not a number*}

# --- reduction of ngspice's output to a record ---

# A made-up output for a run's plan: leakage 1e-12 W x (state number + 1); at arc a, point it il:
# delays and slews from a (or base's delay for a), it, il; input charge 1.5e-15 C times qk on arc a.
proc fake_out {run {qk {}} {skip {}} {y1 ""} {base {}}} {
    set vdd [dict get $run vdd]
    set l {}
    dict for {k s} [dict get $run plan leak] { lappend l "leak $k [expr {1e-12 * ($k + 1)}]" }
    dict for {a arc} [dict get $run plan arcs] {
        set pos [expr {[dict get $arc sense] eq "positive"}]
        set q [expr {[dict exists $qk $a] ? [dict get $qk $a] : 1.0}]
        for {set il 0} {$il < 4} {incr il} {
            for {set it 0} {$it < 4} {incr it} {
                if {"$a $it $il" eq $skip} continue
                set tr [lindex [dict get $run trans] $it]
                set t1 1e-7
                set t2 [expr {$t1 + $tr / 0.6 + 1e-5}]
                set t3 [expr {$t2 + $tr / 0.6 + 1e-5}]
                set b [expr {[dict exists $base $a] ? [dict get $base $a] : $a * 1e-6}]
                set d1 [format %.6g [expr {$b + $it * 1e-7 + $il * 1e-8}]]
                set d2 [format %.6g [expr {$d1 + 5e-9}]]
                set ya [expr {$pos ? $vdd : 0}]
                set yb [expr {$pos ? 0 : $vdd}]
                if {$y1 ne ""} { set ya $y1 }
                lappend l "pt $a $it $il $d1 [format %.6g [expr {2 * $d1}]] $d2 [format %.6g [expr {2 * $d2}]] -1e-16 -3e-15 [expr {-1.5e-15 * $q}] [expr {1.5e-15 * $q}] $ya $yb $t1 $t2 $t3"
            }
        }
    }
    return [join $l \n]
}

test char-5.1 {a measured delay is the record's delay} -body {
    set run [inv_deck tt]
    set rec [char::reduce pts_inv_std tt $inv $run [fake_out $run]]
    set a [lindex [dict get $rec arcs] 0]
    list [dict get $a grid 2 3 fall delay] [dict get $a grid 2 3 rise delay] [dict get $a grid 2 3 rise slew]
} -result {1.23e-06 1.235e-06 2.47e-06}

test char-5.2 {the record's leakage is per state, and pin capacitance is charge over swing} -body {
    set run [inv_deck tt]
    set rec [char::reduce pts_inv_std tt $inv $run [fake_out $run]]
    list [dict get $rec leakage] [format %.4g [dict get $rec caps A rise]] [format %.4g [dict get $rec caps A fall]]
} -result {{!A 1e-12 A 2e-12} 5e-15 5e-15}

test char-5.3 {the record's energy follows the definition (rising output: load term off)} -body {
    set run [inv_deck tt]
    set rec [char::reduce pts_inv_std tt $inv $run [fake_out $run]]
    set e [dict get [lindex [dict get $rec arcs] 0] grid 0 0 rise energy]
    set tr 1e-7
    set t2 [expr {1e-7 + $tr / 0.6 + 1e-5}]
    set t3 [expr {$t2 + $tr / 0.6 + 1e-5}]
    set want [char::energy 0.3 3e-15 2e-12 1e-12 $t2 [expr {$t2 + $tr / 1.2}] $t3 5e-15]
    expr {abs($e - $want) < 1e-24}
} -result 1

test char-5.4 {a missing grid point fails} -body {
    set run [inv_deck tt]
    char::reduce pts_inv_std tt $inv $run [fake_out $run {} {1 2 3}]
} -returnCodes error -match glob -result {*has no point 2 3*}

test char-5.5 {a garbled point line fails} -body {
    set run [inv_deck tt]
    char::reduce pts_inv_std tt $inv $run "[fake_out $run]\npt 1 0 0 1e-6 oops"
} -returnCodes error -match glob -result {*garbled line*}

test char-5.6 {a missing leakage state fails} -body {
    set run [inv_deck tt]
    set out [fake_out $run]
    regsub -line {^leak 1 .*$} $out "" out
    char::reduce pts_inv_std tt $inv $run $out
} -returnCodes error -match glob -result {*no leakage for state A*}

test char-5.7 {an output 1.1% of the supply short of its rail at a window's end fails} -body {
    set run [inv_deck tt]
    char::reduce pts_inv_std tt $inv $run [fake_out $run {} {} 0.0033]
} -returnCodes error -match glob -result {*not settled*}

test char-5.8 {an output 0.9% of the supply from its rail passes} -body {
    set run [inv_deck tt]
    dict size [char::reduce pts_inv_std tt $inv $run [fake_out $run {} {} 0.0027]]
} -result 11

set xor [dict create inputs {A B} outputs Y functions {Y A^B}]
proc xor_run {} { char::deck x tt $::xor {A B Y VDD VSS} x.spice }

test char-5.9 {XOR: the table takes the slower side state at each point (arc 2 slower)} -body {
    set run [xor_run]
    set rec [char::reduce x tt $xor $run [fake_out $run]]
    # arcs 1 and 2 are pin A under B=0 and B=1; 3 and 4 pin B. Delays grow with the arc's number.
    set a [lindex [dict get $rec arcs] 0]
    list [dict get $a sense] [dict get $a grid 0 0 rise delay] [dict get $a grid 0 0 fall delay]
} -result {non_unate 2.005e-06 2e-06}

test char-5.10 {XOR: the table takes the slower side state at each point (arc 1 slower)} -body {
    set run [xor_run]
    set rec [char::reduce x tt $xor $run [fake_out $run {} {} "" {1 3e-6 2 1e-6}]]
    set a [lindex [dict get $rec arcs] 0]
    list [dict get $a grid 0 0 rise delay] [dict get $a grid 0 0 fall delay]
} -result {3e-06 3.005e-06}

test char-5.11 {the larger side state's pin capacitance wins, in both orders} -body {
    set run [xor_run]
    set r1 [char::reduce x tt $xor $run [fake_out $run {1 2.0 2 1.0}]]
    set r2 [char::reduce x tt $xor $run [fake_out $run {1 1.0 2 2.0}]]
    list [format %.3g [dict get $r1 caps A rise]] [format %.3g [dict get $r2 caps A rise]] [format %.3g [dict get $r1 caps B fall]]
} -result {1e-14 1e-14 5e-15}

test char-5.12 {the record's text is read back to the same figures} -body {
    set run [inv_deck tt]
    set rec [char::reduce pts_inv_std tt $inv $run [fake_out $run]]
    set back [liberty::read_record [write r.tsv [char::record_text $rec 1.0]]]
    list [dict get $back arcs {A Y} grid 3 1 fall delay] [dict get $back caps A rise] [dict get $back leakage A]
} -result {1.31e-06 5e-15 2e-12}

cleanupTests
