# biedgepulser build and sign-off

PDK_ROOT ?= /opt/pdk
VENV := $(CURDIR)/.venv
RUN := env PATH=$(VENV)/bin:$$PATH MPLCONFIGDIR=$(CURDIR)/build/matplotlib
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG := signoff/biedgepulser.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= trim
CORNER ?= tt
SIGNOFF_RUN := build/signoff/biedgepulser

.PHONY: all venv netlist sim block demo plots area benchmark signoff test clean

all: netlist

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# netlist one leaf schematic as a subcircuit
# xschem exits 1 without a netlist when HOME has no .xschem folder, so give it a private one.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	@echo "netlist $<"
	@rm -f $@
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlist/$*.log; exit 1; }

# one bench at one corner, for example make sim BENCH=pulse CORNER=ss_hot
sim: netlist venv
	$(RUN) signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# one block bench or crossing on the schematics, for example make block BENCH=block_output CORNER=ss_bcs_cold
block: netlist venv
	$(RUN) signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER) --out build/blocks/$(BENCH) --samples 0

# the whole circuit at typical, with its pulse and spectrum
demo: netlist venv
	$(RUN) signoff sim $(CONFIG) pulse --corner tt --samples 0
	$(RUN) PYTHONPATH=python python -m biedgepulser.plots pulse \
	  build/signoff/biedgepulser.sim.pulse/spec/pulse/tt/pulse/pulse build/demo "schematic, tt"
	@echo "plots in build/demo"

# datasheet curves from the last whole sign-off run
plots: venv
	$(RUN) PYTHONPATH=python python -m biedgepulser.plots pulse \
	  $(SIGNOFF_RUN)/spec/pulse/tt/pulse/pulse doc/plots "schematic, tt"
	$(RUN) PYTHONPATH=python python -m biedgepulser.plots trim $(SIGNOFF_RUN)/spec/trim doc/plots "schematic"

# MIM area of the schematics, for the datasheet
area: netlist venv
	$(RUN) PYTHONPATH=python python -m biedgepulser.area $(NETLISTS)

# speed of the measurements, kept out of the tests so that a busy machine fails nothing
benchmark: venv
	$(RUN) PYTHONPATH=python python -m biedgepulser.benchmark

signoff: netlist venv
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(RUN) signoff run $$config || exit 1; \
	done

test: netlist venv
	$(RUN) python -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build
