# Cells of the first release

What each slice is, what judges it, and the rules it is built to. A cell that is not built yet has a
`brief:cell:` row in `signoff/pending`; a rule added after the plan's second review (see
`doc/review.md`, part 2) has a `misses:review:` row there until the part that carries it is built.

| cell | what | judged by | state |
|---|---|---|---|
| `pts_inv_std` | inverter, standard sizing: one gate each, W_N = 3.36 um, W_P from the strength ratio (`doc/slice.md`) | drc, lvs, pex, lef, original, logic, liberty, arcs, rebuilt | built |
| `pts_inv_std_x2` | abutment array: two `pts_inv_std` side by side, 2.76 um wide; ports A0 A1 Y0 Y1 VDD VSS, Y0 = !A0, Y1 = !A1 (`doc/slice.md`, "Abutment array") | drc of the shared edge, lvs, pex, lef, original, logic, liberty, arcs, rebuilt | built |
| `pts_inv_ppts`, `_npts`, `_pnpts`, `_opt` | the same total widths split on P, on N, on both, and as the rule decides | as above, and the own finger check | not built |
| `pts_nand2_en` | ring enable; its two inputs sized unequally so that swapping them changes the arcs | logic, arcs | not built |
| `pts_tff` | toggle flop with reset, the divider's stage | logic, arcs | not built |
| `pts_ring_std` ... `pts_ring_opt`, `pts_ring_hd` | 19 stages (the NAND2 enable and 18 inverters), divide-by-16 tap of four `pts_tff` | bench `ring_V` | not built |
| `pts_dff_det_std`, `pts_dff_det_opt`, `pts_dff_det2` | transmission-gate dual-edge flops | logic, arcs, own constraint check | not built |
| `pts_mux4_tg` | 4:1 transmission-gate output-select mux, buffered output | logic, arcs | not built |
| `pts_tie` | tie-high and tie-low | logic | not built |
| `pts_chain_std`, `pts_chain_opt` | 32 dual-edge flops closed through one inverter (a twisted ring) | bench `chain_V` | not built |
| `pts_top` | every ring and chain behind a tree of `pts_mux4_tg` | bench `top` | not built |

## Rules the unbuilt parts are built to

These rules come from the plan and from its second review. Each names the case it answers.

**Equal total width in every split comparison** (review 2, case 2). A split device of K fingers of
width W_f has the total width K x W_f, and its unsplit counterpart is one gate of exactly K x W_f, in the
standard sizing and in the split-versus-unsplit study alike. Rounding K = round(W_opt / W_f) therefore
moves the standard size to K x W_f before any comparison; the rule's table (`results/decisions.tsv`)
gives W_opt, K and K x W_f side by side. The standard inverter already keeps this: 3.36 um = 8 x 0.42 um
(nfet_01v8_lvt) and W_P = K_P x W_f,P (`doc/slice.md`).

**A sequential figure that times the flops** (review 2, case 1). A chain clocked only by its own ring
shifts at the ring frequency over 32, whatever its flops' delay, so it cannot show whether splitting
speeds up sequential logic. Each chain therefore gets a clock-select input and an external clock pin
beside the on-chip ring. Its bench sweeps the external clock and reports the highest frequency at
which the chain makes no shift error over a fixed count of edges, standard against OPT-PTS, at tt and
ss; `results/rings.md` reports that as the sequential result. The on-chip clock stays for the locked
rows `chain_*_errors` and `chain_*_stop`.

**Dual-edge setup and hold by clock-to-Q growth** (review 2, case 3). Setup and hold of the dual-edge
flops are the data-to-clock times at which clock-to-Q has grown by 10% over its value with early data,
on each edge. The own constraint check simulates each constraint at its Liberty value and demands
capture and a clock-to-Q within 110% of the tabulated one; 30% short of it, capture must fail or
clock-to-Q must exceed that bound.

**A readable output off the die** (review 2, case 4). After the mux tree, `pts_top` ends in a level
shifter from 0.3 V to the die's 1.8 V I/O supply and an output driver sized for a stated pad load of
10 pF. The `top` bench runs through both with that load, and a route counts as correct only where the
1.8 V output shows the addressed tap's period.
