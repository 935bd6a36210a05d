package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source study/split/split.tcl
set cases tests/cases/split
set scratch build/tests/split
source tests/needs.tcl
needs drawn-core {build/extracted/pts_inv_std.spice build/extracted/pts_inv_ppts.spice build/extracted/pts_inv_npts.spice}
file delete -force $scratch
file mkdir $scratch

set rows [split::read_decisions results/decisions.tsv]
set hand_rows [list [dict create cell pts_inv_std device M1 rule keep] [dict create cell pts_inv_std device M2 rule split]]

proc within {x reference tolerance} { expr {abs($x - $reference) <= $tolerance * abs($reference)} }

# a netlist dict of inverter devices, each {model width}
proc netlist {cell args} { dict create cell $cell ports {A Y VDD VSS} devices $args }

# FASTER FORM

test split-1.1 {the split form is faster when its delay is the smaller} -body {
    split::faster 1.0 1.1
} -result split

test split-1.2 {the unsplit form is faster when its delay is the smaller} -body {
    split::faster 1.1 1.0
} -result unsplit

test split-1.3 {equal delays count the unsplit form as the faster} -body {
    split::faster 1.234 1.234
} -result unsplit

test split-1.4 {delays one unit apart in the last written digit are told apart, in both orders} -body {
    list [split::faster 1.234 1.235] [split::faster 1.235 1.234]
} -result {split unsplit}

test split-1.5 {a garbled or zero delay fails} -body {
    list [catch {split::faster 1.0 fast}] [catch {split::faster 0 1.0}]
} -result {1 1}

test split-1.7 {a delay of nan or inf fails, in either place} -body {
    lmap {split unsplit} {nan 1.0 1.0 nan inf 1.0 1.0 inf} {
        catch {split::faster $split $unsplit} message
        set message
    }
} -result {{split: delay 'nan' is not a positive number} {split: delay 'nan' is not a positive number} {split: delay 'inf' is not a positive number} {split: delay 'inf' is not a positive number}}

test split-1.6 {the rule's form: split for split, unsplit for keep, and an unknown decision fails} -body {
    list [split::rule_form split] [split::rule_form keep] [catch {split::rule_form merge}]
} -result {split unsplit 1}

# PAIRS

test split-2.1 {each row's device is compared split and unsplit in its own cell's context} -body {
    lmap pair [split::pairs $rows] {
        list [dict get $pair cell] [dict get $pair device] [dict get $pair edge] [dict get $pair split] [dict get $pair unsplit]
    }
} -result {{pts_inv_std M1 fall pts_inv_npts pts_inv_std} {pts_inv_std M2 rise pts_inv_ppts pts_inv_std}\
 {pts_inv_ppts M1 fall pts_inv_pnpts pts_inv_ppts} {pts_inv_ppts M2 rise pts_inv_ppts pts_inv_std}\
 {pts_inv_npts M1 fall pts_inv_npts pts_inv_std} {pts_inv_npts M2 rise pts_inv_pnpts pts_inv_npts}\
 {pts_inv_pnpts M1 fall pts_inv_pnpts pts_inv_ppts} {pts_inv_pnpts M2 rise pts_inv_pnpts pts_inv_npts}\
 {pts_inv_opt M1 fall pts_inv_pnpts pts_inv_opt} {pts_inv_opt M2 rise pts_inv_opt pts_inv_std}}

set pair [dict create cell pts_inv_std device M2 type pfet_01v8 split pts_inv_ppts unsplit pts_inv_std]
set unsplit [netlist pts_inv_std {nfet_01v8_lvt 3.36} {pfet_01v8 1.04}]

test split-2.2 {two 0.52 um fingers against one 1.04 um gate pass the pair check} -body {
    set checked [split::check_pair $pair [dict create pts_inv_std $unsplit \
        pts_inv_ppts [netlist pts_inv_ppts {pfet_01v8 0.52} {nfet_01v8_lvt 3.36} {pfet_01v8 0.52}]]]
    list [dict get $checked split_fingers] [dict get $checked unsplit_fingers]
} -result {{2 x 0.52 um} {1 x 1.04 um}}

test split-2.3 {a split form whose fingers total 0.001 um more fails} -body {
    split::check_pair $pair [dict create pts_inv_std $unsplit \
        pts_inv_ppts [netlist pts_inv_ppts {pfet_01v8 0.52} {nfet_01v8_lvt 3.36} {pfet_01v8 0.521}]]
} -returnCodes error -match glob -result {*pfet_01v8 totals*}

test split-2.4 {a split form with its fingers merged into one gate fails} -body {
    split::check_pair $pair [dict create pts_inv_std $unsplit \
        pts_inv_ppts [netlist pts_inv_ppts {pfet_01v8 1.04} {nfet_01v8_lvt 3.36}]]
} -returnCodes error -match glob -result {*1 pfet_01v8 fingers, not 2 or more*}

test split-2.5 {forms that differ in the other device as well fail} -body {
    split::check_pair $pair [dict create pts_inv_std $unsplit \
        pts_inv_ppts [netlist pts_inv_ppts {pfet_01v8 0.52} {pfet_01v8 0.52} {*}[lrepeat 8 {nfet_01v8_lvt 0.42}]]]
} -returnCodes error -match glob -result {*differ in nfet_01v8_lvt*}

test split-2.6 {a device line without a width fails} -body {
    split::read_netlist $cases/garbled_device.spice
} -returnCodes error -match glob -result {*garbled device line*}

test split-2.8 {a device width that overflows to inf fails} -body {
    set path [file join $scratch inf_width.spice]
    set handle [open $path w]
    puts $handle ".subckt pts_inv_std A Y VDD VSS\nX0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1e400 l=0.15\n.ends"
    close $handle
    split::read_netlist $path
} -returnCodes error -match glob -result {*garbled device line: X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1e400 l=0.15}

test split-2.7 {a missing netlist fails} -body {
    split::read_netlist $cases/none.spice
} -returnCodes error -match glob -result {*cannot read*}

# BENCH SIZING

test split-3.1 {the expected delays come from the committed Liberty's first entries, in seconds} -body {
    lmap value [split::liberty_delays liberty/pts_tt.lib pts_inv_std] { expr {$value > 1e-7 && $value < 1e-4} }
} -result {1 1}

test split-3.2 {a garbled Liberty value and a missing cell fail} -body {
    list [catch {split::liberty_delays $cases/garbled.lib pts_inv_std} message] [string match {*no cell_fall value*} $message] \
        [catch {split::liberty_delays liberty/pts_tt.lib pts_inv_none}]
} -result {1 1 1}

test split-3.3 {stop time and step scale together, so tt and ss run the same count of largest steps} -body {
    lmap expected {1.1e-6 6.4e-6} {
        set timing [split::timing $expected]
        expr {round([dict get $timing stop] / [dict get $timing step])}
    }
} -result {2200 2200}

# one chain's figures: delays in s, levels in V
proc figures {fall rise args} {
    set measures [dict create split.fall1 $fall split.rise1 $rise split.a_first1 0.3 split.y_first1 0 split.z_first1 0.3 \
        split.a_last1 0 split.y_last1 0.3 split.z_last1 0]
    foreach {name value} $args { dict set measures split.${name}1 $value }
    return $measures
}
set timing [split::timing 1e-6]
set least [expr {$split::least_steps * [dict get $timing step]}]

test split-3.4 {a chain at its rails with delays of the least step count passes} -body {
    dict get [split::verdicts [figures $least 1e-6 y_first 0.015] {{pts_inv_std pts_inv_std}} $timing 0.3] {pts_inv_std pts_inv_std}
} -result [dict create fall $least rise 1e-6]

test split-3.5 {a delay just under the least step count fails} -body {
    split::verdicts [figures [expr {0.99 * $least}] 1e-6] {{pts_inv_std pts_inv_std}} $timing 0.3
} -returnCodes error -match glob -result {*fall delay*fewer than*}

test split-3.6 {an output just past the settling limit at the end of its slot fails} -body {
    split::verdicts [figures 1e-6 1e-6 z_last 0.0151] {{pts_inv_std pts_inv_std}} $timing 0.3
} -returnCodes error -match glob -result {*z_last is 0.0151 V*}

test split-3.7 {a missing measure fails} -body {
    split::verdicts [dict remove [figures 1e-6 1e-6] split.rise1] {{pts_inv_std pts_inv_std}} $timing 0.3
} -returnCodes error -match glob -result {*gave no rise*}

test split-3.8 {a measure of nan or inf fails, naming it} -body {
    lmap {name value} {rise nan fall inf y_last -inf} {
        catch {split::verdicts [figures 1e-6 1e-6 $name $value] {{pts_inv_std pts_inv_std}} $timing 0.3} message
        set message
    }
} -result {{split: chain 1: rise is 'nan'} {split: chain 1: fall is 'inf'} {split: chain 1: y_last is '-inf'}}

test split-3.9 {a Liberty first entry of nan or inf fails} -body {
    lmap value {nan inf} {
        set text [regsub {(cell_rise\s*\([^)]*\)\s*\{[^\}]*values\s*\(\s*")[^,"]+} [sim::read_text liberty/pts_tt.lib] "\\1$value"]
        set path [file join $scratch first_$value.lib]
        set handle [open $path w]; puts -nonewline $handle $text; close $handle
        catch {split::liberty_delays $path pts_inv_std} message
        set message
    }
} -match glob -result {{*no cell_rise value for pts_inv_std} {*no cell_rise value for pts_inv_std}}

# The stage's input a is the shaping stage's input twice inverted, so a rises with the input and
# the stage's output y falls after it.
test split-3.10 {each chain times its output's fall from the first rise of its input, and its rise from the first fall} -body {
    set chains {{pts_inv_std pts_inv_npts} {pts_inv_ppts pts_inv_std}}
    set paths [dict create pts_inv_std std.spice pts_inv_npts npts.spice pts_inv_ppts ppts.spice]
    set deck [split::deck tt $chains $paths [split::timing 1e-6]]
    lmap {- name trigger trigger_edge target target_edge} [regexp -all -inline -line \
        {^meas tran ((?:fall|rise)\d+) trig v\((\w+)\) val=0\.15 ((?:rise|fall)=\d+) targ v\((\w+)\) val=0\.15 ((?:rise|fall)=\d+)$} $deck] {
        list $name $trigger $trigger_edge $target $target_edge
    }
} -result {{fall1 a1 rise=1 y1 fall=1} {rise1 a1 fall=1 y1 rise=1} {fall2 a2 rise=1 y2 fall=1} {rise2 a2 fall=1 y2 rise=1}}

test split-3.11 {the shaping and driving stages put a rising edge on a at the input's rise} -body {
    set deck [split::deck tt {{pts_inv_std pts_inv_npts}} [dict create pts_inv_std std.spice pts_inv_npts npts.spice] [split::timing 1e-6]]
    list [regexp -all -inline -line {^X(?:shape|drive|stage|load)1 .*$} $deck] \
        [regexp -inline -line {^Vin in 0 PULSE\(0 \{vdd\} .*$} $deck]
} -match glob -result {{{Xshape1 in s1 vdd 0 pts_inv_std} {Xdrive1 s1 a1 vdd 0 pts_inv_std} {Xstage1 a1 y1 vdd 0 pts_inv_npts} {Xload1 y1 z1 vdd 0 pts_inv_std}} {{Vin in 0 PULSE(0 {vdd} 2e-06 *}}}

# REPORT READER

test split-4.1 {the reader returns every row at both corners with its verdict} -body {
    set report [split::read_report $cases/report.md $hand_rows]
    lmap key [dict keys $report] { list {*}$key [dict get $report $key faster] [dict get $report $key chose] }
} -result {{pts_inv_std M1 tt unsplit yes} {pts_inv_std M2 tt split yes} {pts_inv_std M1 ss split no} {pts_inv_std M2 ss unsplit no}}

test split-4.2 {a missing report fails} -body {
    split::read_report $cases/none.md $hand_rows
} -returnCodes error -match glob -result {*cannot read*}

test split-4.3 {a report without one row fails} -body {
    split::read_report $cases/missing_row.md $hand_rows
} -returnCodes error -match glob -result {*no row pts_inv_std M2 ss*}

test split-4.4 {a garbled delay fails} -body {
    split::read_report $cases/garbled_delay.md $hand_rows
} -returnCodes error -match glob -result {*garbled split delay '1.2.5'*}

test split-4.5 {a faster form that the delays contradict fails} -body {
    split::read_report $cases/wrong_faster.md $hand_rows
} -returnCodes error -match glob -result {*names split faster, the delays say unsplit*}

# the hand report, written to the scratch folder with its first line matching PATTERN changed
proc report_with {name pattern replacement} {
    set text [sim::read_text [file join $::cases report.md]]
    if {![regsub -line -- $pattern $text $replacement text]} { error "test: $pattern matched nothing" }
    set path [file join $::scratch $name.md]
    set handle [open $path w]; puts -nonewline $handle $text; close $handle
    return $path
}

test split-4.7 {a delay or difference of nan or inf fails} -body {
    set results {}
    foreach {name pattern replacement} {
        nan_delay {^(\| pts_inv_std \| M1 \| keep \| )[^|]+} {\1nan }
        inf_delay {^(\| pts_inv_std \| M1 \| keep \| [^|]+\| )[^|]+} {\1inf }
        nan_difference {^(\| pts_inv_std \| M1 \| keep \| [^|]+\| [^|]+\| [^|]+\| )[^|]+} {\1nan }
    } {
        catch {split::read_report [report_with $name $pattern $replacement] $::hand_rows} message
        lappend results $message
    }
    join $results \n
} -match glob -result {*garbled split delay 'nan'
*garbled unsplit delay 'inf'
*has difference 'nan', the delays give*}

test split-4.6 {a row the decisions do not list fails} -body {
    split::read_report $cases/report.md [lrange $hand_rows 0 0]
} -returnCodes error -match glob -result {*rows the decisions do not list*}

# COMMITTED REPORT

set report_path results/split.md
set report_failed [catch {split::read_report $report_path $rows} report]

test split-5.1 {the report names its generator, its commit, the netlists it read and its run} -body {
    set text [sim::read_text $report_path]
    list [regexp {Generated by `tclsh study/split/split.tcl` at commit [0-9a-f]{7,}( with uncommitted changes)?\.} $text] \
        [llength [lsort -unique [regexp -all -inline {`build/extracted/pts_inv_\w+\.spice`} $text]]] \
        [regexp {\| tt \| \d+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| \d+ \| [0-9.]+ \|} $text] \
        [regexp {\| ss \| \d+ \| [0-9.]+ \| [0-9.]+ \| [0-9.]+ \| \d+ \| [0-9.]+ \|} $text]
} -result {1 5 1 1}

test split-5.2 {the report reads, with every row of the decisions at tt and ss} -body {
    expr {$report_failed ? $report : [dict size $report]}
} -result [expr {2 * [llength $rows]}]

# One case per row and corner: it fails where the rule's form is the slower one.
foreach corner {tt ss} {
    foreach row $rows {
        set key [list [dict get $row cell] [dict get $row device] $corner]
        test [join $key -] "the rule's form is the faster at [join $key { }]" -body {
            if {$report_failed} { error $report }
            set entry [dict get $report $key]
            expr {[split::rule_form [dict get $entry rule]] eq [dict get $entry faster]}
        } -result 1
    }
}

# INDEPENDENT DECK

# pts_inv_std's devices at tt, each form driven by and driving pts_inv_std: the pfet split
# (pts_inv_ppts) and unsplit (pts_inv_std) on the rising output, the nfet split (pts_inv_npts) and
# unsplit (pts_inv_std) on the falling one. The deck starts from the input high.
test split-6.1 {a separate deck gives the report's delays of pts_inv_std M1 and M2 at tt within 2%} -body {
    if {$report_failed} { error $report }
    set rise [dict get $report {pts_inv_std M2 tt}]
    set fall [dict get $report {pts_inv_std M1 tt}]
    set scale [expr {[dict get $rise unsplit] * 1e-6}]
    set first [expr {3 * $scale}]
    set second [expr {15 * $scale}]
    set lines [list [sim::header tt "split test: pts_inv_std at tt"]]
    foreach cell {pts_inv_std pts_inv_ppts pts_inv_npts} { lappend lines ".include [file join $root build extracted $cell.spice]" }
    lappend lines "Vsupply vdd 0 \{vdd\}" \
        "Vin in 0 PWL(0 \{vdd\} $first \{vdd\} [expr {$first + $scale}] 0 $second 0 [expr {$second + $scale}] \{vdd\})"
    foreach {name stage} {std pts_inv_std ppts pts_inv_ppts npts pts_inv_npts} {
        lappend lines "X${name}_1 in ${name}_s vdd 0 pts_inv_std" "X${name}_2 ${name}_s ${name}_a vdd 0 pts_inv_std" \
            "X${name}_3 ${name}_a ${name}_y vdd 0 $stage" "X${name}_4 ${name}_y ${name}_z vdd 0 pts_inv_std"
    }
    lappend lines .control "set num_threads=1" "tran [expr {$scale / 200}] [expr {27 * $scale}] 0 [expr {$scale / 200}]"
    foreach name {std ppts npts} {
        lappend lines "meas tran rise_$name trig v(${name}_a) val=0.15 fall=1 targ v(${name}_y) val=0.15 rise=1" \
            "meas tran fall_$name trig v(${name}_a) val=0.15 rise=1 targ v(${name}_y) val=0.15 fall=1"
    }
    lappend lines quit .endc .end
    set measures [sim::measures [sim::run [join $lines \n] [file join $::scratch deck]] {rise_std rise_ppts fall_std fall_npts}]
    lmap {measure entry form} [list rise_ppts $rise split rise_std $rise unsplit fall_npts $fall split fall_std $fall unsplit] {
        within [dict get $measures $measure] [expr {[dict get $entry $form] * 1e-6}] 0.02
    }
} -result {1 1 1 1}

cleanupTests
