from . import bench, linearity, modulator

CODES = [0, 128, 320, 512, 704, 1023]
RIPPLE_CODES = [512, 1023]
# the first code starts from .ic with the V-to-I array still cut off at ff_085C_1v98, where it
# leaves cutoff only in the third update, so it is held as long as every later code
FIRST_UPDATES = 5
HOLD_UPDATES = 5


def measure(corner):
    result = modulator.shared_trim(corner)
    gain_code, offset_code = result.gain, result.offset

    sequence = [(code, FIRST_UPDATES if not index else HOLD_UPDATES) for index, code in enumerate(CODES)]
    currents, ripples, _ = modulator.read_codes(corner, "codes", sequence, gain_code, offset_code, at_trim_point=False)

    for code in CODES:
        print(f"code {code}: {currents[code]:.4f} mA, ripple {ripples[code]:.4f} mA")
    print(f"gain_code = {gain_code}")
    print(f"offset_code = {offset_code}")
    values = [currents[code] for code in CODES]
    print(f"inl_pct = {linearity.inl_pct(CODES, values):.4f}")
    print(f"error_pct = {linearity.error_pct(CODES, values):.4f}")
    for code in RIPPLE_CODES:
        print(f"ripple_pct = {ripples[code] / modulator.FULL_SCALE_MA * 100:.4f}")


if __name__ == "__main__":
    bench.main(measure)
