PYTHON ?= python3
BUILD := build

.PHONY: all rtl logic flow test signoff transitions clean

all: rtl

rtl: $(BUILD)/rtl/tavac_control.vvp

$(BUILD)/rtl/tavac_control.vvp: rtl/tavac_control.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

logic:
	@sh rtl/run_logic.sh

flow:
	@sh flow/run_flow.sh

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/tavac.toml

# whole circuit half an LSB either side of the major transitions, about 11 CPU minutes a corner
TRANSITION_CORNERS := tt ss_cold ss_hot ff_hot

transitions: rtl
	@mkdir -p $(BUILD)/transitions
	@for corner in $(TRANSITION_CORNERS); do \
	    signoff sim signoff/tavac.toml transitions --corner $$corner -j 1 --out $(BUILD)/transitions/$$corner \
	        > $(BUILD)/transitions/$$corner.log 2>&1 & \
	done; wait
	@cat $(BUILD)/transitions/*.log

clean:
	rm -rf $(BUILD)
