.PHONY: retime-check cts-hold-check

# short benches of the retime and flow faults
retime-check: netlists
	$(PYTHON) benches/retime_check.py --out build/retime_check

cts-hold-check:
	$(PYTHON) benches/cts_hold_check.py --run build/cts_hold
