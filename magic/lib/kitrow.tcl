source [file join [file dirname [info script]] ring.tcl]

# The reference ring's stages as two rows of the kit's sky130_fd_sc_hd cells inside one slice, so
# that every device on VDD is the kit's. The lower row's VGND rail lies on the VSS strap and the upper
# row's VPWR rail on the VDD strap. The enable NAND2 x0 sits at the left end of the lower row. x1 ...
# x9 run left to right along the upper row and x10 ... x18 back along the lower row, mirrored, to end
# beside x0's A, so that within a row each stage reaches the next through one short met1 jumper. The
# upper row is one NAND2 shorter and ends flush with the lower row on the right, which puts x1 over
# x18 and x9 over x10, so r0 and r9 cross between the rows on short met2 risers.
#
# The two inner rails would cross if both ran to the same side. The upper row's VGND therefore leaves
# to the left onto a met1 strip down to the VSS strap, and the lower row's VPWR leaves to the right
# onto a strip up to the VDD strap. Each row has a kit tap cell at both ends.
namespace eval ::pts::kitrow {
    namespace path ::pts

    variable inverter sky130_fd_sc_hd__inv_1
    variable enable   sky130_fd_sc_hd__nand2_1
    variable tap      sky130_fd_sc_hd__tapvpwrvgnd_1
    variable stage_pins {inverter {A Y} enable {A B Y}}   ;# contacted from met1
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

# The stage pins are contacted at one height, the lowest at which every one of them has a label box.
# The NAND2's Y has lower labels than the inverter's pins, so the lowest box of each pin would not do.
proc ::pts::kitrow::level {kit} {
    variable stage_pins
    set shared {}
    set first 1
    dict for {kind pins} $stage_pins {
        set cell [dict get $kit $kind]
        foreach pin $pins {
            if {![dict exists $cell pins $pin]} { error "pts::kitrow: [dict get $cell name] has no pin $pin" }
            set heights [lmap box [dict get $cell pins $pin] { lindex $box 1 }]
            if {$first} {
                set shared $heights
                set first 0
            } else {
                set shared [lmap height $shared { expr {$height in $heights ? $height : [continue]} }]
            }
        }
    }
    if {![llength $shared]} { error "pts::kitrow: the kit cells' stage pins have no label height in common" }
    return [lindex [lsort -real $shared] 0]
}

# the label box of a pin at the contact height
proc ::pts::kitrow::pin_spot {cell pin level} {
    if {![dict exists $cell pins $pin]} { error "pts::kitrow: [dict get $cell name] has no pin $pin" }
    foreach box [dict get $cell pins $pin] {
        if {abs([lindex $box 1] - $level) < 1e-6} { return $box }
    }
    error "pts::kitrow: pin $pin of [dict get $cell name] has no label at y = $level um"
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

# Geometry of the kit part in um, without painting. The part starts at the slice's left edge and
# holds the enable and count inverters in two rows. inverter, enable and tap are read_mag dicts, and
# right_margin gives how far the nwell of the slice to the right stands inside its edge
# (::pts::ring::nwell_margins).
proc ::pts::kitrow::plan {count inverter enable tap right_margin} {
    set H $::pts::slice::H
    set P $::pts::slice::P
    set strap $::pts::slice::strap
    if {![string is integer -strict $count] || $count < 2 || $count % 2 != 0} {
        error "pts::kitrow: $count inverters do not fill two rows"
    }
    set per_row [expr {$count / 2}]
    set kit [dict create inverter $inverter enable $enable tap $tap]
    dict for {kind cell} $kit {
        if {abs([dict get $cell height] - [dict get $inverter height]) > 1e-6} { error "pts::kitrow: the $kind and the inverter differ in height" }
        set pitches [expr {[dict get $cell width] / $P}]
        if {abs($pitches - round($pitches)) > 1e-6} { error "pts::kitrow: a kit cell [dict get $cell width] um wide is off the $P um pitch" }
        check_rails $cell $strap
    }
    set height [dict get $inverter height]
    set inverter_width [dict get $inverter width]
    set enable_width [dict get $enable width]
    set tap_width [dict get $tap width]

    # rows: the lower one's VGND on the VSS strap, the upper one's VPWR on the VDD strap
    set lower_y [snap [expr {$strap / 2.0}]]
    set upper_y [snap [expr {$H - $strap / 2.0 - $height}]]
    set all_layers {}
    set wells {}
    dict for {kind cell} $kit {
        lappend all_layers {*}[concat {*}[dict values [dict get $cell layers]]]
        lassign [bbox [dict get $cell layers nwell]] well_x1 well_y1 well_x2 well_y2
        lappend wells [list [expr {-$well_x1}] $well_y1 [expr {$well_x2 - [dict get $cell width]}] $well_y2]
    }
    set extent [bbox $all_layers]
    if {$lower_y + [lindex $extent 1] < -1e-6 || $upper_y + [lindex $extent 3] > $H + 1e-6} {
        error "pts::kitrow: a kit row reaches out of the slice's height"
    }
    set rail_half [expr {([lindex [dict get $inverter rails VPWR] 3] - [lindex [dict get $inverter rails VPWR] 1]) / 2.0}]
    set lower_vpwr [list [snap [expr {$lower_y + $height - $rail_half}]] [snap [expr {$lower_y + $height + $rail_half}]]]
    set upper_vgnd [list [snap [expr {$upper_y - $rail_half}]] [snap [expr {$upper_y + $rail_half}]]]
    if {[lindex $upper_vgnd 0] - [lindex $lower_vpwr 1] < [rule m1.2] - 1e-9} { error "pts::kitrow: the rows' inner rails break m1.2" }
    lassign [bbox $wells] - well_bottom - well_top
    if {($upper_y + $well_bottom) - ($lower_y + $well_top) < [rule nwell.2a] - 1e-9} { error "pts::kitrow: the rows' nwells break nwell.2a" }
    set overhang [snap [tcl::mathfunc::max {*}[concat {*}[lmap well $wells { list [lindex $well 0] [lindex $well 2] }]]]]

    # x: VSS strip, space, rows, space, VDD strip, then the nwell gap to the next slice, which must
    # also hold the VDD strip and keep m1.2 from the next strap
    set plan [dict create count $count per_row $per_row kit $kit level [level $kit]]
    set start [snap [expr {2 * $P}]]
    set end [snap [expr {$start + 2 * $tap_width + $enable_width + $per_row * $inverter_width}]]
    set upper_start [snap [expr {$start + $enable_width}]]
    set gap [::pts::ring::gap [expr {-$overhang}] $right_margin]
    set strip_room [snap [expr {ceil((2 * $P + [rule m1.2]) / $P - 1e-9) * $P}]]
    set gap [expr {max($gap, $strip_room)}]
    dict set plan start $start
    dict set plan upper_start $upper_start
    dict set plan end $end
    dict set plan right [snap [expr {$end + $gap}]]
    dict set plan lower_y $lower_y
    dict set plan upper_y $upper_y

    # cells: kind, instance, x of the left edge, row origin, mirrored
    set cells {}
    lappend cells [list tap tap_upper_0 $upper_start $upper_y 0]
    lappend cells [list tap tap_upper_1 [snap [expr {$end - $tap_width}]] $upper_y 0]
    lappend cells [list tap tap_lower_0 $start $lower_y 0]
    lappend cells [list tap tap_lower_1 [snap [expr {$end - $tap_width}]] $lower_y 0]
    lappend cells [list enable x0 [snap [expr {$start + $tap_width}]] $lower_y 0]
    set first [expr {$start + $tap_width + $enable_width}]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i <= $per_row} {
            set slot [expr {$i - 1}]
            lappend cells [list inverter x$i [snap [expr {$first + $slot * $inverter_width}]] $upper_y 0]
        } else {
            set slot [expr {$count - $i}]
            lappend cells [list inverter x$i [snap [expr {$first + $slot * $inverter_width}]] $lower_y 1]
        }
    }
    dict set plan cells $cells

    # rail joins
    dict set plan vss_strip [list 0 0 $P [lindex $upper_vgnd 1]]
    dict set plan vgnd_run [list 0 [lindex $upper_vgnd 0] $upper_start [lindex $upper_vgnd 1]]
    dict set plan vdd_strip [list [snap [expr {$end + $P}]] [lindex $lower_vpwr 0] [snap [expr {$end + 2 * $P}]] $H]
    dict set plan vpwr_run [list $end [lindex $lower_vpwr 0] [snap [expr {$end + 2 * $P}]] [lindex $lower_vpwr 1]]
    dict set plan vss_strap [list 0 0 [dict get $plan right] $strap]
    dict set plan vdd_strap [list 0 [snap [expr {$H - $strap}]] [snap [expr {$end + 2 * $P}]] $H]

    # The upper row's nwell is carried to the left edge, so that it merges with the nwell of a slice
    # abutting there, which reaches its own edge.
    lassign [bbox [dict get $inverter layers nwell]] - row_well_y1 - row_well_y2
    dict set plan bridge [list 0 [snap [expr {$upper_y + $row_well_y1}]] $upper_start [snap [expr {$upper_y + $row_well_y2}]]]

    dict set plan reach [tap_distance $plan]
    return $plan
}

# Most distance from a point of a stage's diffusion to the nearest tap diffusion of its row, sampled
# every 10 nm along each diffusion's top and bottom edges; an error past tap_reach.
proc ::pts::kitrow::tap_distance {plan} {
    variable tap_reach
    set kit [dict get $plan kit]
    set tap [dict get $kit tap]
    set taps {}
    foreach entry [dict get $plan cells] {
        lassign $entry kind name x y mirrored
        if {$kind ne "tap"} continue
        foreach box [diffusions $tap] { dict lappend taps $y [place_box $box $x $y $mirrored [dict get $tap width]] }
    }
    set worst 0.0
    foreach entry [dict get $plan cells] {
        lassign $entry kind name x y mirrored
        if {$kind eq "tap"} continue
        if {![dict exists $taps $y]} { error "pts::kitrow: the row of $name has no tap" }
        set cell [dict get $kit $kind]
        foreach box [diffusions $cell] {
            lassign [place_box $box $x $y $mirrored [dict get $cell width]] x1 y1 x2 y2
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

# placed pin spot of a stage (x0 ... x18)
proc ::pts::kitrow::spot {plan name pin} {
    foreach entry [dict get $plan cells] {
        lassign $entry kind instance x y mirrored
        if {$instance ne $name} continue
        set cell [dict get $plan kit $kind]
        return [place_box [pin_spot $cell $pin [dict get $plan level]] $x $y $mirrored [dict get $cell width]]
    }
    error "pts::kitrow: no kit stage $name"
}

# ROUTES

# Stage outputs joined within a row, as {net from to pin}: r1 ... r(n-1) except the turn, and the
# last stage's Y onto the NAND2's A.
proc ::pts::kitrow::links {plan} {
    set count [dict get $plan count]
    set links {}
    for {set i 1} {$i < $count} {incr i} {
        if {$i == [dict get $plan per_row]} continue
        lappend links [list r$i x$i x[expr {$i + 1}] A]
    }
    lappend links [list r$count x$count x0 A]
    return $links
}

# Each link is a met1 jumper between mcons on the pin spots; the jumper is taller than wide at its
# ends (m1.5 across y), so that jumpers one cell apart keep m1.2.
proc ::pts::kitrow::jumpers {plan} {
    set jumpers {}
    foreach link [links $plan] {
        lassign $link net from_name to_name pin
        set from [spot $plan $from_name Y]
        set to [spot $plan $to_name $pin]
        lassign [bbox [list $from $to]] x1 y1 x2 y2
        if {abs([lindex $from 1] - [lindex $to 1]) > 1e-6} { error "pts::kitrow: the pin spots of $from_name and $to_name differ in y" }
        lappend jumpers [list $net [list [snap [expr {$x1 - [rule m1.4]}]] [snap [expr {$y1 - [rule m1.5]}]] \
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

# A met2 wire between pin spots of the two rows, over both inner rails: a column at the first
# spot's x, then a run at the second spot's y, with a via stack on each spot.
proc ::pts::kitrow::riser {net from to} {
    lassign [spot_centre $from] x_from y_from
    lassign [spot_centre $to] x_to y_to
    set half [expr {[rule m2.1] / 2.0}]
    set column [list [snap [expr {$x_from - $half}]] [snap [expr {min($y_from, $y_to)}]] [snap [expr {$x_from + $half}]] [snap [expr {max($y_from, $y_to)}]]]
    set run [list [snap [expr {min($x_from, $x_to) - $half}]] [snap [expr {$y_to - $half}]] \
                  [snap [expr {max($x_from, $x_to) + $half}]] [snap [expr {$y_to + $half}]]]
    return [dict create net $net spots [list $from $to] vias [list [via_stack $x_from $y_from] [via_stack $x_to $y_to]] metal2 [list $column $run]]
}

# r0 from the NAND2's Y up to x1's A
proc ::pts::kitrow::entry {plan} {
    return [riser r0 [spot $plan x0 Y] [spot $plan x1 A]]
}

# the turn: the last upper stage's Y down to the first lower stage's A
proc ::pts::kitrow::turn {plan} {
    set per_row [dict get $plan per_row]
    return [riser r$per_row [spot $plan x$per_row Y] [spot $plan x[expr {$per_row + 1}] A]]
}

# EN: a met1 strip as wide as a library pin over the NAND2's B, between the lower row's rails, and
# clear of the row's other met1 (r0's landing on Y and the jumpers).
proc ::pts::kitrow::enable_pin {plan} {
    set spot [spot $plan x0 B]
    lassign [spot_centre $spot] x
    set inverter [dict get $plan kit inverter]
    set lower_y [dict get $plan lower_y]
    set bottom [snap [expr {$lower_y + [lindex [dict get $inverter rails VGND] 3] + [rule m1.2]}]]
    set top [snap [expr {$lower_y + [lindex [dict get $inverter rails VPWR] 1] - [rule m1.2]}]]
    set strip [::pts::ring::strip_box $x $bottom $top]

    set others [lmap jumper [jumpers $plan] { lindex $jumper 1 }]
    foreach stack [dict get [entry $plan] vias] { lappend others [dict get $stack metal1] }
    lassign $strip sx1 sy1 sx2 sy2
    foreach box $others {
        lassign $box x1 y1 x2 y2
        set dx [expr {max($x1 - $sx2, $sx1 - $x2)}]
        set dy [expr {max($y1 - $sy2, $sy1 - $y2)}]
        if {$dx < [rule m1.2] - 1e-9 && $dy < [rule m1.2] - 1e-9} {
            error "pts::kitrow: the EN strip is within m1.2 of met1 at [join $box { }]"
        }
    }
    return [dict create spot $spot strip $strip]
}

# r18 leaves the last stage's Y on a via stack down to a met2 spine under the lower row's pin spots,
# which runs east to the tap buffer's A strip (buffer_a, a met1 box) and rises into it at its
# bottom. The spine keeps m2.2 under the turn's lower landing. r0's landing on x0's Y is as low, but
# it lies west of the last stage, where the spine starts.
proc ::pts::kitrow::spine {plan buffer_a} {
    set count [dict get $plan count]
    set long [expr {([rule via.1a] + 2 * [rule via.4a]) / 2.0 + [rule via.5a] - [rule via.4a]}]
    set half_track [expr {[rule m2.1] / 2.0}]

    set last [spot $plan x$count Y]
    lassign [spot_centre $last] lx ly
    set turn_bottom [lindex [dict get [lindex [dict get [turn $plan] vias] 1] metal2] 1]
    set spine_y [snap [expr {$turn_bottom - [rule m2.2] - $half_track}]]
    if {$spine_y - $half_track < $::pts::slice::strap - 1e-9} { error "pts::kitrow: no room for the return spine above the VSS strap" }

    lassign $buffer_a px1 py1 px2 py2
    set bx [snap [expr {($px1 + $px2) / 2.0}]]
    set by [snap [expr {$py1 + $long}]]
    if {$by > $py2 - $long + 1e-9} { error "pts::kitrow: a pin strip is too short for a via1" }
    if {$bx <= $lx} { error "pts::kitrow: the tap buffer's A is not east of the last stage" }

    set shapes [dict create spine_y $spine_y mcon [list $last] stack [list [via_stack $lx $ly] [via_stack $bx $by]]]
    dict set shapes metal2 [list \
        [list [snap [expr {$lx - $half_track}]] [snap [expr {$spine_y - $half_track}]] [snap [expr {$lx + $half_track}]] $ly] \
        [list [snap [expr {$bx - $half_track}]] [snap [expr {$spine_y - $half_track}]] [snap [expr {$bx + $half_track}]] $by] \
        [list [snap [expr {$lx - $half_track}]] [snap [expr {$spine_y - $half_track}]] [snap [expr {$bx + $half_track}]] [snap [expr {$spine_y + $half_track}]]]]
    return $shapes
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

proc ::pts::kitrow::paint_riser {riser} {
    foreach spot [dict get $riser spots] { paint_box mcon $spot }
    foreach stack [dict get $riser vias] { paint_stack $stack }
    foreach box [dict get $riser metal2] { paint_box metal2 $box }
}

# The kit part: cells, rails, strips, nwell bridge, every stage wire but r18's spine, and EN.
proc ::pts::kitrow::paint {plan} {
    foreach entry [dict get $plan cells] {
        lassign $entry kind instance x y mirrored
        set cell [dict get $plan kit $kind]
        place_cell [dict get $cell name] $instance $x $y $mirrored [dict get $cell width]
    }

    foreach key {vss_strap vdd_strap vss_strip vgnd_run vdd_strip vpwr_run} { paint_box metal1 [dict get $plan $key] }
    paint_box nwell [dict get $plan bridge]

    foreach jumper [jumpers $plan] {
        lassign $jumper net box from to
        paint_box metal1 $box
        paint_box mcon $from
        paint_box mcon $to
    }
    paint_riser [entry $plan]
    paint_riser [turn $plan]

    set pin [enable_pin $plan]
    paint_box mcon [dict get $pin spot]
    paint_box metal1 [dict get $pin strip]
}

proc ::pts::kitrow::paint_spine {shapes} {
    foreach box [dict get $shapes mcon] { paint_box mcon $box }
    foreach stack [dict get $shapes stack] { paint_stack $stack }
    foreach box [dict get $shapes metal2] { paint_box metal2 $box }
}

# RING CELL

# pts_ring_hd with every view: the kit part, then the library's divider past the nwell gap.
# The body of the layout script; Magic is left at the end.
proc ::pts::kitrow::ring_cell {cell root} {
    variable inverter
    variable enable
    variable tap
    set buffer $::pts::ring::tap_buffer
    set H $::pts::slice::H
    set strap $::pts::slice::strap
    if {[catch {
        source [file join $root sim cells.tcl]
        if {[::cells::ports $cell] ne $::pts::ring::ports} { error "the cell list gives the ports [::cells::ports $cell], the ring draws $::pts::ring::ports" }
        set info [::pts::ring::views $root [list $buffer]]
        set margin [lindex [::pts::ring::nwell_margins [dict get $info $buffer]] 0]
        set plan [plan $::pts::ring::stages [read_mag [mag_path $inverter]] [read_mag [mag_path $enable]] [read_mag [mag_path $tap]] $margin]
        set xb1 [::pts::ring::instance xb1 $buffer [dict get $plan right] {A r18 Y clkb VDD VDD_DIV VSS VSS}]
        set spine [spine $plan [::pts::ring::strip_box {*}[::pts::ring::pin $xb1 $info A]]]
        set pin [enable_pin $plan]

        cd [file join $root build mag]
        drc off
        load $cell -silent
        paint $plan
        set divider [::pts::ring::divider [dict get $plan right] $root]
        if {abs([dict get $divider a] - [lindex [::pts::ring::pin $xb1 $info A] 0]) > 1e-6} {
            error "the divider's tap buffer A is at x = [dict get $divider a] um, not where the return spine rises"
        }
        paint_spine $spine
        set width [dict get $divider right]
        ::pts::ring::paint_labels [list \
            [list EN input signal [dict get $pin strip]] \
            [list VDD inout power [dict get $plan vdd_strap]] \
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
