SHELL := /bin/bash
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile design/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

LEAF_SCH := $(wildcard design/*.sch)
LEAF_NET := $(patsubst design/%.sch,build/netlist/%.spice,$(LEAF_SCH))

.PHONY: all netlists test loop-tt signoff clean

all: netlists cosim bringup

netlists: $(LEAF_NET)

build/netlist/%.spice: design/%.sch $(wildcard design/symbols/*.sym) | build/netlist
	xschem $(XSCHEM_FLAGS) -o build/netlist $< >/dev/null
	test -s $@

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

# short tests side by side, one worker a core unless TEST_JOBS says otherwise
TEST_JOBS ?= auto

test: all
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist worksteal tests

signoff: all
	signoff run signoff/akita.toml

loop-tt: all
	signoff sim signoff/akita.toml loop --corner tt

clean:
	rm -rf build

IVERILOG := iverilog -g2012 -Wall

.PHONY: behavioural

behavioural: cosim
	$(PYTHON) -m pytest -q -s tests/test_behavioural_loop.py

include $(wildcard mk/*.mk)
