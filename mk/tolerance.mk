# hipass and adapt with abstol and chgtol ten times tighter than signoff/ardlam.toml's (outside CI)

TOLERANCE_DIR := build/tolerance
TOLERANCE_BENCHES := hipass adapt
TOLERANCE_CORNERS := tt ss_cold

# The tight configuration is signoff/ardlam.toml with only its options changed.
# Both runs of a pair are kept, and the target fails only when a run could not be made.
.PHONY: tolerance
tolerance: all
	@mkdir -p $(TOLERANCE_DIR)
	sed 's/^options = "gmin=1e-15"$$/options = "gmin=1e-15 abstol=1e-13 chgtol=1e-15"/' \
	  signoff/ardlam.toml > $(TOLERANCE_DIR)/ardlam_tight.toml
	@grep -q '^options = "gmin=1e-15 abstol=1e-13 chgtol=1e-15"$$' $(TOLERANCE_DIR)/ardlam_tight.toml \
	  || { echo "tolerance: signoff/ardlam.toml has no options line to tighten" >&2; exit 1; }
	@status=0; for bench in $(TOLERANCE_BENCHES); do for corner in $(TOLERANCE_CORNERS); do \
	  for config in signoff/ardlam.toml $(TOLERANCE_DIR)/ardlam_tight.toml; do \
	    log=$(TOLERANCE_DIR)/$${bench}_$${corner}_$$(basename $$config .toml).log; \
	    $(SIGNOFF) sim $$config $$bench --corner $$corner --samples 0 > $$log 2>&1; \
	    grep -E "^$$bench $$corner" $$log || { echo "tolerance: no result for $$bench at $$corner ($$config)" >&2; status=1; }; \
	  done; done; done; exit $$status
