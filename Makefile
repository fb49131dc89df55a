PYTHON ?= python3
BUILD := build

.PHONY: all packages rtl logic flow test signoff transitions input-range crossed layout layout-plots plots clean

all: rtl

# pinned Python packages
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

rtl: $(BUILD)/rtl/tavac_control.vvp

$(BUILD)/rtl/tavac_control.vvp: rtl/tavac_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

logic:
	@sh rtl/run_logic.sh

flow:
	@sh flow/run_flow.sh

test: packages rtl
	$(PYTHON) -m pytest -q tests

# every configuration, run whole
# side by side, so that the short ones fill the cores that the whole-circuit runs leave idle
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: packages rtl layout
	@mkdir -p $(BUILD)/logs; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# whole circuit at the major transitions
# every corner and common-mode shift, JOBS runs side by side
JOBS ?= 4

transitions: rtl layout
	rm -rf $(BUILD)/transitions
	signoff sim signoff/tavac.toml transitions --corner tt,ss_cold,ss_hot,ff_hot --at cm_shift=-0.15,0,0.15 \
	    -j $(JOBS) --out $(BUILD)/transitions > $(BUILD)/transitions.log 2>&1; status=$$?; cat $(BUILD)/transitions.log; exit $$status

# whole circuit at the largest levels that the pins allow, at both shifted common modes
input-range: rtl layout
	rm -rf $(BUILD)/input_range
	signoff sim signoff/tavac.toml input_range --corner ss_cold,ff_hot --at cm_shift=-0.15,0.15 -j $(JOBS) \
	    --out $(BUILD)/input_range > $(BUILD)/input_range.log 2>&1; status=$$?; cat $(BUILD)/input_range.log; exit $$status

# block benches at crossed corners
crossed: rtl layout
	rm -rf $(BUILD)/crossed
	signoff sim benches/crossed/corners.toml bias_startup sampler_track cdac_settle comparator_noise comparator_settle \
	    -j 4 --out $(BUILD)/crossed

# layouts and the cdac netlist
# the pictures need KLayout's Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: packages
	$(PYTHON) layout/comparator.py
	$(PYTHON) layout/cdac.py
	signoff extract signoff/cdac.toml cdac
	$(PYTHON) layout/decouple.py cdac $(BUILD)/extracted/cdac.spice $(BUILD)/extracted/cdac_decoupled.spice

layout-plots: layout
	$(LAYOUT_PYTHON) layout/png.py $(BUILD)/gds/preamp.gds doc/plots/preamp_layout.png
	$(LAYOUT_PYTHON) layout/png.py $(BUILD)/gds/latch.gds doc/plots/latch_layout.png
	$(LAYOUT_PYTHON) layout/png.py $(BUILD)/gds/cdac.gds doc/plots/cdac_layout.png

# datasheet plots
RUN ?= $(BUILD)/signoff/tavac

plots: packages
	$(PYTHON) -m tavac.plots $(RUN) doc/plots

clean:
	rm -rf $(BUILD)
