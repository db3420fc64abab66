# each block's shortest bench once at the crossings of the specification's ranges (outside CI)

CROSSINGS_DIR := build/crossings
CROSSING_CORNERS := ss_cold_bcs ff_hot_low ss_cold_high ss_hot_high ff_hot_wcs
CROSSING_BENCHES := function hipass loop buffer startup

# Every result is kept, failures too; the target fails only when signoff
# itself could not run a bench.
.PHONY: crossings
crossings: all
	@mkdir -p $(CROSSINGS_DIR)
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  log=$(CROSSINGS_DIR)/$${bench}_$$corner.log; \
	  $(SIGNOFF) sim char/crossings.toml $$bench --corner $$corner --samples 0 > $$log 2>&1 || status=1; \
	  grep -E "^$$bench $$corner|^row " $$log || { echo "crossings: no result for $$bench at $$corner" >&2; status=1; }; \
	done; done; exit $$status
