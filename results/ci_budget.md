# CI budget

CI must finish `.ci/run` on a clean clone, with an empty HOME, under `taskset -c 0,1`, within 60 minutes
(120 core-minutes). Core-minutes here are wall minutes times the 2 cores that CI may use, whether a step
used one or both.

Run: `d=$(mktemp -d) && git clone -q . $d/main && ln -s <shared> $d/shared && cd $d/main && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit 7dac0d6, on an 8-core machine with 2 cores given to the run. It exited 0 after 3.1 minutes
with 574 own tests passed and 0 failed. The whole `signoff run signoff/pts.toml` ended SIGNOFF OPEN, with
only the locked bench rows open; both finger faults were caught.

| step of `make test` | plan's line (core-min) | measured wall (min) | measured core-min |
|---|---:|---:|---:|
| install and tool check | 2 | 0.0 | 0.0 |
| stage 1: netlists, layouts, LEF, extraction (six core cells) | 6 | 0.1 | 0.2 |
| stage 1: characterisation at tt and ss, Verilog (one ngspice session per cell and corner, 4.9 s to 7.1 s for an inverter, 10.4 s and 12.4 s for the x2 array) | 15 | 0.7 | 1.4 |
| stage 1: `signoff run -D stage=core` on lock, drc, lvs, lef, original, logic and liberty | part of 20 and 12 | 0.1 | 0.2 |
| stage 1: own finger check | part of 12 | 0.0 | 0.0 |
| stages 2 and 3: no cell built yet | – | 0.0 | 0.0 |
| study: COC sweep (one ngspice session, tt and ss), delay check (one session per corner), rule decisions, plots | 12 | 0.6 | 1.1 |
| study: split against unsplit (one session per corner, 15 chains each) | part of 12 | 0.3 | 0.6 |
| stage 4: whole `signoff run`, with the two finger faults | part of 20 and 12 | 0.2 | 0.5 |
| own tests (tcltest, 574 cases) | 3 | 1.1 | 2.2 |
| benches: rings, chains, top | 29 | not built | – |
| total | 99 | 3.1 | 6.3 |

Notes on the lines not reached yet:

- A ring's divide ratio is taken over 2 tap periods, which are 32 ring periods. The bench line prices
  each ring at 1 core-minute a corner until a bench measures its own.
- Stage runs judge drc, lvs, lef, original, logic and liberty of their stage's cells, and the whole run
  judges them again with arcs, benches, faults and rebuilt views.
- The own tests take 2.2 core-minutes, most of it the ngspice sessions of the sweep, delay and split
  suites and the characteriser's calibration deck.
