# Second review of the plan: five cases

The plan's second review filed five cases after the first round (the design review, findings R1 to R5). We ran each one in the shortest form that shows it, and all five held for the plan as it stood. Each fix is now in the plan, and `doc/design_review.rst` gives the test or run that covers it.

| case | finding | what the run shows | state |
|---|---|---|---|
| 1 | R1. A chain clocked by its own ring shifts at the ring's frequency over 32 whatever its flops' delay, so no figure says whether splitting speeds up sequential logic. | With the standard inverter's stage delay of 1.126 us at tt (a 3-stage ring scaled to 19 stages), a flop shows only as shift errors, and only once clock-to-Q plus setup passes 19 stage delays. A flop must be 3.4 times slower than the stand-in latch before any shift error shows. | The chains get an external clock and report the highest error-free frequency (`doc/cells.md`). The row `misses:review:chain_times_clock_ring` stays in `signoff/pending` until step 9. |
| 2 | R2. Rounding K = round(W_opt / W_f) changes the total width, so split against unsplit mixes width with splitting. | nfet_01v8_lvt into 10 fF at tt, 0.64 um as two 0.42 um fingers looks 19.4% faster, but width alone is 23.0% faster and the split at equal width 4.6% slower. | Fixed in the sizing. The unsplit counterpart of a split device is exactly K × W_f (`doc/cells.md`), and the rule and the split study (steps 2 and 3) follow the same rule. |
| 3 | R3. A capture-only setup and hold check passes where the latch resolves slowly and clock-to-Q is far above its table. | On a stand-in (a transmission-gate latch with output mux, tt), clock-to-Q grows 10% at a data-to-clock time of 2.686 us and capture fails at 1.896 us. Between the two, clock-to-Q reaches 9.6 times its early value. The dual-edge flop is not built. | Constraints are set by clock-to-Q growth and checked at the Liberty value (`doc/cells.md`). The row `misses:review:det_setup_by_capture` stays until step 7. |
| 4 | R4. Nothing carries the 0.3 V tap off the die. | A 3.36 um nfet_01v8_lvt takes 416 us to pull 10 pF to 0.15 V at tt, longer than half a tap period (342 us), and a 1.8 V input reads 0.3 V as low. | A level shifter and a driver into a stated 10 pF end the mux tree (`doc/cells.md`). The row `misses:review:top_no_offdie_output` stays until step 10. |
| 5 | R5. CI judges every cell twice but budgets once, and the ring line prices 16 periods where the bench runs 32. | 158 to 168 core-minutes against 120. | Fixed. Benches, faults and rebuilt views run once, in the whole run, and the repeated checks have their own line in `results/ci_budget.md`, which prices the ring line at 32 ring periods. |

## Runs

Every run was made at commit 8642d7f on a clean clone, as `tclsh study/review/run.tcl caseN` from the project's root. It writes its deck and its ngspice output under `build/review/caseN/PART/` with the configuration's `[spice]` options (gmin = 1e-15 S), one thread, at corner tt (0.3 V, 25 °C). The circuits are `study/review/caseN_*.cir`. Every device has L = 0.15 um, ad = as = W × 0.29 um and pd = ps = 2 × (W + 0.29) um.

| run | wall time |
|---|---|
| case1 (calculation) | under 1 s |
| case2 width | 11.6 s |
| case3 latch | 76.9 s |
| case4 ring | 11.7 s |
| case4 pad | 11.0 s |
| case5 (arithmetic) | under 1 s |

## Case 1: the chains time their clock ring, not their flops

This case is a calculation (`tclsh study/review/run.tcl case1`). It reads t_d from case 4's ring run, and the stand-in's clock-to-Q and setup from case 3's run. The chain is assumed to take its clock from the ring's node. If the ring's divided tap clocked it instead, the margin would be 16 times larger.

| figure | value |
|---|---|
| stage delay t_d of the standard inverter, tt (case 4) | 1126 ns |
| 19-stage ring period, 2 × 19 × t_d | 42.8 us |
| time between clock edges (half a ring period) | 21.4 us = 19 t_d |
| chain tap period, 32 ring periods (twisted ring of 32 dual-edge flops) | 1369 us, for any flop that shifts |
| clock-to-Q + setup at which the flop makes errors | > 19 t_d |
| clock-to-Q + setup at which a 50 % slower flop makes errors | > 12.7 t_d |
| stand-in latch with mux (case 3): clock-to-Q 3.63 us + setup at 10 % growth 2.69 us | 6.31 us = 5.61 t_d |
| the same × 1.5 | 8.41 t_d, no errors |
| slowdown of the stand-in before the chain shows any error | 3.39 × |

The chain reports its tap frequency, which is f_ring / 32 for every flop that shifts, and an error count. A flop slower than 19 t_d shows only as errors above zero, which is a fail and no delay. A flop 50 % slower than one at 5.61 t_d still shifts with the same tap frequency and no errors, so nothing in the chain sees it. Comparing chain_opt with chain_std therefore compares the two clock rings. The 32 flops' clock-pin load slows the ring, so the chain's period also depends on clock-pin capacitance, but never on clock-to-Q.

The case held for the plan. The chains measured their ring frequency, and a flop's delay appeared only when it exceeded 19 t_d, and then only as a fail. The stand-in gives 5.61 t_d, 3.4 times short of that. An external clock per chain, swept for the highest frequency without errors, measures the flops.

## Case 2: rounding the finger count mixes width with splitting

Run `tclsh study/review/run.tcl case2` took 11.6 s. Each device sits alone on its own 10 fF node. An nfet_01v8_lvt discharges its node from 0.3 V, and a pfet_01v8 charges it from 0 V. The gate is stepped at 1 ns with a 0.1 ns ramp, and time is taken from the gate's 50 % point to the load's 50 % point (0.15 V). Fingers are separate devices.

| device | form | total W | time to 0.15 V |
|---|---|---|---|
| nfet_01v8_lvt | one, W_opt 0.64 um | 0.64 um | 3.735 us |
| nfet_01v8_lvt | one, W_opt 1.04 um | 1.04 um | 2.299 us |
| nfet_01v8_lvt | two fingers of 0.42 um | 0.84 um | 3.009 us |
| nfet_01v8_lvt | one, 0.84 um | 0.84 um | 2.876 us |
| pfet_01v8 | one, W_opt 0.955 um | 0.955 um | 1.019 us |
| pfet_01v8 | two fingers of 0.52 um | 1.04 um | 0.674 us |
| pfet_01v8 | one, 1.04 um | 1.04 um | 1.004 us |

The split form (b) against W_opt (a) is the product of width (c against a) and splitting at equal width (b against c):

| case | b / a | width: c / a | splitting: b / c | share of ln(b / a): width, splitting |
|---|---|---|---|---|
| nfet_01v8_lvt, W_opt 0.64 um → 2 × 0.42 um | 0.806 (−19.4 %) | 0.770 (−23.0 %) | 1.046 (+4.6 %) | 121 %, −21 % |
| nfet_01v8_lvt, W_opt 1.04 um → 2 × 0.42 um | 1.309 (+30.9 %) | 1.251 (+25.1 %) | 1.046 (+4.6 %) | 83 %, 17 % |
| pfet_01v8, W_opt 0.955 um → 2 × 0.52 um | 0.662 (−33.8 %) | 0.986 (−1.4 %) | 0.672 (−32.8 %) | 4 %, 96 % |

For nfet_01v8_lvt, all of the 0.64 um case's 19.4 % gain comes from width, and splitting at equal width is 4.6 % slower. Most of the 1.04 um case's 30.9 % loss also comes from width. For pfet_01v8, splitting gives nearly all of the effect. Note that the pfet_01v8 widths 0.52 um, 0.955 um and 1.04 um lie in three different model width bins (edges at 0.55 um and 1 um), so this run cannot separate a bin step from splitting.

The case held for the plan. The plan, section 3, kept each device's total width, but K = round(W_opt / W_INWE) fingers of W_INWE do not: 0.64 um becomes 0.84 um, and 1.04 um becomes 0.84 um. A split-versus-unsplit row against the unsplit W_opt (the plan, section 5, step 4) measures width as well as splitting. The standard sizes are exact multiples (3.36 um = 8 × 0.42 um, 1.04 um = 2 × 0.52 um), so the ring sizings' forced splits keep their width, but the rule's rows and the OPT sizing did not. The split rows need a third form, one device of K × W_INWE.

## Case 3: dual-edge setup and hold judged by capture alone

The case cannot be simulated on the cell, because the dual-edge flop is not built yet. The stand-in (`study/review/case3_latch.cir`) is one transmission-gate D latch, transparent while clk is high and closed on clk's fall, followed by the dual-edge flop's output 2:1 transmission-gate mux and an output inverter with 2 fF. A source at the old level stands in for the mux's other latch.

- The inverters are nfet_01v8_lvt 0.84 um with pfet_01v8 0.42 um, and the transmission gates 0.42 um with 0.42 um.
- Clock, complement and data are ideal ramps of 1.1 us from 10 % to 90 %, the mean of the standard inverter's edges in case 4's ring.
- Only the setup side is run. Data rises at tdc before clk's 50 % fall.
- Clock-to-Q runs from clk's 50 % fall to q's 50 % rise.
- Capture means q > 0.15 V at the end of the run, 39.3 us after the edge.
- One ngspice session with alterparam and reset runs a sweep of 15 points, then two bisections of 12 steps each.

Run `tclsh study/review/run.tcl case3` took 76.9 s.

| tdc (data 50 % to clk 50 %) | clock-to-Q | / early value |
|---|---|---|
| 20 us | 3.63 us | 1.00 |
| 6 us | 3.63 us | 1.00 |
| 4 us | 3.63 us | 1.00 |
| 3 us | 3.71 us | 1.02 |
| 2.5 us | 4.44 us | 1.22 |
| 2.2 us | 6.26 us | 1.73 |
| 2.0 us | 9.91 us | 2.73 |
| 1.95 us | 12.2 us | 3.37 |
| 1.9 us | 21.8 us | 6.00 |
| 1.5 us to −1 us | not captured | |

| figure | value |
|---|---|
| tdc where clock-to-Q has grown by 10 % (bisection, 122 ps step) | 2.686 us |
| tdc where capture fails (bisection, 98 ps step) | 1.896 us |
| clock-to-Q at the capture boundary | 34.8 us (9.6 ×), 88 % of the 39.3 us run after the edge |
| Liberty values L that the own check accepts (capture at L, loss at 0.7 L) | 1.896 us to 2.709 us |
| clock-to-Q over that range | under 1.10 × (L above 2.686 us) to 9.6 × (at 1.896 us) |

The check accepts the 10 % growth point, 2.686 us, and also every value down to the capture boundary, where clock-to-Q is 6 to 10 times its early value. A bisection on capture alone finds the point where q settles just before the transient ends, so the run's length sets that point.

The case could not be shown on the cell, since the dual-edge flop is not built. The stand-in shows that it holds, because a capture-only bisection can settle at a clock-to-Q 9.6 times the early value and the 30 % check accepts it. The constraint check also needs a bound on clock-to-Q, for example growth of at most 10 %.

## Case 4: nothing carries the 0.3 V tap off the die

Run `tclsh study/review/run.tcl case4` made a ring run of 11.7 s and a pad run of 11.0 s. The stage delay comes from a 3-stage ring of the standard inverter, each inverter one nfet_01v8_lvt of 3.36 um and one pfet_01v8 of 1.04 um, loaded by the next gate. The 19-stage period is scaled as 2 × 19 × t_d, which counts the NAND2 enable as one inverter and leaves out the divider's load. In the pad run a single device drives 10 pF with its gate fully on. The 1.8 V reader is made of the devices of the kit's sky130_fd_sc_hd__inv_1 (nfet_01v8 0.65 um, pfet_01v8_hvt 1 um) at 1.8 V, with 0.3 V on its input.

| figure | calculation | simulation |
|---|---|---|
| t_d, standard inverter (tpHL 1.115 us, tpLH 1.136 us) | | 1.126 us |
| 3-stage ring period | | 6.76 us |
| 19-stage ring period, 38 t_d | | 42.8 us (scaled) |
| half a tap period, 8 ring periods | | 342 us |
| nfet_01v8_lvt 3.36 um, 10 pF from 0.3 V to 0.15 V | 10 pF × 0.15 V / (8 × 0.31 nA) = 605 us | 416 us (1.22 × half tap period) |
| pfet_01v8 1.04 um, 10 pF from 0 V to 0.15 V | 10 pF × 0.15 V / (1.04 / 0.42 × 0.99 nA) = 612 us | 930 us (2.72 × half tap period) |
| 1.8 V input: VIL, VIH | 0.3 × 1.8 V = 0.54 V, 0.7 × 1.8 V = 1.26 V | |
| sky130_fd_sc_hd__inv_1 output at 1.8 V, input 0.3 V | | 1.8 V less 1.5 uV (reads low) |

With the standard inverter's devices, the 10 pF pad does not reach mid-rail within half a tap period on either edge (1.22 times on the fall and 2.72 times on the rise). Even a full 0.3 V high is 0.24 V under VIL of a 1.8 V CMOS input, so that input reads it as low.

The case held for the plan. The plan had no output path, with no level shifter to 1.8 V, no pad driver sized for 10 pF and no off-die reader, and the tap swing row judges an on-die node only.

## Case 5: CI judges every cell and bench twice but budgets once

This case is arithmetic from the plan, section 8, and `tclsh study/review/run.tcl case5`, with no simulation.

| item | core-minutes |
|---|---|
| budget as written (2 + 6 + 25 + 12 + 20 + 30 + 10 + 3) | 108 |
| bar (60 min × 2 cores) | 120 |
| signoff again in stage 4 after stages 1 to 3: models 20 + benches 30 (+ drawn and faults 10) | +50 (+60) |
| total with the double run | 158 to 168 |
| ring line as written: 6 rings × 2 corners × 0.5, for 16 ring periods | 6 |
| ring line for the bench's 2 tap periods = 32 ring periods | 12 |
| total once, ring line at 32 periods | 114 |
| total with the double run, ring line at 32 periods (run twice) | 170 to 180 |

Under the plan, section 2, `make test` judged the central, sequential and further cells with `signoff` variants in stages 1 to 3, and stage 4 then ran `signoff` whole on the same cells, so the signoff lines (60 core-minutes) were spent twice. The ring line priced 16 ring periods with the divider preset, but the plan, section 4, takes the divide ratio over 2 tap periods (32 ring periods) after the transient that measures the ring period. The line also had no time for the stop-swing settling. With both faults the total is 170 to 180 core-minutes against a 120 core-minute bar, over by 50 to 60 core-minutes. The double run alone puts it over by 38 to 48.

The case held for the plan, whose budget counted the signoff work once and the ring benches at half their periods.
