.PHONY: logic-bench logic-bench-test

# the closed-loop logic bench and the reset test, as signoff runs them
logic-bench:
	mkdir -p build/logic_bench
	$(PYTHON) benches/logic_bench.py --work build/logic_bench

logic-bench-test:
	$(PYTHON) -m pytest -q tests/test_logic_bench_records.py tests/test_logic_bench_fits.py tests/test_logic_bench_script.py
