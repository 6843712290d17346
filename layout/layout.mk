LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_TECH := $(PDK_ROOT)/sky130A/libs.tech/klayout

.PHONY: layout

layout: $(LAYOUT_DIR)/column_input.gds $(LAYOUT_DIR)/column_input.png

$(LAYOUT_DIR)/column_input.gds: layout/column_input.tcl
	@mkdir -p $(LAYOUT_DIR)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(LAYOUT_DIR)/magic.log 2>&1
	@test -s $@

$(LAYOUT_DIR)/column_input.png: $(LAYOUT_DIR)/column_input.gds layout/column_input_png.py
	klayout -zz -r layout/column_input_png.py -rd gds=$< -rd png=$@ \
	  -rd layers=$(KLAYOUT_TECH)/tech/sky130A.lyp
