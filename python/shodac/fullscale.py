from . import bench, linearity, modulator, trim

HOLD_UPDATES = 6
LOW_PA_UPDATES = 4


def measure(corner):
    (gain_code, offset_code), untrimmed, confirmed = modulator.trim_search(corner)

    start = 1023
    high_begin, high_end = modulator.held(HOLD_UPDATES - 1)
    low_begin, low_end = modulator.held(HOLD_UPDATES + LOW_PA_UPDATES - 1)
    pa = f"pwl(0 1.0 {high_end:.3f}n 1.0 {high_end + 20.0:.3f}n 0.4)"
    text = modulator.deck(corner, f"full scale at {corner.name}", gain_code=gain_code, offset_code=offset_code,
                          schedule=[(0.0, start)], pa=pa, stop_ns=low_end + 1.0, at_trim_point=False,
                          averages=[("fs_high", high_begin, high_end), ("fs_low", low_begin, low_end)])
    fs_high, fs_low = modulator.milliamps(modulator.simulate(corner, "corner", text), ["fs_high", "fs_low"])

    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    print(f"fs_ma = {fs_high:.4f}")
    print(f"fs_ma = {fs_low:.4f}")
    print(f"headroom_pct = {abs(fs_low - fs_high) / fs_high * 100:.4f}")
    print(f"untrimmed_error_pct = {abs(untrimmed[trim.HIGH_CODE] - modulator.FULL_SCALE_MA) / modulator.FULL_SCALE_MA * 100:.4f}")

    # the confirming run is at 27 C and 1.8 V, so its low codes are the corner's own only at typical
    for code in (0, trim.LOW_CODE):
        print(f"code {code} at 27 C: {confirmed[code]:.4f} mA")
    if corner.temp == bench.TRIM_TEMP and corner.vdd == bench.TRIM_VDD:
        for code in (0, trim.LOW_CODE):
            print(f"error_pct = {linearity.error_pct([code, 1023], [confirmed[code], confirmed[1023]]):.4f}")


if __name__ == "__main__":
    bench.main(measure)
