# the tile's layout, drawn by Magic from the kit's generators (build/layout)

MAGIC ?= magic
KLAYOUT ?= klayout
LAYOUT_DIR := build/layout

.PHONY: layout layout-png

layout: $(LAYOUT_DIR)/ardlam_tile.gds

# the README's picture, committed with this target as its generator
layout-png: doc/ardlam_tile.png

# The machine's environment sets PDK to another kit, so the recipe sets it
# again. An old GDS is removed first, so that a Magic run that writes none fails.
$(LAYOUT_DIR)/ardlam_tile.gds: layout/ardlam_tile.tcl
	@mkdir -p $(@D)
	rm -f $@
	PDK=ihp-sg13g2 $(MAGIC) -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< \
	  < /dev/null > $(@D)/ardlam_tile.log 2>&1 \
	  || { tail -20 $(@D)/ardlam_tile.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }
	@grep '^ardlam_tile:' $(@D)/ardlam_tile.log

doc/ardlam_tile.png: $(LAYOUT_DIR)/ardlam_tile.gds layout/ardlam_png.py
	$(KLAYOUT) -b -r layout/ardlam_png.py -rd gds=$< -rd png=$@ -rd size=480 \
	  -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
	@test -s $@ || { echo "klayout wrote no $@" >&2; exit 1; }
