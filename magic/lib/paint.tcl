# paint.tcl: procedures that paint the parts of a slice into Magic's edit cell (sky130A tech).
# Every length is in um and comes from rules.tcl (pts::rule) or from the slice constants
# (slice.tcl); a procedure takes positions, never a bare rule value.
# Implants (nsdm, psdm), lvtn and npc are not painted: Magic derives them from the types
# (ndiff/pdiff, nmoslvt, pc) when it writes GDS, growing them by the rules' enclosures.

source [file join [file dirname [info script]] slice.tcl]

namespace eval ::pts {
    # Magic types for each kit device: diffusion, gate (channel) and diffusion contact.
    variable device_types {
        nfet_01v8_lvt {diff ndiff gate nmoslvt contact ndc polarity n}
        nfet_01v8     {diff ndiff gate nmos    contact ndc polarity n}
        pfet_01v8     {diff pdiff gate pmos    contact pdc polarity p}
        pfet_01v8_lvt {diff pdiff gate pmoslvt contact pdc polarity p}
    }
}

# um to Magic internal units; a length off the manufacturing grid is an error.
proc ::pts::internal {um} {
    set per_unit [cif scale out]
    set i [expr {round($um / $per_unit)}]
    set n [expr {$um / [rule x.1b]}]
    if {abs($n - round($n)) > 1e-6} { error "pts: $um um is off the [rule x.1b] um grid" }
    return $i
}

proc ::pts::set_box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "pts: empty box $x1 $y1 $x2 $y2" }
    foreach v [list $x1 $y1 $x2 $y2] { internal $v }
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] { format %.3fum $v }]
}

proc ::pts::paint_rect {type x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $type
}

# A MOS device of K gate fingers, each W wide (the diffusion height) and L long, over one
# diffusion strip. Contact column 0 (a source) is at x0; column i at x0 + i P; the
# diffusion's bottom edge at ybot. Gates sit midway between columns and end in poly.8
# endcaps; each column has its licons and an li1 strip reaching li.5 past them.
# Returns a dict: columns, gates (x centres), diff {x1 y1 x2 y2}, li {y1 y2}, polarity.
proc ::pts::paint_mos {device K W L x0 ybot} {
    variable device_types
    if {![dict exists $device_types $device]} { error "pts::paint_mos: unknown device '$device'" }
    if {![string is integer -strict $K] || $K < 1} { error "pts::paint_mos: K = '$K' is not a count of fingers" }
    if {$W < [rule difftap.2] - 1e-9} { error "pts::paint_mos: W = $W um is under difftap.2 ([rule difftap.2] um)" }
    if {$L < [rule poly.1a] - 1e-9} { error "pts::paint_mos: L = $L um is under poly.1a ([rule poly.1a] um)" }
    set t [dict get $device_types $device]
    set P $::pts::slice::P
    set hc [expr {[rule licon.1] / 2.0}]
    set dh [slice::diff_half]
    set xl [snap [expr {$x0 - $dh}]]
    set xr [snap [expr {$x0 + $K * $P + $dh}]]
    set ytop [snap [expr {$ybot + $W}]]
    paint_rect [dict get $t diff] $xl $ybot $xr $ytop
    set columns {}
    set gates {}
    for {set i 0} {$i <= $K} {incr i} { lappend columns [snap [expr {$x0 + $i * $P}]] }
    for {set i 0} {$i < $K} {incr i} {
        set g [expr {$x0 + ($i + 0.5) * $P}]
        set g1 [snap [expr {$g - $L / 2.0}]]
        set g2 [snap [expr {$g + $L / 2.0}]]
        lappend gates [snap $g]
        paint_rect poly $g1 [snap [expr {$ybot - [rule poly.8]}]] $g2 [snap [expr {$ytop + [rule poly.8]}]]
        # Poly over diffusion composes to plain nmos/pmos; the channel is repainted as the device's type.
        paint_rect [dict get $t gate] $g1 $ybot $g2 $ytop
    }
    set c1 [snap [expr {$ybot + [rule licon.5a]}]]
    set c2 [snap [expr {$ytop - [rule licon.5a]}]]
    set l1 [snap [expr {$c1 - [rule li.5]}]]
    set l2 [snap [expr {$c2 + [rule li.5]}]]
    foreach c $columns {
        set xa [snap [expr {$c - $hc}]]
        set xb [snap [expr {$c + $hc}]]
        paint_rect [dict get $t contact] $xa $c1 $xb $c2
        paint_rect li $xa $l1 $xb $l2
    }
    return [dict create columns $columns gates $gates diff [list $xl $ybot $xr $ytop] \
                li [list $l1 $l2] polarity [dict get $t polarity]]
}

# An li1 strip one licon wide, centred on x, from y1 to y2.
proc ::pts::paint_li_column {x y1 y2} {
    set h [expr {[rule licon.1] / 2.0}]
    paint_rect li [snap [expr {$x - $h}]] $y1 [snap [expr {$x + $h}]] $y2
}

# A well tap: one row of licons (licon.7 of tap at both ends) on a tap strip from x1 to x2,
# bottom edge ybot, under an li1 rail from xr1 to xr2. Polarity p paints a ptap (psd, for
# VSS on the substrate), n an ntap (nsd, for VDD; the nwell is painted apart).
# Returns the li1 rail {x1 y1 x2 y2}.
proc ::pts::paint_tap {polarity x1 x2 ybot xr1 xr2} {
    switch -- $polarity {
        p { set diff psd; set cont psc }
        n { set diff nsd; set cont nsc }
        default { error "pts::paint_tap: polarity '$polarity' is neither p nor n" }
    }
    set ytop [snap [expr {$ybot + [rule licon.1]}]]
    paint_rect $diff $x1 $ybot $x2 $ytop
    paint_rect $cont [snap [expr {$x1 + [rule licon.7]}]] $ybot [snap [expr {$x2 - [rule licon.7]}]] $ytop
    paint_rect li $xr1 $ybot $xr2 $ytop
    return [list $xr1 $ybot $xr2 $ytop]
}

# A row of mcons over li1 from x1 to x2 (ct.2 / 2 inside each end, so that rows of abutting
# slices keep ct.2 between them), y1 to y2.
proc ::pts::paint_mcon_row {x1 y1 x2 y2} {
    set s [expr {[rule ct.2] / 2.0}]
    paint_rect mcon [snap [expr {$x1 + $s}]] $y1 [snap [expr {$x2 - $s}]] $y2
}

# One mcon centred on x, from y to y + ct.1.
proc ::pts::paint_mcon {x y} {
    set h [expr {[rule ct.1] / 2.0}]
    paint_rect mcon [snap [expr {$x - $h}]] $y [snap [expr {$x + $h}]] [snap [expr {$y + [rule ct.1]}]]
}

# A met1 supply strap from x1 to x2 and y1 to y2, with an mcon row down to its tap's li1 rail
# (rail = {x1 y1 x2 y2}), labelled as port NET of the given use.
proc ::pts::paint_strap {net index use x1 y1 x2 y2 rail} {
    lassign $rail rx1 ry1 rx2 ry2
    if {$ry1 < $y1 + [rule m1.4] - 1e-9 || $ry2 > $y2 - [rule m1.4] + 1e-9} {
        error "pts::paint_strap: the mcon row $ry1..$ry2 is not inside $net's strap with m1.4"
    }
    paint_rect metal1 $x1 $y1 $x2 $y2
    paint_mcon_row $rx1 $ry1 $rx2 $ry2
    label_port $net $index inout $use metal1 $x1 $y1 $x2 $y2
}

# A poly contact whose licon is centred on x with its bottom edge at y: the poly pad
# (licon.8a sideways, licon.8 above and below) and an li1 pad (li.5 sideways, grown
# sideways to li.6). Returns a dict: poly {x1 y1 x2 y2}, li {x1 y1 x2 y2}.
proc ::pts::paint_poly_contact {x y} {
    set c [rule licon.1]
    set hc [expr {$c / 2.0}]
    set y2 [snap [expr {$y + $c}]]
    set px [expr {$hc + [rule licon.8a]}]
    set poly [list [snap [expr {$x - $px}]] [snap [expr {$y - [rule licon.8]}]] \
                  [snap [expr {$x + $px}]] [snap [expr {$y2 + [rule licon.8]}]]]
    paint_rect poly {*}$poly
    paint_rect pc [snap [expr {$x - $hc}]] $y [snap [expr {$x + $hc}]] $y2
    set lw [expr {max($c + 2 * [rule li.5], [ongrid [expr {[rule li.6] / $c}]])}]
    # li.6 is a least area: grow one grid step past it, so the pad is not exactly at the limit.
    if {$lw * $c < [rule li.6] + 1e-9} { set lw [expr {$lw + 2 * [rule x.1b]}] }
    set li [list [snap [expr {$x - $lw / 2.0}]] $y [snap [expr {$x + $lw / 2.0}]] $y2]
    paint_rect li {*}$li
    return [dict create poly $poly li $li]
}

# A signal pin: a vertical met1 strip centred on x from y1 to y2, one mcon plus m1.4 each
# side wide, labelled as port NAME with its index, direction (input, output) and use.
proc ::pts::paint_pin {name index class x y1 y2} {
    set h [expr {[rule ct.1] / 2.0 + [rule m1.4]}]
    set x1 [snap [expr {$x - $h}]]
    set x2 [snap [expr {$x + $h}]]
    if {($x2 - $x1) * ($y2 - $y1) < [rule m1.6] - 1e-9} { error "pts::paint_pin: $name is under m1.6" }
    paint_rect metal1 $x1 $y1 $x2 $y2
    label_port $name $index $class signal metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# A port label over a whole rectangle on one layer of the top cell.
proc ::pts::label_port {name index class use layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

proc ::pts::paint_nwell {x1 y1 x2 y2} {
    if {$x2 - $x1 < [rule nwell.1] - 1e-9 || $y2 - $y1 < [rule nwell.1] - 1e-9} {
        error "pts::paint_nwell: nwell under nwell.1"
    }
    paint_rect nwell $x1 $y1 $x2 $y2
}

# An inverter slice: an nfet and a pfet of K fingers each (dicts with keys model K W L, W the
# finger width), sources to the rails, drains to one li1 bar (Y), gates to one poly bar and
# its poly contact (A). Port order A Y VDD VSS. Returns a dict: width, and each pin's x.
proc ::pts::paint_inverter {nmos pmos} {
    foreach d [list $nmos $pmos] {
        foreach k {model K W L} {
            if {![dict exists $d $k]} { error "pts::paint_inverter: a device has no $k" }
        }
    }
    set H $::pts::slice::H
    set P $::pts::slice::P
    set strap $::pts::slice::strap
    set r [slice::rows]
    set Kn [dict get $nmos K]
    set Kp [dict get $pmos K]
    set Wn [dict get $nmos W]
    set Wp [dict get $pmos W]
    if {$Wn > $::pts::slice::wn_max + 1e-9} { error "pts::paint_inverter: nfet finger $Wn um is over wn_max" }
    if {$Wp > [dict get $r wp_room] + 1e-9} { error "pts::paint_inverter: pfet finger $Wp um is over the room of [dict get $r wp_room] um" }
    set W [slice::width [expr {max($Kn, $Kp)}]]
    set inset [slice::side_inset]

    # Taps, straps, nwell: the same in every slice, reaching the side edges where they must join.
    set vss_rail [paint_tap p $inset [snap [expr {$W - $inset}]] [dict get $r ptap_bot] 0 $W]
    set vdd_rail [paint_tap n $inset [snap [expr {$W - $inset}]] [dict get $r ntap_bot] 0 $W]
    paint_nwell 0 [dict get $r nwell_bot] $W $H

    set x0 [slice::column 0]
    set n [paint_mos [dict get $nmos model] $Kn $Wn [dict get $nmos L] $x0 [snap [expr {[dict get $r ntop] - $Wn}]]]
    set p [paint_mos [dict get $pmos model] $Kp $Wp [dict get $pmos L] $x0 [dict get $r pbot]]
    if {[dict get $n polarity] ne "n" || [dict get $p polarity] ne "p"} { error "pts::paint_inverter: devices are not an nfet and a pfet" }

    set row1 [dict get $r row_bot]
    set row2 [dict get $r row_top]
    # Sources (even columns) to the rails, drains (odd columns) to the Y bar in the contact row.
    set drains {}
    set i 0
    foreach c [dict get $n columns] {
        if {$i % 2 == 0} {
            paint_li_column $c [lindex $vss_rail 1] [lindex [dict get $n li] 1]
        } else {
            paint_li_column $c [lindex [dict get $n li] 0] $row2
            lappend drains $c
        }
        incr i
    }
    set i 0
    foreach c [dict get $p columns] {
        if {$i % 2 == 0} {
            paint_li_column $c [lindex [dict get $p li] 0] [lindex $vdd_rail 3]
        } else {
            paint_li_column $c $row1 [lindex [dict get $p li] 1]
            lappend drains $c
        }
        incr i
    }
    set drains [lsort -real -unique $drains]
    set hc [expr {[rule licon.1] / 2.0}]
    paint_rect li [snap [expr {[lindex $drains 0] - $hc}]] $row1 [snap [expr {[lindex $drains end] + $hc}]] $row2

    # Gates: each finger's poly runs to one bar through the contact row; the bar ends in the
    # poly contact over column 0, which no li1 crosses in that row.
    set pcd [paint_poly_contact $x0 $row1]
    lassign [dict get $pcd poly] bx1 by1 bx2 by2
    set L [expr {max([dict get $nmos L], [dict get $pmos L])}]
    set last [lindex [lsort -real [concat [dict get $n gates] [dict get $p gates]]] end]
    paint_rect poly $bx1 $by1 [snap [expr {$last + $L / 2.0}]] $by2
    foreach g [dict get $n gates] {
        set h [expr {[dict get $nmos L] / 2.0}]
        paint_rect poly [snap [expr {$g - $h}]] [lindex [dict get $n diff] 3] [snap [expr {$g + $h}]] $by1
    }
    foreach g [dict get $p gates] {
        set h [expr {[dict get $pmos L] / 2.0}]
        paint_rect poly [snap [expr {$g - $h}]] $by2 [snap [expr {$g + $h}]] [lindex [dict get $p diff] 1]
    }

    # Pins: A over the poly contact (column 0), Y over the first drain column, both met1 strips
    # pin_tracks pitches long centred on the contact row, each with one mcon in that row.
    set xa $x0
    set xy [lindex $drains 0]
    set yc [expr {($row1 + $row2) / 2.0}]
    set half [expr {$::pts::slice::pin_tracks * $P / 2.0}]
    set y1 [snap [expr {$yc - $half}]]
    set y2 [snap [expr {$yc + $half}]]
    paint_mcon $xa $row1
    paint_mcon $xy $row1
    paint_pin A 1 input $xa $y1 $y2
    paint_pin Y 2 output $xy $y1 $y2

    paint_strap VDD 3 power 0 [snap [expr {$H - $strap}]] $W $H $vdd_rail
    paint_strap VSS 4 ground 0 0 $W $strap $vss_rail
    return [dict create width $W A $xa Y $xy]
}

# Fix the cell's boundary to the slice (W by H from the origin) and its LEF class.
# FIXED_BBOX is read in lambda while the session runs (Magic rescales it when it saves
# with magscale), so the numbers are converted with the tech's lambda, not the internal unit.
proc ::pts::set_boundary {W} {
    lassign [tech lambda] a b
    set lambda_um [expr {[cif scale out] * double($b) / $a}]
    set bbox {}
    foreach v [list 0 0 $W $::pts::slice::H] {
        set n [expr {$v / $lambda_um}]
        if {abs($n - round($n)) > 1e-3} { error "pts::set_boundary: $v um is not a whole number of lambda" }
        lappend bbox [expr {round($n)}]
    }
    property FIXED_BBOX $bbox
    property LEFclass BLOCK
}

# A committed view names the command that made it: a LEF comment line ahead of Magic's text.
proc ::pts::stamp_lef {path cell} {
    set f [open $path r]
    set text [read $f]
    close $f
    set f [open $path w]
    puts -nonewline $f "# $cell: written by magic/build.sh $cell (Magic lef write, magic/cells/$cell.tcl)\n$text"
    close $f
}

# Write build/mag/CELL.mag, build/gds/CELL.gds and (unless views leaves it out)
# build/lef/CELL.lef under root.
proc ::pts::write_views {cell root {views {mag gds lef}}} {
    foreach d {mag gds lef} { file mkdir [file join $root build $d] }
    set here [pwd]
    # save renames the cell after its file, so it runs in build/mag with the bare name;
    # the other writers take relative paths from there.
    cd [file join $root build mag]
    select clear
    save $cell
    gds write ../gds/$cell.gds
    if {"lef" in $views} { lef write ../lef/$cell }
    cd $here
    if {"lef" in $views} { stamp_lef [file join $root build lef $cell.lef] $cell }
    foreach v $views {
        set f [file join $root build $v $cell.$v]
        if {![file exists $f] || [file size $f] == 0} { error "pts::write_views: Magic wrote no build/$v/$cell.$v" }
    }
}

# Width in um of a slice already built, from the SIZE line of build/lef/SLICE.lef.
proc ::pts::slice_width {root slice} {
    set path [file join $root build lef $slice.lef]
    if {![file readable $path]} { error "pts::slice_width: no build/lef/$slice.lef" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} {
        error "pts::slice_width: build/lef/$slice.lef has no SIZE line"
    }
    if {abs($h - $::pts::slice::H) > 1e-6} { error "pts::slice_width: $slice is $h um tall, not H = $::pts::slice::H um" }
    return [snap $w]
}

# Place instance i of a slice (read from the working folder) with its lower left corner at (x, 0).
proc ::pts::place_slice {slice i x} {
    set_box $x 0 [snap [expr {$x + [rule x.1b]}]] [rule x.1b]
    getcell $slice child 0 0
    identify ${slice}_$i
    select clear
}
