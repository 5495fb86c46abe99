AKITA_RTL = $(wildcard rtl/*.sv)

.PHONY: cosim trim-tt

cosim: build/cosim/akita_logic_cosim.vvp

build/cosim/akita_logic_cosim.vvp: benches/cosim/akita_logic_cosim.sv $(AKITA_RTL) rtl/akita_bus_host.svh
	mkdir -p $(@D)
	$(IVERILOG) -Irtl -s akita_logic_cosim -o $@ $(filter %.sv,$^)

# one trim on transistors at tt from the loop bench's presets, compared with MODEL_PARAMS when given
trim-tt: all
	$(PYTHON) benches/loop_bench.py --trim --corner tt --out build/trim_tt $(if $(MODEL_PARAMS),--model-params $(MODEL_PARAMS))
