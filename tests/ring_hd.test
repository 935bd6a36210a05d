package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root magic lib kitrow.tcl]
source [file join $root tests needs.tcl]
needs "build/schematic/pts_ring_hd.spice build/extracted/pts_ring_hd.spice" {build/schematic/pts_ring_hd.spice build/extracted/pts_ring_hd.spice}
source [file join $root checks fingers.tcl]
set cases [file join $root tests cases ring_hd]

# The garbled .mag files are written under build, never in the tree.
# tcltest skips the command line once a suite sets an option itself, so the arguments (-verbose
# from tests/all.tcl) are passed on with -tmpdir.
set scratch [file join $root build tests ring_hd]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

set inverter [::pts::kitrow::read_mag [::pts::kitrow::mag_path sky130_fd_sc_hd__inv_1]]
set nand [::pts::kitrow::read_mag [::pts::kitrow::mag_path sky130_fd_sc_hd__nand2_1]]
set tap [::pts::kitrow::read_mag [::pts::kitrow::mag_path sky130_fd_sc_hd__tapvpwrvgnd_1]]
set buffer_a {17.825 3.615 18.055 4.995}

proc with {cell path value} {
    dict set cell {*}$path $value
    return $cell
}

proc kit_plan {{count 18} {right_margin 0} {inverter ""} {enable ""} {tap ""}} {
    if {$inverter eq ""} { set inverter $::inverter }
    if {$enable eq ""} { set enable $::nand }
    if {$tap eq ""} { set tap $::tap }
    return [::pts::kitrow::plan $count $inverter $enable $tap $right_margin]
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

proc kit {{inverter ""} {enable ""}} {
    if {$inverter eq ""} { set inverter $::inverter }
    if {$enable eq ""} { set enable $::nand }
    return [dict create inverter $inverter enable $enable tap $::tap]
}

# RING SUPPLY

# Devices of a flattened netlist against the ring supply. IS_KIT is a command that tells whether a
# device belongs to the kit; the ring's nets are those a kit device's drain, gate or source touches,
# apart from VDD and VSS. Returns the count of kit devices with a channel end or body on VDD, the
# other devices on VDD, and every terminal of another device on a ring net as {name model terminal net}.
proc supply_users {devices is_kit} {
    set ring_nets {}
    foreach device $devices {
        if {![{*}$is_kit $device]} continue
        foreach terminal {drain gate source} {
            set net [dict get $device $terminal]
            if {$net ni {VDD VSS} && $net ni $ring_nets} { lappend ring_nets $net }
        }
    }
    set kit_on_vdd 0
    set others_on_vdd {}
    set others_on_ring {}
    foreach device $devices {
        set on_vdd [expr {"VDD" in [list [dict get $device drain] [dict get $device source] [dict get $device body]]}]
        if {[{*}$is_kit $device]} {
            incr kit_on_vdd $on_vdd
            continue
        }
        if {$on_vdd} { lappend others_on_vdd [dict get $device name] }
        foreach terminal {drain gate source body} {
            set net [dict get $device $terminal]
            if {$net in $ring_nets} { lappend others_on_ring [list [dict get $device name] [dict get $device model] $terminal $net] }
        }
    }
    return [list $kit_on_vdd [lsort $others_on_vdd] [lsort -index 0 $others_on_ring]]
}

# instance names of the cell's calls of kit standard cells
proc kit_calls {subckts cell} {
    set names {}
    foreach card [dict get $subckts $cell cards] {
        if {[dict get $card kind] eq "call" && [dict get $subckts [dict get $card subckt] kit]} { lappend names [dict get $card name] }
    }
    return $names
}

proc in_kit_call {names device} {
    expr {[lindex [split [dict get $device name] /] 0] in $names}
}

# A flat extraction names no cell, so there a kit device is one of the kit cells' models, which no
# library cell uses.
proc of_kit_model {device} {
    expr {[dict get $device model] in {nfet_01v8 pfet_01v8_hvt}}
}

# a schematic netlist flattened with the kit's cells from PDK_ROOT, judged by instance
proc schematic_supply {path cell} {
    set subckts [::fingers::read_netlist $path ""]
    lassign [::fingers::flatten $subckts $cell] devices
    return [supply_users $devices [list in_kit_call [kit_calls $subckts $cell]]]
}

test supply-kit "kit cells alone on VDD, the tap buffer's gate the only other device on a ring net" -body {
    schematic_supply [file join $cases supplies.spice] all_kit
} -result {4 {} {{xb1/XM1 nfet_01v8_lvt gate r2} {xb1/XM2 pfet_01v8 gate r2}}}

test supply-project-enable "the library's NAND2 as the enable is on VDD and drives a ring net" -body {
    lrange [schematic_supply [file join $cases supplies.spice] project_enable] 0 1
} -result {2 {x0/XM1 x0/XM2}}

test supply-buffer "a tap buffer supplied from VDD is on VDD" -body {
    lindex [schematic_supply [file join $cases supplies.spice] buffer_on_vdd] 1
} -result xb1/XM2

test supply-missing "a missing netlist is an error" -body {
    schematic_supply [file join $cases no_such.spice] all_kit
} -returnCodes error -match glob -result "cannot read *no_such.spice"

# These read the built netlists (make build/schematic/pts_ring_hd.spice build/extracted/pts_ring_hd.spice).

test schematic-enable "the ring's enable x0 is the kit's nand2_1: A = r18, B = EN, Y = r0, on VDD and VSS" -body {
    set subckts [::fingers::read_netlist [file join $root build schematic pts_ring_hd.spice] ""]
    foreach card [dict get $subckts pts_ring_hd cards] {
        if {[dict get $card name] eq "x0"} break
    }
    list [dict get $card subckt] [dict get $subckts [dict get $card subckt] ports] [dict get $card nets]
} -result {sky130_fd_sc_hd__nand2_1 {A B VGND VNB VPB VPWR Y} {r18 EN VSS VSS VDD VDD r0}}

test schematic-supply "every device on VDD is a kit cell's, 20 pfets, and r18 reaches the tap buffer's gate alone" -body {
    schematic_supply [file join $root build schematic pts_ring_hd.spice] pts_ring_hd
} -result {20 {} {{xb1/XM1 nfet_01v8_lvt gate r18} {xb1/XM2 pfet_01v8 gate r18}}}

test extracted-supply "in the extraction every device on VDD has a kit model, and r18 reaches the tap buffer's five nfet and two pfet gates" -body {
    set subckts [::fingers::read_netlist [file join $root build extracted pts_ring_hd.spice]]
    lassign [::fingers::flatten $subckts pts_ring_hd] devices
    lassign [supply_users $devices of_kit_model] kit_on_vdd others_on_vdd others_on_ring
    list $kit_on_vdd $others_on_vdd [lsort [lmap entry $others_on_ring { lrange $entry 1 end }]]
} -result {20 {} {{nfet_01v8_lvt gate r18} {nfet_01v8_lvt gate r18} {nfet_01v8_lvt gate r18} {nfet_01v8_lvt gate r18} {nfet_01v8_lvt gate r18} {pfet_01v8 gate r18} {pfet_01v8 gate r18}}}

# KIT CELLS

test read-inverter "the kit inverter is 1.38 by 2.72 um with its pin spots and rails" -body {
    list [dict get $inverter name] [dict get $inverter width] [dict get $inverter height] \
         [::pts::kitrow::pin_spot $inverter A 1.105] [::pts::kitrow::pin_spot $inverter Y 1.105] [dict get $inverter rails VPWR]
} -result {sky130_fd_sc_hd__inv_1 1.38 2.72 {0.36 1.105 0.53 1.275} {0.82 1.105 0.99 1.275} {0.0 2.48 1.38 2.96}}

test read-nand "the kit NAND2 is 1.38 by 2.72 um, B, Y and A left to right at the contact height" -body {
    list [dict get $nand name] [dict get $nand width] [dict get $nand height] \
         {*}[lmap pin {B Y A} { ::pts::kitrow::pin_spot $nand $pin 1.105 }]
} -result {sky130_fd_sc_hd__nand2_1 1.38 2.72 {0.14 1.105 0.31 1.275} {0.6 1.105 0.77 1.275} {1.06 1.105 1.23 1.275}}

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

test level-built "the kit's stage pins share 1.105 um; the NAND2's lower Y labels are not shared" -body {
    ::pts::kitrow::level [kit]
} -result 1.105

test level-order "the lowest shared height counts, in either order of the label boxes" -body {
    set low {0.82 1.105 0.99 1.275}
    set high {0.82 1.445 0.99 1.615}
    set both_a [with $inverter {pins A} [list {0.36 1.445 0.53 1.615} {0.36 1.105 0.53 1.275}]]
    set both_b [with $nand {pins B} [list {0.14 1.445 0.31 1.615} {0.14 1.105 0.31 1.275}]]
    set both_b [with $both_b {pins A} [list {1.06 1.105 1.23 1.275} {1.06 1.445 1.23 1.615}]]
    set both_y [with $both_b {pins Y} [list {0.6 1.445 0.77 1.615} {0.6 1.105 0.77 1.275}]]
    list [::pts::kitrow::level [kit [with $both_a {pins Y} [list $high $low]] $both_y]] \
         [::pts::kitrow::level [kit [with $both_a {pins Y} [list $low $high]] $both_y]]
} -result {1.105 1.105}

test level-none "stage pins without a shared label height are an error" -body {
    ::pts::kitrow::level [kit $inverter [with $nand {pins B} {{0.14 1.445 0.31 1.615}}]]
} -returnCodes error -result "pts::kitrow: the kit cells' stage pins have no label height in common"

test level-no-pin "a kit cell without a stage pin is an error" -body {
    ::pts::kitrow::level [kit $inverter [dict remove $nand pins]]
} -returnCodes error -match glob -result "pts::kitrow: sky130_fd_sc_hd__nand2_1 has no pin A"

test spot-off-level "a pin without a label at the contact height is an error" -body {
    ::pts::kitrow::pin_spot $nand B 0.425
} -returnCodes error -result "pts::kitrow: pin B of sky130_fd_sc_hd__nand2_1 has no label at y = 0.425 um"

test bbox-order "bbox takes the least and greatest edges, in either order" -body {
    list [::pts::kitrow::bbox {{0 1 2 3} {-1 2 4 2.5}}] [::pts::kitrow::bbox {{-1 2 4 2.5} {0 1 2 3}}]
} -result {{-1 1 4 3} {-1 1 4 3}}

# ROWS

test plan-x "the lower row starts two pitches in, the upper row one NAND2 later, the divider four pitches past them" -body {
    set plan [kit_plan]
    lmap key {start upper_start end right} { dict get $plan $key }
} -result {0.92 2.3 15.64 17.48}

test plan-y "the lower row's VGND lies on the VSS strap and the upper row's VPWR on the VDD strap" -body {
    set plan [kit_plan]
    list [dict get $plan lower_y] [dict get $plan upper_y] [dict get $plan vss_strap] [dict get $plan vdd_strap]
} -result {0.24 3.94 {0 0 17.48 0.48} {0 6.42 16.56 6.90}}

test plan-enable "x0 is the kit's nand2_1 at the left end of the lower row, not mirrored, with x18 to its right" -body {
    set plan [kit_plan]
    list [cell_entry $plan x0] [cell_entry $plan x18] [dict get $plan kit enable name]
} -result {{enable x0 1.38 0.24 0} {inverter x18 2.76 0.24 1} sky130_fd_sc_hd__nand2_1}

test plan-stages "x1 to x9 run right along the upper row, x10 to x18 back along the lower one, mirrored" -body {
    set plan [kit_plan]
    lmap name {x1 x9 x10 x18} { lrange [cell_entry $plan $name] 2 4 }
} -result {{2.76 3.94 0} {13.8 3.94 0} {13.8 0.24 1} {2.76 0.24 1}}

test plan-taps "each row has a tap at both ends" -body {
    set plan [kit_plan]
    lmap name {tap_upper_0 tap_upper_1 tap_lower_0 tap_lower_1} { lrange [cell_entry $plan $name] 2 3 }
} -result {{2.3 3.94} {15.18 3.94} {0.92 0.24} {15.18 0.24}}

test plan-joins "the inner rails leave to opposite sides onto their strips" -body {
    set plan [kit_plan]
    lmap key {vss_strip vgnd_run vdd_strip vpwr_run} { dict get $plan $key }
} -result {{0 0 0.46 4.18} {0 3.7 2.3 4.18} {16.1 2.72 16.56 6.90} {15.64 2.72 16.56 3.2}}

test plan-odd "an odd count does not fill two rows" -body {
    kit_plan 17
} -returnCodes error -result "pts::kitrow: 17 inverters do not fill two rows"

test plan-none "no inverters is an error" -body {
    kit_plan 0
} -returnCodes error -result "pts::kitrow: 0 inverters do not fill two rows"

test plan-wide-rail "a kit rail wider than the strap is an error" -body {
    kit_plan 18 0 [with $inverter {rails VPWR} {0.0 2.465 1.38 2.975}]
} -returnCodes error -result "pts::kitrow: the kit's VPWR rail, 0.51 um, is wider than the 0.48 um strap"

test plan-rail-off "a kit rail off its row edge is an error" -body {
    kit_plan 18 0 [with $inverter {rails VGND} {0.0 -0.2 1.38 0.24}]
} -returnCodes error -result "pts::kitrow: the kit's VGND rail is not centred on its row edge"

test plan-height "a tap of another height is an error" -body {
    kit_plan 18 0 $inverter $nand [with $tap height 3.33]
} -returnCodes error -result "pts::kitrow: the tap and the inverter differ in height"

test plan-enable-height "an enable of another height is an error" -body {
    kit_plan 18 0 $inverter [with $nand height 3.33]
} -returnCodes error -result "pts::kitrow: the enable and the inverter differ in height"

test plan-pitch "a kit cell off the finger pitch is an error" -body {
    kit_plan 18 0 [with $inverter width 1.4]
} -returnCodes error -result "pts::kitrow: a kit cell 1.4 um wide is off the 0.46 um pitch"

# NWELL

test gap-past "the divider moves to four pitches once its nwell stands under 1.38 - 0.19 - 1.27 um inside" -body {
    list [dict get [kit_plan 18 0.08] right] [dict get [kit_plan 18 0.07] right]
} -result {17.02 17.48}

test bridge-edge "the upper row's nwell runs on to the slice's left edge, over the tap's own nwell" -body {
    set plan [kit_plan]
    list [dict get $plan bridge] [expr {[lindex [dict get $plan bridge] 2] > [dict get $plan upper_start] - 0.19}]
} -result {{0 5.245 2.3 6.85} 1}

# TAPS

test reach-built "the farthest diffusion of the built rows is 6.71 um from a tap" -body {
    dict get [kit_plan] reach
} -result 6.71

test reach-limit "17 inverters a row with the NAND2 stay within 13 um, 18 are past it" -body {
    list [dict get [kit_plan 34] reach] [catch {kit_plan 36} message] $message
} -result {12.23 1 {pts::kitrow: a kit diffusion lies 13.20 um from its row's nearest tap, over 13.0 um}}

test reach-tight "a reach just under the built distance is an error" -body {
    set old $::pts::kitrow::tap_reach
    set ::pts::kitrow::tap_reach 6.70
    set code [catch {kit_plan} message]
    set ::pts::kitrow::tap_reach $old
    list $code $message
} -result {1 {pts::kitrow: a kit diffusion lies 6.71 um from its row's nearest tap, over 6.70 um}}

test reach-nearest "the nearest of two unequally distant taps counts, in either order" -body {
    set near {tap near 0 0 0}
    set far {tap far 20 0 0}
    set stage {inverter x1 5 0 0}
    lmap cells [list [list $near $far $stage] [list $far $near $stage]] {
        ::pts::kitrow::tap_distance [dict create cells $cells kit [kit]]
    }
} -result {5.70 5.70}

test reach-enable "the NAND2's diffusion is judged too" -body {
    set row {{tap t 0 0 0} {inverter x1 0.46 0 0}}
    list [::pts::kitrow::tap_distance [dict create cells $row kit [kit]]] \
         [catch {::pts::kitrow::tap_distance [dict create cells [linsert $row end {enable x0 14 0 0}] kit [kit]]} message] $message
} -result {1.16 1 {pts::kitrow: a kit diffusion lies 14.93 um from its row's nearest tap, over 13.0 um}}

test reach-no-tap "a row without a tap is an error" -body {
    ::pts::kitrow::tap_distance [dict create cells {{tap t 0 0 0} {inverter x1 5 3.94 0}} kit [kit]]
} -returnCodes error -result "pts::kitrow: the row of x1 has no tap"

# ROUTES

test jumpers-built "17 jumpers: the stages within the rows, none across the turn, and r18 onto x0's A" -body {
    set jumpers [::pts::kitrow::jumpers [kit_plan]]
    list [llength $jumpers] [lsearch -exact -index 0 $jumpers r9] [lindex $jumpers 0 1] [lindex $jumpers end]
} -result {17 -1 {3.55 4.985 4.7 5.275} {r18 {2.41 1.285 3.35 1.575} {3.15 1.345 3.32 1.515} {2.44 1.345 2.61 1.515}}}

test jumpers-spacing "jumpers 0.14 um apart pass and 0.135 um apart fail" -body {
    set at_limit [with $inverter {pins A} {{0.45 1.105 0.62 1.275}}]
    set past [with $inverter {pins A} {{0.455 1.105 0.625 1.275}}]
    list [llength [::pts::kitrow::jumpers [kit_plan 18 0 $at_limit]]] \
         [catch {::pts::kitrow::jumpers [kit_plan 18 0 $past]} message] $message
} -result {17 1 {pts::kitrow: the jumper of r17 is within m1.2 of its neighbour}}

test entry "r0 rises in met2 from x0's Y, a column at Y and a run at x1's A" -body {
    set entry [::pts::kitrow::entry [kit_plan]]
    list [dict get $entry net] [dict get $entry spots] [dict get $entry metal2]
} -result {r0 {{1.98 1.345 2.15 1.515} {3.12 5.045 3.29 5.215}} {{1.995 1.43 2.135 5.13} {1.995 5.06 3.275 5.2}}}

test turn "r9 drops in met2 from x9's Y to x10's A" -body {
    set turn [::pts::kitrow::turn [kit_plan]]
    list [dict get $turn net] [dict get $turn metal2]
} -result {r9 {{14.635 1.43 14.775 5.13} {14.635 1.36 14.805 1.5}}}

test riser-order "a riser's column spans the same heights down as up" -body {
    set low {1.98 1.345 2.15 1.515}
    set high {3.12 5.045 3.29 5.215}
    list [lindex [dict get [::pts::kitrow::riser r0 $low $high] metal2] 0] [lindex [dict get [::pts::kitrow::riser r0 $high $low] metal2] 0]
} -result {{1.995 1.43 2.135 5.13} {3.135 1.43 3.275 5.13}}

test enable-pin "EN is a pin-wide met1 strip over x0's B between the lower row's rails" -body {
    ::pts::kitrow::enable_pin [kit_plan]
} -result {spot {1.52 1.345 1.69 1.515} strip {1.49 0.62 1.72 2.58}}

test enable-pin-clear "EN 0.14 um from r0's landing on Y passes, 0.135 um fails" -body {
    set at_limit [with $nand {pins B} {{0.215 1.105 0.385 1.275}}]
    set past [with $nand {pins B} {{0.22 1.105 0.39 1.275}}]
    list [dict get [::pts::kitrow::enable_pin [kit_plan 18 0 $inverter $at_limit]] strip] \
         [catch {::pts::kitrow::enable_pin [kit_plan 18 0 $inverter $past]} message] $message
} -result {{1.565 0.62 1.795 2.58} 1 {pts::kitrow: the EN strip is within m1.2 of met1 at 1.935 1.27 2.195 1.59}}

test spine "the return spine runs m2.2 under the turn's lower landing, from x18's Y to the tap buffer's A" -body {
    set spine [::pts::kitrow::spine [kit_plan] $buffer_a]
    list [dict get $spine spine_y] [lindex [dict get $spine metal2] end]
} -result {1.06 {3.165 0.99 18.01 1.13}}

test spine-short-pin "a pin strip too short for a via1 is an error" -body {
    ::pts::kitrow::spine [kit_plan] {17.825 3.615 18.055 3.9}
} -returnCodes error -result "pts::kitrow: a pin strip is too short for a via1"

test spine-west "a tap buffer's A on the last stage's Y fails, one grid step east passes" -body {
    list [catch {::pts::kitrow::spine [kit_plan] {3.12 3.615 3.35 4.995}} message] $message \
         [dict get [::pts::kitrow::spine [kit_plan] {3.125 3.615 3.355 4.995}] spine_y]
} -result {1 {pts::kitrow: the tap buffer's A is not east of the last stage} 1.06}

cleanupTests
