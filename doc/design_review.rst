Design review of the plan
=========================

Every finding of the plan's design review and of its later rounds is kept here with its failing case, its severity, its fix or the reason for none, and the test or run that covers it. A finding is high when it gives a wrong answer or a broken build, medium when it gives a wrong figure and low otherwise, and one on a part not built yet names the test or run that will cover it and its row in ``signoff/pending``.

.. list-table:: Findings
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - O1
     - The characteriser wrote ``liberty/`` in place, so the rebuilt check compared a file with itself and a fault build re-characterised the faulty cell.
     - high
     - Views are built under ``build/`` and only ``make views`` copies them into the committed folders. A fault build never re-characterises.
     - Tests ``views-1.1``, ``views-1.2`` and ``views-1.3``. The whole ``signoff run`` judges the rebuilt views. The whole ``signoff run`` catches ``nand2_inputs_swapped`` on arcs against the committed Liberty, whose build never re-characterises. The falling-edge fault comes (``brief:fault:det_fall_phase_inverted``).
   * - O2
     - The COC of nfet_01v8_lvt rises with W, so it has no W_INWE and the N-PTS, PN-PTS and K sizings had no finger width.
     - high
     - A split device uses W_INWE where its type has one and 0.42 um where it has none. The rule keeps a device without W_INWE, and a kept device is built at W_opt. ``results/decisions.tsv`` gives the built width beside W_opt and K.
     - Tests ``coc-4.9``, ``coc-6.1``, ``size-2.3``, ``rule-1.2``, ``rule-1.3``, ``decisions-1.4`` and ``fingers-4.2``. The N-PTS and PN-PTS slices split the nfet into 8 fingers of 0.42 um.
   * - O3
     - With ngspice's default gmin of 1e-12 S, a ring of the kit's inverters at ss read 25.7 fJ a cycle against 4.75 fJ with 1e-18 S.
     - medium
     - One gmin of 1e-15 S in ``[spice] options`` of ``signoff/pts.toml``, read by ``char/`` and ``study/``.
     - Tests ``sim-1.1`` to ``sim-1.7``, ``sim-4.2``, ``char-1.1`` to ``char-1.3`` and ``sweep-2.8``. The run of ``tclsh study/coc/sweep.tcl`` in ``results/coc.md`` gives default against stated gmin at one point.
   * - O4
     - A ring of equal stages gives Logical Effort no absolute size, so the standard size, and with it K and the gains, was a free choice.
     - medium
     - The size is a constraint stated before the rule runs. The narrower device splits into at least 2 fingers, which gives W_N = 8 × 0.42 um and W_P = 2 × 0.52 um (``results/coc.md``).
     - Tests ``size-1.1``, ``size-1.4``, ``size-2.4`` to ``size-2.7`` and ``effort-1.4``.
   * - O5
     - A failing ``pts_inv_std`` still let the chains, the top and the study spend the CI budget.
     - low
     - ``make test`` judges the core cells, then the sequential cells, then the further cells, and then runs the whole sign-off. The first failure stops it.
     - ``make test`` prints its stages in that order with their minutes. A clean clone of commit 5c110ad with the schematic's pfet set to 1.20 um stopped in stage 1 after 0.1 min with exit 2, before any characterisation.
   * - L1
     - A NAND2 with 19 inverters makes 20 inversions. Such a loop of the kit's inverters sat at 0.31 mV for 29 ms at tt.
     - high
     - A ring is the NAND2 enable and 18 inverters.
     - The divide rows of all six ring benches at tt and ss: 15.999 to 16.000 in the ``--only spec,goals`` run of commit cbeb2ce that ``results/rings.md`` names (the run of 5b87c9b read the same), and again in the whole ``signoff run`` of every CI run. Test ``benches-3.2`` (a stand-in that divides by 8 reads 8).
   * - L2
     - The rule had no branch for a type without W_INWE, for K = 0 or for W_opt under 0.42 um. At ss a 0.42 um nfet_01v8_lvt got K = 0.
     - high
     - No W_INWE gives keep. K = max(1, round(W_opt / W_INWE)), and K = 1 is reported as keep. A W_opt under 0.42 um is raised to 0.42 um and reported.
     - Tests ``rule-1.3`` to ``rule-1.6`` for the branches, ``rule-2.1`` to ``rule-2.9`` just past each limit.
   * - L3
     - 32 flops with no reset start uniform, so a dead clock or a dead falling-edge half left the tap as expected and passed the error count.
     - high
     - The chain closes through one inverter, and an error is an edge where tap(k+32) differs from NOT tap(k).
     - A copy with the chain's clock cut must fail ``chain_*_errors`` (``brief:cell:pts_chain_std``).
   * - L4
     - Three planted faults would pass. A P-PTS split of K = 1 merges to itself, a re-characterising build hides the NAND2 swap and the falling-edge fault, and deleting a middle finger on shared diffusion shorts Y to VSS.
     - high
     - The standard size gives K of at least 2 on the split side (K_N = 8, K_P = 2). Fault builds never re-characterise. The N-PTS patch deletes the end finger with its diffusion.
     - Tests ``size-1.4``, ``size-2.5``, ``fingers-2.3`` and ``fingers-8.1``. The whole ``signoff run`` catches ``npts_finger_deleted`` by lvs and ``ppts_fingers_merged`` by the own finger check. The NAND2 swap is caught on arcs. The falling-edge fault comes (``brief:fault:det_fall_phase_inverted``).
   * - L5
     - Model width-bin edges put steps into COC. nfet_01v8 at ss jumps from 10.6 pA to 16.7 pA across the 0.55 um edge, and the W_INWE of pfet_01v8 moves across it from tt to ss.
     - medium
     - Extrema and crossings are found within bins, edges are sampled at ±0.005 um, and a step within one grid step of an edge does not count. Decisions next to an edge are listed.
     - Tests ``coc-4.4``, ``coc-4.5``, ``coc-4.7``, ``coc-4.10``, ``coc-5.2``, ``coc-5.3``, ``rule-3.2`` to ``rule-3.4`` and ``sweep-4.2``. The run of ``tclsh study/coc/sweep.tcl`` in ``results/coc.md`` lists the step at every edge and every W_INWE, boundary and decision next to one.
   * - B1
     - The top bench, about 2,650 MOSFETs over one tap period for each of 8 addresses, took 4 to 5 h per corner.
     - high
     - The route row runs at tt only, one short run per address with the divider preset by ``.ic`` and only the addressed structure enabled. LVS and the mux's logic check hold the routing at both corners.
     - The top bench's minutes in CI's log (``brief:cell:pts_top``).
   * - B2
     - Decks sized for ss with a tt step ran about 100,000 points at each corner, about 57 min per chain run.
     - high
     - Each deck measures one ring period first and sets its stop time and step from it. Counts are fixed, and each bench has its budget line.
     - Tests ``benches-2.6`` (every run of a deck is sized from the measured period), ``benches-3.10`` and ``benches-3.11`` (the bounded search). Every ring and corner runs the same count of points. Each ring bench's minutes at tt and ss under ``taskset -c 0`` are in ``results/ci_budget.md``, and CI's log gives the whole bench check's minutes.
   * - B3
     - About 9,000 transients with about 9 s of model load each needed about 20 h.
     - high
     - One ngspice session per cell and corner holds the grid and every bisection. Bisections stop after a stated count.
     - Test ``char-1.5``. The characterisation line of ``results/ci_budget.md``, 1.4 core-minutes at commit ecbdf05.
   * - B4
     - The first issue held the sweep, the device choice, the paint library, the characteriser, the Liberty and Verilog writers, the configuration and CI.
     - low
     - The work is cut into issues of about three hours each, with their flow runs.
     - No test, since this is the order of work. Each landing's ``.ci/run`` under ``taskset -c 0,1`` and its minutes, ``results/ci_budget.md``.
   * - B5
     - A CI run of 75 minutes on 2 cores would have stayed green as a pending row.
     - high
     - The bar is hard. An issue is not resolved while ``.ci/run`` under ``taskset -c 0,1`` on a clean clone takes over 60 minutes.
     - ``results/ci_budget.md``, a run of ``.ci/run`` under ``taskset -c 0,1`` on a clean clone of commit ecbdf05 (2.4 min wall).
   * - R1
     - A chain clocked by its own ring shifts at the ring frequency over 32 whatever its flops' delay. A flop must be 3.4 times slower than a stand-in latch before an error shows.
     - high
     - Each chain gets a clock-select input and an external clock pin. Bench ``chain_fmax_V`` reports the highest error-free frequency, standard against OPT-PTS.
     - Case 1 of ``results/review_cases.md``. The bench at tt and ss (``misses:review:chain_times_clock_ring``).
   * - R2
     - nfet_01v8_lvt into 10 fF at tt, 0.64 um as two 0.42 um fingers looked 19.4% faster. Width alone gave 23.0%, and the split at equal width was 4.6% slower.
     - medium
     - The unsplit counterpart of a split device is one gate of exactly K × W_f. A kept device is built at W_opt.
     - Case 2 of ``results/review_cases.md``. Tests ``size-1.4``, ``size-2.1`` and ``size-2.2``. Tests ``rule-1.2`` and ``decisions-1.4`` for the rule's table, and ``split-2.3`` to ``split-2.5`` for the split study, whose run at 99d5a55 is ``results/split.md``.
   * - R3
     - On a stand-in latch at tt, clock-to-Q grew 10% at a data-to-clock time of 2.686 us and capture failed at 1.896 us. A capture-only check accepts the times between, where clock-to-Q reached 9.6 times its early value.
     - high
     - Setup and hold are set by clock-to-Q growth, and the check demands capture and clock-to-Q within 110% at the Liberty value.
     - Case 3 of ``results/review_cases.md``. The own constraint check's cases (``misses:review:det_setup_by_capture``).
   * - R4
     - A 3.36 um nfet_01v8_lvt takes 416 us to pull 10 pF to 0.15 V at tt, longer than half a tap period (342 us), and a 1.8 V input reads 0.3 V as low.
     - high
     - ``pts_lshift``, a level shifter to 1.8 V with a driver for a stated 10 pF, ends the mux tree, and the top bench runs through it.
     - Case 4 of ``results/review_cases.md``. Bench ``lshift`` and the top bench (``misses:review:top_no_offdie_output``).
   * - R5
     - Stage runs and the whole run both ran arcs and benches, 158 to 168 core-minutes against 120. The ring line priced 16 periods where the bench runs 32.
     - high
     - Benches, faults and rebuilt views run once, in the whole run, and the budget counts the checks that run twice. Ring benches are priced at 32 periods.
     - Case 5 of ``results/review_cases.md``. ``results/ci_budget.md`` under ``taskset -c 0,1`` at each landing.
   * - T1
     - The new benches cost 170 to 196 core-minutes against 120. The external-clock sweep judged on the closing tap took 31 to 48, a top bench of 16 ring periods per address 19, and a 4 × 4 constraint grid 31 to 41.
     - high
     - The sweep is judged on the probed flop outputs over 6 edges a step, the top checks one tap edge per address, and constraints use a 2 × 2 grid. The budget is 99 of 120.
     - CI's stage minutes under ``taskset -c 0,1``. Each bench is timed under ``taskset -c 0`` when it lands: the constraint check (``brief:view:det_constraint_check``), the chains (``brief:cell:pts_chain_std``) and the top (``brief:cell:pts_top``).
   * - T2
     - At the published constraint clock-to-Q is 1.10 times its early value by definition, so a table 0.8% low sets a bound of 7.70 us where a correct stand-in flop reads 7.76 us at ss.
     - high
     - Constraints are published at the 8% point, and the check compares with its own early-data run, not with the table.
     - A case whose table clock-to-Q is 1% low must pass at the value, and a rerun at half the largest step must give the same verdicts (``brief:view:det_constraint_check``).
   * - T3
     - A stand-in ring read 12.9 fJ a cycle alone and 21.3 fJ with four toggle flops on its tap, so a 20% ring gain would read as 12%.
     - medium
     - The divider has its own supply pin (VDD_DIV), and ring and divider energy are reported apart. The divider's only gate on r18 is the tap buffer ``pts_inv_tap`` (3.15 fF at tt), so r18 carries little more than a stage's load.
     - Bench ``ring_std_alone`` and the goals ``ring_energy_ratio_tt`` and ``ring_energy_ratio_ss`` (0.95 to 1.05), judged by every whole ``signoff run``. In the whole ``signoff run`` of a clean clone of 49a55e7 (``results/rings.md``) the ratio was 1.049 at tt and 1.048 at ss. It was 1.035 with ``pts_inv_min`` as the tap buffer and 1.055 with ``pts_inv_std``. The mismatch corners of finding M1 set the tap buffer's size. Tests ``rings-2.7`` and ``rings-2.10``.
   * - T4
     - A falling-edge clock-to-Q table 20% low passes logic and OpenSTA in stage 2, so the later cells are built and judged on that flop before stage 4 fails.
     - low
     - Stage runs include the arcs of their cells, and the whole run repeats them. Each stage run reads a library of its own cells (``liberty/pts_seq_tt.lib`` for stage 2), because signoff judges every cell of the libraries it reads.
     - Run at 4c84017: a clean clone with ``tests/faults/tff_clock_to_q_scaled.patch`` applied (the ``pts_tff`` CLK-to-Q fall table scaled by 0.8) stopped ``make test`` in stage 2 on arcs (33 of 34) after 5.2 min wall, ``results/ci_budget.md``. The dual-edge flops' falling-edge tables come (``brief:view:det_liberty_both_edges``).
   * - T5
     - Every nfet_01v8_lvt is kept, and a kept W_opt of 0.62 um built as 0.42 um loses 35% of its drive (0.31 against 0.47 nA), which skews rise against fall by about 1.7.
     - medium
     - Kept devices are built at W_opt in both sizings, not rounded to a finger multiple. ``results/decisions.tsv`` gives the built width beside W_opt and K.
     - Tests ``rule-1.3`` (a kept 0.62 um nfet is built at 0.62 um) and ``fingers-4.1`` (the finger check passes it and fails a kept width off by a grid step).
   * - K1
     - A straight-ramp input understates in-circuit delay. ``pts_inv_std`` into 10 fF at tt fell in 2.76 us from a ramp and in 3.41 us when driven by a ``pts_inv_std``.
     - medium
     - One stated input edge, ``[models] waveform``, taken from the standard inverter's output, for the characteriser and ``signoff`` alike.
     - Test ``waveform-5.2`` (``pts_inv_std`` driven by a real stage against its table at tt, rise +0.27% and fall -2.87%, where the ramp-made table read -7.16% and -15.87%, ``results/waveform.md``), ``waveform-2.3`` and ``char-1.27`` (the characteriser drives the stated edge, scaled as ``signoff`` scales it). The whole ``signoff run`` passes arcs on every cell with it. The rings' periods predicted by OpenSTA from the committed Liberty and the rings' extracted wiring are within 5% of the benches for all five library rings at tt and ss (−4.2% to −0.7%, ``results/rings.md``, run of commit cbeb2ce). At 5b87c9b, with the whole-edge pin charge over VDD as the Liberty's capacitance, the prediction read up to 11.9% slow, because about a fifth of that charge flows only after the pin has crossed 50%, through the load's gate-drain overlap. Pin capacitance is now the charge up to the pin's own 50% crossing over half the swing, and the prediction disables the NAND2's EN arc, from which OpenSTA took the output transition. ``pts_ring_hd`` has no prediction, since no 0.3 V Liberty of the kit's inv_1 is committed. Tests ``rings-1.8``, ``rings-1.13`` to ``rings-1.18``, ``rings-2.8``, ``rings-2.9``, ``char-5.20`` and ``seq-4.11``.
   * - C1
     - ``pts_ring_hd`` read 22.39 fJ a cycle from VDD at tt, of which the project's enable ``pts_nand2_en`` drew 15.23 fJ and the 18 kit inverters 7.15 fJ, so the report gave the OPT-PTS ring 0.87 of the kit's energy where a ring of the kit's cells alone reads 7.26 fJ at 5068 us.
     - high
     - The reference ring's enable is the kit's ``sky130_fd_sc_hd__nand2_1``, placed in the kit rows with their taps. Every device on VDD belongs to a kit cell, and the tap buffer's gate is the only other device on a ring net.
     - Tests ``schematic-enable``, ``schematic-supply``, ``extracted-supply``, ``hd-instances``, ``hd-reach`` and ``rings-2.15``. Bench ``ring_hd`` in the whole ``signoff run`` of a clean clone of 88ee5e6: 7.254 fJ a cycle at a period of 5066 us at tt, where the review's ring of the kit's cells alone read 7.26 fJ at 5068 us. With the larger tap buffer of finding M1 it reads 7.501 fJ at 5229 us (run of 49a55e7, ``results/rings.md``), and the library rings read 2.44 to 2.82 times its energy a cycle.
   * - C2
     - On a clean clone ``make`` built no schematic netlist or extraction of the six rings, so ``make`` then ``signoff run signoff/pts.toml`` ended SIGNOFF FAIL in seven checks.
     - high
     - ``make`` builds every listed cell's schematic netlist, layout, extraction and views, and the study under ``build/``.
     - Runs at a2e7bb2 and 88ee5e6: a clean clone, ``make``, then ``signoff run signoff/pts.toml`` ended SIGNOFF OPEN, with only the chain and top rows open.
   * - C3
     - ``make`` and ``make test`` rewrote ``results/coc.md``, ``results/decisions.tsv`` and ``results/split.md``, and a fresh split run read 1.366 us where the committed report said 1.367 us.
     - medium
     - The study writes under ``build/study/``. Only ``make results`` and ``make rings-report`` write ``results/``, each from a run it names, and ``make results`` refuses a tree with uncommitted changes. A test compares the build's figures with the committed ones within 0.5%.
     - Tests ``results-1.4`` to ``results-1.7``, ``results-2.1``, ``results-2.4``, ``results-3.4``, ``results-4.1`` and ``results-5.1``. ``.ci/run`` fails when ``git status`` is not clean after ``make test``.
   * - C4
     - ``pts_tff`` clocked by a 190 us edge at ss toggled on both edges, and the Liberty had no ``max_transition`` or ``max_capacitance`` to forbid it.
     - high
     - Every input has ``max_transition`` at its largest characterised transition, and a clock pin no more than 80% of the slowest edge at which the flop still toggles once a cycle, found by a bisection of 8 steps in the characterisation session. Every output has ``max_capacitance`` at its largest load. Each ring bench holds the slowest edge at every project input of its tap and clock path to that pin's ``max_transition`` (``signoff/ring_edges.toml``).
     - Tests ``limits-3.1``, ``limits-3.3``, ``limits-5.4`` to ``limits-5.8``, ``limits-6.1`` (the extracted flop at tt toggles once a cycle at its published limit and not 1% past its failure edge), ``edges-1.1`` to ``edges-1.4``, ``edges-3.7`` and ``rings-2.17``. The edge rows of every whole ``signoff run``. The 190 us failure did not recur: the extracted flop toggled once a cycle up to 248.8 us at tt and 861.7 us at ss (``doc/cells.md``).
   * - C5
     - Four mutations survived: the split deck's trigger edge, the seq record's seconds rounded to whole, the delay band's least lower bound taken as the greatest, and the waveform interpolation reversed. Three ring-deck mutations were caught only by comparing the committed decks with their generator.
     - medium
     - A case for each, and ring-deck tests that read what each deck measures: the edge and count of each measure, the window and the step against the stage delay.
     - Tests ``split-3.10``, ``seq-4.13``, ``delay-6.5``, ``waveform-3.12``, ``waveform-3.13``, ``benches-4.1`` to ``benches-4.4``, ``benches-3.12``, ``edges-2.1`` and ``edges-2.2``. Each of the four mutations, applied to a copy of be4724a, failed its case, and a ring-deck edge mutation with its decks regenerated failed ``benches-4.1``.
   * - C6
     - ``char::check_number`` accepted nan and inf, because Tcl's ``string is double`` does.
     - low
     - ``sim::is_number`` accepts plain finite decimals alone, and the number checks of ``sim/``, ``char/`` and ``study/`` use it and name the figure.
     - Tests ``char-5.22``, ``char-5.23``, ``liberty-2.17`` and ``delay-3.9``.
   * - C7
     - A cell's facts lived in ``cells.tsv``, the stage cell lists, the Makefile's ring rules and the tests' sizing lists, helpers were written several times over, and ``char/`` and ``study/`` loaded each other.
     - medium
     - Not fixed yet: one record per cell, shared helpers and procedures chosen by kind come before the dual-edge flops.
     - ``misses:review:one_record_per_cell``.
   * - C8
     - The own tests took 10.6 of 36.4 core-minutes against a line of 3, most of it ``seq-5.1`` characterising a stand-in flop whole.
     - low
     - Suites read what the build made, and ``seq-5.1`` holds the build's record against a second deck. The runner runs one suite a core, in the order it reports them.
     - Tests ``seq-5.1`` and ``runner-1.9``. The own-tests line of ``results/ci_budget.md``.
   * - U1
     - At ss r18 of ``pts_ring_hd`` moved in about 900 us against the tap buffer's 40 us table, and the clock buffer gave ``pts_tff`` about 65 us against 40 us.
     - high
     - The tap buffer ``pts_inv_tap``, the clock buffer ``pts_inv_clk`` and ``pts_tff`` carry the shared transitions on in steps of 5 past the slowest edge a ring bench gives their inputs (1562.5, 312.5 and 62.5 us at tt, 5000, 1000 and 200 us at ss).
     - Tests ``limits-1.1`` and ``limits-1.2``. The edge rows of every whole ``signoff run`` and the edge table of ``results/rings.md``.
   * - U2
     - Chain benches at a tenth of a stage delay a step, dual-edge characterisation and a constraint check on the whole grid left about 2 of 120 core-minutes.
     - medium
     - Chain flops are preset so that 40 edges suffice, at a fifth of a stage delay a step, the own check runs at one grid point per constraint arc, and the own tests are cut to 6 core-minutes.
     - The own-tests line of ``results/ci_budget.md``. The chain and constraint-check lines when they land (``brief:cell:pts_chain_std``, ``brief:view:det_constraint_check``).
   * - U3
     - A setup published at -1.0 us, moved 30% toward -0.7 us, becomes safer, so a correct flop fails the constraint check.
     - high
     - The check runs short of each constraint by the larger of 30% of its magnitude and a tenth of the least clock-to-Q, always toward violation.
     - The own constraint check's cases with a zero and a negative constraint (``brief:view:det_constraint_check``).
   * - U4
     - A new record builds its cell into the Liberty, but a committed stage cell list without it leaves the cell unjudged by ``signoff``.
     - medium
     - Not fixed yet: the lists are to be generated under ``build/`` from the records and compared by ``[[rebuilt]]``.
     - ``misses:review:generated_cell_lists``.
   * - U5
     - A top model with two select bits swapped, or a chain model that shifts on rising edges only, passes when only benches judge them.
     - medium
     - Chain and top records carry a Verilog model that ``signoff``'s logic check runs through ``vectors`` with ``start`` states, beside their bench rows.
     - The chains' and the top's logic check (``brief:cell:pts_chain_std``, ``brief:cell:pts_top``).
   * - M1
     - One 0.42 um tap-buffer nfet stopped the divider under ordinary mismatch.
     - high
     - Tap buffer ``pts_inv_tap`` (5 + 2 fingers), clock buffer ``pts_inv_clk`` (two 1.04 um pfets).
     - Rows ``ring_*_mismatch`` at tt and ss; tests ``mismatch-1.7``, ``mismatch-3.3``, ``mismatch-5.1``.
