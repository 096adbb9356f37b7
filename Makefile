# pamphasereadout build targets

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build/rtl
CONTROLLER := rtl/controller.sv rtl/calibration.svh
COMPILE = $(IVERILOG) -g2012 -I rtl -o $@

.PHONY: rtl controller-reset controller-sequence model-test generated

rtl: $(BUILD)/controller_cosim.vvp $(BUILD)/controller_reset_tb.vvp $(BUILD)/controller_sequence_tb.vvp

$(BUILD)/controller_cosim.vvp: rtl/controller_cosim.sv $(CONTROLLER) | $(BUILD)
	$(COMPILE) rtl/controller_cosim.sv rtl/controller.sv

$(BUILD)/%_tb.vvp: tests/%_tb.sv $(CONTROLLER) | $(BUILD)
	$(COMPILE) $< rtl/controller.sv

$(BUILD):
	mkdir -p $@

controller-reset: $(BUILD)/controller_reset_tb.vvp
	$(VVP) -n $<

controller-sequence: $(BUILD)/controller_sequence_tb.vvp
	$(VVP) -n $<

model-test:
	$(PYTHON) -m unittest discover -s tests -v

# Write through a temporary file so that a failed run leaves the old file
generated:
	$(PYTHON) -m pamphase etf-deck > bench/etf.inc.new
	mv bench/etf.inc.new bench/etf.inc
	$(PYTHON) -m pamphase rtl-constants > rtl/calibration.svh.new
	mv rtl/calibration.svh.new rtl/calibration.svh
