# ----------------------------------------------------------------------------
# Makefile                            netlists, simulation and checks
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
PYTHON   ?= python3

LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists fits lpcaps stimulus sim test check clean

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

# ----------------------------------------------------------------------------
# Generated sources
# ----------------------------------------------------------------------------

# path bench, and the pole bench with and without the local paths and at
# halved tolerances, at every corner and at -40 C, 1.32 V: eight pole runs per
# corner, two at a time, each of 4 to 5 CPU-minutes at base tolerance
fits: netlists
	$(PYTHON) -m harsigma.fits --out data/integrator_fits.json

lpcaps: data/integrator_fits.json
	$(PYTHON) -m harsigma.solver $< --out spice/lpcaps.spice

stimulus:
	$(PYTHON) -m harsigma.stimulus

# ----------------------------------------------------------------------------
# Simulation and checks
# ----------------------------------------------------------------------------

sim: netlists
	signoff sim signoff/harsigma.toml modulator --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: netlists test
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
