# Drawn cells: each layout/CELL.tcl is a Magic script that writes build/layout/CELL.gds

MAGIC ?= magic
PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD ?= build
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS += erdo_sh erdo_bgr
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_NETLISTS := $(LAYOUT_DIR)/erdo_bgr.merged.spice $(LAYOUT_DIR)/erdo_sh.merged.spice

.PHONY: layout layout-netlists layout-plots

layout: $(LAYOUT_GDS)

layout-netlists: $(LAYOUT_NETLISTS)

# Magic carries on past a failed command and exits 0, so success is judged by the file the
# script writes last.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/place.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	test -s $@

# erdo_bgr's own extraction: Magic's netlist, as signoff extracts it, with each resistor's
# strips merged into one kit device.
$(LAYOUT_DIR)/erdo_bgr.merged.spice: $(LAYOUT_DIR)/erdo_bgr.gds layout/merge_strips.py \
		netlist/erdo_bgr.spice signoff/erdo_bgr.toml
	rm -f $@ $(LAYOUT_DIR)/magic/erdo_bgr.spice
	signoff extract signoff/erdo_bgr.toml erdo_bgr -D merged= --out $(LAYOUT_DIR)/extract --to $(LAYOUT_DIR)/magic
	$(PYTHON) layout/merge_strips.py $(LAYOUT_DIR)/magic/erdo_bgr.spice --schematic netlist/erdo_bgr.spice \
		--cell erdo_bgr --out $@

# erdo_sh's own extraction, its filter strips merged in the same way
$(LAYOUT_DIR)/erdo_sh.merged.spice: $(LAYOUT_DIR)/erdo_sh.gds layout/merge_strips.py \
		netlist/erdo_sh.spice signoff/erdo_sh.toml
	rm -f $@ $(LAYOUT_DIR)/magic/erdo_sh.spice
	signoff extract signoff/erdo_sh.toml erdo_sh --out $(LAYOUT_DIR)/extract_sh --to $(LAYOUT_DIR)/magic
	$(PYTHON) layout/merge_strips.py $(LAYOUT_DIR)/magic/erdo_sh.spice --schematic netlist/erdo_sh.spice \
		--cell erdo_sh --out $@

layout-plots: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: $(LAYOUT_DIR)/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $* --gds $< --out $@
