# COC sweep and device choice

Made by `tclsh study/coc/sweep.tcl` at commit 94d0f8f (ngspice session 28.4 s, whole script 39.3 s, one core). Tables: `coc_tt.csv` and `coc_ss.csv` beside this report (columns device, w_um, l_um, ion_a, ioff_a, c_f, coc_per_s). Deck and output: `build/coc/`.

## Method

- Models: the kit's combined library (`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections tt and ss), 25 °C, VDD = 0.3 V, options `gmin=1e-15` (signoff/pts.toml), one thread.
- One ngspice session: each corner's circuit is loaded with `source` (the second after `remcirc`); W is changed with `alterparam` and `reset`; at each W one `op` biases all four devices on, a second (gate sources altered) off.
- Devices: nfet_01v8, nfet_01v8_lvt, pfet_01v8 at L = 0.15 um; pfet_01v8_lvt at L = 0.35 um; nf = 1. W from 0.42 to 2 um in 0.02 um steps, then to 8 um in 0.1 um steps, plus each model width-bin edge at ±0.005 um and 3.36 um (151 widths per device).
- Drain and source: ad = as = W × 0.29 um, pd = ps = 2 × (W + 0.29) um, the convention of the kit's xschem symbols for nf = 1.
- I: the current of the voltage source on the drain (channel plus junction and gmin currents). On: |VGS| = |VDS| = 0.3 V; off: VGS = 0, |VDS| = 0.3 V; source and body at the rail.
- C: the gate plus junction capacitance of the internal BSIM4 device at the on bias, cgg + cgso + cgdo + cgbo + capbd + capbs (e.g. `@m.x_nfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[cgg]`). COC = I / C. ngspice's BSIM4 `cgg` is the intrinsic gate capacitance only: the overlap capacitances `cgso`, `cgdo`, `cgbo` are reported apart, and at the minimum width they are more than half of the gate's (table below). `tests/coc_point.test` checks I and C at nfet_01v8_lvt, W = 0.42 um, tt against a separate deck and a charge measurement; the charge on the gate is cgg plus the overlaps.

Parts of C at tt (fF), and COC with C taken as cgg + capbd + capbs only (overlaps left out):

| device | W (um) | cgg | cgso + cgdo + cgbo | capbd + capbs | C | COC | COC without overlaps |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.42 | 0.152 | 0.207 | 0.559 | 0.917 | 2.15e4 | 2.77e4 |
| nfet_01v8 | 8 | 2.87 | 3.94 | 9.87 | 16.7 | 5.28e4 | 6.92e4 |
| nfet_01v8_lvt | 0.42 | 0.148 | 0.192 | 0.459 | 0.799 | 3.84e5 | 5.05e5 |
| nfet_01v8_lvt | 8 | 3.26 | 4.14 | 8.31 | 15.7 | 9.29e5 | 1.26e6 |
| pfet_01v8 | 0.42 | 0.2 | 0.0616 | 0.543 | 0.804 | 1.23e6 | 1.33e6 |
| pfet_01v8 | 8 | 4.09 | 1.17 | 8.36 | 13.6 | 4.16e5 | 4.55e5 |
| pfet_01v8_lvt | 0.42 | 0.457 | 0.0168 | 0.537 | 1.01 | 1.88e8 | 1.92e8 |
| pfet_01v8_lvt | 8 | 6.6 | 0.32 | 8.38 | 15.3 | 8.77e7 | 8.96e7 |

## COC and current per um

COC in 1/s, I/W in nA/um, at the on bias. W = 1 um lies on a model bin edge (see the steps below).

| device | W (um) | tt COC | tt I/W | ss COC | ss I/W |
| --- | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.42 | 2.15e4 | 0.0468 | 936 | 0.00221 |
| nfet_01v8 | 0.48 | 2.83e4 | 0.0615 | 3.53e3 | 0.00828 |
| nfet_01v8 | 1 | 4.21e4 | 0.0895 | 9.54e3 | 0.0219 |
| nfet_01v8 | 2 | 7.35e4 | 0.155 | 2.17e4 | 0.0494 |
| nfet_01v8 | 3.36 | 9.12e4 | 0.192 | 3.12e4 | 0.0708 |
| nfet_01v8 | 8 | 5.28e4 | 0.11 | 2.78e4 | 0.0627 |
| nfet_01v8_lvt | 0.42 | 3.84e5 | 0.73 | 4.35e4 | 0.0874 |
| nfet_01v8_lvt | 0.48 | 3.91e5 | 0.744 | 5.06e4 | 0.102 |
| nfet_01v8_lvt | 1 | 4.11e5 | 0.784 | 8.56e4 | 0.174 |
| nfet_01v8_lvt | 2 | 5.67e5 | 1.1 | 1.35e5 | 0.277 |
| nfet_01v8_lvt | 3.36 | 6.42e5 | 1.25 | 1.68e5 | 0.346 |
| nfet_01v8_lvt | 8 | 9.29e5 | 1.82 | 2.48e5 | 0.513 |
| pfet_01v8 | 0.42 | 1.23e6 | 2.36 | 2.79e5 | 0.544 |
| pfet_01v8 | 0.48 | 1.33e6 | 2.54 | 3.65e5 | 0.711 |
| pfet_01v8 | 1 | 1.01e6 | 1.86 | 3.34e5 | 0.626 |
| pfet_01v8 | 2 | 7.07e5 | 1.25 | 2.03e5 | 0.365 |
| pfet_01v8 | 3.36 | 5.68e5 | 0.981 | 1.55e5 | 0.273 |
| pfet_01v8 | 8 | 4.16e5 | 0.708 | 1.01e5 | 0.176 |
| pfet_01v8_lvt | 0.42 | 1.88e8 | 453 | 2.51e7 | 55.4 |
| pfet_01v8_lvt | 0.48 | 1.73e8 | 397 | 2.31e7 | 49.6 |
| pfet_01v8_lvt | 1 | 1.47e8 | 312 | 2.28e7 | 45.9 |
| pfet_01v8_lvt | 2 | 1.39e8 | 293 | 2.45e7 | 48.7 |
| pfet_01v8_lvt | 3.36 | 1.26e8 | 258 | 2.21e7 | 43.4 |
| pfet_01v8_lvt | 8 | 8.77e7 | 168 | 1.25e7 | 23.7 |

## Steps at the model width-bin edges

COC 0.005 um below and above each edge, and the step between them. The continuous models are binned in W (edges from the kit's models_fet.spice at each device's L); steps are model artefacts.

| device | edge (um) | tt COC below | tt above | tt step | ss COC below | ss above | ss step |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.55 | 3.14e4 | 3.2e4 | +1.9% | 7.96e3 | 1.14e4 | +43.7% |
| nfet_01v8 | 1 | 4.21e4 | 4.23e4 | +0.6% | 9.58e3 | 8.47e3 | -11.5% |
| nfet_01v8 | 3 | 8.66e4 | 8.67e4 | +0.1% | 2.83e4 | 2.82e4 | -0.4% |
| nfet_01v8 | 5 | 1e5 | 9.99e4 | -0.2% | 4.08e4 | 4.14e4 | +1.5% |
| nfet_01v8 | 7 | 5.26e4 | 5.26e4 | -0.1% | 2.77e4 | 2.75e4 | -0.9% |
| nfet_01v8_lvt | 1 | 4.11e5 | 4.12e5 | +0.4% | 8.54e4 | 8.4e4 | -1.6% |
| nfet_01v8_lvt | 3 | 6.21e5 | 6.22e5 | +0.1% | 1.57e5 | 1.56e5 | -0.4% |
| nfet_01v8_lvt | 5 | 6.91e5 | 6.92e5 | +0.1% | 2.06e5 | 2.06e5 | -0.1% |
| nfet_01v8_lvt | 7 | 9.25e5 | 9.26e5 | +0.1% | 2.44e5 | 2.45e5 | +0.3% |
| pfet_01v8 | 0.55 | 1.35e6 | 1.35e6 | -0.0% | 4.13e5 | 4.2e5 | +1.7% |
| pfet_01v8 | 1 | 1.01e6 | 1.01e6 | -0.6% | 3.35e5 | 3.33e5 | -0.5% |
| pfet_01v8 | 3 | 6.18e5 | 6.17e5 | -0.2% | 1.68e5 | 1.69e5 | +0.5% |
| pfet_01v8 | 5 | 4.47e5 | 4.47e5 | -0.1% | 1.21e5 | 1.21e5 | -0.1% |
| pfet_01v8 | 7 | 4.22e5 | 4.22e5 | -0.0% | 1.03e5 | 1.03e5 | -0.2% |
| pfet_01v8_lvt | 0.55 | 1.58e8 | 1.57e8 | -0.7% | 2.11e7 | 1.89e7 | -10.1% |
| pfet_01v8_lvt | 1 | 1.47e8 | 1.47e8 | -0.1% | 2.28e7 | 2.27e7 | -0.2% |
| pfet_01v8_lvt | 3 | 1.36e8 | 1.36e8 | -0.1% | 2.47e7 | 2.51e7 | +1.5% |
| pfet_01v8_lvt | 5 | 9.49e7 | 9.48e7 | -0.1% | 1.42e7 | 1.41e7 | -0.7% |
| pfet_01v8_lvt | 7 | 8.74e7 | 8.74e7 | -0.0% | 1.24e7 | 1.24e7 | -0.3% |

A W exactly on an edge, where the step is over 5%: nfet_01v8 at ss, W = 1 um: 9.54e3 against 9.58e3 below and 8.47e3 above (bin below).

## On and off currents at the minimum width (W = 0.42 um)

| device | tt ion (nA) | tt ioff (nA) | tt on/off | ss ion (nA) | ss ioff (nA) | ss on/off |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.0197 | 5e-6 | 3.93e3 | 0.000928 | 8.68e-7 | 1.07e3 |
| nfet_01v8_lvt | 0.307 | 0.000178 | 1.72e3 | 0.0367 | 1.69e-5 | 2.17e3 |
| pfet_01v8 | 0.99 | 0.00224 | 443 | 0.228 | 0.000207 | 1.1e3 |
| pfet_01v8_lvt | 190 | 0.768 | 248 | 23.3 | 0.0224 | 1.04e3 |

## Which pairs make a logic level

Threshold. In subthreshold, I = I0·exp((VGS − Vth)/(n·VT))·(1 − exp(−VDS/VT)). With the output low, the on pull-down sees VDS = V (the level) and the off pull-up VDS = VDD − V; taken from the table at VDS = VDD, their currents scale by (1 − e^(−V/VT)) and (1 − e^(−(VDD−V)/VT)) over (1 − e^(−VDD/VT)). The level is where the two are equal. It lies within ΔV = 0.1·VDD = 0.03 V of its rail when

    Ion(on device) / Ioff(off device) ≥ (1 − e^(−(VDD − ΔV)/VT)) / (1 − e^(−ΔV/VT)) = 1.452

with VT = kT/q = 25.69 mV at 25 °C (the same at both corners). DIBL of either device is left out; the minimum inverter's DC levels below check the prediction. The low level uses Ion(N)/Ioff(P), the high level Ion(P)/Ioff(N), both at W = 0.42 um. Levels in mV from the rail: "law" is the level the law gives with these currents, "DC" the minimum inverter's operating point (input at VDD for the low level, at 0 for the high level).

| pair | corner | Ion(N)/Ioff(P) | Ion(P)/Ioff(N) | low: law | low: DC | high: law | high: DC | rule | DC |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |
| nfet_01v8 / pfet_01v8 | tt | 8.8 | 1.98e5 | 3.1 | 6.9 | 0.0 | 0.0 | in | in |
| nfet_01v8 / pfet_01v8 | ss | 4.47 | 2.63e5 | 6.5 | 14.7 | 0.0 | 0.0 | in | in |
| nfet_01v8 / pfet_01v8_lvt | tt | 0.0256 | 3.8e7 | 299.3 | 297.0 | 0.0 | 0.0 | out | out |
| nfet_01v8 / pfet_01v8_lvt | ss | 0.0415 | 2.68e7 | 298.9 | 295.3 | 0.0 | 0.0 | out | out |
| nfet_01v8_lvt / pfet_01v8 | tt | 137 | 5.56e3 | 0.2 | 0.4 | 0.0 | 0.0 | in | in |
| nfet_01v8_lvt / pfet_01v8 | ss | 177 | 1.35e4 | 0.1 | 0.3 | 0.0 | 0.0 | in | in |
| nfet_01v8_lvt / pfet_01v8_lvt | tt | 0.399 | 1.07e6 | 286.9 | 238.9 | 0.0 | 0.0 | out | out |
| nfet_01v8_lvt / pfet_01v8_lvt | ss | 1.64 | 1.38e6 | 24.2 | 47.9 | 0.0 | 0.0 | in | out |

The rule and the DC run disagree on: nfet_01v8_lvt / pfet_01v8_lvt at ss (the rule keeps, the DC run does not, where the law's level is under 30 mV and the DC level over it).

Where the low level is between 1 and 100 mV, the DC level is 2.0 to 2.3 times the law's: the on device's current falls faster than (1 − e^(−V/VT)) at small VDS (DIBL raises its threshold), so the law's threshold is optimistic near it.

## Device choice

Rule (study/coc/choice.tcl, `coc::choose_pair`): a pair is out if at either corner it cannot make a logic level within 10% of a rail, whatever its COC (both ratios above must reach 1.452). Among the pairs that stay in, the one with the larger slower-side current (the smaller of its two on-currents at W = 0.42 um) at tt is chosen. COC decides the finger widths later, not the pair.

| pair | in at tt and ss | slower side at tt (nA) | slower side at ss (nA) |
| --- | --- | ---: | ---: |
| nfet_01v8 / pfet_01v8 | in | 0.0197 | 0.000928 |
| nfet_01v8 / pfet_01v8_lvt | out | 0.0197 | 0.000928 |
| nfet_01v8_lvt / pfet_01v8 | in | 0.307 | 0.0367 |
| nfet_01v8_lvt / pfet_01v8_lvt | out | 0.307 | 0.0367 |

Chosen: **nfet_01v8_lvt** with **pfet_01v8** (slower side 0.307 nA at tt). Deciding at ss gives the same pair.

## W_INWE and the Region boundary

W_INWE is the local COC maximum nearest the minimum width. It is searched bin by bin upward, and a maximum counts only with both neighbours in its own model width bin (at 0.42 um the right one). A maximum does not count when it lies within one grid step of a bin edge (0.02 um up to 2 um, 0.1 um above), or when its prominence is under the COC step across the nearest edge (COC at the edge + 0.005 um against the edge − 0.005 um). The prominence is the COC at the maximum less the higher of the lowest COC on either side, taken within its bin and short of the next higher sample. W_INWE is "none" when no maximum counts.

The Region boundary is the least W above W_INWE whose COC exceeds COC_INWE. It is found between two samples of one bin. A crossing within one grid step of an edge, or one that happens only at the step across an edge, does not count.

| device | corner | W_INWE (um) | COC_INWE (1/s) | bin (um) | Region boundary (um) | COC there (1/s) |
| --- | --- | ---: | ---: | --- | ---: | ---: |
| nfet_01v8 | tt | 0.86 | 4.27e4 | 0.55 – 1 | none below 8 um | – |
| nfet_01v8 | ss | none | – | – | none (no W_INWE) | – |
| nfet_01v8_lvt | tt | none | – | – | none (no W_INWE) | – |
| nfet_01v8_lvt | ss | none | – | – | none (no W_INWE) | – |
| pfet_01v8 | tt | 0.52 | 1.35e6 | 0.42 – 0.55 | none below 8 um | – |
| pfet_01v8 | ss | 0.62 | 4.29e5 | 0.55 – 1 | none below 8 um | – |
| pfet_01v8_lvt | tt | 0.42 | 1.88e8 | 0.42 – 0.55 | none below 8 um | – |
| pfet_01v8_lvt | ss | 0.42 | 2.51e7 | 0.42 – 0.55 | none below 8 um | – |

Maxima and crossings that did not count, up to the W_INWE or boundary found:

- tt, nfet_01v8: crossing at 1.02 um, within one grid step (0.02 um) of the edge at 1 um
- ss, nfet_01v8: maximum at 0.64 um, prominence 663.2 /s under the step 3482 /s at the edge at 0.55 um
- ss, nfet_01v8: maximum at 3 um, COC falls after it only across the edge at 3 um
- ss, nfet_01v8: maximum at 5.005 um, COC rises to it only across the edge at 5 um
- ss, nfet_01v8_lvt: maximum at 1 um, COC falls after it only across the edge at 1 um
- ss, nfet_01v8_lvt: maximum at 3 um, COC falls after it only across the edge at 3 um
- ss, nfet_01v8_lvt: maximum at 5 um, COC falls after it only across the edge at 5 um

## Decisions next to a bin edge

Every W_INWE, Region boundary and decision within two grid steps of a model width-bin edge:

- tt, pfet_01v8: W_INWE 0.52 um, 0.03 um below the edge at 0.55 um, where COC steps by -670 /s (-0.05%); prominence 3.08e3 /s
- tt, pfet_01v8: W_opt of pts_inv_opt (split) 1.04 um, 0.04 um above the edge at 1 um, where COC steps by -6.58e3 /s (-0.65%)

## Finger widths

A split device uses fingers of its W_INWE at tt, or of 0.42 um where it has none. Decisions use tt.

| device | W_INWE tt (um) | COC there | COC at 0.42 um | W_INWE ss (um) | finger width (um) |
| --- | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8_lvt | none | – | 3.837e5 | none | 0.42 |
| pfet_01v8 | 0.52 | 1.351e6 | 1.231e6 | 0.62 | 0.52 |

## Strength ratio

Logical Effort's P/N ratio, from the table at tt (|VGS| = |VDS| = 0.3 V) at each device's finger width, where the current of K fingers is K times that of one.

| quantity | value |
| --- | --- |
| I(nfet_01v8_lvt, 0.42 um) / 0.42 um | 0.730 nA/um |
| I(pfet_01v8, 0.52 um) / 0.52 um | 2.568 nA/um |
| W_P / W_N for equal rise and fall | 0.730 / 2.568 = 0.284 |

## Standard size

A ring of equal stages gives Logical Effort no absolute size, so it is stated before the rule runs (study/rule/standard.tcl): W_N is 8 nfet fingers, and the narrower device splits into at least 2 fingers at its finger width. W_P follows from the ratio and is rounded to a whole number of pfet fingers, so every sizing keeps each device's total width exactly.

| quantity | value |
| --- | --- |
| W_N | 3.36 um = 8 x 0.42 um (K_N = 8) |
| W_P from the ratio | 0.284 x 3.36 um = 0.955 um |
| K_P = round(0.955 / 0.52) | 2 |
| W_P | 2 x 0.52 um = 1.04 um |

The narrower device is the pfet, 1.04 um in 2 fingers, so the constraint holds. The standard inverter is unsplit (one gate of 3.36 um, one of 1.04 um). The P-PTS sizing is 2 fingers of 0.52 um and the N-PTS sizing 8 fingers of 0.42 um, with the same totals.

## Default against stated gmin (tt, W = 0.42 um)

The same session, one point with `option gmin=1e-12` (ngspice's default) against the configuration's `gmin=1e-15`.

| device | ion, 1e-12 S (nA) | ion, stated (nA) | ioff, 1e-12 S (pA) | ioff, stated (pA) | ioff ratio |
| --- | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.02 | 0.0197 | 0.305 | 0.005 | 60.9 |
| nfet_01v8_lvt | 0.307 | 0.307 | 0.478 | 0.178 | 2.68 |
| pfet_01v8 | 0.99 | 0.99 | 2.54 | 2.24 | 1.13 |
| pfet_01v8_lvt | 190 | 190 | 768 | 768 | 1 |

## Delay check

Each device discharges (NMOS, from VDD) or charges (PMOS, from 0) a 10 fF capacitor to VDD/2 = 0.15 V. Its gate is held at the on bias from t = 0 and its source and body sit at their rail. The time is compared with D = C·VDD/(2I) from the letter "A gate sizing and transistor fingering strategy for subthreshold CMOS circuits", section 2, with C = 10 fF and I the table's on-current at |VGS| = |VDS| = VDD. Each transient stops at 4 times its expected delay and takes at most 800 steps (`study/coc/delay.tcl`, one ngspice session per corner).

| device | W (um) | corner | I (nA) | time (us) | D (us) | ratio |
| --- | ---: | --- | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.86 | tt | 0.0785 | 24.2 | 19.1 | 1.267 |
| nfet_01v8 | 3.36 | tt | 0.647 | 3.52 | 2.32 | 1.519 |
| nfet_01v8_lvt | 0.42 | tt | 0.307 | 5.64 | 4.89 | 1.152 |
| nfet_01v8_lvt | 3.36 | tt | 4.21 | 0.521 | 0.357 | 1.460 |
| pfet_01v8 | 0.52 | tt | 1.34 | 1.28 | 1.12 | 1.144 |
| pfet_01v8 | 3.36 | tt | 3.3 | 0.644 | 0.455 | 1.416 |
| pfet_01v8_lvt | 0.42 | tt | 190 | 0.00934 | 0.00788 | 1.186 |
| pfet_01v8_lvt | 3.36 | tt | 867 | 0.0024 | 0.00173 | 1.386 |
| nfet_01v8 | 0.42 | ss | 0.000928 | 1.99e3 | 1.62e3 | 1.231 |
| nfet_01v8 | 3.36 | ss | 0.238 | 9.55 | 6.31 | 1.515 |
| nfet_01v8_lvt | 0.42 | ss | 0.0367 | 47.5 | 40.9 | 1.161 |
| nfet_01v8_lvt | 3.36 | ss | 1.16 | 1.86 | 1.29 | 1.444 |
| pfet_01v8 | 0.62 | ss | 0.514 | 3.38 | 2.92 | 1.158 |
| pfet_01v8 | 3.36 | ss | 0.917 | 2.29 | 1.64 | 1.402 |
| pfet_01v8_lvt | 0.42 | ss | 23.3 | 0.0778 | 0.0645 | 1.207 |
| pfet_01v8_lvt | 3.36 | ss | 146 | 0.0147 | 0.0103 | 1.431 |

Parts of the ratio, from operating points of a copy of each device with its drain on a source at the start level, halfway and VDD/2. The drain C is capbd + cgdo + cdd at the start. The bounds and the prediction are explained below.

| device | W (um) | corner | drain C (fF) | I(VDD/2) / I(VDD) | I(VDD) / table I | lower bound | upper bound | predicted | ratio |
| --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.86 | tt | 0.718 | 0.713 | 1.0000 | 1.072 | 1.510 | 1.267 | 1.267 |
| nfet_01v8 | 3.36 | tt | 2.74 | 0.706 | 1.0000 | 1.274 | 1.826 | 1.519 | 1.519 |
| nfet_01v8_lvt | 0.42 | tt | 0.308 | 0.795 | 1.0000 | 1.031 | 1.299 | 1.153 | 1.152 |
| nfet_01v8_lvt | 3.36 | tt | 2.45 | 0.735 | 1.0000 | 1.245 | 1.715 | 1.461 | 1.460 |
| pfet_01v8 | 0.52 | tt | 0.338 | 0.818 | 1.0000 | 1.034 | 1.266 | 1.144 | 1.144 |
| pfet_01v8 | 3.36 | tt | 1.9 | 0.715 | 1.0000 | 1.190 | 1.680 | 1.416 | 1.416 |
| pfet_01v8_lvt | 0.42 | tt | 0.26 | 0.724 | 1.0000 | 1.026 | 1.420 | 1.187 | 1.186 |
| pfet_01v8_lvt | 3.36 | tt | 1.74 | 0.701 | 1.0000 | 1.174 | 1.691 | 1.387 | 1.386 |
| nfet_01v8 | 0.42 | ss | 0.396 | 0.710 | 1.0000 | 1.040 | 1.468 | 1.231 | 1.231 |
| nfet_01v8 | 3.36 | ss | 3 | 0.740 | 1.0000 | 1.300 | 1.779 | 1.515 | 1.515 |
| nfet_01v8_lvt | 0.42 | ss | 0.336 | 0.788 | 1.0000 | 1.034 | 1.314 | 1.162 | 1.161 |
| nfet_01v8_lvt | 3.36 | ss | 2.67 | 0.776 | 1.0000 | 1.267 | 1.652 | 1.444 | 1.444 |
| pfet_01v8 | 0.62 | ss | 0.413 | 0.809 | 1.0000 | 1.041 | 1.290 | 1.159 | 1.158 |
| pfet_01v8 | 3.36 | ss | 2 | 0.741 | 1.0000 | 1.200 | 1.636 | 1.402 | 1.402 |
| pfet_01v8_lvt | 0.42 | ss | 0.275 | 0.703 | 1.0000 | 1.027 | 1.464 | 1.208 | 1.207 |
| pfet_01v8_lvt | 3.36 | ss | 1.84 | 0.672 | 1.0000 | 1.184 | 1.780 | 1.432 | 1.431 |

Every simulated time is longer than D, by a ratio of 1.144 to 1.519, for two reasons. The device's own drain junction and gate-drain overlap load the output beside the 10 fF: 0.26 to 0.72 fF at 0.42 and 0.52 and 0.62 and 0.86 um, which adds 3 to 7% to C, and 1.74 to 3.00 fF at 3.36 um, which adds 17 to 30% to C. The current also falls as |VDS| drops from 0.3 to 0.15 V. At VDD/2 it is 67 to 82% of its value at VDD, while (1 − e^(−VDS/VT)) alone would lower it by 0.3%, so DIBL makes nearly all of the fall. Integrating (10 fF + drain C)/I over the three levels (Simpson's rule) predicts every ratio within 0.1%. The copies' currents at VDD equal the table's to its six printed digits.

### Band

The ratio must lie within 1.00 to 1.85. It cannot fall under 1, because the drain capacitance only adds to the load and the current only falls from its table value as |VDS| drops. It cannot exceed (C + the largest drain C)/C times the table's current over the least along the swing, the upper bound above. Over the three levels of every point the drain C rises and the current falls. The lower bounds of these points run from 1.026, the upper bounds up to 1.826 (nfet_01v8 at 3.36 um, tt), so the band holds every point's bounds. A 20 fF load adds 1 to the first factor, which would put the lower bounds at 2.026 or more, above the band. A reversed edge (an NMOS follower charging the capacitor from 0, a PMOS discharging it from VDD) loses its VGS as the output moves, and its time is far longer. A factor of 2 in either direction leaves the band.

Every point above lies within the band.

