package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root char liberty.tcl]
set scratch [file join $root build tests liberty]
file mkdir $scratch
set cases [file join $root tests cases]
set record [file join $cases liberty_inv_tt.tsv]

proc write {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
proc record_text {} { read_text $::record }
# copy of the fixture record with one line changed
proc record_with {name pattern replacement} {
    set text [record_text]
    if {![regsub -line -- $pattern $text $replacement text]} { error "test: pattern $pattern matched nothing" }
    return [write $name $text]
}
# cell group of a record, parsed inside a library
proc parsed_cell {record} {
    set library [liberty::parse "library (x) \{\n[liberty::cell_group $record]\}\n"]
    lindex [liberty::children $library cell] 0
}
proc timing_of {cell} { lindex [liberty::children [lindex [liberty::children $cell pin Y] 0] timing] 0 }
proc power_of {cell} { lindex [liberty::children [lindex [liberty::children $cell pin Y] 0] internal_power] 0 }
proc table_of {group name} { liberty::values [lindex [liberty::children $group $name] 0] }
# the fixture's figure at a point, in the table's unit
proc measured {it il edge key scale} {
    foreach line [split [record_text] \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "arc" && [lindex $fields 4] == $it && [lindex $fields 5] == $il && [lindex $fields 6] eq $edge} {
            return [format %.5g [expr {[lindex $fields [dict get {delay 7 slew 8 energy 9} $key]] * $scale}]]
        }
    }
    error "test: no $it $il $edge in the fixture"
}

# CELL GROUP

test liberty-1.1 {every measured delay, transition and energy is the value written at its place} -body {
    set cell [parsed_cell [liberty::read_record $record]]
    set timing [timing_of $cell]
    set power [power_of $cell]
    set bad {}
    foreach {group name edge key scale} [list $timing cell_rise rise delay 1e9 $timing cell_fall fall delay 1e9 \
            $timing rise_transition rise slew 1e9 $timing fall_transition fall slew 1e9 \
            $power rise_power rise energy 1e15 $power fall_power fall energy 1e15] {
        set values [table_of $group $name]
        for {set it 0} {$it < 4} {incr it} {
            for {set il 0} {$il < 4} {incr il} {
                if {[lindex $values $it $il] != [measured $it $il $edge $key $scale]} { lappend bad "$name $it $il" }
            }
        }
    }
    set bad
} -result {}

test liberty-1.2 {one point: the fall delay at 100 ns and 35 fF, 1.321e-06 s in the record, is 1321 in cell_fall} -body {
    lindex [table_of [timing_of [parsed_cell [liberty::read_record $record]]] cell_fall] 0 2
} -result 1321

test liberty-1.3 {index_1 is the record's transitions in ns, index_2 its loads in fF} -body {
    set table [lindex [liberty::children [timing_of [parsed_cell [liberty::read_record $record]]] cell_rise] 0]
    list [liberty::attr $table index_1] [liberty::attr $table index_2]
} -result {{{100, 500, 2500, 12500}} {{5, 15, 35, 80}}}

test liberty-1.4 {leakage in pW per state, the cell's the mean; capacitance in fF} -body {
    set cell [parsed_cell [liberty::read_record $record]]
    set pin [lindex [liberty::children $cell pin A] 0]
    list [liberty::attr $cell cell_leakage_power] \
         [lmap group [liberty::children $cell leakage_power] { list [liberty::attr $group when] [liberty::attr $group value] }] \
         [liberty::attr $pin capacitance] [liberty::attr $pin rise_capacitance] [liberty::attr $pin fall_capacitance]
} -result {0.995 {{!A 0.65} {A 1.34}} 5.27 5.29 5.25}

test liberty-1.5 {sense, function and related pins come from the record; the arc is combinational} -body {
    set cell [parsed_cell [liberty::read_record $record]]
    set output [lindex [liberty::children $cell pin Y] 0]
    list [liberty::attr $output function] [liberty::attr [timing_of $cell] timing_sense] [liberty::attr [timing_of $cell] timing_type] \
        [liberty::attr [timing_of $cell] related_pin] [liberty::attr [power_of $cell] related_pin]
} -result {!A negative_unate combinational A A}

test liberty-1.6 {supplies: VDD and VSS as pg pins, the related pins of both pins, max_capacitance the largest load} -body {
    set cell [parsed_cell [liberty::read_record $record]]
    set input [lindex [liberty::children $cell pin A] 0]
    set output [lindex [liberty::children $cell pin Y] 0]
    list [lmap group [liberty::children $cell pg_pin] { list [dict get $group args] [liberty::attr $group pg_type] }] \
        [lmap pin [list $input $output] { list [liberty::attr $pin direction] [liberty::attr $pin related_power_pin] [liberty::attr $pin related_ground_pin] }] \
        [liberty::attr $output max_capacitance] [liberty::attr [lindex [liberty::children $cell leakage_power] 0] related_pg_pin]
} -result {{{VDD primary_power} {VSS primary_ground}} {{input VDD VSS} {output VDD VSS}} 80 VDD}

test liberty-1.7 {an output without an arc fails} -body {
    liberty::cell_group [liberty::read_record [record_with no_arc.tsv {^outputs\t.*$} "outputs\tY Z\nfunction\tZ\tA\nmax_capacitance\tZ\t8e-14"]]
} -returnCodes error -match glob -result {*output Z has no arc}

test liberty-1.8 {the cell group up to the output's first arc, as written} -body {
    set group [liberty::cell_group [liberty::read_record $record]]
    string range $group 0 [expr {[string first "    timing" $group] - 1}]
} -result "cell (pts_inv_std) \{
  cell_leakage_power : 0.995;
  leakage_power () \{
    when : \"!A\";
    value : 0.65;
    related_pg_pin : VDD;
  \}
  leakage_power () \{
    when : \"A\";
    value : 1.34;
    related_pg_pin : VDD;
  \}
  pg_pin (VDD) \{
    pg_type : primary_power;
    voltage_name : \"VDD\";
  \}
  pg_pin (VSS) \{
    pg_type : primary_ground;
    voltage_name : \"VSS\";
  \}
  pin (A) \{
    direction : input;
    related_power_pin : VDD;
    related_ground_pin : VSS;
    capacitance : 5.27;
    rise_capacitance : 5.29;
    fall_capacitance : 5.25;
    max_transition : 12500;
  \}
  pin (Y) \{
    direction : output;
    function : \"!A\";
    related_power_pin : VDD;
    related_ground_pin : VSS;
    max_capacitance : 80;
"

# RECORD

test liberty-2.1 {a record without one table point fails} -body {
    liberty::read_record [record_with m1.tsv {^arc\tA\tY\tnegative_unate\t3\t3\tfall\t.*$} ""]
} -returnCodes error -match glob -result {*lacks fall at point 3 3*}

test liberty-2.2 {a garbled delay fails} -body {
    liberty::read_record [record_with m2.tsv {^(arc\tA\tY\tnegative_unate\t1\t1\trise\t)\S+} {\1 1.2e-0x6}]
} -returnCodes error -match glob -result {*not a number*}

test liberty-2.17 {a delay, vdd or capacitance of nan or inf fails, naming the figure} -body {
    set results {}
    foreach {name pattern replacement} {
        nan_delay {^(arc\tA\tY\tnegative_unate\t1\t1\trise\t)\S+} {\1nan}
        inf_vdd {^vdd\t.*$} "vdd\tinf"
        nan_capacitance {^(capacitance\tA\t)\S+} {\1NaN}
    } {
        catch {liberty::read_record [record_with $name.tsv $pattern $replacement]} message
        lappend results $message
    }
    set results
} -match glob -result {{*nan_delay.tsv line 26: arc figure is not a number: 'nan'} {*inf_vdd.tsv line 4: vdd is not a number: 'inf'} {*nan_capacitance.tsv line 12: capacitance is not a number: 'NaN'}}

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
    liberty::read_record [file join $scratch none.tsv]
} -returnCodes error -match glob -result {*cannot read*}

test liberty-2.8 {an arc line with a field too few fails} -body {
    liberty::read_record [record_with m8.tsv {^(arc\tA\tY\tnegative_unate\t2\t2\trise\t\S+\t\S+)\t\S+$} {\1}]
} -returnCodes error -match glob -result {*garbled arc line*}

test liberty-2.9 {a transition just above zero passes} -body {
    dict get [liberty::read_record [record_with m9.tsv {^(arc\tA\tY\tnegative_unate\t0\t0\trise\t\S+\t)\S+} {\11e-21}]] arcs {A Y} grid 0 0 rise slew
} -result 1e-21

test liberty-2.10 {a garbled sense fails} -body {
    liberty::read_record [record_with m10.tsv {^(arc\tA\tY\t)negative_unate(\t1\t2\t)} {\1negative\2}]
} -returnCodes error -match glob -result {*garbled sense negative}

test liberty-2.11 {a garbled edge fails} -body {
    liberty::read_record [record_with m11.tsv {^(arc\tA\tY\tnegative_unate\t1\t2\t)rise} {\1up}]
} -returnCodes error -match glob -result {*garbled edge up}

test liberty-2.12 {a garbled index fails} -body {
    liberty::read_record [record_with m12.tsv {^(arc\tA\tY\tnegative_unate\t)1(\t2\trise)} {\1-1\2}]
} -returnCodes error -match glob -result {*garbled index}

test liberty-2.13 {a record without vdd fails} -body {
    liberty::read_record [record_with m13.tsv {^vdd\t.*$} ""]
} -returnCodes error -match glob -result {*has no vdd}

test liberty-2.14 {a garbled vdd fails} -body {
    liberty::read_record [record_with m14.tsv {^vdd\t.*$} "vdd\t0.3V"]
} -returnCodes error -match glob -result {*vdd is not a number: '0.3V'}

test liberty-2.15 {an output without a function fails} -body {
    liberty::read_record [record_with m15.tsv {^outputs\t.*$} "outputs\tY Z"]
} -returnCodes error -match glob -result {*output Z has no function}

test liberty-2.16 {an empty list of loads fails} -body {
    liberty::read_record [record_with m16.tsv {^loads\t.*$} "loads\t"]
} -returnCodes error -match glob -result {*garbled loads}

# LIBRARY

proc fragments {text {cell pts_inv_std}} {
    set folder [file join $::scratch fragments]
    file mkdir $folder
    set handle [open [file join $folder $cell.lib] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}
proc lefs {text {cell pts_inv_std}} {
    set folder [file join $::scratch lef]
    file mkdir $folder
    set handle [open [file join $folder $cell.lef] w]
    puts -nonewline $handle $text
    close $handle
    return $folder
}
proc lef_fixture {} { read_text [file join $::cases liberty_inv.lef] }
proc lib {{fragment ""} {lef ""}} {
    if {$fragment eq ""} { set fragment [liberty::cell_group [liberty::read_record $::record]] }
    if {$lef eq ""} { set lef [lef_fixture] }
    liberty::library tt pts_inv_std [fragments $fragment] [lefs $lef] "tclsh char/liberty.tcl tt"
}

test liberty-3.1 {the area is the LEF's SIZE, 1.38 um x 6.9 um, placed first in the indented cell group} -body {
    set text [lib]
    list [liberty::attr [lindex [liberty::children [liberty::parse $text] cell pts_inv_std] 0] area] \
        [expr {[string first "\n  \}\n  cell (pts_inv_std) \{\n    area : 9.522;\n    cell_leakage_power : 0.995;\n" $text] > 0}] \
        [expr {[string range $text end-5 end] eq "  \}\n\}\n"}]
} -result {9.522 1 1}

test liberty-3.2 {the header: units, nominal conditions from the locked corner, thresholds, supplies} -body {
    set library [liberty::parse [lib]]
    list [liberty::attr $library time_unit] [liberty::attr $library capacitive_load_unit] [liberty::attr $library leakage_power_unit] \
         [liberty::attr $library nom_voltage] [liberty::attr $library nom_temperature] \
         [liberty::attr $library input_threshold_pct_rise] [liberty::attr $library slew_lower_threshold_pct_fall] [liberty::attr $library slew_upper_threshold_pct_rise] \
         [lmap attribute [dict get $library attrs] { if {[lindex $attribute 0] eq "voltage_map"} { lindex $attribute 1 } else continue }]
} -result {1ns {1 ff} 1pW 0.3 25 50 20 80 {{VDD 0.3} {VSS 0}}}

test liberty-3.3 {the header names the command that generated it} -body {
    regexp {Generated by: tclsh char/liberty.tcl tt } [lib]
} -result 1

test liberty-3.4 {the templates carry the corner's grid} -body {
    set library [liberty::parse [lib]]
    set delay [lindex [liberty::children $library lu_table_template pts_delay] 0]
    set energy [lindex [liberty::children $library power_lut_template pts_energy] 0]
    lmap template [list $delay $energy] { lmap name {variable_1 variable_2 index_1 index_2} { liberty::attr $template $name } }
} -result {{input_net_transition total_output_net_capacitance {{100, 500, 2500, 12500}} {{5, 15, 35, 80}}} {input_transition_time total_output_net_capacitance {{100, 500, 2500, 12500}} {{5, 15, 35, 80}}}}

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
    set group [liberty::cell_group [liberty::read_record $record]]
    lib [string range $group 0 [expr {[string length $group] / 2}]]
} -returnCodes error -match glob -result {*cut short*}

test liberty-3.9 {a fragment with one brace too few fails} -body {
    set group [liberty::cell_group [liberty::read_record $record]]
    lib [string map {"    related_pg_pin : VDD;\n  \}" "    related_pg_pin : VDD;\n"} $group]
} -returnCodes error -match glob -result {*not closed*}

test liberty-3.10 {a missing fragment fails} -body {
    liberty::library tt pts_nand2_en [file join $scratch fragments] [file join $scratch lef] x
} -returnCodes error -match glob -result {*cannot read*}

test liberty-3.11 {the operating conditions of the ss corner: name, voltage and temperature} -body {
    set library [liberty::parse [liberty::library ss {} [file join $scratch fragments] [file join $scratch lef] x]]
    set conditions [lindex [liberty::children $library operating_conditions] 0]
    list [dict get $conditions args] [liberty::attr $conditions voltage] [liberty::attr $conditions temperature] \
        [liberty::attr $library default_operating_conditions] [lindex [liberty::attr [lindex [liberty::children $library lu_table_template] 0] index_1] 0]
} -result {ss_025C_0v30 0.3 25 ss_025C_0v30 {320, 1600, 8000, 40000}}

test liberty-3.12 {the header states the Verilog point counted from 1, row then column} -setup {
    set saved $liberty::verilog_point
    set liberty::verilog_point {1 2}
} -body {
    regexp -inline {Verilog specify delays are the entries at [^.]*\.} [liberty::header tt x]
} -cleanup {
    set liberty::verilog_point $saved
} -result {{Verilog specify delays are the entries at index_1 number 2, index_2 number 3.}}

test liberty-3.13 {a LEF of zero width fails} -body {
    lib "" [string map {"SIZE 1.380 BY" "SIZE 0 BY"} [lef_fixture]]
} -returnCodes error -match glob -result {*has SIZE 0 BY 6.900}

test liberty-3.14 {a garbled LEF height fails} -body {
    lib "" [string map {"BY 6.900" "BY 6.9x"} [lef_fixture]]
} -returnCodes error -match glob -result {*SIZE height is not a number*}

test liberty-3.15 {two cells are placed in the order given, each with its own area} -body {
    set group [liberty::cell_group [liberty::read_record $record]]
    fragments $group
    fragments [string map {pts_inv_std pts_inv_wide} $group] pts_inv_wide
    lefs [lef_fixture]
    set folder [lefs [string map {pts_inv_std pts_inv_wide "SIZE 1.380" "SIZE 2.760"} [lef_fixture]] pts_inv_wide]
    set library [liberty::parse [liberty::library tt {pts_inv_wide pts_inv_std} [file join $scratch fragments] $folder x]]
    lmap cell [liberty::children $library cell] { list [dict get $cell args] [liberty::attr $cell area] }
} -result {{pts_inv_wide 19.044} {pts_inv_std 9.522}}

# READER

test liberty-4.1 {an attribute without ';' fails} -body {
    liberty::parse "library (x) \{\n  time_unit : \"1ns\"\n\}\n"
} -returnCodes error -match glob -result {*attribute time_unit lacks ';'}

test liberty-4.2 {two library groups fail} -body {
    liberty::parse "library (x) \{\n\}\nlibrary (y) \{\n\}\n"
} -returnCodes error -match glob -result {*want one library group}

test liberty-4.3 {a closing brace too many fails} -body {
    liberty::parse "library (x) \{\n\}\n\}\n"
} -returnCodes error -match glob -result {*unbalanced*}

test liberty-4.4 {an unclosed argument list fails} -body {
    liberty::parse "library (x"
} -returnCodes error -match glob -result {*'(' of library is not closed}

test liberty-4.5 {continued values are read as rows of numbers} -body {
    set library [liberty::parse "library (x) \{\n  t () \{\n    values (\"1, 2\", \\\n      \"3, 4.5e-1\");\n  \}\n\}\n"]
    liberty::values [lindex [liberty::children $library t] 0]
} -result {{1 2} {3 4.5e-1}}

# FLOP

set flop_record [file join $cases seq_tff_tt.tsv]
proc flop_cell {} {
    set library [liberty::parse "library (x) \{\n[liberty::seq_cell_group [liberty::read_seq_record $::flop_record]]\}\n"]
    lindex [liberty::children $library cell pts_tff] 0
}
proc flop_with {name pattern replacement} {
    set text [read_text $::flop_record]
    if {![regsub -line -- $pattern $text $replacement text]} { error "test: pattern $pattern matched nothing" }
    return [write $name $text]
}
proc pin_of {cell name} { lindex [liberty::children $cell pin $name] 0 }
# the one timing group of a pin with this type
proc timing_typed {pin type} {
    set found {}
    foreach timing [liberty::children $pin timing] { if {[liberty::attr $timing timing_type] eq $type} { lappend found $timing } }
    if {[llength $found] != 1} { error "test: [llength $found] $type groups" }
    return [lindex $found 0]
}

test liberty-6.1 {the ff group: state IQ and IQN, next state !IQ, clocked on CLK, cleared by RESET; Q is IQ} -body {
    set cell [flop_cell]
    set ff [lindex [liberty::children $cell ff] 0]
    list [dict get $ff args] [liberty::attr $ff next_state] [liberty::attr $ff clocked_on] [liberty::attr $ff clear] \
        [liberty::attr [pin_of $cell Q] function] [liberty::attr [pin_of $cell CLK] clock]
} -result {{IQ IQN} !IQ CLK RESET IQ true}

test liberty-6.2 {timing types and related pins of every group} -body {
    set cell [flop_cell]
    lmap name {CLK RESET Q} {
        lmap timing [liberty::children [pin_of $cell $name] timing] { list $name [liberty::attr $timing related_pin] [liberty::attr $timing timing_type] }
    }
} -result {{{CLK CLK min_pulse_width}} {{RESET CLK recovery_rising} {RESET CLK removal_rising} {RESET RESET min_pulse_width}} {{Q CLK rising_edge} {Q RESET clear}}}

test liberty-6.3 {the clock-to-Q tables hold the record's rise and fall at each point, in ns} -body {
    set timing [timing_typed [pin_of [flop_cell] Q] rising_edge]
    list [table_of $timing cell_rise] [lindex [table_of $timing cell_fall] 2 1] [lindex [table_of $timing rise_transition] 3 0] [lindex [table_of $timing fall_transition] 0 3]
} -result {{{10010 10110 10210 10310} {11010 11110 11210 11310} {12010 12110 12210 12310} {13010 13110 13210 13310}} 12120 2301 2032}

test liberty-6.4 {the clear arc: negative unate (RESET rising makes Q fall), fall tables only} -body {
    set timing [timing_typed [pin_of [flop_cell] Q] clear]
    list [liberty::attr $timing timing_sense] [lmap child [dict get $timing children] { dict get $child type }] \
        [lindex [table_of $timing cell_fall] 1 2] [lindex [table_of $timing fall_transition] 2 1]
} -result {negative_unate {cell_fall fall_transition} 5123 2213}

test liberty-6.5 {each constraint at its place, in ns over the CLK transition} -body {
    set cell [flop_cell]
    set clock [timing_typed [pin_of $cell CLK] min_pulse_width]
    set reset [pin_of $cell RESET]
    list [table_of [timing_typed $reset recovery_rising] fall_constraint] [table_of [timing_typed $reset removal_rising] fall_constraint] \
        [table_of $clock rise_constraint] [table_of $clock fall_constraint] [table_of [timing_typed $reset min_pulse_width] rise_constraint] \
        [liberty::attr [lindex [liberty::children $clock rise_constraint] 0] index_1]
} -result {{{-801 -811 -821 -831}} {{1020 1120 1220 1320}} {{4030 4130 4230 4330}} {{3040 3140 3240 3340}} {{2050 2150 2250 2350}} {{100, 500, 2500, 12500}}}

test liberty-6.6 {recovery and removal have only a fall constraint (RESET falling), the reset pulse only a rise one} -body {
    set reset [pin_of [flop_cell] RESET]
    lmap type {recovery_rising removal_rising min_pulse_width} { lmap child [dict get [timing_typed $reset $type] children] { dict get $child type } }
} -result {fall_constraint fall_constraint rise_constraint}

test liberty-6.7 {leakage per state of Q and the mean; pin capacitances; internal power related to CLK} -body {
    set cell [flop_cell]
    set power [lindex [liberty::children [pin_of $cell Q] internal_power] 0]
    list [liberty::attr $cell cell_leakage_power] \
        [lmap group [liberty::children $cell leakage_power] { list [liberty::attr $group when] [liberty::attr $group value] }] \
        [liberty::attr [pin_of $cell CLK] capacitance] [liberty::attr [pin_of $cell RESET] rise_capacitance] \
        [liberty::attr $power related_pin] [lindex [table_of $power rise_power] 1 1] [lindex [table_of $power fall_power] 3 2]
} -result {4.72 {{!Q 4.61} {Q 4.83}} 2.09 1.42 CLK 3.111 3.322}

test liberty-6.8 {a record without one clear point fails} -body {
    liberty::read_seq_record [flop_with f1.tsv {^arc\tRESET\tQ\tclear\t2\t3\tfall\t.*$} ""]
} -returnCodes error -match glob -result {*clear arc lacks fall at point 2 3*}

test liberty-6.9 {a record without one removal value fails} -body {
    liberty::read_seq_record [flop_with f2.tsv {^constraint\tremoval\t.*\t3\t.*$} ""]
} -returnCodes error -match glob -result {*removal lacks transition 3*}

test liberty-6.10 {a record without the flop line fails} -body {
    liberty::read_seq_record [flop_with f3.tsv {^flop\t.*$} ""]
} -returnCodes error -match glob -result {*has no flop}

test liberty-6.11 {a garbled constraint value fails} -body {
    liberty::read_seq_record [flop_with f4.tsv {^(constraint\trecovery\tRESET\tCLK\tfall\t1\t)\S+} {\1-8.1.1e-07}]
} -returnCodes error -match glob -result {*constraint value is not a number*}

test liberty-6.12 {an unknown constraint kind fails} -body {
    liberty::read_seq_record [flop_with f5.tsv {^constraint\tremoval\t(.*\t0\t)} "constraint\thold\t\\1"]
} -returnCodes error -match glob -result {*garbled constraint kind hold*}

test liberty-6.13 {a clear arc with a rising edge fails} -body {
    liberty::read_seq_record [flop_with f6.tsv {^(arc\tRESET\tQ\tclear\t0\t0\t)fall} {\1rise}]
} -returnCodes error -match glob -result {*garbled edge rise*}

test liberty-6.14 {a missing state of Q fails} -body {
    liberty::read_seq_record [flop_with f7.tsv {^leakage\tQ\t.*$} ""]
} -returnCodes error -match glob -result {*no leakage for state Q}

test liberty-6.15 {the header adds the constraint template only for a flop, with the corner's transitions} -body {
    set plain [liberty::header tt "tclsh char/liberty.tcl tt"]
    set library [liberty::parse "[liberty::header tt {tclsh char/liberty.tcl tt} 1]\}\n"]
    set template [lindex [liberty::children $library lu_table_template pts_constraint] 0]
    list [string first pts_constraint $plain] [liberty::attr $template variable_1] [liberty::attr $template index_1]
} -result {-1 related_pin_transition {{100, 500, 2500, 12500}}}

test liberty-6.16 {a library of the inverter and the flop reads whole, with the template and both areas} -body {
    write pts_tff.lib [liberty::seq_cell_group [liberty::read_seq_record $flop_record]]
    write pts_tff.lef "MACRO pts_tff\n  SIZE 8.28 BY 6.9 ;\nEND pts_tff\n"
    file copy -force [file join $cases liberty_inv.lef] [file join $scratch pts_inv_std.lef]
    write pts_inv_std.lib [liberty::cell_group [liberty::read_record $record]]
    set library [liberty::parse [liberty::library tt {pts_inv_std pts_tff} $scratch $scratch "tclsh char/liberty.tcl tt"]]
    list [llength [liberty::children $library lu_table_template pts_constraint]] \
        [lmap cell [liberty::children $library cell] { liberty::attr $cell area }]
} -result {1 {9.522 57.132}}

# COMMAND LINE

test liberty-5.1 {a missing corner argument fails} -body {
    exec tclsh char/liberty.tcl
} -returnCodes error -result {usage: tclsh char/liberty.tcl CORNER ?STAGE?}

test liberty-5.3 {a stage whose cells are all judged by benches (the rings of stage more) writes no library} -body {
    exec tclsh char/liberty.tcl tt more
} -returnCodes error -result {liberty: stage more has no cell with Liberty}

test liberty-5.4 {an unknown stage fails} -body {
    exec tclsh char/liberty.tcl tt fast
} -returnCodes error -result {cells: stage 'fast' is not all, core, seq or more}

test liberty-5.2 {a file is written whole, with no part file left} -body {
    set path [file join $scratch written out.lib]
    liberty::write_file $path "a\nb\n"
    list [read_text $path] [file exists $path.part]
} -result "{a\nb\n} 0"

cleanupTests
