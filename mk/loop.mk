AKITA_RTL = $(wildcard rtl/*.sv)

.PHONY: cosim trim-tt

# the short tests build their own image in a folder of their own (COSIM_DIR=...)
COSIM_DIR ?= build/cosim

cosim: $(COSIM_DIR)/akita_logic_cosim.vvp

$(COSIM_DIR)/akita_logic_cosim.vvp: benches/cosim/akita_logic_cosim.sv $(AKITA_RTL) rtl/akita_bus_host.svh
	mkdir -p $(@D)
	$(IVERILOG) -Irtl -s akita_logic_cosim -o $@ $(filter %.sv,$^)

# one trim on transistors at tt from the loop bench's presets, compared with MODEL_PARAMS when given
trim-tt: all
	$(PYTHON) benches/trim_bench.py --corner tt --out build/trim_tt $(if $(MODEL_PARAMS),--model-params $(MODEL_PARAMS))
