* stage delay of the standard inverter, unsplit, in a 3-stage ring
.subckt inv_std a y vdd
@device n y a 0 0 nfet_01v8_lvt 3.36 0.15
@device p y a vdd vdd pfet_01v8 1.04 0.15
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
