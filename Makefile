# Lucil: the Makefile that drives the tools. `make all` is the main job, `make test` the tests.
# Each part keeps its targets in a fragment of its own under flow/; the lists of cells they run
# over come from the cell registry (spec/lucil-cells.toml) through `lucil cells --make`.
SHELL := /bin/bash
.DEFAULT_GOAL := all
ROOT := $(abspath .)
BUILD ?= $(ROOT)/build
LUCIL := $(ROOT)/target/release/lucil
# Workers of the parallel stages: the machine's cores, never a fixed count.
JOBS ?= $(shell nproc)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
export PDK := sky130A
# The Rust toolchain when HOME holds none (an empty HOME, as CI runs): the rustup home that sits
# beside the cargo home whose bin/ holds the cargo on PATH. A RUSTUP_HOME given by the caller is kept.
ifeq ($(RUSTUP_HOME),)
ifeq ($(wildcard $(HOME)/.rustup),)
export RUSTUP_HOME := $(abspath $(dir $(shell command -v cargo))/../../.rustup)
endif
endif

# The lucil binary, rebuilt when a file it compiles or compiles in is newer (cargo may leave
# the binary untouched when nothing it links changed: it is touched then).
LUCIL_SRC := Cargo.toml Cargo.lock $(shell find crates spec rules flow/magic flow/klayout flow/netgen -type f -not -name '*~')
$(LUCIL): $(LUCIL_SRC)
	cargo build --release --locked -q
	@touch $@

# The cell registry as make variables: CELLS_ALL, CELLS_<GATE>, PORTS_<cell>, KIT_<cell>,
# EXPECT_<cell>. Made by lucil (make remakes an included makefile first).
$(BUILD)/cells.mk: $(LUCIL)
	@mkdir -p $(BUILD)
	$(LUCIL) cells --make > $@.tmp && mv $@.tmp $@
include $(BUILD)/cells.mk

# Every cell of the registry (GDS, .mag, LEF), the site LEF, and cells.txt (the registry's
# listing, which the block's Tcl reads), made once into one folder that the gates only read.
CELLS_DIR := $(BUILD)/cells
$(CELLS_DIR)/cells.txt: $(LUCIL)
	$(LUCIL) build --out $(CELLS_DIR) --site-lef $(CELLS_DIR)/lucil7t_site.lef

.PHONY: all test lucil cells print-test-targets
lucil: $(LUCIL)
cells: $(CELLS_DIR)/cells.txt

-include flow/*.mk

# The main job: build every cell and grade each lab's reference, printing its scorecard. The
# labs are graded at once, $(JOBS) at a time (each grading runs its tools one after another, in
# a run folder of its own), each scorecard printed whole (-O); any lab below full marks fails it.
GRADE_LABS := $(addprefix grade-,$(CELLS_LAB))
.PHONY: $(GRADE_LABS)
all: cells
	@$(MAKE) --no-print-directory -o $(LUCIL) -o $(BUILD)/cells.mk -o $(CELLS_DIR)/cells.txt -j$(JOBS) -O $(GRADE_LABS)

$(GRADE_LABS): grade-%: cells
	@$(LUCIL) grade $* $(CELLS_DIR)/$*.gds

# The stages of `make test`, each a list of make targets, timed by flow/stage.sh. The gate
# stages are independent: they run at once (make -j$(JOBS)), as do the targets inside each;
# each target writes only under a run folder of its own. The cells are made once before.
STAGES_GATES := views signoff char block
STAGE_views := lef-check kitxor
STAGE_signoff := drc lvs dc extract mag-vs-gds
STAGE_char := sim swing liberty resim vs-kit header-dc
STAGE_block := block-taps block-sta block-drc block-lvs block-stress-taps block-stress-drc block-stress-lvs block-stress-planted
STAGE_main-job := all
STAGE_unmet := unmet
TEST_TARGETS := $(foreach s,$(STAGES_GATES) main-job unmet,$(STAGE_$(s)))

# The stages' sub-makes take lucil, the registry fragment and the cells as made (make -o):
# no worker remakes them while another reads them.
KEEP_BUILT := -o $(LUCIL) -o $(BUILD)/cells.mk -o $(CELLS_DIR)/cells.txt
# The RC-extracted netlists of the char gates are made first (at once, $(JOBS) workers): the
# latches' independent bench (crates/char/tests/latch_independent.rs) reads them there and fails
# without them; the char stage then finds them made.
test: $(LUCIL) cells
	@flow/stage.sh char-netlists $(MAKE) --no-print-directory $(KEEP_BUILT) -j$(JOBS) char-netlists
	@flow/stage.sh rust-tests env LUCIL_EXE=$(LUCIL) LUCIL_CHAR_NETLISTS=$(CHAR_NETLISTS) cargo test --release --workspace --locked
	@flow/stage.sh gates $(MAKE) --no-print-directory $(KEEP_BUILT) -j$(JOBS) -O $(addprefix stage-,$(STAGES_GATES))
	@flow/stage.sh main-job $(MAKE) --no-print-directory $(KEEP_BUILT) $(STAGE_main-job)
	@flow/stage.sh unmet $(MAKE) --no-print-directory $(KEEP_BUILT) $(STAGE_unmet)

stage-%:
	@flow/stage.sh $* $(MAKE) --no-print-directory $(KEEP_BUILT) $(STAGE_$*)

# The targets that `make test` runs (the list of unmet figures accepts `make:NAME` only for these).
print-test-targets:
	@echo $(TEST_TARGETS)

.PHONY: lef-check
lef-check: cells
	$(LUCIL) lef --check views/lef/lucil.lef
	$(LUCIL) lefcheck views/lef/lucil.lef $(CELLS_DIR)
