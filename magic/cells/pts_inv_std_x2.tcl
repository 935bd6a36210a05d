# pts_inv_std_x2: two pts_inv_std slices abutting side by side, so that DRC judges the
# abutment (straps, nwell, taps, implants across the shared edge). Needs the slice built
# first (magic/build.sh pts_inv_std). Run from the project root: magic/build.sh pts_inv_std_x2.
# Writes build/mag/pts_inv_std_x2.mag and build/gds/pts_inv_std_x2.gds; no LEF, since its
# pins are the slices' and no design places the pair.

set cell pts_inv_std_x2
set slice pts_inv_std
set count 2
if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root magic lib paint.tcl]
    set W [::pts::slice_width $root $slice]
    # The slice is read from build/mag as the working folder, so the .mag names no path.
    cd [file join $root build mag]
    if {![file exists $slice.mag]} { error "no build/mag/$slice.mag: run magic/build.sh $slice first" }
    drc off
    load $cell -silent
    for {set i 0} {$i < $count} {incr i} {
        ::pts::place_slice $slice $i [::pts::snap [expr {$i * $W}]]
    }
    ::pts::set_boundary [::pts::snap [expr {$count * $W}]]
    ::pts::write_views $cell $root {mag gds}
    puts "$cell: $count x $slice, width [::pts::snap [expr {$count * $W}]] um"
} msg]} {
    puts stderr "$cell: $msg"
    exit 1
}
quit -noprompt
