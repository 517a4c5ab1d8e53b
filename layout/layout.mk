# =============================================================================
# layout.mk    drawn UGA and bias cells and their pictures
# =============================================================================

MAGIC      ?= magic
KLAYOUT    ?= klayout
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/uga/uga.gds $(LAYOUT_DIR)/bias/bias.gds

# Magic runs inside the cell's own build folder, so that the .mag files it
# saves for the generated devices stay there. Old .mag files are removed
# first because Magic would load them and draw over the previous cell.
define magic_cell
	mkdir -p $(@D)
	rm -f $(@D)/*.mag
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../$< > $(1).log 2>&1
	grep -q "^$(1) magic drc 0$$" $(@D)/$(1).log || { rm -f $@; exit 1; }
endef

$(LAYOUT_DIR)/uga/uga.gds: layout/uga.tcl
	$(call magic_cell,uga)

$(LAYOUT_DIR)/bias/bias.gds: layout/bias.tcl
	$(call magic_cell,bias)

layout-png: $(LAYOUT_DIR)/uga/uga.gds $(LAYOUT_DIR)/bias/bias.gds layout/render.py
	GDS=$(LAYOUT_DIR)/uga/uga.gds PNG=doc/layout_uga.png WIDTH=620 HEIGHT=1000 $(KLAYOUT) -b -r layout/render.py
	GDS=$(LAYOUT_DIR)/bias/bias.gds PNG=doc/layout_bias.png WIDTH=560 HEIGHT=1000 $(KLAYOUT) -b -r layout/render.py
