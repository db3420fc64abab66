# every bench on the leaf cells' schematic at the three corners, nominal devices (outside CI)

SCHEMATIC_DIR := build/schematic
SCHEMATIC_BENCHES := hipass step function adapt loop_schematic tuning supply startup buffer
SCHEMATIC_CORNERS := tt ss_cold ff_hot

.PHONY: schematic-rows
schematic-rows: $(SCHEMATIC_DIR)/rows.txt

# A bench's corners run one after another, because they share its run folder.
# signoff sim exits non-zero on a missed row too, so a run counts as failed
# only when it does not end with its summary line.
$(SCHEMATIC_DIR)/%.log: $(wildcard benches/*.sp benches/include/*.spice) $(NETLISTS) build/tile/ardlam_tile.spice signoff/ardlam.toml
	@mkdir -p $(@D)
	rm -f $@.part
	for corner in $(SCHEMATIC_CORNERS); do \
	  PDK=ihp-sg13g2 $(SIGNOFF) sim signoff/ardlam.toml $* --corner $$corner --schematic --samples 0 > $@.run 2>&1; \
	  cat $@.run >> $@.part; \
	  tail -n 1 $@.run | grep -q '^Not a sign-off\.' \
	    || { tail -20 $@.run >&2; echo "schematic: $* failed at $$corner" >&2; exit 1; }; \
	done
	rm -f $@.run
	mv $@.part $@

$(SCHEMATIC_DIR)/rows.txt: $(SCHEMATIC_BENCHES:%=$(SCHEMATIC_DIR)/%.log)
	grep -h '^row ' $^ > $@
	@test -s $@ || { echo "schematic: the runs printed no rows" >&2; exit 1; }
	cat $@
