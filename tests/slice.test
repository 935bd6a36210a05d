package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root magic lib slice.tcl]
source [file join $root tests sizes.tcl]
set doc [file join $root doc slice.md]
set cases [file join $root tests cases slice]
set cell pts_inv_std

# Every case that moves a slice constant puts it back, also when the case fails.
proc with_slice {name value body} {
    set old [set ::pts::slice::$name]
    set ::pts::slice::$name $value
    set code [catch {uplevel 1 $body} result]
    set ::pts::slice::$name $old
    return -code $code $result
}

# STATED NUMBERS AGAINST SLICE.TCL

foreach name {H P strap wn_max wp_max} {
    test doc-$name "doc/slice.md states $name as slice.tcl does" -body {
        set numbers [::pts::sizes::doc_numbers $doc]
        expr {abs([dict get $numbers $name] - [set ::pts::slice::$name]) < 1e-9}
    } -result 1
}

test doc-room "the pfet room stated in doc/slice.md is the one slice.tcl derives" -body {
    set text [::pts::sizes::read_file $doc]
    regexp {leaves ([0-9.]+) um for an unsplit pfet} $text -> room
    expr {abs($room - [dict get [::pts::slice::rows] wp_room]) < 1e-9}
} -result 1

test doc-hmin "the least H stated in doc/slice.md is the one slice.tcl derives" -body {
    regexp {The least H that holds wn_max and wp_max is ([0-9.]+) um} [::pts::sizes::read_file $doc] -> hmin
    expr {abs($hmin - [::pts::slice::height_min]) < 1e-9}
} -result 1

test doc-missing "a missing docs file is an error" -body {
    ::pts::sizes::doc_numbers [file join $cases no_such.md]
} -returnCodes error -match glob -result "sizes: cannot read *"

test doc-no-section "a file without the Stated numbers section is an error" -body {
    ::pts::sizes::doc_numbers [file join $cases no_section.md]
} -returnCodes error -match glob -result "*has no 'Stated numbers' section"

test doc-garbled "a stated number that is no length is an error" -body {
    ::pts::sizes::doc_numbers [file join $cases garbled_value.md]
} -returnCodes error -match glob -result "*'H' is not a length in um*"

test doc-no-H "a section without H is an error, though H stands later in the file" -body {
    ::pts::sizes::doc_numbers [file join $cases missing_H.md]
} -returnCodes error -match glob -result "*states no 'H'"

# STATED NUMBERS AGAINST THE RULES

test check-stated "the stated H, P and strap meet the rules" -body {
    ::pts::slice::check 0.15
} -result 1

test check-P-least "P = 0.46 um is the least pitch the side edge allows" -body {
    with_slice P 0.46 { ::pts::slice::check 0.15 }
} -result 1

test check-P-under "P one grid step under 0.46 um fails" -body {
    with_slice P 0.455 { ::pts::slice::check 0.15 }
} -returnCodes error -match glob -result "*from the side edge*"

test check-P-contacted "the contacted pitch for L = 0.15 um is 0.43 um" -body {
    ::pts::slice::pitch_min 0.15
} -result 0.43

test check-P-long-gate "a gate of L = 0.19 um does not fit P = 0.46 um" -body {
    ::pts::slice::check 0.19
} -returnCodes error -match glob -result "*under the contacted pitch 0.47 um"

test check-H-least "H at its least, 6.775 um, passes" -body {
    with_slice H 6.775 { ::pts::slice::check 0.15 }
} -result 1

test check-H-under "H one grid step under 6.775 um fails" -body {
    with_slice H 6.77 { ::pts::slice::check 0.15 }
} -returnCodes error -result "slice: H = 6.77 um is under 6.775 um"

test check-strap-least "a strap of 0.38 um holds the tap's mcon row" -body {
    with_slice strap 0.38 { ::pts::slice::check 0.15 }
} -result 1

test check-strap-under "a strap of 0.375 um fails" -body {
    with_slice strap 0.375 { ::pts::slice::check 0.15 }
} -returnCodes error -match glob -result "*does not enclose the tap's mcon row"

test rows-pinned "the rows of doc/slice.md" -body {
    set rows [::pts::slice::rows]
    lmap edge {ptap_bot ptap_top nbot_min ntop row_bot row_top nwell_bot pbot ptop_max ntap_bot ntap_top} { dict get $rows $edge }
} -result {0.18 0.35 0.65 4.01 4.22 4.39 4.445 4.625 6.25 6.55 6.72}

test width-inverter "an unsplit inverter is 3 P = 1.38 um wide" -body {
    ::pts::slice::width 1
} -result 1.38

test rule-unknown "an unknown rule is an error, never a default" -body {
    ::pts::rule licon.99
} -returnCodes error -result "pts::rule: no rule named 'licon.99' in rules.tcl"

# LAYOUT SCRIPT

set script [file join $root magic cells $cell.tcl]

test sizes-wn-max "$cell's nfet is the widest unsplit one that doc/slice.md states" -body {
    set nmos [dict get [::pts::sizes::script_sizes $script] nmos]
    set numbers [::pts::sizes::doc_numbers $doc]
    list [dict get $nmos K] [expr {abs([dict get $nmos W] - [dict get $numbers wn_max]) < 1e-9}]
} -result {1 1}

test sizes-wp-room "$cell's pfet fits the slice's room" -body {
    set pmos [dict get [::pts::sizes::script_sizes $script] pmos]
    expr {[dict get $pmos W] <= [dict get [::pts::slice::rows] wp_room]}
} -result 1

# SIZE COMPARISON AND READERS

set nfet {model nfet_01v8_lvt K 1 W 3.36 L 0.15}
test compare-W-wider "a schematic finger wider than the layout's is a difference" -body {
    ::pts::sizes::compare $nfet [list {name M1 model nfet_01v8_lvt W 3.37 L 0.15 nf 1 mult 1}]
} -result "M1 (nfet_01v8_lvt) W = 3.37 um, the layout's finger W = 3.36 um"

test compare-W-narrower "a schematic finger narrower than the layout's is a difference" -body {
    ::pts::sizes::compare $nfet [list {name M1 model nfet_01v8_lvt W 3.35 L 0.15 nf 1 mult 1}]
} -result "M1 (nfet_01v8_lvt) W = 3.35 um, the layout's finger W = 3.36 um"

test compare-L "a different L is a difference" -body {
    ::pts::sizes::compare $nfet [list {name M1 model nfet_01v8_lvt W 3.36 L 0.18 nf 1 mult 1}]
} -result "M1 (nfet_01v8_lvt) L = 0.18 um, the layout's L = 0.15 um"

test compare-fingers-m "K = 8 fingers drawn as m = 8 are equal" -body {
    ::pts::sizes::compare {model nfet_01v8_lvt K 8 W 0.42 L 0.15} \
        [list {name M1 model nfet_01v8_lvt W 0.42 L 0.15 nf 1 mult 8}]
} -result ""

test compare-fingers-devices "K = 2 fingers drawn as 2 devices are equal; 3 are not" -body {
    set instance {name M1 model pfet_01v8 W 0.48 L 0.15 nf 1 mult 1}
    set pfet {model pfet_01v8 K 2 W 0.48 L 0.15}
    list [::pts::sizes::compare $pfet [list $instance $instance]] [::pts::sizes::compare $pfet [list $instance $instance $instance]]
} -result {{} {pfet_01v8: the schematic has 3 fingers, the layout K = 2}}

test compare-nf "a schematic with nf = 2 is refused" -body {
    set sizes [::pts::sizes::script_sizes $script]
    ::pts::sizes::compare [dict get $sizes nmos] [::pts::sizes::schematic_devices [file join $cases nf2.sch]]
} -result "M1 has nf = 2; fingers are devices or m, never nf"

test sch-missing "a missing schematic is an error" -body {
    ::pts::sizes::schematic_devices [file join $cases no_such.sch]
} -returnCodes error -match glob -result "sizes: cannot read *"

test sch-garbled "a file that is no xschem schematic is an error" -body {
    ::pts::sizes::schematic_devices [file join $cases not_xschem.sch]
} -returnCodes error -match glob -result "*is not an xschem schematic"

test sch-no-W "an instance without W is an error" -body {
    ::pts::sizes::schematic_devices [file join $cases no_W.sch]
} -returnCodes error -match glob -result "*instance has no W"

test script-missing "a missing layout script is an error" -body {
    ::pts::sizes::script_sizes [file join $cases no_such.tcl]
} -returnCodes error -match glob -result "sizes: cannot read *"

test script-no-W "a device without W in the layout script is an error" -body {
    ::pts::sizes::script_sizes [file join $cases no_W.tcl]
} -returnCodes error -match glob -result "*'nmos' has no W"

test script-no-pmos "a layout script without its pfet is an error" -body {
    ::pts::sizes::script_sizes [file join $cases no_pmos.tcl]
} -returnCodes error -match glob -result "*sets no 'pmos'"

cleanupTests
