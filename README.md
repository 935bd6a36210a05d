# subtle-stacks

A SKY130 subthreshold cell library for a shuttle test corner. It answers one question: at 0.3 V, does
splitting a transistor into parallel minimum-width fingers (parallel transistor stacks, PTS) speed up
real sequential logic, and for which device types? The method is that of "A gate sizing and transistor
fingering strategy for subthreshold CMOS circuits" (Nabavi and Shams), sections 2 to 4: a
current-over-capacitance (COC) sweep of each device type, Logical Effort sizing, and a split-or-keep
rule per transistor.

## Operating point

| item | value |
|---|---|
| supply | 0.3 V |
| corners | tt and ss, 25 °C (the locked specification, `signoff/pts.limits.toml`) |
| devices | nfet_01v8_lvt and pfet_01v8, L = 0.15 um (chosen from the COC sweep: `doc/slice.md`, `results/coc.md`) |
| simulator | ngspice, one thread a run, gmin = 1e-15 S (`[spice] options` in `signoff/pts.toml`) |

## Commands

    make          # every view (netlists, layouts, extraction, Liberty, LEF, Verilog under build/) and the study's reports
    make views    # copies build/lib, build/lef and build/verilog into the committed liberty/, lef/ and verilog/
    make test     # make, sign-off per stage and whole, signoff/pending, and the own tests; ends with 'N passed, N failed'

`make test` is the test command; `.ci/run` installs what is missing and calls it. Only `make views`
writes the committed view folders; commit them after it.

## Sign-off

`signoff` is the project's sign-off command (`signoff help`); this project does not write, wrap or test
the checks that it makes. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, the one list of what is not
met yet: `pts:` rows for sign-off items, `brief:` rows for parts of the plan not built yet, `misses:` rows
for failing cases that stay in. No release is cut while it holds a row.

## Tools the project needs

| tool | for |
|---|---|
| xschem 3.4 with the kit's xschemrc | schematics, netlists (`xschem/`) |
| Magic 8.3 with the sky130A tech | layout scripts, GDS, LEF (`magic/`) |
| netgen | LVS, run by `signoff` |
| ngspice 45 | every simulation (`sim/`, `char/`, `study/`) |
| OpenSTA, Yosys, KLayout | Liberty and DRC checks, run by `signoff` |
| `signoff` | the project's sign-off |
| tclsh 8.6 with tcllib (tcltest), GNU make, gawk | the flow and the own tests (Debian packages `tcl`, `tcllib`, `make`, `gawk`) |
| the sky130A kit under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`), rules, symbols |

Every package the plan names is served on this machine; none was replaced.

## Layout of the tree

| folder | holds |
|---|---|
| `cells.tsv` | the cell list: cell, stage, pins, function |
| `xschem/` | schematics and symbols: the source of every circuit |
| `magic/lib/`, `magic/cells/` | the paint library and one layout script per slice |
| `sim/` | the one place that writes and runs ngspice decks and reads their measures |
| `study/coc/` | the COC sweep and the device choice |
| `char/` | the characteriser and the Liberty and Verilog writers |
| `liberty/`, `lef/`, `verilog/` | generated views, committed, each naming its generator |
| `signoff/` | `pts.toml`, the locked `pts.limits.toml`, the per-stage cell lists, `pending` |
| `results/` | short reports; every figure names the run that made it |
| `doc/` | slice conventions (`slice.md`), the review table (`review.md`) |
| `tests/` | tcltest suites (`tclsh tests/all.tcl`); `cases/` inputs the project writes, `fixtures/` files from elsewhere |
