# VM sweep of the adapted state at the corners and crossings (outside CI)

WINDOW_DIR := build/window
WINDOW_CORNERS := tt_27_1.20_typ ss_0_1.08_wcs ff_70_1.32_bcs \
  ss_0_1.32_wcs ss_70_1.32_wcs ff_70_1.08_bcs ss_0_1.08_bcs ff_70_1.32_wcs
WINDOW_TABLES := $(WINDOW_CORNERS:%=$(WINDOW_DIR)/%/window.txt)

.PHONY: window
window: $(WINDOW_TABLES)
	$(TCLSH) scripts/window.tcl $(WINDOW_TABLES) | tee $(WINDOW_DIR)/window_table.txt

# corner name: process_temperature_supply_passives
$(WINDOW_DIR)/%/window.txt: char/window.sp $(NETLISTS) spice/ardlam_pixel.spice spice/ardlam_tile.spice benches/include/ardlam_bench.spice benches/include/ardlam_fixture.spice
	@mkdir -p $(@D)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(@D)/
	set -- $(subst _, ,$*); printf '%s\n' \
	  ".lib cornerMOSlv.lib mos_$$1" ".lib cornerMOShv.lib mos_$$1" \
	  ".lib cornerCAP.lib cap_$$4" ".lib cornerRES.lib res_$$4" \
	  ".temp $$2" ".param vdd=$$3" '.option gmin=1e-15' > $(@D)/corner.spice; \
	cp char/window.sp $(@D)/window.sp; \
	cd $(@D) && $(NGSPICE) -b -D corner=$* -D celsius=$$2 window.sp > window.log 2>&1 || { tail -20 window.log >&2; exit 1; }
	@grep -q '^$* ' $@ || { echo "window: no rows for $*" >&2; exit 1; }
