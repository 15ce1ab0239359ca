# birange-pa build targets

IVERILOG ?= iverilog
BUILD    := build

.PHONY: rtl test-measure

rtl: $(BUILD)/rtl/bpa_seq.vvp

$(BUILD)/rtl/bpa_seq.vvp: rtl/bpa_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

test-measure:
	python3 -m pytest -v -s tests/test_measure.py
