* ring_npts: pts_ring_npts with its divide-by-16 tap, written by tclsh benches/ring.tcl
.param vdd=0.3
.param en_fall=1 en_edge=1n en_held=1

* SUPPLIES AND ENABLE
VDD VDD 0 {vdd}
VDD_DIV VDD_DIV 0 {vdd}
VSS VSS 0 0
VEN EN 0 PWL(0 {vdd} {en_fall} {vdd} {en_fall+en_edge} {vdd*en_held})
xdut EN TAP VDD VDD_DIV VSS pts_ring_npts

* POWER-UP
.ic v(xdut.r0)=0 v(xdut.r1)={vdd} v(xdut.r2)=0 v(xdut.r3)={vdd} v(xdut.r4)=0 v(xdut.r5)={vdd} v(xdut.r6)=0 v(xdut.r7)={vdd}
+ v(xdut.r8)=0 v(xdut.r9)={vdd} v(xdut.r10)=0 v(xdut.r11)={vdd} v(xdut.r12)=0 v(xdut.r13)={vdd} v(xdut.r14)=0 v(xdut.r15)={vdd}
+ v(xdut.r16)=0 v(xdut.r17)={vdd} v(xdut.r18)=0 v(xdut.xd1.m)=0 v(xdut.xd1.mb)={vdd} v(xdut.xd1.s)=0 v(xdut.xd1.sb)={vdd} v(xdut.xd2.m)=0
+ v(xdut.xd2.mb)={vdd} v(xdut.xd2.s)=0 v(xdut.xd2.sb)={vdd} v(xdut.xd3.m)=0 v(xdut.xd3.mb)={vdd} v(xdut.xd3.s)=0 v(xdut.xd3.sb)={vdd} v(xdut.xd4.m)=0
+ v(xdut.xd4.mb)={vdd} v(xdut.xd4.s)=0 v(xdut.xd4.sb)={vdd}

.control
set num_threads=1
save v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3) v(xdut.r4) v(xdut.r5) v(xdut.r6) v(xdut.r7) v(xdut.r8) v(xdut.r9) v(xdut.r10) v(xdut.r11) v(xdut.r12) v(xdut.r13) v(xdut.r14) v(xdut.r15) v(xdut.r16) v(xdut.r17) v(xdut.r18) v(TAP) v(xdut.clkb) v(xdut.clk) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(VDD) i(VDD) i(VDD_DIV)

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
while found = 0 and tries < 20 and ring_falls le 16
  let tries = tries + 1
  let span = 2*span
  let step = span/100
  destroy all
  tran $&step $&span 0 $&step
  let half = v(VDD)[0]/2
  let n = length(time)
  let high = v(xdut.r18) gt half
  let ring_falls = mean((high[0,n-2] - high[1,n-1]) gt 0)*(n-1)
  let high = v(TAP) gt half
  let tap_rises = mean((high[1,n-1] - high[0,n-2]) gt 0)*(n-1)
  if ring_falls ge 1 and tap_rises ge 1
    let found = 1
  end
end
if ring_falls = 0
  echo "Error: ring_npts: r18 did not fall in 20 doubled runs"
end
if ring_falls > 0 and found = 0
  echo "Error: ring_npts: the tap did not rise while r18 fell $&ring_falls times"
end
if found = 1
  meas tran first_fall when v(xdut.r18)=$&half fall=1
  let guess = 2*first_fall
  meas tran first_tap when v(TAP)=$&half rise=1
  let begin = first_tap

  * RING PERIOD
  let step = guess/38/10
  let span = 3.5*guess
  destroy all
  tran $&step $&span 0 $&step
  meas tran second_fall when v(xdut.r18)=$&half fall=2
  meas tran third_fall when v(xdut.r18)=$&half fall=3
  let guess = third_fall - second_fall
  let delay = guess/38
  let step = delay/10
  if third_fall > begin
    let begin = third_fall
  end
  let enable_fall = begin + 33*guess
  let stop = enable_fall + 3*guess
  alterparam en_fall = $&enable_fall
  alterparam en_edge = $&delay
  alterparam en_held = 0
  reset
  destroy all
  tran $&step $&stop 0 $&step
  let supply = v(VDD)[0]
  let half = supply/2

  * WINDOW OF 32 RING PERIODS
  meas tran ring_start when v(xdut.r18)=$&half fall=3
  meas tran ring_end when v(xdut.r18)=$&half fall=35
  meas tran ring_charge integ i(VDD) from=$&ring_start to=$&ring_end
  let period = (ring_end - ring_start)/32
  let period_us = 1e6*period
  let frequency_khz = 1e-3/period
  let ring_energy_fj = -1e15*supply*ring_charge/32
  meas tran tap_start when v(TAP)=$&half rise=1
  meas tran tap_end when v(TAP)=$&half rise=3
  meas tran divider_charge integ i(VDD_DIV) from=$&ring_start to=$&ring_end
  let tap_period = (tap_end - tap_start)/2
  let tap_period_us = 1e6*tap_period
  let divide_ratio = tap_period/period
  let divider_energy_fj = -1e15*supply*divider_charge/32
  let inside = (time ge ring_start) and (time le ring_end)
  let tap_swing = 0
  foreach node TAP
    let swing = vecmax(v($node) - 10*(1 - inside)) - vecmin(v($node) + 10*(1 - inside))
    if swing > tap_swing
      let tap_swing = swing
    end
  end
  let tap_swing_pct = 100*tap_swing/supply

  * EDGES ON THE TAP AND CLOCK PATH
  let low = 0.2*supply
  let high = 0.8*supply
  let edge_inv_tap_a_us = 0
  meas tran edge_mid when v(xdut.r18)=$&half cross=1 td=$&ring_start
  let edge_from = edge_mid + 0.25*period
  let edge_count = 1
  while edge_count le 31
    meas tran edge_low when v(xdut.r18)=$&low rise=$&edge_count td=$&edge_from
    meas tran edge_high when v(xdut.r18)=$&high rise=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_high - edge_low)
    if edge > edge_inv_tap_a_us
      let edge_inv_tap_a_us = edge
    end
    meas tran edge_high when v(xdut.r18)=$&high fall=$&edge_count td=$&edge_from
    meas tran edge_low when v(xdut.r18)=$&low fall=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_low - edge_high)
    if edge > edge_inv_tap_a_us
      let edge_inv_tap_a_us = edge
    end
    let edge_count = edge_count + 1
  end
  let edge_inv_clk_a_us = 0
  meas tran edge_mid when v(xdut.clkb)=$&half cross=1 td=$&ring_start
  let edge_from = edge_mid + 0.25*period
  let edge_count = 1
  while edge_count le 31
    meas tran edge_low when v(xdut.clkb)=$&low rise=$&edge_count td=$&edge_from
    meas tran edge_high when v(xdut.clkb)=$&high rise=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_high - edge_low)
    if edge > edge_inv_clk_a_us
      let edge_inv_clk_a_us = edge
    end
    meas tran edge_high when v(xdut.clkb)=$&high fall=$&edge_count td=$&edge_from
    meas tran edge_low when v(xdut.clkb)=$&low fall=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_low - edge_high)
    if edge > edge_inv_clk_a_us
      let edge_inv_clk_a_us = edge
    end
    let edge_count = edge_count + 1
  end
  let edge_tff_clk_us = 0
  meas tran edge_mid when v(xdut.clk)=$&half cross=1 td=$&ring_start
  let edge_from = edge_mid + 0.25*period
  let edge_count = 1
  while edge_count le 31
    meas tran edge_low when v(xdut.clk)=$&low rise=$&edge_count td=$&edge_from
    meas tran edge_high when v(xdut.clk)=$&high rise=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_high - edge_low)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    meas tran edge_high when v(xdut.clk)=$&high fall=$&edge_count td=$&edge_from
    meas tran edge_low when v(xdut.clk)=$&low fall=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_low - edge_high)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    let edge_count = edge_count + 1
  end
  meas tran edge_mid when v(xdut.q1)=$&half cross=1 td=$&ring_start
  let edge_from = edge_mid + 0.5*period
  let edge_count = 1
  while edge_count le 15
    meas tran edge_low when v(xdut.q1)=$&low rise=$&edge_count td=$&edge_from
    meas tran edge_high when v(xdut.q1)=$&high rise=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_high - edge_low)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    meas tran edge_high when v(xdut.q1)=$&high fall=$&edge_count td=$&edge_from
    meas tran edge_low when v(xdut.q1)=$&low fall=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_low - edge_high)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    let edge_count = edge_count + 1
  end
  meas tran edge_mid when v(xdut.q2)=$&half cross=1 td=$&ring_start
  let edge_from = edge_mid + 1.0*period
  let edge_count = 1
  while edge_count le 7
    meas tran edge_low when v(xdut.q2)=$&low rise=$&edge_count td=$&edge_from
    meas tran edge_high when v(xdut.q2)=$&high rise=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_high - edge_low)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    meas tran edge_high when v(xdut.q2)=$&high fall=$&edge_count td=$&edge_from
    meas tran edge_low when v(xdut.q2)=$&low fall=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_low - edge_high)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    let edge_count = edge_count + 1
  end
  meas tran edge_mid when v(xdut.q3)=$&half cross=1 td=$&ring_start
  let edge_from = edge_mid + 2.0*period
  let edge_count = 1
  while edge_count le 3
    meas tran edge_low when v(xdut.q3)=$&low rise=$&edge_count td=$&edge_from
    meas tran edge_high when v(xdut.q3)=$&high rise=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_high - edge_low)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    meas tran edge_high when v(xdut.q3)=$&high fall=$&edge_count td=$&edge_from
    meas tran edge_low when v(xdut.q3)=$&low fall=$&edge_count td=$&edge_from
    let edge = 1e6*(edge_low - edge_high)
    if edge > edge_tff_clk_us
      let edge_tff_clk_us = edge
    end
    let edge_count = edge_count + 1
  end

  * STOP TEST
  let still = time ge (enable_fall + 2*guess)
  let stopped = 0
  foreach node xdut.r0 xdut.r1 xdut.r2 xdut.r3 xdut.r4 xdut.r5 xdut.r6 xdut.r7 xdut.r8 xdut.r9 xdut.r10 xdut.r11 xdut.r12 xdut.r13 xdut.r14 xdut.r15 xdut.r16 xdut.r17 xdut.r18 TAP
    let swing = vecmax(v($node) - 10*(1 - still)) - vecmin(v($node) + 10*(1 - still))
    if swing > stopped
      let stopped = swing
    end
  end
  let stopped_swing_mv = 1e3*stopped
  if ring_end > enable_fall or tap_end > enable_fall
    echo "Error: ring_npts: the window ran past the enable's fall"
  end
  print divide_ratio tap_swing_pct stopped_swing_mv period_us frequency_khz tap_period_us ring_energy_fj divider_energy_fj edge_inv_tap_a_us edge_inv_clk_a_us edge_tff_clk_us
end
.endc
.end
