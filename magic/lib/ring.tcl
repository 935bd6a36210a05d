source [file join [file dirname [info script]] flop.tcl]

# The enable NAND2 and the stages abut on VDD, a gap keeps the two nwells apart, and the divider
# (two buffers and the toggle flops) abuts on VDD_DIV. Routes are planned in um and checked against
# the other nets' metal of the placed slices, as their LEF gives it, before anything is painted.
namespace eval ::pts::ring {
    namespace path ::pts
    variable ports  {EN TAP VDD VDD_DIV VSS}
    variable stages 18
    variable flops  4
    variable enable pts_nand2_en
    # The divider's buffers are sized to keep it dividing under 3-sigma device mismatch. The tap
    # buffer is the only divider gate on r18, and the clock buffer drives the first flop's CLK.
    variable tap_buffer pts_inv_tap
    variable clock_buffer pts_inv_clk
    variable flop   pts_tff
    variable magic_types {met1 metal1 met2 metal2 via1 via1}
}

# SLICE VIEWS

# LEF views of the built slices, by slice name
proc ::pts::ring::views {root slices} {
    set info [dict create]
    foreach slice [lsort -unique $slices] {
        dict set info $slice [read_lef [file join $root build lef $slice.lef]]
    }
    return $info
}

proc ::pts::ring::pin_width {} {
    return [snap [expr {[rule ct.1] + 2 * [rule m1.4]}]]
}

# The pin's vertical met1 strip as {x y1 y2}. Pieces of the strip (a pin strip cut by a landing)
# must share one centre.
proc ::pts::ring::pin_strip {view pin} {
    if {![dict exists $view shapes $pin met1]} { error "pts::ring: the slice has no met1 pin $pin" }
    set centres {}
    set bottoms {}
    set tops {}
    foreach rect [dict get $view shapes $pin met1] {
        lassign $rect x1 y1 x2 y2
        if {abs(($x2 - $x1) - [pin_width]) > 1e-6} continue
        lappend centres [snap [expr {($x1 + $x2) / 2.0}]]
        lappend bottoms $y1
        lappend tops $y2
    }
    set centres [lsort -real -unique $centres]
    if {[llength $centres] != 1} { error "pts::ring: pin $pin has [llength $centres] strips [pin_width] um wide, not one" }
    return [list [lindex $centres 0] [tcl::mathfunc::min {*}$bottoms] [tcl::mathfunc::max {*}$tops]]
}

# Least distance of the slice's nwell from its left and right side edges, as {left right}.
proc ::pts::ring::nwell_margins {view} {
    set left {}
    set right {}
    dict for {owner layers} [dict get $view shapes] {
        if {![dict exists $layers nwell]} continue
        foreach rect [dict get $layers nwell] {
            lappend left [lindex $rect 0]
            lappend right [expr {[dict get $view width] - [lindex $rect 2]}]
        }
    }
    if {![llength $left]} { error "pts::ring: the slice has no nwell" }
    return [list [snap [tcl::mathfunc::min {*}$left]] [snap [tcl::mathfunc::min {*}$right]]]
}

# GAP

# Whole pitches between the ring's last slice and the divider's first. Each nwell stands its margin
# inside its slice (less than zero where it reaches past the edge), and the straps keep m1.2.
proc ::pts::ring::gap {right_margin left_margin} {
    set P $::pts::slice::P
    set need [expr {max([rule nwell.2a] - $right_margin - $left_margin, [rule m1.2])}]
    return [snap [expr {ceil($need / $P - 1e-9) * $P}]]
}

# SLOTS

# y of the routes' horizontal runs: the stage bar on the contact row, the met2 hops one pitch under
# it, the loop return one pitch over it, and the divider's chain just clear of the VSS strap.
proc ::pts::ring::slot {name} {
    set rows [slice::rows]
    set centre [expr {([dict get $rows row_bot] + [dict get $rows row_top]) / 2.0}]
    set P $::pts::slice::P
    switch -- $name {
        stage  { return [snap $centre] }
        hop    { return [snap [expr {$centre - $P}]] }
        return { return [snap [expr {$centre + $P}]] }
        chain  { return [snap [expr {$::pts::slice::strap + [rule m1.2] + [::pts::flop::via_side] / 2.0}]] }
        default { error "pts::ring: no slot '$name'" }
    }
}

# SHAPES
# A shape is {net layer x1 y1 x2 y2} in um, with the LEF's layer names.

proc ::pts::ring::rect {net layer x1 y1 x2 y2} {
    return [list $net $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
                             [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
}

# met1 strip as wide as a pin, centred on x
proc ::pts::ring::strip {net x y1 y2} {
    return [list [list $net met1 {*}[strip_box $x $y1 $y2]]]
}

proc ::pts::ring::strip_box {x y1 y2} {
    set half [expr {[pin_width] / 2.0}]
    return [lrange [rect {} {} [expr {$x - $half}] $y1 [expr {$x + $half}] $y2] 2 end]
}

# least-width met1 run from centre to centre
proc ::pts::ring::bar {net y x1 x2} {
    set half [expr {[rule m1.1] / 2.0}]
    return [list [rect $net met1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]]
}

proc ::pts::ring::track {net y x1 x2} {
    set half [expr {[rule m2.1] / 2.0}]
    return [list [rect $net met2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]]
}

# via1 with the toggle flop's landings on met1 and met2
proc ::pts::ring::via {net x y} {
    set half [expr {[::pts::flop::via_side] / 2.0}]
    set long [::pts::flop::landing_half]
    return [list [rect $net met1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]] \
                 [rect $net met2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]] \
                 [rect $net via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

# met2 between two pin strips, with a via onto each at y
proc ::pts::ring::jump {net y x1 x2} {
    return [concat [via $net $x1 $y] [via $net $x2 $y] [track $net $y $x1 $x2]]
}

# CLEARANCE

proc ::pts::ring::spacing {layer} {
    switch -- $layer {
        met1 { return [rule m1.2] }
        met2 { return [rule m2.2] }
        default { return "" }
    }
}

# Two rectangles clash when they are closer than the spacing along both axes, which also counts
# a corner-to-corner pair that the rules would pass.
proc ::pts::ring::clash {a b} {
    lassign $a net_a layer_a ax1 ay1 ax2 ay2
    lassign $b net_b layer_b bx1 by1 bx2 by2
    if {$net_a eq $net_b || $layer_a ne $layer_b} { return 0 }
    set space [spacing $layer_a]
    if {$space eq ""} { return 0 }
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx < $space - 1e-9 && $dy < $space - 1e-9}]
}

# first shape of others that clashes with one of shapes, or ""
proc ::pts::ring::first_clash {shapes others} {
    foreach shape $shapes {
        foreach other $others {
            if {[clash $shape $other]} { return [list $shape $other] }
        }
    }
    return ""
}

# PLACEMENT

# An instance is {name slice x pins}, pins mapping the slice's pins to nets.
proc ::pts::ring::instance {name slice x pins} {
    return [dict create name $name slice $slice x [snap $x] pins $pins]
}

# the slice's met1 and met2 moved to the instance, OBS as a net of its own
proc ::pts::ring::fixed_shapes {instance info} {
    set view [dict get $info [dict get $instance slice]]
    set x [dict get $instance x]
    set shapes {}
    dict for {owner layers} [dict get $view shapes] {
        if {$owner eq "OBS"} {
            set net [dict get $instance name]/OBS
        } elseif {[dict exists $instance pins $owner]} {
            set net [dict get $instance pins $owner]
        } else {
            error "pts::ring: [dict get $instance name] has no net for pin $owner of [dict get $instance slice]"
        }
        dict for {layer rects} $layers {
            if {$layer ni {met1 met2}} continue
            foreach box $rects {
                lassign $box x1 y1 x2 y2
                lappend shapes [rect $net $layer [expr {$x1 + $x}] $y1 [expr {$x2 + $x}] $y2]
            }
        }
    }
    return $shapes
}

# absolute {x y1 y2} of an instance's pin strip
proc ::pts::ring::pin {instance info name} {
    lassign [pin_strip [dict get $info [dict get $instance slice]] $name] x y1 y2
    return [list [snap [expr {$x + [dict get $instance x]}]] $y1 $y2]
}

# ROUTES

# Output to input on one side of the ring: a met1 bar on the contact row where no other net's metal
# is in the way, else met2 one pitch lower.
proc ::pts::ring::hop {net from to fixed} {
    set shapes [bar $net [slot stage] $from $to]
    if {[first_clash $shapes $fixed] eq ""} { return $shapes }
    set shapes [jump $net [slot hop] $from $to]
    set found [first_clash $shapes $fixed]
    if {$found ne ""} { error "pts::ring: no route for $net from x = $from to x = $to um: [lindex $found 0] meets [lindex $found 1]" }
    return $shapes
}

# Output to clock input through the divider: the flop's met1 and met2 fill the contact row's
# height, so both strips run down to a met2 track just over the VSS strap.
proc ::pts::ring::chain {net from to pin_bottom} {
    set y [slot chain]
    set shapes {}
    foreach x [list $from $to] {
        lappend shapes {*}[strip $net $x $y $pin_bottom]
    }
    return [concat $shapes [jump $net $y $from $to]]
}

# every route shape against every other net's metal, fixed or routed
proc ::pts::ring::verify {routes fixed} {
    set found [first_clash $routes [concat $fixed $routes]]
    if {$found ne ""} { error "pts::ring: [lindex $found 0] is too close to [lindex $found 1]" }
}

# PARTS

# The enable NAND2 at x, its Y hopping to the met1 strip of the next stage's input at next_a.
proc ::pts::ring::enable_part {x next_a info} {
    variable enable
    set x0 [instance x0 $enable $x {A r18 EN EN Y r0 VDD VDD VSS VSS}]
    set fixed [fixed_shapes $x0 $info]
    set routes [hop r0 [lindex [pin $x0 $info Y] 0] $next_a $fixed]
    set labels [list [list EN input signal [strip_box {*}[pin $x0 $info EN]]]]
    return [dict create instances [list $x0] routes $routes fixed $fixed labels $labels \
                a [lindex [pin $x0 $info A] 0] right [snap [expr {$x + [dict get $info $enable width]}]]]
}

# The two buffers and the flops from x, RESET tied down to the VSS strap.
proc ::pts::ring::divider_part {x info} {
    variable tap_buffer
    variable clock_buffer
    variable flop
    variable flops
    set strap $::pts::slice::strap
    set H $::pts::slice::H

    set xb1 [instance xb1 $tap_buffer $x {A r18 Y clkb VDD VDD_DIV VSS VSS}]
    set left [expr {$x + [dict get $info $tap_buffer width]}]
    set xb2 [instance xb2 $clock_buffer $left {A clkb Y clk VDD VDD_DIV VSS VSS}]
    set left [expr {$left + [dict get $info $clock_buffer width]}]
    set instances [list $xb1 $xb2]
    set clock clk
    for {set i 1} {$i <= $flops} {incr i} {
        set q [expr {$i == $flops ? "TAP" : "q$i"}]
        lappend instances [instance xd$i $flop $left [list CLK $clock Q $q RESET VSS VDD VDD_DIV VSS VSS]]
        set left [expr {$left + [dict get $info $flop width]}]
        set clock $q
    }
    set right [snap $left]

    set fixed {}
    foreach instance $instances { lappend fixed {*}[fixed_shapes $instance $info] }

    # buffer to buffer, then the clock chain and resets
    set routes [hop clkb [lindex [pin $xb1 $info Y] 0] [lindex [pin $xb2 $info A] 0] $fixed]
    set source [lindex [pin $xb2 $info Y] 0]
    foreach instance [lrange $instances 2 end] {
        lassign [pin $instance $info CLK] clock_x pin_bottom
        lappend routes {*}[chain [dict get $instance pins CLK] $source $clock_x $pin_bottom]
        set source [lindex [pin $instance $info Q] 0]
        lassign [pin $instance $info RESET] reset_x reset_bottom
        lappend routes {*}[strip VSS $reset_x 0 $reset_bottom]
    }

    set labels [list [list TAP output signal [strip_box {*}[pin [lindex $instances end] $info Q]]] \
                     [list VDD_DIV inout power [list [snap $x] [snap [expr {$H - $strap}]] $right $H]]]
    return [dict create instances $instances routes $routes fixed $fixed labels $labels \
                a [lindex [pin $xb1 $info A] 0] right $right]
}

# The whole ring slice with the given inverter, as instances, route shapes and labels.
proc ::pts::ring::plan {inverter info} {
    variable stages
    variable enable
    variable tap_buffer
    set strap $::pts::slice::strap
    set H $::pts::slice::H
    set inverter_width [dict get $info $inverter width]

    # stages
    set inverters {}
    set x [dict get $info $enable width]
    for {set i 1} {$i <= $stages} {incr i} {
        lappend inverters [instance x$i $inverter $x [list A r[expr {$i - 1}] Y r$i VDD VDD VSS VSS]]
        set x [expr {$x + $inverter_width}]
    }
    set ring_right [snap $x]
    set enable_part [enable_part 0 [lindex [pin [lindex $inverters 0] $info A] 0] $info]
    set instances [concat [dict get $enable_part instances] $inverters]

    # divider past the gap
    set right_margin [lindex [nwell_margins [dict get $info $inverter]] 1]
    set left_margin [lindex [nwell_margins [dict get $info $tap_buffer]] 0]
    set gap [gap $right_margin $left_margin]
    set divider_left [snap [expr {$ring_right + $gap}]]
    set divider_part [divider_part $divider_left $info]
    set instances [concat $instances [dict get $divider_part instances]]
    set width [dict get $divider_part right]

    set fixed {}
    foreach instance $instances { lappend fixed {*}[fixed_shapes $instance $info] }

    # stage to stage
    set routes [dict get $enable_part routes]
    foreach from [lrange $inverters 0 end-1] to [lrange $inverters 1 end] {
        set net [dict get $from pins Y]
        lappend routes {*}[hop $net [lindex [pin $from $info Y] 0] [lindex [pin $to $info A] 0] $fixed]
    }

    # r18 to the tap buffer across the gap, and back to the NAND2 in met2
    set last [lindex [pin [lindex $inverters end] $info Y] 0]
    lappend routes {*}[hop r18 $last [dict get $divider_part a] $fixed]
    lappend routes {*}[jump r18 [slot return] [dict get $enable_part a] $last]

    lappend routes {*}[dict get $divider_part routes]
    lappend routes [rect VSS met1 $ring_right 0 $divider_left $strap]
    verify $routes $fixed

    set labels [concat [dict get $enable_part labels] [dict get $divider_part labels] [list \
        [list VDD inout power [list 0 [snap [expr {$H - $strap}]] $ring_right $H]] \
        [list VSS inout ground [list 0 0 $width $strap]]]]
    return [dict create instances $instances routes $routes labels $labels width $width \
                ring_right $ring_right gap $gap divider_left $divider_left]
}

# PAINTING

# instance of a slice from the working folder, lower left corner at (x, 0)
proc ::pts::ring::place {instance} {
    set x [dict get $instance x]
    set_box $x 0 [snap [expr {$x + [rule x.1b]}]] [rule x.1b]
    getcell [dict get $instance slice] child 0 0
    identify [dict get $instance name]
    select clear
}

proc ::pts::ring::paint_shapes {shapes} {
    variable magic_types
    foreach shape $shapes {
        lassign $shape net layer x1 y1 x2 y2
        if {![dict exists $magic_types $layer]} { error "pts::ring: no Magic type for layer $layer" }
        paint_rect [dict get $magic_types $layer] $x1 $y1 $x2 $y2
    }
}

# Each label gets met1 of its own in the top cell, because Magic trims a label to the top cell's
# paint under it.
proc ::pts::ring::paint_labels {labels} {
    variable ports
    foreach label $labels {
        lassign $label name class use box
        set index [lsearch -exact $ports $name]
        if {$index < 0} { error "pts::ring: $name is not a port of the ring" }
        paint_rect metal1 {*}$box
        label_port $name [expr {$index + 1}] $class $use metal1 {*}$box
    }
}

proc ::pts::ring::paint_part {part} {
    foreach instance [dict get $part instances] { place $instance }
    paint_shapes [dict get $part routes]
    paint_labels [dict get $part labels]
}

# ENTRIES FOR OTHER RINGS
# Each paints into the edit cell, with build/mag as Magic's working folder.

# The divider from x: places xb1, xb2 and xd1 to xd4, routes clkb, the clock chain and the resets,
# labels TAP and VDD_DIV. Returns {a X right X}: the tap buffer's A strip, which r18 must reach, and
# the divider's right edge.
proc ::pts::ring::divider {x root} {
    variable tap_buffer
    variable clock_buffer
    variable flop
    set part [divider_part $x [views $root [list $tap_buffer $clock_buffer $flop]]]
    verify [dict get $part routes] [dict get $part fixed]
    paint_part $part
    return [dict create a [dict get $part a] right [dict get $part right]]
}

# The enable NAND2 at x, r0 hopping from its Y to the met1 strip at next_a (the caller's, able to
# take a via at slot hop), EN labelled. Returns {a X right X}: its A strip and right edge.
proc ::pts::ring::enable {x next_a root} {
    variable enable
    set part [enable_part $x $next_a [views $root [list $enable]]]
    paint_part $part
    return [dict create a [dict get $part a] right [dict get $part right]]
}

# r18 from the last stage's met1 strip at from back to the NAND2's A strip at to, in met2 at slot return
proc ::pts::ring::loop_return {from to} {
    paint_shapes [jump r18 [slot return] $to $from]
}

# VSS strap across the gap
proc ::pts::ring::vss_fill {x1 x2} {
    paint_shapes [list [rect VSS met1 $x1 0 $x2 $::pts::slice::strap]]
}

# RING CELL

# One ring slice with every view, the body of a ring's layout script. Magic is left at the end, so
# the script's caller sees a Tcl error as exit status 1.
proc ::pts::ring::cell {cell inverter root} {
    variable ports
    variable enable
    variable tap_buffer
    variable clock_buffer
    variable flop
    if {[catch {
        source [file join $root sim cells.tcl]
        if {[::cells::ports $cell] ne $ports} { error "the cell list gives the ports [::cells::ports $cell], the ring draws $ports" }
        set info [views $root [list $enable $inverter $tap_buffer $clock_buffer $flop]]
        set plan [plan $inverter $info]

        # The slices are read from build/mag as the working folder, so each .mag is named without a path.
        cd [file join $root build mag]
        foreach slice [dict keys $info] {
            if {![file exists $slice.mag]} { error "no build/mag/$slice.mag: run magic/build.sh $slice first" }
        }
        drc off
        load $cell -silent
        paint_part $plan
        set_boundary [dict get $plan width]
        write_views $cell $root
        set area [format %.3f [expr {[dict get $plan width] * $::pts::slice::H}]]
        puts "$cell: width [dict get $plan width] um, area $area um2, ring to x = [dict get $plan ring_right] um,\
              gap [dict get $plan gap] um, divider from x = [dict get $plan divider_left] um"
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
