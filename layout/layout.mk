PYTHON_EXE ?= python3
LAYOUT_SOURCES := layout/core.py cells/bitcell.sp cells/supply_selector.sp cells/level_shifter.sp

.PHONY: gds layout-png

gds: build/gds/cell_block.gds

build/gds/cell_block.gds: $(LAYOUT_SOURCES)
	$(PYTHON_EXE) layout/core.py $@

# The picture in doc/ is committed, so remake it after every change to the drawing.
layout-png: build/gds/cell_block.gds
	$(PYTHON_EXE) layout/plot.py $< doc/cell_block.png
