set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib ring.tcl]
::pts::ring::cell pts_ring_std pts_inv_std $root
