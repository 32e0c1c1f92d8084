from . import bench, linearity, modulator, trim

VDAC = "xdut.xcore.xdac.vdac"
READ_AFTER_CLOCK11_NS = 8.0


def read_time(update):
    """In phi1 of clock 11, after the last share switch has opened."""
    return bench.update_start(update) + 10 * bench.CLOCK_NS + READ_AFTER_CLOCK11_NS


def measure(corner):
    # the first update after reset only settles the reference and is not read
    codes = [0, 0] + [1 << bit for bit in range(10)]
    schedule = [(0.0, codes[0])]
    samples = []
    for update, code in enumerate(codes):
        if update:
            schedule.append((bench.latch(update) - bench.UPDATE_NS / 2, code))
            samples.append((f"vdac{update}", read_time(update)))
    text = modulator.deck(corner, f"one-hot codes at {corner.name}", gain_code=trim.DEFAULT_GAIN,
                          offset_code=trim.DEFAULT_OFFSET, schedule=schedule, pa="1.0", stop_ns=samples[-1][1] + 1,
                          at_trim_point=False, samples=samples, node=VDAC, reltol=1e-4)
    readings = bench.need(modulator.simulate(corner, "onehot", text), *[name for name, _ in samples])

    weights = linearity.bit_weights(readings[0], readings[1:])
    dnl = linearity.dnl_lsb(weights)
    for bit, value in enumerate(dnl):
        print(f"bit {bit}: weight {weights[bit] * 1e3:.5f} mV, dnl {value:+.4f} LSB")
    print(f"dnl_lsb = {abs(linearity.worst(dnl)):.4f}")


if __name__ == "__main__":
    bench.main(measure)
