# Tests of char/liberty.tcl: a measured record in, the Liberty tables out; the header; the area from
# the LEF; missing or garbled records, fragments and LEFs fail. Fixtures: tests/cases/liberty_inv_tt.tsv
# (distinct numbers at each point) and tests/cases/liberty_inv.lef.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char char.tcl]
set tmp [file join $root build tests liberty]
file mkdir $tmp
set cases [file join $root tests cases]
set record [file join $cases liberty_inv_tt.tsv]

proc write {name text} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc record_text {} { set f [open $::record]; set t [read $f]; close $f; return $t }
# The fixture record with one line changed (regsub on the text); the path of the copy.
proc record_with {name pattern replacement} {
    set t [record_text]
    if {![regsub -line -- $pattern $t $replacement t]} { error "test: pattern $pattern matched nothing" }
    return [write $name $t]
}
# The cell group of a record, parsed inside a library around it.
proc parsed_cell {rec} {
    set lib [liberty::parse "library (x) \{\n[liberty::cell_group $rec]\}\n"]
    lindex [liberty::children $lib cell] 0
}
proc timing_of {cell} { lindex [liberty::children [lindex [liberty::children $cell pin Y] 0] timing] 0 }
proc power_of {cell} { lindex [liberty::children [lindex [liberty::children $cell pin Y] 0] internal_power] 0 }
proc table_of {group name} { liberty::values [lindex [liberty::children $group $name] 0] }
# The record's figure at it il edge, in the table's unit.
proc measured {it il edge key scale} {
    foreach line [split [record_text] \n] {
        set f [split $line \t]
        if {[lindex $f 0] eq "arc" && [lindex $f 4] == $it && [lindex $f 5] == $il && [lindex $f 6] eq $edge} {
            return [format %.5g [expr {[lindex $f [dict get {delay 7 slew 8 energy 9} $key]] * $scale}]]
        }
    }
    error "test: no $it $il $edge in the fixture"
}

test liberty-1.1 {every measured delay, transition and energy is the value written at its place} -body {
    set cell [parsed_cell [liberty::read_record $record]]
    set t [timing_of $cell]
    set p [power_of $cell]
    set bad {}
    foreach {group name edge key scale} [list $t cell_rise rise delay 1e9 $t cell_fall fall delay 1e9 \
            $t rise_transition rise slew 1e9 $t fall_transition fall slew 1e9 \
            $p rise_power rise energy 1e15 $p fall_power fall energy 1e15] {
        set v [table_of $group $name]
        for {set it 0} {$it < 4} {incr it} {
            for {set il 0} {$il < 4} {incr il} {
                if {[lindex $v $it $il] != [measured $it $il $edge $key $scale]} { lappend bad "$name $it $il" }
            }
        }
    }
    set bad
} -result {}

test liberty-1.2 {one point: the fall delay at 100 ns and 35 fF, 1.321e-06 s in the record, is 1321 in cell_fall} -body {
    lindex [table_of [timing_of [parsed_cell [liberty::read_record $record]]] cell_fall] 0 2
} -result 1321

test liberty-1.3 {index_1 is the record's transitions in ns, index_2 its loads in fF} -body {
    set tab [lindex [liberty::children [timing_of [parsed_cell [liberty::read_record $record]]] cell_rise] 0]
    list [liberty::attr $tab index_1] [liberty::attr $tab index_2]
} -result {{{100, 500, 2500, 12500}} {{5, 15, 35, 80}}}

test liberty-1.4 {leakage in pW per state, the cell's the mean; capacitance in fF} -body {
    set cell [parsed_cell [liberty::read_record $record]]
    set a [lindex [liberty::children $cell pin A] 0]
    list [liberty::attr $cell cell_leakage_power] \
         [lmap g [liberty::children $cell leakage_power] { list [liberty::attr $g when] [liberty::attr $g value] }] \
         [liberty::attr $a capacitance] [liberty::attr $a rise_capacitance] [liberty::attr $a fall_capacitance]
} -result {0.995 {{!A 0.65} {A 1.34}} 5.27 5.29 5.25}

test liberty-1.5 {sense, function and related pin come from the record} -body {
    set cell [parsed_cell [liberty::read_record $record]]
    set y [lindex [liberty::children $cell pin Y] 0]
    list [liberty::attr $y function] [liberty::attr [timing_of $cell] timing_sense] [liberty::attr [timing_of $cell] related_pin]
} -result {!A negative_unate A}

test liberty-2.1 {a record without one table point fails} -body {
    liberty::read_record [record_with m1.tsv {^arc\tA\tY\tnegative_unate\t3\t3\tfall\t.*$} ""]
} -returnCodes error -match glob -result {*lacks fall at point 3 3*}

test liberty-2.2 {a garbled delay fails} -body {
    liberty::read_record [record_with m2.tsv {^(arc\tA\tY\tnegative_unate\t1\t1\trise\t)\S+} {\1 1.2e-0x6}]
} -returnCodes error -match glob -result {*not a number*}

test liberty-2.3 {a record without the capacitance fails} -body {
    liberty::read_record [record_with m3.tsv {^capacitance\t.*$} ""]
} -returnCodes error -match glob -result {*has no capacitance*}

test liberty-2.4 {a record missing one leakage state fails} -body {
    liberty::read_record [record_with m4.tsv {^leakage\tA\t.*$} ""]
} -returnCodes error -match glob -result {*1 leakage states, want 2*}

test liberty-2.5 {an unknown line fails} -body {
    liberty::read_record [record_with m5.tsv {^seconds\t.*$} "second\t11.9"]
} -returnCodes error -match glob -result {*unknown line*}

test liberty-2.6 {a transition of zero fails} -body {
    liberty::read_record [record_with m6.tsv {^(arc\tA\tY\tnegative_unate\t0\t0\trise\t\S+\t)\S+} {\10}]
} -returnCodes error -match glob -result {*transition 0 s is not positive*}

test liberty-2.7 {a missing record fails} -body {
    liberty::read_record [file join $tmp none.tsv]
} -returnCodes error -match glob -result {*cannot read*}

test liberty-2.8 {an arc line with a field too few fails} -body {
    liberty::read_record [record_with m8.tsv {^(arc\tA\tY\tnegative_unate\t2\t2\trise\t\S+\t\S+)\t\S+$} {\1}]
} -returnCodes error -match glob -result {*garbled arc line*}

# --- the library: header, area, assembly ---

proc fragdir {text} {
    set d [file join $::tmp frag]
    file mkdir $d
    set f [open [file join $d pts_inv_std.lib] w]; puts -nonewline $f $text; close $f
    return $d
}
proc lefdir {text} {
    set d [file join $::tmp lef]
    file mkdir $d
    set f [open [file join $d pts_inv_std.lef] w]; puts -nonewline $f $text; close $f
    return $d
}
proc lef_fixture {} { set f [open [file join $::cases liberty_inv.lef]]; set t [read $f]; close $f; return $t }
proc lib {{frag ""} {lef ""}} {
    if {$frag eq ""} { set frag [liberty::cell_group [liberty::read_record $::record]] }
    if {$lef eq ""} { set lef [lef_fixture] }
    liberty::library tt pts_inv_std [fragdir $frag] [lefdir $lef] "tclsh char/liberty.tcl tt"
}

test liberty-3.1 {the area is the LEF's SIZE: 1.38 um x 6.9 um} -body {
    liberty::attr [lindex [liberty::children [liberty::parse [lib]] cell pts_inv_std] 0] area
} -result 9.522

test liberty-3.2 {the header: units, nominal conditions from the locked corner, thresholds, supplies} -body {
    set l [liberty::parse [lib]]
    list [liberty::attr $l time_unit] [liberty::attr $l capacitive_load_unit] [liberty::attr $l leakage_power_unit] \
         [liberty::attr $l nom_voltage] [liberty::attr $l nom_temperature] \
         [liberty::attr $l input_threshold_pct_rise] [liberty::attr $l slew_lower_threshold_pct_fall] [liberty::attr $l slew_upper_threshold_pct_rise] \
         [lmap a [dict get $l attrs] { if {[lindex $a 0] eq "voltage_map"} { lindex $a 1 } else continue }]
} -result {1ns {1 ff} 1pW 0.3 25 50 20 80 {{VDD 0.3} {VSS 0}}}

test liberty-3.3 {the header names the command that generated it} -body {
    regexp {Generated by: tclsh char/liberty.tcl tt } [lib]
} -result 1

test liberty-3.4 {the templates carry the corner's grid} -body {
    set l [liberty::parse [lib]]
    set t [lindex [liberty::children $l lu_table_template pts_delay] 0]
    list [liberty::attr $t variable_1] [liberty::attr $t index_1]
} -result {input_net_transition {{100, 500, 2500, 12500}}}

test liberty-3.5 {a LEF without SIZE fails} -body {
    lib "" [string map {"SIZE 1.380 BY 6.900 ;" ""} [lef_fixture]]
} -returnCodes error -match glob -result {*has no SIZE*}

test liberty-3.6 {a LEF of another cell fails} -body {
    lib "" [string map {pts_inv_std pts_inv_opt} [lef_fixture]]
} -returnCodes error -match glob -result {*no MACRO pts_inv_std*}

test liberty-3.7 {a fragment of another cell fails} -body {
    lib [string map {"cell (pts_inv_std)" "cell (pts_inv_opt)"} [liberty::cell_group [liberty::read_record $record]]]
} -returnCodes error -match glob -result {*does not start with the cell group*}

test liberty-3.8 {a fragment cut short fails} -body {
    set g [liberty::cell_group [liberty::read_record $record]]
    lib [string range $g 0 [expr {[string length $g] / 2}]]
} -returnCodes error -match glob -result {*cut short*}

test liberty-3.9 {a fragment with one brace too few fails} -body {
    set g [liberty::cell_group [liberty::read_record $record]]
    lib [string map {"    related_pg_pin : VDD;\n  \}" "    related_pg_pin : VDD;\n"} $g]
} -returnCodes error -match glob -result {*not closed*}

test liberty-3.10 {a missing fragment fails} -body {
    liberty::library tt pts_nand2_en [file join $tmp frag] [file join $tmp lef] x
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
