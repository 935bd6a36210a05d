# CI budget

CI must finish `.ci/run` on a clean clone, with an empty HOME, under `taskset -c 0,1`, within 60 minutes
(120 core-minutes). Core-minutes here are wall minutes times the 2 cores that CI may use, whether a step
used one or both.

Run: `d=$(mktemp -d) && git clone -q . $d/main && ln -s <shared> $d/shared && cd $d/main && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit 58757cc, on an 8-core machine with 2 cores given to the run. It exited 0 after 11.0 minutes
with 690 own tests passed and 0 failed. The whole `signoff run signoff/pts.toml` ended SIGNOFF OPEN, with
only the locked bench rows open; the three faults were caught.

| step of `make test` | plan's line (core-min) | measured wall (min) | measured core-min |
|---|---:|---:|---:|
| install and tool check | 2 | 0.0 | 0.0 |
| stage 1: netlists, layouts, LEF, extraction (eight core cells) | 6 | 0.1 | 0.3 |
| stage 1: characterisation at tt and ss (one ngspice session per cell and corner, 6.6 s to 11.7 s for an inverter or the NAND2, 27 s for `pts_abut_nand2`) | 15 | 1.8 | 3.5 |
| stage 1: `signoff run -D stage=core` on lock, drc, lvs, lef, original, logic, liberty and arcs | part of 20 and 12 | 0.3 | 0.7 |
| stage 1: own finger check | part of 12 | 0.0 | 0.0 |
| stage 2: netlist, layout, LEF, extraction of `pts_tff` | 6 | 0.0 | 0.1 |
| stage 2: characterisation of `pts_tff` at tt and ss (150 s a corner) | 15 | 2.5 | 5.0 |
| stage 2: `signoff run -D stage=seq`, the same checks | part of 20 and 12 | 0.2 | 0.3 |
| stage 2: own finger check | part of 12 | 0.0 | 0.0 |
| stage 3: no cell built yet | – | 0.0 | 0.0 |
| study: COC sweep, delay check, rule decisions, plots | 12 | 0.8 | 1.6 |
| study: split against unsplit | part of 12 | 0.5 | 0.9 |
| stage 4: whole `signoff run`, with the three faults | part of 20 and 12 | 1.1 | 2.1 |
| own tests (tcltest, 690 cases) | 3 | 3.7 | 7.4 |
| benches: rings, chains, top | 29 | not built | – |
| total | 99 | 11.0 | 22.0 |

Notes:

- The own tests are over the plan's line of 3 core-minutes. `tests/seq.test` alone takes about 2.4 minutes, most of
  it in one whole characterisation of the stand-in flop that is held against a second deck (seq-5.1).
- The characterisation lines come to 8.5 core-minutes of the plan's 15, of which the toggle flop takes 5.
- A ring's divide ratio is taken over 2 tap periods, which are 32 ring periods. The bench line prices
  each ring at 1 core-minute a corner until a bench measures its own.

## A flop table that is wrong stops stage 2

Run at commit 4c84017: a clean clone with `tests/faults/tff_clock_to_q_scaled.patch` applied, which scales the
CLK-to-Q `cell_fall` table of `pts_tff` in `liberty/pts_seq_tt.lib` by 0.8, then `.ci/run` under
`taskset -c 2,3`. `make test` stopped in stage 2 after 5.2 minutes of wall time: `signoff run -D stage=seq`
failed arcs (33 of 34 items), exit 2, and no later stage ran.

| step | wall (min) | core-min |
|---|---:|---:|
| stage 1, all four steps | 2.2 | 4.3 |
| stage 2: netlist, layout, LEF, extraction | 0.0 | 0.1 |
| stage 2: characterisation at tt and ss | 2.9 | 5.8 |
| stage 2: `signoff run -D stage=seq` | 0.2 | 0.3 |
