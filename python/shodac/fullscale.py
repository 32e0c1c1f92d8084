from . import bench, modulator, trim

HOLD_UPDATES = 7
LOW_PA_UPDATES = 4


def measure(corner):
    chosen, measured = modulator.trim_search(corner)

    high_end = bench.update_start(HOLD_UPDATES)
    low_start = high_end + 20.0
    low_end = bench.update_start(HOLD_UPDATES + LOW_PA_UPDATES)
    windows = [("fs_high", high_end - bench.UPDATE_NS, high_end),
               ("fs_low", low_end - bench.UPDATE_NS, low_end)]
    pa = f"pwl(0 1.0 {high_end:.3f}n 1.0 {low_start:.3f}n 0.4)"
    text = modulator.deck(corner, f"full scale at {corner.name}, trim {chosen}", trim_code=chosen,
                          schedule=[(0.0, 1023)], pa=pa, stop_ns=low_end + 1, windows=windows,
                          at_trim_point=False)
    fs_high, fs_low = modulator.currents_ma(modulator.simulate(corner, "corner", text), ["fs_high", "fs_low"])

    print(f"trim_code = {chosen}")
    print(f"fs_ma = {fs_high:.4f}")
    print(f"fs_ma = {fs_low:.4f}")
    print(f"headroom_pct = {abs(fs_low - fs_high) / fs_high * 100:.4f}")
    print(f"untrimmed_error_pct = {abs(measured[trim.DEFAULT_CODE] - 20.0) / 20.0 * 100:.4f}")


if __name__ == "__main__":
    bench.main(measure)
