.PHONY: logic-compare

# the divider, band-step meter and trim against their earlier RTL over millions of seeded random cycles
COMPARE_CYCLES ?= 3000000
COMPARE_SEED ?= 7
COMPARE_MODULES := divider band_step_meter loop_trim

build/compare/tb_%_compare.vvp: tests/logic/tb_%_compare.sv tests/logic/reference/%_reference.sv rtl/%.sv
	mkdir -p $(@D)
	$(IVERILOG) -s tb_$*_compare -o $@ $^

logic-compare: $(foreach module,$(COMPARE_MODULES),build/compare/tb_$(module)_compare.vvp)
	for module in $(COMPARE_MODULES); do \
	  vvp -n build/compare/tb_$${module}_compare.vvp +cycles=$(COMPARE_CYCLES) +seed=$(COMPARE_SEED) +cover \
	    | tee build/compare/$${module}.log; \
	  grep -qx PASS build/compare/$${module}.log || exit 1; \
	done
