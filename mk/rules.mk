# LU.b and wide-metal space margins of the drawn tile (outside CI)

KLAYOUT ?= klayout
TILE_GDS := build/layout/ardlam_tile.gds

# The GDS is required but never built here, because the layout target draws it.
.PHONY: rules
rules:
	@test -f $(TILE_GDS) || { echo "$(TILE_GDS) is missing, so the tile has not been drawn yet" >&2; exit 1; }
	$(KLAYOUT) -b -r scripts/tile_rules.drc -rd gds=$(TILE_GDS) -rd top=ardlam_tile
