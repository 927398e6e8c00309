# CBSC lowpass filter on IHP SG13G2

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/cbsc_lpf.toml
JOBS ?= $(shell nproc)

LEAVES := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(LEAVES)))
DRAWN := cbsc_core cbsc_comparator cbsc_control cbsc_replica cbsc_finegate cbsc_sources
DRAWN_NETLISTS := $(addprefix build/drawn/,$(addsuffix .spice,$(DRAWN)))
GDS := $(addprefix build/gds/,$(addsuffix .gds,cbsc_core cbsc_comparator cbsc_control cbsc_sources))

.PHONY: all netlist gds plot rules venv test scripts signoff step montecarlo crossings reset flow lock clean

all: netlist gds

netlist: $(NETLISTS) $(DRAWN_NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
# The leaves' own symbols sit beside their schematics in cells/.
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Schematics of the drawn cells, for LVS and for simulation against the extracted layout. The drawn
# wiring stands for the leaves' wire estimates, so their lines are left out.
build/drawn/cbsc_core.spice: netlist/cbsc_core.spice
	@mkdir -p $(@D)
	grep -v cparasitic $< > $@

build/drawn/%.spice: build/cells/%.spice
	@mkdir -p $(@D)
	grep -v cparasitic $< > $@

gds: $(GDS)

build/gds/cbsc_%.gds: $(wildcard layout/*.py) $(VENV)/.done
	$(PYTHON) -m layout.$* $@

# the README's picture of the core; committed, not part of CI
plot: gds
	$(PYTHON) -m layout.plot build/gds/cbsc_core.gds doc/core_layout.png 900

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

scripts: venv
	$(PYTHON) -m pytest -q tests

# LU.b and the wide-metal spacings, which the kit's deck does not check in full, and the input pair's centroid
rules: gds venv
	$(PYTHON) -m layout.rules build/gds/cbsc_core.gds
	$(PYTHON) -m layout.rules build/gds/cbsc_comparator.gds --pair XM1A XM1B

# the drawn core first, then the filter
test: netlist gds scripts rules
	signoff run signoff/cbsc_core.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# step response at typical: gain and cutoff
step: netlist venv
	signoff sim $(CONFIG) step --corner typical --at vdd=1.2 -j 1 --out build/step

# test-mode logic: unknown outputs after reset in Icarus, then the stock OpenROAD flow in build/flow
reset: venv
	$(PYTHON) -m measure.reset

flow: venv
	$(PYTHON) -m flow.run

# transfer time with 50 mismatch samples at slow, -40 and 85 C; not part of CI
MONTECARLO_SAMPLES := 50
MONTECARLO := signoff sim $(CONFIG) transfer --samples $(MONTECARLO_SAMPLES) -j $(JOBS) --out build/montecarlo

# signoff sim exits 1 when a sample misses its row; the record lists the misses, and fails unless
# every sample gave a value
montecarlo: netlist venv
	-$(MONTECARLO)
	$(PYTHON) -m measure.yields build/montecarlo/spec/values.csv signoff/cbsc_lpf.limits.toml signoff/cbsc_lpf.toml \
	  --samples $(MONTECARLO_SAMPLES) --command "make montecarlo ($(MONTECARLO))" > doc/montecarlo.txt

# each block's shortest bench at the crossings of the ranges; not part of CI
crossings: netlist venv
	signoff sim signoff/crossings.toml comparator sources overshoot --corner fast_low,slow_bcs,fast_wcs \
	  --samples 0 -j $(JOBS) --out build/crossings

lock:
	signoff lock

clean:
	rm -rf build
