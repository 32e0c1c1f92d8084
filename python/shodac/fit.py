import numpy as np

from . import linearity

CODES = 1024


def _readings(values, least, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise ValueError(f"{what}: {least} or more readings are needed, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what}: a reading is missing or not a number")
    return array


def _number(value, what):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{what} is not a number")
    return number


def line(x, y):
    """Least-squares slope of y against x, and the x at which that line reaches zero."""
    x = _readings(x, 2, "line")
    y = _readings(y, 2, "line")
    if x.size != y.size:
        raise ValueError("line: x and y differ in length")
    if np.ptp(x) == 0:
        raise ValueError("line: every x is the same")
    slope, intercept = np.polyfit(x, y, 1)
    if abs(slope) * np.ptp(x) <= 1e-9 * np.abs(y).max():
        raise ValueError("line: the line is flat, so it never crosses zero")
    return float(slope), float(-intercept / slope)


def offset_step(codes, levels):
    """VCM change per offset code from levels read at two or more offset codes."""
    slope, _ = line(codes, levels)
    return slope


def dac(zero, one_hot, vref):
    """dac_zero and the ten bit weights, LSB first, as fractions of VREF, from vdac read at code 0
    and at the one-hot codes. Weights read in the wrong order are refused."""
    vref = _number(vref, "vref")
    if vref <= 0:
        raise ValueError(f"vref {vref} V is not positive")
    zero = _number(zero, "the code 0 reading")
    weights = linearity.bit_weights(zero, _readings(one_hot, 10, "one-hot readings"))
    return zero / vref, weights / vref


def integrator(before, vdac, after):
    """p, DC gain and offset of the lossy integrator

        after - vcm = p (before - vcm) + (1 - p) (gain vdac + offset)

    from levels already taken relative to VCM: `before` and `after` around each transfer
    of `vdac`."""
    before = _readings(before, 4, "integrator")
    vdac = _readings(vdac, 4, "integrator")
    after = _readings(after, 4, "integrator")
    if not before.size == vdac.size == after.size:
        raise ValueError("integrator: the three reading lists differ in length")
    terms = np.column_stack([before, vdac, np.ones_like(vdac)])
    if np.linalg.matrix_rank(terms, tol=1e-9 * np.abs(terms).max()) < 3:
        raise ValueError("integrator: the readings cannot tell the pole from the gain; step vdac")
    (pole, drive, constant), *_ = np.linalg.lstsq(terms, after, rcond=None)
    if not 0 < pole < 1:
        raise ValueError(f"integrator: pole {pole:.4f} is outside 0 to 1")
    return float(pole), float(drive / (1 - pole)), float(constant / (1 - pole))


def hold_offset(held, tracking, previous):
    """vout held minus the vint it tracked, at no step. The hold's tracking lags a step, so what is
    left of the lag when the hold opens is taken out by a straight line against the step from the
    last update's vint."""
    held = _readings(held, 3, "hold")
    tracking = _readings(tracking, 3, "hold")
    previous = _readings(previous, 3, "hold")
    if not held.size == tracking.size == previous.size:
        raise ValueError("hold: the three reading lists differ in length")
    step = tracking - previous
    if np.ptp(step) == 0:
        raise ValueError("hold: every update steps alike, so the lag cannot be told from the offset")
    _, offset = np.polyfit(step, held - tracking, 1)
    return float(offset)


def error_pct(model, transistors, full_scale):
    """Largest |model - transistors| as a share of the full scale, and the index where it is."""
    model = _readings(model, 1, "model")
    transistors = _readings(transistors, 1, "transistors")
    if model.size != transistors.size:
        raise ValueError("model and transistor readings differ in length")
    full_scale = _number(full_scale, "full scale")
    if full_scale <= 0:
        raise ValueError("full scale must be positive")
    misses = np.abs(model - transistors)
    worst = int(np.argmax(misses))
    return float(misses[worst] / full_scale * 100.0), worst


def tone_codes(updates, periods, warmup=0, middle=512, amplitude=511):
    """One code per update of a sine with `periods` whole cycles in `updates`, after `warmup`
    updates of the same sine. Periods and updates must share no factor, so that every update
    lands on its own phase."""
    if updates < 8 or periods < 1 or 2 * periods >= updates or warmup < 0:
        raise ValueError(f"{periods} periods in {updates} updates is no tone below half the rate")
    if np.gcd(updates, periods) != 1:
        raise ValueError(f"{periods} periods and {updates} updates share a factor")
    index = np.arange(-warmup, updates)
    codes = np.rint(middle + amplitude * np.sin(2 * np.pi * periods * index / updates)).astype(int)
    if codes.min() < 0 or codes.max() >= CODES:
        raise ValueError("the tone leaves the code range")
    return codes


def spectrum(samples):
    """One-sided amplitude spectrum of a coherent record (no window), bin k at k / N of the rate."""
    samples = _readings(samples, 8, "spectrum")
    return np.abs(np.fft.rfft(samples - samples.mean())) * 2 / samples.size


def sfdr_db(samples, tone_bin, top_bin=None):
    """Tone against the largest other bin from 1 up to `top_bin` (default: half the rate), in dB."""
    amplitude = spectrum(samples)
    top = amplitude.size - 1 if top_bin is None else int(top_bin)
    if not 0 < tone_bin <= top < amplitude.size:
        raise ValueError(f"tone bin {tone_bin} or top bin {top} is outside the spectrum")
    others = np.delete(amplitude[1:top + 1], tone_bin - 1)
    spur = others.max()
    if spur <= 0:
        raise ValueError("the record has no spur at all, so it cannot be a simulated tone")
    if amplitude[tone_bin] <= spur:
        raise ValueError(f"bin {tone_bin} is not the tone")
    return float(20 * np.log10(amplitude[tone_bin] / spur))


def code_linearity(currents):
    """INL against the endpoint line and DNL of every code step, both in LSB of the endpoint span,
    from the output at every code 0 to 1023 in order."""
    currents = _readings(currents, CODES, "code linearity")
    if currents.size != CODES:
        raise ValueError(f"code linearity: {CODES} readings are needed, got {currents.size}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the top code gives no more output than code 0")
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    dnl = np.diff(currents) / lsb - 1
    return inl, dnl
