# Cell sign-off (crates/signoff), included by the top Makefile ($(ROOT), $(BUILD), $(LUCIL)).
#   make drc       Magic drc(full) and the kit's KLayout deck (sky130A_mr.drc, FEOL, BEOL and
#                  OFFGRID on) on inv_x1 between two taps and on the abutment array
#   make lvs       netgen LVS (the kit's sky130A_setup.tcl) of inv_x1 against
#                  labs/inv_x1/inv_x1.spice, by name and through the positional wrapper; and the
#                  stated tests of tap and fill1
#   make extract   Magic extraction of inv_x1 with parasitic capacitance, ports in the interface's
#                  order, loaded in ngspice with the kit's models at both grading corners
#   make mag-vs-gds  Magic reads each cell's .mag and GDS; KLayout XOR of the two GDS it writes
#   make signoff   all of the above
# Outputs under $(BUILD)/signoff/. Every gate ends in a lucil command that exits 1 on a miss
# (or when it cannot judge), and so fails the make.

SIGNOFF := $(BUILD)/signoff
SIGNOFF_CELLS := $(BUILD)/cells
INV_PORTS := A,Y,VPWR,VGND,VPB,VNB

.PHONY: drc drc-between-taps drc-abut lvs lvs-inv_x1 dc-tap dc-fill1 extract mag-vs-gds signoff signoff-arrays

signoff-arrays: cells
	$(LUCIL) array between_taps inv_x1 --out $(SIGNOFF)/arrays
	$(LUCIL) array abut --out $(SIGNOFF)/arrays

drc-between-taps: signoff-arrays
	$(LUCIL) drc both $(SIGNOFF)/arrays/inv_x1_between_taps.gds inv_x1_between_taps --out $(SIGNOFF)/drc/inv_x1_between_taps

drc-abut: signoff-arrays
	$(LUCIL) drc both $(SIGNOFF)/arrays/abut_array.gds abut_array --out $(SIGNOFF)/drc/abut_array

drc: drc-between-taps drc-abut

lvs-inv_x1: cells
	$(LUCIL) lvs $(SIGNOFF_CELLS)/inv_x1.gds $(ROOT)/labs/inv_x1/inv_x1.spice inv_x1 --ports $(INV_PORTS) --out $(SIGNOFF)/lvs/inv_x1

dc-tap: cells
	$(LUCIL) signoff tap $(SIGNOFF_CELLS)/tap.gds --out $(SIGNOFF)/dc/tap

dc-fill1: cells
	$(LUCIL) signoff fill1 $(SIGNOFF_CELLS)/fill1.gds --out $(SIGNOFF)/dc/fill1

lvs: lvs-inv_x1 dc-tap dc-fill1

extract: cells
	$(LUCIL) extract $(SIGNOFF_CELLS)/inv_x1.gds inv_x1 --ports $(INV_PORTS) --out $(SIGNOFF)/extract/inv_x1 --sim-check

mag-vs-gds: cells
	for c in tap inv_x1 fill1; do \
	  $(LUCIL) signoff mag-vs-gds $(SIGNOFF_CELLS)/$$c.mag $(SIGNOFF_CELLS)/$$c.gds $$c --out $(SIGNOFF)/mag_vs_gds/$$c || exit 1; \
	done

signoff: drc lvs extract mag-vs-gds
