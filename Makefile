# ----------------------------------------------------------------------------
# Makefile                            netlists, simulation and checks
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
PYTHON   ?= python3
CORNER   ?= tt

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists fixtures layout joined fits lpcaps stimulus model-data model sweep datasheet sim crossings test check clean

all: netlists

# ----------------------------------------------------------------------------
# Netlists from xschem
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME lacks .xschem, so that folder is made first.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	    --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Subcircuit netlists that a bench of a drawn block includes by itself, with
# the .subckt line that xschem drops from a top-level netlist.
FIXTURES := $(LEAVES:%=build/fixtures/%.spice)

fixtures: $(FIXTURES)

build/fixtures/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout: build/gds/integ1.gds

build/gds/integ1.gds: layout/integ1.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -b -r $< -rd out=$(@D)

# Magic's extraction of ota1 and integ1 with each device's parallel fingers
# joined (harsigma/fingers.py), which every bench that holds them simulates.
# signoff still extracts the layout itself for LVS and compares this netlist
# with the schematic and with its own capacitance.
DRAWN := ota1 integ1

joined: netlists layout
	rm -rf build/extracted/magic build/joined
	signoff extract signoff/extra/extract.toml $(DRAWN) --to build/extracted/magic
	for cell in $(DRAWN); do \
	    $(PYTHON) -m harsigma.fingers $$cell build/extracted/magic/$$cell.spice build/joined/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Generated sources
# ----------------------------------------------------------------------------

# path bench, and the pole bench with and without the local paths and at
# halved tolerances, at every corner and at -40 C, 1.32 V: eight pole runs per
# corner, two at a time, each of about 3 CPU-minutes at base tolerance
fits: netlists
	$(PYTHON) -m harsigma.fits --out data/integrator_fits.json

lpcaps: data/integrator_fits.json
	$(PYTHON) -m harsigma.solver $< --out spice/lpcaps.spice

stimulus:
	$(PYTHON) -m harsigma.stimulus

# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------

# The Verilated loop model alone, from the parameters of one corner; never
# in CI. MODEL_PARAMETERS=tests/cases/model_ideal.json runs the ideal loop.
MODEL_PARAMETERS ?= data/model/$(CORNER).json

# each corner's parameters from the model bench, about a CPU-minute a corner
model-data: netlists layout joined
	signoff sim signoff/harsigma.toml model --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/model-data
	$(PYTHON) -m harsigma.sweep collect build/signoff/model-data/spec/model --out data/model \
	    --commit "$$(git rev-parse --short HEAD)"

model:
	$(PYTHON) -m harsigma.sweep model $(MODEL_PARAMETERS) --corner $(CORNER) --out build/model

sweep:
	$(PYTHON) -m harsigma.sweep sweep $(MODEL_PARAMETERS) --corner $(CORNER) --out build/model

# the datasheet's plots, from the last signoff run of harsigma.toml and the
# model parameters in data/model
datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/harsigma/spec --model data/model --out doc

# ----------------------------------------------------------------------------
# Simulation and checks
# ----------------------------------------------------------------------------

sim: netlists
	signoff sim signoff/harsigma.toml modulator --corner tt

# every bench once at the four crossing corners; hours of CPU, never in CI
CROSSINGS := ss_cold_low,ff_hot_low,ss_cold_bcs,ff_hot_wcs
BENCHES   := ota cmfb settle pole startup clockgen comparator dac modulator
crossings: netlists
	signoff sim signoff/extra/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 \
	    --out build/signoff/crossings | tee build/crossings.txt

test:
	$(PYTHON) -m pytest -q tests

check: netlists fixtures layout joined test
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
