set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib kitrow.tcl]
::pts::kitrow::ring_cell pts_ring_hd $root
