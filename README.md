# subtle-stacks

A SKY130 subthreshold cell library for a shuttle test corner. At 0.3 V, does splitting a transistor into parallel minimum-width fingers (parallel transistor stacks, PTS) speed up real sequential logic, and for which device types? We follow "A gate sizing and transistor fingering strategy for subthreshold CMOS circuits" (Nabavi and Shams), sections 2 to 4, with a current-over-capacitance (COC) sweep of each device type, Logical Effort sizing and a split-or-keep rule for each transistor. Every cell is a pitch-matched slice with every view, signed off on Magic-extracted netlists at tt and ss.

## Operating point

| item | value |
|---|---|
| supply | 0.3 V |
| corners | tt and ss, 25 °C (the locked specification, `signoff/pts.limits.toml`) |
| devices | nfet_01v8_lvt and pfet_01v8, L = 0.15 um, chosen by the COC study (`results/coc.md`) |
| simulator | ngspice, one thread a run, gmin = 1e-15 S (`[spice] options` in `signoff/pts.toml`) |

## Commands

| command | writes |
|---|---|
| `make` | every listed cell's netlist, layout and extraction, the Liberty, LEF and Verilog views under `build/`, and the study under `build/study/` (`coc.md`, `coc_tt.csv`, `coc_ss.csv`, `decisions.tsv`, `split.md`) |
| `make plots` | COC against W of the build's tables at tt and ss, as PNG under `build/plots/` (gnuplot) |
| `make views` | the committed `liberty/`, `lef/` and `verilog/`, copied from `build/lib`, `build/lef` and `build/verilog` |
| `make results` | the study's committed reports in `results/` (the five files of `build/study/`), from a fresh run of the study |
| `make rings-report` | `results/rings.md` and `results/rings.tsv`, from the benches of the last whole signoff run |
| `make test` | what `make` writes, sign-off per stage and whole under `build/signoff/`, the ring report under `build/rings/` and the own tests' summary, ending with 'N passed, N failed' |

`make test` is the test command, and `.ci/run` installs what is missing and calls it. Only `make views`, `make results` and `make rings-report` write tracked files, so `git status` stays clean after `make` and `make test`.

A build never changes its own inputs. The cells are drawn from the committed `results/decisions.tsv`, so the finger check, the size tests and the split study read that file. The tests of the sizes, the strength ratio and the rule's decisions read the committed `results/coc_tt.csv` and `results/coc_ss.csv`, which gave those decisions. The build's rule runs on the build's own tables and writes `build/study/decisions.tsv`, a report that no other step reads. `tests/results.test` compares every figure of `build/study/` with the committed report and fails when one differs by more than 0.5% of the committed figure, or when any text differs. Lines that name the run (commit, command, wall time) are not compared. `tclsh study/results.tcl compare` prints the same comparison.

### Regenerating a committed report

The study's reports are regenerated with `make results` in a clean clone of the commit, after `make`. It refuses a work tree with uncommitted changes. It then runs the sweep, the rule and the split again under `build/study/`, checks that every report names that commit, and copies the five files into `results/`, where they are committed together. The split reads the committed decisions, so when the decisions change, the cells are redrawn to follow them and `make results` is run once more.

The rings' Verilog models take their period from the committed `results/rings.tsv`, so it comes from an earlier run and is never rewritten by the run that judges them. `make test` writes its ring report under `build/rings/`. After a change that moves the rings, run `signoff run signoff/pts.toml` (or `--only spec,goals`) on a clean clone of the commit, then `make rings-report`, `make verilog views`, and commit the three results. After `make views` changes the Liberty, run `tclsh benches/edge_rows.tcl` and commit `signoff/ring_edges.toml` with it.

## Sign-off

`signoff` is the project's sign-off command (`signoff help`), a tool the project needs. We do not write, wrap or test the checks it makes. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the one list of what is not met yet. It holds `pts:` rows for sign-off items, `brief:` rows for parts of the plan not built yet and `misses:` rows for failing cases that stay in. No release is cut while it holds a row.

## Tools the project needs

| tool | for |
|---|---|
| xschem 3.4 with the kit's xschemrc | schematics and netlists (`xschem/`) |
| Magic 8.3 with the sky130A tech | layout scripts, GDS, LEF (`magic/`) |
| netgen | LVS, run by `signoff` |
| ngspice 45 | every simulation (`sim/`, `char/`, `study/`) |
| OpenSTA, Yosys, KLayout | Liberty and DRC checks, run by `signoff`; OpenSTA also predicts the ring periods |
| `signoff` | the project's sign-off |
| tclsh 8.6 with tcllib (tcltest, json, csv, sha256), GNU make, gawk | the flow and the own tests (Debian packages `tcl`, `tcllib`, `make`, `gawk`) |
| Python 3 with docutils | the review table's test (Debian package `python3-docutils`, run as `/usr/bin/python3`) |
| gnuplot | `make plots` (Debian package `gnuplot-nox`) |
| Icarus Verilog | the Verilog models' tests |
| the sky130A kit under `$PDK_ROOT` | device models (`libs.tech/combined/sky130.lib.spice`), rules, symbols |

## Layout of the tree

| path | holds |
|---|---|
| `cells.tsv` | the cell list: cell, stage, inputs, outputs, functions, and supplies where a cell has more than VDD and VSS |
| `xschem/` | schematics and symbols, the source of every circuit |
| `magic/lib/`, `magic/cells/` | the paint library and one layout script per slice |
| `sim/` | the one place that writes and runs ngspice decks and reads their measures |
| `sim/cells.tcl` | the one reader of `cells.tsv`, for the Makefile, the netlister and the characteriser |
| `study/coc/`, `study/rule/`, `study/split/` | the COC sweep, delay check and device choice; Logical Effort, the split-or-keep rule and its decisions; split against unsplit |
| `study/rings/` | the rings' periods predicted by OpenSTA from the committed Liberty, and the ring report |
| `benches/` | the ring benches that `signoff` runs (`signoff/benches.toml`), written by `tclsh benches/ring.tcl`, the mismatch benches' command `benches/mismatch.tcl`, which runs a ring with its tap and clock buffers moved by 3 sigma of the kit's mismatch toward a late clk edge, and the rows that hold each bench's slowest tap-path edge to its pin's `max_transition` (`signoff/ring_edges.toml`), written by `tclsh benches/edge_rows.tcl` from the committed Liberty |
| `checks/` | the own finger check of extracted netlists, which reads the kit's standard cells where a schematic calls them |
| `char/` | the characterisers (`char.tcl` for combinational cells, `seq.tcl` for the toggle flop), the stated input edge (`waveform.tcl`), and the Liberty and Verilog writers |
| `liberty/`, `lef/`, `verilog/` | generated views, committed, each naming its generator. `pts_tt.lib` and `pts_ss.lib` hold every cell; `pts_core_*.lib` and `pts_seq_*.lib` hold one stage's cells for that stage's sign-off run, because signoff judges every cell of the libraries it reads |
| `signoff/` | `pts.toml`, the locked `pts.limits.toml`, the per-stage cell lists, the benches and their edge rows, `pending` |
| `results/` | short reports, in which every figure names the run that made it, written only by `make results` and `make rings-report` |
| `doc/` | the slice conventions (`slice.md`), the cells and their rules (`cells.md`) and the review table (`design_review.rst`) |
| `tests/` | tcltest suites (`tclsh tests/all.tcl` runs them side by side, one per core), with their inputs under `tests/cases/` and planted faults under `tests/faults/`. A suite that reads the build stops at once on a fresh tree and names the make target it needs |

## Adding a cell

A new cell CELL of stage STAGE (core, seq or more) needs the following.

| item | what |
|---|---|
| `xschem/CELL.sch`, `xschem/CELL.sym` | the schematic and its symbol |
| `magic/cells/CELL.tcl` | the layout script, calling the procedures of `magic/lib` |
| a line in `cells.tsv` | cell, stage, inputs, outputs and the Liberty function of each output (or `bench` for a cell with no Liberty, such as a ring, whose bench judges it), and a sixth column with the supplies when they are not VDD and VSS |
| a `[[cell]]` entry in `signoff/cells-STAGE.toml` | the cell's name and ports in the stage's list, which `signoff/cells-all.toml` includes |
| a Make dependency, where the build needs one | stated in the `Makefile` (an abutment array such as `pts_inv_std_x2` depends on the built slices it places) |

A cell of stage seq is characterised by `char/seq.tcl`, which knows the toggle flop's arcs and constraints. Any other sequential cell needs its own characterisation before it is listed.

A `bench` cell is never characterised. Its `[[cell]]` entry names its bench (`bench = "ring_std"`), which `signoff/benches.toml` defines, and its Verilog model is behavioural.
