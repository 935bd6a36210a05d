package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root study rings report.tcl]
set cases [file join $root tests cases rings]
set work [file join $root build tests rings]
source [file join $root tests needs.tcl]
needs extracted [lmap cell [cells::of_stage all] { string cat build/extracted/$cell.spice }]
file delete -force $work
file mkdir $work

# FIXTURE RUN

# figures.tsv as {bench {corner {name value}}}; - is a figure the bench does not print
proc fixture_figures {} {
    set result [dict create]
    set names {}
    foreach line [split [sim::read_text [file join $::cases figures.tsv]] \n] {
        if {$line eq "" || [string match #* $line]} continue
        set fields [split $line \t]
        if {[lindex $fields 0] eq "bench"} { set names [lrange $fields 2 end]; continue }
        foreach name $names value [lrange $fields 2 end] {
            if {$value ne "-"} { dict set result [lindex $fields 0] [lindex $fields 1] $name $value }
        }
    }
    return $result
}

# A signoff run folder as the whole run leaves it: report.json, spec/values.csv and a log for each
# bench and corner. EDITS {bench corner name values} change a figure in the logs and values.csv,
# LOG_EDITS in the logs alone; each value is printed on a line of its own, and {} prints none.
# JSON_MAP is a string map on report.json.
proc make_run {name {edits {}} {log_edits {}} {json_map {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file join $folder spec]
    set handle [open [file join $folder report.json] w]
    puts -nonewline $handle [string map $json_map [sim::read_text [file join $::cases report.json]]]
    close $handle

    set figures [fixture_figures]
    foreach edit $edits { lassign $edit bench corner figure values; dict set figures $bench $corner $figure $values }
    set logged $figures
    foreach edit $log_edits { lassign $edit bench corner figure values; dict set logged $bench $corner $figure $values }

    dict for {bench corners} $logged {
        dict for {corner entries} $corners {
            set lines [list "" "Circuit: * run at $corner, 0.3 V, 25 C" "" "No. of Data Rows : 1"]
            dict for {figure values} $entries {
                foreach value $values { lappend lines "$figure               =  $value" }
            }
            file mkdir [file join $folder spec $bench $corner]
            set handle [open [file join $folder spec $bench $corner run.log] w]
            puts $handle [join $lines \n]
            close $handle
        }
    }

    set rows {row,where,value,unit,netlist}
    foreach sizing {std ppts npts pnpts opt hd} {
        foreach corner {tt ss} {
            foreach {row figure unit} {divide divide_ratio "" tap_swing tap_swing_pct % stop stopped_swing_mv mV} {
                if {[dict exists $figures ring_$sizing $corner $figure]} {
                    lappend rows "ring_${sizing}_$row,$corner,[lindex [dict get $figures ring_$sizing $corner $figure] 0],$unit,layout"
                }
            }
        }
    }
    foreach corner {tt ss} {
        if {[dict exists $figures ring_std_alone $corner ring_energy_fj]} {
            lappend rows "ring_std_alone_energy,$corner,[lindex [dict get $figures ring_std_alone $corner ring_energy_fj] 0],fJ,layout"
        }
    }
    set handle [open [file join $folder spec values.csv] w]
    puts $handle [join $rows \n]
    close $handle
    return [file join $folder report.json]
}

proc outputs {name} { list [file join $::work $name rings.md] [file join $::work $name rings.tsv] }

# the report of a run into build/tests/rings/NAME, with the fixture's prediction unless STA is given
proc report {report name {sta ""}} {
    if {$sta eq ""} { set sta [file join $::cases sta.tsv] }
    lassign [outputs $name] markdown table
    rings::main [list -report $report -sta $sta -spec [list [file join $::root signoff pts.limits.toml] [file join $::cases alone.toml]] \
        -liberty [file join $::root tests cases edges limits_{corner}.lib] \
        -md $markdown -tsv $table]
    return [sim::read_text $markdown]
}

# the fixture's prediction with one figure of one row replaced
proc sta_with {ring corner column value} {
    set lines {}
    set columns {}
    foreach line [split [string trimright [sim::read_text [file join $::cases sta.tsv]] \n] \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "ring"} { set columns $fields }
        if {[lindex $fields 0] eq $ring && [lindex $fields 1] eq $corner} {
            lset fields [lsearch -exact $columns $column] $value
        }
        lappend lines [join $fields \t]
    }
    set path [file join $::work sta_${ring}_${corner}_$column.tsv]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc table_rows {text heading} {
    set start [string first "## $heading" $text]
    set end [string first "\n## " $text [expr {$start + 1}]]
    set section [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    regexp -all -inline -line {^\| pts_ring\S* .*$} $section
}

# LIBERTY PREDICTION

test rings-1.1 {the rings of the cell list with their inverters, the kit's for pts_ring_hd} -body {
    ringsta::rings
} -result {pts_ring_std pts_inv_std pts_ring_ppts pts_inv_ppts pts_ring_npts pts_inv_npts pts_ring_pnpts pts_inv_pnpts pts_ring_opt pts_inv_opt pts_ring_hd sky130_fd_sc_hd__inv_1}

test rings-1.2 {the opened loop: the NAND2 from the port, 18 inverters in a chain, r18 loaded by a NAND2 A and the tap buffer} -body {
    set text [ringsta::netlist pts_ring_npts pts_inv_npts]
    list [llength [regexp -all -inline -line {^    pts_inv_npts x\d+ } $text]] \
        [regexp -all -inline -line {^    pts_nand2_en .*$} $text] \
        [regexp -all -inline -line {^    pts_inv_\w+ x(?:1|18|b\d) .*$} $text]
} -result {18 {{    pts_nand2_en x0 (.A(start), .EN(EN), .Y(r0));} {    pts_nand2_en x0_load (.A(r18), .EN(EN), .Y(load_y));}} {{    pts_inv_npts x1 (.A(r0), .Y(r1));} {    pts_inv_npts x18 (.A(r17), .Y(r18));} {    pts_inv_tap xb1 (.A(r18), .Y(clkb));}}}

set good_log "pass 1 100.0 110.0 1500.0 900.0\npass 2 120.0 130.0 1400.0 800.0\npass 3 121.0 131.0 1400.0 800.0\ndone\n"

test rings-1.3 {the figures of the last pass} -body {
    ringsta::read_log $good_log x
} -result {rising 121.0 falling 131.0 rise 1400.0 fall 800.0}

test rings-1.4 {r18's transitions: just within the settled share passes, just past it fails, on either edge} -body {
    set results {}
    foreach {rise fall} {1401.3 800.0 1401.5 800.0 1400.0 799.25 1400.0 799.15} {
        lappend results [catch {ringsta::read_log [string map [list "pass 3 121.0 131.0 1400.0 800.0" "pass 3 121.0 131.0 $rise $fall"] $good_log] x}]
    }
    set results
} -result {0 1 0 1}

test rings-1.5 {an OpenSTA error, a missing pass, a garbled pass or no end mark fails} -body {
    set results {}
    foreach text [list "Error: cannot read file x.lib.\n$good_log" [string map {"pass 3 121.0 131.0 1400.0 800.0\n" ""} $good_log] \
            [string map {131.0 nan} $good_log] [string map {"done\n" ""} $good_log] [string map {"121.0 131.0" "121.0 -131.0"} $good_log]] {
        catch {ringsta::read_log $text x} message
        lappend results $message
    }
    join $results \n
} -result {sta: x: OpenSTA said: Error: cannot read file x.lib.
sta: x: 2 passes, not 3
sta: x: pass 3 has 'nan', not a positive number
sta: x: OpenSTA stopped before its last pass
sta: x: pass 3 has '-131.0', not a positive number}

# two cells whose delay tables end at 900 and 1200
set edge_library [liberty::parse {library (x) {
  cell (a) { pin (Y) { direction : output; timing () { related_pin : "A";
    cell_rise (t) { index_1 ("100, 900"); index_2 ("5"); values ("1", "2"); } } } }
  cell (b) { pin (Y) { direction : output; timing () { related_pin : "A";
    cell_fall (t) { index_1 ("100, 1200"); index_2 ("5"); values ("1", "2"); } } } }
}}]

test rings-1.6 {the table edge is the least last index_1, in either order of the cells} -body {
    list [ringsta::table_edge $edge_library {a b}] [ringsta::table_edge $edge_library {b a}] [ringsta::table_edge $edge_library {b}]
} -result {900 900 1200}

test rings-1.7 {a cell missing from the library fails} -body {
    ringsta::table_edge $edge_library {a c}
} -returnCodes error -result {sta: the library has 0 cell groups c}

test rings-1.8 {OpenSTA on the committed Liberty and the built wiring: the half period is the mean of the two loop delays} -body {
    set wiring [ringsta::wiring pts_ring_std pts_inv_std [file join $root build extracted]]
    set found [ringsta::predict pts_ring_std pts_inv_std tt [file join $root liberty pts_tt.lib] [file join $work sta] $wiring]
    set log [sim::read_text [file join $work sta pts_ring_std_tt.log]]
    set script [sim::read_text [file join $work sta pts_ring_std_tt.tcl]]
    list [expr {abs([dict get $found half_period_us] * 2 - [dict get $found rising_start_us] - [dict get $found falling_start_us]) < 1e-9}] \
        [expr {[dict get $found period_us] == 2 * [dict get $found half_period_us]}] \
        [llength [regexp -all -inline -line {^pass \d} $log]] [dict get $found table_edge_ns] \
        [llength [regexp -all -inline -line {^set_load } $script]]
} -result {1 1 3 12500 19}

# the rising transition at x0/Y on the path from a falling start, and that of the A arc alone
proc nand_rise_slews {folder} {
    set script [sim::read_text [file join $folder pts_ring_std_tt.tcl]]
    set path [file join $folder slew.tcl]
    set handle [open $path w]
    puts $handle [string range $script 0 [expr {[string first "proc loop_delay" $script] - 1}]]
    puts $handle "set_input_transition 1000 \[get_ports start\]"
    puts $handle "report_checks -unconstrained -fall_from \[get_ports start\] -to \[get_ports r18\] -fields slew -digits 1"
    puts $handle "report_dcalc -from \[get_pins x0/A\] -to \[get_pins x0/Y\] -digits 1"
    close $handle
    set report [exec sta -no_init -no_splash -exit $path 2>@1]
    if {![regexp -line {^\s*([0-9.]+)\s+[0-9.]+\s+[0-9.]+ \^ x0/Y } $report -> on_path]} { error "no x0/Y rise in\n$report" }
    set arc [string first "A v -> Y ^" $report]
    if {$arc < 0 || ![regexp -start $arc {\nSlew = ([0-9.]+)} $report -> from_a]} { error "no A arc in\n$report" }
    list $on_path $from_a
}

test rings-1.18 {OpenSTA takes x0/Y's rising transition from the A arc, not from EN} -body {
    lassign [nand_rise_slews [file join $work sta]] on_path from_a
    expr {$on_path == $from_a && $from_a > 0}
} -result 1

test rings-1.9 {the whole prediction: a row per ring and corner, none for the kit's ring} -body {
    set out [file join $work sta.tsv]
    ringsta::main [list -out $out -folder [file join $work sta]]
    set table [ringsta::read_table $out]
    list [dict keys $table] [dict get $table pts_ring_hd ss predicted] [dict get $table pts_ring_opt ss predicted] \
        [expr {[dict get $table pts_ring_std ss half_period_us] > [dict get $table pts_ring_std tt half_period_us]}]
} -match glob -output {*pts_ring_hd ss: no prediction, because no Liberty of sky130_fd_sc_hd__inv_1 at 0.3 V is committed*} \
  -result {{pts_ring_std pts_ring_ppts pts_ring_npts pts_ring_pnpts pts_ring_opt pts_ring_hd} 0 1 1}

test rings-1.10 {a prediction table with a garbled figure, a part none, a row twice or no file fails} -body {
    set results {}
    foreach path [list [sta_with pts_ring_std tt half_period_us 3o.5] [sta_with pts_ring_std tt period_us none] \
            [sta_with pts_ring_ppts tt ring pts_ring_std] [file join $work none.tsv]] {
        catch {ringsta::read_table $path} message
        lappend results [regsub {^.*?(line \d+: .*|cannot read ).*$} $message {\1}]
    }
    join $results \n
} -result {line 3: half_period_us '3o.5' is not a positive number
line 3: some figures are none and some are not
line 5: pts_ring_std at tt twice
cannot read }

test rings-1.11 {a prediction table without its header comment fails} -body {
    set path [file join $work bare.tsv]
    set handle [open $path w]; puts -nonewline $handle [regsub {^#[^\n]*\n} [sim::read_text [file join $cases sta.tsv]] ""]; close $handle
    ringsta::table_commit $path
} -returnCodes error -match glob -result {sta: */bare.tsv names no commit in its header}

test rings-1.12 {a Liberty folder without pts_tt.lib, an unknown option or a lone option fails before OpenSTA runs} -body {
    set empty [file join $work no_liberty]
    file mkdir $empty
    set results {}
    foreach arguments [list [list -liberty $empty -out [file join $work never.tsv]] {-libraries liberty} {-liberty}] {
        catch {ringsta::main $arguments} message
        lappend results $message
    }
    lappend results [file exists [file join $work never.tsv]]
    join $results \n
} -result {sta: cannot read build/tests/rings/no_liberty/pts_tt.lib
sta: usage: tclsh study/rings/sta.tcl ?-out PATH? ?-folder DIR? ?-liberty DIR?
sta: usage: tclsh study/rings/sta.tcl ?-out PATH? ?-folder DIR? ?-liberty DIR?
0}

# WIRING

set extracted [file join $cases extracted]

# a copy of the fixture's netlists in build/tests/rings/NAME, with CELL's replaced by TEXT, or gone if TEXT is empty
proc extracted_with {name cell text} {
    set folder [file join $::work $name]
    file delete -force $folder
    file copy [file join $::cases extracted] $folder
    file delete [file join $folder $cell.spice]
    if {$text ne ""} { set handle [open [file join $folder $cell.spice] w]; puts -nonewline $handle $text; close $handle }
    return $folder
}

proc ring_with {name map} {
    extracted_with $name pts_ring_std [string map $map [sim::read_text [file join $::cases extracted pts_ring_std.spice]]]
}

test rings-1.13 {a cell's capacitance on each net, a capacitor between two nets counted in full on both} -body {
    set own [ringsta::net_capacitance [file join $extracted pts_inv_std.spice] pts_inv_std]
    lmap net {A Y VDD VSS} { format %.4f [dict get $own $net] }
} -result {0.6000 0.4000 0.9000 1.1000}

test rings-1.14 {the wiring of r0 to r18 is each net's capacitance less its pins' own, coupling counted on both nets} -body {
    set wiring [ringsta::wiring pts_ring_std pts_inv_std $extracted]
    list [dict keys $wiring] [lmap net {r0 r1 r4 r5 r6 r7 r17 r18} { format %.4f [dict get $wiring $net] }]
} -result {{r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18} {0.0500 0.0500 0.0500 0.0700 0.0700 0.0500 0.0500 3.3000}}

test rings-1.15 {a net with exactly its pins' own capacitance has no wiring, and one just below it fails} -body {
    set results {}
    foreach value {1e-15 0.999e-15} {
        set folder [ring_with below [list "Cw1 r1 VSS 1.05e-15" "Cw1 r1 VSS $value"]]
        if {[catch {ringsta::wiring pts_ring_std pts_inv_std $folder} wiring]} {
            lappend results $wiring
        } else {
            lappend results [format %.4f [dict get $wiring r1]]
        }
    }
    join $results \n
} -result {0.0000
sta: pts_ring_std: r1 has 0.9990 fF, less than its pins' own}

test rings-1.16 {an unparsed card, a missing net or subcircuit and a missing netlist fail} -body {
    set results {}
    foreach {name map} {
        short {"Cw7 r7 VSS 1.05e-15" "Cw7 r7 1.05e-15"}
        suffix {"Cw7 r7 VSS 1.05e-15" "Cw7 r7 VSS 1.05f"}
        resistor {"Cw7 r7 VSS 1.05e-15" "R7 r7 r7a 120"}
        continued {"Cw7 r7 VSS 1.05e-15" "Cw7 r7 VSS\n+ 1.05e-15"}
        negative {"Cw7 r7 VSS 1.05e-15" "Cw7 r7 VSS -1.05e-15"}
        net {"Cw7 r7 VSS 1.05e-15" "Cw7 r7a VSS 1.05e-15"}
        subcircuit {".subckt pts_ring_std " ".subckt pts_ring_ppts "}
    } {
        catch {ringsta::wiring pts_ring_std pts_inv_std [ring_with $name $map]} message
        lappend results $message
    }
    foreach cell {pts_ring_std pts_inv_tap} {
        catch {ringsta::wiring pts_ring_std pts_inv_std [extracted_with gone_$cell $cell ""]} message
        lappend results $message
    }
    join $results \n
} -result {sta: build/tests/rings/short/pts_ring_std.spice line 12: cannot read 'Cw7 r7 1.05e-15'
sta: build/tests/rings/suffix/pts_ring_std.spice line 12: cannot read 'Cw7 r7 VSS 1.05f'
sta: build/tests/rings/resistor/pts_ring_std.spice line 12: cannot read 'R7 r7 r7a 120'
sta: build/tests/rings/continued/pts_ring_std.spice line 12: cannot read 'Cw7 r7 VSS'
sta: build/tests/rings/negative/pts_ring_std.spice line 12: cannot read 'Cw7 r7 VSS -1.05e-15'
sta: build/tests/rings/net/pts_ring_std.spice has no capacitance on r7
sta: build/tests/rings/subcircuit/pts_ring_std.spice has no .subckt pts_ring_std
sta: cannot read build/tests/rings/gone_pts_ring_std/pts_ring_std.spice
sta: cannot read build/tests/rings/gone_pts_inv_tap/pts_inv_tap.spice}

test rings-1.19 {a capacitor of nan or inf fails} -body {
    set results {}
    foreach value {nan inf 1e400} {
        catch {ringsta::wiring pts_ring_std pts_inv_std [ring_with $value [list "Cw7 r7 VSS 1.05e-15" "Cw7 r7 VSS $value"]]} message
        lappend results $message
    }
    join $results \n
} -result {sta: build/tests/rings/nan/pts_ring_std.spice line 12: cannot read 'Cw7 r7 VSS nan'
sta: build/tests/rings/inf/pts_ring_std.spice line 12: cannot read 'Cw7 r7 VSS inf'
sta: build/tests/rings/1e400/pts_ring_std.spice line 12: cannot read 'Cw7 r7 VSS 1e400'}

test rings-1.17 {the script holds EN high, disables the NAND2s' arc from EN and loads each ring net with its wiring} -body {
    set text [ringsta::script pts_ring_std x.lib x.v [dict create r0 0.05 r18 3.3]]
    set before [string first "proc loop_delay" $text]
    list [regexp -all -inline -line {^set_(?:case_analysis|disable_timing|load) .*$} $text] \
        [expr {[string last "set_load" $text] < $before && [string first "set_disable_timing" $text] < $before}]
} -result {{{set_case_analysis 1 [get_ports EN]} {set_disable_timing -from EN -to Y [get_cells {x0 x0_load}]} {set_load 0.0500 [get_nets r0]} {set_load 3.3000 [get_nets r18]}} 1}

# REPORT

set good [make_run good]
set text [report $good good]
lassign [outputs good] good_md good_tsv

test rings-2.1 {rings.tsv: a row per ring and corner with the figures as printed and the commit} -body {
    set table [rings::read_table $good_tsv]
    list [llength [dict keys $table]] [dict keys [dict get $table pts_ring_npts]] [dict get $table pts_ring_npts ss divide_ratio] \
        [dict get $table pts_ring_std tt period_us] [dict get $table pts_ring_hd tt netlist] \
        [expr {[dict get $table pts_ring_opt ss commit] eq [sim::commit_name $root]}]
} -result {6 {tt ss} 16.002 60 layout 1}

test rings-2.2 {the header names the generator, the commit and the signoff run} -body {
    list [regexp -line "^Generated by `tclsh study/rings/report.tcl` at commit [sim::commit_name $root] from the signoff run pts-all \\(signoff 1.6c, verdict OPEN, build/tests/rings/good/report.json sha256 \[0-9a-f\]{12}\\)" $text] \
        [regexp {measured every figure below on the extracted layouts, and from the Liberty prediction `tests/cases/rings/sta.tsv` \(commit a80a788 with uncommitted changes\)} $text]
} -result {1 1}

test rings-2.3 {frequency and energy, rounded to the stated digits} -body {
    lrange [table_rows $text "Frequency and energy"] 0 1
} -result {{| pts_ring_std | tt | 60.00 | 16.67 | 12.00 | 9.000 | 960.0 | 16.000 | 99.5 | 0.800 |} {| pts_ring_std | ss | 200.0 | 5.000 | 12.50 | 9.200 | 3200 | 16.000 | 99.1 | 1.20 |}}

test rings-2.4 {gains over the standard ring beside the letter's, above and below it} -body {
    table_rows $text "Gain over the standard ring"
} -result {{| pts_ring_ppts | +25.0 | +25.0 | -3 | -16 |} {| pts_ring_npts | -20.0 | -50.0 | +120 | +81 |} {| pts_ring_pnpts | +20.0 | -37.5 | +100 | +41 |} {| pts_ring_opt | +25.0 | +25.0 | none | none |} {| pts_ring_hd | +50.0 | +100.0 | none | none |}}

test rings-2.5 {the letter is cited by title and section} -body {
    regexp {"A gate sizing and transistor fingering strategy for subthreshold CMOS circuits" \(Nabavi and Shams\), section 4} $text
} -result 1

test rings-2.6 {against the kit's ring: frequency, energy and energy-delay ratios} -body {
    lrange [table_rows $text "Against the kit's ring"] 0 1
} -result {{| pts_ring_std | tt | 0.667 | 0.600 | 0.900 |} {| pts_ring_std | ss | 0.500 | 0.610 | 1.220 |}}

test rings-2.7 {the stages alone: within 5 % at tt, not at ss, said plainly} -body {
    set start [string first "## The 19 stages alone" $text]
    list [regexp -all -inline -line {^\| (?:tt|ss) .*$} [string range $text $start end]] \
        [regexp -inline -line {^The ratio is .*$} $text]
} -result {{{| tt | 12.00 | 12.30 | 0.976 | yes |} {| ss | 12.50 | 11.80 | 1.059 | no |}} {{The ratio is not within 5 % at ss (1.059).}}}

test rings-2.8 {the prediction against the half period, the misses named, none for the kit's ring} -body {
    list [lrange [table_rows $text "Period predicted from Liberty"] 0 3] [lrange [table_rows $text "Period predicted from Liberty"] end-1 end] \
        [regexp -inline -line {^The prediction is .*$} $text] [regexp -inline -line {^pts_ring_hd has no prediction.*$} $text]
} -result {{{| pts_ring_std | tt | 30.47 | 30.00 | +1.6 | yes |} {| pts_ring_std | ss | 97.63 | 100.0 | -2.4 | yes |} {| pts_ring_ppts | tt | 23.48 | 24.00 | -2.2 | yes |} {| pts_ring_ppts | ss | 81.17 | 80.00 | +1.5 | yes |}} {{| pts_ring_hd | tt | none | 20.00 | none | none |} {| pts_ring_hd | ss | none | 50.00 | none | none |}} {{The prediction is not within 5 % for pts_ring_npts at ss (-7.7 %), pts_ring_pnpts at tt (+13.9 %).}} {{pts_ring_hd has no prediction, because the kit has no Liberty of `sky130_fd_sc_hd__inv_1` at 0.3 V (its hd libraries are characterised at 1.28 V and above), and we do not characterise the kit's cells.}}}

test rings-2.9 {the prediction just within 5 % passes and just past it, either way, does not} -body {
    set results {}
    foreach half {31.497 31.503 28.503 28.497} {
        set md [report $good bound [sta_with pts_ring_std tt half_period_us $half]]
        lappend results [lindex [table_rows $md "Period predicted from Liberty"] 0]
    }
    set results
} -result {{| pts_ring_std | tt | 31.50 | 30.00 | +5.0 | yes |} {| pts_ring_std | tt | 31.50 | 30.00 | +5.0 | no |} {| pts_ring_std | tt | 28.50 | 30.00 | -5.0 | yes |} {| pts_ring_std | tt | 28.50 | 30.00 | -5.0 | no |}}

test rings-2.10 {the stages alone just within 5 % passes and just past it does not, either way} -body {
    set results {}
    foreach alone {11.4295 11.4275 12.6303 12.6329} {
        set md [report [make_run alone [list [list ring_std_alone tt ring_energy_fj $alone]]] alone]
        set start [string first "## The 19 stages alone" $md]
        lappend results [regexp -inline -line {^\| tt .*$} [string range $md $start end]]
    }
    set results
} -result {{{| tt | 12.00 | 11.43 | 1.050 | yes |}} {{| tt | 12.00 | 11.43 | 1.050 | no |}} {{| tt | 12.00 | 12.63 | 0.950 | yes |}} {{| tt | 12.00 | 12.63 | 0.950 | no |}}}

# values.csv of a run with every row of BENCH at CORNER, or only its divide row, on the schematic
proc on_schematic {name bench corner {rows {\w+}}} {
    set report [make_run $name]
    set path [file join $::work $name spec values.csv]
    set csv [regsub -all -line "^(${bench}_$rows,$corner,.*),layout\$" [sim::read_text $path] {\1,schematic}]
    set handle [open $path w]; puts -nonewline $handle $csv; close $handle
    return $report
}

test rings-2.11 {a ring measured on its schematic is named so} -body {
    set md [report [on_schematic schematic ring_npts ss] schematic]
    regexp -inline {measured every figure below on [^`]*} $md
} -result {{measured every figure below on the extracted layouts, except for ring_npts at ss, which ran on the schematics, and from the Liberty prediction }}

test rings-2.13 {a bench whose rows ran on two netlists at one corner fails} -body {
    catch {report [on_schematic mixed ring_npts ss divide] mixed} message
    set message
} -result {report: bench ring_npts at ss ran on both the schematic and the layout}

test rings-2.12 {a figure printed twice with one value is read} -body {
    set md [report [make_run twice {} {{ring_std tt period_us {60.0 60.0}}}] twice]
    lindex [table_rows $md "Frequency and energy"] 0
} -result {| pts_ring_std | tt | 60.00 | 16.67 | 12.00 | 9.000 | 960.0 | 16.000 | 99.5 | 0.800 |}

test rings-2.14 {spec rows give their figure with name and figure in either order, and other tables are skipped} -body {
    set path [file join $work order.toml]
    set handle [open $path w]
    puts $handle "\[\[spec\]\]\nfigure = \"ring_a.x\"\nname = \"a\"\n\n\[\[bench\]\]\nname = \"b\"\nfigure = \"ring_b.x\"\n\n\[\[spec\]\]\nname = \"c\"\nfigure = \"ring_c.x\""
    close $handle
    rings::spec_rows [list $path]
} -result {a ring_a.x c ring_c.x}

test rings-2.15 {the library rings' enable is pts_nand2_en, the reference ring's the kit's nand2_1 beside its inverters} -body {
    list [regexp {A library ring's stages are the enable NAND2 `pts_nand2_en` and 18 inverters of one sizing\.} $text] \
        [regexp {`pts_ring_hd` is the reference ring, whose stages are the kit's cells alone: `sky130_fd_sc_hd__nand2_1` as its enable and 18 `sky130_fd_sc_hd__inv_1`, with the same tap buffer and divider on VDD_DIV\.} $text]
} -result {1 1}

test rings-2.16 {edges on the tap path against each pin's max_transition, all within} -body {
    list [lrange [table_rows $text "Edges on the tap and clock path"] 0 1] [lrange [table_rows $text "Edges on the tap and clock path"] end end] \
        [regexp -inline -line {^Every edge is within its limit\.$} $text]
} -result {{{| pts_ring_std | tt | 2.000 | 700.0 | 5.000 | 62.50 | 3.000 | 40.00 | yes |} {| pts_ring_std | ss | 6.000 | 5000 | 40.00 | 800.0 | 20.00 | 150.0 | yes |}} {{| pts_ring_hd | ss | 4100 | 5000 | 600.0 | 800.0 | 140.0 | 150.0 | yes |}} {{Every edge is within its limit.}}}

test rings-2.17 {an edge at its limit is within, one just past it is named, at either pin} -body {
    set results {}
    foreach {figure corner value} {edge_tff_clk_us ss 150.0 edge_tff_clk_us ss 150.2 edge_inv_clk_a_us tt 62.6} {
        set md [report [make_run edge [list [list ring_hd $corner $figure $value]]] edge]
        lappend results [lindex [regexp -inline -line {^(Every edge|Past the limit).*$} $md] 0]
    }
    set results
} -result {{Every edge is within its limit.} {Past the limit: pts_ring_hd at ss (pts_tff CLK, 150.2 us against 150.0 us).} {Past the limit: pts_ring_hd at tt (pts_inv_clk A, 62.60 us against 62.50 us).}}

# FAILURES

# A failed report leaves the files of the run before it as they were.
proc fails {report} {
    set before [lmap path [outputs good] { sim::read_text $path }]
    set code [catch {report $report good} message]
    set after [lmap path [outputs good] { sim::read_text $path }]
    set parts [glob -nocomplain -directory [file join $::work good] *.part]
    list $code [expr {$before eq $after}] [llength $parts] $message
}

proc drop {name path} {
    set report [make_run $name]
    file delete -force [file join $::work $name spec {*}$path]
    return $report
}

test rings-3.1 {a missing ring fails} -body {
    fails [drop ring ring_pnpts]
} -match glob -result {1 1 0 {*cannot read */ring_pnpts/tt/run.log}}

test rings-3.2 {a missing corner fails} -body {
    fails [drop corner {ring_hd ss}]
} -match glob -result {1 1 0 {*cannot read */ring_hd/ss/run.log}}

test rings-3.3 {the missing stages alone fail} -body {
    fails [drop alone ring_std_alone]
} -match glob -result {1 1 0 {*cannot read */ring_std_alone/tt/run.log}}

test rings-3.4 {a figure missing from a log fails} -body {
    fails [make_run figure {} {{ring_opt ss tap_period_us {}}}]
} -match glob -result {1 1 0 {*/ring_opt/ss/run.log has no tap_period_us}}

test rings-3.5 {a failed measure fails} -body {
    fails [make_run failed {} {{ring_ppts tt ring_energy_fj failed}}]
} -match glob -result {1 1 0 {*/ring_ppts/tt/run.log: ring_energy_fj is 'failed', not a number}}

test rings-3.6 {a figure printed twice with two values fails} -body {
    fails [make_run two {} {{ring_std ss frequency_khz {5.0 5.1}}}]
} -match glob -result {1 1 0 {*/ring_std/ss/run.log gives frequency_khz as 5.0 and 5.1}}

test rings-3.7 {a garbled report.json fails} -body {
    fails [make_run garbled {} {} [list {"OPEN"} OPEN]]
} -match glob -result {1 1 0 {report: build/tests/rings/garbled/report.json is not JSON*}}

test rings-3.8 {a report.json with no inputs fails} -body {
    fails [make_run inputs {} {} {"inputs" "outputs"}]
} -match glob -result {1 1 0 {report: build/tests/rings/inputs/report.json has no 'inputs'}}

test rings-3.9 {a run that left out spec fails} -body {
    fails [make_run not_run {} {} {{"not_run": []} {"not_run": ["spec"]}}]
} -match glob -result {1 1 0 {report: the run of build/tests/rings/not_run/report.json did not run the check spec}}

test rings-3.10 {an input changed since the run fails} -body {
    fails [make_run changed {} {} {531c8796 631c8796}]
} -result {1 1 0 {report: tests/cases/rings/figures.tsv changed since the run of build/tests/rings/changed/report.json}}

test rings-3.11 {an input gone since the run fails} -body {
    fails [make_run gone {} {} {rings/figures.tsv rings/gone.tsv}]
} -result {1 1 0 {report: tests/cases/rings/gone.tsv, an input of the run, is gone}}

test rings-3.12 {a log that disagrees with signoff's reading fails} -body {
    fails [make_run disagree {} {{ring_npts tt tap_swing_pct 98.5}}]
} -result {1 1 0 {report: ring_npts.tap_swing_pct at tt is 98.5 in its log, and signoff read 99.5 (row ring_npts_tap_swing)}}

test rings-3.13 {a bench that no row of values.csv names at a corner fails} -body {
    set report [make_run unnamed]
    set path [file join $work unnamed spec values.csv]
    set csv [regsub -all -line {^ring_opt_\w+,ss,.*\n} [sim::read_text $path] ""]
    set handle [open $path w]; puts -nonewline $handle $csv; close $handle
    fails $report
} -result {1 1 0 {report: spec/values.csv of the run has no row of bench ring_opt at ss}}

test rings-3.14 {a prediction table without a ring fails} -body {
    set before [lmap path [outputs good] { sim::read_text $path }]
    set code [catch {report $good good [sta_with pts_ring_pnpts ss ring pts_ring_other]} message]
    list $code [expr {$before eq [lmap path [outputs good] { sim::read_text $path }]}] $message
} -match glob -result {1 1 {report: */sta_pts_ring_pnpts_ss_ring.tsv has no pts_ring_pnpts at ss}}

test rings-3.16 {a library whose tap-path pin has no max_transition fails} -body {
    set code [catch {rings::main [list -report $good -sta [file join $cases sta.tsv] -spec [list [file join $root signoff pts.limits.toml] [file join $cases alone.toml]] \
        -liberty [file join $work no_{corner}.lib] -md [file join $work limit.md] -tsv [file join $work limit.tsv]]} message]
    list $code [file exists [file join $work limit.md]] $message
} -setup {
    file copy -force [file join $cases .. edges no_limit.lib] [file join $work no_tt.lib]
    file copy -force [file join $cases .. edges limits_ss.lib] [file join $work no_ss.lib]
} -result {1 0 {liberty: pts_inv_clk pin A has no max_transition}}

test rings-3.15 {a rings.tsv with a garbled figure, a short row or no file fails} -body {
    set table [sim::read_text $good_tsv]
    set results {}
    foreach {name text} [list garbled [regsub {\t960\t} $table "\t96O\t"] short [regsub {\tlayout\t[^\n]*} $table ""]] {
        set path [file join $work $name.tsv]
        set handle [open $path w]; puts -nonewline $handle $text; close $handle
        catch {rings::read_table $path} message
        lappend results [regsub {^.*(line \d+: \w+).*$} $message {\1}]
    }
    catch {rings::read_table [file join $work none.tsv]} message
    lappend results [string match {*cannot read*} $message]
} -result {{line 3: tap_period_us} {line 3: 10} 1}

# NUMBERS

test rings-4.1 {significant digits never take an exponent} -body {
    lmap {x digits} {12.3456 4 0.0012345 3 98765.4 4 0 4 -1.54 2 1e-7 2} { rings::significant $x $digits }
} -result {12.35 0.00123 98765 0 -1.5 0.00000010}

cleanupTests
