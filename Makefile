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
