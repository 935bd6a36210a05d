* The dual-edge flop is not built, so a transmission-gate D latch (transparent while clk is high)
* with the flop's output mux and inverter stands in for it; a source at the old level stands in
* for the other latch. Clock-to-Q runs from clk's 50 % fall to q's 50 % rise, so it is defined
* for early and late data alike.
* Ramps of 1.4 us (1.1 us from 10 to 90 %) are the mean of the standard inverter's rise and fall
* in case 4's ring at tt.
.param tr=1.4u te=30u tdc=20u
.subckt nf d g s w=0.42
@device 1 d g s 0 nfet_01v8_lvt w 0.15
.ends
.subckt pf d g s vdd w=0.42
@device 1 d g s vdd pfet_01v8 w 0.15
.ends
.subckt inv a y vdd
xn y a 0 nf w=0.84
xp y a vdd vdd pf w=0.42
.ends
* conducts while on is high and onb is low
.subckt tg a b on onb vdd
xn a on b nf w=0.42
xp a onb b vdd pf w=0.42
.ends

vdd vdd 0 {vdd}
vold old 0 {vdd}
vclk clk 0 pwl(0 {vdd} {te} {vdd} {te+tr} 0)
vclkb clkb 0 pwl(0 0 {te} 0 {te+tr} {vdd})
* data's 50 % point lies tdc before clk's 50 % point
vd d 0 pwl(0 0 {te-tdc} 0 {te-tdc+tr} {vdd})

xtgin d x clk clkb vdd tg
xi1 x qb vdd inv
xi2 qb y vdd inv
xtgfb y x clkb clk vdd tg
xtga qb m clkb clk vdd tg
xtgb old m clk clkb vdd tg
xi3 m q vdd inv
cq q 0 2f

.control
set num_threads=1
* sweep for the table (s, data 50 % to clk 50 %), then two bisections of 12 steps each
* (negative values in parentheses: compose reads '0 -1e-6' as one difference)
compose sweep values 20e-6 10e-6 6e-6 4e-6 3e-6 2.5e-6 2.2e-6 2e-6 1.95e-6 1.9e-6 1.5e-6 1e-6 0.5e-6 0 (-1e-6)
let nsw = length(sweep)
let nb = 12
let ktot = nsw + 2 * nb
let capt_sw = vector(nsw) * 0
let c2q_sw = vector(nsw) * 0
let tclk = 30e-6 + 0.7e-6
let c2qref = 0
let lo_c = 0
let hi_c = 0
let lo_p = 0
let hi_p = 0
* every scalar the loop writes lives in the const plot, which outlives each transient's plot
let tdcv = 0
let qend = 0
let c2q = 0
let j = 0
let donec = 0
let donep = 0
let capt = 0
let c2q_hic = 0
let k = 0
while k < ktot
  if k < nsw
    let tdcv = sweep[k]
  else
    if k < nsw + nb
      let tdcv = (lo_c + hi_c) / 2
    else
      let tdcv = (lo_p + hi_p) / 2
    end
  end
  alterparam tdc = $&tdcv
  reset
  tran 5n 70u
  let qend = v(q)[length(v(q)) - 1]
  let c2q = 1
  let capt = 0
  if qend > 0.15
    let capt = 1
    meas tran tq when v(q)=0.15 rise=1
    let c2q = tq - tclk
  end
  destroy $curplot
  if k < nsw
    let capt_sw[k] = capt
    let c2q_sw[k] = c2q
    if k = 0
      let c2qref = c2q
    end
    if k = nsw - 1
      * brackets from the sweep (tdc falls along it): last captured, first lost
      let j = 0
      let hi_c = sweep[0]
      let lo_c = sweep[nsw - 1]
      let hi_p = sweep[0]
      let lo_p = sweep[nsw - 1]
      let donec = 0
      let donep = 0
      while j < nsw
        if capt_sw[j] = 0
          if donec = 0
            let lo_c = sweep[j]
            let hi_c = sweep[j - 1]
            let donec = 1
          end
        end
        if c2q_sw[j] > 1.1 * c2qref
          if donep = 0
            let lo_p = sweep[j]
            let hi_p = sweep[j - 1]
            let donep = 1
          end
        end
        let j = j + 1
      end
    end
  else
    if k < nsw + nb
      if capt = 1
        let hi_c = tdcv
        let c2q_hic = c2q
      else
        let lo_c = tdcv
      end
    else
      if c2q > 1.1 * c2qref
        let lo_p = tdcv
      else
        let hi_p = tdcv
      end
    end
  end
  let k = k + 1
end
let j = 0
while j < nsw
  let a = sweep[j]
  let b = c2q_sw[j]
  let c = capt_sw[j]
  echo "sweep_tdc_$&j = $&a"
  echo "sweep_c2q_$&j = $&b"
  echo "sweep_captured_$&j = $&c"
  let j = j + 1
end
echo "c2q_ref = $&c2qref"
echo "tdc_10pct = $&hi_p"
echo "tdc_10pct_lo = $&lo_p"
echo "tdc_capture = $&hi_c"
echo "tdc_capture_lo = $&lo_c"
echo "c2q_at_tdc_capture = $&c2q_hic"
let tstop_after_edge = 70e-6 - tclk
echo "tstop_after_edge = $&tstop_after_edge"
let bstep_c = hi_c - lo_c
echo "bisect_step_capture = $&bstep_c"
* the check's window: a Liberty value L with capture at L and loss at 0.7 L
let l_hi = hi_c / 0.7
echo "check_accepts_up_to = $&l_hi"
.endc
.end
