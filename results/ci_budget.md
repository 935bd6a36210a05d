# CI budget

CI must finish `.ci/run` on a clean clone, with an empty HOME, under `taskset -c 0,1`, within 60 minutes
(120 core-minutes). Core-minutes here are wall minutes times the 2 cores that CI may use, whether a step
used one or both.

Run: `d=$(mktemp -d) && git clone -q . $d/main && ln -s <shared> $d/shared && cd $d/main && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit 72ae399, on an 8-core machine with 2 cores given to the run. It exited 0 after 2.3 minutes
with 470 own tests passed and 0 failed. The whole `signoff run signoff/pts.toml` ended SIGNOFF OPEN, with
only the locked bench rows open.

| step of `make test` | plan's line (core-min) | measured wall (min) | measured core-min |
|---|---:|---:|---:|
| install and tool check | 2 | 0.0 | 0.0 |
| stage 1: netlists, layouts, LEF, extraction (pts_inv_std, pts_inv_std_x2) | 6 | 0.0 | 0.1 |
| stage 1: characterisation at tt and ss, Verilog (one ngspice session per cell and corner: 5.5 s and 5.8 s for pts_inv_std, 11.0 s and 9.4 s for pts_inv_std_x2) | 15 | 0.3 | 0.7 |
| stage 1: `signoff run -D stage=core` on lock, drc, lvs, lef, original, logic and liberty | part of 20 and 12 | 0.1 | 0.2 |
| stages 2 and 3: no cell built yet | – | 0.0 | 0.0 |
| study: COC sweep (one ngspice session, tt and ss), delay check (one session per corner), rule decisions, plots | 12 | 0.6 | 1.2 |
| stage 4: whole `signoff run` | part of 20 and 12 | 0.1 | 0.2 |
| own tests (tcltest, 470 cases; the sweep and delay suites run three ngspice sessions each) | 3 | 1.1 | 2.2 |
| benches: rings, chains, top | 29 | not built | – |
| total | 99 | 2.3 | 4.6 |

Notes on the lines not reached yet:

- A ring's divide ratio is taken over 2 tap periods, which are 32 ring periods. The bench line prices
  each ring at 1 core-minute a corner until a bench measures its own.
- Stage runs judge drc, lvs, lef, original, logic and liberty of their stage's cells, and the whole run
  judges them again with arcs, benches, faults and rebuilt views. For the two core cells the repeat
  costs about 0.2 core-minutes.
- The own tests grew from 0.4 to 2.2 core-minutes over the last two issues, mostly the ngspice sessions
  of the sweep and delay suites and the characteriser's calibration deck.
