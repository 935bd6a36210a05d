source [file join [file dirname [info script]] slice.tcl]

# Enable NAND2 slice. One nfet strip holds the stack: column 0 the inner node, the lower input's
# two legs around the VSS column 1, column 2 the inner node again, the upper input's gate, and Y on
# column 3. The two inner node columns are joined in met1 near the bottom. The pfets hang on gate
# lines 0 (lower input) and 2 (upper input), on one strip with Y on columns 1 and 2.
namespace eval ::pts::nand {
    namespace path ::pts
    variable lower_legs 2
    variable upper_legs 1
}

# PLAN

# Geometry of the slice in um, without painting. upper and lower are {pin NAME nmos DEVICE pmos
# DEVICE}, the upper input next to Y.
proc ::pts::nand::plan {upper lower ports} {
    variable lower_legs
    variable upper_legs
    foreach role {upper lower} {
        set input [set $role]
        foreach key {pin nmos pmos} {
            if {![dict exists $input $key]} { error "pts::nand: the $role input has no $key" }
        }
        foreach side {nmos pmos} {
            foreach key {model K W L} {
                if {![dict exists $input $side $key]} { error "pts::nand: the $role $side has no $key" }
            }
        }
        if {[dict get $input pin] ni $ports} { error "pts::nand: pin [dict get $input pin] is not among the ports $ports" }
        if {[dict get $input pmos K] != 1} { error "pts::nand: the $role pfet has [dict get $input pmos K] fingers, the slice draws one" }
        if {[dict get $input pmos W] > [dict get [slice::rows] wp_room] + 1e-9} {
            error "pts::nand: the $role pfet, [dict get $input pmos W] um, is over the room of [dict get [slice::rows] wp_room] um"
        }
        if {[dict get $input nmos W] > $::pts::slice::wn_max + 1e-9} {
            error "pts::nand: the $role nfet leg, [dict get $input nmos W] um, is over wn_max"
        }
    }
    if {[dict get $lower nmos K] != $lower_legs || [dict get $upper nmos K] != $upper_legs} {
        error "pts::nand: the stack is drawn as $lower_legs lower legs under $upper_legs upper, not\
               [dict get $lower nmos K] under [dict get $upper nmos K]"
    }
    foreach key {model W L} {
        if {[dict get $upper nmos $key] ne [dict get $lower nmos $key]} {
            error "pts::nand: the stack's nfets share one strip and differ in $key"
        }
    }
    if {[dict get $upper pin] eq [dict get $lower pin]} { error "pts::nand: both inputs are pin [dict get $upper pin]" }
    foreach pin [list [dict get $upper pin] [dict get $lower pin] Y VDD VSS] {
        if {$pin ni $ports} { error "pts::nand: no port $pin in $ports" }
    }

    set rows [slice::rows]
    set P $::pts::slice::P
    set L [dict get $upper nmos L]
    set plan [dict create rows $rows L $L]
    dict set plan width [slice::width 4]
    foreach i {0 1 2 3 4} { dict set plan column$i [slice::column $i] }
    foreach i {0 1 2} { dict set plan line$i [snap [expr {[slice::column $i] + $P / 2.0}]] }
    dict set plan nbot [snap [expr {[dict get $rows ntop] - [dict get $upper nmos W]}]]

    # pins: the lower input over column 0, Y over column 2, the upper input over column 4
    dict set plan pins [dict create [dict get $lower pin] [dict get $plan column0] Y [dict get $plan column2] \
                                    [dict get $upper pin] [dict get $plan column4]]
    foreach pin $ports { dict set plan index $pin [expr {[lsearch -exact $ports $pin] + 1}] }

    # inner node join: met1 kept m1.2 above the VSS strap, mcons on columns 0 and 2
    set bar_bottom [snap [expr {$::pts::slice::strap + [rule m1.2]}]]
    set mcon_bottom [snap [expr {$bar_bottom + [rule m1.4]}]]
    set enclosure [expr {[rule ct.1] / 2.0 + [rule m1.5]}]
    dict set plan join [list [snap [expr {[dict get $plan column0] - $enclosure}]] $bar_bottom \
                             [snap [expr {[dict get $plan column2] + $enclosure}]] \
                             [snap [expr {$mcon_bottom + [rule ct.1] + [rule m1.4]}]]]
    dict set plan join_mcon $mcon_bottom
    set li_bottom [snap [expr {[dict get $plan nbot] + [rule licon.5a] - [rule li.5]}]]
    if {$mcon_bottom < $li_bottom - 1e-9} { error "pts::nand: the join's mcons at $mcon_bottom um sit under the inner node's li1 ($li_bottom um)" }
    return $plan
}

# PAINTING

proc ::pts::nand::paint {upper lower ports} {
    set plan [plan $upper $lower $ports]
    set H $::pts::slice::H
    set strap $::pts::slice::strap
    set rows [dict get $plan rows]
    set width [dict get $plan width]
    set inset [slice::side_inset]
    set half_contact [expr {[rule licon.1] / 2.0}]
    set row_bottom [dict get $rows row_bot]
    set row_top [dict get $rows row_top]
    set L [dict get $plan L]
    foreach i {0 1 2 3 4} { set column$i [dict get $plan column$i] }
    foreach i {0 1 2} { set line$i [dict get $plan line$i] }

    # taps and nwell, reaching the side edges
    set vss_rail [paint_tap p $inset [snap [expr {$width - $inset}]] [dict get $rows ptap_bot] 0 $width]
    set vdd_rail [paint_tap n $inset [snap [expr {$width - $inset}]] [dict get $rows ntap_bot] 0 $width]
    paint_nwell 0 [dict get $rows nwell_bot] $width $H

    # nfet stack, three gates on one strip
    set nfet [paint_mos [dict get $upper nmos model] 3 [dict get $upper nmos W] $L $column0 [dict get $plan nbot]]
    lassign [dict get $nfet li] nfet_li_bottom nfet_li_top
    paint_li_column $column1 [lindex $vss_rail 1] $nfet_li_top
    paint_li_column $column3 $nfet_li_bottom $row_top

    # pfets, the lower input's on line 0 and the upper input's on line 2
    set pbot [dict get $rows pbot]
    set lower_pfet [paint_mos [dict get $lower pmos model] 1 [dict get $lower pmos W] [dict get $lower pmos L] $column0 $pbot]
    set upper_pfet [paint_mos [dict get $upper pmos model] 1 [dict get $upper pmos W] [dict get $upper pmos L] $column2 $pbot]
    if {[dict get $nfet polarity] ne "n" || [dict get $lower_pfet polarity] ne "p" || [dict get $upper_pfet polarity] ne "p"} {
        error "pts::nand: the stack is not of nfets or the pull-ups not of pfets"
    }
    # The two pfet diffusions would stand under difftap.3 apart, so the Y region between
    # columns 1 and 2 is filled at the lower of the two heights.
    set fill_top [snap [expr {$pbot + min([dict get $lower pmos W], [dict get $upper pmos W])}]]
    paint_rect pdiff [lindex [dict get $lower_pfet diff] 2] $pbot [lindex [dict get $upper_pfet diff] 0] $fill_top
    paint_li_column $column0 [lindex [dict get $lower_pfet li] 0] [lindex $vdd_rail 3]
    paint_li_column $column3 [lindex [dict get $upper_pfet li] 0] [lindex $vdd_rail 3]
    paint_li_column $column1 $row_bottom [lindex [dict get $lower_pfet li] 1]
    paint_li_column $column2 $row_bottom [lindex [dict get $upper_pfet li] 1]

    # Y bar in the contact row, from column 1 to column 3
    paint_rect li [snap [expr {$column1 - $half_contact}]] $row_bottom [snap [expr {$column3 + $half_contact}]] $row_top

    # lower input: poly contact over column 0, bar to lines 0 and 1
    set half [expr {$L / 2.0}]
    set contact [paint_poly_contact $column0 $row_bottom]
    lassign [dict get $contact poly] bar_x1 bar_y1 bar_x2 bar_y2
    paint_rect poly $bar_x1 $bar_y1 [snap [expr {$line1 + $half}]] $bar_y2
    set nfet_top [lindex [dict get $nfet diff] 3]
    foreach line [list $line0 $line1] {
        paint_rect poly [snap [expr {$line - $half}]] $nfet_top [snap [expr {$line + $half}]] $bar_y1
    }
    paint_rect poly [snap [expr {$line0 - $half}]] $bar_y2 [snap [expr {$line0 + $half}]] $pbot

    # upper input: poly contact over column 4, bar back to line 2
    set contact [paint_poly_contact $column4 $row_bottom]
    lassign [dict get $contact poly] bar_x1 bar_y1 bar_x2 bar_y2
    paint_rect poly [snap [expr {$line2 - $half}]] $bar_y1 $bar_x2 $bar_y2
    paint_rect poly [snap [expr {$line2 - $half}]] $nfet_top [snap [expr {$line2 + $half}]] $pbot

    # inner node join
    lassign [dict get $plan join] join_x1 join_y1 join_x2 join_y2
    paint_mcon $column0 [dict get $plan join_mcon]
    paint_mcon $column2 [dict get $plan join_mcon]
    paint_rect metal1 $join_x1 $join_y1 $join_x2 $join_y2

    # pins, centred on the contact row
    set row_centre [expr {($row_bottom + $row_top) / 2.0}]
    set half [expr {$::pts::slice::pin_tracks * $::pts::slice::P / 2.0}]
    set y1 [snap [expr {$row_centre - $half}]]
    set y2 [snap [expr {$row_centre + $half}]]
    dict for {pin x} [dict get $plan pins] {
        paint_mcon $x $row_bottom
        paint_pin $pin [dict get $plan index $pin] [expr {$pin eq "Y" ? "output" : "input"}] $x $y1 $y2
    }

    # straps
    paint_strap VDD [dict get $plan index VDD] power 0 [snap [expr {$H - $strap}]] $width $H $vdd_rail
    paint_strap VSS [dict get $plan index VSS] ground 0 0 $width $strap $vss_rail
    return $plan
}

# One NAND2 slice with every view. Magic is left at the end, so the caller sees a Tcl error as
# exit status 1.
proc ::pts::nand::cell {cell upper lower ports root} {
    if {[catch {
        drc off
        load $cell -silent
        slice::check [dict get $upper nmos L]
        set plan [paint $upper $lower $ports]
        set_boundary [dict get $plan width]
        write_views $cell $root
        set pins [lmap {pin x} [dict get $plan pins] { string cat "$pin at x = $x um" }]
        puts "$cell: width [dict get $plan width] um, [join $pins {, }]"
    } message]} {
        puts stderr "$cell: $message"
        exit 1
    }
    quit -noprompt
}
