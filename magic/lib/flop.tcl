source [file join [file dirname [info script]] paint.tcl]

# Toggle flop slice. Devices sit in short sections, each an nfet and a pfet strip with shared
# contact columns, two pitches apart. Positions count half pitches from the left edge, contact
# columns at even positions and gate lines at odd ones.
#
# Poly pads in the contact row stand at least three positions apart, because pads one pitch apart
# break poly.2. A signal leaves its column through an mcon and via1 onto a horizontal met2 track,
# and a net's tracks are joined by met1 jumpers in the empty position between two sections.
namespace eval ::pts::flop {
    namespace path ::pts

    # track centres (um): N in the nfet rows, M on the contact row, P in the pfet rows
    variable slots {
        N3 1.78  N4 2.18  N5 2.58  N6 2.98  N7 3.38  N8 3.78
        M 4.305
        P1 4.78  P2 5.18  P3 5.58  P4 5.98
    }

    # KM master keeper, F master inverter and pull-up, G1 and G2 the transfer gates, A1 clkb,
    # KS slave keeper, E slave inverter and pull-down, A2 resetb, B the NAND and the Q inverter.
    # row, device role, fingers, first column, bottom edge (std hangs the strip on the contact row)
    variable strips {
        n keeper_n 2  2 std       p keeper_p 2  2 raised
        n big_n    1 10 std       p big_p    2 10 std
        n big_n    1 18 std       p big_p    1 18 std
        n big_n    1 24 std       p big_p    1 24 std
        n big_n    1 30 std       p big_p    1 30 std
        n keeper_n 2 36 lowered   p keeper_p 2 36 std
        n big_n    2 44 std       p big_p    1 44 std
        n big_n    1 52 std       p big_p    1 52 std
        n big_n    3 58 std       p big_p    3 58 std
    }
    variable width_positions 66

    # li1 to the rails, and drains joined across the contact row
    variable vss_columns {6 12 24 36 46 54 60}
    variable vdd_columns {6 12 24 36 46 54 60 64}
    variable joins {26 52 58}
    variable raised_landings {18 P4}

    # gate lines: position, poly extent (both: nfet top to pfet bottom, n or p: that row only)
    variable lines {
        3 split  5 both  11 both  13 p  19 both  25 both  31 both
        37 both  39 split  45 both  47 n  53 both  59 both  61 both  63 both
    }

    # contact row pads: position, the lines a pad over a column reaches
    variable pads {3 {} 6 5 11 {} 14 13 19 {} 24 25 31 {} 36 37 39 {} 45 {} 48 47 54 53 60 {59 61} 64 63}

    # ROUTING
    # land POS SLOT: mcon on the column's li1, via1 and landing
    # via POS SLOT: via1 and landing on a pad's own mcon
    # stub POS SLOT: met1 from the contact row pad to a via1 at SLOT
    # column POS SLOT SLOT: met1 along a column with an mcon and via1 at each end
    # bottom POS SLOT: pad below a lowered nfet, centred on SLOT
    # jumper POS SLOT SLOT: met1 between two vias in a gap
    # track SLOT FROM TO: met2
    variable routes {
        CLK {
            via 3 M  via 24 M  via 31 M  via 39 M
            track M 3 39
        }
        RESET {
            via 48 M  via 54 M
            track M 48 54
        }
        clkb {
            via 3 P3  stub 19 N8  column 26 N6 P3  land 26 N8  bottom 39 N6
            track P3 3 26  track N8 19 26  track N6 26 39
        }
        m {
            land 2 N8  land 2 P2  stub 11 N8  land 14 P2  land 18 N5  land 30 P2
            jumper 8 N8 P2  jumper 16 N5 P2
            track N8 2 11  track P2 2 30  track N5 16 18
        }
        mb {
            stub 6 P1  land 10 N7  land 10 P1  land 20 P1  land 32 N7
            jumper 22 N7 P1
            track P1 6 22  track N7 10 32
        }
        d {
            land 20 N4  land 32 P2  land 62 P2  land 64 N4
            jumper 34 N4 P2
            track N4 20 64  track P2 32 62
        }
        s {
            land 18 P4  land 30 N8  land 40 N8  land 40 P1  stub 45 N8  land 48 N8
            jumper 28 N8 P4  jumper 42 N8 P1
            track P4 18 28  track N8 28 48  track P1 40 42
        }
        sb {
            stub 36 N7  land 44 N7  land 44 P1  stub 60 N7
            jumper 50 N7 P1
            track N7 36 60  track P1 44 50
        }
        resetb {
            stub 14 N3  land 52 N3  via 64 M
            jumper 56 N3 M
            track N3 14 56  track M 56 64
        }
    }

    # port, class, position of its met1 pin strip on the contact row
    variable pins {CLK input 24  RESET input 54  Q output 58}
}

# GEOMETRY

proc ::pts::flop::x {position} {
    return [snap [expr {$position * $::pts::slice::P / 2.0}]]
}

proc ::pts::flop::slot {name} {
    variable slots
    if {![dict exists $slots $name]} { error "pts::flop: no track slot $name" }
    return [dict get $slots $name]
}

# via1 area: the cut with its met1 enclosure
proc ::pts::flop::via_side {} {
    return [snap [expr {[rule via.1a] + 2 * [rule via.4a]}]]
}

# The landing is longer across x, where via.5a and m2.5 ask for more enclosure, so that
# landings one pitch apart keep m1.2 and a track runs on from it.
proc ::pts::flop::landing_half {} {
    return [snap [expr {[via_side] / 2.0 + [rule via.5a] - [rule via.4a]}]]
}

# Keepers move off the contact row, so that a split gate line holds two pads: the raised pfet
# leaves its pad centred on slot P3, the lowered nfet keeps poly.2 below the contact row pad.
proc ::pts::flop::strip_bottom {row placement W rows} {
    set row_poly_bottom [expr {[dict get $rows row_bot] - [rule licon.8]}]
    set row_poly_top [expr {[dict get $rows row_top] + [rule licon.8]}]
    switch -- $row/$placement {
        n/std { return [snap [expr {[dict get $rows ntop] - $W}]] }
        p/std { return [dict get $rows pbot] }
        p/raised {
            set bottom [snap [expr {[slot P3] - [rule licon.1] / 2.0 - [rule licon.9] - [rule psd.5a] - $W}]]
            if {$bottom - [rule poly.8] < $row_poly_top + [rule poly.2] - 1e-9} { error "pts::flop: the raised pfet's endcap is within poly.2 of the contact row" }
            return $bottom
        }
        n/lowered { return [snap [expr {$row_poly_bottom - [rule poly.2] - [rule poly.8] - $W}]] }
        default { error "pts::flop: unknown strip placement '$row/$placement'" }
    }
}

# PAINTING

# Met1 and met2 run at their least width between landings, to keep the coupling between tracks low.
proc ::pts::flop::met1 {position y1 y2 {half ""}} {
    if {$half eq ""} { set half [expr {[rule m1.1] / 2.0}] }
    set center [x $position]
    paint_rect metal1 [snap [expr {$center - $half}]] [snap $y1] [snap [expr {$center + $half}]] [snap $y2]
}

# met1 landing for a via1 or an mcon
proc ::pts::flop::landing {position y} {
    set half [expr {[via_side] / 2.0}]
    met1 $position [expr {$y - $half}] [expr {$y + $half}] [landing_half]
}

proc ::pts::flop::via {position y} {
    set center [x $position]
    set half [expr {[via_side] / 2.0}]
    landing $position $y
    paint_rect metal2 [snap [expr {$center - [landing_half]}]] [snap [expr {$y - $half}]] \
                      [snap [expr {$center + [landing_half]}]] [snap [expr {$y + $half}]]
    paint_rect via1 [snap [expr {$center - $half}]] [snap [expr {$y - $half}]] \
                    [snap [expr {$center + $half}]] [snap [expr {$y + $half}]]
}

proc ::pts::flop::mcon {position y} {
    paint_mcon [x $position] [snap [expr {$y - [rule ct.1] / 2.0}]]
}

proc ::pts::flop::track {slot from to} {
    set y [slot $slot]
    set half [expr {[rule m2.1] / 2.0}]
    paint_rect metal2 [x $from] [snap [expr {$y - $half}]] [x $to] [snap [expr {$y + $half}]]
}

proc ::pts::flop::poly_line {position y1 y2 L} {
    set center [x $position]
    paint_rect poly [snap [expr {$center - $L / 2.0}]] [snap $y1] [snap [expr {$center + $L / 2.0}]] [snap $y2]
}

proc ::pts::flop::paint {devices ports} {
    variable strips
    variable width_positions
    variable vss_columns
    variable vdd_columns
    variable joins
    variable raised_landings
    variable lines
    variable pads
    variable routes
    variable pins
    foreach role {big_n big_p keeper_n keeper_p} {
        foreach key {model W L} {
            if {![dict exists $devices $role $key]} { error "pts::flop: device $role has no $key" }
        }
    }
    foreach port {CLK RESET Q VDD VSS} {
        if {$port ni $ports} { error "pts::flop: no port $port in $ports" }
    }
    set L [dict get $devices big_n L]
    foreach role {big_p keeper_n keeper_p} {
        if {[dict get $devices $role L] != $L} { error "pts::flop: every gate is drawn $L um long, $role is not" }
    }
    foreach role {big_n keeper_n} {
        if {[dict get $devices $role W] > $::pts::slice::wn_max + 1e-9} { error "pts::flop: $role is over wn_max" }
    }

    set H $::pts::slice::H
    set strap $::pts::slice::strap
    set rows [slice::rows]
    set width [x $width_positions]
    set inset [slice::side_inset]
    set row_bottom [dict get $rows row_bot]
    set row_top [dict get $rows row_top]
    set row_center [expr {($row_bottom + $row_top) / 2.0}]
    set row_poly_bottom [snap [expr {$row_bottom - [rule licon.8]}]]
    set row_poly_top [snap [expr {$row_top + [rule licon.8]}]]

    # taps and nwell, reaching the side edges
    set vss_rail [paint_tap p $inset [snap [expr {$width - $inset}]] [dict get $rows ptap_bot] 0 $width]
    set vdd_rail [paint_tap n $inset [snap [expr {$width - $inset}]] [dict get $rows ntap_bot] 0 $width]
    paint_nwell 0 [dict get $rows nwell_bot] $width $H

    # strips
    set n_extent [dict create]
    set p_extent [dict create]
    set li_extent [dict create]
    foreach {row role K first placement} $strips {
        set model [dict get $devices $role model]
        set W [dict get $devices $role W]
        set bottom [strip_bottom $row $placement $W $rows]
        if {$row eq "p" && $bottom + $W > [dict get $rows ptop_max] + 1e-9} { error "pts::flop: a $role strip at $bottom um runs into the ntap" }
        set strip [paint_mos $model $K $W [dict get $devices $role L] [x $first] $bottom]
        if {[dict get $strip polarity] ne $row} { error "pts::flop: $role is not of the $row row" }
        lassign [dict get $strip diff] left diff_bottom right diff_top
        for {set position $first} {$position <= $first + 2 * $K} {incr position} {
            dict set ${row}_extent $position [list $diff_bottom $diff_top]
            if {$position % 2 == 0} { dict set li_extent $row$position [dict get $strip li] }
        }
    }

    # supply columns
    foreach position $vss_columns {
        paint_li_column [x $position] [lindex $vss_rail 1] [lindex [dict get $li_extent n$position] 1]
    }
    foreach position $vdd_columns {
        paint_li_column [x $position] [lindex [dict get $li_extent p$position] 0] [lindex $vdd_rail 3]
    }
    foreach position $joins {
        paint_li_column [x $position] [lindex [dict get $li_extent n$position] 1] [lindex [dict get $li_extent p$position] 0]
    }

    # gate lines
    set below [dict create]
    foreach {position extent} $lines {
        set has_n [dict exists $n_extent $position]
        set has_p [dict exists $p_extent $position]
        switch -- $extent {
            both {
                if {!$has_n || !$has_p} { error "pts::flop: line $position lacks a device" }
                poly_line $position [lindex [dict get $n_extent $position] 1] [lindex [dict get $p_extent $position] 0] $L
            }
            n {
                if {!$has_n || $has_p} { error "pts::flop: line $position is not an nfet alone" }
                poly_line $position [lindex [dict get $n_extent $position] 1] $row_poly_top $L
            }
            p {
                if {$has_n || !$has_p} { error "pts::flop: line $position is not a pfet alone" }
                poly_line $position $row_poly_bottom [lindex [dict get $p_extent $position] 0] $L
            }
            split {
                if {!$has_n || !$has_p} { error "pts::flop: split line $position lacks a device" }
                lassign [dict get $n_extent $position] n_bottom n_top
                lassign [dict get $p_extent $position] p_bottom p_top
                if {$n_top + [rule poly.8] > $row_poly_bottom - [rule poly.2] + 1e-9} {
                    # nfet gate on the contact row pad, pfet gate on a pad above the pfet
                    poly_line $position $n_top $row_poly_top $L
                    set licon [ongrid [expr {$p_top + [rule licon.9] + [rule psd.5a]}]]
                    paint_poly_contact [x $position] $licon
                    poly_line $position $p_top $licon $L
                    mcon $position [expr {$licon + [rule licon.1] / 2.0}]
                } else {
                    # pfet gate on the contact row pad, nfet gate on a pad below the nfet
                    poly_line $position $row_poly_bottom $p_bottom $L
                    dict set below $position [snap [expr {$n_bottom - [rule licon.14]}]]
                }
            }
            default { error "pts::flop: line $position has extent '$extent'" }
        }
    }

    # contact row pads, with bars to the lines a pad over a column reaches
    foreach {position reached} $pads {
        set pad [paint_poly_contact [x $position] $row_bottom]
        lassign [dict get $pad poly] pad_x1 pad_y1 pad_x2 pad_y2
        foreach line $reached {
            set edge [expr {[x $line] + ($line < $position ? -1 : 1) * $L / 2.0}]
            paint_rect poly [snap [expr {min($pad_x1, $edge)}]] $pad_y1 [snap [expr {max($pad_x2, $edge)}]] $pad_y2
        }
        mcon $position $row_center
    }

    # routes
    dict for {net route} $routes {
        set i 0
        while {$i < [llength $route]} {
            set kind [lindex $route $i]
            switch -- $kind {
                land {
                    lassign [lrange $route $i+1 $i+2] position slot
                    mcon $position [slot $slot]
                    via $position [slot $slot]
                    incr i 3
                }
                via {
                    lassign [lrange $route $i+1 $i+2] position slot
                    via $position [slot $slot]
                    incr i 3
                }
                bottom {
                    lassign [lrange $route $i+1 $i+2] position slot
                    set y [slot $slot]
                    set licon_bottom [snap [expr {$y - [rule licon.1] / 2.0}]]
                    if {$licon_bottom + [rule licon.1] > [dict get $below $position] + 1e-9} {
                        error "pts::flop: slot $slot is too high for the pad below line $position"
                    }
                    paint_poly_contact [x $position] $licon_bottom
                    poly_line $position $licon_bottom [lindex [dict get $n_extent $position] 0] $L
                    mcon $position $y
                    via $position $y
                    incr i 3
                }
                stub {
                    lassign [lrange $route $i+1 $i+2] position slot
                    set y [slot $slot]
                    landing $position $row_center
                    met1 $position [expr {min($y, $row_center)}] [expr {max($y, $row_center)}]
                    via $position $y
                    incr i 3
                }
                column {
                    lassign [lrange $route $i+1 $i+3] position from to
                    set y1 [slot $from]
                    set y2 [slot $to]
                    met1 $position [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
                    foreach y [list $y1 $y2] {
                        mcon $position $y
                        via $position $y
                    }
                    incr i 4
                }
                jumper {
                    lassign [lrange $route $i+1 $i+3] position from to
                    set y1 [slot $from]
                    set y2 [slot $to]
                    met1 $position [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
                    via $position $y1
                    via $position $y2
                    incr i 4
                }
                track {
                    track {*}[lrange $route $i+1 $i+3]
                    incr i 4
                }
                default { error "pts::flop: net $net has a route step '$kind'" }
            }
        }
    }

    # pfet columns landing above their diffusion
    foreach {position slot} $raised_landings {
        paint_li_column [x $position] [lindex [dict get $li_extent p$position] 1] [snap [expr {[slot $slot] + [rule ct.1] / 2.0}]]
    }

    # pins on the contact row
    set pin_half [expr {$::pts::slice::pin_tracks * $::pts::slice::P / 2.0}]
    set y1 [snap [expr {$row_center - $pin_half}]]
    set y2 [snap [expr {$row_center + $pin_half}]]
    foreach {name class position} $pins {
        if {$name eq "Q"} { mcon $position $row_center }
        paint_pin $name [expr {[lsearch -exact $ports $name] + 1}] $class [x $position] $y1 $y2
    }

    # straps
    paint_strap VDD [expr {[lsearch -exact $ports VDD] + 1}] power 0 [snap [expr {$H - $strap}]] $width $H $vdd_rail
    paint_strap VSS [expr {[lsearch -exact $ports VSS] + 1}] ground 0 0 $width $strap $vss_rail
    return [dict create width $width]
}

# One toggle flop slice with every view. Magic is left at the end, so the caller sees a Tcl error
# as exit status 1.
proc ::pts::flop::cell {cell devices ports root} {
    if {[catch {
        drc off
        load $cell -silent
        slice::check [dict get $devices big_n L]
        set plan [paint $devices $ports]
        set_boundary [dict get $plan width]
        write_views $cell $root
        puts "$cell: width [dict get $plan width] um"
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
