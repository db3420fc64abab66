# datasheet curves of the extracted tile, drawn into doc/plots (outside CI)

GNUPLOT ?= gnuplot
PLOTS_DIR := build/plots
PLOTS_DATA := $(PLOTS_DIR)/data
PLOTS_TILE := build/extracted/ardlam_tile.spice
PLOTS_CORES ?= 2
PLOTS_SAMPLES := 100
PLOTS_BACKGROUNDS := 100p 1n 10n
PLOTS_CORNERS := tt ss_cold ff_hot
PLOTS_SETTINGS := slow mid fast
PLOTS_NAMES := contrast_step transimpedance transimpedance_vm adaptation tau_vm contrast_spread edges
PLOTS_PNG := $(PLOTS_NAMES:%=doc/plots/%.png)
PLOTS_TABLES := $(TCLSH) scripts/plot_tables.tcl
PLOTS_SCRIPTS := scripts/plot_tables.tcl scripts/plot_data.tcl scripts/measure.tcl scripts/post_common.tcl
PLOTS_BENCH := benches/include/ardlam_bench.spice benches/include/ardlam_fixture.spice
PLOTS_SIGNOFF_INPUTS := $(NETLISTS) build/tile/ardlam_tile.spice build/layout/ardlam_tile.gds \
  $(PLOTS_BENCH) signoff/ardlam.toml signoff/ardlam.limits.toml

.PHONY: plots edge-plot
plots: $(PLOTS_PNG) doc/plots/plots.txt

edge-plot: doc/plots/edges.png

# locked corners: process, temperature, supply, then the resistor, capacitor and HBT corner
PLOTS_CORNER_tt := tt 27 1.2 typ
PLOTS_CORNER_ss_cold := ss 0 1.08 wcs
PLOTS_CORNER_ff_hot := ff 70 1.32 bcs

# run folder $(1), corner $(2)
define plots_header
@mkdir -p $(1)
rm -f $(1)/*.txt
cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(1)/
set -- $(PLOTS_CORNER_$(2)); printf '%s\n' \
  ".lib cornerMOSlv.lib mos_$$1" ".lib cornerMOShv.lib mos_$$1" \
  ".lib cornerRES.lib res_$$4" ".lib cornerCAP.lib cap_$$4" ".lib cornerHBT.lib hbt_$$4" \
  ".temp $$2" ".param vdd=$$3" '.option gmin=1e-15' > $(1)/corner.spice
endef

# deck $(1) in the target's folder, with ngspice's -D options $(2)
define plots_ngspice
cp char/plots/$(1).sp $(@D)/
cd $(@D) && PDK=ihp-sg13g2 $(NGSPICE) -b $(2) $(1).sp > $(1).log 2>&1 || { tail -20 $(1).log >&2; exit 1; }
@! grep -i error $(@D)/$(1).log >&2 || { echo "plots: ngspice reported an error in $(@D)/$(1).log" >&2; exit 1; }
endef

# bench $(1) at tt with options $(2). A run that fails, or whose cells are
# not the extracted tile, stops the target.
define plots_signoff
@mkdir -p $(@D)
PDK=ihp-sg13g2 $(SIGNOFF) sim signoff/ardlam.toml $(1) --corner tt $(2) -j $(PLOTS_CORES) > $@.part 2>&1 \
  || { tail -20 $@.part >&2; echo "plots: signoff sim of $(1) failed (log in $@.part)" >&2; exit 1; }
@set -- build/signoff/ardlam.sim.$(1)/spec/$(1)/*/cells.spice; test -f "$$1" \
  || { echo "plots: the $(1) run left no cells.spice in build/signoff/ardlam.sim.$(1)" >&2; exit 1; }; \
  for cells in "$$@"; do grep -q '^\* ardlam_tile, extracted by' $$cells \
  || { echo "plots: $$cells is not the extracted tile" >&2; exit 1; }; done
mv $@.part $@
endef

$(PLOTS_TILE): build/layout/ardlam_tile.gds build/tile/ardlam_tile.spice $(NETLISTS)
	PDK=ihp-sg13g2 $(SIGNOFF) extract signoff/ardlam_tile.toml ardlam_tile
	@test -s $@ || { echo "plots: signoff extract wrote no $@" >&2; exit 1; }

# own decks, a run folder each

$(PLOTS_DIR)/contrast_%/contrast_down.txt: char/plots/contrast.sp $(PLOTS_TILE) $(PLOTS_BENCH)
	$(call plots_header,$(@D),tt)
	$(call plots_ngspice,contrast,-D background=$*)

$(PLOTS_DIR)/edges_%/edges_meta.txt: char/plots/edges.sp $(PLOTS_TILE) $(PLOTS_BENCH)
	$(call plots_header,$(@D),tt)
	$(call plots_ngspice,edges,-D setting=$*)

$(PLOTS_DIR)/tau_%/tau_points.txt: char/plots/tau.sp $(PLOTS_TILE) $(PLOTS_BENCH)
	$(call plots_header,$(@D),$*)
	$(call plots_ngspice,tau,)

# signoff's own bench runs, one at a time for each bench

$(PLOTS_DIR)/hipass.log: benches/hipass.sp scripts/post_hipass.tcl $(PLOTS_SIGNOFF_INPUTS)
	$(call plots_signoff,hipass,--samples 0)

$(PLOTS_DIR)/adapt.log: benches/adapt.sp scripts/post_adapt.tcl $(PLOTS_SIGNOFF_INPUTS)
	$(call plots_signoff,adapt,--samples 0)

# The function rows carry no samples of their own, so the locked count of
# the mismatch rows is asked for.
$(PLOTS_DIR)/function.log: benches/function.sp $(PLOTS_SIGNOFF_INPUTS)
	$(call plots_signoff,function,--samples $(PLOTS_SAMPLES))

# gnuplot data

$(PLOTS_DATA)/contrast_step.dat: $(PLOTS_BACKGROUNDS:%=$(PLOTS_DIR)/contrast_%/contrast_down.txt) $(PLOTS_SCRIPTS)
	@mkdir -p $(@D)
	$(PLOTS_TABLES) contrast $@ $(foreach background,$(PLOTS_BACKGROUNDS),$(background) $(PLOTS_DIR)/contrast_$(background))

$(PLOTS_DATA)/transimpedance.dat: $(PLOTS_DIR)/hipass.log $(PLOTS_SCRIPTS)
	@mkdir -p $(@D)
	$(PLOTS_TABLES) transimpedance $@ build/signoff/ardlam.sim.hipass/spec/hipass/tt mid 100p mid 1n mid 10n

$(PLOTS_DATA)/transimpedance_vm.dat: $(PLOTS_DIR)/hipass.log $(PLOTS_SCRIPTS)
	@mkdir -p $(@D)
	$(PLOTS_TABLES) transimpedance $@ build/signoff/ardlam.sim.hipass/spec/hipass/tt slow 1n mid 1n fast 1n

$(PLOTS_DATA)/adaptation.dat: $(PLOTS_DIR)/adapt.log $(PLOTS_SCRIPTS)
	@mkdir -p $(@D)
	$(PLOTS_TABLES) adaptation $@ build/signoff/ardlam.sim.adapt/spec/adapt/tt

$(PLOTS_DATA)/tau_vm.dat: $(PLOTS_CORNERS:%=$(PLOTS_DIR)/tau_%/tau_points.txt) $(PLOTS_SCRIPTS)
	@mkdir -p $(@D)
	$(PLOTS_TABLES) tau $@ $(PLOTS_DATA)/tau_left_out.txt $(foreach corner,$(PLOTS_CORNERS),$(corner) $(PLOTS_DIR)/tau_$(corner))

$(PLOTS_DATA)/edges.dat: $(PLOTS_SETTINGS:%=$(PLOTS_DIR)/edges_%/edges_meta.txt) $(PLOTS_SCRIPTS)
	@mkdir -p $(@D)
	$(PLOTS_TABLES) edges $@ $(foreach setting,$(PLOTS_SETTINGS),$(setting) $(PLOTS_DIR)/edges_$(setting))

$(PLOTS_DATA)/contrast_spread.dat: $(PLOTS_DIR)/function.log $(PLOTS_SCRIPTS)
	@mkdir -p $(@D)
	$(PLOTS_TABLES) spread $@ build/signoff/ardlam.sim.function/spec/function tt

# pictures

doc/plots/%.png: doc/plots/%.gp $(PLOTS_DATA)/%.dat
	rm -f $@
	$(GNUPLOT) $< || { rm -f $@; exit 1; }
	@test -s $@ || { echo "plots: gnuplot wrote no $@" >&2; exit 1; }
	@test $$(stat -c %s $@) -le 61440 || { echo "plots: $@ is over 60 kB" >&2; exit 1; }

doc/plots/plots.txt: $(PLOTS_PNG) $(PLOTS_DATA)/tau_vm.dat
	{ echo "# Runs behind the plots of doc/plots, written by make plots"; \
	  echo "# Corners as in signoff/ardlam.limits.toml: tt (tt, 27 C, 1.2 V, typical passives)," \
	    "ss_cold (ss, 0 C, 1.08 V, res, cap and hbt wcs), ff_hot (ff, 70 C, 1.32 V, res, cap and hbt bcs)."; \
	  echo "# Every run simulates the extracted 2-by-2 tile with pixel 0 measured."; \
	  echo ""; \
	  echo "png | command behind the data | corner | netlist"; \
	  echo "contrast_step.png | ngspice -b -D background=BG char/plots/contrast.sp for BG $(PLOTS_BACKGROUNDS) (make plots, build/plots/contrast_BG) | tt | extracted tile ($(PLOTS_TILE))"; \
	  echo "transimpedance.png | signoff sim signoff/ardlam.toml hipass --corner tt --samples 0, hipass_mid_{100p,1n,10n}.txt | tt | extracted tile (extracted in the signoff run)"; \
	  echo "transimpedance_vm.png | signoff sim signoff/ardlam.toml hipass --corner tt --samples 0, hipass_{slow,mid,fast}_1n.txt | tt | extracted tile (extracted in the signoff run)"; \
	  echo "adaptation.png | signoff sim signoff/ardlam.toml adapt --corner tt --samples 0, adapt_{slow,mid,fast}_{up,down}.txt | tt | extracted tile (extracted in the signoff run)"; \
	  echo "tau_vm.png | ngspice -b char/plots/tau.sp (make plots, build/plots/tau_CORNER) | $(PLOTS_CORNERS) | extracted tile ($(PLOTS_TILE))"; \
	  echo "edges.png | ngspice -b -D setting=SETTING char/plots/edges.sp for SETTING $(PLOTS_SETTINGS) (make edge-plot, build/plots/edges_SETTING) | tt | extracted tile ($(PLOTS_TILE))"; \
	  echo "contrast_spread.png | signoff sim signoff/ardlam.toml function --corner tt --samples $(PLOTS_SAMPLES), peak_mv of each tt_sample_N/run.log | tt, $(PLOTS_SAMPLES) mismatch samples (seed 0) | extracted tile (extracted in the signoff run)"; \
	  echo ""; \
	  echo "VM points left out of tau_vm.png, with |V1 - VPL| above 30 mV at the operating point:"; \
	  if [ -s $(PLOTS_DATA)/tau_left_out.txt ]; then cat $(PLOTS_DATA)/tau_left_out.txt; else echo "none"; fi; \
	} > $@.part
	mv $@.part $@
