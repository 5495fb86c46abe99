# Logic: no lock with both presets, slip baseline taken before the first divider edge

With band_override and integrator_override high, the slip detector took its baseline of reference edges less divider edges at the START edge, one edge after dco_en rose. No divider edge had come through the synchroniser by then, so the difference grew by one before the counts settled and stayed one above the baseline. Every cycle read as a slip, lock_detect saw a fault at every edge, and the logic stayed in TRACK with e near 0. All 60 trim cases of the logic bench failed for want of lock (run of `python3 benches/logic_bench.py` on the logic of commit 9d63af7).

The baseline is now taken at the first edge at which the falling-edge divider count is nonzero, for both settings of gain_override, and slips are ignored until then. The load, the skipped edge and the start of the filter are unchanged. tests/logic/tb_akita_override.sv starts its divider 2.5 ns after the edge that follows dco_en and requires lock after 64 quiet codes, which the old baseline fails.
