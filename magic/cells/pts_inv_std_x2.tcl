set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib paint.tcl]
::pts::array_cell pts_inv_std_x2 {pts_inv_std pts_inv_std} $root
