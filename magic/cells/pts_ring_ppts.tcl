set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib ring.tcl]
::pts::ring::cell pts_ring_ppts pts_inv_ppts $root
