# slice.tcl: the slice conventions of doc/slice.md as numbers, in um.
# Stated values (H, P, the strap width, the widest unsplit devices) are checked against the
# least values that the kit's rules allow; every other edge is derived here from rules.tcl.
# Plain Tcl: sourced by Magic and by tclsh (tests/slice.test) alike.

source [file join [file dirname [info script]] rules.tcl]

namespace eval ::pts::slice {
    # Stated in doc/slice.md; tests/slice.test holds the two equal.
    variable P      0.46   ;# finger pitch: contact column to contact column
    variable H      6.90   ;# slice height, VSS strap bottom edge to VDD strap top edge
    variable strap  0.48   ;# met1 VDD and VSS strap width
    variable wn_max 3.36   ;# widest unsplit nfet of the release (pts_inv_std)
    variable wp_max 1.50   ;# widest unsplit pfet the slice must hold
    variable pin_tracks 3  ;# a signal pin is a vertical met1 strip this many pitches long
}

# Least contacted poly pitch for gate length L: gate, licon.11 each side, one licon.
proc ::pts::slice::pitch_min {L} {
    return [::pts::snap [expr {$L + 2 * [::pts::rule licon.11] + [::pts::rule licon.1]}]]
}

# Half the width of a diffusion contact column with its diffusion enclosure on the outer side.
proc ::pts::slice::diff_half {} {
    return [::pts::snap [expr {[::pts::rule licon.1] / 2.0 + [::pts::rule licon.5c]}]]
}

# Least inset of a diffusion or tap edge from a side edge: its implant (grown nsd.5a) must sit
# half an implant spacing from the edge, so that abutting slices keep nsd.2 between implants.
proc ::pts::slice::side_inset {} {
    set a [expr {[::pts::rule nsd.5a] + [::pts::rule nsd.2] / 2.0}]
    set b [expr {[::pts::rule difftap.3] / 2.0}]
    return [::pts::snap [expr {max($a, $b)}]]
}

# The vertical plan of the slice as a dict of y edges (um). Devices are anchored to the poly
# contact row: an nfet's diffusion top sits at ntop, a pfet's diffusion bottom at pbot.
proc ::pts::slice::rows {} {
    variable H
    variable strap
    variable wn_max
    set R ::pts::rule
    set tap [$R licon.1]                      ;# tap height: one licon row, enclosed sideways (licon.7)
    set d [dict create]
    # The ntap keeps difftap.10 of nwell inside the top edge; the ptap mirrors it.
    dict set d ntap_top [::pts::snap [expr {$H - [$R difftap.10]}]]
    dict set d ntap_bot [::pts::snap [expr {[dict get $d ntap_top] - $tap}]]
    dict set d ptap_bot [::pts::snap [$R difftap.10]]
    dict set d ptap_top [::pts::snap [expr {[dict get $d ptap_bot] + $tap}]]
    set gap [expr {max([$R difftap.3], [$R poly.6])}]
    dict set d nbot_min [::pts::snap [expr {[dict get $d ptap_top] + $gap}]]
    dict set d ntop     [::pts::snap [expr {[dict get $d nbot_min] + $wn_max}]]
    set ntop [dict get $d ntop]
    # Poly contact row: clear of the nfet's source li1 (li.5 past its licons, then li.3),
    # of its diffusion (licon.14), of its licons through npc (licon.15 + licon.13),
    # of its gates through npc (licon.15 + npc.4), and the poly pad of the diffusion (poly.4).
    set li_top [expr {$ntop - [$R licon.5a] + [$R li.5]}]
    set row_bot [expr {max($li_top + [$R li.3],
                           $ntop + [$R licon.14],
                           $ntop - [$R licon.5a] + [$R licon.15] + [$R licon.13],
                           $ntop + [$R licon.15] + [$R npc.4],
                           $ntop + [$R poly.4] + [$R licon.8])}]
    dict set d row_bot [::pts::ongrid $row_bot]
    dict set d row_top [::pts::snap [expr {[dict get $d row_bot] + [$R licon.1]}]]
    set rt [dict get $d row_top]
    set pbot [expr {max($rt + [$R licon.9] + [$R psd.5a],
                        $rt + [$R li.3] + [$R li.5] - [$R licon.5a],
                        $rt + [$R licon.15] + [$R licon.13] - [$R licon.5a],
                        $rt + [$R licon.15] + [$R npc.4],
                        $rt + [$R licon.8] + [$R poly.4])}]
    dict set d pbot [::pts::ongrid $pbot]
    dict set d ptop_max [::pts::snap [expr {[dict get $d ntap_bot] - $gap}]]
    dict set d nwell_bot [::pts::snap [expr {[dict get $d pbot] - [$R difftap.8]}]]
    if {[dict get $d nwell_bot] < $ntop + [$R difftap.9] - 1e-9} {
        error "slice: nwell bottom [dict get $d nwell_bot] um is within difftap.9 of the nfet"
    }
    dict set d wp_room [::pts::snap [expr {[dict get $d ptop_max] - [dict get $d pbot]}]]
    return $d
}

# The least slice height that holds wn_max and wp_max with the rows above; H must not be less.
proc ::pts::slice::height_min {} {
    variable H
    variable wp_max
    set d [rows]
    return [::pts::snap [expr {$H - [dict get $d wp_room] + $wp_max}]]
}

# Width of a slice whose widest device has K fingers: K + 1 contact columns at x = P ... (K+1) P,
# one free pitch at each side edge.
proc ::pts::slice::width {K} {
    variable P
    return [::pts::snap [expr {($K + 2) * $P}]]
}

# Contact column i (0 = the leftmost source) sits at x = (i + 1) P.
proc ::pts::slice::column {i} {
    variable P
    return [::pts::snap [expr {($i + 1) * $P}]]
}

# Every stated number against the rules: an error names the first one that falls short.
proc ::pts::slice::check {{L 0.15}} {
    variable P
    variable H
    variable strap
    variable wp_max
    set R ::pts::rule
    if {$P < [pitch_min $L] - 1e-9} { error "slice: P = $P um is under the contacted pitch [pitch_min $L] um" }
    if {$P - [diff_half] < [side_inset] - 1e-9} {
        error "slice: P = $P um leaves the outer diffusion [expr {$P - [diff_half]}] um from the side edge, under [side_inset] um"
    }
    if {$P - [$R li.1] < [$R li.3] - 1e-9} { error "slice: li1 columns at P = $P um break li.3" }
    if {$P - ([$R ct.1] + 2 * [$R m1.4]) < [$R m1.2] - 1e-9} { error "slice: met1 pins at P = $P um break m1.2" }
    if {$P - $L < [$R poly.2] - 1e-9} { error "slice: gates at P = $P um break poly.2" }
    if {$P - [$R licon.1] < [$R licon.2] - 1e-9} { error "slice: licon columns at P = $P um break licon.2" }
    if {($P - $L) / 2.0 + [diff_half] < [$R poly.7] - 1e-9} { error "slice: the outer diffusion is under poly.7 past its gate" }
    # lvtn of the first gate, grown lvtn.4b, must stay lvtn.2 / 2 inside the side edge.
    if {1.5 * $P - $L / 2.0 - [$R lvtn.4b] < [$R lvtn.2] / 2.0 - 1e-9} { error "slice: lvtn comes within lvtn.2 / 2 of the side edge" }
    if {[$R licon.1] < [$R difftap.1] - 1e-9} { error "slice: a tap one licon tall breaks difftap.1" }
    if {[$R ct.1] + 2 * [$R m1.4] < [$R m1.1] - 1e-9} { error "slice: a pin strip breaks m1.1" }
    if {$::pts::slice::pin_tracks * $P / 2.0 < [$R ct.1] / 2.0 + [$R m1.5] - 1e-9} { error "slice: a pin strip does not hold its mcon with m1.5" }
    set d [rows]
    if {$strap < [dict get $d ptap_top] + [$R m1.4] - 1e-9} { error "slice: strap $strap um does not enclose the tap's mcon row" }
    if {[dict get $d nwell_bot] - [dict get $d ptap_top] < [$R difftap.11] - 1e-9} { error "slice: the ptap is within difftap.11 of the nwell" }
    if {$H - [dict get $d nwell_bot] < [$R nwell.1] - 1e-9} { error "slice: the nwell is under nwell.1" }
    if {[dict get $d pbot] - ([dict get $d ntop] + [$R lvtn.4b]) < [$R lvtn.3b] - 1e-9} { error "slice: lvtn comes within lvtn.3b of the pfet" }
    if {$H < [height_min] - 1e-9} { error "slice: H = $H um is under [height_min] um" }
    if {[dict get $d wp_room] < $wp_max - 1e-9} { error "slice: room for [dict get $d wp_room] um of pfet, under $wp_max um" }
    return 1
}
