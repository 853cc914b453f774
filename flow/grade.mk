# The XOR against the kit's cells, the grader and the list of unmet figures.
.PHONY: kitxor unmet

kitxor: cells
	mkdir -p $(BUILD)/kitxor
	$(LUCIL) kitxor --report $(BUILD)/kitxor/report.txt $(BUILD)/cells/tap.gds $(BUILD)/cells/inv_x1.gds $(BUILD)/cells/fill1.gds

unmet: lucil
	$(LUCIL) unmet
