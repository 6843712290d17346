LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_TECH := $(PDK_ROOT)/sky130A/libs.tech/klayout
LAYOUT_SOURCES := layout/column.tcl layout/column_input.tcl layout/draw.tcl

.PHONY: layout

layout: $(LAYOUT_DIR)/column.gds $(LAYOUT_DIR)/column.png

$(LAYOUT_DIR)/column.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl > $(LAYOUT_DIR)/magic.log 2>&1
	@test -s $@ && test -s $(LAYOUT_DIR)/column_input.gds

$(LAYOUT_DIR)/column.png: $(LAYOUT_DIR)/column.gds layout/column_png.py
	klayout -zz -r layout/column_png.py -rd gds=$< -rd png=$@ \
	  -rd layers=$(KLAYOUT_TECH)/tech/sky130A.lyp
