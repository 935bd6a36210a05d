set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib paint.tcl]
::pts::array_cell pts_abut_nand2 {pts_inv_std pts_nand2_en} $root
