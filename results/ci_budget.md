# CI budget

CI must finish `.ci/run` on a clean clone, with an empty HOME, under `taskset -c 0,1`, within 60 minutes
(120 core-minutes). Core-minutes here are wall minutes times the 2 cores that CI may use, whether a step
used one or both.

Run: `d=$(mktemp -d) && git clone -q . $d/main && ln -s <shared> $d/shared && cd $d/main && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit af01bbd, on an 8-core machine with 2 cores given to the run. It exited 0 after 16.6 minutes with 871
own tests passed and 0 failed. The whole `signoff run signoff/pts.toml` ended SIGNOFF OPEN, with only the locked
chain and top rows open; the 18 ring rows and the two energy goals passed, and the three faults were caught.
The run of commit 940d837 under the same command took 16.5 minutes (33.1 core-min).

| step of `make test` | plan's line (core-min) | measured wall (min) | measured core-min |
|---|---:|---:|---:|
| install and tool check | 2 | 0.0 | 0.0 |
| stage 1: netlists, layouts, LEF, extraction (nine core cells) | 6 | 0.2 | 0.3 |
| stage 1: characterisation at tt and ss (one ngspice session per cell and corner) | 15 | 1.5 | 2.9 |
| stage 1: `signoff run -D stage=core` on lock, drc, lvs, lef, original, logic, liberty and arcs | part of 20 and 12 | 0.2 | 0.5 |
| stage 1: own finger check | part of 12 | 0.0 | 0.0 |
| stage 2: netlist, layout, LEF, extraction of `pts_tff` | 6 | 0.0 | 0.1 |
| stage 2: characterisation of `pts_tff` at tt and ss | 15 | 2.8 | 5.7 |
| stage 2: `signoff run -D stage=seq`, the same checks | part of 20 and 12 | 0.2 | 0.4 |
| stage 2: own finger check | part of 12 | 0.0 | 0.0 |
| stage 3: netlists, layouts, LEF, extraction of the six rings | 6 | 0.2 | 0.3 |
| stage 3: `signoff run -D stage=more` on lock, drc, lvs, lef and original | part of 12 | 0.2 | 0.3 |
| stage 3: own finger check of the rings | part of 12 | 0.1 | 0.1 |
| study: COC sweep, delay check, rule decisions, plots | 12 | 0.7 | 1.3 |
| study: split against unsplit | part of 12 | 0.4 | 0.8 |
| stage 4: whole `signoff run`, with the ring benches, the goals and the three faults | part of 20, 12 and 29 | 4.7 | 9.4 |
| ring report under `build/rings` (OpenSTA prediction and tables) | part of 12 | 0.1 | 0.3 |
| own tests (tcltest, 871 cases) | 3 | 5.4 | 10.8 |
| benches: chains, top | 29 less the rings | not built | – |
| total | 99 | 16.6 | 33.3 |

Notes:

- The own tests are over the plan's line of 3 core-minutes. `tests/seq.test` alone takes about 2.4 minutes, most of
  it in one whole characterisation of the stand-in flop that is held against a second deck (seq-5.1).
- The characterisation lines come to 8.6 core-minutes of the plan's 15, of which the toggle flop takes 5.7.
- The whole sign-off runs the seven ring benches at two corners in its spec check, which took 229 s of its
  4.7 minutes on 2 cores, beside logic and arcs.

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
