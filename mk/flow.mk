.PHONY: flow flow-plot

flow:
	$(PYTHON) benches/flow_bench.py --run build/flow

flow-plot:
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE must name a Python with the klayout module))
	$(PYTHON_EXE) benches/plot_logic_layout.py build/flow --output doc/plots/logic_layout.png
