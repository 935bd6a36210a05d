package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char seq.tcl]
source [file join $root tests needs.tcl]
needs drawn-seq build/extracted/pts_tff.spice
needs char-seq build/char/tt/pts_tff.tsv {build/extracted/pts_tff.spice char/seq.tcl char/char.tcl char/waveform.tcl char/liberty.tcl sim/sim.tcl signoff/pts.toml}
set scratch [file join $root build tests limits]
file mkdir $scratch
set cases [file join $root tests cases]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
# a copy of a fixture record with one line changed
proc record_with {fixture name pattern replacement} {
    set text [read_text [file join $::cases $fixture]]
    if {![regsub -line -- $pattern $text $replacement text]} { error "test: pattern $pattern matched nothing" }
    return [write $name $text]
}
proc inverter {} { liberty::read_record [file join $::cases liberty_inv_tt.tsv] }
proc flop {} { liberty::read_seq_record [file join $::cases seq_tff_tt.tsv] }
proc pin_attr {group pin name} { liberty::attr [lindex [liberty::children $group pin $pin] 0] $name }
proc parsed {text} { lindex [liberty::children [liberty::parse "library (x) \{\n$text\}\n"] cell] 0 }

# GRIDS

# The slowest 20% to 80% edge of any ring bench at each pin ("Cells of the first release", section
# "Design rules"): pts_inv_tap A is r18, pts_inv_clk A is clkb and pts_tff CLK is clk, all of pts_ring_hd.
set bench_edges_ns {
    pts_inv_tap {tt 433000 ss 3664000}
    pts_inv_clk {tt 80790 ss 669000}
    pts_tff {tt 25700 ss 180000}
}

test limits-1.1 {each tap-path cell carries the shared transitions on in steps of 5, and its last passes its bench edge} -body {
    set result {}
    dict for {cell corners} $bench_edges_ns {
        dict for {corner edge} $corners {
            set own [dict get [char::grid $corner $cell] trans_ns]
            set shared [dict get [char::grid $corner] trans_ns]
            set steps {}
            for {set index [llength $shared]} {$index < [llength $own]} {incr index} {
                lappend steps [expr {double([lindex $own $index]) / [lindex $own $index-1]}]
            }
            lappend result $cell $corner [expr {[lrange $own 0 [llength $shared]-1] eq $shared}] [lsort -unique $steps] \
                [expr {[lindex $own end] > $edge}] [expr {[lindex $own end-1] <= $edge}]
        }
    }
    set result
} -result {pts_inv_tap tt 1 5.0 1 1 pts_inv_tap ss 1 5.0 1 1 pts_inv_clk tt 1 5.0 1 1 pts_inv_clk ss 1 5.0 1 1 pts_tff tt 1 5.0 1 1 pts_tff ss 1 5.0 1 1}

test limits-1.2 {every other cell and the loads keep the shared grid} -body {
    set different {}
    foreach cell {pts_inv_std pts_inv_min pts_inv_ppts pts_inv_npts pts_inv_pnpts pts_inv_opt pts_inv_std_x2 pts_nand2_en pts_abut_nand2} {
        foreach corner {tt ss} {
            if {[char::grid $corner $cell] ne [char::grid $corner]} { lappend different $cell/$corner }
        }
    }
    foreach cell [dict keys $bench_edges_ns] {
        if {[dict get [char::grid tt $cell] load_ff] ne [dict get [char::grid tt] load_ff]} { lappend different $cell/loads }
    }
    set different
} -result {}

test limits-1.3 {a cell with longer transitions at one corner only fails at the other} -setup {
    set saved $char::longer
    set char::longer {pts_x {tt {62500}}}
} -body {
    list [dict get [char::grid tt pts_x] trans_ns] [catch {char::grid ss pts_x} message] $message
} -cleanup {
    set char::longer $saved
} -result {{100 500 2500 12500 62500} 1 {char: pts_x has longer transitions, but none at corner ss}}

test limits-1.4 {longer transitions that do not rise past the shared ones fail} -setup {
    set saved $char::longer
    set char::longer {pts_x {tt {10000}}}
} -body {
    char::grid tt pts_x
} -cleanup {
    set char::longer $saved
} -returnCodes error -result {char: grid tt of pts_x trans_ns is not a rising list of positive numbers}

# DECKS

set inv [dict create stage core inputs A outputs Y functions {Y !A}]
proc inverter_deck {corner {cell pts_inv_tap}} {
    char::deck $cell $corner $::inv {A Y VDD VSS} x.spice [char::grid $corner $cell]
}

test limits-2.1 {a longer grid: the loop holds every transition, and the calibration keeps the shared grid's window (500 us at tt)} -body {
    set deck [dict get [inverter_deck tt] deck]
    list [regexp -all -inline -line {^\s*foreach tr .*$} $deck] [regexp -all -inline -line {^tran [0-9].*$} $deck]
} -result {{{  foreach tr 1e-07 5e-07 2.5e-06 1.25e-05 6.25e-05 0.0003125 0.0015625}} {{tran 2.5e-07 0.001005 0 2.5e-07}}}

test limits-2.2 {pin capacitance counts the shared transitions only, at tt and ss} -body {
    list [dict get [inverter_deck tt] capacitance_points] [dict get [inverter_deck ss] capacitance_points] \
        [dict get [inverter_deck ss pts_inv_opt] capacitance_points]
} -result {{0 1 2 3} {0 1 2 3} {0 1 2 3}}

test limits-2.3 {a grid that shares no transition with the corner's fails} -body {
    char::shared_points {trans_ns {200 1000} load_ff {5}} [char::grid tt]
} -returnCodes error -result {char: the grid shares no transition with the corner's shared grid}

# A made-up output of the pts_inv_tap deck at tt: pin charge of 0.15 fC (1 fF) on the shared
# transitions and 1.5 fC (10 fF) on the longer ones.
proc inverter_out {run} {
    set lines [list "leak 0 1e-12" "leak 1 2e-12"]
    for {set il 0} {$il < 4} {incr il} {
        for {set it 0} {$it < [llength [dict get $run trans]]} {incr it} {
            set charge [expr {$it < 4 ? 0.15e-15 : 1.5e-15}]
            lappend lines "pt 1 $it $il 1e-06 2e-06 1.1e-06 2.2e-06 -1.1e-14 -1.3e-14 0 0.3 1e-06 0.021 0.041 -$charge $charge"
        }
    }
    return [join $lines \n]
}

test limits-2.4 {the longer transitions' pin charge leaves the capacitance as it is} -body {
    set run [inverter_deck tt]
    set caps [dict get [char::reduce pts_inv_tap tt $inv $run [inverter_out $run]] caps A]
    lmap edge {rise fall} { format %.6g [dict get $caps $edge] }
} -result {1e-15 1e-15}

# RECORD LIMITS

test limits-3.1 {a combinational record limits every input to the largest transition and every output to the largest load} -body {
    char::limits {A EN} {Y} {1e-07 0.0015625} {5e-15 8e-14}
} -result {max_transition {A 0.0015625 EN 0.0015625} max_capacitance {Y 8e-14}}

test limits-3.2 {the record lines of the limits} -body {
    char::limit_lines {max_transition {A 0.0015625} max_capacitance {Y 8e-14}}
} -result [list "max_transition\tA\t0.0015625" "max_capacitance\tY\t8e-14"]

set flop_record [dict create inputs {CLK RESET} outputs Q trans {1e-07 6.25e-05} loads {5e-15 8e-14}]

test limits-3.3 {the clock's limit is the guard below its failure edge where that is the lesser, in both orders} -body {
    set guarded [seq::limits $flop_record {pin CLK pass 5e-05 fail 5.1e-05}]
    set largest [seq::limits $flop_record {pin CLK pass 0.00025 fail 0.000251}]
    list [dict get $guarded max_transition] [dict get $largest max_transition] [dict get $largest max_capacitance]
} -result {{CLK 4e-05 RESET 6.25e-05} {CLK 6.25e-05 RESET 6.25e-05} {Q 8e-14}}

# FAILURE SEARCH

set run [seq::deck pts_tff tt [dict create stage seq inputs {CLK RESET} outputs Q functions {Q IQ}] {CLK RESET Q VDD VSS} x.spice [char::grid tt pts_tff]]
set search [seq::failure_search $run]
proc search_lines {pattern} { regexp -all -inline -line -- $pattern [join $::search \n] }

test limits-4.1 {the failure search: 8 halvings from the largest grid transition to 8 times it} -body {
    list [search_lines {^\* failure edge.*$}] [search_lines {^let m_(?:low|high) = .*$}] [llength [search_lines {^\s*while m_k lt 8 and m_dir ne 0$}]]
} -result {{{* failure edge: 8 halvings of the clock transition from 6.25e-05 s to 8 times it}} {{let m_low = 6.25e-05} {let m_high = 0.0005}} 1}

test limits-4.2 {each trial: the trial's clock edge, RESET on the fastest edge, the smallest load, steps of 1/200 of the edge and the calibration} -body {
    lsort -unique [search_lines {^\s*(?:alterparam (?:cl|trc|trr)=.*|let m_tmax = .*)$}]
} -result [lsort -unique [list {  alterparam cl=5e-15} {  alterparam trc=$&m_x} {  alterparam trr=1e-07} {  let m_tmax = (m_edge + $cal) / 200} \
    {alterparam cl=5e-15} {alterparam trc=$&m_x} {alterparam trr=1e-07} {let m_tmax = (m_edge + $cal) / 200}]]

test limits-4.3 {each trial judges Q at the start of every later clock edge and at the end, and counts its crossings} -body {
    list [lsort -unique [search_lines {^\s*meas tran m_y\d find .*$}]] [lindex [search_lines {^\s*let m_ok = .*$}] 0]
} -result [list [lsort -unique [list {*}[lmap count {2 3 4 5 6 7} { string cat "  meas tran m_y$count find v(Q) at=\$&m_at" }] \
    {*}[lmap count {2 3 4 5 6 7} { string cat "meas tran m_y$count find v(Q) at=\$&m_at" }]]] \
    {let m_ok = (m_y2 gt 0.27) and (m_y3 gt 0.27) and (m_y4 lt 0.03) and (m_y5 lt 0.03) and (m_y6 gt 0.27) and (m_y7 gt 0.27) and (abs(m_crossings - 3) lt 0.5)}]

test limits-4.4 {the session holds the search after the constraints, inside the control block} -body {
    set text [seq::session [dict get $run deck] $search]
    list [expr {[string first "* failure edge" $text] > [string first "* pulse_reset_high 4" $text]}] \
        [string range $text end-10 end] [llength [regexp -all -inline -line {^\.endc$} $text]]
} -result [list 1 "\n.endc\n.end" 1]

test limits-4.5 {a deck without .endc fails} -body {
    seq::session "* deck\n.end" {echo}
} -returnCodes error -result {seq: the deck has no .endc line}

test limits-4.6 {the failure edge from the session's output} -body {
    seq::failure_edge "pt 0 0\nbisect failure CLK 1 0 0.000248779 0.000250488\nbisect removal 0 0 1 1 2" CLK
} -result {pin CLK pass 0.000248779 fail 0.000250488}

test limits-4.7 {no failure search, or two, fails} -body {
    list [catch {seq::failure_edge "bisect removal 0 0 1 1 2" CLK} first] $first \
        [catch {seq::failure_edge "bisect failure CLK 1 0 1e-4 2e-4\nbisect failure CLK 1 0 1e-4 2e-4" CLK} second] $second
} -result {1 {seq: 0 failure searches of CLK in the output, want 1} 1 {seq: 2 failure searches of CLK in the output, want 1}}

test limits-4.8 {a garbled failure line fails: a field too few, another pin, nan, a verdict of 0.5} -body {
    set messages {}
    foreach out {"bisect failure CLK 1 0 1e-4" "bisect failure RESET 1 0 1e-4 2e-4" "bisect failure CLK 1 0 nan 2e-4" "bisect failure CLK 0.5 0 1e-4 2e-4"} {
        catch {seq::failure_edge $out CLK} message
        lappend messages $message
    }
    set messages
} -result {{seq: garbled line 'bisect failure CLK 1 0 1e-4'} {seq: garbled line 'bisect failure RESET 1 0 1e-4 2e-4'} {char: a figure of the failure search is not a number: 'nan'} {seq: the failure search's verdicts are 0.5 and 0, not 0 or 1}}

test limits-4.9 {a flop failing at its largest grid transition, or still working at the search's end, fails} -body {
    list [catch {seq::failure_edge "bisect failure CLK 0 0 0 6.3e-05" CLK} first] $first \
        [catch {seq::failure_edge "bisect failure CLK 1 1 6.25e-05 0" CLK} second] $second
} -result {1 {seq: the flop fails at its largest grid transition, so the grid runs past its failure edge} 1 {seq: the flop still works at the failure search's slowest edge, 6.25e-05 s}}

# CLEAR FROM CLOCK LOW

set from_low [seq::clear_from_low $run]
proc from_low_lines {pattern} { regexp -all -inline -line -- $pattern [join $::from_low \n] }

test limits-4.10 {clear from CLK low: a fast clock period, then RESET at the grid transition, steps of 1/200 of the load-scaled calibration} -body {
    list [from_low_lines {^\s*foreach tr .*$}] [from_low_lines {^\s*alterparam tr[cr]=.*$}] [from_low_lines {^\s*let m_(?:p|tmax) = .*$}] \
        [from_low_lines {^\s*meas tran m_d3 .*$}]
} -result [list {{  foreach tr 1e-07 5e-07 2.5e-06 1.25e-05 6.25e-05}} {{    alterparam trc=1e-07} {    alterparam trr=$tr}} \
    [list "    let m_p = 1e-07 * [format %.10g [char::edge_length]] + 4 * m_s" {    let m_tmax = m_s / 200}] \
    {{    meas tran m_d3 trig v(RESET) val=0.15 rise=1 targ v(Q) val=0.15 fall=1}}]

# a record with clear arcs of 10 us at two points, and clear_low lines of DELAYS there
proc clear_record {} {
    dict create vdd 0.3 arcs [list {CLK Q rising_edge 0 0 rise 8e-06 2e-06 1e-15} {RESET Q clear 0 0 fall 1e-05 1e-06 0} {RESET Q clear 1 0 fall 1e-05 1e-06 0}]
}
proc clear_out {first second} { return "clear_low 0 0 $first 3e-06 0.2999 6e-05
clear_low 1 0 $second 4e-06 0.2999 6e-05" }
proc clear_delays {record} { lmap arc [dict get $record arcs] { lrange $arc 6 7 } }

test limits-4.11 {each clear point takes the slower of CLK high and CLK low with its own transition, in both orders} -body {
    list [clear_delays [seq::slower_clear [clear_record] [clear_out 1.2e-05 9e-06]]] [clear_delays [seq::slower_clear [clear_record] [clear_out 9e-06 1.2e-05]]]
} -result {{{8e-06 2e-06} {1.2e-05 3e-06} {1e-05 1e-06}} {{8e-06 2e-06} {1e-05 1e-06} {1.2e-05 4e-06}}}

test limits-4.12 {a missing clear point from CLK low fails, and a garbled one} -body {
    list [catch {seq::slower_clear [clear_record] "clear_low 0 0 1e-05 3e-06 0.2999 6e-05"} first] $first \
        [catch {seq::slower_clear [clear_record] "[clear_out 1e-05 1e-05]\nclear_low 1 1 x 3e-06 0.2999 6e-05"} second] $second
} -result {1 {seq: no clear arc from CLK low at point 1 0} 1 {char: a figure of 'clear_low 1 1 x 3e-06 0.2999 6e-05' is not a number: 'x'}}

test limits-4.13 {Q not high before RESET rises, or not low after, fails; just inside the settled share passes} -body {
    list [catch {seq::slower_clear [clear_record] [string map {0.2999 0.26} [clear_out 1e-05 1e-05]]} first] $first \
        [catch {seq::slower_clear [clear_record] [string map {6e-05 0.031} [clear_out 1e-05 1e-05]]} second] $second \
        [llength [dict get [seq::slower_clear [clear_record] [string map {0.2999 0.271 6e-05 0.029} [clear_out 1e-05 1e-05]]] arcs]]
} -result {1 {seq: clear from CLK low at point 0 0: Q is at 0.2600 V before RESET rises and 0.0001 V half a period after} 1 {seq: clear from CLK low at point 0 0: Q is at 0.2999 V before RESET rises and 0.0310 V half a period after} 3}

# WRITER

test limits-5.1 {the inverter's input carries max_transition in ns and its output max_capacitance in fF} -body {
    set cell [parsed [liberty::cell_group [inverter]]]
    list [pin_attr $cell A max_transition] [pin_attr $cell Y max_capacitance]
} -result {12500 80}

test limits-5.2 {the flop's clock carries its guarded limit, RESET its largest transition, Q its largest load} -body {
    set cell [parsed [liberty::seq_cell_group [flop]]]
    list [pin_attr $cell CLK max_transition] [pin_attr $cell RESET max_transition] [pin_attr $cell Q max_capacitance]
} -result {12000 12500 80}

test limits-5.3 {a limit at either end of its grid passes} -body {
    set record [inverter]
    set result {}
    foreach {key value} {max_transition 1e-07 max_transition 1.25e-05 max_capacitance 5e-15 max_capacitance 8e-14} {
        set pin [expr {$key eq "max_transition" ? "A" : "Y"}]
        set changed $record
        set group [parsed [liberty::cell_group [dict set changed limits $key $pin $value]]]
        lappend result [pin_attr $group $pin $key]
    }
    set result
} -result {100 12500 5 80}

test limits-5.4 {a limit just outside its grid is refused, on either side} -body {
    set record [inverter]
    set messages {}
    foreach {key value} {max_transition 1.2501e-05 max_transition 9.99e-08 max_capacitance 8.01e-14 max_capacitance 4.99e-15} {
        set pin [expr {$key eq "max_transition" ? "A" : "Y"}]
        set changed $record
        catch {liberty::cell_group [dict set changed limits $key $pin $value]} message
        lappend messages $message
    }
    join $messages \n
} -result {liberty: pts_inv_std: max_transition of A, 12501 ns, lies outside the characterised 100 to 12500 ns
liberty: pts_inv_std: max_transition of A, 99.9 ns, lies outside the characterised 100 to 12500 ns
liberty: pts_inv_std: max_capacitance of Y, 80.1 fF, lies outside the characterised 5 to 80 fF
liberty: pts_inv_std: max_capacitance of Y, 4.99 fF, lies outside the characterised 5 to 80 fF}

test limits-5.5 {a flop's clock limit just above the guard below its failure edge is refused, one at it passes} -body {
    set record [flop]
    set at [parsed [liberty::seq_cell_group [dict set record limits max_transition CLK 1.2e-05]]]
    list [pin_attr $at CLK max_transition] [catch {liberty::seq_cell_group [dict set record limits max_transition CLK 1.201e-05]} message] $message
} -result {12000 1 {liberty: pts_tff: max_transition of CLK, 12010 ns, exceeds 20% below the slowest working clock edge, 12000 ns}}

test limits-5.6 {the flop's clock limit lies within the grid too} -body {
    set record [flop]
    dict set record failure pass 1e-07
    catch {liberty::seq_cell_group [dict set record limits max_transition CLK 8e-08]} message
    set message
} -result {liberty: pts_tff: max_transition of CLK, 80 ns, lies outside the characterised 100 to 12500 ns}

test limits-5.7 {a missing limit fails, in both records} -body {
    set messages {}
    foreach {reader fixture pattern} {read_record liberty_inv_tt.tsv {^max_transition\t.*$} read_record liberty_inv_tt.tsv {^max_capacitance\t.*$}
            read_seq_record seq_tff_tt.tsv {^max_transition\tRESET\t.*$} read_seq_record seq_tff_tt.tsv {^failure\t.*$}} {
        catch {liberty::$reader [record_with $fixture missing.tsv $pattern ""]} message
        lappend messages [regsub {^.*missing.tsv:? } $message ""]
    }
    set messages
} -result {{has no max_transition} {has no max_capacitance} {RESET has no max_transition} {has no failure}}

test limits-5.8 {a garbled limit fails: a word, nan, inf, zero, a negative, a field too many} -body {
    set messages {}
    foreach value {wide nan inf 0 -1e-05 "1e-05\t2e-05"} {
        catch {liberty::read_record [record_with liberty_inv_tt.tsv garbled.tsv {^max_transition\t.*$} "max_transition\tA\t$value"]} message
        lappend messages [regsub {^.*garbled.tsv line \d+: } $message ""]
    }
    join $messages \n
} -result {max_transition is not a number: 'wide'
max_transition is not a number: 'nan'
max_transition is not a number: 'inf'
max_transition 0 is not a positive number
max_transition -1e-05 is not a positive number
garbled max_transition}

test limits-5.9 {a limit of a pin that is no input or output fails} -body {
    list [catch {liberty::read_record [record_with liberty_inv_tt.tsv extra.tsv {^max_capacitance\t.*$} "max_capacitance\tY\t8e-14\nmax_transition\tB\t1e-05"]} first] \
        [regsub {^.*extra.tsv: } $first ""] \
        [catch {liberty::read_record [record_with liberty_inv_tt.tsv swapped.tsv {^max_capacitance\t.*$} "max_capacitance\tY\t8e-14\nmax_capacitance\tA\t8e-14"]} second] \
        [regsub {^.*swapped.tsv: } $second ""]
} -result {1 {max_transition of B, which is no input} 1 {max_capacitance of A, which is no output}}

test limits-5.10 {a garbled failure line fails: the working edge at or past the failing one, inf, a field too few, another pin} -body {
    set messages {}
    foreach line [list "failure\tCLK\t1.52e-05\t1.52e-05" "failure\tCLK\t1.5e-05\tinf" "failure\tCLK\t1.5e-05" "failure\tRESET\t1.5e-05\t1.52e-05"] {
        catch {liberty::read_seq_record [record_with seq_tff_tt.tsv failure.tsv {^failure\t.*$} $line]} message
        lappend messages [regsub {^.*failure.tsv(?: line \d+)?: } $message ""]
    }
    join $messages \n
} -result {the working edge 1.52e-05 s does not lie below the failing edge 1.52e-05 s
failure edge is not a number: 'inf'
garbled failure
the failure edge is of RESET, not of the clock CLK}

test limits-5.11 {the library header states the design rules with the guard} -body {
    regexp -inline {Design rules:[^*]*\*[^*]*\*} [liberty::header tt "tclsh char/liberty.tcl tt"]
} -result [list "Design rules: an input's max_transition is its largest characterised transition, and a flop clock's\n * is also at least 20% below the slowest clock edge at which the flop still toggled once a cycle.\n *"]

# ONE REAL RUN

# A second deck, written here with its own sources, clocks the extracted pts_tff at tt for three
# cycles at the published CLK max_transition and 1% past the fastest failing edge of the
# characterisation. Its time step differs from the characteriser's, which moves the failure edge
# by a few tenths of a percent.
proc clocked {transitions} {
    set length [char::edge_length]
    set clock "0 0"
    for {set edge 1} {$edge <= 6} {incr edge} {
        lassign [expr {$edge % 2 ? {0 vdd} : {vdd 0}}] from to
        append clock " " [char::edge_pwl c$edge trc $from $to]
    }
    set lines [list [sim::header tt "pts_tff: clock edges at the published limit and past the failure edge"] \
        ".include [file join $::root build extracted pts_tff.spice]" \
        ".param trc=1e-6 c1=1e-3 c2=2e-3 c3=3e-3 c4=4e-3 c5=5e-3 c6=6e-3" "VVDD VDD 0 {vdd}" "VVSS VSS 0 0" \
        "VCLK CLK 0 PWL($clock)" "VRESET RESET 0 PWL(0 {vdd} 1e-06 {vdd} 1.2e-06 0)" "X1 CLK RESET Q VDD VSS pts_tff" "C1 Q 0 5f" \
        ".control" "set num_threads=1" "foreach tr $transitions" "  let h = \$tr * $length + 2e-4"]
    for {set edge 1} {$edge <= 6} {incr edge} { lappend lines "  let at = $edge * h" "  alterparam c$edge=\$&at" }
    lappend lines "  alterparam trc=\$tr" "  reset" "  let step = h / 200" "  let stop = 7 * h + 2 * step" "  tran \$&step \$&stop 0 \$&step"
    set levels {}
    for {set edge 2} {$edge <= 7} {incr edge} {
        lappend lines "  let at = $edge * h" "  meas tran y$edge find v(Q) at=\$&at"
        lappend levels "\$&y$edge"
    }
    lappend lines "  let above = v(Q) gt 0.15" "  let n = length(time)" "  let crossings = mean(abs(above\[1,n-1\] - above\[0,n-2\])) * (n - 1)"
    lappend lines "  echo \"clocked \$tr [join $levels { }] \$&crossings\"" "  destroy all" "end" ".endc" ".end"
    set result {}
    foreach line [split [sim::run [join $lines \n] [file join $::scratch clocked] 600] \n] {
        if {[lindex $line 0] ne "clocked"} continue
        set pattern [lmap level [lrange $line 2 7] { expr {$level > 0.27 ? "H" : $level < 0.03 ? "L" : "?"} }]
        lappend result [join $pattern ""] [expr {round([lindex $line 8])}]
    }
    return $result
}

test limits-6.1 {at the published CLK max_transition the extracted flop toggles once a cycle; 1% past its failure edge it does not} -body {
    set cell [lindex [liberty::children [liberty::parse [read_text [file join $root liberty pts_tt.lib]]] cell pts_tff] 0]
    set published [expr {[pin_attr $cell CLK max_transition] * 1e-9}]
    set failing [expr {1.01 * [dict get [liberty::read_seq_record [file join $root build char tt pts_tff.tsv]] failure fail]}]
    set result [clocked [list $published $failing]]
    list [lrange $result 0 1] [expr {[lrange $result 2 3] ne {HHLLHH 3}}]
} -result {{HHLLHH 3} 1}

cleanupTests
