from . import bench, linearity, modulator, trim

HOLD_UPDATES = 6


def at_trim_point(corner):
    return corner.temp == bench.TRIM_TEMP and corner.vdd == bench.TRIM_VDD


def measure(corner):
    # at 27 C and 1.8 V the confirming run is the corner itself, so it reads the full scale too
    typical = at_trim_point(corner)
    result = modulator.shared_trim(corner)

    if typical:
        fs_high, fs_low = result.confirmed[trim.HIGH_CODE], result.low_pa
    else:
        readings, _, fs_low = modulator.read_codes(corner, "corner", [(trim.HIGH_CODE, HOLD_UPDATES)], result.gain,
                                                   result.offset, at_trim_point=False,
                                                   low_pa_updates=modulator.LOW_PA_UPDATES)
        fs_high = readings[trim.HIGH_CODE]

    print(f"gain_code = {result.gain}")
    print(f"offset_code = {result.offset}")
    print(f"fs_ma = {fs_high:.4f}")
    print(f"fs_ma = {fs_low:.4f}")
    print(f"headroom_pct = {abs(fs_low - fs_high) / fs_high * 100:.4f}")
    untrimmed = result.untrimmed[trim.HIGH_CODE]
    print(f"untrimmed_error_pct = {abs(untrimmed - modulator.FULL_SCALE_MA) / modulator.FULL_SCALE_MA * 100:.4f}")

    # the confirming run is at 27 C and 1.8 V, so its low codes are the corner's own only at typical
    confirmed = result.confirmed
    for code in (0, trim.LOW_CODE):
        print(f"code {code} at 27 C: {confirmed[code]:.4f} mA")
    if typical:
        for code in (0, trim.LOW_CODE):
            print(f"error_pct = {linearity.error_pct([code, trim.HIGH_CODE], [confirmed[code], confirmed[trim.HIGH_CODE]]):.4f}")


if __name__ == "__main__":
    bench.main(measure)
