# Benches stopped their own runs by the clock

A loop bench at ss_wire2, started beside a whole sign-off run, stopped with "band4_fine64_search timed out" (Design review of the architecture, finding U10). The same run finishes on an idle machine.

Cause: the preset finder gave each of its ngspice runs 300 s of wall time, and the noise budget gave its run of noise cells the same. Wall time depends on the load of the machine, and a CI run puts 14 or more jobs on 8 cores, so such a limit fails a working design by chance.

Fix: no run inside the loop, duty, model, agree or noise benches or the preset finder is stopped by the clock. Each run is bounded by count: a transient by its stop time, the preset finder by three attempts a code and 40 runs in all, the model top in Icarus by its lock window of 10 µs of simulated time after the release (its plusarg is now lock_window_us). The minutes that signoff gives each bench bound its wall time. The benches were not run beside a whole sign-off run after the change.
