# Saket build: layouts, netlists, benches and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem"

GALLERY := guard_ring_n guard_ring_p cross_pair_vco cross_pair_small \
	bias_resistor_50k bias_resistor_5k \
	mirror_n_small mirror_n_large mirror_p_small mirror_p_large \
	varactor_vco varactor_small \
	cap_bank_vco cap_bank_small \
	diff_pair_ota diff_pair_small
BLOCKS := vco ota
BENCHES := cross resistor mirror vco_bias varactor bank pair osc ac noise dc power_up
CONFIGS := primitives vco ota

GDS := $(GALLERY:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
NETLISTS := $(GALLERY:%=build/netlists/%.spice) $(BLOCKS:%=build/netlists/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice) build/benches/osc_tune0.spice

.PHONY: all views signoff test pictures clean
.DELETE_ON_ERROR:

all: views signoff

views: $(GDS) $(NETLISTS) $(DECKS)

# layouts
$(GALLERY:%=build/gds/%.gds) &: blocks/gallery.py $(wildcard saket/*.py saket/primitives/*.py)
	$(PYTHON) blocks/gallery.py --out build/gds $(GALLERY)

build/gds/%.gds: blocks/%.py $(wildcard blocks/*.py saket/*.py saket/primitives/*.py)
	$(PYTHON) $< --out build/gds

# schematics, with the top level made a subcircuit
build/netlists/%.spice: xschem/%.sch xschem/%.sym | build/netlists ~/.xschem
	$(XSCHEM) -o build/netlists -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/netlists/$*.raw.spice > $@
	rm -f build/netlists/$*.raw.spice

# a block's netlist holds its cells' sheets too
$(BLOCKS:%=build/netlists/%.spice): $(wildcard xschem/*.sch xschem/*.sym)

# testbenches
build/benches/%.spice: benches/%.sch $(wildcard xschem/*.sym xschem/*.sch) | build/benches ~/.xschem
	$(XSCHEM) -o build/benches -N $*.spice $<

# the start-up bench again with both tuning inputs held at 0 V, as they are before the loop filter charges
build/benches/osc_tune0.spice: build/benches/osc.spice
	grep -c '^vtune_[pn] tune_[pn] 0 pwl(0 0 20n 0.6)$$' $< | grep -qx 2
	sed -e 's/^\(vtune_[pn] tune_[pn] 0\) pwl(0 0 20n 0.6)$$/\1 0/' -e '1s/^/* osc_tune0, written by the Makefile from osc.spice: /' $< > $@

build/netlists build/benches:
	mkdir -p $@

~/.xschem:
	mkdir -p $@

# sign-off of every configuration
signoff: views
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

test: views
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

pictures: $(GDS)
	$(PYTHON) doc/pictures.py build/gds doc/pictures

clean:
	rm -rf build
