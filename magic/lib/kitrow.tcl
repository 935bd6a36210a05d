source [file join [file dirname [info script]] ring.tcl]

# Two rows of the kit's sky130_fd_sc_hd inverters inside one slice. The lower row's VGND rail lies on
# the VSS strap and the upper row's VPWR rail on the VDD strap. The stages run left to right along the
# upper row and back along the lower row, whose inverters are mirrored, so that each stage reaches
# the next through one short met1 jumper.
#
# The two inner rails would cross if both ran to the same side. The upper row's VGND therefore leaves
# to the left onto a met1 strip down to the VSS strap, and the lower row's VPWR leaves to the right
# onto a strip up to the VDD strap. Each row has a kit tap cell at both ends.
namespace eval ::pts::kitrow {
    namespace path ::pts

    variable inverter sky130_fd_sc_hd__inv_1
    variable tap      sky130_fd_sc_hd__tapvpwrvgnd_1
    # Every kit diffusion stays within 13 um of a tap of its own row, the tap distance that the kit's
    # OpenLane configuration gives the hd rows (FP_TAPCELL_DIST). That is inside the 15 um of LU.2 and
    # LU.3, which Magic's full rules check from the tap contacts.
    variable tap_reach 13.0
    variable lambda_um 0.01   ;# sky130A tech lambda; a .mag's magscale divides it
}

# KIT CELLS

proc ::pts::kitrow::mag_path {name} {
    global env
    if {![info exists env(PDK_ROOT)]} { error "pts::kitrow: PDK_ROOT is not set" }
    return [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $name.mag]
}

# Boundary, layer rectangles and labelled pins of a kit .mag, in um.
proc ::pts::kitrow::read_mag {path} {
    variable lambda_um
    if {![file readable $path]} { error "pts::kitrow: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic" || ![regexp -line {^tech sky130A$} $text]} {
        error "pts::kitrow: $path is not a sky130A .mag"
    }
    set unit $lambda_um
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {$lambda_um * $numerator / double($denominator)}]
    }
    set number {-?\d+}
    set cell [dict create name [file rootname [file tail $path]]]
    set layers [dict create]
    set pins [dict create]
    set rails [dict create]
    set layer ""
    set last_label ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp "^rect ($number) ($number) ($number) ($number)\$" $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [lmap value [list $x1 $y1 $x2 $y2] { snap [expr {$value * $unit}] }]
            continue
        }
        if {[regexp "^(flabel|rlabel) (\\S+) s? ?($number) ($number) ($number) ($number) .* (\\S+)\$" $line -> kind type x1 y1 x2 y2 name]} {
            set box [lmap value [list $x1 $y1 $x2 $y2] { snap [expr {$value * $unit}] }]
            set last_label [list $kind $type $name $box]
            continue
        }
        if {[string match "port *" $line] && $last_label ne ""} {
            lassign $last_label kind type name box
            if {$kind eq "flabel" && $type eq "locali"} { dict lappend pins $name $box }
            if {$kind eq "rlabel" && $type eq "metal1"} { dict set rails $name $box }
            set last_label ""
            continue
        }
        if {[regexp "^string FIXED_BBOX ($number) ($number) ($number) ($number)\$" $line -> x1 y1 x2 y2]} {
            if {$x1 != 0 || $y1 != 0} { error "pts::kitrow: $path has its boundary off the origin" }
            dict set cell width [snap [expr {$x2 * $unit}]]
            dict set cell height [snap [expr {$y2 * $unit}]]
        }
    }
    foreach key {width height} {
        if {![dict exists $cell $key]} { error "pts::kitrow: $path has no FIXED_BBOX" }
    }
    dict set cell layers $layers
    dict set cell pins $pins
    dict set cell rails $rails
    foreach rail {VGND VPWR} {
        if {![dict exists $cell rails $rail]} { error "pts::kitrow: $path has no $rail rail" }
    }
    if {![dict exists $cell layers nwell]} { error "pts::kitrow: $path has no nwell" }
    return $cell
}

proc ::pts::kitrow::bbox {boxes} {
    if {[llength $boxes] == 0} { error "pts::kitrow: no rectangles" }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# the one pin spot of a pin that a router would land on, the lowest of its label boxes
proc ::pts::kitrow::pin_spot {cell pin} {
    if {![dict exists $cell pins $pin]} { error "pts::kitrow: the kit cell has no pin $pin" }
    return [lindex [lsort -real -index 1 [dict get $cell pins $pin]] 0]
}

# every diffusion and tap rectangle
proc ::pts::kitrow::diffusions {cell} {
    set boxes {}
    foreach layer {ndiff pdiff ndiffc pdiffc psubdiff nsubdiff psubdiffcont nsubdiffcont} {
        if {[dict exists $cell layers $layer]} { lappend boxes {*}[dict get $cell layers $layer] }
    }
    return $boxes
}

# A rail must be centred on its edge and no wider than the strap it lies on.
proc ::pts::kitrow::check_rails {cell strap} {
    set height [dict get $cell height]
    foreach {rail edge} [list VGND 0 VPWR $height] {
        lassign [dict get $cell rails $rail] x1 y1 x2 y2
        if {abs(($y1 + $y2) / 2.0 - $edge) > 1e-6} { error "pts::kitrow: the kit's $rail rail is not centred on its row edge" }
        if {$y2 - $y1 > $strap + 1e-6} { error "pts::kitrow: the kit's $rail rail, [snap [expr {$y2 - $y1}]] um, is wider than the $strap um strap" }
        if {abs($x1) > 1e-6 || abs($x2 - [dict get $cell width]) > 1e-6} { error "pts::kitrow: the kit's $rail rail does not span its cell" }
    }
}

# PLAN

# Geometry of the kit part in um, without painting. The part starts at x = left, where the slice
# to its left ends, and holds count inverters in two rows. inverter and tap are read_mag dicts, and
# margins gives how far the nwell stands inside the edge of the slice to the left and of the slice
# to the right (::pts::ring::nwell_margins).
proc ::pts::kitrow::plan {left count inverter tap margins} {
    set H $::pts::slice::H
    set P $::pts::slice::P
    set strap $::pts::slice::strap
    if {![string is integer -strict $count] || $count < 2 || $count % 2 != 0} {
        error "pts::kitrow: $count inverters do not fill two rows"
    }
    set per_row [expr {$count / 2}]
    foreach cell [list $inverter $tap] {
        if {abs([dict get $cell height] - [dict get $inverter height]) > 1e-6} { error "pts::kitrow: the tap and the inverter differ in height" }
        set pitches [expr {[dict get $cell width] / $P}]
        if {abs($pitches - round($pitches)) > 1e-6} { error "pts::kitrow: a kit cell [dict get $cell width] um wide is off the $P um pitch" }
        check_rails $cell $strap
    }
    lassign $margins left_margin right_margin
    set height [dict get $inverter height]
    set inverter_width [dict get $inverter width]
    set tap_width [dict get $tap width]

    # rows: the lower one's VGND on the VSS strap, the upper one's VPWR on the VDD strap
    set lower_y [snap [expr {$strap / 2.0}]]
    set upper_y [snap [expr {$H - $strap / 2.0 - $height}]]
    set extent [bbox [concat {*}[dict values [dict get $inverter layers]] {*}[dict values [dict get $tap layers]]]]
    if {$lower_y + [lindex $extent 1] < -1e-6 || $upper_y + [lindex $extent 3] > $H + 1e-6} {
        error "pts::kitrow: a kit row reaches out of the slice's height"
    }
    set rail_half [expr {([lindex [dict get $inverter rails VPWR] 3] - [lindex [dict get $inverter rails VPWR] 1]) / 2.0}]
    set lower_vpwr [list [snap [expr {$lower_y + $height - $rail_half}]] [snap [expr {$lower_y + $height + $rail_half}]]]
    set upper_vgnd [list [snap [expr {$upper_y - $rail_half}]] [snap [expr {$upper_y + $rail_half}]]]
    if {[lindex $upper_vgnd 0] - [lindex $lower_vpwr 1] < [rule m1.2] - 1e-9} { error "pts::kitrow: the rows' inner rails break m1.2" }
    lassign [bbox [dict get $inverter layers nwell]] well_x1 well_y1 well_x2 well_y2
    lassign [bbox [dict get $tap layers nwell]] tap_well_x1 - tap_well_x2 -
    if {($upper_y + $well_y1) - ($lower_y + $well_y2) < [rule nwell.2a] - 1e-9} { error "pts::kitrow: the rows' nwells break nwell.2a" }
    set overhang [snap [expr {max(-$well_x1, -$tap_well_x1, $well_x2 - $inverter_width, $tap_well_x2 - $tap_width)}]]

    # x: VSS strip, space, rows, space, VDD strip, then the nwell gap to the next slice, which must
    # also hold the VDD strip and keep m1.2 from the next strap
    set plan [dict create count $count per_row $per_row]
    set start [snap [expr {$left + 2 * $P}]]
    set row_width [snap [expr {2 * $tap_width + $per_row * $inverter_width}]]
    set end [snap [expr {$start + $row_width}]]
    set gap [::pts::ring::gap [expr {-$overhang}] $right_margin]
    set strip_room [snap [expr {ceil((2 * $P + [rule m1.2]) / $P - 1e-9) * $P}]]
    set gap [expr {max($gap, $strip_room)}]
    dict set plan start $start
    dict set plan end $end
    dict set plan right [snap [expr {$end + $gap}]]
    dict set plan lower_y $lower_y
    dict set plan upper_y $upper_y

    # cells: name, instance, x of the left edge, row origin, mirrored
    set cells {}
    foreach {row y} [list upper $upper_y lower $lower_y] {
        lappend cells [list tap tap_${row}_0 $start $y 0]
        lappend cells [list tap tap_${row}_1 [snap [expr {$end - $tap_width}]] $y 0]
    }
    for {set i 1} {$i <= $count} {incr i} {
        if {$i <= $per_row} {
            set slot [expr {$i - 1}]
            lappend cells [list inverter x$i [snap [expr {$start + $tap_width + $slot * $inverter_width}]] $upper_y 0]
        } else {
            set slot [expr {$count - $i}]
            lappend cells [list inverter x$i [snap [expr {$start + $tap_width + $slot * $inverter_width}]] $lower_y 1]
        }
    }
    dict set plan cells $cells

    # rail joins
    dict set plan vss_strip [list $left 0 [snap [expr {$left + $P}]] [lindex $upper_vgnd 1]]
    dict set plan vgnd_run [list $left [lindex $upper_vgnd 0] $start [lindex $upper_vgnd 1]]
    dict set plan vdd_strip [list [snap [expr {$end + $P}]] [lindex $lower_vpwr 0] [snap [expr {$end + 2 * $P}]] $H]
    dict set plan vpwr_run [list $end [lindex $lower_vpwr 0] [snap [expr {$end + 2 * $P}]] [lindex $lower_vpwr 1]]
    dict set plan vss_strap [list $left 0 [dict get $plan right] $strap]
    dict set plan vdd_strap [list $left [snap [expr {$H - $strap}]] [snap [expr {$end + 2 * $P}]] $H]

    # The upper row's nwell is joined to the left slice's.
    dict set plan bridge [list [snap [expr {$left - $left_margin}]] [snap [expr {$upper_y + $well_y1}]] $start [snap [expr {$upper_y + $well_y2}]]]

    dict set plan reach [tap_distance $plan $inverter $tap]
    return $plan
}

# Most distance from a point of an inverter's diffusion to the nearest tap diffusion of its row,
# sampled every 10 nm along each diffusion's top and bottom edges; an error past tap_reach.
proc ::pts::kitrow::tap_distance {plan inverter tap} {
    variable tap_reach
    set taps {}
    foreach entry [dict get $plan cells] {
        lassign $entry kind name x y mirrored
        if {$kind ne "tap"} continue
        foreach box [diffusions $tap] { dict lappend taps $y [place_box $box $x $y $mirrored [dict get $tap width]] }
    }
    set worst 0.0
    foreach entry [dict get $plan cells] {
        lassign $entry kind name x y mirrored
        if {$kind ne "inverter"} continue
        if {![dict exists $taps $y]} { error "pts::kitrow: the row of $name has no tap" }
        foreach box [diffusions $inverter] {
            lassign [place_box $box $x $y $mirrored [dict get $inverter width]] x1 y1 x2 y2
            for {set px $x1} {$px <= $x2 + 1e-9} {set px [expr {$px + 0.01}]} {
                foreach py [list $y1 $y2] {
                    set nearest Inf
                    foreach tap_box [dict get $taps $y] {
                        set nearest [expr {min($nearest, [box_distance $px $py $tap_box])}]
                    }
                    set worst [expr {max($worst, $nearest)}]
                }
            }
        }
    }
    if {$worst > $tap_reach + 1e-9} {
        error "pts::kitrow: a kit diffusion lies [format %.2f $worst] um from its row's nearest tap, over $tap_reach um"
    }
    return [format %.2f $worst]
}

proc ::pts::kitrow::place_box {box x y mirrored width} {
    lassign $box x1 y1 x2 y2
    if {$mirrored} { lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2 }
    return [list [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]] [snap [expr {$x + $x2}]] [snap [expr {$y + $y2}]]]
}

proc ::pts::kitrow::box_distance {px py box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {max($x1 - $px, 0.0, $px - $x2)}]
    set dy [expr {max($y1 - $py, 0.0, $py - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# placed pin spot of inverter xI
proc ::pts::kitrow::spot {plan inverter name pin} {
    foreach entry [dict get $plan cells] {
        lassign $entry kind instance x y mirrored
        if {$instance eq $name} { return [place_box [pin_spot $inverter $pin] $x $y $mirrored [dict get $inverter width]] }
    }
    error "pts::kitrow: no kit inverter $name"
}

# ROUTES

# Stages in one row are joined by a met1 jumper between mcons on the pin spots; the jumper is
# taller than wide at its ends (m1.5 across y), so that jumpers one cell apart keep m1.2.
proc ::pts::kitrow::jumpers {plan inverter} {
    set count [dict get $plan count]
    set per_row [dict get $plan per_row]
    set jumpers {}
    for {set i 1} {$i < $count} {incr i} {
        if {$i == $per_row} continue
        set from [spot $plan $inverter x$i Y]
        set to [spot $plan $inverter x[expr {$i + 1}] A]
        lassign [bbox [list $from $to]] x1 y1 x2 y2
        if {abs([lindex $from 1] - [lindex $to 1]) > 1e-6} { error "pts::kitrow: the pin spots of x$i and x[expr {$i + 1}] differ in y" }
        lappend jumpers [list r$i [list [snap [expr {$x1 - [rule m1.4]}]] [snap [expr {$y1 - [rule m1.5]}]] \
                                        [snap [expr {$x2 + [rule m1.4]}]] [snap [expr {$y2 + [rule m1.5]}]]] $from $to]
    }
    set previous ""
    foreach jumper [lsort -real -index {1 1} [lsort -real -index {1 0} $jumpers]] {
        lassign $jumper net box
        if {$previous ne "" && [lindex $previous 1] == [lindex $box 1] && [lindex $box 0] - [lindex $previous 2] < [rule m1.2] - 1e-9} {
            error "pts::kitrow: the jumper of $net is within m1.2 of its neighbour"
        }
        set previous $box
    }
    return $jumpers
}

# via1 with its met1 and met2 landings, centred on (x, y); the landings are longer across y
proc ::pts::kitrow::via_stack {x y} {
    set half [expr {([rule via.1a] + 2 * [rule via.4a]) / 2.0}]
    set long [expr {$half + [rule via.5a] - [rule via.4a]}]
    set cut [list [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]]
    set landing [list [snap [expr {$x - $half}]] [snap [expr {$y - $long}]] [snap [expr {$x + $half}]] [snap [expr {$y + $long}]]]
    return [dict create via1 $cut metal1 $landing metal2 $landing]
}

proc ::pts::kitrow::spot_centre {spot} {
    lassign $spot x1 y1 x2 y2
    return [list [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}

# The turn between the rows: a met2 column from the last upper stage's Y down to the first lower
# stage's A, over both inner rails.
proc ::pts::kitrow::turn {plan inverter} {
    set per_row [dict get $plan per_row]
    set from [spot $plan $inverter x$per_row Y]
    set to [spot $plan $inverter x[expr {$per_row + 1}] A]
    lassign [spot_centre $from] x_from y_from
    lassign [spot_centre $to] x_to y_to
    set top [via_stack $x_from $y_from]
    set bottom [via_stack $x_to $y_to]
    set half [expr {[rule m2.1] / 2.0}]
    set column [list [snap [expr {min($x_from, $x_to) - $half}]] $y_to [snap [expr {max($x_from, $x_to) + $half}]] $y_from]
    return [dict create net r$per_row spots [list $from $to] vias [list $top $bottom] metal2 [list $column]]
}

# PAINTING (Magic)

proc ::pts::kitrow::paint_box {type box} {
    paint_rect $type {*}$box
}

proc ::pts::kitrow::paint_stack {stack} {
    foreach type {metal1 metal2 via1} { paint_box $type [dict get $stack $type] }
}

proc ::pts::kitrow::place_cell {name instance x y mirrored width} {
    set path [mag_path $name]
    if {![file exists $path]} { error "pts::kitrow: no kit cell $path" }
    if {$mirrored} {
        set_box [snap [expr {$x + $width}]] $y [snap [expr {$x + $width + [rule x.1b]}]] [snap [expr {$y + [rule x.1b]}]]
        getcell $path h child 0 0
    } else {
        set_box $x $y [snap [expr {$x + [rule x.1b]}]] [snap [expr {$y + [rule x.1b]}]]
        getcell $path child 0 0
    }
    identify $instance
    select clear
}

# The kit part: cells, rails, strips, nwell bridge and the stage wires of r1 ... r(count-1).
proc ::pts::kitrow::paint {plan inverter tap} {
    foreach entry [dict get $plan cells] {
        lassign $entry kind instance x y mirrored
        set cell [expr {$kind eq "tap" ? $tap : $inverter}]
        place_cell [dict get $cell name] $instance $x $y $mirrored [dict get $cell width]
    }

    foreach key {vss_strap vdd_strap vss_strip vgnd_run vdd_strip vpwr_run} { paint_box metal1 [dict get $plan $key] }
    paint_box nwell [dict get $plan bridge]

    foreach jumper [jumpers $plan $inverter] {
        lassign $jumper net box from to
        paint_box metal1 $box
        paint_box mcon $from
        paint_box mcon $to
    }
    set turn [turn $plan $inverter]
    foreach spot [dict get $turn spots] { paint_box mcon $spot }
    foreach stack [dict get $turn vias] { paint_stack $stack }
    foreach box [dict get $turn metal2] { paint_box metal2 $box }
}

# The two wires that leave the kit part, given the met1 pin strips {x1 y1 x2 y2} of the slices they
# reach. r0 runs on met2 from the NAND2's Y, over its A, to the first stage's A. The last stage's Y
# drops onto a met2 spine under the lower row's pin spots, which runs from the NAND2's A to the
# buffer's A and rises into each pin strip at its bottom.
proc ::pts::kitrow::ends {plan inverter nand_y nand_a buffer_a} {
    set count [dict get $plan count]
    set long [expr {([rule via.1a] + 2 * [rule via.4a]) / 2.0 + [rule via.5a] - [rule via.4a]}]
    set half_track [expr {[rule m2.1] / 2.0}]
    set shapes [dict create mcon {} stack {} metal1 {} metal2 {}]

    # r0
    lassign $nand_y px1 py1 px2 py2
    set entry_y [snap [expr {$py2 - $long}]]
    set entry_x [snap [expr {($px1 + $px2) / 2.0}]]
    set first [spot $plan $inverter x1 A]
    lassign [spot_centre $first] ax ay
    dict lappend shapes stack [via_stack $entry_x $entry_y] [via_stack $ax $entry_y]
    dict lappend shapes metal2 [list $entry_x [snap [expr {$entry_y - $half_track}]] $ax [snap [expr {$entry_y + $half_track}]]]
    dict lappend shapes mcon $first
    set landing [dict get [via_stack $ax $entry_y] metal1]
    lassign $first sx1 sy1 sx2 sy2
    dict lappend shapes metal1 [list [lindex $landing 0] [snap [expr {min([lindex $landing 1], $sy1 - [rule m1.5])}]] \
                                     [lindex $landing 2] [snap [expr {max([lindex $landing 3], $sy2 + [rule m1.5])}]]]

    # r(count), with the spine kept m2.2 below the turn's lower landing
    set last [spot $plan $inverter x$count Y]
    lassign [spot_centre $last] lx ly
    set turn_bottom [lindex [dict get [lindex [dict get [turn $plan $inverter] vias] 1] metal2] 1]
    set spine_y [snap [expr {$turn_bottom - [rule m2.2] - $half_track}]]
    if {$spine_y - $half_track < $::pts::slice::strap - 1e-9} { error "pts::kitrow: no room for the return spine above the VSS strap" }
    dict lappend shapes mcon $last
    dict lappend shapes stack [via_stack $lx $ly]
    dict lappend shapes metal2 [list [snap [expr {$lx - $half_track}]] [snap [expr {$spine_y - $half_track}]] [snap [expr {$lx + $half_track}]] $ly]
    set pin_xs {}
    foreach pin [list $nand_a $buffer_a] {
        lassign $pin px1 py1 px2 py2
        set x [snap [expr {($px1 + $px2) / 2.0}]]
        set y [snap [expr {$py1 + $long}]]
        if {$y > $py2 - $long + 1e-9} { error "pts::kitrow: a pin strip is too short for a via1" }
        dict lappend shapes stack [via_stack $x $y]
        dict lappend shapes metal2 [list [snap [expr {$x - $half_track}]] [snap [expr {$spine_y - $half_track}]] [snap [expr {$x + $half_track}]] $y]
        lappend pin_xs $x
    }
    lassign [lsort -real $pin_xs] west east
    dict lappend shapes metal2 [list [snap [expr {$west - $half_track}]] [snap [expr {$spine_y - $half_track}]] \
                                     [snap [expr {$east + $half_track}]] [snap [expr {$spine_y + $half_track}]]]
    if {$lx < $west || $lx > $east} { error "pts::kitrow: the last stage is not between the NAND2 and the buffer" }
    dict set shapes spine_y $spine_y
    return $shapes
}

proc ::pts::kitrow::paint_ends {shapes} {
    foreach box [dict get $shapes mcon] { paint_box mcon $box }
    foreach stack [dict get $shapes stack] { paint_stack $stack }
    foreach type {metal1 metal2} {
        foreach box [dict get $shapes $type] { paint_box $type $box }
    }
}

# RING CELL

# pin strip of a placed slice as a met1 box
proc ::pts::kitrow::pin_box {instance info pin} {
    return [::pts::ring::strip_box {*}[::pts::ring::pin $instance $info $pin]]
}

# pts_ring_hd with every view: the NAND2, the kit part, and the library's divider past the nwell gap.
# The body of the layout script; Magic is left at the end.
proc ::pts::kitrow::ring_cell {cell root} {
    variable inverter
    variable tap
    set enable $::pts::ring::enable
    set buffer $::pts::ring::tap_buffer
    set H $::pts::slice::H
    set strap $::pts::slice::strap
    if {[catch {
        source [file join $root sim cells.tcl]
        if {[::cells::ports $cell] ne $::pts::ring::ports} { error "the cell list gives the ports [::cells::ports $cell], the ring draws $::pts::ring::ports" }
        set info [::pts::ring::views $root [list $enable $buffer $::pts::ring::flop]]
        set kit [dict create inverter [read_mag [mag_path $inverter]] tap [read_mag [mag_path $tap]]]
        set x0 [::pts::ring::instance x0 $enable 0 {A r18 EN EN Y r0 VDD VDD VSS VSS}]
        set margins [list [lindex [::pts::ring::nwell_margins [dict get $info $enable]] 1] [lindex [::pts::ring::nwell_margins [dict get $info $buffer]] 0]]
        set plan [plan [dict get $info $enable width] $::pts::ring::stages [dict get $kit inverter] [dict get $kit tap] $margins]
        set xb1 [::pts::ring::instance xb1 $buffer [dict get $plan right] {A r18 Y clkb VDD VDD_DIV VSS VSS}]
        set ends [ends $plan [dict get $kit inverter] [pin_box $x0 $info Y] [pin_box $x0 $info A] [pin_box $xb1 $info A]]

        cd [file join $root build mag]
        drc off
        load $cell -silent
        ::pts::ring::place $x0
        paint $plan [dict get $kit inverter] [dict get $kit tap]
        set divider [::pts::ring::divider [dict get $plan right] $root]
        if {abs([dict get $divider a] - [lindex [::pts::ring::pin $xb1 $info A] 0]) > 1e-6} {
            error "the divider's tap buffer A is at x = [dict get $divider a] um, not where the return spine rises"
        }
        paint_ends $ends
        set width [dict get $divider right]
        ::pts::ring::paint_labels [list \
            [list EN input signal [pin_box $x0 $info EN]] \
            [list VDD inout power [list 0 [snap [expr {$H - $strap}]] [lindex [dict get $plan vdd_strap] 2] $H]] \
            [list VSS inout ground [list 0 0 $width $strap]]]
        set_boundary $width
        ::pts::write_views $cell $root

        set area [format %.3f [expr {$width * $H}]]
        puts "$cell: width $width um, area $area um2, kit rows x = [dict get $plan start] to [dict get $plan end] um,\
              divider from x = [dict get $plan right] um, farthest diffusion [dict get $plan reach] um from a tap"
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
