# Input edge of the characteriser

The Liberty tables are characterised with the input edge that signoff drives in its arcs check, the `[models] waveform` of `signoff/pts.toml`. That edge is the output of a real `pts_inv_std` stage, so a table is read at the edges the library's own cells make.

## How signoff scales the edge

We read the decks that `signoff run signoff/pts.toml --only arcs` writes under `build/signoff/pts-all/models/CELL/CORNER`, with the example waveform `[[0, 0], [1, 0.7], [3, 1]]` in place. The waveform's time is stretched so that its 20% and 80% crossings, taken on its straight segments, lie one table transition apart. At 2.5 us the example's points fall at 0, 1.8103 and 5.4310 us from the edge's start. A falling input runs through the same shape mirrored: the example falls from 0.3 V through 0.09 V to 0 V. `char::edge_pwl` scales the configuration's waveform in the same way, and `tests/waveform.test` (waveform-2.3) holds these figures.

## The edge

`tclsh char/waveform.tcl` simulates a ramp into `pts_inv_std`, which drives a second `pts_inv_std` (the driver), which drives a third with 10 fF on its output, at tt on the extracted netlists. The driver's output is recorded in steps of 5 ns. Each of its two edges is taken from where it has left its rail by 0.5% of the swing to where it is within 0.5% of the other rail, as share of swing against time in its own 20% to 80% transitions.

| driver output | 20% to 80% (ns) | length (transitions) | farthest from the mean (share of swing) |
| --- | ---: | ---: | ---: |
| rising | 1152 | 3.449 | 0.058 |
| falling | 741 | 4.041 | 0.040 |

Signoff drives both directions with one shape, and the rising input of a cell comes from a rising driver output, so neither edge alone serves both tables. We write the mean of the two, taken in time at each share with both edges centred on their 50% crossing, which splits the error between the rise and fall tables. The mean is reduced to 13 points, which hold it within 0.78% of swing, and it lasts 3.703 transitions.

## Check against a real driver

`tests/waveform.test` (waveform-5.2) drives `pts_inv_std` by a `pts_inv_std` stage that carries 10 fF beside it, with 15 fF on the cell under test, at tt. This point differs from the generator's own. The table is interpolated bilinearly at the driver's measured 20% to 80% transition and at 15 fF. A falling output of the cell is compared with `cell_fall`, a rising one with `cell_rise`. The limit is 5%.

| table | output edge | input transition (ns) | table delay (ns) | ngspice delay (ns) | error |
| --- | --- | ---: | ---: | ---: | ---: |
| curved edge (commit 65a46cc) | fall | 2487.4 | 2766.3 | 2848.0 | -2.87% |
| curved edge (commit 65a46cc) | rise | 1286.0 | 2834.3 | 2826.7 | +0.27% |
| straight ramp (commit 27ebf3a) | fall | 2487.4 | 2395.9 | 2848.0 | -15.87% |
| straight ramp (commit 27ebf3a) | rise | 1286.0 | 2624.3 | 2826.7 | -7.16% |

## Sign-off

The runs were made in a clone of commit 27ebf3a with the waveform change, which landed at 65a46cc, in its working tree: `tclsh char/waveform.tcl`, `make -j2 lib verilog`, `make views`, then `signoff run signoff/pts.toml --only arcs,liberty,logic,rebuilt`. Arcs passed 278 of 278 items for the six core cells at tt and ss, and liberty (74), logic (29) and rebuilt (14) passed. The largest table error against signoff's ngspice was 1.04% at tt and 1.14% at ss. With the tables of commit 27ebf3a put back and the same waveform, arcs passed 159 of 278 items, with transitions up to 29% short. The ramp-table rows above come from the same procedures of `tests/waveform.test`, run on `git show 27ebf3a:liberty/pts_tt.lib`.
