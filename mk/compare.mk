.PHONY: logic-compare

# the divider, band-step meter, trim, register block and the whole loop against their earlier RTL over seeded
# random cycles, and the serial trial against its parallel form for every spread and 1/g
COMPARE_CYCLES ?= 3000000
COMPARE_SEED ?= 7
COMPARE_MODULES := divider band_step_meter loop_trim akita_regs pi_filter

# the whole loop runs about 3,000 cycles a second in Icarus
LOOP_COMPARE_CYCLES ?= 1000000
LOOP_COMPARE_RTL := rtl/tdc_decode.sv rtl/pi_filter.sv rtl/edge_counter.sv rtl/phase_detector.sv rtl/band_search.sv \
	rtl/divider.sv rtl/loop_trim.sv rtl/band_step_meter.sv rtl/lock_detect.sv rtl/akita_logic.sv

build/compare/tb_%_compare.vvp: tests/logic/tb_%_compare.sv tests/logic/reference/%_reference.sv rtl/%.sv
	mkdir -p $(@D)
	$(IVERILOG) -s tb_$*_compare -o $@ $^

build/compare/tb_akita_logic_compare.vvp: tests/logic/tb_akita_logic_compare.sv $(wildcard tests/logic/reference/*_reference.sv) \
		$(LOOP_COMPARE_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s tb_akita_logic_compare -o $@ $^

build/compare/tb_akita_trial.vvp: tests/logic/tb_akita_trial.sv $(LOOP_COMPARE_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s tb_akita_trial -o $@ $^

logic-compare: $(foreach module,$(COMPARE_MODULES) akita_logic,build/compare/tb_$(module)_compare.vvp) \
		build/compare/tb_akita_trial.vvp
	for module in $(COMPARE_MODULES); do \
	  vvp -n build/compare/tb_$${module}_compare.vvp +cycles=$(COMPARE_CYCLES) +seed=$(COMPARE_SEED) +cover \
	    | tee build/compare/$${module}.log; \
	  grep -qx PASS build/compare/$${module}.log || exit 1; \
	done
	vvp -n build/compare/tb_akita_logic_compare.vvp +cycles=$(LOOP_COMPARE_CYCLES) +seed=$(COMPARE_SEED) +cover \
	  | tee build/compare/akita_logic.log
	grep -qx PASS build/compare/akita_logic.log
	vvp -n build/compare/tb_akita_trial.vvp +seed=$(COMPARE_SEED) | tee build/compare/akita_trial.log
	grep -qx PASS build/compare/akita_trial.log
