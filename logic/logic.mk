# Logic co-simulation library for ngspice, the testbench against the reference and the reset test

LOGIC_RTL := logic/sdm.sv logic/mmd.sv logic/fracn_logic.sv
LOGIC_BUILD := build/logic
VERILATOR ?= verilator
NGSPICE ?= ngspice
IVERILOG ?= iverilog
YOSYS ?= yosys
LIBERTY ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# vlnggen ships with ngspice, under share/ngspice/scripts beside its bin folder
VLNGGEN ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/vlnggen)

.PHONY: logic logic-lint logic-netlist

logic: $(LOGIC_BUILD)/fracn_logic.so $(LOGIC_BUILD)/fracn_logic_netlist.so $(LOGIC_BUILD)/fracn_logic_tb $(LOGIC_BUILD)/fracn_logic_reset_tb

logic-lint: $(LOGIC_BUILD)/lint.ok

logic-netlist: $(LOGIC_BUILD)/fracn_logic_netlist.so $(LOGIC_BUILD)/fracn_logic_netlist_tb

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

# Synthesis onto the kit's cells at the typical corner
$(LOGIC_BUILD)/fracn_logic_netlist.v: $(LOGIC_BUILD)/lint.ok logic/logic.mk
	test -f $(LIBERTY) || (echo "missing Liberty: $(LIBERTY)"; exit 1)
	mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -p "\
		read_liberty -lib $(LIBERTY); \
		read_slang --top fracn_logic $(LOGIC_RTL); \
		synth -top fracn_logic -flatten; \
		dfflibmap -liberty $(LIBERTY); \
		abc -liberty $(LIBERTY); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		splitnets; \
		opt_clean -purge; \
		check -assert; \
		stat -liberty $(LIBERTY); \
		write_verilog -noattr -noexpr $@.new" > /dev/null
	mv $@.new $@

# The kit's Verilog flip-flops sample delayed_* nets that only their timing checks
# drive, and Verilator leaves those at zero, so a netlist on them never leaves reset.
# The cells are modelled instead from the Liberty functions, one module for each cell
# the netlist uses. The clock gate has no function there and is skipped, which is
# safe because hierarchy -check fails on any cell left without a module.
$(LOGIC_BUILD)/sg13g2_cells.v: $(LOGIC_BUILD)/fracn_logic_netlist.v
	$(YOSYS) -q -l $(LOGIC_BUILD)/cells.log -p "\
		read_liberty -ignore_miss_func $(LIBERTY); \
		read_verilog $<; \
		hierarchy -check -top fracn_logic; \
		delete fracn_logic; \
		write_verilog -noattr $@.new" > /dev/null
	mv $@.new $@

# the same d_cosim ports as the RTL library, built the same way
$(LOGIC_BUILD)/fracn_logic_netlist.so: $(LOGIC_BUILD)/fracn_logic_netlist.v $(LOGIC_BUILD)/sg13g2_cells.v
	test -f $(VLNGGEN) || (echo "missing vlnggen: $(VLNGGEN)"; exit 1)
	rm -rf $(LOGIC_BUILD)/cosim_netlist
	mkdir -p $(LOGIC_BUILD)/cosim_netlist
	ln -s $(abspath $(LOGIC_BUILD)/fracn_logic_netlist.v $(LOGIC_BUILD)/sg13g2_cells.v) $(LOGIC_BUILD)/cosim_netlist/
	cd $(LOGIC_BUILD)/cosim_netlist && $(NGSPICE) -b $(VLNGGEN) -- --top-module fracn_logic \
		fracn_logic_netlist.v sg13g2_cells.v > vlnggen.log 2>&1 \
		|| (cat vlnggen.log; exit 1)
	test -s $(LOGIC_BUILD)/cosim_netlist/fracn_logic_netlist.so || (cat $(LOGIC_BUILD)/cosim_netlist/vlnggen.log; exit 1)
	cp $(LOGIC_BUILD)/cosim_netlist/fracn_logic_netlist.so $@.new
	mv $@.new $@

# The testbench's modulator steps are read from RTL names that synthesis removes, so
# this build prints the divider periods only.
$(LOGIC_BUILD)/fracn_logic_netlist_tb: $(LOGIC_BUILD)/fracn_logic_netlist.v $(LOGIC_BUILD)/sg13g2_cells.v logic/fracn_logic_tb.sv
	rm -rf $(LOGIC_BUILD)/tb_netlist
	$(VERILATOR) --binary --timing --timescale 1ns/1ps --build-jobs 2 --top-module fracn_logic_tb \
		+define+NETLIST --Mdir $(LOGIC_BUILD)/tb_netlist -o fracn_logic_netlist_tb $^
	cp $(LOGIC_BUILD)/tb_netlist/fracn_logic_netlist_tb $@.new
	mv $@.new $@
