* Case 4, part 2: the standard inverter's devices driving a 10 pF pad-and-trace load.
* Pull-down: nfet_01v8_lvt 3.36 um, gate at 0.3 V, pad from 0.3 V to 0.15 V.
* Pull-up: pfet_01v8 1.04 um, gate at 0 V, pad from 0 V to 0.15 V.
* A 1.8 V reader: the devices of the kit's sky130_fd_sc_hd__inv_1 (nfet_01v8 0.65 um,
* pfet_01v8_hvt 1 um) at 1.8 V with 0.3 V on its input.
vdd vdd 0 {vdd}
xn padn vdd 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.36 ad={3.36*0.29} as={3.36*0.29} pd={2*(3.36+0.29)} ps={2*(3.36+0.29)}
cpadn padn 0 10p
xp padp 0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.04 ad={1.04*0.29} as={1.04*0.29} pd={2*(1.04+0.29)} ps={2*(1.04+0.29)}
cpadp padp 0 10p
.ic v(padn)={vdd} v(padp)=0

v18 v18 0 1.8
vin hdin 0 {vdd}
xhn hdout hdin 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.65
xhp hdout hdin v18 v18 sky130_fd_pr__pfet_01v8_hvt l=0.15 w=1

.control
set num_threads=1
* the pad nodes start from .ic and move for milliseconds; the op gives the reader's level
op
let hd_out_at_0p3 = v(hdout)
let hd_out_drop_uv = (1.8 - v(hdout)) * 1e6
echo "hd_out_at_0p3 = $&hd_out_at_0p3"
echo "hd_out_drop_uv = $&hd_out_drop_uv"
tran 1u 5m
meas tran t_fall when v(padn)=0.15 fall=1
meas tran t_rise when v(padp)=0.15 rise=1
.endc
.end
