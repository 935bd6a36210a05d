# Cells of the first release

The first release measures whether splitting a transistor into parallel fingers speeds up subthreshold logic. Five sizings of one inverter each build a 19-stage ring (the NAND2 enable and 18 inverters) with a divide-by-16 tap. Two sizings of a transmission-gate dual-edge flop each build a 32-flop shift chain. `pts_top` selects any ring or chain through a tree of 4:1 muxes and carries its tap off the die through a level shifter. Every cell is a slice (`doc/slice.md`) with a schematic, a layout script, LEF, Verilog, and Liberty where it has arcs.

A cell that is not built yet has a `brief:cell:` row in `signoff/pending`. A rule added by a later round of the design review has a `misses:review:` row there until the part that carries it is built, and `doc/design_review.rst` gives each finding with the test or run that covers it.

| cell | what | judged by | state |
|---|---|---|---|
| `pts_inv_std` | inverter, standard sizing, one gate each (W_N = 3.36 um, W_P from the strength ratio, `results/coc.md`) | drc, lvs, pex, lef, original, logic, liberty, arcs, rebuilt | built |
| `pts_inv_std_x2` | abutment array of two `pts_inv_std`, 2.76 um wide, ports A0 A1 Y0 Y1 VDD VSS (`doc/slice.md`, "Abutment array") | as above, with drc of the shared edge | built |
| `pts_inv_ppts` | the standard totals with the pfet as 2 fingers of 0.52 um, 1.84 um wide | as `pts_inv_std`, and the own finger check | built |
| `pts_inv_npts` | the nfet as 8 fingers of 0.42 um, 4.60 um wide | as above | built |
| `pts_inv_pnpts` | both split (8 x 0.42 um and 2 x 0.52 um), 4.60 um wide | as above | built |
| `pts_inv_opt` | as `results/decisions.tsv` decides: the nfet kept at 3.36 um (nfet_01v8_lvt has no W_INWE), the pfet split into 2 x 0.52 um. It is the same circuit and layout as `pts_inv_ppts`, built as its own cell all the same | as above | built |
| `pts_nand2_en` | ring enable, its two inputs sized unequally so that swapping them changes the arcs | logic, arcs | not built |
| `pts_tff` | toggle flop with reset, the divider's stage | logic, arcs | not built |
| `pts_ring_std` … `pts_ring_opt`, `pts_ring_hd` | 19 stages and a divide-by-16 tap of four `pts_tff` on its own supply pin (VDD_DIV) | bench `ring_V` | not built |
| `pts_dff_det_std`, `pts_dff_det_opt`, `pts_dff_det2` | transmission-gate dual-edge flops, the 2-bit one sharing its clock inverters | logic, arcs, own constraint check | not built |
| `pts_mux4_tg` | 4:1 transmission-gate output-select mux, buffered output | logic, arcs | not built |
| `pts_tie` | tie-high and tie-low | logic | not built |
| `pts_chain_std`, `pts_chain_opt` | 32 dual-edge flops closed through one inverter (a twisted ring), clocked by an on-chip ring or, through a clock-select input, an external clock pin | benches `chain_V` and `chain_fmax_V` | not built |
| `pts_lshift` | level shifter from the 0.3 V core to the die's 1.8 V I/O supply, with an output driver for a stated 10 pF pad load | logic at both supplies, bench `lshift` | not built |
| `pts_top` | every ring and chain behind a tree of `pts_mux4_tg`, ending in `pts_lshift` | bench `top` | not built |

## Rules for the unbuilt parts

These rules come from the plan and from the later rounds of its design review.

**Equal total width in every split comparison** (the design review, findings R2 and T5). A split device of K fingers of width W_f has the total width K × W_f, and its unsplit counterpart is one gate of exactly K × W_f, in the standard sizing and in the split-versus-unsplit study alike. A device the rule keeps is built at W_opt itself in both sizings, not rounded to a finger multiple. `results/decisions.tsv` gives W_opt, the decision, K and the built width side by side.

**A sequential figure that times the flops** (findings R1 and T1). A chain on its own ring shifts at the ring frequency over 32 whatever its flops' delay, so bench `chain_fmax_V` drives the external clock instead. It bisects in at most 6 steps for the highest frequency at which the probed flop outputs, preset to an alternating pattern, shift correctly over 6 edges, standard against OPT-PTS, at tt and ss. The chain's clock-select input is CLK_SEL and its external clock pin CLK_EXT. The on-chip clock stays for the locked rows `chain_*_errors` and `chain_*_stop`.

**Dual-edge setup and hold by clock-to-Q growth** (findings R3 and T2). A constraint is the data-to-clock time at which clock-to-Q has grown by 10% over its value with early data, on each edge, and it is published at the 8% point as a guard. The own constraint check runs its own early-data clock-to-Q and then simulates each constraint at its Liberty value, where it must capture with clock-to-Q within 110% of that early value, and 30% short of it, where capture must fail or clock-to-Q exceed that bound. The grid is 2 × 2 in clock and data transition. The check is `checks/det_constraint.tcl`, with its tests in `tests/det_constraint.test`.

**Ring energy without the divider** (finding T3). The divider has its own supply pin (VDD_DIV) on the die and in the bench, so that the ring's energy per cycle is read from the ring supply alone, with the divider's beside it.

**A readable output off the die** (findings R4 and T1). `pts_top` ends in `pts_lshift` and its driver into 10 pF. The `top` bench runs at tt only, and a route counts only where the 1.8 V output shows the addressed tap's edge, one edge per address with the divider preset one ring period ahead.
