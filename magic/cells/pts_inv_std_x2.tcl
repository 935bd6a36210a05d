# pts_inv_std_x2: two pts_inv_std slices abutting side by side, a listed cell so that DRC judges
# the abutment (straps, nwell, taps, implants across the shared edge) and LVS, logic and arcs
# judge the pair. Needs the slice built first (magic/build.sh pts_inv_std). Run from the project
# root: magic/build.sh pts_inv_std_x2.
# Writes build/mag/pts_inv_std_x2.mag, build/gds/pts_inv_std_x2.gds, build/lef/pts_inv_std_x2.lef.
# Ports, in the order of cells.tsv: A0 A1 Y0 Y1 VDD VSS. Slice i's A and Y pins are labelled
# A<i> and Y<i> on their met1 in the top cell; the straps run on across the shared edge, so
# one VDD and one VSS label each span the array.

set cell pts_inv_std_x2
set slice pts_inv_std
set count 2

# The met1 rectangle {x1 y1 x2 y2} (um) of a slice's pin, from its LEF.
proc pin_met1 {lef pin} {
    set f [open $lef r]
    set text [read $f]
    close $f
    if {![regexp "\\n\\s*PIN $pin\\s*\\n(.*?)\\n\\s*END $pin\\s*\\n" $text -> body]} { error "no pin $pin in $lef" }
    if {![regexp {LAYER met1 ;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $body -> x1 y1 x2 y2]} {
        error "pin $pin has no met1 RECT in $lef"
    }
    return [list $x1 $y1 $x2 $y2]
}

if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root magic lib paint.tcl]
    set W [::pts::slice_width $root $slice]
    set lef [file join $root build lef $slice.lef]
    # The slice is read from build/mag as the working folder, so the .mag names no path.
    cd [file join $root build mag]
    if {![file exists $slice.mag]} { error "no build/mag/$slice.mag: run magic/build.sh $slice first" }
    drc off
    load $cell -silent
    for {set i 0} {$i < $count} {incr i} {
        ::pts::place_slice $slice $i [::pts::snap [expr {$i * $W}]]
    }
    set Wa [::pts::snap [expr {$count * $W}]]

    set index 0
    foreach {pin class} {A input Y output} {
        lassign [pin_met1 $lef $pin] x1 y1 x2 y2
        for {set i 0} {$i < $count} {incr i} {
            set dx [expr {$i * $W}]
            ::pts::label_port $pin$i [incr index] $class signal metal1 \
                [::pts::snap [expr {$x1 + $dx}]] $y1 [::pts::snap [expr {$x2 + $dx}]] $y2
        }
    }
    foreach {pin use} {VDD power VSS ground} {
        lassign [pin_met1 $lef $pin] x1 y1 x2 y2
        if {$x1 != 0 || abs($x2 - $W) > 1e-6} { error "$slice's $pin strap does not run from side edge to side edge" }
        ::pts::label_port $pin [incr index] inout $use metal1 0 $y1 $Wa $y2
    }

    ::pts::set_boundary $Wa
    ::pts::write_views $cell $root
    puts "$cell: $count x $slice, width $Wa um"
} msg]} {
    puts stderr "$cell: $msg"
    exit 1
}
quit -noprompt
