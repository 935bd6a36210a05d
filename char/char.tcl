# char: the characteriser of combinational cells.
#
#   tclsh char/char.tcl CELL CORNER ?NETLIST?      (from the project's root)
#
# One ngspice session per cell and corner (design review B3), through sim/sim.tcl: one thread, its own
# folder build/char/CORNER/CELL/, the configuration's [spice] options. The session holds, in one .control
# block: one operating point per input state (leakage), then for each arc a calibration transient and the
# whole grid of input transition x output load (alterparam and reset in foreach loops).
# NETLIST defaults to build/extracted/CELL.spice, the netlist that signoff's arcs check simulates.
#
# Writes build/char/CORNER/CELL.tsv (the record: SI units) and build/char/CORNER/CELL.lib (the cell group,
# without area, which char/liberty.tcl adds from the LEF).
#
# Definitions:
# - Driver: a straight ramp from rail to rail; its 20% to 80% time is the table's transition, so the
#   whole ramp lasts transition / 0.6. Delay from 50% of the input to 50% of the output; transition
#   from 20% to 80% of the output (80% to 20% falling). Each output carries the load capacitor.
# - Each transient has two edges: the input rises at t1 and falls at t2; each edge's window ends where
#   the next begins (t2, then t3). A window lasts the ramp plus `settle` times the expected delay plus
#   transition S; S scales with load from one calibration transient at the fastest ramp and the largest
#   load. The largest step is S / `steps`. An output not within 1% of the supply of its rail at the end of
#   a window is an error.
# - Pin capacitance: the charge that the driver gives the pin over a whole edge, over the swing; rise
#   and fall apart, each the mean over the grid (the charge is a difference of end states).
# - Leakage: VDD's current times VDD at an operating point, for each input state; the cell's is the
#   mean over the states (each equally likely).
# - Internal energy of an edge: the energy VDD gives over the window, less each state's leakage over
#   its part of the window (split at the input's 50% crossing), less the load's C x VDD^2 when the
#   output rises (then VDD charges the load). It holds short-circuit energy and the cell's own nodes.
# - A pin with several side states (other inputs that let it switch the output): at each grid point
#   and output edge the table takes the slowest state's delay, with that state's transition and energy.
package provide pts_char 1.0

namespace eval ::char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here ..]]
    variable settle 3
    variable steps 200
    # The calibration window, in multiples of the grid's slowest transition.
    variable cal_windows 40
    # Supply ports, not signals.
    variable power VDD
    variable ground VSS
}
source [file join $::char::root sim sim.tcl]
source [file join $::char::here grid.tcl]
if {[info procs ::liberty::cell_group] eq ""} { source [file join $::char::here liberty.tcl] }

# The cell list as a dict: cell -> {stage inputs outputs functions}, functions a dict output -> expression.
proc ::char::cells {{path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root cells.tsv] }
    set d [dict create]
    set n 0
    foreach line [split [sim::read_text $path] \n] {
        incr n
        if {[string trim $line] eq "" || [string match #* $line]} continue
        set f [split $line \t]
        if {[llength $f] != 5} { error "char: $path line $n: want 5 tab-separated columns, have [llength $f]" }
        lassign $f cell stage ins outs funcs
        set ins [split_names $ins]
        set outs [split_names $outs]
        if {![llength $ins] || ![llength $outs]} { error "char: $path line $n: no inputs or no outputs" }
        set fd [dict create]
        foreach item [split $funcs ";,"] {
            set item [string trim $item]
            if {$item eq ""} continue
            if {![regexp {^(\w+)\s*=\s*(.+)$} $item -> o e]} { error "char: $path line $n: garbled function '$item'" }
            dict set fd $o [string trim $e]
        }
        foreach o $outs {
            if {![dict exists $fd $o]} { error "char: $path line $n: output $o has no function" }
        }
        dict set d $cell [dict create stage $stage inputs $ins outputs $outs functions $fd]
    }
    return $d
}

proc ::char::split_names {s} {
    set r {}
    foreach x [split $s " ,"] { if {$x ne ""} { lappend r $x } }
    return $r
}

proc ::char::cell {cell {path ""}} {
    set d [cells $path]
    if {![dict exists $d $cell]} { error "char: $cell is not in the cell list" }
    return [dict get $d $cell]
}

# Value (0 or 1) of a Liberty function (! & | ^ parentheses, 0 and 1) for a state dict pin -> 0/1.
proc ::char::evaluate {expr state} {
    set e $expr
    if {![regexp {^[A-Za-z0-9_!&|^() \t]+$} $e]} { error "char: function '$expr' has an operator outside ! & | ^ ( )" }
    set out ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]|\S} $e] {
        switch -- $tok {
            & { append out " && " }
            | { append out " || " }
            ^ { append out " ^ " }
            ! - ( - ) - 0 - 1 { append out $tok }
            default {
                if {![dict exists $state $tok]} { error "char: function '$expr' names $tok, which is no input" }
                append out [expr {[dict get $state $tok] ? 1 : 0}]
            }
        }
    }
    if {[catch {expr "!!($out)"} v]} { error "char: garbled function '$expr'" }
    return $v
}

# Every input state of pins as a list of dicts pin -> 0/1, the first pin the most significant.
proc ::char::states {pins} {
    set r [list [dict create]]
    foreach p $pins {
        set next {}
        foreach s $r { foreach v {0 1} { lappend next [dict merge $s [dict create $p $v]] } }
        set r $next
    }
    return $r
}

# Liberty's when-string of a state: "A&!B"; "" for no pins.
proc ::char::when {state} {
    set t {}
    dict for {p v} $state { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}

# A state with its pins in the order of pins, so that its when-string is the leakage state's.
proc ::char::ordered {pins state} {
    set r [dict create]
    foreach p $pins {
        if {![dict exists $state $p]} { error "char: state [list $state] has no pin $p" }
        dict set r $p [dict get $state $p]
    }
    return $r
}

# The arcs of a cell: a list of dicts pin out sense sides, sides a list of {state sense}, each state a
# dict of the other inputs under which the pin switches the output (sense positive or negative).
proc ::char::arcs {info} {
    set ins [dict get $info inputs]
    set arcs {}
    foreach o [dict get $info outputs] {
        set f [dict get $info functions $o]
        foreach p $ins {
            set others [lsearch -all -inline -exact -not $ins $p]
            set sides {}
            set senses {}
            foreach s [states $others] {
                set lo [evaluate $f [dict merge $s [dict create $p 0]]]
                set hi [evaluate $f [dict merge $s [dict create $p 1]]]
                if {$lo == $hi} continue
                set sense [expr {$hi ? "positive" : "negative"}]
                lappend sides [list $s $sense]
                lappend senses $sense
            }
            if {![llength $sides]} continue
            set u [lsort -unique $senses]
            set sense [expr {[llength $u] == 1 ? "[lindex $u 0]_unate" : "non_unate"}]
            lappend arcs [dict create pin $p out $o sense $sense sides $sides]
        }
    }
    if {![llength $arcs]} { error "char: the function gives no arc" }
    return $arcs
}

# Port order of the subcircuit CELL in a netlist.
proc ::char::ports {netlist cell} {
    set t [sim::read_text $netlist]
    # join continuation lines
    regsub -all {\n\+} $t " " t
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            return $ports
        }
    }
    error "char: no .subckt $cell in $netlist"
}

proc ::char::num {x} { return [format %.6g $x] }

# The deck of one cell at one corner: a dict deck (text) and plan (what each echoed line means).
# netlist is the path that the deck includes, as the run folder sees it.
proc ::char::deck {cell corner info ports netlist} {
    variable settle
    variable steps
    variable cal_windows
    variable power
    variable ground
    set c [sim::corner $corner]
    set vdd [dict get $c vdd]
    set g [grid $corner]
    set trans {}
    foreach v [dict get $g trans_ns] { lappend trans [num [expr {$v * 1e-9}]] }
    set loads {}
    foreach v [dict get $g load_ff] { lappend loads [num [expr {$v * 1e-15}]] }
    set ins [dict get $info inputs]
    set outs [dict get $info outputs]
    foreach p $ports {
        if {$p ni $ins && $p ni $outs && $p ne $power && $p ne $ground} { error "char: port $p of $cell is neither a pin of the cell list nor $power or $ground" }
    }
    foreach p [concat $ins $outs $power $ground] {
        if {$p ni $ports} { error "char: $cell has no port $p in its netlist" }
    }
    # ngspice takes a node and a vector of one name, in any case, for one: a measure y1 replaces the
    # voltage of a port Y1. The deck's own vectors therefore start with m_, which no port may.
    foreach p $ports {
        if {[string match -nocase m_* $p]} { error "char: port $p of $cell starts with m_, the prefix of the deck's own vectors" }
    }
    set half [num [expr {$vdd / 2.0}]]
    set lo [num [expr {0.2 * $vdd}]]
    set hi [num [expr {0.8 * $vdd}]]
    set cmin [lindex $loads 0]
    set cmax [lindex $loads end]
    set trmin [lindex $trans 0]
    set tcal [num [expr {$cal_windows * [lindex $trans end]}]]

    set d {}
    lappend d [sim::header $corner "$cell at $corner: characterisation deck written by char/char.tcl"]
    lappend d ".include $netlist"
    lappend d "* tr: 20% to 80% time of the input ramp; the ramp lasts tr / 0.6"
    lappend d ".param tr=$trmin tramp={tr/0.6} cl=$cmin t1=[num [expr {$tcal / 100}]] t2=$tcal"
    set levels {}
    foreach p $ins { lappend levels "${p}_0=0" "${p}_1=0" }
    lappend d ".param [join $levels { }]"
    lappend d "V$power $power 0 {vdd}"
    lappend d "V$ground $ground 0 0"
    foreach p $ins {
        lappend d "Vin_$p $p 0 PWL(0 {${p}_0} {t1} {${p}_0} {t1+tramp} {${p}_1} {t2} {${p}_1} {t2+tramp} {${p}_0})"
    }
    lappend d "Xdut $ports $cell"
    foreach o $outs { lappend d "Cload_$o $o 0 {cl}" }
    lappend d ".control" "set num_threads=1"

    set plan [dict create leak {} arcs {}]
    lappend d "* leakage: one operating point per input state"
    set k 0
    foreach s [states $ins] {
        foreach p $ins {
            set v [expr {[dict get $s $p] ? $vdd : 0}]
            lappend d "alterparam ${p}_0=$v" "alterparam ${p}_1=$v"
        }
        lappend d "reset" "op" "let m_pleak = -i(v$power) * $vdd" "echo \"leak $k \$&m_pleak\""
        dict set plan leak $k $s
        incr k
    }

    set a 0
    foreach arc [arcs $info] {
        set p [dict get $arc pin]
        set o [dict get $arc out]
        foreach side [dict get $arc sides] {
            lassign $side s sense
            incr a
            # first edge: the pin rises; the output rises on it when the sense is positive
            set e1 [expr {$sense eq "positive" ? "rise" : "fall"}]
            set e2 [expr {$sense eq "positive" ? "fall" : "rise"}]
            lappend d "* arc $a: $p to $o, side state \"[when $s]\", $sense: $o ${e1}s as $p rises, ${e2}s as $p falls"
            foreach q $ins {
                if {$q eq $p} {
                    lappend d "alterparam ${q}_0=0" "alterparam ${q}_1=$vdd"
                } else {
                    set v [expr {[dict get $s $q] ? $vdd : 0}]
                    lappend d "alterparam ${q}_0=$v" "alterparam ${q}_1=$v"
                }
            }
            set m1 [list "trig v($p) val=$half rise=1 targ v($o) val=$half $e1=1" \
                         "trig v($o) val=[expr {$e1 eq "rise" ? $lo : $hi}] $e1=1 targ v($o) val=[expr {$e1 eq "rise" ? $hi : $lo}] $e1=1"]
            lappend d "* calibration: fastest ramp, largest load, long windows"
            lappend d "alterparam tr=$trmin" "alterparam cl=$cmax" "alterparam t1=[num [expr {$tcal / 100}]]" "alterparam t2=$tcal" "reset"
            lappend d "tran [num [expr {$tcal / 2000}]] [num [expr {2.01 * $tcal}]] 0 [num [expr {$tcal / 2000}]]"
            lappend d "meas tran m_cd1 [lindex $m1 0]" "meas tran m_cs1 [lindex $m1 1]"
            lappend d "meas tran m_cd2 trig v($p) val=$half fall=1 td=$tcal targ v($o) val=$half $e2=1 td=$tcal"
            lappend d "meas tran m_cs2 trig v($o) val=[expr {$e2 eq "rise" ? $lo : $hi}] $e2=1 td=$tcal targ v($o) val=[expr {$e2 eq "rise" ? $hi : $lo}] $e2=1 td=$tcal"
            lappend d "let m_cal = (m_cd1+m_cs1 gt m_cd2+m_cs2) ? m_cd1+m_cs1 : m_cd2+m_cs2"
            lappend d "echo \"cal $a \$&m_cd1 \$&m_cs1 \$&m_cd2 \$&m_cs2\""
            lappend d "set cal$a = \"\$&m_cal\"" "destroy all"
            lappend d "let m_il = 0"
            lappend d "foreach cl $loads"
            lappend d "  let m_it = 0"
            lappend d "  foreach tr $trans"
            lappend d "    let m_s = \$cal$a * (\$cl + $cmin) / ($cmax + $cmin)"
            lappend d "    let m_t1 = m_s / 10"
            lappend d "    let m_t2 = m_t1 + \$tr / 0.6 + $settle * m_s"
            lappend d "    let m_t3 = m_t2 + \$tr / 0.6 + $settle * m_s"
            lappend d "    let m_tmax = m_s / $steps"
            lappend d "    alterparam cl=\$cl" "    alterparam tr=\$tr" "    alterparam t1=\$&m_t1" "    alterparam t2=\$&m_t2" "    reset"
            lappend d "    let m_tstop = m_t3 + 2 * m_tmax"
            lappend d "    tran \$&m_tmax \$&m_tstop 0 \$&m_tmax"
            lappend d "    meas tran m_d1 [lindex $m1 0]" "    meas tran m_s1 [lindex $m1 1]"
            lappend d "    meas tran m_d2 trig v($p) val=$half fall=1 td=\$&m_t2 targ v($o) val=$half $e2=1 td=\$&m_t2"
            lappend d "    meas tran m_s2 trig v($o) val=[expr {$e2 eq "rise" ? $lo : $hi}] $e2=1 td=\$&m_t2 targ v($o) val=[expr {$e2 eq "rise" ? $hi : $lo}] $e2=1 td=\$&m_t2"
            lappend d "    meas tran m_e1 integ i(v$power) from=\$&m_t1 to=\$&m_t2"
            lappend d "    meas tran m_e2 integ i(v$power) from=\$&m_t2 to=\$&m_t3"
            lappend d "    meas tran m_q1 integ i(vin_$p) from=\$&m_t1 to=\$&m_t2"
            lappend d "    meas tran m_q2 integ i(vin_$p) from=\$&m_t2 to=\$&m_t3"
            lappend d "    meas tran m_y1 find v($o) at=\$&m_t2"
            lappend d "    meas tran m_y2 find v($o) at=\$&m_t3"
            lappend d "    echo \"pt $a \$&m_it \$&m_il \$&m_d1 \$&m_s1 \$&m_d2 \$&m_s2 \$&m_e1 \$&m_e2 \$&m_q1 \$&m_q2 \$&m_y1 \$&m_y2 \$&m_t1 \$&m_t2 \$&m_t3\""
            lappend d "    destroy all"
            lappend d "    let m_it = m_it + 1"
            lappend d "  end"
            lappend d "  let m_il = m_il + 1"
            lappend d "end"
            dict set plan arcs $a [dict create pin $p out $o state $s sense $sense]
        }
    }
    lappend d ".endc" ".end"
    return [dict create deck [join $d \n] plan $plan vdd $vdd trans $trans loads $loads]
}

proc ::char::double {x what} {
    if {![string is double -strict $x]} { error "char: $what is not a number: '$x'" }
    return $x
}

# The record of one session: a dict of the cell's measured figures, SI units, from ngspice's output.
proc ::char::reduce {cell corner info run out} {
    set vdd [dict get $run vdd]
    set plan [dict get $run plan]
    set trans [dict get $run trans]
    set loads [dict get $run loads]
    set nt [llength $trans]
    set nl [llength $loads]
    set ins [dict get $info inputs]
    set leak [dict create]
    set pts [dict create]
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            leak {
                if {[llength $w] != 3} { error "char: garbled line '$line'" }
                dict set leak [lindex $w 1] [double [lindex $w 2] "leakage"]
            }
            pt {
                if {[llength $w] != 17} { error "char: garbled line '$line'" }
                foreach x [lrange $w 1 end] { double $x "a figure of '$line'" }
                lassign [lrange $w 1 3] a it il
                dict set pts $a [format %d $it] [format %d $il] [lrange $w 4 end]
            }
        }
    }
    # leakage by state
    set lk [dict create]
    dict for {k s} [dict get $plan leak] {
        if {![dict exists $leak $k]} { error "char: no leakage for state [when $s]" }
        dict set lk [when $s] [dict get $leak $k]
    }
    # each side state's grid
    set sides {}
    dict for {a arc} [dict get $plan arcs] {
        set p [dict get $arc pin]
        set s [dict get $arc state]
        set e1 [expr {[dict get $arc sense] eq "positive" ? "rise" : "fall"}]
        set e2 [expr {$e1 eq "rise" ? "fall" : "rise"}]
        set before [when [ordered $ins [dict merge $s [dict create $p 0]]]]
        set after [when [ordered $ins [dict merge $s [dict create $p 1]]]]
        set grid {}
        set qr {}
        set qf {}
        for {set il 0} {$il < $nl} {incr il} {
            set cl [lindex $loads $il]
            for {set it 0} {$it < $nt} {incr it} {
                if {![dict exists $pts $a $it $il]} { error "char: arc $a ($p to [dict get $arc out]) has no point $it $il" }
                lassign [dict get $pts $a $it $il] d1 s1 d2 s2 i1 i2 q1 q2 y1 y2 t1 t2 t3
                set ramp [expr {[lindex $trans $it] / 0.6}]
                # the output's rail at the end of each window
                foreach {y e t} [list $y1 $e1 $t2 $y2 $e2 $t3] {
                    set rail [expr {$e eq "rise" ? $vdd : 0.0}]
                    if {abs($y - $rail) > 0.01 * $vdd} {
                        error "char: arc $a point $it $il: the output is at [format %.4f $y] V at [format %.3g $t] s, not settled to $rail V; the window is short"
                    }
                }
                set en1 [energy $vdd [expr {-$i1}] [dict get $lk $before] [dict get $lk $after] $t1 [expr {$t1 + $ramp / 2}] $t2 [expr {$e1 eq "rise" ? $cl : 0}]]
                set en2 [energy $vdd [expr {-$i2}] [dict get $lk $after] [dict get $lk $before] $t2 [expr {$t2 + $ramp / 2}] $t3 [expr {$e2 eq "rise" ? $cl : 0}]]
                set pt [dict create]
                dict set pt $e1 [dict create delay $d1 slew $s1 energy $en1]
                dict set pt $e2 [dict create delay $d2 slew $s2 energy $en2]
                dict set grid $it $il $pt
                lappend qr [expr {-$q1 / $vdd}]
                lappend qf [expr {$q2 / $vdd}]
            }
        }
        lappend sides [dict create pin $p out [dict get $arc out] state $s sense [dict get $arc sense] grid $grid \
            cap_rise [mean $qr] cap_fall [mean $qf]]
    }
    # one table set per pin and output: the slowest side state at each point
    set arcs {}
    foreach arc [arcs $info] {
        set mine {}
        foreach sd $sides {
            if {[dict get $sd pin] eq [dict get $arc pin] && [dict get $sd out] eq [dict get $arc out]} { lappend mine [dict get $sd grid] }
        }
        lappend arcs [dict create pin [dict get $arc pin] out [dict get $arc out] sense [dict get $arc sense] grid [slowest $mine]]
    }
    # pin capacitance: the largest over side states
    set caps [dict create]
    foreach p $ins {
        set r {}
        set f {}
        foreach sd $sides {
            if {[dict get $sd pin] eq $p} { lappend r [dict get $sd cap_rise]; lappend f [dict get $sd cap_fall] }
        }
        if {![llength $r]} { error "char: input $p switches no output, so it has no measured capacitance" }
        dict set caps $p [dict create rise [tcl::mathfunc::max {*}$r] fall [tcl::mathfunc::max {*}$f]]
    }
    return [dict create cell $cell corner $corner vdd $vdd inputs $ins outputs [dict get $info outputs] \
        functions [dict get $info functions] trans $trans loads $loads leakage $lk caps $caps arcs $arcs]
}

proc ::char::mean {l} {
    if {![llength $l]} { error "char: mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
}

# Internal energy of one edge (J): supply energy esup over [t0, t1], less leakage lb before the input's
# 50% crossing tc and la after it, less cl * vdd^2 when the supply charges the load (cl = 0 otherwise).
proc ::char::energy {vdd esup lb la t0 tc t1 cl} {
    foreach x [list $vdd $esup $lb $la $t0 $tc $t1 $cl] { double $x "an energy term" }
    if {!($t0 <= $tc && $tc <= $t1)} { error "char: the crossing $tc s lies outside the window $t0 to $t1 s" }
    return [expr {$vdd * $esup - $lb * ($tc - $t0) - $la * ($t1 - $tc) - $cl * $vdd * $vdd}]
}

# Of several side states' grids (each it -> il -> edge -> {delay slew energy}), one grid holding at
# each point and output edge the entry of the state with the greatest delay.
proc ::char::slowest {grids} {
    if {![llength $grids]} { error "char: no side state to choose from" }
    set out [lindex $grids 0]
    foreach g [lrange $grids 1 end] {
        dict for {it row} $out {
            dict for {il pt} $row {
                dict for {edge e} $pt {
                    if {![dict exists $g $it $il $edge delay]} { error "char: side states disagree on their grids" }
                    set other [dict get $g $it $il $edge]
                    if {[dict get $other delay] > [dict get $e delay]} { dict set out $it $il $edge $other }
                }
            }
        }
    }
    return $out
}

# The record as text: one line a figure, tab-separated, SI units.
proc ::char::record_text {rec seconds} {
    set l {}
    lappend l "# char/char.tcl [dict get $rec cell] [dict get $rec corner]: record in SI units (s, F, V, W, J)"
    lappend l "cell\t[dict get $rec cell]" "corner\t[dict get $rec corner]" "vdd\t[dict get $rec vdd]"
    lappend l "inputs\t[join [dict get $rec inputs] { }]" "outputs\t[join [dict get $rec outputs] { }]"
    dict for {o f} [dict get $rec functions] { lappend l "function\t$o\t$f" }
    lappend l "trans\t[join [dict get $rec trans] { }]" "loads\t[join [dict get $rec loads] { }]"
    dict for {w v} [dict get $rec leakage] { lappend l "leakage\t$w\t[num $v]" }
    dict for {p c} [dict get $rec caps] { lappend l "capacitance\t$p\t[num [dict get $c rise]]\t[num [dict get $c fall]]" }
    lappend l "# arc\tpin\toutput\tsense\ttrans index\tload index\tedge\tdelay\ttransition\tinternal energy"
    foreach arc [dict get $rec arcs] {
        dict for {it row} [dict get $arc grid] {
            dict for {il pt} $row {
                foreach edge {rise fall} {
                    set e [dict get $pt $edge]
                    lappend l [join [list arc [dict get $arc pin] [dict get $arc out] [dict get $arc sense] $it $il $edge \
                        [num [dict get $e delay]] [num [dict get $e slew]] [num [dict get $e energy]]] \t]
                }
            }
        }
    }
    lappend l "seconds\t$seconds"
    return "[join $l \n]\n"
}

# A path from folder `from` to `to`, both relative to the same place.
proc ::char::relative {to from} {
    set a [file split [file normalize $to]]
    set b [file split [file normalize $from]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} { incr i }
    set up [lrepeat [expr {[llength $b] - $i}] ..]
    return [file join {*}$up {*}[lrange $a $i end]]
}

proc ::char::write {path text} {
    file mkdir [file dirname $path]
    set f [open $path.part w]
    puts -nonewline $f $text
    close $f
    file rename -force $path.part $path
}

proc ::char::main {argv} {
    variable root
    if {[llength $argv] < 2 || [llength $argv] > 3} { error "usage: tclsh char/char.tcl CELL CORNER ?NETLIST?" }
    lassign $argv cell corner netlist
    if {$netlist eq ""} { set netlist [file join build extracted $cell.spice] }
    set info [cell $cell]
    set dir [file join $root build char $corner $cell]
    set ports [ports [file join $root $netlist] $cell]
    set run [deck $cell $corner $info $ports [relative [file join $root $netlist] $dir]]
    set t0 [clock milliseconds]
    set out [sim::run [dict get $run deck] $dir]
    set seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set rec [reduce $cell $corner $info $run $out]
    write [file join $root build char $corner $cell.tsv] [record_text $rec $seconds]
    write [file join $root build char $corner $cell.lib] [liberty::cell_group [liberty::read_record [file join $root build char $corner $cell.tsv]]]
    puts "char: $cell $corner: $seconds s in one ngspice session, netlist $netlist"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::char::main $argv} msg]} { puts stderr $msg; exit 1 }
}
