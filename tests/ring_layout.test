package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root magic lib kitrow.tcl]
source [file join $root tests needs.tcl]
needs build/mag/pts_ring_hd.mag build/mag/pts_ring_hd.mag

# The stand-in LEFs are written under build, never in the tree.
# tcltest skips the command line once a suite sets an option itself, so the arguments (-verbose
# from tests/all.tcl) are passed on with -tmpdir.
set scratch [file join $root build tests ring_layout]
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# Every case that moves a rule puts it back, also when the case fails.
proc with_rule {name value body} {
    set old [::pts::rule $name]
    dict set ::pts::rules $name $value
    set code [catch {uplevel 1 $body} result]
    dict set ::pts::rules $name $old
    return -code $code $result
}

# LEF STAND-INS

proc lef_text {width shapes {height 6.900}} {
    set text "VERSION 5.7 ;\nMACRO stand_in\n  CLASS BLOCK ;\n  SIZE $width BY $height ;\n"
    dict for {owner layers} $shapes {
        append text [expr {$owner eq "OBS" ? "  OBS\n" : "  PIN $owner\n    PORT\n"}]
        dict for {layer rects} $layers {
            append text "      LAYER $layer ;\n"
            foreach rect $rects { append text "        RECT [join $rect { }] ;\n" }
        }
        append text [expr {$owner eq "OBS" ? "  END\n" : "    END\n  END $owner\n"}]
    }
    return "${text}END stand_in\nEND LIBRARY\n"
}

proc view {name width shapes} {
    return [::pts::read_lef [makeFile [lef_text $width $shapes] $name.lef]]
}

# pin strip on the contact row, centred on x
proc pin_at {x} {
    return [list [expr {$x - 0.115}] 3.615 [expr {$x + 0.115}] 4.995]
}

proc supplies {width} {
    return [dict create VDD [dict create nwell [list [list 0 4.445 $width 6.9]] met1 [list [list 0 6.42 $width 6.9]]] \
                        VSS [dict create met1 [list [list 0 0 $width 0.48]]]]
}

proc stand_ins {} {
    set nand [dict merge [supplies 2.76] [dict create \
        EN {met1 {{0.345 3.615 0.575 4.995}}} Y {met1 {{1.265 3.615 1.495 4.995}}} A {met1 {{2.185 3.615 2.415 4.995}}} \
        OBS {met1 {{0.315 0.62 1.525 0.85}}}]]
    set pins [dict create A [list met1 [list [pin_at 0.46]]] Y [list met1 [list [pin_at 0.92]]]]
    set inverter [dict merge [supplies 1.38] $pins]
    set tap [dict merge [supplies 3.22] $pins]
    set clock [dict merge [supplies 1.84] $pins]
    set flop [dict merge [supplies 15.18] [dict create \
        CLK [list met1 [list [pin_at 5.52] {5.36 4.175 5.68 4.435}]] RESET [list met1 [list [pin_at 12.42]]] Q [list met1 [list [pin_at 13.34]]] \
        OBS {met1 {{12.72 1.65 13.04 1.91} {4.90 3.25 5.22 3.51}} met2 {{3.06 1.71 13.04 1.85}}}]]
    return [dict create pts_nand2_en [view nand 2.76 $nand] pts_inv_std [view inverter 1.38 $inverter] \
                pts_inv_tap [view tap 3.22 $tap] pts_inv_clk [view clock 1.84 $clock] pts_tff [view flop 15.18 $flop]]
}

proc routes_of {plan net} {
    return [lsearch -all -inline -index 0 [dict get $plan routes] $net]
}

# LEF READER

test lef-read "size and rectangles by owner and layer" -body {
    set view [view one 2.76 [dict create A {met1 {{2.185 3.615 2.415 4.995}}} OBS {met1 {{0.315 0.62 1.525 0.85}}}]]
    list [dict get $view width] [dict get $view shapes A met1] [dict get $view shapes OBS met1]
} -result {2.76 {{2.185 3.615 2.415 4.995}} {{0.315 0.62 1.525 0.85}}}

test lef-missing "a missing LEF is an error" -body {
    ::pts::read_lef [file join [temporaryDirectory] no_such.lef]
} -returnCodes error -match glob -result "pts: cannot read *no_such.lef"

test lef-no-size "a LEF without SIZE is an error" -body {
    ::pts::read_lef [makeFile "MACRO x\nEND x\n" no_size.lef]
} -returnCodes error -match glob -result "*has no SIZE line"

test lef-height "a slice not H tall is an error" -body {
    ::pts::read_lef [makeFile [lef_text 1.38 {} 2.720] short.lef]
} -returnCodes error -match glob -result "*is 2.720 um tall, not H = 6.90 um"

test lef-garbled "a garbled RECT is an error" -body {
    ::pts::read_lef [makeFile "SIZE 1.38 BY 6.90 ;\nPIN A\nLAYER met1 ;\nRECT 0.1 0.2 0.3 ;\nEND A\n" garbled.lef]
} -returnCodes error -match glob -result "*line 4: garbled RECT"

test lef-loose-rect "a RECT outside a PIN or OBS is an error" -body {
    ::pts::read_lef [makeFile "SIZE 1.38 BY 6.90 ;\nLAYER met1 ;\nRECT 0.1 0.2 0.3 0.4 ;\n" loose.lef]
} -returnCodes error -match glob -result "*line 3: RECT outside a PIN or OBS layer"

# PINS AND NWELL

test pin-strip "the strip one pin wide is the pin, its landing is not" -body {
    ::pts::ring::pin_strip [dict get [stand_ins] pts_tff] CLK
} -result {5.52 3.615 4.995}

test pin-strip-two "strips with two centres are an error" -body {
    set view [view two 1.38 [dict create A [list met1 [list [pin_at 0.46] [pin_at 0.92]]]]]
    ::pts::ring::pin_strip $view A
} -returnCodes error -match glob -result "*pin A has 2 strips*"

test pin-strip-none "a pin without met1 is an error" -body {
    ::pts::ring::pin_strip [view none 1.38 [dict create A {li1 {{0.29 4.22 0.63 4.39}}}]] A
} -returnCodes error -result "pts::ring: the slice has no met1 pin A"

test nwell-least-first "the least margin on each side, the lesser rectangle first" -body {
    ::pts::ring::nwell_margins [view wells 4.6 [dict create VDD {nwell {{0.1 4.445 4.5 6.9} {0.3 5 4.3 6.9}}}]]
} -result {0.1 0.1}

test nwell-least-last "the least margin on each side, the lesser rectangle last" -body {
    ::pts::ring::nwell_margins [view wells 4.6 [dict create VDD {nwell {{0.3 5 4.3 6.9} {0.2 4.445 4.5 6.9}}}]]
} -result {0.2 0.1}

test nwell-none "a slice without nwell is an error" -body {
    ::pts::ring::nwell_margins [view dry 1.38 [dict create VSS {met1 {{0 0 1.38 0.48}}}]]
} -returnCodes error -result "pts::ring: the slice has no nwell"

# GAP

test gap-edges "nwells at the side edges need nwell.2a rounded up to three pitches" -body {
    ::pts::ring::gap 0 0
} -result 1.38

test gap-at-pitch "nwell.2a of exactly three pitches keeps three" -body {
    with_rule nwell.2a 1.38 { ::pts::ring::gap 0 0 }
} -result 1.38

test gap-past-pitch "nwell.2a one grid step over three pitches takes four" -body {
    with_rule nwell.2a 1.385 { ::pts::ring::gap 0 0 }
} -result 1.84

test gap-margins "nwells inside their slices shorten the gap" -body {
    ::pts::ring::gap 0.5 0.4
} -result 0.46

test gap-wells-past-edge "nwells reaching past the edges lengthen it" -body {
    ::pts::ring::gap -0.19 -0.19
} -result 1.84

test gap-straps "the straps keep m1.2 where the nwells need nothing" -body {
    ::pts::ring::gap 1.0 1.0
} -result 0.46

# SLOTS

test slots "stage bar on the contact row, hop and return a pitch away, chain over the strap" -body {
    lmap name {stage hop return chain} { ::pts::ring::slot $name }
} -result {4.305 3.845 4.765 0.75}

test slots-in-pin "a via landing at hop or return stays on the pin strip" -body {
    set half [expr {[::pts::flop::via_side] / 2.0}]
    list [expr {[::pts::ring::slot hop] - $half >= 3.615}] [expr {[::pts::ring::slot return] + $half <= 4.995}]
} -result {1 1}

test slot-chain-strap "the chain's landing keeps exactly m1.2 from the VSS strap" -body {
    ::pts::snap [expr {[::pts::ring::slot chain] - [::pts::flop::via_side] / 2.0 - $::pts::slice::strap}]
} -result 0.14

test slot-unknown "an unknown slot is an error" -body {
    ::pts::ring::slot middle
} -returnCodes error -result "pts::ring: no slot 'middle'"

# CLEARANCE

test clash-at-rule "met1 exactly m1.2 apart passes" -body {
    ::pts::ring::clash {a met1 0 0 1 1} {b met1 1.14 0 2 1}
} -result 0

test clash-under-rule "met1 one grid step under m1.2 clashes, in both orders" -body {
    list [::pts::ring::clash {a met1 0 0 1 1} {b met1 1.135 0 2 1}] [::pts::ring::clash {b met1 1.135 0 2 1} {a met1 0 0 1 1}]
} -result {1 1}

test clash-same-net "one net never clashes with itself" -body {
    ::pts::ring::clash {a met1 0 0 1 1} {a met1 0.5 0 2 1}
} -result 0

test clash-layers "met1 and met2 never clash" -body {
    ::pts::ring::clash {a met1 0 0 1 1} {b met2 0 0 1 1}
} -result 0

test clash-corner "a corner nearer than m2.2 along both axes clashes" -body {
    ::pts::ring::clash {a met2 0 0 1 1} {b met2 1.1 1.1 2 2}
} -result 1

# ROUTES

test hop-bar "a free run is a met1 bar on the contact row" -body {
    ::pts::ring::hop r1 3.68 4.60 {}
} -result {{r1 met1 3.68 4.235 4.6 4.375}}

test hop-met2 "a foreign strip in the way sends the hop to met2" -body {
    set routes [::pts::ring::hop r0 1.38 3.22 [list [list r18 met1 {*}[pin_at 2.30]]]]
    lsort -unique [lmap shape $routes { lindex $shape 1 }]
} -result {met1 met2 via1}

test hop-blocked "a hop blocked on met1 and met2 is an error" -body {
    ::pts::ring::hop r0 1.38 3.22 [list [list r18 met1 {*}[pin_at 2.30]] {other met2 2.0 3.0 2.5 4.0}]
} -returnCodes error -match glob -result "pts::ring: no route for r0 from x = 1.38 to x = 3.22 um: *"

# PLAN

test plan-std "widths, gap and divider of the standard ring" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    lmap key {width ring_right gap divider_left} { dict get $plan $key }
} -result {94.76 27.6 1.38 28.98}

test plan-order "instances from left to right, x0 to xd4" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    set names [lmap instance [dict get $plan instances] { dict get $instance name }]
    list [llength $names] [lindex $names 0] [lindex $names 18] [lrange $names 19 end]
} -result {25 x0 x18 {xb1 xb2 xd1 xd2 xd3 xd4}}

test plan-buffers "the tap buffer takes r18 onto clkb, the clock buffer clkb onto clk" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    lmap instance [lrange [dict get $plan instances] 19 20] {
        list [dict get $instance name] [dict get $instance slice] [dict get $instance x] [dict get $instance pins A] [dict get $instance pins Y]
    }
} -result {{xb1 pts_inv_tap 28.98 r18 clkb} {xb2 pts_inv_clk 32.2 clkb clk}}

test plan-gap-tap-buffer "the gap is set by the tap buffer's nwell, not the clock buffer's" -body {
    set info [stand_ins]
    dict set info pts_inv_tap shapes VDD nwell {{0.5 4.445 3.22 6.9}}
    set plan [::pts::ring::plan pts_inv_std $info]
    list [dict get $plan gap] [dict get $plan divider_left]
} -result {0.92 28.52}

test plan-clkb "clkb is a met1 bar on the contact row from xb1's Y to xb2's A" -body {
    routes_of [::pts::ring::plan pts_inv_std [stand_ins]] clkb
} -result {{clkb met1 29.9 4.235 32.66 4.375}}

test plan-r0 "r0 jumps over the NAND2's A in met2 to x1's A at 3.22 um" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    lsearch -all -inline -index 1 [routes_of $plan r0] met2
} -result {{r0 met2 1.22 3.715 1.54 3.975} {r0 met2 3.06 3.715 3.38 3.975} {r0 met2 1.38 3.775 3.22 3.915}}

test plan-r18 "r18 runs in met1 to the tap buffer and back in met2 to the NAND2's A" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    list [lsearch -inline -index 1 [routes_of $plan r18] met1] [lindex [lsearch -all -inline -index 1 [routes_of $plan r18] met2] end]
} -result {{r18 met1 27.14 4.235 29.44 4.375} {r18 met2 2.3 4.695 27.14 4.835}}

test plan-chain "q1 runs from xd1's Q down to the chain slot and over to xd2's CLK" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    lsearch -inline -index 1 [routes_of $plan q1] met2
} -result {q1 met2 47.22 0.62 47.54 0.88}

test plan-reset "every RESET strip reaches the VSS strap" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    lmap shape [routes_of $plan VSS] { lindex $shape 3 }
} -result {0.0 0.0 0.0 0.0 0.0}

test plan-labels "ports in the ring's order of names, VDD and VDD_DIV apart" -body {
    set plan [::pts::ring::plan pts_inv_std [stand_ins]]
    lmap label [dict get $plan labels] { list [lindex $label 0] {*}[lindex $label 3] }
} -result {{EN 0.345 3.615 0.575 4.995} {TAP 92.805 3.615 93.035 4.995} {VDD_DIV 28.98 6.42 94.76 6.90} {VDD 0 6.42 27.6 6.90} {VSS 0 0 94.76 0.48}}

test plan-clash "flop metal on the chain slot stops the plan" -body {
    set info [stand_ins]
    set shapes [dict get $info pts_tff shapes]
    dict set shapes OBS met2 [list {14.0 0.6 14.5 0.9}]
    dict set info pts_tff shapes $shapes
    ::pts::ring::plan pts_inv_std $info
} -returnCodes error -match glob -result "pts::ring: q1 met2 * is too close to xd1/OBS met2 48.04 0.6 48.54 0.9"

test plan-missing-pin "a slice pin with no net in the ring is an error" -body {
    set info [stand_ins]
    dict set info pts_inv_std shapes B met1 [list [pin_at 0.46]]
    ::pts::ring::plan pts_inv_std $info
} -returnCodes error -match glob -result "pts::ring: x* has no net for pin B of pts_inv_std"

# REFERENCE RING
# These read the built layout (make build/mag/pts_ring_hd.mag) and the committed LEF.

# kit cells placed in a Magic layout as {kind instance x y mirrored}, x the left edge in um
proc placed_kit_cells {path kit} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} { error "$path has no magscale" }
    set unit [expr {$::pts::kitrow::lambda_um * $numerator / double($denominator)}]
    set kinds [dict create]
    dict for {kind cell} $kit { dict set kinds [dict get $cell name] $kind }
    set cells {}
    foreach {- name instance a c f} [regexp -all -inline -line {^use (\S+) +(\S+).*\n(?:timestamp .*\n)?transform (-?1) 0 (-?\d+) 0 1 (-?\d+)$} $text] {
        if {![dict exists $kinds $name]} continue
        set kind [dict get $kinds $name]
        set x [expr {$c * $unit}]
        if {$a < 0} { set x [expr {$x - [dict get $kit $kind width]}] }
        lappend cells [list $kind $instance [::pts::snap $x] [::pts::snap [expr {$f * $unit}]] [expr {$a < 0}]]
    }
    return $cells
}

proc built_kit {} {
    set kit [dict create]
    foreach {kind name} {inverter sky130_fd_sc_hd__inv_1 enable sky130_fd_sc_hd__nand2_1 tap sky130_fd_sc_hd__tapvpwrvgnd_1} {
        dict set kit $kind [::pts::kitrow::read_mag [::pts::kitrow::mag_path $name]]
    }
    return $kit
}

test hd-instances "the reference ring's layout holds the kit's nand2_1 as x0, 18 inv_1 and 4 taps beside the divider" -body {
    set handle [open [file join $root build mag pts_ring_hd.mag] r]
    set text [read $handle]
    close $handle
    set counts [dict create]
    foreach {- name} [regexp -all -inline -line {^use (\S+) } $text] { dict incr counts $name }
    list [regexp -inline -line {^use \S+ +x0\M} $text] [lsort -stride 2 $counts]
} -result {{{use sky130_fd_sc_hd__nand2_1  x0}} {pts_inv_clk 1 pts_inv_tap 1 pts_tff 4 sky130_fd_sc_hd__inv_1 18 sky130_fd_sc_hd__nand2_1 1 sky130_fd_sc_hd__tapvpwrvgnd_1 4}}

test hd-placed "x0 sits at the left end of the lower row, x18 beside it mirrored" -body {
    set cells [placed_kit_cells [file join $root build mag pts_ring_hd.mag] [built_kit]]
    list [lsearch -inline -index 1 $cells x0] [lsearch -inline -index 1 $cells x18]
} -result {{enable x0 1.38 0.24 0} {inverter x18 2.76 0.24 1}}

test hd-reach "every kit cell of the built layout lies within reach of a tap of its row" -body {
    set kit [built_kit]
    set cells [placed_kit_cells [file join $root build mag pts_ring_hd.mag] $kit]
    list [llength $cells] [::pts::kitrow::tap_distance [dict create cells $cells kit $kit]]
} -result {23 6.71}

test hd-reach-no-taps "the built layout's kit cells without their taps fail" -body {
    set kit [built_kit]
    set cells [lsearch -all -inline -not -index 0 [placed_kit_cells [file join $root build mag pts_ring_hd.mag] $kit] tap]
    ::pts::kitrow::tap_distance [dict create cells $cells kit $kit]
} -returnCodes error -result "pts::kitrow: the row of x0 has no tap"

test hd-lef "the committed LEF: 83.26 um wide, EN a met1 strip over x0's B" -body {
    set view [::pts::read_lef [file join $root lef pts_ring_hd.lef]]
    list [dict get $view width] [lsort [dict keys [dict get $view shapes]]] [dict get $view shapes EN met1]
} -result {83.26 {EN OBS TAP VDD VDD_DIV VSS} {{1.490 0.620 1.720 2.580}}}

cleanupTests
