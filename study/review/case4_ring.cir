* Case 4, part 1: stage delay of the standard inverter (W_N = 3.36 um nfet_01v8_lvt,
* W_P = 1.04 um pfet_01v8, one device each, unsplit) in a 3-stage ring, each stage loaded
* by the next one's gate. The 19-stage ring's period is taken as 2 * 19 * t_d (the NAND2
* enable counted as one inverter).
.subckt inv_std a y vdd
xn y a 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=3.36 ad={3.36*0.29} as={3.36*0.29} pd={2*(3.36+0.29)} ps={2*(3.36+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.04 ad={1.04*0.29} as={1.04*0.29} pd={2*(1.04+0.29)} ps={2*(1.04+0.29)}
.ends
vdd vdd 0 {vdd}
x1 n1 n2 vdd inv_std
x2 n2 n3 vdd inv_std
x3 n3 n1 vdd inv_std
.ic v(n1)={vdd} v(n2)=0 v(n3)={vdd/2}

.control
set num_threads=1
tran 5n 60u
* period from the 4th to the 6th rising crossing of n1, past the start-up
meas tran t4 when v(n1)=0.15 rise=4
meas tran t6 when v(n1)=0.15 rise=6
let period3 = (t6 - t4) / 2
let td = period3 / 6
meas tran tphl trig v(n1) val=0.15 rise=4 targ v(n2) val=0.15 fall=4
meas tran tplh trig v(n1) val=0.15 fall=4 targ v(n2) val=0.15 rise=4
meas tran tr1090 trig v(n1) val=0.03 rise=4 targ v(n1) val=0.27 rise=4
meas tran tf9010 trig v(n1) val=0.27 fall=4 targ v(n1) val=0.03 fall=4
meas tran vmax max v(n1) from=t4 to=t6
meas tran vmin min v(n1) from=t4 to=t6
echo "period3 = $&period3"
echo "td = $&td"
.endc
.end
