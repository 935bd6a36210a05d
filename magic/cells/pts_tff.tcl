# sizes in um
set devices {
    big_n    {model nfet_01v8_lvt W 3.36 L 0.15}
    big_p    {model pfet_01v8     W 1.04 L 0.15}
    keeper_n {model nfet_01v8_lvt W 0.42 L 0.15}
    keeper_p {model pfet_01v8     W 0.42 L 0.15}
}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib flop.tcl]
::pts::flop::cell pts_tff $devices {CLK RESET Q VDD VSS} $root
