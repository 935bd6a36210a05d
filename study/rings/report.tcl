package require json
package require csv
package require sha256

namespace eval ::rings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable command "tclsh study/rings/report.tcl"
    variable corners {tt ss}
    variable reference pts_ring_std
    variable kit pts_ring_hd
    variable alone ring_std_alone
    variable alone_figures {period_us ring_energy_fj}
    variable bound 5              ;# %, design review T3 (stages alone) and K1 (Liberty prediction)

    # Ring frequency gains over the standard sizing in the reference letter, section 4.
    variable letter_title "A gate sizing and transistor fingering strategy for subthreshold CMOS circuits"
    variable letter {
        pts_ring_npts  {130 +120 90 +81}
        pts_ring_pnpts {130 +100 90 +41}
        pts_ring_ppts  {130 -3 90 -16}
    }
}

source [file join $::rings::here sta.tcl]
source [file join $::rings::root benches ring.tcl]

proc ::rings::shown {path} { ringsta::shown $path }

# SIGNOFF RUN

# The run's identification from its report.json: name, signoff version, verdict and the file's hash.
# Every input that report.json lists must be unchanged since, so the figures belong to this tree.
proc ::rings::read_run {path} {
    variable root
    set text [sim::read_text $path]
    if {[catch {json::json2dict $text} run]} { error "report: [shown $path] is not JSON: $run" }
    if {[catch {dict size $run}]} { error "report: [shown $path] is not a JSON object" }
    foreach key {name version verdict not_run checks inputs} {
        if {![dict exists $run $key]} { error "report: [shown $path] has no '$key'" }
    }
    if {"spec" in [dict get $run not_run] || ![dict exists $run checks spec status]} {
        error "report: the run of [shown $path] did not run the check spec"
    }
    dict for {input sum} [dict get $run inputs] {
        set file [expr {[file pathtype $input] eq "absolute" ? $input : [file join $root $input]}]
        if {![file readable $file]} { error "report: $input, an input of the run, is gone" }
        if {[sha2::sha256 -hex -filename $file] ne $sum} { error "report: $input changed since the run of [shown $path]" }
    }
    return [dict create name [dict get $run name] version [dict get $run version] verdict [dict get $run verdict] \
        sum [string range [sha2::sha256 -hex -filename $path] 0 11] path $path folder [file dirname $path]]
}

proc ::rings::run_name {run} {
    return "[dict get $run name] (signoff [dict get $run version], verdict [dict get $run verdict],\
        [shown [dict get $run path]] sha256 [dict get $run sum])"
}

# Each figure that a bench printed as "name = number" in its log. A name that failed, is missing or
# printed two different values fails.
proc ::rings::log_figures {path names} {
    set text [sim::read_text $path]
    set figures [dict create]
    foreach name $names {
        set values {}
        foreach {- value} [regexp -all -inline -nocase -line "^\\s*${name}\\s*=\\s*(\\S*)" $text] {
            if {![is_number $value]} { error "report: [shown $path]: $name is '$value', not a number" }
            if {$value ni $values} { lappend values $value }
        }
        if {![llength $values]} { error "report: [shown $path] has no $name" }
        if {[llength [lsort -real -unique $values]] > 1} { error "report: [shown $path] gives $name as [join $values { and }]" }
        dict set figures $name [lindex $values 0]
    }
    return $figures
}

# [[spec]] rows of the configuration files: name and figure, in either order within a row
proc ::rings::spec_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set in_spec 0
        set entry [dict create]
        foreach line [concat [split [sim::read_text $path] \n] {{[end]}}] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$in_spec && [dict exists $entry name] && [dict exists $entry figure]} {
                    dict set rows [dict get $entry name] [dict get $entry figure]
                }
                set in_spec [expr {$line eq {[[spec]]}}]
                set entry [dict create]
            } elseif {$in_spec && [regexp {^(name|figure)\s*=\s*"([^"]+)"} $line -> key value]} {
                dict set entry $key $value
            }
        }
    }
    return $rows
}

# spec/values.csv of the run: row, where, value, unit and netlist
proc ::rings::read_values {path} {
    set lines [split [string trimright [sim::read_text $path] \n] \n]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} { error "report: [shown $path] has the header '[lindex $lines 0]'" }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "report: [shown $path]: garbled line '$line'" }
        lappend result $fields
    }
    return $result
}

# {bench {corner {figures netlist}}} from the logs of the run's folder. A figure that a [[spec]] row
# judged must equal signoff's own reading of it, in spec/values.csv, and gives the netlist it ran on.
proc ::rings::measured {run benches spec_files} {
    variable corners
    set folder [file join [dict get $run folder] spec]
    set result [dict create]
    dict for {bench names} $benches {
        foreach corner $corners {
            set log [file join $folder $bench $corner run.log]
            dict set result $bench $corner figures [log_figures $log $names]
            dict set result $bench $corner netlist ""
        }
    }
    set rows [spec_rows $spec_files]
    foreach entry [read_values [file join $folder values.csv]] {
        lassign $entry row where value - netlist
        if {![dict exists $rows $row] || ![regexp {^(\w+)\.(\w+)$} [dict get $rows $row] -> bench name]} continue
        if {![dict exists $result $bench $where]} continue
        set before [dict get $result $bench $where netlist]
        if {$before ne "" && $before ne $netlist} { error "report: bench $bench at $where ran on both the $before and the $netlist" }
        dict set result $bench $where netlist $netlist
        set figures [dict get $result $bench $where figures]
        if {![dict exists $figures $name]} continue
        set logged [dict get $figures $name]
        if {![is_number $value] || abs($value - $logged) > 1e-9 * max(abs($logged), 1e-30)} {
            error "report: $bench.$name at $where is $logged in its log, and signoff read $value (row $row)"
        }
    }
    dict for {bench corner_entries} $result {
        dict for {corner entry} $corner_entries {
            if {[dict get $entry netlist] eq ""} { error "report: spec/values.csv of the run has no row of bench $bench at $corner" }
        }
    }
    return $result
}

# NUMBERS

# DIGITS significant digits, never in exponent form
proc ::rings::significant {x digits} {
    if {$x == 0} { return 0 }
    set places [expr {max(0, $digits - 1 - int(floor(log10(abs($x)))))}]
    return [format %.${places}f $x]
}

proc ::rings::percent {x} { return [format %+.1f $x] }

proc ::rings::row {cells} { return "| [join $cells { | }] |" }

# RINGS

proc ::rings::bench_of {ring} {
    if {![regexp {^pts_(ring_\w+)$} $ring -> bench]} { error "report: $ring is not named pts_ring_V" }
    return $bench
}

proc ::rings::figure {measures ring corner name} {
    return [dict get $measures [bench_of $ring] $corner figures $name]
}

proc ::rings::report_text {measures predictions rings run state sta_path limits} {
    variable command
    variable corners
    variable reference
    variable kit
    variable alone
    variable bound
    variable letter
    variable letter_title

    # netlists
    set places [dict create]
    dict for {bench entries} $measures {
        dict for {corner entry} $entries { dict lappend places [dict get $entry netlist] "$bench at $corner" }
    }
    set names {layout "the extracted layouts" schematic "the schematics"}
    set kinds [lsort [dict keys $places]]
    if {"layout" in $kinds} { set kinds [concat layout [lsearch -all -inline -not -exact $kinds layout]] }
    set first [lindex $kinds 0]
    set netlist_text "on [expr {[dict exists $names $first] ? [dict get $names $first] : "the $first netlists"}]"
    foreach kind [lrange $kinds 1 end] {
        append netlist_text ", except for [join [dict get $places $kind] {, }], which ran on\
            [expr {[dict exists $names $kind] ? [dict get $names $kind] : "the $kind netlists"}]"
    }

    set lines [list "# Ring oscillators" ""]
    lappend lines "Generated by `$command` at commit $state from the signoff run [run_name $run], whose benches\
        measured every figure below $netlist_text, and from the Liberty prediction `[shown $sta_path]`\
        (commit [ringsta::table_commit $sta_path]).\
        Bench logs: `[shown [file join [dict get $run folder] spec]]/BENCH/CORNER/run.log`." ""
    lappend lines "Each ring has 19 stages and a divide-by-16 tap of four `pts_tff` behind a tap buffer `pts_inv_tap`\
        and a clock buffer `pts_inv_clk`. A library ring's stages are the enable NAND2 `pts_nand2_en` and 18\
        inverters of one sizing. The divider has its own supply (VDD_DIV),\
        so the ring's energy per cycle is read from VDD alone, with the divider's beside it. `$kit` is the\
        reference ring, whose stages are the kit's cells alone: `sky130_fd_sc_hd__nand2_1` as its enable and 18\
        `sky130_fd_sc_hd__inv_1`, with the same tap buffer and divider on VDD_DIV. The benches run at 0.3 V and 25 °C." ""

    # frequency and energy
    lappend lines "## Frequency and energy" ""
    lappend lines [row {ring corner "period (us)" "frequency (kHz)" "ring energy (fJ/cycle)" "divider energy (fJ/cycle)" \
        "tap period (us)" "divide ratio" "tap swing (%)" "stopped swing (mV)"}]
    lappend lines [row {--- --- ---: ---: ---: ---: ---: ---: ---: ---:}]
    foreach ring $rings {
        foreach corner $corners {
            set cells [list $ring $corner]
            foreach name {period_us frequency_khz ring_energy_fj divider_energy_fj tap_period_us} {
                lappend cells [significant [figure $measures $ring $corner $name] 4]
            }
            lappend cells [format %.3f [figure $measures $ring $corner divide_ratio]]
            lappend cells [format %.1f [figure $measures $ring $corner tap_swing_pct]]
            lappend cells [significant [figure $measures $ring $corner stopped_swing_mv] 3]
            lappend lines [row $cells]
        }
    }
    lappend lines ""

    # gain over the standard ring
    lappend lines "## Gain over the standard ring" ""
    lappend lines "The gain is the ring frequency over that of `$reference`, less one. The ring gains of the reference\
        letter, \"$letter_title\" (Nabavi and Shams), section 4, were measured in 130 nm and 90 nm processes. We give\
        them for comparison only, and they gate nothing." ""
    lappend lines [row [concat ring [lmap corner $corners { string cat "gain at $corner (%)" }] {"letter, 130 nm (%)" "letter, 90 nm (%)"}]]
    lappend lines [row [concat --- [lrepeat [llength $corners] ---:] ---: ---:]]
    foreach ring $rings {
        if {$ring eq $reference} continue
        set cells [list $ring]
        foreach corner $corners {
            set gain [expr {([figure $measures $ring $corner frequency_khz] / [figure $measures $reference $corner frequency_khz] - 1) * 100}]
            lappend cells [percent $gain]
        }
        if {[dict exists $letter $ring]} {
            lappend cells [dict get $letter $ring 130] [dict get $letter $ring 90]
        } else {
            lappend cells none none
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    # against the kit's ring
    lappend lines "## Against the kit's ring" ""
    lappend lines "Each ring is compared with `$kit`, whose 19 stages on VDD are all the kit's own cells, at the same\
        corner. The energy is the ring supply's energy per cycle, and the energy-delay product is that energy times\
        the period. A ratio above 1 means more than the kit's ring." ""
    lappend lines [row {ring corner "frequency ratio" "energy ratio" "energy-delay ratio"}]
    lappend lines [row {--- --- ---: ---: ---:}]
    foreach ring $rings {
        if {$ring eq $kit} continue
        foreach corner $corners {
            set frequency [expr {[figure $measures $ring $corner frequency_khz] / [figure $measures $kit $corner frequency_khz]}]
            set energy [expr {[figure $measures $ring $corner ring_energy_fj] / [figure $measures $kit $corner ring_energy_fj]}]
            set product [expr {$energy * [figure $measures $ring $corner period_us] / [figure $measures $kit $corner period_us]}]
            lappend lines [row [list $ring $corner [format %.3f $frequency] [format %.3f $energy] [format %.3f $product]]]
        }
    }
    lappend lines ""

    # edges on the tap and clock path
    lappend lines "## Edges on the tap and clock path" ""
    lappend lines "Each bench measures the slowest 20% to 80% edge, rising or falling, over its window at every project\
        input on the tap and clock path, and holds it to that pin's `max_transition` in the committed Liberty (the rows\
        of `signoff/ring_edges.toml`). The flop clock figure is the slowest over the four `pts_tff` CLK pins." ""
    set pins [::ring::edge_pins]
    set header [list ring corner]
    foreach entry $pins { lappend header "[join $entry { }] (us)" "limit (us)" }
    lappend header within
    lappend lines [row $header]
    lappend lines [row [concat --- --- [lrepeat [expr {2 * [llength $pins]}] ---:] ---]]
    set past {}
    foreach ring $rings {
        foreach corner $corners {
            set cells [list $ring $corner]
            set within yes
            foreach entry $pins {
                lassign $entry cell pin
                set edge [figure $measures $ring $corner [::ring::edge_figure $cell $pin]]
                set limit [expr {[dict get $limits $corner $cell $pin] / 1000.0}]
                lappend cells [significant $edge 4] [significant $limit 4]
                if {$edge > $limit} {
                    set within no
                    lappend past "$ring at $corner ($cell $pin, [significant $edge 4] us against [significant $limit 4] us)"
                }
            }
            lappend cells $within
            lappend lines [row $cells]
        }
    }
    lappend lines ""
    if {[llength $past]} {
        lappend lines "Past the limit: [join $past {, }]." ""
    } else {
        lappend lines "Every edge is within its limit." ""
    }

    # the stages alone
    lappend lines "## The 19 stages alone" ""
    lappend lines "Bench `$alone` runs the 19 stages of `$reference` with no buffer and no divider. Design review T3\
        wants the ring-supply energy per cycle of `$reference` within $bound % of theirs, as a check that the\
        divider's energy stays out of it." ""
    lappend lines [row [list corner "$reference (fJ/cycle)" "stages alone (fJ/cycle)" ratio "within $bound %"]]
    lappend lines [row {--- ---: ---: ---: ---}]
    set outside {}
    foreach corner $corners {
        set ring_energy [figure $measures $reference $corner ring_energy_fj]
        set alone_energy [dict get $measures $alone $corner figures ring_energy_fj]
        set ratio [expr {$ring_energy / $alone_energy}]
        set within [expr {abs($ratio - 1) * 100 <= $bound}]
        if {!$within} { lappend outside "$corner ([format %.3f $ratio])" }
        lappend lines [row [list $corner [significant $ring_energy 4] [significant $alone_energy 4] [format %.3f $ratio] [expr {$within ? "yes" : "no"}]]]
    }
    lappend lines ""
    if {[llength $outside]} {
        lappend lines "The ratio is not within $bound % at [join $outside { and }]." ""
    } else {
        lappend lines "The ratio is within $bound % at [join $corners { and }]." ""
    }

    # Liberty prediction
    lappend lines "## Period predicted from Liberty" ""
    lappend lines "`study/rings/sta.tcl` times the 19 stages in OpenSTA from the committed Liberty. The loop is\
        opened at the NAND2's A and driven from a port, with EN held high. The NAND2's arc from EN is disabled as\
        well, because OpenSTA would otherwise take the output transition from it. r18 is loaded as in the ring, by a\
        second `pts_nand2_en` A and the tap buffer `pts_inv_tap`. Each pass drives the port with r18's own transitions\
        of the pass before. One pass around the loop is half a period, so the predicted half period is the mean of the\
        loop delays from a rising and a falling input." ""
    lappend lines "The wiring between the slices is added to each net r0 to r18 as a load. It is the net's capacitance in\
        the ring's extracted netlist (`build/extracted/`) less the parasitics that the cells' own extracted netlists\
        hold on its pins, since the Liberty's pin capacitance and delay tables already include those. A capacitor\
        between two nets is counted as grounded on each. Design review K1 wants the prediction within $bound % of\
        the bench's half period." ""
    lappend lines [row [list ring corner "predicted half period (us)" "measured half period (us)" "error (%)" "within $bound %"]]
    lappend lines [row {--- --- ---: ---: ---: ---}]
    set outside {}
    set missing {}
    set extrapolated {}
    foreach ring $rings {
        foreach corner $corners {
            if {![dict exists $predictions $ring $corner]} { error "report: [shown $sta_path] has no $ring at $corner" }
            set prediction [dict get $predictions $ring $corner]
            set half [expr {[figure $measures $ring $corner period_us] / 2.0}]
            if {![dict get $prediction predicted]} {
                lappend missing $ring
                lappend lines [row [list $ring $corner none [significant $half 4] none none]]
                continue
            }
            set predicted [dict get $prediction half_period_us]
            set error [expr {($predicted / $half - 1) * 100}]
            set within [expr {abs($error) <= $bound}]
            if {!$within} { lappend outside "$ring at $corner ([percent $error] %)" }
            if {max([dict get $prediction r18_rise_ns], [dict get $prediction r18_fall_ns]) > [dict get $prediction table_edge_ns]} {
                lappend extrapolated "$ring at $corner"
            }
            lappend lines [row [list $ring $corner [significant $predicted 4] [significant $half 4] [percent $error] [expr {$within ? "yes" : "no"}]]]
        }
    }
    lappend lines ""
    if {[llength $outside]} {
        lappend lines "The prediction is not within $bound % for [join $outside {, }]."
    } else {
        lappend lines "Every prediction is within $bound %."
    }
    foreach ring [lsort -unique $missing] {
        set inverter [dict get $predictions $ring [lindex $corners 0] inverter]
        lappend lines "$ring has no prediction, because the kit has no Liberty of `$inverter` at 0.3 V (its hd libraries\
            are characterised at 1.28 V and above), and we do not characterise the kit's cells."
    }
    if {[llength $extrapolated]} {
        lappend lines "For [join $extrapolated {, }], r18's transition lies past the last input transition of the tables, so OpenSTA extrapolated."
    }
    return "[join $lines \n]\n"
}

proc ::rings::table_text {measures rings run state} {
    variable command
    variable corners
    variable ring_figures
    variable table_columns
    set lines [list "# generated by `$command` at commit $state from the signoff run [run_name $run]"]
    lappend lines [join $table_columns \t]
    foreach ring $rings {
        foreach corner $corners {
            set cells [list $ring $corner]
            foreach name $ring_figures { lappend cells [format %.6g [figure $measures $ring $corner $name]] }
            lappend cells [dict get $measures [bench_of $ring] $corner netlist] $state
            lappend lines [join $cells \t]
        }
    }
    return "[join $lines \n]\n"
}

# MAIN

proc ::rings::main {arguments} {
    variable root
    variable corners
    variable ring_figures
    variable alone
    variable alone_figures
    set report [file join $root build signoff pts-all report.json]
    set sta [file join $root build rings sta.tsv]
    set spec_files [list [file join $root signoff pts.limits.toml] [file join $root signoff benches.toml] [file join $root signoff ring_edges.toml]]
    set markdown [file join $root results rings.md]
    set table [file join $root results rings.tsv]
    set liberty [file join $root liberty pts_{corner}.lib]
    set usage "report: usage: tclsh study/rings/report.tcl ?-report PATH? ?-sta PATH? ?-spec {PATH ...}? ?-md PATH? ?-tsv PATH? ?-liberty PATTERN?"
    if {[llength $arguments] % 2} { error $usage }
    foreach {option value} $arguments {
        switch -- $option {
            -report { set report $value }
            -sta    { set sta $value }
            -spec   { set spec_files $value }
            -md     { set markdown $value }
            -tsv    { set table $value }
            -liberty { set liberty $value }
            default { error $usage }
        }
    }
    set state [sim::commit_name $root]

    set rings [dict keys [ringsta::rings]]
    set benches [dict create]
    set edges [lmap entry [::ring::edge_pins] { ::ring::edge_figure {*}$entry }]
    foreach ring $rings { dict set benches [bench_of $ring] [concat $ring_figures $edges] }
    dict set benches $alone $alone_figures
    set run [read_run $report]
    set measures [measured $run $benches $spec_files]
    set predictions [ringsta::read_table $sta]
    set limits [dict create]
    foreach corner $corners {
        set library [liberty::parse [sim::read_text [string map [list \{corner\} $corner] $liberty]]]
        foreach entry [::ring::edge_pins] {
            dict set limits $corner {*}$entry [liberty::pin_max_transition $library {*}$entry]
        }
    }

    # Both files are made before either is written, so a failure leaves neither half done.
    set texts [list $markdown [report_text $measures $predictions $rings $run $state $sta $limits] \
        $table [table_text $measures $rings $run $state]]
    foreach {path text} $texts {
        file mkdir [file dirname $path]
        set handle [open $path.part w]
        puts -nonewline $handle $text
        close $handle
    }
    foreach {path text} $texts { file rename -force $path.part $path }
    read_table $table
    puts "report: wrote [shown $markdown] and [shown $table]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::rings::main $argv} message]} { puts stderr $message; exit 1 }
}
