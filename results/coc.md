# COC sweep and device choice

Made by `tclsh study/coc/sweep.tcl` at commit 104a154 (ngspice session 32.5 s, whole script 32.7 s, one core). Tables: `results/coc_tt.csv`, `results/coc_ss.csv` (columns device, w_um, l_um, ion_a, ioff_a, c_f, coc_per_s). Deck and output: `build/coc/`.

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

## Preliminary W_INWE

The local COC maximum nearest the minimum width within the device's first model width bin (W up to the first edge; ngspice evaluates a W exactly on an edge in the bin below); "none" when COC does not fall within that bin. A fall across a bin edge does not count. The full search with bin edges and the Region boundary is the next step.

| device | first bin (um) | W_INWE tt (um) | COC_INWE tt | W_INWE ss (um) | COC_INWE ss |
| --- | --- | ---: | ---: | ---: | ---: |
| nfet_01v8 | 0.42 – 0.55 | none | – | none | – |
| nfet_01v8_lvt | 0.42 – 1 | none | – | none | – |
| pfet_01v8 | 0.42 – 0.55 | 0.52 | 1.35e6 | none | – |
| pfet_01v8_lvt | 0.42 – 0.55 | 0.42 | 1.88e8 | 0.42 | 2.51e7 |

Every local COC maximum with both neighbours in its own bin (W in um, bin 0 the first):

- tt, nfet_01v8: 0.86 (bin 1)
- tt, nfet_01v8_lvt: none
- tt, pfet_01v8: 0.52 (bin 0), 0.56 (bin 1)
- tt, pfet_01v8_lvt: 0.42 (bin 0)
- ss, nfet_01v8: 0.64 (bin 1)
- ss, nfet_01v8_lvt: none
- ss, pfet_01v8: 0.62 (bin 1)
- ss, pfet_01v8_lvt: 0.42 (bin 0)

## Finger widths

A split device uses fingers of its W_INWE at tt, or of 0.42 um where it has none, because its COC still rises through its first model width bin. Decisions use tt; the full search with bin edges comes with the rule.

| device | W_INWE tt (um) | COC there | COC at 0.42 um | W_INWE ss (um) | finger width (um) |
| --- | ---: | ---: | ---: | ---: | ---: |
| nfet_01v8_lvt | none | – | 3.837e5 | none | 0.42 |
| pfet_01v8 | 0.52 | 1.351e6 | 1.231e6 | none | 0.52 |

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

