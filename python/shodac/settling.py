"""Settling error of the current into IOUT after a full-scale code step.

Reads the `wrdata` file of benches/settling.sp: time, current into IOUT, and the sequencer's SHARE."""
import os
import pathlib
import sys

import numpy as np

from . import bench

FULL_SCALE_A = 20e-3
DELAY_NS = 1500.0
# (update whose code the step changes, update whose phi2 of clock 1 ends the last held result)
STEPS = [(2, 15), (14, 27)]


def mean_over(time_ns, values, begin, end):
    """Time average of a piecewise-linear record between `begin` and `end`."""
    inside = (time_ns > begin) & (time_ns < end)
    grid = np.concatenate(([begin], time_ns[inside], [end]))
    trace = np.interp(grid, time_ns, values)
    return float(np.sum((trace[1:] + trace[:-1]) * np.diff(grid)) / 2.0 / (end - begin))


def error_pct(time_s, current_a, latch_ns, end_ns, update_ns=bench.UPDATE_NS, delay_ns=DELAY_NS):
    """Largest deviation of the current, from `delay_ns` after the latch up to `end_ns`, from its
    mean over the last update before `end_ns`, in % of full scale. Nothing is left out."""
    time_ns = np.asarray(time_s, dtype=float) * 1e9
    current = np.asarray(current_a, dtype=float)
    if time_ns.shape != current.shape or time_ns.size < 2 or not np.all(np.isfinite(current)):
        raise ValueError("time and current must be equal-length finite records")
    if np.any(np.diff(time_ns) < 0):
        raise ValueError("time is not ascending")
    start = latch_ns + delay_ns
    final_start = end_ns - update_ns
    if start > final_start or time_ns[0] > start or time_ns[-1] < end_ns:
        raise ValueError("the record does not cover the settling window and a final update")
    final = mean_over(time_ns, current, final_start, end_ns)
    window = (time_ns >= start) & (time_ns <= end_ns)
    edges = np.interp([start, end_ns], time_ns, current)
    deviation = max(np.max(np.abs(current[window] - final)), np.max(np.abs(edges - final)))
    return float(deviation / FULL_SCALE_A * 100.0)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    record = folder / "settling.txt"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        data = np.loadtxt(record, ndmin=2)
        if data.shape[1] < 4:
            raise ValueError("need time, current and SHARE columns")
        swing = np.ptp(data[:, 3])
        if swing < 0.5 * vdd:
            raise ValueError(f"the sequencer outputs never toggled (SHARE swing {swing:.3f} V)")
        for step, end in STEPS:
            end_ns = bench.update_start(end) + bench.CLOCK_NS / 2
            value = error_pct(data[:, 0], data[:, 1], bench.latch(step), end_ns)
            print(f"error_pct = {value:.4f}")
    except (OSError, KeyError, ValueError) as error:
        print(f"settling record {record} unusable: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
