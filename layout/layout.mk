# Drawn cells: each layout/CELL.tcl is a Magic script that writes build/layout/CELL.gds

MAGIC ?= magic
PYTHON_EXE ?= python3
BUILD ?= build
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS += erdo_sh
LAYOUT_DIR := $(BUILD)/layout
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)

.PHONY: layout layout-plots

layout: $(LAYOUT_GDS)

# Magic carries on past a failed command and exits 0, so success is judged by the file the
# script writes last.
$(LAYOUT_DIR)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
		< /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	test -s $@

layout-plots: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: $(LAYOUT_DIR)/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $* --gds $< --out $@
