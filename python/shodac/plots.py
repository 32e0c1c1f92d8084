"""Datasheet plots from the run folders that `signoff run signoff/shodac.toml` leaves under build/."""
import pathlib
import re
import sys

import numpy as np

from . import linearity

CORNERS = ["tt_027C_1v80", "ss_m40C_1v62", "ff_085C_1v98"]
CODE_LINE = re.compile(r"^code (\d+): ([-+0-9.eE]+) mA")
BIT_LINE = re.compile(r"^bit (\d+): weight ([-+0-9.eE]+) mV, dnl ([-+0-9.eE]+) LSB")


def transfer_points(text):
    """Codes and currents (mA) that the transfer bench printed."""
    points = [(int(m.group(1)), float(m.group(2))) for m in map(CODE_LINE.match, text.splitlines()) if m]
    if len(points) < 3:
        raise ValueError("fewer than three code readings in the transfer log")
    codes, currents = zip(*sorted(points))
    return np.array(codes), np.array(currents)


def bit_dnl(text):
    """DNL (LSB) of each bit that the dnl bench printed, bits 0 to 9."""
    found = {int(m.group(1)): float(m.group(3)) for m in map(BIT_LINE.match, text.splitlines()) if m}
    if sorted(found) != list(range(10)):
        raise ValueError("the dnl log lacks some of bits 0 to 9")
    return np.array([found[bit] for bit in range(10)])


def inl_curve(codes, currents):
    """Deviation from the endpoint line through the first and last code, % of full scale."""
    line = currents[0] + (currents[-1] - currents[0]) * (codes - codes[0]) / (codes[-1] - codes[0])
    return (currents - line) / linearity.FULL_SCALE_MA * 100


def loop_data(path):
    """Frequency, gain in dB and phase in degrees from a deck's `wrdata loop.txt gain phase`."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 4:
        raise ValueError(f"{path} holds no loop sweep")
    if np.any(data[:, 1] <= 0):
        raise ValueError(f"{path} holds a loop gain that is not positive")
    return data[:, 0], 20 * np.log10(data[:, 1]), data[:, 3]


def log_of(runs, bench, corner):
    path = runs / bench / corner / "command.log"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run the sign-off first")
    return path.read_text()


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    runs, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    style = dict(figsize=(6.0, 3.2), dpi=100)

    figure, (left, right) = pyplot.subplots(1, 2, **style)
    for corner in CORNERS:
        codes, currents = transfer_points(log_of(runs, "transfer", corner))
        left.plot(codes, currents, "o-", label=corner, markersize=3)
        right.plot(codes, inl_curve(codes, currents), "o-", label=corner, markersize=3)
    left.set(xlabel="code", ylabel="IOUT (mA)", title="transfer")
    right.set(xlabel="code", ylabel="INL (% of full scale)", title="endpoint INL")
    right.axhline(1, color="grey", linewidth=0.5)
    right.axhline(-1, color="grey", linewidth=0.5)
    left.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")

    figure, axis = pyplot.subplots(**style)
    for offset, corner in zip((-0.25, 0, 0.25), CORNERS):
        axis.bar(np.arange(10) + offset, bit_dnl(log_of(runs, "dnl", corner)), width=0.25, label=corner)
    axis.set(xlabel="bit", ylabel="DNL at the bit's code step (LSB)", title="DNL from the one-hot weights, mismatch off")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "dnl.png")

    figure, axis = pyplot.subplots(**style)
    for corner in CORNERS:
        path = runs / "settling" / corner / "settling.txt"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run the sign-off first")
        data = np.loadtxt(path, ndmin=2)
        axis.plot(data[:, 0] * 1e6, data[:, 1] * 1e3, linewidth=0.6, label=corner)
    axis.set(xlabel="time (us)", ylabel="IOUT (mA)", title="code 0 to 1023 and back")
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "settling.png")

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=100)
    for bench, label in (("pm_refbuf", "reference buffer"), ("pm_integrator", "integrator, transfer"),
                         ("pm_tracking", "integrator, tracking")):
        path = runs / bench / CORNERS[0] / "loop.txt"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run the sign-off first")
        frequency, gain_db, phase = loop_data(path)
        upper.semilogx(frequency, gain_db, label=label)
        lower.semilogx(frequency, phase, label=label)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set(ylabel="loop gain (dB)", title=f"loop gains at {CORNERS[0]}")
    lower.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    upper.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "loops.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
