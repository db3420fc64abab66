# long runs of the real-number model, drawn into doc/plots (outside CI)

MODEL_DIR := build/model
MODEL_RUN := build/signoff/ardlam.sim.model/spec/model/tt
MODEL_SOURCES := model/ardlam_pixel.sv model/ardlam_scene_tb.sv model/ardlam_pixel_tb.sv \
  scripts/model_scene.tcl scripts/model_run.tcl scripts/model_fit.tcl
MODEL_SETTINGS := slow mid fast
MODEL_BACKGROUNDS := 100p 1n 10n

.PHONY: model-plots model-rows
.PRECIOUS: $(MODEL_DIR)/scene_%/scene.txt $(MODEL_DIR)/corner_%/corner.txt
model-plots: doc/plots/model_scene.png doc/plots/model_corner.png

# the locked rows' stimuli on the model, for the datasheet's model table
model-rows: $(MODEL_DIR)/rows/rows.txt

$(MODEL_DIR)/rows/rows.txt: $(MODEL_DIR)/params/ardlam_params.svh $(MODEL_SOURCES)
	$(TCLSH) scripts/model_scene.tcl rows all $(MODEL_DIR)/params $(@D)

# parameters characterised at tt by the model bench
$(MODEL_DIR)/params/ardlam_params.svh: scripts/model_bench.tcl $(wildcard benches/model/*.sp) $(NETLISTS) \
  build/tile/ardlam_tile.spice build/layout/ardlam_tile.gds signoff/ardlam.toml
	@mkdir -p $(@D)
	PDK=ihp-sg13g2 $(SIGNOFF) sim signoff/ardlam.toml model --corner tt > $(@D)/model_bench.log 2>&1 \
	  || { tail -20 $(@D)/model_bench.log >&2; exit 1; }
	cp $(MODEL_RUN)/ardlam_params.svh $(MODEL_RUN)/adapt_vm.txt $(@D)/

$(MODEL_DIR)/scene_%/scene.txt: $(MODEL_DIR)/params/ardlam_params.svh $(MODEL_SOURCES)
	$(TCLSH) scripts/model_scene.tcl scene $* $(MODEL_DIR)/params $(@D)

$(MODEL_DIR)/corner_%/corner.txt: $(MODEL_DIR)/params/ardlam_params.svh $(MODEL_SOURCES)
	$(TCLSH) scripts/model_scene.tcl corner $* $(MODEL_DIR)/params $(@D)

doc/plots/model_scene.png: doc/plots/model_scene.gp $(foreach s,$(MODEL_SETTINGS),$(MODEL_DIR)/scene_$(s)/scene.txt)
	$(GNUPLOT) $<

doc/plots/model_corner.png: doc/plots/model_corner.gp $(MODEL_DIR)/params/ardlam_params.svh \
  $(foreach b,$(MODEL_BACKGROUNDS),$(MODEL_DIR)/corner_$(b)/corner.txt)
	$(GNUPLOT) -e "vm_slow=$$(awk '$$1=="slow"{print $$2}' $(MODEL_DIR)/params/adapt_vm.txt); \
	  vm_mid=$$(awk '$$1=="mid"{print $$2}' $(MODEL_DIR)/params/adapt_vm.txt); \
	  vm_fast=$$(awk '$$1=="fast"{print $$2}' $(MODEL_DIR)/params/adapt_vm.txt)" $<
