PYTHON ?= python3
BUILD := build

.PHONY: all rtl logic flow test signoff clean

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

clean:
	rm -rf $(BUILD)
