set cell pts_inv_std_x2
set slice pts_inv_std
set count 2

# met1 rectangle of a slice's pin, from its LEF
proc pin_met1 {lef pin} {
    set handle [open $lef r]
    set text [read $handle]
    close $handle
    if {![regexp "\\n\\s*PIN $pin\\s*\\n(.*?)\\n\\s*END $pin\\s*\\n" $text -> body]} { error "no pin $pin in $lef" }
    if {![regexp {LAYER met1 ;\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $body -> x1 y1 x2 y2]} {
        error "pin $pin has no met1 RECT in $lef"
    }
    return [list $x1 $y1 $x2 $y2]
}

if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root magic lib paint.tcl]
    set slice_width [::pts::slice_width $root $slice]
    set lef [file join $root build lef $slice.lef]

    # The slice is read from build/mag as the working folder, so its .mag is named without a path.
    cd [file join $root build mag]
    if {![file exists $slice.mag]} { error "no build/mag/$slice.mag: run magic/build.sh $slice first" }
    drc off
    load $cell -silent

    # slices side by side
    for {set i 0} {$i < $count} {incr i} {
        ::pts::place_slice $slice $i [::pts::snap [expr {$i * $slice_width}]]
    }
    set array_width [::pts::snap [expr {$count * $slice_width}]]

    # ports in cell-list order: A0 A1 Y0 Y1 VDD VSS
    set index 0
    foreach {pin class} {A input Y output} {
        lassign [pin_met1 $lef $pin] x1 y1 x2 y2
        for {set i 0} {$i < $count} {incr i} {
            set offset [expr {$i * $slice_width}]
            ::pts::label_port $pin$i [incr index] $class signal metal1 \
                [::pts::snap [expr {$x1 + $offset}]] $y1 [::pts::snap [expr {$x2 + $offset}]] $y2
        }
    }
    # The straps run on across the shared edge, so one label each spans the array.
    foreach {pin use} {VDD power VSS ground} {
        lassign [pin_met1 $lef $pin] x1 y1 x2 y2
        if {$x1 != 0 || abs($x2 - $slice_width) > 1e-6} { error "$slice's $pin strap does not run from side edge to side edge" }
        ::pts::label_port $pin [incr index] inout $use metal1 0 $y1 $array_width $y2
    }

    ::pts::set_boundary $array_width
    ::pts::write_views $cell $root
    puts "$cell: $count x $slice, width $array_width um"
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
