# Apuro build
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
LEAVES := tia detector pump bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_RC := xschem/xschemrc

.PHONY: all netlist layout model main capture test clean
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

all: netlist

# closed loop at typical, followed from its logs, then its start-up plot
LOOP_RUN := build/signoff/apuro.sim.loop/spec/loop/tt
main: netlist layout
	@echo "signoff sim signoff/apuro.toml loop --corner tt -j 1 (8 to 10 minutes)"
	@$(PYTHON) bench/follow.py $(LOOP_RUN) & follower=$$!; \
	signoff sim signoff/apuro.toml loop --corner tt -j 1; status=$$?; \
	kill $$follower 2>/dev/null; wait $$follower; \
	if [ -f $(LOOP_RUN)/start.csv ] && $(PYTHON) doc/plot_start.py $(LOOP_RUN)/start.csv $(LOOP_RUN)/start.png; then \
		echo "start-up plot: $(LOOP_RUN)/start.png"; \
	else \
		echo "no start-up plot"; [ $$status -ne 0 ] || status=1; \
	fi; \
	exit $$status

# transistors from a kick to equilibrium beside the envelope model, outside CI
capture: netlist layout model
	signoff sim bench/capture.toml capture --corner tt,ss_hot,ff_hot --samples 0 -j 3

# measurement tests, then sign-off of every configuration
test: netlist layout model
	$(PYTHON) -m pytest -q
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

netlist: $(NETLISTS)

# compile the envelope model for ngspice
model: build/model/envelope.osdi

build/model/envelope.osdi: model/envelope.va
	@mkdir -p build/model
	openvaf $< -o $@

# netlist each leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@if grep -q 'IS MISSING' $@; then echo "$@: missing symbol"; rm -f $@; exit 1; fi

# draw the amplifier in Magic, then add the rppd EXTBlock
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/tia.gds

build/layout/tia.gds: layout/tia.tcl layout/extblock.py build/xschem/tia.spice
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/tia.tcl < /dev/null > magic.log 2>&1
	@grep '^tia:' build/layout/magic.log || { grep -i error build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

clean:
	rm -rf build
