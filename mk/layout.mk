KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS     := build/gds/sram_column.gds

.PHONY: layout layout-png

# Drawn column, rebuilt every time because it takes a second and a patched script must show
layout:
	@mkdir -p $(dir $(LAYOUT_GDS))
	$(KLAYOUT_PYTHON) layout/sram_column.py $(LAYOUT_GDS)

# Picture for the datasheet
layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_column.py $(LAYOUT_GDS) doc/sram_column.png
