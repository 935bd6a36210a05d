package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root magic lib kitrow.tcl]

# The garbled .mag files are written under build, never in the tree.
# tcltest skips the command line once a suite sets an option itself, so the arguments (-verbose
# from tests/all.tcl) are passed on with -tmpdir.
set scratch [file join $root build tests ring_hd]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

set inverter [::pts::kitrow::read_mag [::pts::kitrow::mag_path sky130_fd_sc_hd__inv_1]]
set tap [::pts::kitrow::read_mag [::pts::kitrow::mag_path sky130_fd_sc_hd__tapvpwrvgnd_1]]
set nand_y {1.265 3.615 1.495 4.995}
set nand_a {2.185 3.615 2.415 4.995}
set buffer_a {19.275 3.615 19.505 4.995}

proc with {cell path value} {
    dict set cell {*}$path $value
    return $cell
}

proc kit_plan {{count 18} {margins {0 0}} {inverter ""} {tap ""}} {
    if {$inverter eq ""} { set inverter $::inverter }
    if {$tap eq ""} { set tap $::tap }
    return [::pts::kitrow::plan 2.76 $count $inverter $tap $margins]
}

proc cell_entry {plan name} {
    foreach entry [dict get $plan cells] {
        if {[lindex $entry 1] eq $name} { return $entry }
    }
    error "no cell $name in the plan"
}

proc mag_fixture {name text} {
    return [makeFile $text $name.mag]
}

# KIT CELLS

test read-inverter "the kit inverter is 1.38 by 2.72 um with its pin spots and rails" -body {
    list [dict get $inverter name] [dict get $inverter width] [dict get $inverter height] \
         [::pts::kitrow::pin_spot $inverter A] [::pts::kitrow::pin_spot $inverter Y] [dict get $inverter rails VPWR]
} -result {sky130_fd_sc_hd__inv_1 1.38 2.72 {0.36 1.105 0.53 1.275} {0.82 1.105 0.99 1.275} {0.0 2.48 1.38 2.96}}

test read-tap "the kit tap is one pitch wide with both rails" -body {
    list [dict get $tap width] [dict get $tap height] [dict get $tap rails VGND]
} -result {0.46 2.72 {0.0 -0.24 0.46 0.24}}

test read-missing "a missing .mag is an error" -body {
    ::pts::kitrow::read_mag [file join [temporaryDirectory] no_such_cell.mag]
} -returnCodes error -match glob -result "pts::kitrow: cannot read *"

test read-not-mag "a file that is no sky130A .mag is an error" -body {
    ::pts::kitrow::read_mag [mag_fixture not_mag "VERSION 5.7 ;\nMACRO x\n"]
} -returnCodes error -match glob -result "*is not a sky130A .mag"

test read-no-bbox "a .mag without FIXED_BBOX is an error" -body {
    ::pts::kitrow::read_mag [mag_fixture no_bbox "magic\ntech sky130A\nmagscale 1 2\n<< nwell >>\nrect 0 0 10 10\n<< end >>\n"]
} -returnCodes error -match glob -result "*has no FIXED_BBOX"

test read-no-rail "a .mag without a VPWR rail is an error" -body {
    ::pts::kitrow::read_mag [mag_fixture no_rail [join {
        magic {tech sky130A} {magscale 1 2} {<< nwell >>} {rect -38 261 130 582}
        {<< labels >>} {rlabel metal1 s 0 -48 92 48 1 VGND} {port 1 nsew ground bidirectional abutment}
        {<< properties >>} {string FIXED_BBOX 0 0 92 544} {<< end >>}
    } \n]]
} -returnCodes error -match glob -result "*has no VPWR rail"

test pin-spot-order "the lowest label box is the pin spot, in either order" -body {
    set low {0.82 1.105 0.99 1.275}
    set high {0.82 1.445 0.99 1.615}
    list [::pts::kitrow::pin_spot [with $inverter {pins Y} [list $high $low]] Y] \
         [::pts::kitrow::pin_spot [with $inverter {pins Y} [list $low $high]] Y]
} -result {{0.82 1.105 0.99 1.275} {0.82 1.105 0.99 1.275}}

test bbox-order "bbox takes the least and greatest edges, in either order" -body {
    list [::pts::kitrow::bbox {{0 1 2 3} {-1 2 4 2.5}}] [::pts::kitrow::bbox {{-1 2 4 2.5} {0 1 2 3}}]
} -result {{-1 1 4 3} {-1 1 4 3}}

# ROWS

test plan-x "the rows start two pitches past the NAND2 and the divider four pitches past them" -body {
    set plan [kit_plan]
    lmap key {start end right} { dict get $plan $key }
} -result {3.68 17.02 18.86}

test plan-y "the lower row's VGND lies on the VSS strap and the upper row's VPWR on the VDD strap" -body {
    set plan [kit_plan]
    list [dict get $plan lower_y] [dict get $plan upper_y] [dict get $plan vss_strap] [dict get $plan vdd_strap]
} -result {0.24 3.94 {2.76 0 18.86 0.48} {2.76 6.42 17.94 6.90}}

test plan-stages "x1 to x9 run right along the upper row, x10 to x18 back along the lower one, mirrored" -body {
    set plan [kit_plan]
    lmap name {x1 x9 x10 x18} { lrange [cell_entry $plan $name] 2 4 }
} -result {{4.14 3.94 0} {15.18 3.94 0} {15.18 0.24 1} {4.14 0.24 1}}

test plan-taps "each row has a tap at both ends" -body {
    set plan [kit_plan]
    lmap name {tap_upper_0 tap_upper_1 tap_lower_0 tap_lower_1} { lrange [cell_entry $plan $name] 2 3 }
} -result {{3.68 3.94} {16.56 3.94} {3.68 0.24} {16.56 0.24}}

test plan-joins "the inner rails leave to opposite sides onto their strips" -body {
    set plan [kit_plan]
    lmap key {vss_strip vgnd_run vdd_strip vpwr_run bridge} { dict get $plan $key }
} -result {{2.76 0 3.22 4.18} {2.76 3.7 3.68 4.18} {17.48 2.72 17.94 6.90} {17.02 2.72 17.94 3.2} {2.76 5.245 3.68 6.85}}

test plan-odd "an odd count does not fill two rows" -body {
    kit_plan 17
} -returnCodes error -result "pts::kitrow: 17 inverters do not fill two rows"

test plan-none "no inverters is an error" -body {
    kit_plan 0
} -returnCodes error -result "pts::kitrow: 0 inverters do not fill two rows"

test plan-wide-rail "a kit rail wider than the strap is an error" -body {
    kit_plan 18 {0 0} [with $inverter {rails VPWR} {0.0 2.465 1.38 2.975}]
} -returnCodes error -result "pts::kitrow: the kit's VPWR rail, 0.51 um, is wider than the 0.48 um strap"

test plan-rail-off "a kit rail off its row edge is an error" -body {
    kit_plan 18 {0 0} [with $inverter {rails VGND} {0.0 -0.2 1.38 0.24}]
} -returnCodes error -result "pts::kitrow: the kit's VGND rail is not centred on its row edge"

test plan-height "a tap of another height is an error" -body {
    kit_plan 18 {0 0} $inverter [with $tap height 3.33]
} -returnCodes error -result "pts::kitrow: the tap and the inverter differ in height"

test plan-pitch "a kit cell off the finger pitch is an error" -body {
    kit_plan 18 {0 0} [with $inverter width 1.4]
} -returnCodes error -result "pts::kitrow: a kit cell 1.4 um wide is off the 0.46 um pitch"

# NWELL GAP

test gap-past "the divider moves to four pitches once its nwell stands under 1.38 - 0.19 - 1.27 um inside" -body {
    list [dict get [kit_plan 18 {0 0.08}] right] [dict get [kit_plan 18 {0 0.07}] right]
} -result {18.4 18.86}

test gap-bridge "the nwell bridge reaches into a left slice whose nwell stands inside its edge" -body {
    lindex [dict get [kit_plan 18 {0.2 0}] bridge] 0
} -result 2.56

# TAPS

test reach-built "the farthest diffusion of the built rows is 6.30 um from a tap" -body {
    dict get [kit_plan] reach
} -result 6.30

test reach-limit "18 inverters a row stay within 13 um, 19 are past it" -body {
    list [dict get [kit_plan 36] reach] [catch {kit_plan 38} message] $message
} -result {12.23 1 {pts::kitrow: a kit diffusion lies 13.20 um from its row's nearest tap, over 13.0 um}}

test reach-tight "a reach just under the built distance is an error" -body {
    set old $::pts::kitrow::tap_reach
    set ::pts::kitrow::tap_reach 6.29
    set code [catch {kit_plan} message]
    set ::pts::kitrow::tap_reach $old
    list $code $message
} -result {1 {pts::kitrow: a kit diffusion lies 6.30 um from its row's nearest tap, over 6.29 um}}

test reach-nearest "the nearest of two unequally distant taps counts, in either order" -body {
    set near {tap near 0 0 0}
    set far {tap far 20 0 0}
    set stage {inverter x1 5 0 0}
    lmap cells [list [list $near $far $stage] [list $far $near $stage]] {
        ::pts::kitrow::tap_distance [dict create cells $cells] $inverter $tap
    }
} -result {5.70 5.70}

test reach-no-tap "a row without a tap is an error" -body {
    ::pts::kitrow::tap_distance [dict create cells {{tap t 0 0 0} {inverter x1 5 3.94 0}}] $inverter $tap
} -returnCodes error -result "pts::kitrow: the row of x1 has no tap"

# ROUTES

test jumpers-built "16 jumpers join the stages within the rows, none across the turn" -body {
    set jumpers [::pts::kitrow::jumpers [kit_plan] $inverter]
    list [llength $jumpers] [lsearch -exact -index 0 $jumpers r9] [lindex $jumpers 0 1] [lindex $jumpers end 1]
} -result {16 -1 {4.93 4.985 6.08 5.275} {4.96 1.285 6.11 1.575}}

test jumpers-spacing "jumpers 0.14 um apart pass and 0.135 um apart fail" -body {
    set at_limit [with $inverter {pins A} {{0.45 1.105 0.62 1.275}}]
    set past [with $inverter {pins A} {{0.455 1.105 0.625 1.275}}]
    list [llength [::pts::kitrow::jumpers [kit_plan 18 {0 0} $at_limit] $at_limit]] \
         [catch {::pts::kitrow::jumpers [kit_plan 18 {0 0} $past] $past} message] $message
} -result {16 1 {pts::kitrow: the jumper of r16 is within m1.2 of its neighbour}}

test turn "r9 drops in met2 from x9's Y to x10's A" -body {
    set turn [::pts::kitrow::turn [kit_plan] $inverter]
    list [dict get $turn net] [dict get $turn metal2]
} -result {r9 {{16.015 1.43 16.185 5.13}}}

test ends-spine "the return spine runs m2.2 under the turn's lower landing, from the NAND2's A to the tap buffer's A" -body {
    set ends [::pts::kitrow::ends [kit_plan] $inverter $nand_y $nand_a $buffer_a]
    list [dict get $ends spine_y] [lindex [dict get $ends metal2] end]
} -result {1.06 {2.23 0.99 19.46 1.13}}

test ends-entry "r0 leaves the NAND2's Y at the top of its strip" -body {
    set ends [::pts::kitrow::ends [kit_plan] $inverter $nand_y $nand_a $buffer_a]
    lindex [dict get $ends metal2] 0
} -result {1.38 4.765 4.585 4.905}

test ends-short-pin "a pin strip too short for a via1 is an error" -body {
    ::pts::kitrow::ends [kit_plan] $inverter $nand_y {2.185 3.615 2.415 3.9} $buffer_a
} -returnCodes error -result "pts::kitrow: a pin strip is too short for a via1"

test ends-outside "a tap buffer left of the last stage is an error" -body {
    ::pts::kitrow::ends [kit_plan] $inverter $nand_y $nand_a {3.0 3.615 3.23 4.995}
} -returnCodes error -result "pts::kitrow: the last stage is not between the NAND2 and the buffer"

cleanupTests
