# Drawn pump, PFD and idle follower, with schematics for LVS
.PHONY: layout extracted layout-plots

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := cp pfd idlebuf

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.sp)

# Magic writes rppd without its EXTBlock (111/0), which the kit's decks need to
# see the resistor, so it is added 0.18 um around the resistor's poly (its heads
# and its body), where the kit's own cell draws it. The resistor's pSD can not
# serve, because Magic may put it in the parent.
define extblock
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    block = layout.layer(111, 0)
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            poly = db.Region()
            for layer in ((5, 0), (52, 0)):
                poly.insert(cell.shapes(layout.layer(*layer)))
            cell.shapes(block).insert(poly.merged().sized(180))
    layout.write(path)
endef
export extblock

# one Magic run draws every block
$(DRAWN:%=build/layout/%.gds) &: layout/draw.tcl
	rm -rf build/layout/*.gds build/layout/*.mag
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/draw.tcl . < /dev/null > draw.log 2>&1
	for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { tail -20 build/layout/draw.log; exit 1; }; done
	$(PYTHON_EXE) -c "$$extblock" $(DRAWN:%=build/layout/%.gds)

# a drawn block carries its own wire capacitance, so the estimates go
build/layout/%.sp: analog/%.sp
	mkdir -p build/layout
	grep -v '^cw_' $< > $@

# Own extraction for simulation: Magic lists every finger as a device, so parallel
# fingers are merged into one device with m, their junction areas summed.
extracted: $(DRAWN:%=build/extracted/own_%.spice)

build/extracted/own_%.spice: build/layout/%.gds build/layout/%.sp layout/extract.tcl layout/fingers.py
	rm -rf $@ build/extracted/$*
	mkdir -p build/extracted/$*
	$(PYTHON_EXE) layout/fingers.py flatten $< build/extracted/$*/flat.gds
	cd build/extracted/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl $* < /dev/null > extract.log 2>&1
	grep -q "^EXTRACTED $*" build/extracted/$*/extract.log || { tail -20 build/extracted/$*/extract.log; exit 1; }
	$(PYTHON_EXE) layout/fingers.py merge $* build/extracted/$*/fingers.spice build/layout/$*.sp $@

layout-plots: layout
	$(PYTHON_EXE) doc/layoutplot.py $(DRAWN:%=build/layout/%.gds) doc/plots
