# CI budget

CI must finish `.ci/run` on a clean clone, with an empty HOME, under `taskset -c 0,1`, within 60 minutes
(120 core-minutes). Core-minutes here are wall minutes times the 2 cores that CI may use, whether a step
used one or both.

Run: `d=$(mktemp -d) && git clone -q . $d/main && ln -s <shared> $d/shared && cd $d/main && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit 9806f1c, on an 8-core machine with 2 cores given to the run. It exited 0 after 34.0 minutes (68.0 core-minutes)
with 1039 own tests passed, 0 failed and 6 listed misses, and `git status` was clean after `make test`. The whole
`signoff run signoff/pts.toml` ended SIGNOFF OPEN, with only the locked chain and top rows open. The ring rows, the
twelve mismatch rows, the 36 tap-path edge rows and the two energy goals passed, and the three faults were caught.

| step of `make test` | plan's line (core-min) | measured wall (min) | measured core-min |
|---|---:|---:|---:|
| install and tool check | 0.5 | 0.2 | 0.4 |
| stage 1: netlists, layouts, LEF, extraction (eleven core cells) | 2 | 0.2 | 0.5 |
| stage 1: characterisation at tt and ss (one ngspice session per cell and corner) | part of 30 | 2.1 | 4.3 |
| stage 1: `signoff run -D stage=core` on lock, drc, lvs, lef, original, logic, liberty and arcs | part of 6 | 0.5 | 1.0 |
| stage 1: own finger check | part of 6 | 0.0 | 0.0 |
| stage 2: netlist, layout, LEF, extraction of `pts_tff` | part of 2 | 0.0 | 0.1 |
| stage 2: characterisation of `pts_tff` at tt and ss, with its longer grid and failure edge | part of 30 | 4.8 | 9.5 |
| stage 2: `signoff run -D stage=seq`, the same checks | part of 6 | 0.2 | 0.5 |
| stage 2: own finger check | part of 6 | 0.0 | 0.0 |
| stage 3: netlists, layouts, LEF, extraction of the six rings | part of 2 | 0.2 | 0.4 |
| stage 3: `signoff run -D stage=more` on lock, drc, lvs, lef and original | part of 6 | 0.3 | 0.6 |
| stage 3: own finger check of the rings | part of 6 | 0.1 | 0.2 |
| study: COC sweep, delay check, rule decisions, plots, under `build/study/` | part of 5 | 1.1 | 2.3 |
| study: split against unsplit | part of 5 | 0.6 | 1.3 |
| stage 4: whole `signoff run`, with the ring and mismatch benches, the goals and the three faults | 6 and part of 24 | 21.1 | 42.1 |
| ring report under `build/rings` (OpenSTA prediction and tables) | 0.5 | 0.1 | 0.3 |
| own tests (tcltest, 1039 cases, one suite a core) | 6 | 2.3 | 4.6 |
| benches: chains, top; dual-edge characterisation and own constraint check | rest of 24, 30 and 3 | not built | – |
| total | 83 | 34.0 | 68.0 |

Notes:

- The whole sign-off grew from 9.8 core-minutes (run of 81f48bd) to 42.1. Its spec check now runs the six mismatch
  benches at two corners beside the seven ring benches, each mismatch run holding two long ring runs, one for each
  corner of the tap path. The spec check took 1200 s of the 21.1 minutes, and arcs, which runs beside it on the same
  2 cores, 1189 s. The plan's line for this step and the ring benches, 6 and about 12 of the 24, is now exceeded, and
  the parts not built yet (the dual-edge flops and their check, the chains, the top) have 52 core-minutes of
  the 120 left.
- Characterisation at stage 1 grew from 3.0 to 4.3 core-minutes with the two new buffer cells. That of `pts_tff`,
  which did not change, took 9.5 core-minutes against 7.6 in the run of 81f48bd.

## The ring benches one at a time

Run: `taskset -c 0 signoff sim signoff/pts.toml BENCH --corner CORNER` for each bench and corner in turn, on a clean
clone of commit 5b87c9b with its layouts built, while other jobs used other cores. Each line is the wall time of
one `signoff sim`, model loading included, on the one core.

| bench | tt (min) | ss (min) |
|---|---:|---:|
| ring_std | 0.43 | 0.44 |
| ring_ppts | 0.44 | 0.52 |
| ring_npts | 0.91 | 0.77 |
| ring_pnpts | 0.83 | 0.81 |
| ring_opt | 0.63 | 0.68 |
| ring_hd | 0.62 | 0.66 |
| ring_std_alone | 0.12 | 0.12 |
| total | 3.98 | 4.00 |

The benches total 8.0 core-minutes for both corners, against the plan's 12 for the six rings. Every ring and corner
runs the same count of points, so ss costs no more than tt. The N-PTS and PN-PTS rings take about twice as long
as the others, because their split nfets triple the device count.

## The mismatch benches one at a time

Run: `taskset -c 0 signoff sim signoff/pts.toml BENCH --corner CORNER` for each mismatch bench and corner in
turn, on the clean clone of commit 9806f1c after its `.ci/run` above, with nothing else running. Each line is
the wall time of one `signoff sim`, which holds two long ring runs, one for each corner of the tap path.

| bench | tt (min) | ss (min) |
|---|---:|---:|
| ring_std_mismatch | 1.15 | 1.18 |
| ring_ppts_mismatch | 1.29 | 1.36 |
| ring_npts_mismatch | 2.87 | 3.28 |
| ring_pnpts_mismatch | 4.00 | 4.04 |
| ring_opt_mismatch | 2.12 | 1.43 |
| ring_hd_mismatch | 1.78 | 2.15 |
| total | 13.21 | 13.44 |

The twelve runs total 26.7 core-minutes. `ring_opt_mismatch` is the same circuit as `ring_ppts_mismatch`, and
its 2.12 minutes at tt against 1.29 was not repeated. Each bench's time-out is 20 minutes a run.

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
