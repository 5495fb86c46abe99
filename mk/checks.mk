.PHONY: retime-check cts-hold-check dco-stress-check divider-ratio-check

# short benches of the retime, flow, dco stress and divider faults
retime-check: netlists
	$(PYTHON) benches/retime_check.py --out build/retime_check

cts-hold-check:
	$(PYTHON) benches/cts_hold_check.py --run build/cts_hold

dco-stress-check: netlists
	$(PYTHON) benches/dco_stress_check.py --out build/dco_stress_check

divider-ratio-check: netlists
	$(PYTHON) benches/divider_ratio_check.py --out build/divider_ratio_check
