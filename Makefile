# birange-pa build targets

SHELL    := /bin/bash
IVERILOG ?= iverilog
PYTHON_EXE ?= python3
BUILD    := build
CONFIG   := signoff/birange_pa.toml
BENCHES  := pout backoff stab modestep enrise detector iq vswr osc bias cmp top model seqreset seqwake seqbench flow
CORNER_NAMES := tt ss_hot ss_cold ff_cold
comma    := ,
space    := $(subst ,, )
CORNERS  := $(subst $(space),$(comma),$(CORNER_NAMES))
JOBS     ?= $(shell nproc)
TOOLS    := signoff ngspice iverilog verilator openvaf yosys openroad sta magic netgen

.PHONY: setup rtl test typical law layout extracted lef check pytest signoff-amplifier signoff-blocks datasheet-plots model-sweeps crossings views

# Python packages and tools that every target needs
setup:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@for tool in $(TOOLS); do \
	  command -v $$tool > /dev/null || { echo "setup: $$tool is not installed"; exit 1; }; \
	done

rtl: $(BUILD)/rtl/bpa_seq.vvp

$(BUILD)/rtl/bpa_seq.vvp: rtl/bpa_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

# unit tests of the measurement package and the model's fit, and the time-step test of
# the pout bench, which runs on the drawn blocks' extracted netlists
PYTEST := python3 -m pytest -v -s tests
test: setup extracted
	$(PYTEST)

# every bench once at tt without mismatch samples, on the extracted netlists of the drawn
# blocks and the schematics of the rest, then the table of the rows
typical: setup rtl extracted
	@echo "== every bench at tt without mismatch samples, -j $(JOBS); this takes several minutes"
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out $(BUILD)/typical \
	  > $(BUILD)/typical.log 2>&1; \
	  echo "== signoff sim exited with $$? (1 when any row misses, pending rows included), log in $(BUILD)/typical.log"
	@python3 benches/typical_table.py $(BUILD)/typical.log

# refit the fixed detector law from a typical detector run
law: extracted
	signoff sim $(CONFIG) detector --corner tt --samples 0 || true
	cp $(BUILD)/signoff/birange_pa.sim.detector/spec/detector/tt/detector_points.csv measure/detector_law_points.csv
	python3 -m measure.fit_detector_law measure/detector_law_points.csv

# GDS of the drawn blocks, one layout file a block over layout/draw.py
DRAWN := bpa_drv bpa_out bpa_bias bpa_det bpa_cmp
RATED := bpa_drv bpa_out
layout:
	@for cell in $(DRAWN); do $(PYTHON_EXE) layout/$$cell.py || exit 1; done
	python3 layout/current_density.py $(RATED)

# their extracted netlists, each transistor's fingers merged into one device and the
# drawn gate feeds' resistance added, which the amplifier's configuration simulates
FED   := bpa_drv bpa_out
extracted: layout
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  python3 layout/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done
	@for cell in $(FED); do \
	  python3 layout/gate_feeds.py $(BUILD)/gds/$$cell.feeds.json $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# LEF abstracts of the drawn blocks, which the blocks' configurations check
lef: layout
	$(PYTHON_EXE) layout/write_lef.py $(DRAWN)

# what CI runs: the pytest cases and the small configurations beside the amplifier's
check: setup rtl extracted lef
	@$(MAKE) --no-print-directory -j 3 --output-sync=line pytest signoff-blocks signoff-amplifier

pytest:
	$(PYTEST)

signoff-amplifier:
	@echo "== signoff run $(CONFIG)"
	@signoff run $(CONFIG) -j $(JOBS)

signoff-blocks:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j 2 || exit 1; \
	done

# corner runs of the stab and detector benches, and the datasheet's plots from them
# signoff sim exits 1 while a pending row misses; the plots need only the runs, and fail
# where one is missing.
datasheet-plots: setup extracted
	-signoff sim $(CONFIG) stab detector --corner $(CORNERS) --samples 0 -j $(JOBS) --out $(BUILD)/datasheet
	python3 doc/plot_datasheet.py $(BUILD)/datasheet/spec
	$(PYTHON_EXE) layout/plot_core.py

# model sweeps: the model bench at every corner, two at a time, then the fitted model over drive
# and band into doc/model_*.csv and doc/model_*.png, and the tt fit into model/params_tt.json.
# A corner whose bench fails leaves no parameters, which the sweep records as a miss and fails on.
model-sweeps: setup extracted
	-$(MAKE) -k -j2 $(addprefix model-fit-,$(CORNER_NAMES))
	python3 model/sweeps.py $(CORNER_NAMES)

MODEL_RUNS ?= $(BUILD)/model
model-fit-%:
	rm -rf $(MODEL_RUNS)/$*
	signoff sim $(CONFIG) model --corner $* --samples 0 --out $(MODEL_RUNS)/$*
	git describe --always --dirty > $(MODEL_RUNS)/$*/commit

# Touchstone files of the nominal package at every corner, mode and code, and the model's
# parameters per corner, into build/views, then doc/views.png from them. The stab run and
# the fits go to STAB_RUNS and MODEL_RUNS; with REUSE=1 the runs already there are converted.
# The stab run's status is ignored, because signoff sim exits 1 on any missed row, and the
# conversion fails on any file that is missing. A failed fit fails the target.
# Each model bench runs two ngspice at once, so FIT_JOBS=1 keeps the fits to two processes.
STAB_RUNS ?= $(BUILD)/views-stab
FIT_JOBS  ?= 2
views: setup $(if $(REUSE),,extracted)
ifndef REUSE
	rm -rf $(STAB_RUNS)
	-signoff sim $(CONFIG) stab --corner $(CORNERS) --samples 0 -j $(JOBS) --out $(STAB_RUNS)
	git describe --always --dirty > $(STAB_RUNS)/commit
	$(MAKE) --no-print-directory -k -j$(FIT_JOBS) $(addprefix model-fit-,$(CORNER_NAMES))
endif
	python3 benches/views.py --stab $(STAB_RUNS) --model $(MODEL_RUNS) --out $(BUILD)/views
	python3 doc/plot_views.py $(BUILD)/views

# every bench with rows at the crossings of the specification's range that the locked corners
# leave out, one signoff sim a bench and crossing, JOBS at a time, then the Crossings section
# of doc/corner-tables.md from signoff's tables. The long benches come first. CROSSING_RUNS
# puts the run folders elsewhere.
CROSSINGS        = $(shell python3 benches/crossings.py names)
CROSSING_BENCHES = top vswr osc stab pout backoff modestep enrise detector detsettle iq bias cmp
CROSSING_DIR     := $(BUILD)/crossings
CROSSING_RUNS    ?= $(CROSSING_DIR)
given             = $(if $(filter command line environment,$(origin $(1))), $(1)="$($(1))")
crossings: setup rtl extracted
	python3 benches/crossings.py prepare $(CROSSING_DIR) --runs $(CROSSING_RUNS) --crossings $(CROSSINGS) --benches $(CROSSING_BENCHES) \
	  --command 'make crossings$(call given,CROSSINGS)$(call given,CROSSING_BENCHES)'
	@$(MAKE) --no-print-directory -j $(JOBS) \
	  $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),crossing-run-$(crossing).$(bench)))
	python3 benches/crossings.py section $(CROSSING_DIR) doc/corner-tables.md

# signoff sim exits 1 where a row misses, which the section shows, so its status is kept for
# the section to read instead of stopping the other runs
run_crossing = $(basename $*)
run_bench    = $(patsubst .%,%,$(suffix $*))
crossing-run-%:
	@out=$(CROSSING_RUNS)/$(run_crossing)/$(run_bench); \
	rm -rf $$out $$out.log $$out.status; mkdir -p $$(dirname $$out); \
	echo "== $(run_bench) at $(run_crossing)"; \
	signoff sim $(CROSSING_DIR)/birange_pa.toml $(run_bench) --corner $(run_crossing) --samples 0 -j 1 \
	  --out $$out > $$out.log 2>&1; \
	status=$$?; echo $$status > $$out.status; \
	echo "== $(run_bench) at $(run_crossing): signoff sim exited with $$status, log in $$out.log"
