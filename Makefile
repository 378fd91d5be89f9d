# jiafrac build and benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
CORNER ?= tt
N ?= 13.2
export JIAFRAC_N := $(N)
PYTHON ?= python3
CONFIG := signoff/jiafrac.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
COSIM := $(basename $(notdir $(wildcard rtl/cosim/*.sv)))
COSIM_LIBS := $(COSIM:%=build/cosim/%.so)
RTL := $(filter-out rtl/cosim/%,$(wildcard rtl/*.sv))

.PHONY: all netlist cosim loop model logic flow test signoff clean

all: build/.deps netlist cosim

# Install the Python packages
build/.deps: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

# Netlist leaf schematics
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) $(notdir $<) > /dev/null
	@test -s $@

# Build co-simulation libraries
# vlnggen names its library after the first .v file, so the wrapper is copied under that name.
cosim: $(COSIM_LIBS)

build/cosim/%.so: rtl/cosim/%.sv $(RTL)
	@rm -rf build/cosim/$*.d && mkdir -p build/cosim/$*.d
	cp $< build/cosim/$*.d/$*.v
	cd build/cosim/$*.d && ngspice -- vlnggen --default-language 1800-2017 -Wno-fatal --top-module $* \
	    $*.v $(abspath $(RTL)) > vlnggen.log 2>&1
	cp build/cosim/$*.d/$*.so $@

# Main job and benches
loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER)

model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: all
	signoff sim $(CONFIG) logic

flow:
	signoff sim $(CONFIG) flow

bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Start-up walk on transistors
# The walk co-simulates the logic and takes hours a band, so it runs here and
# not in sign-off. Commit its result file under doc/sweeps, failures included.
.PHONY: sweeps
sweeps: all
	@mkdir -p build/sweeps
	cat $(NETLISTS) > build/sweeps/cells.spice
	$(PYTHON) benches/startup_walk.py --corner $(CORNER) --netlist build/sweeps/cells.spice

# Drift scan on transistors, every quasi-static step
# Sign-off runs only the decisive cases. Commit the result file under
# doc/sweeps, failures included.
.PHONY: sweeps-drift
sweeps-drift: all
	@mkdir -p build/sweeps
	cat $(NETLISTS) > build/sweeps/cells.spice
	$(PYTHON) benches/vco_drift.py --scan --corner $(CORNER) --netlist build/sweeps/cells.spice

# Project tests
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
