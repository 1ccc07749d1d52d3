# Drawn pump, PFD and idle follower, with schematics for LVS
.PHONY: layout layout-plots

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := cp

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.sp)

# one Magic run draws every block
$(DRAWN:%=build/layout/%.gds) &: layout/draw.tcl
	rm -rf build/layout/*.gds build/layout/*.mag
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/draw.tcl . < /dev/null > draw.log 2>&1
	for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { tail -20 build/layout/draw.log; exit 1; }; done

# a drawn block carries its own wire capacitance, so the estimates go
build/layout/%.sp: analog/%.sp
	mkdir -p build/layout
	grep -v '^cw_' $< > $@

layout-plots: layout
	$(PYTHON_EXE) doc/layoutplot.py $(DRAWN:%=build/layout/%.gds) doc/plots
