MODEL_BLOCKS := model/model_params_pkg.sv model/refbuf_model.sv model/tdc_model.sv model/retime_model.sv \
	model/dco_model.sv model/divider_model.sv model/outdrv_model.sv model/ref_source.sv
MODEL_SV := $(MODEL_BLOCKS) model/akita_model_top.sv
MODEL_RTL := $(sort $(wildcard rtl/*.sv))
MODEL_TEST_PARAMS := tests/cases/model_params_test.txt
MODEL_IVERILOG := iverilog -g2012 -Wall

.PHONY: model model-verilator model-test

model: build/model/akita_model_top.vvp

build/model/akita_model_top.vvp: $(MODEL_SV) $(MODEL_RTL)
	mkdir -p $(@D)
	$(MODEL_IVERILOG) -s akita_model_top -o $@ $^

# library for a C++ or DPI harness, as the bring-up code will use it
model-verilator: build/model/verilator/libVakita_model_top.a

build/model/verilator/libVakita_model_top.a: $(MODEL_SV) $(MODEL_RTL)
	mkdir -p $(@D)
	verilator --cc --timing --build --top-module akita_model_top -Mdir $(@D) $^ >$(@D)/build.log
	test -s $@

build/model/tb_models.vvp: $(MODEL_BLOCKS) tests/model/tb_models.sv
	mkdir -p $(@D)
	$(MODEL_IVERILOG) -s tb_models -o $@ $^

build/model/tb_model_top.vvp: $(MODEL_SV) $(MODEL_RTL) tests/model/tb_model_top.sv rtl/akita_bus_host.svh
	mkdir -p $(@D)
	$(MODEL_IVERILOG) -Irtl -s tb_model_top -o $@ $(filter %.sv,$^)

model-test: build/model/tb_models.vvp build/model/tb_model_top.vvp
	vvp -n build/model/tb_models.vvp +model_params=$(MODEL_TEST_PARAMS) | tee build/model/tb_models.log
	grep -qx PASS build/model/tb_models.log
	vvp -n build/model/tb_model_top.vvp +model_params=$(MODEL_TEST_PARAMS) | tee build/model/tb_model_top.log
	grep -qx PASS build/model/tb_model_top.log
