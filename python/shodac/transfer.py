from . import bench, linearity, modulator

CODES = [0, 128, 320, 512, 704, 1023]
HOLD_UPDATES = 6


def measure(corner):
    chosen, _ = modulator.trim_search(corner)

    schedule = [(0.0, CODES[0])]
    windows = []
    for index, code in enumerate(CODES):
        first = index * HOLD_UPDATES
        if index:
            schedule.append((bench.latch(first) - bench.UPDATE_NS / 2, code))
        end = bench.update_start(first + HOLD_UPDATES)
        windows.append((f"code{code}", end - bench.UPDATE_NS, end))
    text = modulator.deck(corner, f"transfer at {corner.name}, trim {chosen}", trim_code=chosen,
                          schedule=schedule, pa="1.0", stop_ns=windows[-1][2] + 1, windows=windows,
                          at_trim_point=False)
    currents = modulator.currents_ma(modulator.simulate(corner, "codes", text), [name for name, _, _ in windows])

    for code, current in zip(CODES, currents):
        print(f"code {code}: {current:.4f} mA")
    print(f"trim_code = {chosen}")
    print(f"inl_pct = {linearity.inl_pct(CODES, currents):.4f}")
    print(f"error_pct = {linearity.error_pct(CODES, currents):.4f}")


if __name__ == "__main__":
    bench.main(measure)
