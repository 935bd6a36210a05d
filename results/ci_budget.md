# CI budget

The bar (the plan, section 8; design review B5): `.ci/run` on a clean clone, with an empty HOME, under
`taskset -c 0,1`, ends within 60 minutes (120 core-minutes). Core-minutes here are wall minutes times
the 2 cores that CI may use, whether a step used one or both.

Run: `d=$(mktemp -d) && git clone -q . $d/main && ln -s <shared> $d/shared && cd $d/main && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`
at commit ecbdf05, on this machine (8 cores, 2 given to the run). Exit 0; 220 own tests passed, 0 failed;
`signoff run signoff/pts.toml` ended SIGNOFF OPEN with only the locked bench rows open.

| step of `make test` | plan's line (core-min) | measured wall (min) | measured core-min |
|---|---:|---:|---:|
| install and tool check | 2 | 0.0 | 0.0 |
| stage 1: netlists, layouts, LEF, extraction (pts_inv_std, pts_inv_std_x2) | 6 | 0.1 | 0.2 |
| stage 1: characterisation at tt and ss, Verilog (one ngspice session per cell and corner: 12 s for pts_inv_std, 21 s for pts_inv_std_x2) | 25 | 0.7 | 1.4 |
| stage 1: `signoff run -D stage=core --only lock,drc,lvs,lef,original,logic,liberty` | part of 10 and 20 | 0.2 | 0.4 |
| stages 2 and 3: no cell built yet | – | 0.0 | 0.0 |
| study: COC sweep, one ngspice session, tt and ss | 12 | 1.0 | 2.0 |
| stage 4: whole `signoff run` (arcs 12 s, drc 10 s, logic 8 s) | 20 + 10 | 0.2 | 0.5 |
| own tests (tcltest, 220 cases) | 3 | 0.2 | 0.4 |
| bench lines: rings, chains, top | 30 | not built | – |
| total | 108 | 2.4 | 4.8 |

Lines of the plan's budget that this release does not reach yet, and how they change:

- Benches. A ring's divide ratio is taken over 2 tap periods, which are 32 ring periods; the plan's
  line priced 16 (the plan's second review, case 5). The ring line is therefore 6 rings x 2 corners x
  1.0 core-min = 12 core-min, not 6, until a bench measures its own.
- Twice-run checks. Stage runs judge drc, lvs, lef, original, logic and liberty of their stage's cells;
  the whole run judges them again with arcs, benches, faults and rebuilt views, which run only once.
  For the two core cells the repeat costs 0.4 core-min (drc 10 s, logic 6 s, on 2 cores).
