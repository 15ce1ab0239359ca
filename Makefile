# birange-pa build targets

IVERILOG ?= iverilog
PYTHON_EXE ?= python3
BUILD    := build
CONFIG   := signoff/birange_pa.toml
BENCHES  := pout backoff stab modestep detector iq bias cmp top
JOBS     ?= $(shell nproc)

.PHONY: rtl test typical law layout check

rtl: $(BUILD)/rtl/bpa_seq.vvp

$(BUILD)/rtl/bpa_seq.vvp: rtl/bpa_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# unit tests of the measurement package
test:
	python3 -m pytest -v -s tests

# every bench of the amplifier at the typical corner, on the schematic
typical: rtl
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt | head -n 1 | tr ',' '\n' || exit 1; \
	done

# refit the fixed detector law from a typical detector run
law:
	signoff sim $(CONFIG) detector --corner tt --samples 0 || true
	cp $(BUILD)/signoff/birange_pa.sim.detector/spec/detector/tt/detector_points.csv measure/detector_law_points.csv
	python3 -m measure.fit_detector_law measure/detector_law_points.csv

# GDS of the drawn blocks
layout:
	$(PYTHON_EXE) layout/bpa_layout.py

# what CI runs
check: rtl test layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
