# Characterisation and views (crates/char), over the registry's cells ($(BUILD)/cells.mk): the
# functional check on the extracted netlists, the Liberty views and their checks, one arc a cell
# re-simulated by fixed decks (kept as text, not generated), and each cell beside its kit
# counterpart. Each target fails the make on a miss. Every netlist these gates read is an RC
# extraction (`lucil extract --rc`: Magic's extresist on the capacitance extraction, settings in
# flow/magic/extract.tcl), the kit's counterparts extracted the same way; each lucil command
# refuses a capacitance-only netlist.
#
#   make sim      ngspice on each extracted cell of CELLS_SIM at tt_027C_1v80 and ss_125C_1v60
#                 against its Verilog model (CHAR_MODEL: labs/CELL/CELL.v for a lab,
#                 views/verilog/CELL.v for another cell); report $(CHAR_REPORTS)/CELL_sim.md
#                 A latch (CELLS_LATCH: its model is a latch model, written from its Liberty latch
#                 group) walks a fixed sequence instead: transparent both ways, closing with each
#                 value, holding each value while D toggles, and for a reset, the reset and its
#                 release while transparent and while holding (crates/char/src/latchsim.rs)
#                 A current-starved stage (CELLS_STARVED) is fed by the RC-extracted header
#                 ($(CHAR_NETLISTS)/<CELL_HEADER>.spice, `--header`) at [header] stage_code
#   make swing    each starved stage's stated swing (spec/lucil-project.toml, [stage]) at tt_027C_1v80
#                 and ss_125C_1v60 with the RC-extracted header at stage_code feeding VSTARVE;
#                 reports $(CHAR_REPORTS)/CELL_swing_CORNER.md
#   make liberty  regenerate the Liberty of every cell at every corner of the specification
#                 (CORNERS_LIBERTY: tt_027C_1v80, ss_125C_1v60, and ff_n40C_1v95 for hold) into
#                 $(CHAR)/liberty/lib, compare each figure with views/lib (1 % or 0.5 ps), check
#                 each Liberty cell's Verilog model (its delays, or a tie cell's constant) against
#                 views/lib at every corner (the header, with no function, has a hand-written model:
#                 its ports only; a missing model fails), and check that a copy with a Liberty delay halved is
#                 caught. The latches of CELLS_LATCH get their delay arcs, input capacitances,
#                 leakage states and timing checks (setup and hold of D, recovery and removal of a
#                 reset, found by bisection under the criterion of spec/lucil-project.toml,
#                 [latch_search]) from ngspice in pipe mode, one process a worker, workers as many
#                 as the cores (crates/char/src/seq.rs); `lucil liberty` prints what they took.
#                 Their cost, measured with `taskset -c 0,1 cargo run --release -p lucil-char
#                 --example latch_schematics -- OUT --netlists DIR` on the three latches' RC
#                 extractions (main's latch generator, `lucil build`, `lucil extract --rc`) on
#                 2026-12-18, other sessions' runs sharing the machine: the three latches at the
#                 three corners, 12689 transients (2321644 time points) in 12 ngspice processes,
#                 5.4 min wall on 2 cores (504 s user, 59 s system)
#   make resim    tests/cases/char/CELL_resim_*.sp of each cell of CELLS_RESIM against views/lib
#                 (5 % or 2 ps); each such cell has a deck at every corner of CORNERS_LIBERTY
#   make vs-kit   every cell of CELLS_VS_KIT beside its kit counterpart (KIT_<cell>), one bench, one
#                 run; report $(CHAR_REPORTS)/vs_kit.md; its verdicts on the targets of section 10
#                 must equal those of the committed reports/vs_kit.md, and those must agree with
#                 spec/inventory-status.toml
#   make rc-effect  each Liberty cell's capacitance-only and RC netlists (and the RC one with its
#                 resistors shorted) in one bench: what the resistance adds to delay and
#                 transition; report $(CHAR_REPORTS)/rc_effect.md (a report, judged against no limit)
#   make header-dc  the header's DC test (`lucil char header-dc`) on the RC-extracted header of
#                 CELLS_HEADER_DC at each lab corner (CORNERS_LAB): the current out of VSTARVE,
#                 held at [header_dc] output_fraction of the supply, for every code; reports
#                 $(CHAR_REPORTS)/header_dc_<corner>.md, each compared with the committed
#                 reports/header_dc_<corner>.md (1 % or [header_dc] regenerated_floor_pa)
#   make char-update   write the regenerated Liberty into views/lib, the Verilog models into
#                 their CHAR_MODEL files and the reports into reports/ (for a commit)
#
# Each target runs its ngspice decks in a run folder of its own ($(CHAR)/<target>). Every lucil
# command that runs ngspice takes one lock, so that one of them (with its ngspice processes,
# one thread each) runs at a time, also under make -j.

CHAR := $(BUILD)/char
CHAR_REPORTS ?= $(CHAR)
CHAR_NETLISTS := $(CHAR)/extract
CHAR_NETLISTS_C := $(CHAR)/extract-c
CHAR_KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
# The Liberty views' corners, from the specification ($(BUILD)/cells.mk).
CHAR_CORNERS := $(CORNERS_LIBERTY)
CHAR_LIBS := $(foreach c,$(CHAR_CORNERS),views/lib/lucil_$(c).lib)
CHAR_CELLS := $(sort $(CELLS_SIM) $(CELLS_LIBERTY) $(CELLS_RESIM) $(CELLS_VS_KIT))
CHAR_RUN = cd $(ROOT) && flock $(CHAR)/ngspice.lock
# A cell's Verilog model (written from the Liberty by `lucil verilog`): a lab's in its folder,
# any other cell's in views/verilog.
CHAR_MODEL = $(if $(filter $(1),$(CELLS_LAB)),labs/$(1)/$(1).v,views/verilog/$(1).v)
# CELL:MODEL of every cell of the Liberty views (each model checked against the Liberty by
# `libcheck --verilog`: delays, or a tie cell's constant, or the header's ports only).
CHAR_MODELS := $(foreach c,$(CELLS_LIBERTY),$(c):$(call CHAR_MODEL,$(c)))
# The models written from the Liberty by `lucil verilog`: every one but the header's, whose
# output has no function (its model is hand-written in its lab: labs/header/header.v).
CHAR_MODELS_WRITTEN := $(foreach c,$(filter-out $(CELL_HEADER),$(CELLS_LIBERTY)),$(c):$(call CHAR_MODEL,$(c)))

.PHONY: sim swing liberty resim vs-kit vs-kit-latch rc-effect char-netlists char-update header-dc
.PHONY: $(addprefix sim-,$(CELLS_SIM)) $(addprefix swing-,$(CELLS_STARVED))
.SECONDARY:

# The RC-extracted netlists (resistance and capacitance) of the characterised cells, each checked
# against the kit's model bins at tt, ss and ff. A cell without devices (tap, fillers: in the kit
# comparison for its area and device count) has no net to split: its netlist is the capacitance
# extraction, and no char gate simulates it.
CHAR_RC_CELLS := $(sort $(CELLS_SIM) $(CELLS_LIBERTY) $(CELLS_HEADER_DC) $(CELL_HEADER))
$(CHAR_NETLISTS)/%.spice: $(CELLS_DIR)/cells.txt
	cd $(ROOT) && $(LUCIL) extract $(CELLS_DIR)/$*.gds $* $(if $(filter $*,$(CHAR_RC_CELLS)),--rc) --out $(CHAR_NETLISTS)/$*.run --ports $(PORTS_$*)
	cd $(ROOT) && $(LUCIL) char bins $(CHAR_NETLISTS)/$*.run/$*.spice
	cp $(CHAR_NETLISTS)/$*.run/$*.spice $@

# The capacitance-only netlists, for the comparison of `make rc-effect` only.
$(CHAR_NETLISTS_C)/%.spice: $(CELLS_DIR)/cells.txt
	cd $(ROOT) && $(LUCIL) extract $(CELLS_DIR)/$*.gds $* --out $(CHAR_NETLISTS_C)/$*.run --ports $(PORTS_$*)
	cp $(CHAR_NETLISTS_C)/$*.run/$*.spice $@

char-netlists: $(foreach c,$(CHAR_CELLS) $(CELL_HEADER),$(CHAR_NETLISTS)/$(c).spice)

# The header that feeds a starved stage's VSTARVE in every char gate: its RC extraction.
CHAR_HEADER := $(CHAR_NETLISTS)/$(CELL_HEADER).spice
CHAR_FEED = $(if $(filter $(1),$(CELLS_STARVED)),--header $(CHAR_HEADER))

$(addprefix sim-,$(CELLS_SIM)): sim-%: $(CHAR_NETLISTS)/%.spice $(if $(CELLS_STARVED),$(CHAR_HEADER))
	mkdir -p $(CHAR)/sim/$* $(CHAR_REPORTS)
	$(CHAR_RUN) $(LUCIL) char sim $* $(CHAR_NETLISTS)/$*.spice --verilog $(call CHAR_MODEL,$*) $(call CHAR_FEED,$*) \
	  --report $(CHAR_REPORTS)/$*_sim.md --run-dir $(CHAR)/sim/$*

sim: $(addprefix sim-,$(CELLS_SIM))

# The stated swing of each starved stage at the lab corners, fed by the RC-extracted header.
$(addprefix swing-,$(CELLS_STARVED)): swing-%: $(CHAR_NETLISTS)/%.spice $(CHAR_HEADER)
	mkdir -p $(CHAR)/swing/$* $(CHAR_REPORTS)
	for c in $(CORNERS_LAB); do \
	  $(CHAR_RUN) $(LUCIL) char swing $* $(CHAR_NETLISTS)/$*.spice --corner $$c --header $(CHAR_HEADER) \
	    --report $(CHAR_REPORTS)/$*_swing_$$c.md --run-dir $(CHAR)/swing/$* || exit 1; done

swing: $(addprefix swing-,$(CELLS_STARVED))

# The Liberty of every corner regenerated against views/lib, and a copy with a delay halved
# that libcheck must catch.
# Inventory ids this target proves (spec/inventory-status.toml): view.liberty_ff, fault.liberty_halved, view.setup_hold_arcs.
liberty: char-netlists
	rm -rf $(CHAR)/liberty && mkdir -p $(CHAR)/liberty
	$(CHAR_RUN) $(LUCIL) liberty --netlists $(CHAR_NETLISTS) --out $(CHAR)/liberty/lib --run-dir $(CHAR)/liberty/runs
	cd $(ROOT) && $(LUCIL) libcheck --dirs views/lib $(CHAR)/liberty/lib
	for cm in $(CHAR_MODELS); do (cd $(ROOT) && $(LUCIL) libcheck --verilog $${cm#*:} --cell $${cm%%:*} $(CHAR_LIBS)) || exit 1; done
	@# The damaged copy: patches/char-liberty-halved.patch halves one delay of a copy of the
	@# committed tt Liberty; libcheck against the regenerated one must name that delay.
	mkdir -p $(CHAR)/liberty/damaged/views/lib
	cp views/lib/lucil_tt_027C_1v80.lib $(CHAR)/liberty/damaged/views/lib/
	patch -s -p1 -d $(CHAR)/liberty/damaged < patches/char-liberty-halved.patch
	cd $(ROOT) && { $(LUCIL) libcheck $(CHAR)/liberty/damaged/views/lib/lucil_tt_027C_1v80.lib \
	  $(CHAR)/liberty/lib/lucil_tt_027C_1v80.lib > $(CHAR)/liberty/damaged/libcheck.txt; test $$? -eq 1; } \
	  && grep -q 'MISS .*cell_rise.*values' $(CHAR)/liberty/damaged/libcheck.txt \
	  && echo "liberty: the halved delay is caught:" && grep MISS $(CHAR)/liberty/damaged/libcheck.txt

# One arc a cell re-simulated by fixed decks at every corner.
# Inventory ids this target proves (spec/inventory-status.toml): view.liberty_ff.
resim: char-netlists
	mkdir -p $(CHAR)/resim
	$(CHAR_RUN) $(LUCIL) resim --netlists $(CHAR_NETLISTS) --lib-dir views/lib --decks tests/cases/char \
	  --run-dir $(CHAR)/resim

# The kit counterparts of the cells of CELLS_VS_KIT (each once: one kit cell may serve two Lucil
# cells), RC-extracted from the kit's GDS into the build folder by the same `lucil extract --rc`
# as Lucil's own cells, with the kit cell's own ports; measured there, never placed or copied.
CHAR_KIT := $(CHAR)/vs-kit/kit
CHAR_KIT_CELLS := $(sort $(foreach c,$(CELLS_VS_KIT),$(KIT_$(c))))
# The counterparts of cells with devices, RC-extracted as those cells are.
CHAR_KIT_RC := $(sort $(foreach c,$(filter $(CHAR_RC_CELLS),$(CELLS_VS_KIT)),$(KIT_$(c))))
$(CHAR_KIT)/%.spice: $(LUCIL)
	cd $(ROOT) && $(LUCIL) extract $(CHAR_KIT_GDS) $* $(if $(filter $*,$(CHAR_KIT_RC)),--rc) --out $(CHAR_KIT)/$*.run
	cp $(CHAR_KIT)/$*.run/$*.spice $@

# One run of every cell and counterpart; the report's verdicts against the committed report's
# and the list of unmet figures (a target met here but listed, or listed with other misses,
# fails).
# Inventory ids this target proves (spec/inventory-status.toml): figure.vs_kit_comb, figure.vs_kit_latch, figure.fo4_target, figure.energy_target.
vs-kit: $(foreach c,$(CELLS_VS_KIT),$(CHAR_NETLISTS)/$(c).spice) $(foreach k,$(CHAR_KIT_CELLS),$(CHAR_KIT)/$(k).spice) \
  $(if $(filter $(CELLS_STARVED),$(CELLS_VS_KIT)),$(CHAR_HEADER))
	rm -rf $(CHAR)/vs-kit/runs && mkdir -p $(CHAR)/vs-kit/runs $(CHAR_REPORTS)
	$(CHAR_RUN) $(LUCIL) vs-kit --all --netlists $(CHAR_NETLISTS) --kit-netlists $(CHAR_KIT) \
	  --report $(CHAR_REPORTS)/vs_kit.md --run-dir $(CHAR)/vs-kit/runs
	cd $(ROOT) && $(LUCIL) vs-kit --check-status reports/vs_kit.md --status spec/inventory-status.toml \
	  --regenerated $(CHAR_REPORTS)/vs_kit.md
	$(if $(CELLS_VS_KIT_LATCH),$(MAKE) --no-print-directory vs-kit-latch && cd $(ROOT) && $(LUCIL) vs-kit --check-status reports/vs_kit_latch.md \
	  --status spec/inventory-status.toml --regenerated $(CHAR_REPORTS)/vs_kit_latch.md)

# The latches beside their kit counterparts (`lucil vs-kit-latch`, issue 8, item 6): every latch
# of CELLS_VS_KIT (the combinational `lucil vs-kit` leaves them to this bench) with its counterpart
# (KIT_<cell>), both RC-extracted, one run; report $(CHAR_REPORTS)/vs_kit_latch.md, with its own
# verdicts on the targets of section 10 over the latches. Run by `make vs-kit`, which judges them.
CELLS_VS_KIT_LATCH := $(filter $(CELLS_LATCH),$(CELLS_VS_KIT))
vs-kit-latch: $(foreach c,$(CELLS_VS_KIT_LATCH),$(CHAR_NETLISTS)/$(c).spice) $(foreach c,$(CELLS_VS_KIT_LATCH),$(CHAR_KIT)/$(KIT_$(c)).spice)
	rm -rf $(CHAR)/vs-kit-latch && mkdir -p $(CHAR)/vs-kit-latch $(CHAR_REPORTS)
	$(CHAR_RUN) $(LUCIL) vs-kit-latch --netlists $(CHAR_NETLISTS) --kit-netlists $(CHAR_KIT) \
	  --report $(CHAR_REPORTS)/vs_kit_latch.md --run-dir $(CHAR)/vs-kit-latch

rc-effect: char-netlists $(foreach c,$(CELLS_LIBERTY),$(CHAR_NETLISTS_C)/$(c).spice)
	rm -rf $(CHAR)/rc-effect && mkdir -p $(CHAR)/rc-effect
	$(CHAR_RUN) $(LUCIL) char rc-effect --rc $(CHAR_NETLISTS) --c $(CHAR_NETLISTS_C) \
	  --report $(CHAR_REPORTS)/rc_effect.md --run-dir $(CHAR)/rc-effect

# The header's DC test at each lab corner, one report a corner, each against the committed one.
# Inventory ids this target proves (spec/inventory-status.toml): test.header_dc.
header-dc: $(foreach c,$(CELLS_HEADER_DC),$(CHAR_NETLISTS)/$(c).spice)
	rm -rf $(CHAR)/header-dc && mkdir -p $(CHAR)/header-dc $(CHAR_REPORTS)
	for h in $(CELLS_HEADER_DC); do for c in $(CORNERS_LAB); do \
	  $(CHAR_RUN) $(LUCIL) char header-dc $(CHAR_NETLISTS)/$$h.spice --corner $$c \
	    --report $(CHAR_REPORTS)/$${h}_dc_$$c.md --run-dir $(CHAR)/header-dc || exit 1; \
	  (cd $(ROOT) && $(LUCIL) char header-dc --compare reports/$${h}_dc_$$c.md $(CHAR_REPORTS)/$${h}_dc_$$c.md) || exit 1; \
	done; done

char-update: char-netlists
	$(CHAR_RUN) $(LUCIL) liberty --netlists $(CHAR_NETLISTS) --out views/lib --run-dir $(CHAR)/update
	mkdir -p $(ROOT)/views/verilog
	for cm in $(CHAR_MODELS_WRITTEN); do (cd $(ROOT) && $(LUCIL) verilog --cell $${cm%%:*} --out $${cm#*:} $(CHAR_LIBS)) || exit 1; done
	$(MAKE) sim swing vs-kit rc-effect header-dc CHAR_REPORTS=$(ROOT)/reports
