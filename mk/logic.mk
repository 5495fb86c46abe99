LOGIC_TOP_RTL := rtl/tdc_decode.sv rtl/pi_filter.sv rtl/edge_counter.sv rtl/phase_detector.sv rtl/band_search.sv \
	rtl/divider.sv rtl/loop_trim.sv rtl/band_step_meter.sv rtl/lock_detect.sv rtl/akita_logic.sv \
	rtl/akita_regs.sv rtl/akita_top.sv

.PHONY: logic-override logic-trim-lock logic-sequence logic-regs logic-lint logic-synth

build/logic/tb_akita_override.vvp: tests/logic/tb_akita_override.sv $(LOGIC_TOP_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s tb_akita_override -o $@ $^

logic-override: build/logic/tb_akita_override.vvp
	vvp -n $< | tee build/logic/tb_akita_override.log
	grep -qx PASS build/logic/tb_akita_override.log

build/logic/tb_akita_regs.vvp: tests/logic/tb_akita_regs.sv $(LOGIC_TOP_RTL) rtl/akita_bus_host.svh
	mkdir -p $(@D)
	$(IVERILOG) -Irtl -s tb_akita_regs -o $@ $(filter %.sv,$^)

logic-regs: build/logic/tb_akita_regs.vvp
	vvp -n $< | tee build/logic/tb_akita_regs.log
	grep -qx PASS build/logic/tb_akita_regs.log

logic-lint:
	verilator --lint-only -Wall --top-module akita_top $(LOGIC_TOP_RTL)

logic-synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p 'read_slang $(LOGIC_TOP_RTL); synth -top akita_top; stat'
	grep -q 'Found and reported 0 problems' build/logic/synth.log

build/logic/tb_akita_sequence.vvp: tests/logic/tb_akita_sequence.sv $(LOGIC_TOP_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s tb_akita_sequence -o $@ $^

logic-sequence: build/logic/tb_akita_sequence.vvp
	vvp -n $< | tee build/logic/tb_akita_sequence.log
	grep -qx PASS build/logic/tb_akita_sequence.log

build/logic/tb_akita_trim_lock.vvp: tests/logic/tb_akita_trim_lock.sv $(LOGIC_TOP_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s tb_akita_trim_lock -o $@ $^

logic-trim-lock: build/logic/tb_akita_trim_lock.vvp
	vvp -n $< | tee build/logic/tb_akita_trim_lock.log
	grep -qx PASS build/logic/tb_akita_trim_lock.log
