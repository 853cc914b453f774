# Characterisation and views (crates/char): the functional check on the extracted netlist, the
# Liberty views and their checks, one arc re-simulated by fixed decks (kept as text, not generated), and inv_x1 beside
# the kit's sky130_fd_sc_hd__inv_1. Each target fails the make on a miss.
#
#   make sim      ngspice on the extracted inv_x1 at tt_027C_1v80 and ss_125C_1v60 against
#                 labs/inv_x1/inv_x1.v; report in $(CHAR_REPORTS)/inv_x1_sim.md
#   make liberty  regenerate both corners' Liberty into $(CHAR)/lib, compare each figure with
#                 views/lib (1 % or 0.5 ps), check the Verilog model's delays against views/lib,
#                 and check that a copy with a Liberty delay halved is caught
#   make resim    tests/cases/char/inv_x1_resim_*.sp against views/lib (5 % or 2 ps)
#   make vs-kit   inv_x1 and the kit's inv_1 in one bench; report in $(CHAR_REPORTS)/inv_x1_vs_kit.md
#   make char-update   write the regenerated Liberty into views/lib, the Verilog model into
#                 labs/inv_x1/inv_x1.v and both reports into reports/ (for a commit)
#
# Every lucil command that runs ngspice takes a lock, so that at most one of them (and so at
# most three single-threaded ngspice processes) runs at a time, also under make -j.

CHAR := $(BUILD)/char
CHAR_REPORTS ?= $(CHAR)
CHAR_PORTS := A,Y,VPWR,VGND,VPB,VNB
CHAR_NETLIST := $(CHAR)/extract/inv_x1.spice
CHAR_KIT_CELL := sky130_fd_sc_hd__inv_1
CHAR_KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
CHAR_CORNERS := tt_027C_1v80 ss_125C_1v60
CHAR_LIBS := $(foreach c,$(CHAR_CORNERS),views/lib/lucil_$(c).lib)
CHAR_RUN = cd $(ROOT) && flock $(CHAR)/ngspice.lock

.PHONY: sim liberty resim vs-kit char-netlist char-kit-netlist char-update

char-netlist: cells
	mkdir -p $(CHAR)
	cd $(ROOT) && $(LUCIL) extract $(BUILD)/cells/inv_x1.gds inv_x1 --out $(CHAR)/extract --ports $(CHAR_PORTS)
	cd $(ROOT) && $(LUCIL) char bins $(CHAR_NETLIST)

sim: char-netlist
	$(CHAR_RUN) $(LUCIL) char sim inv_x1 $(CHAR_NETLIST) --verilog labs/inv_x1/inv_x1.v \
	  --report $(CHAR_REPORTS)/inv_x1_sim.md --run-dir $(CHAR)/runs

liberty: char-netlist
	$(CHAR_RUN) $(LUCIL) liberty --netlist $(CHAR_NETLIST) --out $(CHAR)/lib --run-dir $(CHAR)/runs
	cd $(ROOT) && $(LUCIL) libcheck --dirs views/lib $(CHAR)/lib
	cd $(ROOT) && $(LUCIL) libcheck --verilog labs/inv_x1/inv_x1.v --cell inv_x1 $(CHAR_LIBS)
	@# The damaged copy: patches/char-liberty-halved.patch halves one delay of a copy of the
	@# committed tt Liberty; libcheck against the regenerated one must name that delay.
	rm -rf $(CHAR)/damaged && mkdir -p $(CHAR)/damaged/views/lib
	cp views/lib/lucil_tt_027C_1v80.lib $(CHAR)/damaged/views/lib/
	patch -s -p1 -d $(CHAR)/damaged < patches/char-liberty-halved.patch
	cd $(ROOT) && { $(LUCIL) libcheck $(CHAR)/damaged/views/lib/lucil_tt_027C_1v80.lib \
	  $(CHAR)/lib/lucil_tt_027C_1v80.lib > $(CHAR)/damaged/libcheck.txt; test $$? -eq 1; } \
	  && grep -q 'MISS .*cell_rise.*values' $(CHAR)/damaged/libcheck.txt \
	  && echo "liberty: the halved delay is caught:" && grep MISS $(CHAR)/damaged/libcheck.txt

resim: char-netlist
	$(CHAR_RUN) $(LUCIL) resim --netlist $(CHAR_NETLIST) --lib-dir views/lib --decks tests/cases/char \
	  --run-dir $(CHAR)/runs

char-kit-netlist: lucil
	mkdir -p $(CHAR)
	cd $(ROOT) && $(LUCIL) extract $(CHAR_KIT_GDS) $(CHAR_KIT_CELL) --out $(CHAR)/kit --ports $(CHAR_PORTS)

vs-kit: char-netlist char-kit-netlist
	$(CHAR_RUN) $(LUCIL) vs-kit --lucil $(CHAR_NETLIST) --kit $(CHAR)/kit/$(CHAR_KIT_CELL).spice \
	  --report $(CHAR_REPORTS)/inv_x1_vs_kit.md --run-dir $(CHAR)/runs

char-update: char-netlist char-kit-netlist
	$(CHAR_RUN) $(LUCIL) liberty --netlist $(CHAR_NETLIST) --out views/lib --run-dir $(CHAR)/runs
	cd $(ROOT) && $(LUCIL) verilog --cell inv_x1 --out labs/inv_x1/inv_x1.v $(CHAR_LIBS)
	$(MAKE) sim vs-kit CHAR_REPORTS=$(ROOT)/reports
