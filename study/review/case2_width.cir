* width against splitting: each device on its own 10 fF, gate stepped at 1 ns
.param tg=1n trs=0.1n
vdd vdd 0 {vdd}
vgn gn 0 pwl(0 0 {tg} 0 {tg+trs} {vdd})
vgp gp 0 pwl(0 {vdd} {tg} {vdd} {tg+trs} 0)

* nfet_01v8_lvt: one 0.64 um, one 1.04 um, two fingers of 0.42 um, one 0.84 um
@device n064 dn064 gn 0 0 nfet_01v8_lvt 0.64 0.15
@device n104 dn104 gn 0 0 nfet_01v8_lvt 1.04 0.15
@device n2a dn2x gn 0 0 nfet_01v8_lvt 0.42 0.15
@device n2b dn2x gn 0 0 nfet_01v8_lvt 0.42 0.15
@device n084 dn084 gn 0 0 nfet_01v8_lvt 0.84 0.15
cn064 dn064 0 10f
cn104 dn104 0 10f
cn2x  dn2x  0 10f
cn084 dn084 0 10f

* pfet_01v8: one 0.955 um (W_P before rounding), two fingers of 0.52 um, one 1.04 um
* Fingers are separate devices, never nf, so that each finger has its own diffusion.
@device p0955 dp0955 gp vdd vdd pfet_01v8 0.955 0.15
@device p2a dp2x gp vdd vdd pfet_01v8 0.52 0.15
@device p2b dp2x gp vdd vdd pfet_01v8 0.52 0.15
@device p104 dp104 gp vdd vdd pfet_01v8 1.04 0.15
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
