SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.SUFFIXES:

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds sky130A)
endif
export PDK_ROOT
export OMP_NUM_THREADS := 1

CORNERS := tt ss

# CELL LIST

# $(shell) hides a failed command, so the reader's exit status and an empty list are checked here.
cells_of = $(strip $(shell tclsh sim/cells.tcl list $(1))$(if $(filter-out 0,$(.SHELLSTATUS)),$(error sim/cells.tcl list $(1) failed)))
CELLS := $(call cells_of,all)
CELLS_core := $(call cells_of,core)
CELLS_seq := $(call cells_of,seq)
CELLS_more := $(call cells_of,more)
# cells with Liberty; the rest (oscillators) are judged by their benches
liberty_of = $(strip $(shell tclsh sim/cells.tcl liberty $(1))$(if $(filter-out 0,$(.SHELLSTATUS)),$(error sim/cells.tcl liberty $(1) failed)))
CELLS_lib := $(call liberty_of,all)
CELLS_bench := $(filter-out $(CELLS_lib),$(CELLS))
ifeq ($(CELLS),)
$(error sim/cells.tcl lists no cell)
endif
ifeq ($(CELLS_core),)
$(error sim/cells.tcl lists no core cell)
endif

MAGIC_LIB := $(wildcard magic/lib/*.tcl)
# The study writes here. Its committed reports in results/ are written only by `make results`,
# and tests/results.test compares the two.
STUDY_OUT := build/study
SIM := sim/sim.tcl
CELL_LIST := cells.tsv sim/cells.tcl
CHAR := char/char.tcl char/waveform.tcl char/liberty.tcl char/grid.tcl $(SIM) $(CELL_LIST) signoff/pts.toml signoff/pts.limits.toml

.PHONY: all schematics layouts extracted lib lef verilog views study plots split results test tests \
        drawn-core char-core judge-core drawn-seq char-seq judge-seq drawn-more judge-more judge-all \
        fingers fingers-core fingers-seq fingers-more rings-report pending clean

# every listed cell's netlist, layout, extraction and views, and the study, all under build/
all: schematics layouts extracted lib lef verilog study $(STUDY_OUT)/split.md

# NETLISTS AND LAYOUTS

build/schematic/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh $(CELL_LIST)
	bash xschem/netlist.sh $*

build/gds/%.gds build/mag/%.mag build/lef/%.lef &: magic/cells/%.tcl $(MAGIC_LIB) magic/build.sh
	bash magic/build.sh $*

# abutment arrays: the built slices and their LEF
build/gds/pts_inv_std_x2.gds build/mag/pts_inv_std_x2.mag build/lef/pts_inv_std_x2.lef: build/mag/pts_inv_std.mag build/lef/pts_inv_std.lef
build/schematic/pts_inv_std_x2.spice: xschem/pts_inv_std.sch xschem/pts_inv_std.sym
build/gds/pts_abut_nand2.gds build/mag/pts_abut_nand2.mag build/lef/pts_abut_nand2.lef: build/mag/pts_inv_std.mag build/lef/pts_inv_std.lef build/mag/pts_nand2_en.mag build/lef/pts_nand2_en.lef
build/schematic/pts_abut_nand2.spice: xschem/pts_inv_std.sch xschem/pts_inv_std.sym xschem/pts_nand2_en.sch xschem/pts_nand2_en.sym

# rings: the enable NAND2, 18 inverters of one sizing, and the divider (two buffers and four toggle flops)
RING_SLICES := pts_nand2_en pts_inv_tap pts_inv_clk pts_tff
define ring_rules
build/gds/pts_ring_$(1).gds build/mag/pts_ring_$(1).mag build/lef/pts_ring_$(1).lef: $(foreach slice,$(RING_SLICES) $(2),build/mag/$(slice).mag build/lef/$(slice).lef)
build/schematic/pts_ring_$(1).spice: $(foreach slice,$(RING_SLICES) $(2),xschem/$(slice).sch xschem/$(slice).sym)
endef
$(eval $(call ring_rules,std,pts_inv_std))
$(eval $(call ring_rules,ppts,pts_inv_ppts))
$(eval $(call ring_rules,npts,pts_inv_npts))
$(eval $(call ring_rules,pnpts,pts_inv_pnpts))
$(eval $(call ring_rules,opt,pts_inv_opt))
$(eval $(call ring_rules,hd,))

# Cells are characterised on signoff's own extraction, because that is the netlist its checks simulate.
build/extracted/%.spice: build/gds/%.gds build/schematic/%.spice signoff/pts.toml $(wildcard signoff/cells-*.toml)
	signoff extract signoff/pts.toml $* > build/extract-$*.txt 2>&1 || { cat build/extract-$*.txt; exit 1; }
	test -s $@

schematics: $(CELLS:%=build/schematic/%.spice)
layouts: $(CELLS:%=build/gds/%.gds)
extracted: $(CELLS:%=build/extracted/%.spice)
lef: $(CELLS:%=build/lef/%.lef)

# CHARACTERISATION

# one ngspice session per cell and corner; sequential cells by their own characteriser
define corner_rules
build/char/$(1)/%.lib: build/extracted/%.spice $(CHAR)
	tclsh char/char.tcl $$* $(1)

$(CELLS_seq:%=build/char/$(1)/%.lib): build/char/$(1)/%.lib: build/extracted/%.spice char/seq.tcl $(CHAR)
	tclsh char/seq.tcl $$* $(1)

build/lib/pts_$(1).lib: $(CELLS_lib:%=build/char/$(1)/%.lib) $(CELLS_lib:%=build/lef/%.lef) $(CHAR)
	tclsh char/liberty.tcl $(1)

build/lib/pts_core_$(1).lib: $(CELLS_core:%=build/char/$(1)/%.lib) $(CELLS_core:%=build/lef/%.lef) $(CHAR)
	tclsh char/liberty.tcl $(1) core

build/lib/pts_seq_$(1).lib: $(CELLS_seq:%=build/char/$(1)/%.lib) $(CELLS_seq:%=build/lef/%.lef) $(CHAR)
	tclsh char/liberty.tcl $(1) seq
endef
$(foreach c,$(CORNERS),$(eval $(call corner_rules,$(c))))

# the whole library per corner, and one per stage that the stage runs read
STAGES := core $(if $(CELLS_seq),seq)
lib: $(CORNERS:%=build/lib/pts_%.lib) $(foreach stage,$(STAGES),$(CORNERS:%=build/lib/pts_$(stage)_%.lib))

build/verilog/%.v: build/lib/pts_tt.lib char/verilog.tcl $(CHAR)
	tclsh char/verilog.tcl $*

# The rings' behavioural models take their period from the committed results of an earlier run,
# so results/rings.tsv is never a target here.
RING_STUDY := study/rings/sta.tcl study/rings/table.tcl char/liberty.tcl $(SIM) $(CELL_LIST)
$(CELLS_bench:%=build/verilog/%.v): build/verilog/%.v: results/rings.tsv study/rings/table.tcl char/verilog.tcl $(SIM) $(CELL_LIST)
	tclsh char/verilog.tcl $*

verilog: $(CELLS:%=build/verilog/%.v)

# the one target that writes the committed views
views: lib lef verilog
	mkdir -p liberty lef verilog
	cp build/lib/pts_*.lib liberty/
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(CELLS:%=build/verilog/%.v) verilog/

# STUDY

COC := $(STUDY_OUT)/coc_tt.csv $(STUDY_OUT)/coc_ss.csv $(STUDY_OUT)/coc.md
RULE := study/rule/standard.tcl study/rule/rule.tcl study/rule/effort.tcl
$(COC) &: study/coc/sweep.tcl study/coc/choice.tcl study/coc/delay.tcl $(RULE) $(SIM) signoff/pts.toml signoff/pts.limits.toml
	tclsh study/coc/sweep.tcl

$(STUDY_OUT)/decisions.tsv: study/rule/decisions.tcl $(RULE) study/coc/choice.tcl $(STUDY_OUT)/coc_tt.csv $(STUDY_OUT)/coc_ss.csv
	tclsh study/rule/decisions.tcl -tables $(STUDY_OUT)

study: $(COC) $(STUDY_OUT)/decisions.tsv

# Split against unsplit, one stage of each decisions row on the extracted netlists. The cells are
# drawn from the committed decisions, so the split reads those and not the build's own.
SPLIT := study/split/split.tcl results/decisions.tsv liberty/pts_tt.lib liberty/pts_ss.lib $(CELLS_core:%=build/extracted/%.spice) $(SIM) signoff/pts.toml signoff/pts.limits.toml
$(STUDY_OUT)/split.md: $(SPLIT)
	tclsh study/split/split.tcl

split: $(SPLIT)
	tclsh study/split/split.tcl

# the one target that writes the study's committed reports, from a fresh run of a clean commit
STUDY_REPORTS := coc.md coc_tt.csv coc_ss.csv decisions.tsv split.md
results:
	tclsh study/results.tcl check-tree
	rm -f $(STUDY_REPORTS:%=$(STUDY_OUT)/%)
	$(MAKE) --no-print-directory $(STUDY_REPORTS:%=$(STUDY_OUT)/%)
	tclsh study/results.tcl publish

# RINGS

# the ring periods that the committed Liberty and the rings' wiring predict, against the benches of the whole run
build/rings/sta.tsv: $(RING_STUDY) liberty/pts_tt.lib liberty/pts_ss.lib $(CELLS_core:%=build/extracted/%.spice) $(CELLS_more:%=build/extracted/%.spice)
	tclsh study/rings/sta.tcl

# RINGS_OUT=build/rings writes the report beside the build instead of over the committed one
RINGS_OUT := results
rings-report: build/rings/sta.tsv study/rings/report.tcl $(RING_STUDY) benches/ring.tcl signoff/pts.limits.toml signoff/benches.toml signoff/ring_edges.toml
	test -s build/signoff/pts-all/report.json
	mkdir -p $(RINGS_OUT)
	tclsh study/rings/report.tcl -md $(RINGS_OUT)/rings.md -tsv $(RINGS_OUT)/rings.tsv

# COC against W of the build's tables, one PNG per corner under build/plots
plots: study/coc/plot.tcl $(STUDY_OUT)/coc_tt.csv $(STUDY_OUT)/coc_ss.csv
	tclsh study/coc/plot.tcl -tables $(STUDY_OUT)

# TESTS AND SIGN-OFF

# A stage run judges its cells on the drawn checks, logic, Liberty and arcs before the next stage
# spends its minutes. Specification rows, faults and rebuilt views are judged once, in the whole run.
STAGE_CHECKS := lock,drc,lvs,lef,original,logic,liberty,arcs

tests:
	tclsh tests/all.tcl

drawn-core: $(CELLS_core:%=build/extracted/%.spice) $(CELLS_core:%=build/lef/%.lef)
char-core: drawn-core $(foreach corner,$(CORNERS),$(CELLS_core:%=build/char/$(corner)/%.lib))
judge-core: drawn-core char-core
	signoff run signoff/pts.toml -D stage=core -D libset=_core --only $(STAGE_CHECKS) | tee build/signoff-core.txt

drawn-seq: $(CELLS_seq:%=build/extracted/%.spice) $(CELLS_seq:%=build/lef/%.lef)
char-seq: drawn-seq $(foreach corner,$(CORNERS),$(CELLS_seq:%=build/char/$(corner)/%.lib))
judge-seq: drawn-seq char-seq
	signoff run signoff/pts.toml -D stage=seq -D libset=_seq --only $(STAGE_CHECKS) | tee build/signoff-seq.txt

# netgen merges parallel devices, so LVS cannot tell K fingers from one device of their total W.
fingers: $(CELLS:%=build/extracted/%.spice) $(CELLS:%=build/schematic/%.spice)
	tclsh checks/fingers.tcl -all | tee build/fingers.txt

fingers-core: $(CELLS_core:%=build/extracted/%.spice) $(CELLS_core:%=build/schematic/%.spice)
	tclsh checks/fingers.tcl $(CELLS_core) | tee build/fingers-core.txt

fingers-seq: $(CELLS_seq:%=build/extracted/%.spice) $(CELLS_seq:%=build/schematic/%.spice)
	tclsh checks/fingers.tcl $(CELLS_seq) | tee build/fingers-seq.txt

# The rings have no logic or Liberty: stage 3 judges their drawn checks, and their benches stand in
# for the rest in the whole run.
MORE_CHECKS := lock,drc,lvs,lef,original

drawn-more: $(CELLS_more:%=build/extracted/%.spice) $(CELLS_more:%=build/lef/%.lef)
judge-more: drawn-more
	signoff run signoff/pts.toml -D stage=more --only $(MORE_CHECKS) | tee build/signoff-more.txt

fingers-more: $(CELLS_more:%=build/extracted/%.spice) $(CELLS_more:%=build/schematic/%.spice)
	tclsh checks/fingers.tcl $(CELLS_more) | tee build/fingers-more.txt

judge-all: all
	signoff run signoff/pts.toml | tee build/signoff-all.txt

pending:
	@echo "signoff/pending: what is not met yet"
	@grep -vE '^(#|$$)' signoff/pending

# stages in order, the own tests last on what was built
test:
	@bash .ci/stage.sh "stage 1: core cells: netlists, layouts, LEF, extraction" $(MAKE) --no-print-directory drawn-core
	@bash .ci/stage.sh "stage 1: core cells: characterisation at tt and ss" $(MAKE) --no-print-directory char-core
	@bash .ci/stage.sh "stage 1: core cells: signoff -D stage=core" $(MAKE) --no-print-directory judge-core
	@bash .ci/stage.sh "stage 1: core cells: finger check" $(MAKE) --no-print-directory fingers-core
ifneq ($(CELLS_seq),)
	@bash .ci/stage.sh "stage 2: sequential cells: netlists, layouts, LEF, extraction" $(MAKE) --no-print-directory drawn-seq
	@bash .ci/stage.sh "stage 2: sequential cells: characterisation at tt and ss" $(MAKE) --no-print-directory char-seq
	@bash .ci/stage.sh "stage 2: sequential cells: signoff -D stage=seq" $(MAKE) --no-print-directory judge-seq
	@bash .ci/stage.sh "stage 2: sequential cells: finger check" $(MAKE) --no-print-directory fingers-seq
else
	@bash .ci/stage.sh "stage 2: sequential cells" echo "no sequential cell is built yet: their brief:cell rows stand in signoff/pending"
endif
ifneq ($(CELLS_more),)
	@bash .ci/stage.sh "stage 3: more cells: netlists, layouts, LEF, extraction" $(MAKE) --no-print-directory drawn-more
	@bash .ci/stage.sh "stage 3: more cells: signoff -D stage=more" $(MAKE) --no-print-directory judge-more
	@bash .ci/stage.sh "stage 3: more cells: finger check" $(MAKE) --no-print-directory fingers-more
else
	@bash .ci/stage.sh "stage 3: more cells" echo "no cell of stage 3 is built yet: their brief:cell rows stand in signoff/pending"
endif
	@bash .ci/stage.sh "study: COC sweep, delay check, device choice, rule decisions, plots" $(MAKE) --no-print-directory -B study plots
	@bash .ci/stage.sh "study: split against unsplit" $(MAKE) --no-print-directory split
	@bash .ci/stage.sh "stage 4: whole sign-off" $(MAKE) --no-print-directory judge-all
	@bash .ci/stage.sh "ring report from the whole sign-off, under build/rings" $(MAKE) --no-print-directory rings-report RINGS_OUT=build/rings
	@$(MAKE) --no-print-directory pending
	@bash .ci/stage.sh "own tests" $(MAKE) --no-print-directory tests

clean:
	rm -rf build
