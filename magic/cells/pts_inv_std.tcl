# unsplit devices, sizes in um
set nmos {model nfet_01v8_lvt K 1 W 3.36 L 0.15}
set pmos {model pfet_01v8     K 1 W 1.04 L 0.15}

set cell pts_inv_std
if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    source [file join $root magic lib paint.tcl]
    drc off
    load $cell -silent

    ::pts::slice::check [dict get $nmos L]
    set slice [::pts::paint_inverter $nmos $pmos]
    ::pts::set_boundary [dict get $slice width]
    ::pts::write_views $cell $root

    puts "$cell: width [dict get $slice width] um, A at x = [dict get $slice A] um, Y at x = [dict get $slice Y] um"
} message]} {
    puts stderr "$cell: $message"
    exit 1
}
quit -noprompt
