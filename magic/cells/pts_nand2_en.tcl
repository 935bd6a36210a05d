# A, the ring's feedback, sits next to Y with the standard inverter's devices. EN, static while
# the ring runs, has two nfet legs at the bottom of the stack and the least pfet. Sizes in um.
set upper {pin A  nmos {model nfet_01v8_lvt K 1 W 3.36 L 0.15} pmos {model pfet_01v8 K 1 W 1.04 L 0.15}}
set lower {pin EN nmos {model nfet_01v8_lvt K 2 W 3.36 L 0.15} pmos {model pfet_01v8 K 1 W 0.42 L 0.15}}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root magic lib paint.tcl]
source [file join $root magic lib nand.tcl]
::pts::nand::cell pts_nand2_en $upper $lower {A EN Y VDD VSS} $root
