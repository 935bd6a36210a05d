# Review table

Each finding of the plan's design review (one round, 2026-12-19) and of its second review names the
test or run that covers it here, or the step of the plan (the plan, section 9) that will. "Test" is a
tcltest case that `make test` runs; "run" is a step of `make test` whose output CI prints.

## Part 1: the design review

| finding | what it asks | covered by | state |
|---|---|---|---|
| O1 generated views written in place | views built under build/, copied only by `make views`; fault builds never re-characterise | test `views-1.1` to `views-1.3` (no recipe but `views` names liberty/, lef/, verilog/), `views-1.4` (after the build the committed views equal the commit); run: signoff `rebuilt` in the whole run. Faults: step 3 and step 4 | views: done; faults: not built |
| O2 the chosen NMOS has no W_INWE | split nfets use 0.42 um; the rule keeps where W_INWE is none | `results/coc.md` (nfet_01v8_lvt: none at tt and ss); `doc/slice.md` (finger width 0.42 um); test `size-2.3` (0.42 um where COC rises). The rule's branch: step 2 | finger width: done; rule: step 2 |
| O3 default gmin dominates leakage | one stated gmin of 1e-15 S or lower, read by char/ and study/ | test `sim-1.1` to `sim-1.7` (a configuration without it, or above 1e-15 S, fails), `char-1.1` to `char-1.3` (every characterisation deck carries it); run: `results/coc.md`, default against stated gmin at W = 0.42 um, tt | done |
| O4 Logical Effort cannot size a ring inverter | absolute size stated before the rule runs | `doc/slice.md`, "Device choice and standard size"; test `size-1.1` to `size-1.4` (recomputed from `results/coc_tt.csv`, equal to the document, the schematic and the layout script), `size-2.5` to `size-2.7` (the constraint) | done |
| O5 CI did not stage cells as the brief orders | stages in order, each judged before the next | run: `make test` prints stage 1, 2, 3, study, stage 4 in that order with their minutes; stage 1 runs `signoff run -D stage=core` on lock, drc, lvs, lef, original, logic and liberty and stops the run on a failure. Run: a clean clone of commit 5c110ad with the schematic's pfet set to 1.20 um stopped in stage 1 after 0.1 min (`signoff extract`: "XM2 is pfet_01v8 W=1.2 L=0.15 in the schematic and W=1.04 L=0.15 in the layout"), exit 2, before any characterisation | done for stage 1; stages 2 and 3 hold no cell yet |
| L1 NAND2 plus 19 inverters latches | 19 stages are the NAND2 and 18 inverters | step 5 (the ring benches' divide rows at tt and ss) | not built |
| L2 the rule had no branch for none, K = 0, W_opt under 0.42 um | every branch of the rule | step 2 | not built |
| L3 a chain that never shifts passed | twisted ring, errors counted against NOT tap(k) | step 9 | not built |
| L4 three planted faults would not fail | K >= 2 on the split side; builds never re-characterise; end finger deleted | the standard size gives K = 8 (nfet) and K = 2 (pfet): test `size-1.4`, `size-2.5`; the faults: steps 3, 4 and 7 | size: done; faults: not built |
| L5 width-bin edges decided W_INWE | extrema and crossings within bins; edges sampled at +-0.005 um | `results/coc.md` lists the COC step at every bin edge at tt and ss, and takes the preliminary W_INWE within the first bin only; the full search and its tests: step 2 | partly built |
| B1 the top bench could not finish | top at tt only, one short run per address | step 10 | not built |
| B2 spec benches had no budget | each deck measures one period first and sizes its run from it | step 5 | not built |
| B3 one ngspice process per point | one session per cell and corner | `char/char.tcl` (test `char-1.5`: one session, loops with alterparam and reset); run: characterisation minutes in `results/ci_budget.md` | done |
| B4 issues cut by feature | eleven steps of about three hours | the issue list follows the plan, section 9 | done |
| B5 a CI overrun was a pending row | hard bar of 60 minutes on 2 cores | run: `.ci/run` under `taskset -c 0,1` on a clean clone, `results/ci_budget.md` | done for this release |

## Part 2: the plan's second review

Five cases, filed after the first round. Each was run in the shortest form that shows it
(`tclsh study/review/run.tcl caseN`; figures and runs in `results/review_cases.md`).

| case | in short | finding | state |
|---|---|---|---|
| 1 | A chain clocked by its own ring shifts at the ring's frequency over 32 whatever its flops' delay, so no figure says whether splitting speeds up sequential logic. | Holds. With the standard inverter's stage delay of 1.126 us at tt (3-stage ring scaled to 19 stages), a flop shows only as shift errors, and only once clock-to-Q plus setup passes 19 stage delays; a flop must be 3.4 times slower than the stand-in latch before any shift error shows. | rule in `doc/cells.md` (external clock, highest error-free frequency); pending `misses:review:chain_times_clock_ring` until step 9 |
| 2 | Rounding K = round(W_opt / W_f) changes the total width, so split against unsplit mixes width with splitting. | Holds. nfet_01v8_lvt into 10 fF at tt: 0.64 um as two 0.42 um fingers looks 19.4% faster, but width alone is 23.0% faster and the split at equal width 4.6% slower. | fixed in the sizing: every unsplit device is exactly K x W_f (`doc/slice.md`, `doc/cells.md`), tests `size-1.4`, `size-2.1`, `size-2.2`; the rule and the split study (steps 2 and 3) carry the same rule |
| 3 | A capture-only setup and hold check passes where the latch resolves slowly and clock-to-Q is far above its table. | Holds on a stand-in (a transmission-gate latch with output mux, tt): clock-to-Q grows 10% at a data-to-clock time of 2.686 us, capture fails at 1.896 us, and between the two clock-to-Q reaches 9.6 times its early value. The dual-edge flop is not built. | rule in `doc/cells.md` (constraints at 10% clock-to-Q growth, checked at the Liberty value); pending `misses:review:det_setup_by_capture` until step 7 |
| 4 | Nothing carries the 0.3 V tap off the die. | Holds. A 3.36 um nfet_01v8_lvt takes 416 us to pull 10 pF to 0.15 V at tt, longer than half a tap period (342 us); a 1.8 V input reads 0.3 V as low. | rule in `doc/cells.md` (level shifter and driver into a stated 10 pF); pending `misses:review:top_no_offdie_output` until step 10 |
| 5 | CI judges every cell twice but budgets once; the ring line prices 16 periods where the bench runs 32. | Holds: 158 to 168 core-minutes against 120. | fixed: the stage runs judge only lock, drc, lvs, lef, original, logic and liberty; arcs, benches, faults and rebuilt views run once, in the whole run. The drawn checks and logic still run twice; their cost is a line of `results/ci_budget.md`. The ring line in `results/ci_budget.md` prices 32 ring periods |
