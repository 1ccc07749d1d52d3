# Logic co-simulation library for ngspice, the testbench against the reference and the reset test

LOGIC_RTL := logic/sdm.sv logic/mmd.sv logic/fracn_logic.sv
LOGIC_BUILD := build/logic
VERILATOR ?= verilator
NGSPICE ?= ngspice
IVERILOG ?= iverilog
# vlnggen ships with ngspice, under share/ngspice/scripts beside its bin folder
VLNGGEN ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/vlnggen)

.PHONY: logic logic-lint

logic: $(LOGIC_BUILD)/fracn_logic.so $(LOGIC_BUILD)/fracn_logic_tb $(LOGIC_BUILD)/fracn_logic_reset_tb

logic-lint: $(LOGIC_BUILD)/lint.ok

$(LOGIC_BUILD)/lint.ok: $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	$(VERILATOR) --lint-only -Wall --top-module fracn_logic $(LOGIC_RTL)
	touch $@

# vlnggen names its library after the first argument ending in .v, so the top file is
# linked under that name. ngspice exits 0 even when the script quits early, so the
# recipe checks for the library itself. The library is replaced by a rename, never
# rewritten in place, because a running ngspice that has it mapped dies with a bus error.
$(LOGIC_BUILD)/fracn_logic.so: $(LOGIC_BUILD)/lint.ok logic/logic.mk
	test -f $(VLNGGEN) || (echo "missing vlnggen: $(VLNGGEN)"; exit 1)
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim
	ln -s $(abspath logic/fracn_logic.sv) $(LOGIC_BUILD)/cosim/fracn_logic.v
	cd $(LOGIC_BUILD)/cosim && $(NGSPICE) -b $(VLNGGEN) -- -sv --top-module fracn_logic \
		$(abspath logic/sdm.sv logic/mmd.sv) fracn_logic.v > vlnggen.log 2>&1 \
		|| (cat vlnggen.log; exit 1)
	test -s $(LOGIC_BUILD)/cosim/fracn_logic.so || (cat $(LOGIC_BUILD)/cosim/vlnggen.log; exit 1)
	cp $(LOGIC_BUILD)/cosim/fracn_logic.so $@.new
	mv $@.new $@

$(LOGIC_BUILD)/fracn_logic_tb: $(LOGIC_BUILD)/lint.ok logic/fracn_logic_tb.sv logic/logic.mk
	rm -rf $(LOGIC_BUILD)/tb
	$(VERILATOR) --binary --timing --timescale 1ns/1ps --build-jobs 2 --top-module fracn_logic_tb \
		--Mdir $(LOGIC_BUILD)/tb -o fracn_logic_tb $(LOGIC_RTL) logic/fracn_logic_tb.sv
	cp $(LOGIC_BUILD)/tb/fracn_logic_tb $@.new
	mv $@.new $@

# Icarus starts every register at x, which the reset test needs. It warns that the
# always_comb blocks of sdm.sv are sensitive to whole vectors, which does not change
# what they compute.
$(LOGIC_BUILD)/fracn_logic_reset_tb: $(LOGIC_RTL) logic/fracn_logic_reset_tb.sv logic/logic.mk
	mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -s fracn_logic_reset_tb -o $@.new $(LOGIC_RTL) logic/fracn_logic_reset_tb.sv
	mv $@.new $@
