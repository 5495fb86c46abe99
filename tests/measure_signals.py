import math

import numpy as np

VDD = 0.7
F_REF = 250e6
EDGE = 10e-12


def pm_edges(count, f_out, beta=0.0, f_mod=F_REF, phase=0.0, start=0.0):
    """Rising edges of a carrier phase modulated by beta * sin(2 pi f_mod t + phase)."""
    index = np.arange(count)
    times = start + index / f_out
    for _ in range(8):
        times = start + (index - beta * np.sin(2 * math.pi * f_mod * times + phase) / (2 * math.pi)) / f_out
    return times


def clock_points(rising, duty=0.5, vdd=VDD, edge=EDGE):
    """Breakpoints of a clock with the given rising edges and straight 10 ps ramps."""
    rising = np.asarray(rising, dtype=float)
    periods = np.diff(rising)
    falling = rising[:-1] + duty * periods
    times, values = [], []
    for rise, fall in zip(rising[:-1], falling):
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, vdd, vdd, 0.0]
    times += [rising[-1] - edge / 2, rising[-1] + edge / 2]
    values += [0.0, vdd]
    return np.array(times), np.array(values)


def table(stop, pieces, step=20e-12):
    """Common time grid holding every breakpoint, with each piecewise-linear vector on it."""
    grid = [np.arange(0.0, stop, step), [stop]]
    grid += [times for times, _ in pieces.values()]
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]
    vectors = {name: np.interp(time, times, values) for name, (times, values) in pieces.items()}
    return time, vectors


def write_wrdata(path, time, vectors):
    names = ["time", *vectors]
    columns = [time, *vectors.values()]
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")


def write_trace(path, times_ns, codes, fines, early=None, integrator=None, fine_subs=None):
    """The logic's trace; the filter's residue, bank errors, LFSR and the rest of its state take fixed values."""
    with open(path, "w") as handle:
        handle.write("# time_ns e early fine fine_sub integrator residue error_1 error_2 lfsr integrator_quarter "
                     "held_before bank_offset bank_mode last_sub\n")
        for index, (time_ns, code, fine) in enumerate(zip(times_ns, codes, fines)):
            flag = (1 if code > 0 else 0) if early is None else early[index]
            sub = 0 if fine_subs is None else fine_subs[index]
            value = fine + sub / 6.5 if integrator is None else integrator[index]
            handle.write(f"{time_ns:.4f} {code} {flag} {fine} {sub} {value:.4f} 32768 -512 256 19037 0 0 2048 1 {sub}\n")


def closed_loop_run(
    folder,
    n=20,
    cycles=24,
    codes=None,
    fines=None,
    fine_subs=None,
    beta=0.0,
    drop_edge=None,
    current=-5e-3,
    dco_current=0.0,
    vdd=VDD,
    out_high=None,
):
    """wrdata table and trace of a synthetic closed-loop run.

    The reference has its first rising edge at 1 ns. drop_edge removes that
    output rising edge (by index), which swallows one output cycle. out_high
    sets the high level of clk_out, for an output of weak swing.
    """
    ref_rising = 1e-9 + np.arange(cycles + 1) / F_REF
    stop = ref_rising[-1] + 0.5 / F_REF
    f_out = n * F_REF
    out_rising = pm_edges(int((stop - 0.1e-9) * f_out), f_out, beta=beta, start=0.1e-9)
    if drop_edge is not None:
        out_rising = np.delete(out_rising, drop_edge)

    ref_times, ref_values = clock_points(ref_rising, vdd=vdd)
    out_times, out_values = clock_points(out_rising, vdd=vdd if out_high is None else out_high)
    pieces = {
        "v(ref_clk)": (ref_times, ref_values),
        "v(clk_out)": (out_times, out_values),
        "i(vsupply)": (np.array([0.0, stop]), np.array([current, current])),
        "i(vsupply_dco)": (np.array([0.0, stop]), np.array([dco_current, dco_current])),
    }
    time, vectors = table(stop, pieces)
    wrdata = folder / "run.txt"
    write_wrdata(wrdata, time, vectors)

    codes = np.zeros(cycles, dtype=int) if codes is None else np.asarray(codes)
    fines = np.full(cycles, 64) if fines is None else np.asarray(fines)
    trace = folder / "trace.txt"
    write_trace(trace, ref_rising[1:] * 1e9 + 0.05, codes, fines, fine_subs=fine_subs)
    return wrdata, trace, ref_rising, out_rising
