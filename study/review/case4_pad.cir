* standard inverter's devices on a 10 pF pad, each with its gate fully on
vdd vdd 0 {vdd}
@device n padn vdd 0 0 nfet_01v8_lvt 3.36 0.15
cpadn padn 0 10p
@device p padp 0 vdd vdd pfet_01v8 1.04 0.15
cpadp padp 0 10p
.ic v(padn)={vdd} v(padp)=0

* 1.8 V reader: the devices of the kit's sky130_fd_sc_hd__inv_1 with 0.3 V on its input. They keep
* the kit cell's lines, without drain and source areas.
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
