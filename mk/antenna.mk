# the kit's antenna deck on every drawn block; signoff runs no antenna rules on kind analog

DRAWN := ardlam_tile
ANTENNA_PYTHON ?= $(or $(PYTHON_EXE),python3)
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: antenna
antenna: $(DRAWN:%=build/layout/%.gds)
	@status=0; for cell in $(DRAWN); do \
	  $(TCLSH) scripts/antenna.tcl $(ANTENNA_PYTHON) $(ANTENNA_DECK) \
	    build/layout/$$cell.gds $$cell build/antenna/$$cell || status=1; \
	done; exit $$status
