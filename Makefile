# Lucil: the Makefile that drives the tools. `make all` is the main job, `make test` the tests.
# Each part keeps its targets in a fragment of its own under flow/.
SHELL := /bin/bash
.DEFAULT_GOAL := all
ROOT := $(abspath .)
BUILD ?= $(ROOT)/build
LUCIL := $(ROOT)/target/release/lucil
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
export PDK := sky130A

.PHONY: all test lucil cells
lucil:
	cargo build --release --locked -q

cells: lucil
	$(LUCIL) build --out $(BUILD)/cells --site-lef $(BUILD)/cells/lucil7t_site.lef

-include flow/*.mk

# The main job: build the spine's cells and grade the inv_x1 reference, printing its scorecard.
all: cells
	$(LUCIL) grade inv_x1 $(BUILD)/cells/inv_x1.gds

# The tests, stage by stage with their wall times: every Rust test (the tool-running gates and
# the planted faults among them), then the make gates of each part, the main job, and last the
# list of unmet figures.
test: lucil
	@flow/stage.sh rust-tests env LUCIL_EXE=$(LUCIL) cargo test --release --workspace --locked
	@flow/stage.sh views $(MAKE) --no-print-directory lef-check kitxor
	@flow/stage.sh signoff $(MAKE) --no-print-directory signoff
	@flow/stage.sh char $(MAKE) --no-print-directory sim liberty resim vs-kit
	@flow/stage.sh block $(MAKE) --no-print-directory block-check
	@flow/stage.sh main-job $(MAKE) --no-print-directory all
	@flow/stage.sh unmet $(LUCIL) unmet

.PHONY: lef-check
lef-check: cells
	$(LUCIL) lef --check views/lef/lucil.lef
	$(LUCIL) lefcheck views/lef/lucil.lef $(BUILD)/cells
