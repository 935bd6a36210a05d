# Cells of the first release

The first release measures whether splitting a transistor into parallel fingers speeds up subthreshold logic. Five sizings of one inverter each build a 19-stage ring (the NAND2 enable and 18 inverters) with a divide-by-16 tap. Two sizings of a transmission-gate dual-edge flop each build a 32-flop shift chain. `pts_top` selects any ring or chain through a tree of 4:1 muxes and carries its tap off the die through a level shifter. Every cell is a slice (`doc/slice.md`) with a schematic, a layout script, LEF, Verilog, and Liberty where it has arcs.

A cell that is not built yet has a `brief:cell:` row in `signoff/pending`. A rule added by a later round of the design review has a `misses:review:` row there until the part that carries it is built, and `doc/design_review.rst` gives each finding with the test or run that covers it.

| cell | what | judged by | state |
|---|---|---|---|
| `pts_inv_std` | inverter, standard sizing, one gate each (W_N = 3.36 um, W_P from the strength ratio, `results/coc.md`) | drc, lvs, pex, lef, original, logic, liberty, arcs, rebuilt | built |
| `pts_inv_std_x2` | abutment array of two `pts_inv_std`, 2.76 um wide, ports A0 A1 Y0 Y1 VDD VSS (`doc/slice.md`, "Abutment array") | as above, with drc of the shared edge | built |
| `pts_inv_ppts` | the standard totals with the pfet as 2 fingers of 0.52 um, 1.84 um wide | as `pts_inv_std`, and the own finger check | built |
| `pts_inv_npts` | the nfet as 8 fingers of 0.42 um, 4.60 um wide | as above | built |
| `pts_inv_pnpts` | both split (8 x 0.42 um and 2 x 0.52 um), 4.60 um wide | as above | built |
| `pts_inv_opt` | as `results/decisions.tsv` decides: the nfet kept at 3.36 um (nfet_01v8_lvt has no W_INWE), the pfet split into 2 x 0.52 um. It is the same circuit and layout as `pts_inv_ppts`, built as its own cell all the same | as above | built |
| `pts_inv_min` | the least inverter (0.42 um nfet_01v8_lvt and pfet_01v8), 1.38 um wide | drc, lvs, pex, lef, original, logic, liberty, arcs, rebuilt | built |
| `pts_inv_tap` | the rings' tap buffer (below): the nfet as 5 fingers of 0.42 um, the pfet as 2 fingers of 0.42 um, 3.22 um wide | as `pts_inv_std`, and the own finger check | built |
| `pts_inv_clk` | the rings' clock buffer (below): the nfet one gate of 3.36 um, the pfet as 2 fingers of 1.04 um, 1.84 um wide | as above | built |
| `pts_nand2_en` | ring enable Y = !(A & EN), its two inputs sized unequally (below), 2.76 um wide | drc, lvs, pex, lef, original, logic, liberty, arcs, rebuilt, the own finger check | built |
| `pts_abut_nand2` | abutment array of `pts_inv_std` and `pts_nand2_en`, 4.14 um wide, ports A0 A1 EN1 Y0 Y1 VDD VSS | as above, with drc of the shared edge | built |
| `pts_tff` | toggle flop with asynchronous reset, the divider's stage (below), 15.18 um wide | drc, lvs, pex, lef, original, logic, liberty (clock-to-Q, clear, recovery, removal, pulse widths), arcs, rebuilt, the own finger check | built |
| `pts_ring_std`, `_ppts`, `_npts`, `_pnpts`, `_opt` | 19 stages (`pts_nand2_en` and 18 inverters of one sizing) and a divide-by-16 tap of four `pts_tff` behind two buffers on its own supply pin VDD_DIV (below); 94.76, 103.04, 152.72, 152.72 and 103.04 um wide | drc, lvs, pex, lef, original, the own finger check, bench `ring_V` (divide ratio, tap swing, stopped swing), bench `ring_V_mismatch` (divide ratio with the buffers at 3 sigma), rebuilt | built |
| `pts_ring_hd` | the reference: sky130_fd_sc_hd__nand2_1 as the enable and 18 × sky130_fd_sc_hd__inv_1, instanced from the kit with its tap cells so that every device on VDD is the kit's, and the same divider, 83.26 um wide | as above | built |
| `pts_dff_det_std`, `pts_dff_det_opt`, `pts_dff_det2` | transmission-gate dual-edge flops, the 2-bit one sharing its clock inverters | logic, arcs, own constraint check | not built |
| `pts_mux4_tg` | 4:1 transmission-gate output-select mux, buffered output | logic, arcs | not built |
| `pts_tie` | tie-high and tie-low | logic | not built |
| `pts_chain_std`, `pts_chain_opt` | 32 dual-edge flops closed through one inverter (a twisted ring), clocked by an on-chip ring or, through a clock-select input, an external clock pin | benches `chain_V` and `chain_fmax_V` | not built |
| `pts_lshift` | level shifter from the 0.3 V core to the die's 1.8 V I/O supply, with an output driver for a stated 10 pF pad load | logic at both supplies, bench `lshift` | not built |
| `pts_top` | every ring and chain behind a tree of `pts_mux4_tg`, ending in `pts_lshift` | bench `top` | not built |

## The enable NAND2

The enable NAND2 is sized unequally on purpose. A, the ring's feedback, drives the upper nfet next to Y
(one 3.36 um nfet_01v8_lvt gate) and a 1.04 um pfet_01v8, so it presents the standard inverter's input
and its rise matches the inverter's (2.28 us against 2.24 us at tt, 500 ns input transition, 15 fF).
EN is static while the ring runs. Its nfet sits at the bottom of the stack as two 3.36 um legs, which
cuts the stack's resistance, and its pfet is the least, 0.42 um, because it only holds Y high while the
ring is stopped. The nfets are whole gates rather than 0.42 um fingers, because the rule keeps
nfet_01v8_lvt unsplit and 3.36 um is the widest gate the slice holds. We did not double A's nfet,
since that would double the load on the stage ahead of the NAND2, so A's fall is about 1.5 times that
of `pts_inv_std`. With the inputs swapped, A's rise delay grows 1.4 to 2.7 times at tt and 1.6 to 3.9
times at ss, which the planted swap fault relies on.

## The toggle flop

`pts_tff` is a transmission-gate master-slave flop whose input is its own output through a NAND2
(d = !(sb & resetb)), so Q toggles on each rising CLK, and RESET (active high) forces Q low. Every
device that drives a storage node or the output has the standard inverter's size (nfet_01v8_lvt
3.36 um, pfet_01v8 1.04 um): both transmission gates, the forward inverters, the NAND2, the output
inverter and the two reset devices. The keepers are clocked inverters of minimum-width devices (0.42 um,
two in series each side). We clock them because a plain minimum keeper is too strong at 0.3 V: one
0.42 um pfet_01v8 gives about 1.1 nA at tt, while the pull-down through a standard nfet and a
transmission gate gives about 1.2 to 1.4 nA. A clocked keeper is off while its transmission gate is on,
so it meets the gate only during clock skew. The reset acts on the storage nodes (m pulled up, s pulled
down, each against its keeper only) rather than through NOR gates in the loops, because the toggle
input disagrees with the reset state and a NOR-only reset races the weak keeper when RESET falls while
CLK is high. The NAND2 holds d high during reset, so the master's reset device never fights the
transmission gate. The flop has 28 devices, all unsplit.

The layout places nine sections of one nfet strip and one pfet strip each, 2 P apart, and routes every
signal on its own met2 track, joined between sections by met1. Where a keeper carries different gate
nets on its nfet and pfet, one of its strips is moved off the poly contact row (the master pfet keeper
up, the slave nfet keeper down), so that its poly contact keeps poly.2 from its neighbours. Wire
capacitance of 3.6 to 4.5 fF on each inner net makes the extracted flop about 30% slower than its
schematic (clock-to-Q 6.9 to 7.7 us at tt and 22.6 to 25.3 us at ss into 5 fF at a 20 us and 60 us
clock), and it needs RESET released earlier before a rising CLK than the schematic did. The published
recovery, removal and pulse widths are the characteriser's, on the extracted netlist.

A slow enough clock edge makes the flop toggle on both edges. `char/seq.tcl` finds that edge in the
flop's own characterisation session by 8 halvings between the largest grid transition, which must
work, and 8 times it, which must fail. Each trial runs three clock cycles of the `[models]` waveform
from Q low into 5 fF, and passes when Q stands within 10% of the expected rail before every later
clock edge and at the end and crosses its midpoint exactly three times. The record keeps the slowest
edge that worked and the fastest that failed, and the Liberty writer reads them from there.

| corner | toggles once a cycle up to | toggles on both edges from | 80% of the working edge | CLK max_transition |
|---|---|---|---|---|
| tt | 248.8 us | 250.5 us | 199.0 us | 62.5 us |
| ss | 861.7 us | 867.2 us | 689.4 us | 200 us |

These come from `make -j2 lib` at commit ebfad4b (`tclsh char/seq.tcl pts_tff tt` and `ss`). The
clock limit keeps a guard of 20% below the working edge, because that edge is found with one edge
shape on the nominal netlist, while the clock buffer's real edge has its own shape and mismatch moves
every device (finding M1). At both corners the grid's last transition is the lower bound, so it sets
the limit. The clear arc is taken from both clock levels, the slower at each point, because CLK low
is the slower side state at the longest RESET edges.

## The rings

A ring is one slice, 6.90 um tall, whose parts are the library's slices placed side by side. Its ports
are EN, TAP, VDD, VDD_DIV and VSS.

| instance | cell | pins | supply |
|---|---|---|---|
| x0 | `pts_nand2_en` (the kit's sky130_fd_sc_hd__nand2_1 in `pts_ring_hd`, with B = EN) | A = r18, EN, Y = r0 | VDD |
| x1 … x18 | the sizing's inverter (the kit's sky130_fd_sc_hd__inv_1 in `pts_ring_hd`) | A = r(i−1), Y = ri | VDD |
| xb1 | `pts_inv_tap`, the tap buffer | A = r18, Y = clkb | VDD_DIV |
| xb2 | `pts_inv_clk`, the clock buffer | A = clkb, Y = clk | VDD_DIV |
| xd1 … xd4 | `pts_tff`, RESET tied to VSS | CLK = clk, q1, q2, q3; Q = q1, q2, q3, TAP | VDD_DIV |

The loop has 19 inversions, so it oscillates while EN is high. A 20th stage would make it latch. The
divider sits on VDD_DIV, so the ring's energy per cycle is read from VDD alone, and r18 carries the
tap buffer's input (3.15 fF at tt) beside the NAND2's A. The clock buffer drives the first flop's CLK
(10.1 fF). RESET is tied low, since any start state divides by 16. The schematics name the nets
r0 … r18, clkb, clk and q1 … q3 as above, and the extraction keeps those names, so benches can probe and set
them (`v(xdut.r5)`).

EN must stay low for at least one ring period at the corner in use before it is raised again. The
periods are in `results/rings.md`, and the reference ring's is the longest. A shorter low pulse can
restart the ring in its third harmonic, with three edges running round the loop, where TAP does not
divide the ring by 16, so the ring looks wrong or stopped from outside. In a scratch run of the
extracted `pts_ring_std` of a build of d4b2300 at ss (not committed), EN low for a quarter of a period did
so at one of eight phases of the ring. r18 then ran 29 and 30 cycles in the next two 10-period
windows while TAP rose once, and the ring was back at its own period after about 25 periods. EN low
for a whole period restarted it at its own period.

In the five library rings the inverters abut the NAND2 and each other, and each stage's Y reaches the
next A on a met1 bar in the poly contact row (r0 on met2, because the NAND2's own A pin is in the way).
r18 returns to the NAND2 on a met2 track at y = 4.765 um and crosses to the buffer. VDD and VDD_DIV
have separate straps and nwells, 3 P = 1.38 um apart (nwell.2a is 1.27 um), and the VSS strap runs over
the gap. The flop chain runs on met2 at y = 0.75 um, below the flops' own tracks, and each RESET strip
drops into the VSS strap. `magic/lib/ring.tcl` holds these procedures.

The reference ring `pts_ring_hd` is built of the kit's cells alone on VDD, so that its energy per cycle
is the kit's own. With `pts_nand2_en` as its enable the ring drew 22.38 fJ a cycle at tt (the run of
cbeb2ce), most of it in the NAND2, which leaked over the long period and conducted through the slow kit
edges (the design review, finding C1). Its enable is sky130_fd_sc_hd__nand2_1 (A = r18, B = EN, Y = r0), and
the kit's cells sit in two rows inside the slice height. x0 is placed at the left end of the lower row.
x1 … x9 run left to right along the upper row, and x10 … x18 run back along the lower row, mirrored,
so that x18's Y meets x0's A on a met1 jumper like any other pair in a row. The upper row is one cell
shorter and ends flush with the lower row on the right, so r0 (from x0's Y to x1's A) and r9 at the
turn cross between the rows on short met2 risers. r18 also leaves x18 on a met2 spine under the lower
row to the tap buffer, and EN is a met1 strip over the NAND2's B.

The lower row's VGND rail lies on the VSS strap and the upper row's VPWR on the VDD strap, and the two
inner rails leave at opposite ends to the VSS and VDD strips. The upper row's nwell is carried on to
the slice's left edge, so that it merges with the nwell of a slice abutting there. Each row has a
sky130_fd_sc_hd__tapvpwrvgnd_1 at both ends, so no kit diffusion is more than 6.71 um from a tap, well
inside the kit's tap distance of 13 um. The divider's nwell is 4 P from the kit's, because the kit's
nwell reaches 0.19 um past its row. `magic/lib/kitrow.tcl` holds the kit rows. The kit's inv_1 has a
pfet_01v8_hvt pull-up, so this ring is about 90 times slower than `pts_ring_std` at 0.3 V.

The ring report, `results/rings.md`, gives the periods, energies and divide ratios of every ring at tt
and ss.

### The tap path

The tap buffer and the clock buffer must carry r18's edge onto the first flop's CLK within half a ring
period on every die, not only with nominal devices. Below threshold a shift of one sigma in a device's
threshold changes its current by a factor of about 1.8 (21.7 mV on a 0.42 um nfet_01v8_lvt), so each
buffer is sized against fixed mismatch corners rather than at nominal.

| buffer | cell | nfet_01v8_lvt | pfet_01v8 | 3 sigma, nfet / pfet | input at tt |
|---|---|---|---|---|---|
| xb1, tap buffer | `pts_inv_tap` | 5 × 0.42 um | 2 × 0.42 um | 29.2 mV / 49.5 mV | 3.15 fF |
| xb2, clock buffer | `pts_inv_clk` | 1 × 3.36 um | 2 × 1.04 um | 23.1 mV / 31.5 mV | 5.02 fF |

Sigma is the kit's own expression for the threshold's mismatch, A / sqrt(W L mult), with a side's
fingers taken as one device of their summed width, as a schematic's mult = K gives them. Bench
`ring_V_mismatch` (`benches/mismatch.tcl`) runs each ring with every finger of both buffers moved by
3 sigma toward a late clk edge and EN held high, and its rows hold the divide ratio to 15.9 to 16.1 at
tt and ss. For a late clk rise the tap buffer is moved toward a slow fall (nfet threshold up, pfet
threshold magnitude down) and the clock buffer toward a slow rise. For a late clk fall both are moved
the other way.

With `pts_inv_tap` and `pts_inv_clk` every ring divides by 16.000 in both corners at tt and ss, and
`pts_ring_hd` by 15.998 at ss (`signoff sim` of the six mismatch benches on a build of d4b2300). The
sizes come from scratch runs of the extracted rings with the buffers drawn at schematic level and both
corners moved by 3 and by 4 sigma. A tap buffer of 3 or 4 nfet fingers or of one pfet failed at 3 to
4 sigma in the OPT-PTS ring at ss, and so did this tap buffer with `pts_inv_std` as the clock buffer,
while this pair divided by 16 at 4 sigma in every ring at tt and ss.

We also ran the kit's mismatch models at ss, 30 samples a ring, with every device of the ring drawn,
the stages as well as the tap path (`signoff sim signoff/pts.toml ring_std ring_ppts ring_npts
ring_pnpts ring_opt ring_hd --samples 30 --corner ss` on a build of d4b2300, seeds 1 to 30). All 150
samples of the five library rings divided by 16 (15.9998 to 16.0003). In `pts_ring_hd` 20 of the 30
samples miscounted or stopped. In the two of them that we examined, a flop of the divider jumped to its
other state between two time points. The bench's largest step is a tenth of a stage delay, which in
this ring is 97.8 us at ss against the flop's clock-to-Q of about 22 us. Copies of all 30 runs with a
step four times finer divided by 16 in every sample (15.9997 to 16.0004). The step is listed as
`misses:benches:benches-5.1` in `signoff/pending`.

The tap buffer's input (3.15 fF at tt, against 1.06 fF for `pts_inv_min`) puts the standard ring's
energy per cycle from VDD at 1.049 (tt) and 1.048 (ss) times that of its 19 stages alone, within the
5% of finding T3 with little to spare (the whole `signoff run` of commit 49a55e7, `results/rings.md`).

Stage 3 of `make test` judges the rings, although the plan lists them with the central cells of
stage 1, because each ring holds the toggle flop of stage 2.

## Design rules

Every input in the Liberty carries `max_transition` and every output `max_capacitance`. An input's
limit is its cell's largest characterised transition, and an output's is the largest load, 80 fF.
The clock of `pts_tff` is held below its failure edge as well (above). `char/liberty.tcl` refuses a
limit outside its cell's grid, a clock limit above the guarded failure edge, and a record whose
limit is missing or garbled.

A grid must reach the slowest edge that the library's own benches give the pin. Every ring bench
measures the slowest 20% to 80% edge, rising or falling, at each project input of its tap and clock
path over its window, and `signoff/ring_edges.toml` holds it to the pin's `max_transition` at each
corner, so a bench edge past its limit fails the whole `signoff run`. `pts_ring_hd` gives the slowest
edge at every pin, because its kit inverters drive r18 slowly at 0.3 V and the tap path passes that
edge on. The figures below are those of the whole `signoff run` of commit 49a55e7 (`results/rings.md`).

| pin | net of `pts_ring_hd` | slowest edge, tt | slowest edge, ss | slowest edge in the other rings, tt / ss |
|---|---|---|---|---|
| `pts_inv_tap` A | r18 | 433.0 us | 3664 us | 2.8 us / 17.3 us |
| `pts_inv_clk` A | clkb | 80.8 us | 669 us | 1.8 us / 11.3 us |
| `pts_tff` CLK | clk, q1 to q3 | 25.7 us | 180 us | 2.4 us / 7.0 us |

These three cells carry the shared transitions on in steps of 5 until they pass those edges
(`char/grid.tcl`). Every other cell keeps the shared grid, and every cell keeps the loads of 5 to
80 fF. Pin capacitance stays the mean over the shared transitions, because the charge drawn before a
slow edge's crossing grows with the edge.

| cell | transitions at tt (us) | transitions at ss (us) | max_transition, tt / ss |
|---|---|---|---|
| `pts_inv_tap` | 0.1, 0.5, 2.5, 12.5, 62.5, 312.5, 1562.5 | 0.32, 1.6, 8, 40, 200, 1000, 5000 | 1562.5 us / 5000 us |
| `pts_inv_clk` | 0.1 to 12.5, 62.5, 312.5 | 0.32 to 40, 200, 1000 | 312.5 us / 1000 us |
| `pts_tff` | 0.1 to 12.5, 62.5 | 0.32 to 40, 200 | CLK and RESET 62.5 us / 200 us |
| every other cell | 0.1, 0.5, 2.5, 12.5 | 0.32, 1.6, 8, 40 | 12.5 us / 40 us |

Characterising every cell, one ngspice session per cell and corner, took 323 s at tt and 322 s at ss
(the records' seconds, `make -j2 lib` at commit ebfad4b), of which `pts_tff` took 230 s at each
corner. The build of commit 9333f6e took 253 s and 244 s.

## Rules for the unbuilt parts

These rules come from the plan and from the later rounds of its design review.

**Equal total width in every split comparison** (the design review, findings R2 and T5). A split device of K fingers of width W_f has the total width K × W_f, and its unsplit counterpart is one gate of exactly K × W_f, in the standard sizing and in the split-versus-unsplit study alike. A device the rule keeps is built at W_opt itself in both sizings, not rounded to a finger multiple. `results/decisions.tsv` gives W_opt, the decision, K and the built width side by side.

**A sequential figure that times the flops** (findings R1 and T1). A chain on its own ring shifts at the ring frequency over 32 whatever its flops' delay, so bench `chain_fmax_V` drives the external clock instead. It bisects in at most 6 steps for the highest frequency at which the probed flop outputs, preset to an alternating pattern, shift correctly over 6 edges, standard against OPT-PTS, at tt and ss. The chain's clock-select input is CLK_SEL and its external clock pin CLK_EXT. The on-chip clock stays for the locked rows `chain_*_errors` and `chain_*_stop`.

**Dual-edge setup and hold by clock-to-Q growth** (findings R3 and T2). A constraint is the data-to-clock time at which clock-to-Q has grown by 10% over its value with early data, on each edge, and it is published at the 8% point as a guard. The own constraint check runs its own early-data clock-to-Q and then simulates each constraint at its Liberty value, where it must capture with clock-to-Q within 110% of that early value, and 30% short of it, where capture must fail or clock-to-Q exceed that bound. The grid is 2 × 2 in clock and data transition. The check is `checks/det_constraint.tcl`, with its tests in `tests/det_constraint.test`.

**A readable output off the die** (findings R4 and T1). `pts_top` ends in `pts_lshift` and its driver into 10 pF. The `top` bench runs at tt only, and a route counts only where the 1.8 V output shows the addressed tap's edge, one edge per address with the divider preset one ring period ahead.
