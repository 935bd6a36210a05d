source [file join [file dirname [info script]] slice.tcl]

# Implants (nsdm, psdm), lvtn and npc are never painted. Magic derives them from the types
# below when it writes GDS, growing them by the rules' enclosures.
namespace eval ::pts {
    variable device_types {
        nfet_01v8_lvt {diff ndiff gate nmoslvt contact ndc polarity n}
        nfet_01v8     {diff ndiff gate nmos    contact ndc polarity n}
        pfet_01v8     {diff pdiff gate pmos    contact pdc polarity p}
        pfet_01v8_lvt {diff pdiff gate pmoslvt contact pdc polarity p}
    }
}

# BOXES

# um to Magic internal units, on the manufacturing grid
proc ::pts::internal {um} {
    set per_unit [cif scale out]
    set units [expr {round($um / $per_unit)}]
    set steps [expr {$um / [rule x.1b]}]
    if {abs($steps - round($steps)) > 1e-6} { error "pts: $um um is off the [rule x.1b] um grid" }
    return $units
}

proc ::pts::set_box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} { error "pts: empty box $x1 $y1 $x2 $y2" }
    foreach value [list $x1 $y1 $x2 $y2] { internal $value }
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] { format %.3fum $value }]
}

proc ::pts::paint_rect {type x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $type
}

# DEVICES

# K fingers of W by L over one diffusion strip, contact column 0 at x0
proc ::pts::paint_mos {device K W L x0 ybot} {
    variable device_types
    if {![dict exists $device_types $device]} { error "pts::paint_mos: unknown device '$device'" }
    if {![string is integer -strict $K] || $K < 1} { error "pts::paint_mos: K = '$K' is not a count of fingers" }
    if {$W < [rule difftap.2] - 1e-9} { error "pts::paint_mos: W = $W um is under difftap.2 ([rule difftap.2] um)" }
    if {$L < [rule poly.1a] - 1e-9} { error "pts::paint_mos: L = $L um is under poly.1a ([rule poly.1a] um)" }
    set types [dict get $device_types $device]
    set P $::pts::slice::P
    set half_contact [expr {[rule licon.1] / 2.0}]
    set diff_half [slice::diff_half]

    # diffusion
    set left [snap [expr {$x0 - $diff_half}]]
    set right [snap [expr {$x0 + $K * $P + $diff_half}]]
    set ytop [snap [expr {$ybot + $W}]]
    paint_rect [dict get $types diff] $left $ybot $right $ytop

    # gates
    set columns {}
    set gates {}
    for {set i 0} {$i <= $K} {incr i} { lappend columns [snap [expr {$x0 + $i * $P}]] }
    for {set i 0} {$i < $K} {incr i} {
        set gate [expr {$x0 + ($i + 0.5) * $P}]
        set gate_left [snap [expr {$gate - $L / 2.0}]]
        set gate_right [snap [expr {$gate + $L / 2.0}]]
        lappend gates [snap $gate]
        paint_rect poly $gate_left [snap [expr {$ybot - [rule poly.8]}]] $gate_right [snap [expr {$ytop + [rule poly.8]}]]
        # Poly over diffusion composes to plain nmos or pmos, so the channel is repainted as the device's type.
        paint_rect [dict get $types gate] $gate_left $ybot $gate_right $ytop
    }

    # contact columns
    set contact_bottom [snap [expr {$ybot + [rule licon.5a]}]]
    set contact_top [snap [expr {$ytop - [rule licon.5a]}]]
    set li_bottom [snap [expr {$contact_bottom - [rule li.5]}]]
    set li_top [snap [expr {$contact_top + [rule li.5]}]]
    foreach column $columns {
        set column_left [snap [expr {$column - $half_contact}]]
        set column_right [snap [expr {$column + $half_contact}]]
        paint_rect [dict get $types contact] $column_left $contact_bottom $column_right $contact_top
        paint_rect li $column_left $li_bottom $column_right $li_top
    }

    return [dict create columns $columns gates $gates diff [list $left $ybot $right $ytop] \
                li [list $li_bottom $li_top] polarity [dict get $types polarity]]
}

# li1 strip one licon wide, centred on x
proc ::pts::paint_li_column {x y1 y2} {
    set half [expr {[rule licon.1] / 2.0}]
    paint_rect li [snap [expr {$x - $half}]] $y1 [snap [expr {$x + $half}]] $y2
}

# SUPPLIES

# one licon row on a tap strip, under an li1 rail
proc ::pts::paint_tap {polarity x1 x2 ybot rail_x1 rail_x2} {
    switch -- $polarity {
        p { set diff psd; set contact psc }
        n { set diff nsd; set contact nsc }
        default { error "pts::paint_tap: polarity '$polarity' is neither p nor n" }
    }
    set ytop [snap [expr {$ybot + [rule licon.1]}]]
    paint_rect $diff $x1 $ybot $x2 $ytop
    paint_rect $contact [snap [expr {$x1 + [rule licon.7]}]] $ybot [snap [expr {$x2 - [rule licon.7]}]] $ytop
    paint_rect li $rail_x1 $ybot $rail_x2 $ytop
    return [list $rail_x1 $ybot $rail_x2 $ytop]
}

# The row stops ct.2 / 2 inside each end, so that the rows of abutting slices keep ct.2 apart.
proc ::pts::paint_mcon_row {x1 y1 x2 y2} {
    set inset [expr {[rule ct.2] / 2.0}]
    paint_rect mcon [snap [expr {$x1 + $inset}]] $y1 [snap [expr {$x2 - $inset}]] $y2
}

# one mcon centred on x
proc ::pts::paint_mcon {x y} {
    set half [expr {[rule ct.1] / 2.0}]
    paint_rect mcon [snap [expr {$x - $half}]] $y [snap [expr {$x + $half}]] [snap [expr {$y + [rule ct.1]}]]
}

# met1 strap with an mcon row down to its tap rail
proc ::pts::paint_strap {net index use x1 y1 x2 y2 rail} {
    lassign $rail rail_x1 rail_y1 rail_x2 rail_y2
    if {$rail_y1 < $y1 + [rule m1.4] - 1e-9 || $rail_y2 > $y2 - [rule m1.4] + 1e-9} {
        error "pts::paint_strap: the mcon row $rail_y1..$rail_y2 is not inside $net's strap with m1.4"
    }
    paint_rect metal1 $x1 $y1 $x2 $y2
    paint_mcon_row $rail_x1 $rail_y1 $rail_x2 $rail_y2
    label_port $net $index inout $use metal1 $x1 $y1 $x2 $y2
}

proc ::pts::paint_nwell {x1 y1 x2 y2} {
    if {$x2 - $x1 < [rule nwell.1] - 1e-9 || $y2 - $y1 < [rule nwell.1] - 1e-9} {
        error "pts::paint_nwell: nwell under nwell.1"
    }
    paint_rect nwell $x1 $y1 $x2 $y2
}

# CONTACTS AND PINS

# poly contact with its licon's bottom edge at y
proc ::pts::paint_poly_contact {x y} {
    set contact [rule licon.1]
    set half_contact [expr {$contact / 2.0}]
    set y2 [snap [expr {$y + $contact}]]

    # poly pad
    set poly_half [expr {$half_contact + [rule licon.8a]}]
    set poly [list [snap [expr {$x - $poly_half}]] [snap [expr {$y - [rule licon.8]}]] \
                  [snap [expr {$x + $poly_half}]] [snap [expr {$y2 + [rule licon.8]}]]]
    paint_rect poly {*}$poly
    paint_rect pc [snap [expr {$x - $half_contact}]] $y [snap [expr {$x + $half_contact}]] $y2

    # li1 pad
    set li_width [expr {max($contact + 2 * [rule li.5], [ongrid [expr {[rule li.6] / $contact}]])}]
    # li.6 is a least area. The pad grows one grid step past it, so that it never sits exactly at the limit.
    if {$li_width * $contact < [rule li.6] + 1e-9} { set li_width [expr {$li_width + 2 * [rule x.1b]}] }
    set li [list [snap [expr {$x - $li_width / 2.0}]] $y [snap [expr {$x + $li_width / 2.0}]] $y2]
    paint_rect li {*}$li

    return [dict create poly $poly li $li]
}

# vertical met1 signal pin centred on x
proc ::pts::paint_pin {name index class x y1 y2} {
    set half [expr {[rule ct.1] / 2.0 + [rule m1.4]}]
    set x1 [snap [expr {$x - $half}]]
    set x2 [snap [expr {$x + $half}]]
    if {($x2 - $x1) * ($y2 - $y1) < [rule m1.6] - 1e-9} { error "pts::paint_pin: $name is under m1.6" }
    paint_rect metal1 $x1 $y1 $x2 $y2
    label_port $name $index $class signal metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

proc ::pts::label_port {name index class use layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# INVERTER SLICE

proc ::pts::paint_inverter {nmos pmos} {
    foreach device [list $nmos $pmos] {
        foreach key {model K W L} {
            if {![dict exists $device $key]} { error "pts::paint_inverter: a device has no $key" }
        }
    }
    set H $::pts::slice::H
    set P $::pts::slice::P
    set strap $::pts::slice::strap
    set rows [slice::rows]
    set nfet_fingers [dict get $nmos K]
    set pfet_fingers [dict get $pmos K]
    set nfet_width [dict get $nmos W]
    set pfet_width [dict get $pmos W]
    if {$nfet_width > $::pts::slice::wn_max + 1e-9} { error "pts::paint_inverter: nfet finger $nfet_width um is over wn_max" }
    if {$pfet_width > [dict get $rows wp_room] + 1e-9} { error "pts::paint_inverter: pfet finger $pfet_width um is over the room of [dict get $rows wp_room] um" }
    set width [slice::width [expr {max($nfet_fingers, $pfet_fingers)}]]
    set inset [slice::side_inset]

    # taps and nwell, reaching the side edges
    set vss_rail [paint_tap p $inset [snap [expr {$width - $inset}]] [dict get $rows ptap_bot] 0 $width]
    set vdd_rail [paint_tap n $inset [snap [expr {$width - $inset}]] [dict get $rows ntap_bot] 0 $width]
    paint_nwell 0 [dict get $rows nwell_bot] $width $H

    # devices
    set x0 [slice::column 0]
    set nfet [paint_mos [dict get $nmos model] $nfet_fingers $nfet_width [dict get $nmos L] $x0 [snap [expr {[dict get $rows ntop] - $nfet_width}]]]
    set pfet [paint_mos [dict get $pmos model] $pfet_fingers $pfet_width [dict get $pmos L] $x0 [dict get $rows pbot]]
    if {[dict get $nfet polarity] ne "n" || [dict get $pfet polarity] ne "p"} { error "pts::paint_inverter: devices are not an nfet and a pfet" }

    # sources to the rails, drains to the Y bar
    set row_bottom [dict get $rows row_bot]
    set row_top [dict get $rows row_top]
    set drains {}
    set i 0
    foreach column [dict get $nfet columns] {
        if {$i % 2 == 0} {
            paint_li_column $column [lindex $vss_rail 1] [lindex [dict get $nfet li] 1]
        } else {
            paint_li_column $column [lindex [dict get $nfet li] 0] $row_top
            lappend drains $column
        }
        incr i
    }
    set i 0
    foreach column [dict get $pfet columns] {
        if {$i % 2 == 0} {
            paint_li_column $column [lindex [dict get $pfet li] 0] [lindex $vdd_rail 3]
        } else {
            paint_li_column $column $row_bottom [lindex [dict get $pfet li] 1]
            lappend drains $column
        }
        incr i
    }
    set drains [lsort -real -unique $drains]
    set half_contact [expr {[rule licon.1] / 2.0}]
    paint_rect li [snap [expr {[lindex $drains 0] - $half_contact}]] $row_bottom [snap [expr {[lindex $drains end] + $half_contact}]] $row_top

    # The poly bar ends in the poly contact over column 0, where no li1 crosses the contact row.
    set poly_contact [paint_poly_contact $x0 $row_bottom]
    lassign [dict get $poly_contact poly] bar_x1 bar_y1 bar_x2 bar_y2
    set L [expr {max([dict get $nmos L], [dict get $pmos L])}]
    set last [lindex [lsort -real [concat [dict get $nfet gates] [dict get $pfet gates]]] end]
    paint_rect poly $bar_x1 $bar_y1 [snap [expr {$last + $L / 2.0}]] $bar_y2
    foreach gate [dict get $nfet gates] {
        set half [expr {[dict get $nmos L] / 2.0}]
        paint_rect poly [snap [expr {$gate - $half}]] [lindex [dict get $nfet diff] 3] [snap [expr {$gate + $half}]] $bar_y1
    }
    foreach gate [dict get $pfet gates] {
        set half [expr {[dict get $pmos L] / 2.0}]
        paint_rect poly [snap [expr {$gate - $half}]] $bar_y2 [snap [expr {$gate + $half}]] [lindex [dict get $pfet diff] 1]
    }

    # pins A and Y, centred on the contact row
    set a_x $x0
    set y_x [lindex $drains 0]
    set row_centre [expr {($row_bottom + $row_top) / 2.0}]
    set half [expr {$::pts::slice::pin_tracks * $P / 2.0}]
    set y1 [snap [expr {$row_centre - $half}]]
    set y2 [snap [expr {$row_centre + $half}]]
    paint_mcon $a_x $row_bottom
    paint_mcon $y_x $row_bottom
    paint_pin A 1 input $a_x $y1 $y2
    paint_pin Y 2 output $y_x $y1 $y2

    # straps
    paint_strap VDD 3 power 0 [snap [expr {$H - $strap}]] $width $H $vdd_rail
    paint_strap VSS 4 ground 0 0 $width $strap $vss_rail

    return [dict create width $width A $a_x Y $y_x]
}

# VIEWS

# FIXED_BBOX is read in lambda while the session runs, and Magic rescales it when it saves with
# magscale. The edges are therefore converted with the tech's lambda, not the internal unit.
proc ::pts::set_boundary {width} {
    lassign [tech lambda] numerator denominator
    set lambda_um [expr {[cif scale out] * double($denominator) / $numerator}]
    set bbox {}
    foreach value [list 0 0 $width $::pts::slice::H] {
        set steps [expr {$value / $lambda_um}]
        if {abs($steps - round($steps)) > 1e-3} { error "pts::set_boundary: $value um is not a whole number of lambda" }
        lappend bbox [expr {round($steps)}]
    }
    property FIXED_BBOX $bbox
    property LEFclass BLOCK
}

# generator line ahead of Magic's LEF
proc ::pts::stamp_lef {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle "# $cell: written by magic/build.sh $cell (Magic lef write, magic/cells/$cell.tcl)\n$text"
    close $handle
}

proc ::pts::write_views {cell root {views {mag gds lef}}} {
    foreach view {mag gds lef} { file mkdir [file join $root build $view] }
    set here [pwd]

    # save renames the cell after its file, so it runs in build/mag with the bare name.
    cd [file join $root build mag]
    select clear
    save $cell
    gds write ../gds/$cell.gds
    if {"lef" in $views} { lef write ../lef/$cell }
    cd $here

    if {"lef" in $views} { stamp_lef [file join $root build lef $cell.lef] $cell }
    foreach view $views {
        set path [file join $root build $view $cell.$view]
        if {![file exists $path] || [file size $path] == 0} { error "pts::write_views: Magic wrote no build/$view/$cell.$view" }
    }
}

# ARRAYS

# Size and rectangles of a built slice's LEF: {width W height H shapes {OWNER {LAYER {rect ...}}}},
# OWNER a pin name or OBS.
proc ::pts::read_lef {path} {
    if {![file readable $path]} { error "pts: cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set size {}
    set shapes [dict create]
    set owner ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;$} $line -> width height]} {
            set size [list $width $height]
        } elseif {[regexp {^PIN\s+(\S+)$} $line -> name]} {
            set owner $name
            set layer ""
        } elseif {$line eq "OBS"} {
            set owner OBS
            set layer ""
        } elseif {$line eq "END" && $owner eq "OBS"} {
            set owner ""
        } elseif {[regexp {^END\s+(\S+)$} $line -> name] && $name eq $owner} {
            set owner ""
        } elseif {[regexp {^LAYER\s+(\S+)\s*;$} $line -> layer]} {
            # layer of the rectangles below
        } elseif {[string match RECT* $line]} {
            if {![regexp {^RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;$} $line -> x1 y1 x2 y2]} {
                error "pts: $path line $number: garbled RECT"
            }
            if {$owner eq "" || $layer eq ""} { error "pts: $path line $number: RECT outside a PIN or OBS layer" }
            set rects {}
            if {[dict exists $shapes $owner $layer]} { set rects [dict get $shapes $owner $layer] }
            dict set shapes $owner $layer [lappend rects [list $x1 $y1 $x2 $y2]]
        }
    }
    if {$size eq ""} { error "pts: $path has no SIZE line" }
    lassign $size width height
    if {abs($height - $::pts::slice::H) > 1e-6} { error "pts: $path is $height um tall, not H = $::pts::slice::H um" }
    return [dict create width [snap $width] height $height shapes $shapes]
}

# width of a built slice, from its LEF
proc ::pts::slice_width {root slice} {
    return [dict get [read_lef [file join $root build lef $slice.lef]] width]
}

# instance i of a slice from the working folder, lower left corner at (x, 0)
proc ::pts::place_slice {slice i x} {
    set_box $x 0 [snap [expr {$x + [rule x.1b]}]] [rule x.1b]
    getcell $slice child 0 0
    identify ${slice}_$i
    select clear
}

# INVERTER SLICE

# One inverter slice with every view, the whole body of an inverter's layout script. Magic is left
# at the end, so the script's caller sees a Tcl error as exit status 1.
proc ::pts::inverter_cell {cell nmos pmos root} {
    if {[catch {
        drc off
        load $cell -silent
        slice::check [dict get $nmos L]
        set slice [paint_inverter $nmos $pmos]
        set_boundary [dict get $slice width]
        write_views $cell $root
        puts "$cell: width [dict get $slice width] um, A at x = [dict get $slice A] um, Y at x = [dict get $slice Y] um"
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}

# ABUTMENT ARRAY

# first met1 rectangle of a slice's pin, from its LEF
proc ::pts::pin_met1 {lef pin} {
    set view [read_lef $lef]
    if {![dict exists $view shapes $pin met1]} { error "pin $pin has no met1 RECT in $lef" }
    return [lindex [dict get $view shapes $pin met1] 0]
}

# Slices side by side, each pin labelled with the slice's index (A0, Y0, A1, ...): the inputs of
# every slice in order, then the outputs, then the straps, as the cell list orders ports. The body of
# an array's layout script; Magic is left at the end.
proc ::pts::array_cell {cell slices root} {
    if {[catch {
        source [file join $root sim cells.tcl]
        set lefs {}
        set offsets {}
        set x 0
        foreach slice $slices {
            lappend lefs [file join $root build lef $slice.lef]
            lappend offsets $x
            set x [snap [expr {$x + [slice_width $root $slice]}]]
        }
        set array_width $x

        # The slices are read from build/mag as the working folder, so each .mag is named without a path.
        cd [file join $root build mag]
        foreach slice [lsort -unique $slices] {
            if {![file exists $slice.mag]} { error "no build/mag/$slice.mag: run magic/build.sh $slice first" }
        }
        drc off
        load $cell -silent
        set i 0
        foreach slice $slices offset $offsets {
            place_slice $slice $i $offset
            incr i
        }

        set index 0
        foreach {kind class} {inputs input outputs output} {
            set i 0
            foreach slice $slices lef $lefs offset $offsets {
                foreach pin [dict get [::cells::cell $slice] $kind] {
                    lassign [pin_met1 $lef $pin] x1 y1 x2 y2
                    label_port $pin$i [incr index] $class signal metal1 [snap [expr {$x1 + $offset}]] $y1 [snap [expr {$x2 + $offset}]] $y2
                }
                incr i
            }
        }

        # The straps run on across every shared edge, so one label each spans the array.
        foreach {pin use} {VDD power VSS ground} {
            foreach slice $slices lef $lefs {
                lassign [pin_met1 $lef $pin] x1 y1 x2 y2
                if {$x1 != 0 || abs($x2 - [slice_width $root $slice]) > 1e-6} { error "$slice's $pin strap does not run from side edge to side edge" }
            }
            label_port $pin [incr index] inout $use metal1 0 $y1 $array_width $y2
        }

        set_boundary $array_width
        write_views $cell $root
        puts "$cell: [join $slices { | }], width $array_width um"
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
