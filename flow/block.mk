# The spine block (issue 2, item 7): OpenROAD place and route of flow/block/lucil_block.v on
# lucil7t rows, then its gates. Included by the top Makefile ($(ROOT), $(BUILD), $(LUCIL)).
#   make block        place and route (DEF, ODB, SPEF per RC corner) in $(BLOCK_RUN)
#   make block-taps   tap spacing and row closure on the routed DEF
#   make block-sta    OpenSTA at tt_027C_1v80 and ss_125C_1v60, and the flow's SDC, derates,
#                     limits and corner-RC pairs against spec/lucil-spec.toml
#   make block-drc    the cells' DRC gate on the merged GDS: `lucil drc both` (Magic drc(full)
#                     and the kit's KLayout deck sky130A_mr.drc with FEOL, BEOL and OFFGRID on)
#   make block-lvs    the cells' LVS gate on the merged GDS: `lucil lvs` against the block's
#                     reference netlist (`lucil block netlist` of the Verilog with the lab's
#                     schematic); Magic extracts the block by cell and netgen (the kit's set-up)
#                     matches inv_x1 and then the block, by name and through the positional wrapper
#   make block-check  all of the above
# Each gate ends in a `lucil` command that exits 1 on a miss (or when it cannot judge), and so
# fails the make.

BLOCK_RUN ?= $(BUILD)/block
BLOCK_CELLS ?= $(BUILD)/cells
BLOCK_LIB_DIR ?= $(ROOT)/views/lib
BLOCK_INV_SPICE ?= $(ROOT)/labs/inv_x1/inv_x1.spice
BLOCK_DIR := $(ROOT)/flow/block
BLOCK_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The block's ports in the order of its reference netlist's .subckt line: the Verilog's, then
# the power nets.
BLOCK_PORTS := a,y,VPWR,VGND
BLOCK_ENV := BLOCK_CELLS=$(BLOCK_CELLS) BLOCK_RUN=$(BLOCK_RUN) BLOCK_LIB_DIR=$(BLOCK_LIB_DIR)

.PHONY: block block-gds block-taps block-sta block-drc block-lvs block-check

block: cells
	rm -rf $(BLOCK_RUN) && mkdir -p $(BLOCK_RUN)
	$(BLOCK_ENV) openroad -exit -no_init -threads 2 $(BLOCK_DIR)/pnr.tcl > $(BLOCK_RUN)/pnr.log 2>&1 \
	  || { tail -n 30 $(BLOCK_RUN)/pnr.log; exit 1; }
	grep -q '^pnr.tcl: done' $(BLOCK_RUN)/pnr.log
	grep -E 'TAP-0005|DRT-0199|PSM-0040|^pnr.tcl' $(BLOCK_RUN)/pnr.log

block-taps: block
	set -o pipefail; $(LUCIL) block taps $(BLOCK_RUN)/lucil_block.def --cells $(BLOCK_CELLS) \
	  --project $(ROOT)/spec/lucil-project.toml | tee $(BLOCK_RUN)/taps.rpt

block-sta: block
	set -o pipefail; $(LUCIL) block constraints --sta-tcl $(BLOCK_DIR)/sta.tcl \
	  --spec $(ROOT)/spec/lucil-spec.toml | tee $(BLOCK_RUN)/constraints.rpt
	rm -f $(BLOCK_RUN)/sta.rpt
	$(BLOCK_ENV) sta -no_init -exit $(BLOCK_DIR)/sta.tcl > $(BLOCK_RUN)/sta.log 2>&1 \
	  || { tail -n 30 $(BLOCK_RUN)/sta.log; exit 1; }
	set -o pipefail; $(LUCIL) block sta $(BLOCK_RUN)/sta.rpt --spec $(ROOT)/spec/lucil-spec.toml \
	  | tee $(BLOCK_RUN)/sta_summary.rpt

block-gds: block
	rm -f $(BLOCK_RUN)/lucil_block.gds
	$(BLOCK_ENV) $(BLOCK_MAGIC) $(BLOCK_DIR)/merge.tcl < /dev/null > $(BLOCK_RUN)/merge.log 2>&1
	grep -q '^merge.tcl: wrote' $(BLOCK_RUN)/merge.log || { tail -n 30 $(BLOCK_RUN)/merge.log; exit 1; }

block-drc: block-gds
	rm -rf $(BLOCK_RUN)/drc
	set -o pipefail; $(LUCIL) drc both $(BLOCK_RUN)/lucil_block.gds lucil_block --out $(BLOCK_RUN)/drc \
	  | tee $(BLOCK_RUN)/drc.rpt

block-lvs: block-gds
	rm -rf $(BLOCK_RUN)/lvs $(BLOCK_RUN)/lucil_block_ref.spice
	$(LUCIL) block netlist $(BLOCK_DIR)/lucil_block.v --cell-spice $(BLOCK_INV_SPICE) \
	  --out $(BLOCK_RUN)/lucil_block_ref.spice
	set -o pipefail; $(LUCIL) lvs $(BLOCK_RUN)/lucil_block.gds $(BLOCK_RUN)/lucil_block_ref.spice lucil_block \
	  --ports $(BLOCK_PORTS) --out $(BLOCK_RUN)/lvs | tee $(BLOCK_RUN)/lvs.rpt

block-check: block-taps block-sta block-drc block-lvs
