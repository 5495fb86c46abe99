BRINGUP_DIR := build/bringup
BRINGUP_C := sw/akita_bringup.c benches/bringup/bringup_dpi.c
BRINGUP_H := sw/akita_bringup.h sw/akita_regs.h
BRINGUP_CFLAGS := -std=c11 -O2 -Wall -Wextra -Wpedantic -Werror -Isw
BRINGUP_OBJECTS := $(patsubst %.c,$(BRINGUP_DIR)/c/%.o,$(notdir $(BRINGUP_C)))

.PHONY: bringup

bringup: $(BRINGUP_DIR)/Vbringup_tb

$(BRINGUP_DIR)/c/%.o: sw/%.c $(BRINGUP_H) mk/bringup.mk
	mkdir -p $(@D)
	gcc $(BRINGUP_CFLAGS) -c $< -o $@

$(BRINGUP_DIR)/c/%.o: benches/bringup/%.c $(BRINGUP_H) mk/bringup.mk
	mkdir -p $(@D)
	gcc $(BRINGUP_CFLAGS) -c $< -o $@

$(BRINGUP_DIR)/libbringup.a: $(BRINGUP_OBJECTS)
	rm -f $@
	ar rcs $@ $^

# the model lists come from mk/model.mk, which is read after this file
.SECONDEXPANSION:

# -fno-life: Verilator 5.046 drops stores to a variable in a loop that also calls a task or
# function (a Verilator bug fixed after 5.046), and the testbench's case loops call suspending tasks.
# The binary is removed first because Verilator's own make does not relink it when only the
# library has changed.
$(BRINGUP_DIR)/Vbringup_tb: $$(MODEL_SV) $$(MODEL_RTL) benches/bringup/bringup_tb.sv rtl/akita_bus_host.svh \
  $(BRINGUP_DIR)/libbringup.a mk/bringup.mk
	rm -f $@
	verilator --binary --timing -fno-life --build-jobs 2 --top-module bringup_tb -Irtl -Mdir $(BRINGUP_DIR)/obj \
	  -o $(abspath $@) $(filter %.sv,$^) $(abspath $(BRINGUP_DIR)/libbringup.a) >$(BRINGUP_DIR)/verilator.log 2>&1 \
	  || { tail -40 $(BRINGUP_DIR)/verilator.log; exit 1; }
	test -x $@
