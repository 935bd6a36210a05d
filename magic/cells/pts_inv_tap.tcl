# tap buffer, both devices as fingers of the least width, sizes in um
set nmos {model nfet_01v8_lvt K 5 W 0.42 L 0.15}
set pmos {model pfet_01v8     K 2 W 0.42 L 0.15}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib paint.tcl]
::pts::inverter_cell pts_inv_tap $nmos $pmos $root
