# =============================================================================
# layout.mk    drawn UGA cell and its picture
# =============================================================================

MAGIC      ?= magic
KLAYOUT    ?= klayout
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/uga.gds

# Magic runs inside the build folder, so that the .mag files it saves for
# the generated devices stay there. Old .mag files are removed first because
# Magic would load them and draw over the previous cell.
$(LAYOUT_DIR)/uga.gds: layout/uga.tcl
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/*.mag
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/uga.tcl > uga.log 2>&1
	grep -q "^uga magic drc 0$$" $(LAYOUT_DIR)/uga.log || { rm -f $@; exit 1; }

layout-png: $(LAYOUT_DIR)/uga.gds layout/render.py
	GDS=$(LAYOUT_DIR)/uga.gds PNG=doc/layout_uga.png $(KLAYOUT) -b -r layout/render.py
