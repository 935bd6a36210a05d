# a layout script that sets no pfet
set nmos {model nfet_01v8_lvt K 1 W 3.36 L 0.15}
