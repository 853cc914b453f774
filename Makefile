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

# The tests: every Rust test (the tool-running gates among them), then the make gates, then the
# list of unmet figures. Each gate target lives in its flow/*.mk fragment.
TEST_GATES ?= kitxor lef-check
test: lucil
	LUCIL_EXE=$(LUCIL) cargo test --release --workspace --locked -- --test-threads=4
	$(MAKE) $(TEST_GATES)
	$(LUCIL) unmet

.PHONY: lef-check
lef-check: cells
	$(LUCIL) lef --check views/lef/lucil.lef
	$(LUCIL) lefcheck views/lef/lucil.lef $(BUILD)/cells
