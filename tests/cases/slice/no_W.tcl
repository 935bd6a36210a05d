# a layout script whose nfet has no W
set nmos {model nfet_01v8_lvt K 1 L 0.15}
set pmos {model pfet_01v8     K 1 W 0.96 L 0.15}
