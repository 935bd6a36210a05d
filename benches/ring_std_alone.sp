* ring_std_alone: the 19 stages of pts_ring_std without buffer or divider, written by tclsh benches/ring.tcl
.param vdd=0.3

* SUPPLIES AND ENABLE
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}

* STAGES
x0 r18 EN r0 VDD VSS pts_nand2_en
x1 r0 r1 VDD VSS pts_inv_std
x2 r1 r2 VDD VSS pts_inv_std
x3 r2 r3 VDD VSS pts_inv_std
x4 r3 r4 VDD VSS pts_inv_std
x5 r4 r5 VDD VSS pts_inv_std
x6 r5 r6 VDD VSS pts_inv_std
x7 r6 r7 VDD VSS pts_inv_std
x8 r7 r8 VDD VSS pts_inv_std
x9 r8 r9 VDD VSS pts_inv_std
x10 r9 r10 VDD VSS pts_inv_std
x11 r10 r11 VDD VSS pts_inv_std
x12 r11 r12 VDD VSS pts_inv_std
x13 r12 r13 VDD VSS pts_inv_std
x14 r13 r14 VDD VSS pts_inv_std
x15 r14 r15 VDD VSS pts_inv_std
x16 r15 r16 VDD VSS pts_inv_std
x17 r16 r17 VDD VSS pts_inv_std
x18 r17 r18 VDD VSS pts_inv_std

* POWER-UP
.ic v(r0)=0 v(r1)={vdd} v(r2)=0 v(r3)={vdd} v(r4)=0 v(r5)={vdd} v(r6)=0 v(r7)={vdd}
+ v(r8)=0 v(r9)={vdd} v(r10)=0 v(r11)={vdd} v(r12)=0 v(r13)={vdd} v(r14)=0 v(r15)={vdd}
+ v(r16)=0 v(r17)={vdd} v(r18)=0

.control
set num_threads=1
save v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(r16) v(r17) v(r18) v(VDD) i(VDD)

* EDGE SEARCH
* Vectors made before the first run belong to the const plot, so they outlive 'destroy all'.
let tries = 0
let found = 0
let half = 0
let n = 0
let high = 0
let ring_falls = 0
let tap_rises = 0
let guess = 0
let delay = 0
let step = 0
let begin = 0
let enable_fall = 0
let stop = 0
let span = 1e-6
while found = 0 and tries < 20
  let tries = tries + 1
  let span = 2*span
  let step = span/100
  destroy all
  tran $&step $&span 0 $&step
  let half = v(VDD)[0]/2
  let n = length(time)
  let high = v(r18) gt half
  let ring_falls = mean((high[0,n-2] - high[1,n-1]) gt 0)*(n-1)
  if ring_falls ge 1
    let found = 1
  end
end
if ring_falls = 0
  echo "Error: ring_std_alone: r18 did not fall in 20 doubled runs"
end
if found = 1
  meas tran first_fall when v(r18)=$&half fall=1
  let guess = 2*first_fall

  * RING PERIOD
  let step = guess/38/10
  let span = 3.5*guess
  destroy all
  tran $&step $&span 0 $&step
  meas tran second_fall when v(r18)=$&half fall=2
  meas tran third_fall when v(r18)=$&half fall=3
  let guess = third_fall - second_fall
  let delay = guess/38
  let step = delay/10
  if third_fall > begin
    let begin = third_fall
  end
  let stop = begin + 33*guess
  destroy all
  tran $&step $&stop 0 $&step
  let supply = v(VDD)[0]
  let half = supply/2

  * WINDOW OF 32 RING PERIODS
  meas tran ring_start when v(r18)=$&half fall=3
  meas tran ring_end when v(r18)=$&half fall=35
  meas tran ring_charge integ i(VDD) from=$&ring_start to=$&ring_end
  let period = (ring_end - ring_start)/32
  let period_us = 1e6*period
  let frequency_khz = 1e-3/period
  let ring_energy_fj = -1e15*supply*ring_charge/32
  print period_us frequency_khz ring_energy_fj
end
.endc
.end
