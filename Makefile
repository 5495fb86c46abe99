SHELL := /bin/bash
PYTHON ?= python3
XSCHEM_FLAGS := -n -s -q -x --rcfile design/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

LEAF_SCH := $(wildcard design/*.sch)
LEAF_NET := $(patsubst design/%.sch,build/netlist/%.spice,$(LEAF_SCH))

.PHONY: all netlists test loop-tt signoff clean

all: netlists cosim

netlists: $(LEAF_NET)

build/netlist/%.spice: design/%.sch $(wildcard design/symbols/*.sym) | build/netlist
	xschem $(XSCHEM_FLAGS) -o build/netlist $< >/dev/null
	test -s $@

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/akita.toml

loop-tt: all
	signoff sim signoff/akita.toml loop --corner tt

clean:
	rm -rf build

LOGIC_RTL := rtl/tdc_decode.sv rtl/pi_filter.sv rtl/loop_logic.sv
IVERILOG := iverilog -g2012 -Wall

.PHONY: cosim logic-test behavioural

cosim: build/cosim/loop_logic_cosim.vvp

build/cosim/loop_logic_cosim.vvp: benches/cosim/loop_logic_cosim.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s loop_logic_cosim -o $@ $^

build/logic/tb_loop_logic.vvp: tests/logic/tb_loop_logic.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s tb_loop_logic -o $@ $^

logic-test: build/logic/tb_loop_logic.vvp
	vvp -n $< | tee build/logic/tb_loop_logic.log
	grep -qx PASS build/logic/tb_loop_logic.log

behavioural: cosim
	$(PYTHON) -m pytest -q -s tests/test_behavioural_loop.py

include $(wildcard mk/*.mk)
