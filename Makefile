# ardlam build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEM ?= xschem
NGSPICE ?= ngspice
TCLSH ?= tclsh
SIGNOFF ?= signoff
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := ardlam_front ardlam_divider ardlam_adapt ardlam_buffer ardlam_bias ardlam_vmdrv
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist test signoff clean

all: netlist layout

netlist: $(NETLISTS) build/tile/ardlam_tile.spice

# xschem needs a writable ~/.xschem, and undo in memory when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem could not find a symbol of $*" >&2; rm -f $@; exit 1; }

# the tile's schematic in one file, for LVS
build/tile/ardlam_tile.spice: $(NETLISTS) spice/ardlam_pixel.spice spice/ardlam_tile.spice
	@mkdir -p $(@D)
	cat $(NETLISTS) spice/ardlam_pixel.spice spice/ardlam_tile.spice \
	  | grep -v -e '^\.include' -e '^\.end$$' > $@

test:
	$(TCLSH) tests/all.tcl

signoff: all
	$(SIGNOFF) run signoff/ardlam.toml
	$(SIGNOFF) run signoff/ardlam_tile.toml

clean:
	rm -rf build

-include mk/*.mk
