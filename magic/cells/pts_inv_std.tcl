# pts_inv_std: the standard inverter slice, unsplit: one nfet_01v8_lvt gate over an
# n-diffusion W tall, one pfet_01v8 gate over a p-diffusion W tall.
# Run from the project root (magic/build.sh pts_inv_std does this):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/cells/pts_inv_std.tcl
# Writes build/mag/pts_inv_std.mag, build/gds/pts_inv_std.gds, build/lef/pts_inv_std.lef.

# Sizes, the one place: K fingers each W wide, gate length L, all in um. The schematic
# xschem/pts_inv_std.sch carries the same; tests/slice.test holds the two equal.
# W of the pfet is provisional (doc/slice.md, "Device choice and standard size").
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
} msg]} {
    puts stderr "$cell: $msg"
    exit 1
}
quit -noprompt
