"""Settling error of the current after a code step, against the settled periodic waveform.

Reads the `wrdata` file of benches/settling.sp: time and i(vpa)."""
import os
import pathlib
import sys

import numpy as np

from . import bench

FULL_SCALE_A = 20e-3
DELAY_NS = 1500.0
STEPS = [(2, 14), (14, 26)]


def error_pct(time_s, current_a, latch_ns, end_ns, update_ns=bench.UPDATE_NS, delay_ns=DELAY_NS):
    """Largest deviation, from `delay_ns` after the latch up to `end_ns`, of the current from the
    same phase of its last update before `end_ns`, in % of full scale.

    The update glitch repeats every update, so it is part of the settled waveform and not an error."""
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
    window = (time_ns >= start) & (time_ns <= final_start)
    phase = (time_ns[window] - final_start) % update_ns
    settled = np.interp(final_start + phase, time_ns, current)
    return float(np.max(np.abs(current[window] - settled)) / FULL_SCALE_A * 100.0)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    record = folder / "settling.txt"
    try:
        data = np.loadtxt(record, ndmin=2)
        if data.shape[1] < 2:
            raise ValueError("need two columns")
    except (OSError, ValueError) as error:
        print(f"settling record {record} unreadable: {error}", file=sys.stderr)
        sys.exit(1)
    for step, end in STEPS:
        value = error_pct(data[:, 0], data[:, 1], bench.latch(step), bench.update_start(end))
        print(f"error_pct = {value:.4f}")


if __name__ == "__main__":
    main()
