* Case 2: width against splitting. Each pull-down discharges its own 10 fF from 0.3 V,
* each pull-up charges its own 10 fF from 0 V, gate stepped at 1 ns. Fingers are separate
* devices (never nf). ad = as = W * 0.29 um, pd = ps = 2 * (W + 0.29) um per device.
.param tg=1n trs=0.1n
vdd vdd 0 {vdd}
vgn gn 0 pwl(0 0 {tg} 0 {tg+trs} {vdd})
vgp gp 0 pwl(0 {vdd} {tg} {vdd} {tg+trs} 0)

* nfet_01v8_lvt: one 0.64 um, one 1.04 um, two 0.42 um fingers, one 0.84 um
xn064 dn064 gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.64 ad={0.64*0.29} as={0.64*0.29} pd={2*(0.64+0.29)} ps={2*(0.64+0.29)}
xn104 dn104 gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1.04 ad={1.04*0.29} as={1.04*0.29} pd={2*(1.04+0.29)} ps={2*(1.04+0.29)}
xn2a  dn2x  gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xn2b  dn2x  gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.42 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xn084 dn084 gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.84 ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
cn064 dn064 0 10f
cn104 dn104 0 10f
cn2x  dn2x  0 10f
cn084 dn084 0 10f

* pfet_01v8: one 0.955 um (Logical Effort's W_P before rounding), two 0.52 um fingers, one 1.04 um
xp0955 dp0955 gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.955 ad={0.955*0.29} as={0.955*0.29} pd={2*(0.955+0.29)} ps={2*(0.955+0.29)}
xp2a  dp2x  gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.52 ad={0.52*0.29} as={0.52*0.29} pd={2*(0.52+0.29)} ps={2*(0.52+0.29)}
xp2b  dp2x  gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.52 ad={0.52*0.29} as={0.52*0.29} pd={2*(0.52+0.29)} ps={2*(0.52+0.29)}
xp104 dp104 gp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.04 ad={1.04*0.29} as={1.04*0.29} pd={2*(1.04+0.29)} ps={2*(1.04+0.29)}
cp0955 dp0955 0 10f
cp2x  dp2x  0 10f
cp104 dp104 0 10f

.ic v(dn064)={vdd} v(dn104)={vdd} v(dn2x)={vdd} v(dn084)={vdd} v(dp0955)=0 v(dp2x)=0 v(dp104)=0

.control
set num_threads=1
tran 2n 20u
* from the gate's 50 % point to the load's 50 % point
meas tran t_n064 trig v(gn) val=0.15 rise=1 targ v(dn064) val=0.15 fall=1
meas tran t_n104 trig v(gn) val=0.15 rise=1 targ v(dn104) val=0.15 fall=1
meas tran t_n2x042 trig v(gn) val=0.15 rise=1 targ v(dn2x) val=0.15 fall=1
meas tran t_n084 trig v(gn) val=0.15 rise=1 targ v(dn084) val=0.15 fall=1
meas tran t_p0955 trig v(gp) val=0.15 fall=1 targ v(dp0955) val=0.15 rise=1
meas tran t_p2x052 trig v(gp) val=0.15 fall=1 targ v(dp2x) val=0.15 rise=1
meas tran t_p104 trig v(gp) val=0.15 fall=1 targ v(dp104) val=0.15 rise=1
.endc
.end
