# clock buffer, the nfet one gate and the pfet split, sizes in um
set nmos {model nfet_01v8_lvt K 1 W 3.36 L 0.15}
set pmos {model pfet_01v8     K 2 W 1.04 L 0.15}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib paint.tcl]
::pts::inverter_cell pts_inv_clk $nmos $pmos $root
