# CI budget

CI must finish `.ci/run` on a clean clone, with an empty HOME, under `taskset -c 0,1`, within 60 minutes
(120 core-minutes). Core-minutes here are wall minutes times the 2 cores that CI may use, whether a step
used one or both.

Run: `d=$(mktemp -d) && git clone -q . $d/main && ln -s <shared> $d/shared && cd $d/main && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit 81f48bd, on an 8-core machine with 2 cores given to the run. It exited 0 after 13.8 minutes (27.6 core-minutes)
with 1015 own tests passed, 0 failed and 5 listed misses, and `git status` was clean after `make test`. The whole
`signoff run signoff/pts.toml` ended SIGNOFF OPEN, with only the locked chain and top rows open. The ring rows, the 36
tap-path edge rows and the two energy goals passed, and the three faults were caught. The commit after it changed
only the fresh-tree messages of two suites.

| step of `make test` | plan's line (core-min) | measured wall (min) | measured core-min |
|---|---:|---:|---:|
| install and tool check | 0.5 | 0.0 | 0.0 |
| stage 1: netlists, layouts, LEF, extraction (nine core cells) | 2 | 0.1 | 0.3 |
| stage 1: characterisation at tt and ss (one ngspice session per cell and corner) | part of 30 | 1.5 | 3.0 |
| stage 1: `signoff run -D stage=core` on lock, drc, lvs, lef, original, logic, liberty and arcs | part of 6 | 0.3 | 0.6 |
| stage 1: own finger check | part of 6 | 0.0 | 0.0 |
| stage 2: netlist, layout, LEF, extraction of `pts_tff` | part of 2 | 0.0 | 0.1 |
| stage 2: characterisation of `pts_tff` at tt and ss, with its longer grid and failure edge | part of 30 | 3.8 | 7.6 |
| stage 2: `signoff run -D stage=seq`, the same checks | part of 6 | 0.2 | 0.4 |
| stage 2: own finger check | part of 6 | 0.0 | 0.0 |
| stage 3: netlists, layouts, LEF, extraction of the six rings | part of 2 | 0.2 | 0.3 |
| stage 3: `signoff run -D stage=more` on lock, drc, lvs, lef and original | part of 6 | 0.2 | 0.4 |
| stage 3: own finger check of the rings | part of 6 | 0.1 | 0.1 |
| study: COC sweep, delay check, rule decisions, plots, under `build/study/` | part of 5 | 0.7 | 1.3 |
| study: split against unsplit | part of 5 | 0.3 | 0.7 |
| stage 4: whole `signoff run`, with the ring benches, the goals and the three faults | 6 and part of 24 | 4.9 | 9.8 |
| ring report under `build/rings` (OpenSTA prediction and tables) | 0.5 | 0.1 | 0.2 |
| own tests (tcltest, 1015 cases, one suite a core) | 6 | 1.4 | 2.7 |
| benches: chains, top; dual-edge characterisation and own constraint check | rest of 24, 30 and 3 | not built | – |
| total | 83 | 13.8 | 27.6 |

Notes:

- The own tests came down from 10.8 core-minutes (run of af01bbd) to 2.7. `seq-5.1` now holds the build's `pts_tff`
  record against a second deck instead of characterising a stand-in flop, and `tests/all.tcl` runs one suite a core.
- The characterisation of `pts_tff` grew from 5.7 to 7.6 core-minutes. Its grid reaches 62.5 us at tt and 200 us at ss,
  and its session bisects the clock edge at which it fails and takes the clear arc from both clock levels.
- The whole sign-off runs the seven ring benches at two corners in its spec check, which took 241 s of its
  4.9 minutes on 2 cores, beside logic and arcs.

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
