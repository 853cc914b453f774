# The block: OpenROAD place and route of flow/block/lucil_block.v on lucil7t rows with the
# registry's cells of CELLS_BLOCK (the block's Tcl reads them from $(CELLS_DIR)/cells.txt), then its
# gates. Included by the top Makefile ($(ROOT), $(BUILD), $(LUCIL)). Each step writes under a
# folder of its own in $(BLOCK_RUN):
#   make block        place and route (DEF, ODB, SPEF per RC corner) in $(BLOCK_RUN)/pnr
#   make block-taps   tap spacing and row closure on the routed DEF ($(BLOCK_RUN)/taps)
#   make block-sta    OpenSTA at every corner of the specification ($(BLOCK_RUN)/sta): setup and
#                     hold at tt_027C_1v80 (nom RC) and ss_125C_1v60 (max), hold at ff_n40C_1v95
#                     (min), each with its corner's Liberty, every instance linked to a Liberty
#                     cell (no black box), the worst path to every endpoint judged; each latch of
#                     the Verilog must have its data pin's setup and hold checks (and a reset's
#                     recovery and removal) in the report at those corners (`lucil block sta
#                     --verilog`); and the flow's SDC (its real clock on the block's clock port,
#                     the port of the latches' gates), derates, limits and corner-RC pairs
#                     against spec/lucil-spec.toml
# The corners come from the specification through the listing $(BLOCK_CORNERS) that `lucil block
# corners` writes; the block's Tcl reads it (flow/block/corners.tcl).
#   make block-gds    the routed DEF merged with the cells' GDS in Magic ($(BLOCK_RUN)/merge),
#                     the cells as drawn (flow/block/merge.tcl), then `lucil block merged`: every
#                     cell of the merged GDS equal to its own GDS, and nothing in the top cell
#                     off the routing stack (no implant, well or diffusion made by the merge)
#   make block-drc    the cells' DRC gate on the merged GDS: `lucil drc both` (Magic drc(full)
#                     and the kit's KLayout deck sky130A_mr.drc with FEOL, BEOL and OFFGRID on)
#   make block-lvs    the cells' LVS gate on the merged GDS: `lucil lvs` against the block's
#                     reference netlist (`lucil block netlist` of the Verilog with the labs'
#                     schematics of the block's cells that have one; a cell the netlist uses
#                     without one stops it, a constant input becoming the registry's tie cell;
#                     a header's code other than the stated one, or a starved supply that is
#                     not a net of its own from a header to starved-supply pins, stops it too);
#                     Magic extracts the block by cell and netgen (Lucil's set-up, as `make lvs`:
#                     the kit's with each finger compared as a device) matches each
#                     cell and then the block, by name and through the positional wrapper
#   make block-check  all of the above
# The dense block lucil_stress (flow/block/lucil_stress.v, lucil_stress.floorplan.tcl: 20 rows,
# alternate rows mirrored, about 87 % of the core's sites in logic and taps, taps at different x
# in neighbouring rows, every block cell, the latches among them) goes through the same place and
# route, tap check, merge and check, DRC (both decks) and LVS, under $(STRESS_RUN); each step
# prints its wall time:
#   make block-stress, block-stress-taps, block-stress-gds, block-stress-drc, block-stress-lvs
#   make block-stress-planted  patches/block-merge-readonly-false.patch applied to a copy of
#                     merge.tcl (the merge that let Magic regenerate the cells' layers and paint
#                     implants into the top cell): the merged check and the kit's KLayout deck
#                     must each fail on that copy's GDS of lucil_stress
#   make block-stress-check  all of the lucil_stress steps
# Each gate ends in a `lucil` command that exits 1 on a miss (or when it cannot judge), and so
# fails the make.

BLOCK_RUN ?= $(BUILD)/block
# The tools' safety stop (as lucil's, crates/signoff/src/tools.rs): a run past it is killed and fails.
BLOCK_TIMEOUT := timeout 900
BLOCK_LIB_DIR ?= $(ROOT)/views/lib
BLOCK_DIR := $(ROOT)/flow/block
BLOCK_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The block's ports in the order of its reference netlist's .subckt line: the Verilog's, then
# the power nets.
BLOCK_PORTS := a,y,hi,lo,sa,sy,clk,d,rn,q,qr,VPWR,VGND
BLOCK_PNR := $(BLOCK_RUN)/pnr
BLOCK_GDS := $(BLOCK_RUN)/merge/lucil_block.gds
BLOCK_CORNERS := $(BLOCK_RUN)/corners.txt

.PHONY: block block-gds block-taps block-sta block-drc block-lvs block-check
.PHONY: block-stress block-stress-gds block-stress-taps block-stress-drc block-stress-lvs block-stress-planted block-stress-check

$(BLOCK_CORNERS): $(LUCIL)
	@mkdir -p $(BLOCK_RUN)
	$(LUCIL) block corners --spec $(ROOT)/spec/lucil-spec.toml > $@.tmp && mv $@.tmp $@

block: cells $(BLOCK_CORNERS)
	rm -rf $(BLOCK_PNR) && mkdir -p $(BLOCK_PNR)
	BLOCK_DESIGN=lucil_block BLOCK_CELLS=$(CELLS_DIR) BLOCK_CORNERS=$(BLOCK_CORNERS) BLOCK_LIB_DIR=$(BLOCK_LIB_DIR) BLOCK_OUT=$(BLOCK_PNR) $(BLOCK_TIMEOUT) openroad -exit -no_init -threads $(JOBS) $(BLOCK_DIR)/pnr.tcl \
	  > $(BLOCK_PNR)/pnr.log 2>&1 || { tail -n 30 $(BLOCK_PNR)/pnr.log; exit 1; }
	grep -q '^pnr.tcl: done' $(BLOCK_PNR)/pnr.log
	grep -E 'IFP-0030|TAP-0005|DRT-0199|PSM-0040|^pnr.tcl' $(BLOCK_PNR)/pnr.log

# Inventory ids this target proves (spec/inventory-status.toml): template.tap_spacing, block.m1.
block-taps: block
	rm -rf $(BLOCK_RUN)/taps && mkdir -p $(BLOCK_RUN)/taps
	set -o pipefail; $(LUCIL) block taps $(BLOCK_PNR)/lucil_block.def --cells $(CELLS_DIR) \
	  --project $(ROOT)/spec/lucil-project.toml | tee $(BLOCK_RUN)/taps/taps.rpt

# Inventory ids this target proves (spec/inventory-status.toml): block.m1, block.hold_ff.
block-sta: block
	rm -rf $(BLOCK_RUN)/sta && mkdir -p $(BLOCK_RUN)/sta
	set -o pipefail; $(LUCIL) block constraints --sta-tcl $(BLOCK_DIR)/sta.tcl --corners $(BLOCK_CORNERS) \
	  --verilog $(BLOCK_DIR)/lucil_block.v --spec $(ROOT)/spec/lucil-spec.toml | tee $(BLOCK_RUN)/sta/constraints.rpt
	BLOCK_CORNERS=$(BLOCK_CORNERS) BLOCK_LIB_DIR=$(BLOCK_LIB_DIR) BLOCK_PNR=$(BLOCK_PNR) BLOCK_OUT=$(BLOCK_RUN)/sta \
	  $(BLOCK_TIMEOUT) sta -no_init -exit $(BLOCK_DIR)/sta.tcl > $(BLOCK_RUN)/sta/sta.log 2>&1 \
	  || { tail -n 30 $(BLOCK_RUN)/sta/sta.log; exit 1; }
	set -o pipefail; $(LUCIL) block sta $(BLOCK_RUN)/sta/sta.rpt --verilog $(BLOCK_DIR)/lucil_block.v --spec $(ROOT)/spec/lucil-spec.toml \
	  | tee $(BLOCK_RUN)/sta/sta_summary.rpt

block-gds: block
	rm -rf $(BLOCK_RUN)/merge && mkdir -p $(BLOCK_RUN)/merge
	BLOCK_DESIGN=lucil_block BLOCK_CELLS=$(CELLS_DIR) BLOCK_PNR=$(BLOCK_PNR) BLOCK_OUT=$(BLOCK_RUN)/merge \
	  $(BLOCK_TIMEOUT) $(BLOCK_MAGIC) $(BLOCK_DIR)/merge.tcl < /dev/null > $(BLOCK_RUN)/merge/merge.log 2>&1
	grep -q '^merge.tcl: wrote' $(BLOCK_RUN)/merge/merge.log || { tail -n 30 $(BLOCK_RUN)/merge/merge.log; exit 1; }
	set -o pipefail; $(LUCIL) block merged $(BLOCK_GDS) --top lucil_block --cells $(CELLS_DIR) \
	  | tee $(BLOCK_RUN)/merge/merged.rpt | grep -v '^cell '

# Inventory ids this target proves (spec/inventory-status.toml): template.site_tracks, block.m1.
block-drc: block-gds
	rm -rf $(BLOCK_RUN)/drc
	set -o pipefail; $(LUCIL) drc both $(BLOCK_GDS) lucil_block --out $(BLOCK_RUN)/drc \
	  | tee $(BLOCK_RUN)/drc.rpt

# Inventory ids this target proves (spec/inventory-status.toml): block.m1.
block-lvs: block-gds
	rm -rf $(BLOCK_RUN)/lvs && mkdir -p $(BLOCK_RUN)/lvs
	$(LUCIL) block netlist $(BLOCK_DIR)/lucil_block.v \
	  $(foreach c,$(CELLS_BLOCK),$(addprefix --cell-spice ,$(wildcard $(ROOT)/labs/$(c)/$(c).spice))) \
	  --out $(BLOCK_RUN)/lvs/lucil_block_ref.spice
	set -o pipefail; $(LUCIL) lvs $(BLOCK_GDS) $(BLOCK_RUN)/lvs/lucil_block_ref.spice lucil_block \
	  --ports $(BLOCK_PORTS) --out $(BLOCK_RUN)/lvs/run | tee $(BLOCK_RUN)/lvs/lvs.rpt

block-check: block-taps block-sta block-drc block-lvs

# ---- lucil_stress: the dense block of the merged-DRC gate. Each recipe prints its wall time.
STRESS_RUN := $(BLOCK_RUN)/stress
STRESS_PNR := $(STRESS_RUN)/pnr
STRESS_GDS := $(STRESS_RUN)/merge/lucil_stress.gds
# Seconds since the shell variable t0 was set from EPOCHREALTIME, to a tenth.
STRESS_ELAPSED = awk -v a=$$t0 -v b=$$EPOCHREALTIME 'BEGIN { printf "%.1f", b - a }'
# Runs the merge script $(1) on lucil_stress into the folder $(2), which it empties first.
STRESS_MERGE = rm -rf $(2) && mkdir -p $(2) && BLOCK_DESIGN=lucil_stress BLOCK_CELLS=$(CELLS_DIR) BLOCK_PNR=$(STRESS_PNR) \
  BLOCK_OUT=$(2) $(BLOCK_TIMEOUT) $(BLOCK_MAGIC) $(1) < /dev/null > $(2)/merge.log 2>&1 \
  && grep -q '^merge.tcl: wrote' $(2)/merge.log || { tail -n 30 $(2)/merge.log; exit 1; }

block-stress: cells $(BLOCK_CORNERS)
	rm -rf $(STRESS_PNR) && mkdir -p $(STRESS_PNR)
	t0=$$EPOCHREALTIME; BLOCK_DESIGN=lucil_stress BLOCK_CELLS=$(CELLS_DIR) BLOCK_CORNERS=$(BLOCK_CORNERS) BLOCK_LIB_DIR=$(BLOCK_LIB_DIR) \
	  BLOCK_OUT=$(STRESS_PNR) $(BLOCK_TIMEOUT) openroad -exit -no_init -threads $(JOBS) $(BLOCK_DIR)/pnr.tcl \
	  > $(STRESS_PNR)/pnr.log 2>&1 || { tail -n 30 $(STRESS_PNR)/pnr.log; exit 1; }; \
	  echo "block-stress: place and route in $$($(STRESS_ELAPSED)) s"
	grep -q '^pnr.tcl: done' $(STRESS_PNR)/pnr.log
	grep -E 'IFP-0104|IFP-0030|TAP-0005|DRT-0199|PSM-0040|^pnr.tcl' $(STRESS_PNR)/pnr.log

# Inventory ids this target proves (spec/inventory-status.toml): template.tap_spacing.
block-stress-taps: block-stress
	rm -rf $(STRESS_RUN)/taps && mkdir -p $(STRESS_RUN)/taps
	set -o pipefail; $(LUCIL) block taps $(STRESS_PNR)/lucil_stress.def --cells $(CELLS_DIR) \
	  --project $(ROOT)/spec/lucil-project.toml | tee $(STRESS_RUN)/taps/taps.rpt

block-stress-gds: block-stress
	t0=$$EPOCHREALTIME; $(call STRESS_MERGE,$(BLOCK_DIR)/merge.tcl,$(STRESS_RUN)/merge); \
	  echo "block-stress-gds: merged in $$($(STRESS_ELAPSED)) s"
	set -o pipefail; $(LUCIL) block merged $(STRESS_GDS) --top lucil_stress --cells $(CELLS_DIR) \
	  | tee $(STRESS_RUN)/merge/merged.rpt | grep -v '^cell '

# Inventory ids this target proves (spec/inventory-status.toml): block.m1.
block-stress-drc: block-stress-gds
	rm -rf $(STRESS_RUN)/drc
	set -o pipefail; t0=$$EPOCHREALTIME; $(LUCIL) drc both $(STRESS_GDS) lucil_stress --out $(STRESS_RUN)/drc \
	  | tee $(STRESS_RUN)/drc.rpt && echo "block-stress-drc: both decks in $$($(STRESS_ELAPSED)) s"

# Inventory ids this target proves (spec/inventory-status.toml): block.m1.
block-stress-lvs: block-stress-gds
	rm -rf $(STRESS_RUN)/lvs && mkdir -p $(STRESS_RUN)/lvs
	$(LUCIL) block netlist $(BLOCK_DIR)/lucil_stress.v \
	  $(foreach c,$(CELLS_BLOCK),$(addprefix --cell-spice ,$(wildcard $(ROOT)/labs/$(c)/$(c).spice))) \
	  --out $(STRESS_RUN)/lvs/lucil_stress_ref.spice
	@# The ports in the order of the reference's .subckt line (the Verilog's, then VPWR, VGND).
	set -o pipefail; t0=$$EPOCHREALTIME; ports=$$(sed -n 's/^\.subckt lucil_stress //p' $(STRESS_RUN)/lvs/lucil_stress_ref.spice | tr ' ' ','); \
	  test -n "$$ports" && $(LUCIL) lvs $(STRESS_GDS) $(STRESS_RUN)/lvs/lucil_stress_ref.spice lucil_stress \
	  --ports $$ports --out $(STRESS_RUN)/lvs/run | tee $(STRESS_RUN)/lvs/lvs.rpt \
	  && echo "block-stress-lvs: in $$($(STRESS_ELAPSED)) s"

# The planted merge: a copy of merge.tcl (with cells.tcl, which it sources from its own folder)
# patched back to `gds readonly false` with Magic's hierarchical processing on. Both checks must
# fail on its GDS: `lucil block merged` (cells not as drawn, implants in the top cell) and the
# kit's KLayout deck (implant rules; the run named in reports/block.md found nsdm.2 and psdm.2).
# Inventory ids this target proves (spec/inventory-status.toml): block.m1.
block-stress-planted: block-stress
	rm -rf $(STRESS_RUN)/planted && mkdir -p $(STRESS_RUN)/planted/flow/block
	echo $$EPOCHREALTIME > $(STRESS_RUN)/planted/t0
	cp $(BLOCK_DIR)/merge.tcl $(BLOCK_DIR)/cells.tcl $(STRESS_RUN)/planted/flow/block/
	patch -s -p1 -d $(STRESS_RUN)/planted < $(ROOT)/patches/block-merge-readonly-false.patch
	$(call STRESS_MERGE,$(STRESS_RUN)/planted/flow/block/merge.tcl,$(STRESS_RUN)/planted/merge)
	{ $(LUCIL) block merged $(STRESS_RUN)/planted/merge/lucil_stress.gds --top lucil_stress --cells $(CELLS_DIR) \
	  > $(STRESS_RUN)/planted/merged.rpt; test $$? -eq 1; } \
	  && grep -E '^FAULT top lucil_stress: .* on (nsdm|psdm) ' $(STRESS_RUN)/planted/merged.rpt \
	  && grep -q '^FAULT cell .*: not as drawn' $(STRESS_RUN)/planted/merged.rpt
	{ $(LUCIL) drc klayout $(STRESS_RUN)/planted/merge/lucil_stress.gds lucil_stress --out $(STRESS_RUN)/planted/drc \
	  > $(STRESS_RUN)/planted/drc.rpt; test $$? -eq 1; } \
	  && grep -E '^rule (nsdm|psdm)\.' $(STRESS_RUN)/planted/drc/lucil_stress.klayout_drc.txt \
	  && t0=$$(cat $(STRESS_RUN)/planted/t0) \
	  && echo "block-stress-planted: the merge with readonly false is caught by both checks, in $$($(STRESS_ELAPSED)) s"

block-stress-check: block-stress-taps block-stress-drc block-stress-lvs block-stress-planted
