source [file join [file dirname [info script]] rules.tcl]

# STATED NUMBERS (doc/slice.md)

namespace eval ::pts::slice {
    namespace path ::pts

    variable P      0.46   ;# finger pitch, contact column to contact column
    variable H      6.90   ;# slice height, VSS strap bottom edge to VDD strap top edge
    variable strap  0.48   ;# met1 VDD and VSS strap width
    variable wn_max 3.36   ;# widest unsplit nfet of the release (pts_inv_std)
    variable wp_max 1.50   ;# widest unsplit pfet the slice must hold
    variable pin_tracks 3  ;# signal pin length in pitches
}

# DERIVED EDGES

# least contacted poly pitch for gate length L
proc ::pts::slice::pitch_min {L} {
    return [snap [expr {$L + 2 * [rule licon.11] + [rule licon.1]}]]
}

# half a diffusion contact column with its outer enclosure
proc ::pts::slice::diff_half {} {
    return [snap [expr {[rule licon.1] / 2.0 + [rule licon.5c]}]]
}

# A diffusion or tap edge keeps its grown implant half of nsd.2 from the side edge, so that
# abutting slices keep nsd.2 between their implants.
proc ::pts::slice::side_inset {} {
    set implant_inset [expr {[rule nsd.5a] + [rule nsd.2] / 2.0}]
    set diff_inset [expr {[rule difftap.3] / 2.0}]
    return [snap [expr {max($implant_inset, $diff_inset)}]]
}

# Devices are anchored to the poly contact row: the nfet's diffusion top sits at ntop and the
# pfet's diffusion bottom at pbot.
proc ::pts::slice::rows {} {
    variable H
    variable strap
    variable wn_max
    set tap_height [rule licon.1]
    set rows [dict create]

    # taps, mirrored about the middle
    dict set rows ntap_top [snap [expr {$H - [rule difftap.10]}]]
    dict set rows ntap_bot [snap [expr {[dict get $rows ntap_top] - $tap_height}]]
    dict set rows ptap_bot [snap [rule difftap.10]]
    dict set rows ptap_top [snap [expr {[dict get $rows ptap_bot] + $tap_height}]]

    # nfet
    set gap [expr {max([rule difftap.3], [rule poly.6])}]
    dict set rows nbot_min [snap [expr {[dict get $rows ptap_top] + $gap}]]
    dict set rows ntop     [snap [expr {[dict get $rows nbot_min] + $wn_max}]]
    set ntop [dict get $rows ntop]

    # poly contact row, clear of the nfet's li1, diffusion, licons and gates
    set li_top [expr {$ntop - [rule licon.5a] + [rule li.5]}]
    set row_bot [expr {max($li_top + [rule li.3],
                           $ntop + [rule licon.14],
                           $ntop - [rule licon.5a] + [rule licon.15] + [rule licon.13],
                           $ntop + [rule licon.15] + [rule npc.4],
                           $ntop + [rule poly.4] + [rule licon.8])}]
    dict set rows row_bot [ongrid $row_bot]
    dict set rows row_top [snap [expr {[dict get $rows row_bot] + [rule licon.1]}]]
    set row_top [dict get $rows row_top]

    # pfet and nwell
    set pbot [expr {max($row_top + [rule licon.9] + [rule psd.5a],
                        $row_top + [rule li.3] + [rule li.5] - [rule licon.5a],
                        $row_top + [rule licon.15] + [rule licon.13] - [rule licon.5a],
                        $row_top + [rule licon.15] + [rule npc.4],
                        $row_top + [rule licon.8] + [rule poly.4])}]
    dict set rows pbot [ongrid $pbot]
    dict set rows ptop_max [snap [expr {[dict get $rows ntap_bot] - $gap}]]
    dict set rows nwell_bot [snap [expr {[dict get $rows pbot] - [rule difftap.8]}]]
    if {[dict get $rows nwell_bot] < $ntop + [rule difftap.9] - 1e-9} {
        error "slice: nwell bottom [dict get $rows nwell_bot] um is within difftap.9 of the nfet"
    }
    dict set rows wp_room [snap [expr {[dict get $rows ptop_max] - [dict get $rows pbot]}]]

    return $rows
}

# least H that holds wn_max and wp_max
proc ::pts::slice::height_min {} {
    variable H
    variable wp_max
    set rows [rows]
    return [snap [expr {$H - [dict get $rows wp_room] + $wp_max}]]
}

# K fingers, one free pitch at each side edge
proc ::pts::slice::width {K} {
    variable P
    return [snap [expr {($K + 2) * $P}]]
}

# contact column i, 0 the leftmost source
proc ::pts::slice::column {i} {
    variable P
    return [snap [expr {($i + 1) * $P}]]
}

# CHECK AGAINST THE RULES

proc ::pts::slice::check {{L 0.15}} {
    variable P
    variable H
    variable strap
    variable wp_max

    # pitch
    if {$P < [pitch_min $L] - 1e-9} { error "slice: P = $P um is under the contacted pitch [pitch_min $L] um" }
    if {$P - [diff_half] < [side_inset] - 1e-9} {
        error "slice: P = $P um leaves the outer diffusion [expr {$P - [diff_half]}] um from the side edge, under [side_inset] um"
    }
    if {$P - [rule li.1] < [rule li.3] - 1e-9} { error "slice: li1 columns at P = $P um break li.3" }
    if {$P - ([rule ct.1] + 2 * [rule m1.4]) < [rule m1.2] - 1e-9} { error "slice: met1 pins at P = $P um break m1.2" }
    if {$P - $L < [rule poly.2] - 1e-9} { error "slice: gates at P = $P um break poly.2" }
    if {$P - [rule licon.1] < [rule licon.2] - 1e-9} { error "slice: licon columns at P = $P um break licon.2" }
    if {($P - $L) / 2.0 + [diff_half] < [rule poly.7] - 1e-9} { error "slice: the outer diffusion is under poly.7 past its gate" }
    # The first gate's lvtn, grown lvtn.4b, must stay lvtn.2 / 2 inside the side edge.
    if {1.5 * $P - $L / 2.0 - [rule lvtn.4b] < [rule lvtn.2] / 2.0 - 1e-9} { error "slice: lvtn comes within lvtn.2 / 2 of the side edge" }

    # taps and pins
    if {[rule licon.1] < [rule difftap.1] - 1e-9} { error "slice: a tap one licon tall breaks difftap.1" }
    if {[rule ct.1] + 2 * [rule m1.4] < [rule m1.1] - 1e-9} { error "slice: a pin strip breaks m1.1" }
    if {$::pts::slice::pin_tracks * $P / 2.0 < [rule ct.1] / 2.0 + [rule m1.5] - 1e-9} { error "slice: a pin strip does not hold its mcon with m1.5" }

    # rows and height
    set rows [rows]
    if {$strap < [dict get $rows ptap_top] + [rule m1.4] - 1e-9} { error "slice: strap $strap um does not enclose the tap's mcon row" }
    if {[dict get $rows nwell_bot] - [dict get $rows ptap_top] < [rule difftap.11] - 1e-9} { error "slice: the ptap is within difftap.11 of the nwell" }
    if {$H - [dict get $rows nwell_bot] < [rule nwell.1] - 1e-9} { error "slice: the nwell is under nwell.1" }
    if {[dict get $rows pbot] - ([dict get $rows ntop] + [rule lvtn.4b]) < [rule lvtn.3b] - 1e-9} { error "slice: lvtn comes within lvtn.3b of the pfet" }
    if {$H < [height_min] - 1e-9} { error "slice: H = $H um is under [height_min] um" }
    if {[dict get $rows wp_room] < $wp_max - 1e-9} { error "slice: room for [dict get $rows wp_room] um of pfet, under $wp_max um" }

    return 1
}
